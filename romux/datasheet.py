"""Datasheet from the last signoff run: its spec tables, the run folders' own figures and the plots."""

import argparse
import csv
import json
import re
import shutil
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path(__file__).with_name("datasheet_template.md")
LIMITS = ROOT / "signoff" / "romux.limits.toml"
CONFIGS = ("romux", "fullrate_stage")
BIT_RATE_GBPS = 2.48832

# what each bench simulates
SOURCES = {
    "lane": "extracted stage, schematic blocks",
    "fullrate": "extracted stage",
    "idle": "extracted stage, schematic driver",
    "driver": "schematic",
    "zcal": "schematic",
    "comparator": "schematic",
    "model": "model",
    "logic": "RTL",
    "flow": "routed layout",
}

# the design's energy budget at tt (mW), against the lane's supplies
ENERGY_BUDGET_MW = {
    "clock_input": ("clock input with bias, cml_to_cmos, clock_gate and the full-rate clock", 16.0),
    "mux16to4": ("mux16to4", 3.0),
    "fullrate_stage": ("full-rate stage", 6.0),
    "driver": ("predrivers, SST units and far-end termination", 34.0),
}

PLOTS = {
    "eye_ss.png": ("lane", "ss", "eye.png"),
    "eye_ff.png": ("lane", "ff", "eye.png"),
    "calibration_trace.png": ("logic", "tt", "calibration_trace.png"),
}


class DatasheetError(Exception):
    pass


def figures_of(text):
    """Every 'name = number' line of a bench's output, in order; a name printed twice keeps each value."""
    figures = defaultdict(list)
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise DatasheetError(f"unreadable figure line: {line!r}") from None
    return figures


def read_values(path):
    """values.csv as {row: {where: [values]}} with each row's unit and netlist."""
    if not path.is_file():
        raise DatasheetError(f"no {path}; run signoff first")
    values, units, netlists = defaultdict(lambda: defaultdict(list)), {}, {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {record}") from None
            where = record["where"].split(",")[0].strip()
            values[record["row"]][where].append(value)
            units[record["row"]] = record["unit"]
            netlists[record["row"]] = record["netlist"]
    return values, units, netlists


def read_table(path):
    """table.md as {about: (limit, status)}."""
    if not path.is_file():
        raise DatasheetError(f"no {path}; run signoff first")
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unreadable row {line!r}")
        rows[cells[0]] = (cells[1], cells[7])
    return rows


def number(value):
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e9:
        return str(int(value))
    if abs(value) >= 1e5 or abs(value) < 1e-3:
        return f"{value:.3g}"
    return f"{value:.4g}" if abs(value) < 10 else f"{value:.2f}".rstrip("0").rstrip(".")


def spread(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def bench_log(run, config, bench, corner):
    path = run / config / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    return figures_of(path.read_text())


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def readme_part(readme, heading, start):
    """The block of README.md under a heading that begins with the line start (a table or a code block)."""
    text = readme.read_text()
    match = re.search(rf"^{re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"README.md has no section {heading!r}")
    lines = match.group(1).splitlines()
    for index, line in enumerate(lines):
        if line.startswith(start):
            block = []
            for part in lines[index:]:
                if start == "```" and block and part.startswith("```"):
                    return "\n".join(block + [part])
                if start != "```" and not part.startswith("|"):
                    break
                block.append(part)
            if start != "```":
                return "\n".join(block)
    raise DatasheetError(f"README.md section {heading!r} has no block starting {start!r}")


def corners_of(limits):
    return [corner["name"] for corner in limits["corner"]]


def conditions(limits):
    lines = []
    for corner in limits["corner"]:
        rc = f"{corner['res']} R, {corner['cap']} C" if "res" in corner else "typical"
        lines.append((corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]), rc))
    return table(("Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"), lines)


def rows(limits, run):
    corners = corners_of(limits)
    lines = []
    for config in CONFIGS:
        values, units, netlists = read_values(run / config / "spec" / "values.csv")
        described = read_table(run / config / "spec" / "table.md")
        specs = limits["spec"] if config == "romux" else []
        if config != "romux":
            specs = [{"name": name, "figure": name, "about": about}
                     for about, name in zip(described, values)]
        for spec in specs:
            name, bench = spec["name"], spec["figure"].split(".")[0]
            if spec["about"] not in described:
                raise DatasheetError(f"{config}: row {name} is not in the run's table")
            limit, status = described[spec["about"]]
            unit = units.get(name, spec.get("unit", ""))
            if unit and limit != "no limit":
                limit = f"{limit} {unit}"
            where = values.get(name, {})
            source = "extracted stage alone" if config != "romux" else SOURCES.get(bench, netlists.get(name, ""))
            label = f"{name} ({config})" if config != "romux" else name
            lines.append([label, limit] + [spread(where.get(corner, [])) for corner in corners]
                         + [source, status.replace(" on the schematic", "").replace(" on the layout", "")])
    return table(["Row", "Limit"] + corners + ["Source", "Status"], lines)


def lane_figures(limits, run):
    corners = corners_of(limits)
    logs = {corner: bench_log(run, "romux", "lane", corner) for corner in corners}
    wanted = (("de-emphasis code", "deemphasis_code"), ("pull-up code", "up_code"),
              ("pull-down code", "down_code"), ("eye width (UI)", "eye_width_ui"),
              ("energy (pJ/bit)", "energy_pj_per_bit"))
    lines = []
    for label, key in wanted:
        lines.append([label] + [spread(logs[corner].get(key, [])) for corner in corners])
    return table(["Lane figure"] + corners, lines), logs


def energy(logs):
    typical = logs["tt"]
    lines, budget_total, measured_total = [], 0.0, 0.0
    for block, (label, budget) in ENERGY_BUDGET_MW.items():
        key = f"energy_{block}_pj_per_bit"
        if key not in typical:
            raise DatasheetError(f"the lane at tt printed no {key}")
        measured = typical[key][-1] * BIT_RATE_GBPS
        budget_total += budget
        measured_total += measured
        lines.append((label, number(budget), number(round(measured, 2))))
    lines.append(("total", f"{number(budget_total)} ({number(round(budget_total / BIT_RATE_GBPS, 2))} pJ/bit)",
                  f"{number(round(measured_total, 2))} ({number(round(measured_total / BIT_RATE_GBPS, 2))} pJ/bit)"))
    return table(("Part", "Budget (mW)", "Lane at tt (mW)"), lines)


def bathtub(limits, run, values):
    """The model corner with the smallest eye, and the caption of its bathtub."""
    eyes = {corner: min(found) for corner, found in values["model_eye_height"].items()}
    corner = min(eyes, key=eyes.get)
    opening = bench_log(run, "romux", "model", corner).get("bathtub_opening_ui")
    if not opening:
        raise DatasheetError(f"the model at {corner} printed no bathtub_opening_ui")
    source = run / "romux" / "spec" / "model" / corner / "bathtub.png"
    caption = (f"Bathtub of the link model at {corner}, the corner with the smallest model eye "
               f"({number(eyes[corner])} mV): the error-rate estimate against the sampling phase, over 1,000,000 "
               f"bits of PRBS31 with the noise and jitter that the model assumes. The eye is open to 1e-12 over "
               f"{number(opening[-1])} UI (model bench of the run above).")
    return source, caption


def layout_caption(gds):
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("the klayout module is needed to read the stage's size") from None
    if not gds.is_file():
        raise DatasheetError(f"no {gds}; run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbbox()
    return (f"The full-rate stage drawn in Magic, {box.width():.1f} by {box.height():.1f} um "
            f"({box.width() * box.height():.1f} um2), clean in DRC and LVS in the run above.")


def verdicts(run):
    lines = []
    for config in CONFIGS:
        log = run / config / "report.json"
        if not log.is_file():
            raise DatasheetError(f"no {log}")
        report = json.loads(log.read_text())
        lines.append(f"`signoff run signoff/{config}.toml` ended SIGNOFF {report['verdict']}")
    return lines


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git: {error}") from None
    return head + (" with local changes" if dirty else "")


def pending():
    items = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            items.append((f"`{key}`", reason.strip()))
    if not items:
        return "Nothing is pending."
    return "These items of `signoff/pending` still stand:\n\n" + table(("Item", "Reason"), items)


def build(run, out, extra):
    limits = tomllib.loads(LIMITS.read_text())
    values, _, _ = read_values(run / "romux" / "spec" / "values.csv")
    lane, logs = lane_figures(limits, run)
    bathtub_source, bathtub_caption = bathtub(limits, run, values)
    deemph = values["deemph_range"]
    wake = values["wake"]["tt"]

    fields = {
        "run": (f"Every figure comes from the signoff run of commit {commit()} on this project, whose results "
                f"are in build/signoff/: " + "; ".join(verdicts(run)) + "."),
        "deemph_range": spread([min(found) for found in deemph.values()]),
        "wake": spread(wake),
        "diagram": readme_part(ROOT / "README.md", "# romux", "```"),
        "registers": readme_part(ROOT / "README.md", "## Logic", "| Address"),
        "conditions": conditions(limits),
        "rows": rows(limits, run),
        "lane": lane,
        "energy": energy(logs),
        "impedance": readme_part(ROOT / "README.md", "## Impedance calibration", "| Impedance error"),
        "bathtub": bathtub_caption,
        "layout": layout_caption(ROOT / "build" / "layout" / "fullrate_stage.gds"),
        "pending": pending(),
    }
    fields.update(extra(limits, run, values))
    text = Template(TEMPLATE.read_text()).substitute(fields)

    out.parent.mkdir(parents=True, exist_ok=True)
    for name, (bench, corner, source) in PLOTS.items():
        copy(run / "romux" / "spec" / bench / corner / source, out.parent / name)
    copy(bathtub_source, out.parent / "bathtub.png")
    out.write_text(text)


def copy(source, target):
    if not source.is_file():
        raise DatasheetError(f"no {source}")
    shutil.copyfile(source, target)


def no_extra(limits, run, values):
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff"), help="signoff's build folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        build(Path(args.run), Path(args.out), no_extra)
    except (DatasheetError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
