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
# each configuration and the file that holds its rows
CONFIGS = {"romux": ROOT / "signoff" / "romux.limits.toml",
           "fullrate_stage": ROOT / "signoff" / "fullrate_stage.toml"}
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

# the design's energy budget at tt (mW), against the lane's supplies of the blocks in each part
ENERGY_BUDGET_MW = {
    "clock_input": ("clock input with bias, cml_to_cmos, clock_gate and the full-rate clock", 16.0, ("clock_input",)),
    "mux16to4": ("mux16to4", 3.0, ("mux16to4",)),
    "fullrate_stage": ("full-rate stage", 6.0, ("fullrate_stage",)),
    "driver": ("code register, predrivers, SST units and far-end termination", 34.0, ("code_register", "driver")),
}

IDLE_SLICE = ROOT / "doc" / "idle_slice.rst"
REPLICA_MISMATCH = ROOT / "doc" / "replica_mismatch.rst"

PLOTS = {
    "eye_ss.png": ("lane", "ss", "eye.png"),
    "eye_ff.png": ("lane", "ff", "eye.png"),
    "calibration_trace.png": ("logic", "tt", "calibration_trace.png"),
}


class DatasheetError(Exception):
    pass


def figures_of(text, names=None):
    """The 'name = number' lines of a bench's output, in order, or only those of the names given; a name
    printed twice keeps each value."""
    figures = defaultdict(list)
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match and (names is None or match.group(1) in names):
            try:
                figures[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise DatasheetError(f"unreadable figure line: {line!r}") from None
    missing = set(names or ()) - set(figures)
    if missing:
        raise DatasheetError(f"no figure {', '.join(sorted(missing))}")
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


def bench_log(run, config, bench, corner, names):
    """Named figures of one bench run: a command bench's command.log or a deck's run.log."""
    folder = run / config / "spec" / bench / corner
    for log in ("command.log", "run.log"):
        if (folder / log).is_file():
            try:
                return figures_of((folder / log).read_text(), names)
            except DatasheetError as error:
                raise DatasheetError(f"{folder / log}: {error}") from None
    raise DatasheetError(f"no output of bench {bench} in {folder}")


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
    """The electrical characteristics table and each row's status, {row: status}."""
    corners = corners_of(limits)
    lines, statuses = [], {}
    for config, path in CONFIGS.items():
        values, units, netlists = read_values(run / config / "spec" / "values.csv")
        described = read_table(run / config / "spec" / "table.md")
        for spec in tomllib.loads(path.read_text())["spec"]:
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
            status = status.replace(" on the schematic", "").replace(" on the layout", "")
            if config == "romux":
                statuses[name] = status
            lines.append([label, limit] + [spread(where.get(corner, [])) for corner in corners] + [source, status])
    return table(["Row", "Limit"] + corners + ["Source", "Status"], lines), statuses


def lane_figures(limits, run):
    corners = corners_of(limits)
    wanted = (("de-emphasis code", "deemphasis_code"), ("pull-up code", "up_code"),
              ("pull-down code", "down_code"), ("eye width (UI)", "eye_width_ui"),
              ("energy (pJ/bit)", "energy_pj_per_bit"))
    names = [key for _, key in wanted] + [f"energy_{block}_pj_per_bit" for _, _, blocks in ENERGY_BUDGET_MW.values()
                                          for block in blocks]
    logs = {corner: bench_log(run, "romux", "lane", corner, names) for corner in corners}
    lines = []
    for label, key in wanted:
        lines.append([label] + [spread(logs[corner].get(key, [])) for corner in corners])
    return table(["Lane figure"] + corners, lines), logs


def energy(logs):
    typical = logs["tt"]
    lines, budget_total, measured_total = [], 0.0, 0.0
    for label, budget, blocks in ENERGY_BUDGET_MW.values():
        measured = sum(typical[f"energy_{block}_pj_per_bit"][-1] for block in blocks) * BIT_RATE_GBPS
        budget_total += budget
        measured_total += measured
        lines.append((label, number(budget), number(round(measured, 2))))
    lines.append(("total", f"{number(budget_total)} ({number(round(budget_total / BIT_RATE_GBPS, 2))} pJ/bit)",
                  f"{number(round(measured_total, 2))} ({number(round(measured_total / BIT_RATE_GBPS, 2))} pJ/bit)"))
    return table(("Part", "Budget (mW)", "Lane at tt (mW)"), lines)


# the design's impedance budget of each side, % at 3 sigma, with the source of each measured line
IMPEDANCE_BUDGET = (
    ("code step (a successive approximation truncates by up to one step)", 1.5, 1.5, "step"),
    ("pull-up code error inherited", None, 1.5, None),
    ("comparator offset, 15 mV at 1.71 mV/ohm (250 ohm bridge at 1.71 V)", 3.5, "cancels", "offset"),
    ("divider ratio, doubled by the bridge", 1.0, "cancels", "divider ratio, doubled by the bridge"),
    ("replica copies against each other", None, 2.1, "first pull-up replica against the second"),
    ("replica against driver (bias point and mismatch)", 2.5, 2.5, "replica against driver, mismatch part"),
    ("rext", 0.1, 0.1, None),
    ("drift between background updates", 1.0, 1.0, None),
)


def list_table(path, what):
    """An rst list-table as {first cell: [the other cells]}."""
    if not path.is_file():
        raise DatasheetError(f"no {path}; run {what}")
    records, current = {}, None
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\*)?\s*- (.*)", line)
        if not match:
            continue
        if match.group(1):
            current = match.group(2).strip()
            records[current] = []
        elif current is not None:
            records[current].append(match.group(2).strip())
    return records


def mismatch(path):
    """3-sigma spreads at code 32 from the recorded replica mismatch run, {quantity: text}."""
    return {quantity: cells[1] for quantity, cells in list_table(path, "make replica-mismatch").items()
            if len(cells) > 1}


def impedance(limits, run, values):
    corners = corners_of(limits)
    steps = [value for corner in corners
             for value in bench_log(run, "romux", "zcal", corner, ["step_up_max_pct", "step_down_max_pct"])
             .values() for value in value]
    offsets = values_flat(values, "comparator_offset")
    spreads = mismatch(REPLICA_MISMATCH)
    measured = {"step": f"{number(max(steps))}% at most over the reached codes (zcal)",
                "offset": f"offset within {number(round(min(offsets), 2))} to {number(round(max(offsets), 2))} mV "
                          f"(comparator, 3 sigma)"}
    lines, up_total, down_total = [], 0.0, 0.0
    for label, up, down, source in IMPEDANCE_BUDGET:
        if source in measured:
            found = measured[source]
        elif source is not None:
            if source not in spreads:
                raise DatasheetError(f"doc/replica_mismatch.rst has no line {source!r}")
            part = ", mismatch part" if "mismatch part" in source else ""
            found = f"{spreads[source]} at 3 sigma{part} (replica mismatch run)"
        else:
            found = ""
        up_total += up if isinstance(up, float) else 0.0
        down_total += down if isinstance(down, float) else 0.0
        lines.append((label, share(up), share(down), found))

    def worst(row):
        return max(abs(value - 50.0) for value in values_flat(values, row)) / 50.0 * 100

    lines.append(("total, against 10%", f"{number(round(up_total, 1))}%", f"{number(round(down_total, 1))}%",
                  f"calibrated: pull-up {spread(values_flat(values, 'z_cal_up'))} ohm "
                  f"({number(round(worst('z_cal_up'), 2))}% at worst), pull-down "
                  f"{spread(values_flat(values, 'z_cal_down'))} ohm ({number(round(worst('z_cal_down'), 2))}%)"))
    return table(("Impedance error, per side", "Pull-up", "Pull-down", "Measured (schematic)"), lines)


def share(part):
    return "" if part is None else part if isinstance(part, str) else f"{number(part)}%"


def values_flat(values, row):
    return [value for found in values[row].values() for value in found]


def bathtub(limits, run, values):
    """The model corner with the smallest eye, and the caption of its bathtub."""
    eyes = {corner: min(found) for corner, found in values["model_eye_height"].items()}
    corner = min(eyes, key=eyes.get)
    opening = bench_log(run, "romux", "model", corner, ["bathtub_opening_ui"])["bathtub_opening_ui"]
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
    box = layout.top_cell().dbbox()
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


def recorded_in(path):
    """The commit that last wrote a recorded file, marked when the file has local changes."""
    try:
        shallow = subprocess.run(["git", "rev-parse", "--is-shallow-repository"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", str(path)], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git: {error}") from None
    if not commit:
        raise DatasheetError(f"{path} is not committed")
    # a shallow clone's log ends at its graft, which would name the wrong commit
    if shallow == "true":
        return "a commit that this shallow clone does not hold" + (", with local changes" if changed else "")
    return commit + (" with local changes" if changed else "")


# open findings of the design review: finding, what is still open, the locked rows that will cover it
OPEN_FINDINGS = (
    ("C4", "Start-up from uncharged coupling capacitors. The clock input needs about 1.2 ms at ss_cold before "
           "ck runs, and the sequencer waits up to 10.1 ms for it, but no deck simulates the start, so the "
           "start-up time and the lowest usable pad common mode are not stated yet.",
     (), "a start-up deck of the clock input at every corner"),
    ("C5, Q2", "A code update is tested at one landing instant. Skewing the data path 0.1 UI early against "
               "the code register's clock dips the level by 2.8% at ss.",
     ("code_update_skew",), "the code register loaded from a branch of the retime clock"),
    ("C6", "The clock input has three CML stages where the specification names two.",
     ("clock_low_swing_duty", "clock_duty_mismatch"), "two stages with a duty-cycle corrector"),
    ("C7", "The clock pads' series resistors reach the input pair's gates with no secondary clamp, and the "
           "slice has no rail clamp.",
     (), "the clock input's netlist and the top level"),
    ("C8", "The clock's duty cycle is set open loop and moves with local mismatch (48.59 to 58.61% over 10 "
           "samples at ss and 100 mVppd in the review's run).",
     ("clock_duty_mismatch",), "a duty-cycle corrector or larger converter devices"),
    ("Q3", "An analog duty-cycle corrector would start at its rail after every idle and settle in about "
           "250 UI.",
     ("clock_duty_mismatch", "clock_low_swing_duty"), "a trim held through clock gating"),
    ("C13", "The last stages of the driver's code chains and their spare inverters leak in idle, which "
            "takes the row at ff to about three times its value before them.",
     ("idle_current",), "longer-channel or higher-threshold last stages, or stages held off in idle"),
    ("B6, B8", "The drawn full-rate stage holds 105% of the line rate at ss and ss_cold, against 115%.",
     ("fullrate_margin", "fullrate_mismatch"), "the stage's redraw"),
    ("B9, P6, P7", "Every bench feeds each block from an ideal supply, with no supply domains, package or "
                   "on-die decoupling.",
     (), "the top level with its domains, package and decoupling, and a ripple figure per domain"),
    ("m5, P8", "The slice has no top-level netlist, and each block's supply sense point is still the "
               "bench's own.",
     ("idle_current", "energy"), "spice/romux_tx.spice in the lane, idle and whole-slice decks"),
)


def open_findings(statuses):
    """The review's open findings with the status of each covering row in the run."""
    lines = []
    for finding, case, covering, work in OPEN_FINDINGS:
        for row in covering:
            if row not in statuses:
                raise DatasheetError(f"finding {finding}: no row {row} in the run")
        found = ", ".join(f"{row} ({statuses[row]})" for row in covering) or "no locked row yet"
        lines.append((finding, case, found, work))
    return table(("Finding", "Open", "Rows (status in this run)", "Later work"), lines)


COMMIT_FILE = "commit.txt"
COMMIT_PATTERN = re.compile(r"[0-9a-f]{7,40}( with local changes)?")


def head_commit():
    """HEAD's short hash, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git: {error}") from None
    return head + (" with local changes" if dirty else "")


def run_commit(run):
    """The commit that each configuration's run folder recorded when signoff ran on it."""
    commits = {}
    for config in CONFIGS:
        path = run / config / COMMIT_FILE
        if not path.is_file():
            raise DatasheetError(f"no {path}; the commit is recorded by make test when signoff runs")
        text = path.read_text().strip()
        if not COMMIT_PATTERN.fullmatch(text):
            raise DatasheetError(f"{path}: unreadable commit {text!r}")
        commits[config] = text
    if len(set(commits.values())) == 1:
        return f"commit {next(iter(commits.values()))}"
    return "commits " + " and ".join(f"{text} ({config})" for config, text in commits.items())


def pending():
    items = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            items.append((f"`{key}`", reason.strip()))
    if not items:
        return "Nothing is pending."
    return "These items of `signoff/pending` still stand:\n\n" + table(("Item", "Reason"), items)


def build(run, out):
    limits = tomllib.loads(CONFIGS["romux"].read_text())
    values, _, _ = read_values(run / "romux" / "spec" / "values.csv")
    lane, logs = lane_figures(limits, run)
    bathtub_source, bathtub_caption = bathtub(limits, run, values)
    deemph = values["deemph_range"]
    dip = values["code_update_dip"]
    wake = values["wake"]["tt"]

    characteristics, statuses = rows(limits, run)
    fields = {
        "run": (f"Every figure in the tables below comes from the signoff run of {run_commit(run)}, whose "
                f"results are in build/signoff/ (" + " and ".join(verdicts(run)) + "). Two tables come from "
                f"recorded runs instead: the whole slice's idle current from `make idle-slice`, recorded in "
                f"doc/idle_slice.rst at {recorded_in(IDLE_SLICE)}, and the replica mismatch lines of the "
                f"impedance budget from `make replica-mismatch`, recorded in doc/replica_mismatch.rst at "
                f"{recorded_in(REPLICA_MISMATCH)}."),
        "deemph_range": number(min(min(found) for found in deemph.values())),
        "wake": spread(wake),
        "code_update_dip": number(max(max(found) for found in dip.values())),
        "diagram": readme_part(ROOT / "README.md", "## Block diagram", "```"),
        "registers": readme_part(ROOT / "README.md", "### Registers", "| Address"),
        "conditions": conditions(limits),
        "rows": characteristics,
        "findings": open_findings(statuses),
        "lane": lane,
        "energy": energy(logs),
        "impedance": impedance(limits, run, values),
        "bathtub": bathtub_caption,
        "layout": layout_caption(ROOT / "build" / "layout" / "fullrate_stage.gds"),
        "idle": idle(limits, run),
        "logic": logic(run),
        "pending": pending(),
    }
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


def idle(limits, run):
    corners = corners_of(limits)
    parts = (("driver and full-rate stage (row)", "current_ua"), ("driver", "driver_ua"),
             ("full-rate stage", "stage_ua"), ("clock_gate, not counted", "clock_gate_ua"))
    logs = {corner: bench_log(run, "romux", "idle", corner, [key for _, key in parts]) for corner in corners}
    static = table(["Idle current (uA)"] + corners,
                   [[label] + [spread(logs[corner][key]) for corner in corners] for label, key in parts])
    recorded = idle_slice(IDLE_SLICE, corners)
    slice_table = table(["Whole slice, clock running (uA)"] + corners,
                        [[label] + [number(recorded[corner][index]) for corner in corners]
                         for index, label in enumerate(SLICE_PARTS)])
    return (f"In idle the logic lowers ck_en and drv_en and holds every code. clock_gate stops ck low and ckb "
            f"high behind its own synchroniser, the full-rate stage and mux16to4 stop with every flop static, "
            f"and the driver holds every unit off, so the pads are held only by leakage and the far-end "
            f"termination. The row idle_current is the supply current of the driver and the full-rate stage "
            f"after 100 us with ck and ckb held through clock_gate's own output stage and no clock running "
            f"(idle bench of the run above, extracted stage and schematic driver).\n\n{static}\n\n"
            f"With the input clock running, clock_input and the gate's synchroniser draw the slice's idle "
            f"current. These figures come from `make idle-slice`, recorded in doc/idle_slice.rst at "
            f"{recorded_in(IDLE_SLICE)}, not from the signoff run (240 UI at each corner, extracted stage, other "
            f"blocks on their schematics), and leave out the logic's own power.\n\n{slice_table}")


SLICE_PARTS = ("slice", "clock_input", "mux16to4 and stage", "driver", "impedance_cal")


def idle_slice(path, corners):
    """The recorded whole-slice idle run, {corner: [slice, clock_input, mux16to4 and stage, driver, impedance_cal]}."""
    records = list_table(path, "make idle-slice")
    result = {}
    for corner in corners:
        cells = records.get(corner)
        if not cells or len(cells) < len(SLICE_PARTS):
            raise DatasheetError(f"{path}: no whole-slice figures at {corner}")
        try:
            result[corner] = [float(cell) for cell in cells[:len(SLICE_PARTS)]]
        except ValueError:
            raise DatasheetError(f"{path}: unreadable figures at {corner}") from None
    return result


def logic(run):
    names = ("cells", "cell_area_um2", "flops", "die_area_um2", "flow_wall_s", "flow_cpu_s",
             "data_setup_slack_slow_ns", "data_hold_slack_fast_ns")
    flow = {key: values[-1] for key, values in bench_log(run, "romux", "flow", "tt", names).items()}
    return (f"The logic runs on clk_word (77.76 MHz) and clk_par (155.52 MHz). It was placed and routed by the "
            f"stock sky130hd OpenROAD flow (`make flow`) into {number(flow['cells'])} cells of "
            f"{number(round(flow['cell_area_um2']))} um2 without tap cells, {number(flow['flops'])} of them flops, "
            f"on a die of {number(round(flow['die_area_um2']))} um2, in {number(round(flow['flow_wall_s']))} s of "
            f"wall time and {number(round(flow['flow_cpu_s']))} CPU s. data[15:0] are timed against the falling "
            f"edge of clk_par at mux16to4, with the clk_par wire, the tree's insertion delay, the data wire and "
            f"mux16to4's simulated setup and hold, and have {number(flow['data_setup_slack_slow_ns'])} ns of setup "
            f"slack at the slow library and {number(flow['data_hold_slack_fast_ns'])} ns of hold slack at the "
            f"fast one (flow bench of the run above, routed layout, 5% derate). The clocks, budgets and "
            f"crossings are in doc/flow.rst.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff"), help="signoff's build folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--stamp", help="write HEAD's commit to this file and build nothing")
    args = parser.parse_args(argv)
    if args.stamp:
        try:
            commit = head_commit()
        except DatasheetError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        Path(args.stamp).parent.mkdir(parents=True, exist_ok=True)
        Path(args.stamp).write_text(commit + "\n")
        return 0
    try:
        build(Path(args.run), Path(args.out))
    except (DatasheetError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
