"""Flow bench: the routed logic from build/flow, its detailed-route violations and its timing at the slow and
fast libraries one at a time, with the committed constraints and the routed parasitics."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from romux import latch_timing

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "romux_logic.sdc"
SCRIPT = ROOT / "flow" / "timing.tcl"
LATCH_TIMING = latch_timing.FRAGMENT
RESULTS = ROOT / "build" / "flow" / "results"
REPORTS = ROOT / "build" / "flow" / "reports"
ODB = RESULTS / "6_final.odb"
SPEF = RESULTS / "6_final.spef"
ROUTE_REPORT = REPORTS / "5_route_drc.rpt"
ROUTE_LOG = ROOT / "build" / "flow" / "logs" / "5_2_route.log"

CORNERS = ("slow", "fast")
TIME_LIMIT_S = 600

FIGURE = re.compile(r"^flow_timing (\w+) (.*)$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
UNCONSTRAINED_BEGIN = "flow_timing unconstrained_report begin"
UNCONSTRAINED_END = "flow_timing unconstrained_report end"
UNCONSTRAINED_HEADER = re.compile(r"^Warning: There (?:is|are) (\d+) (?:unconstrained endpoints?|"
                                  r"input ports? missing set_input_delay|output ports? missing set_output_delay)\.$")
CHECK_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.*)\.$")
ROUTE_FINAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


METRICS = ROOT / "build" / "flow" / "logs" / "6_report.json"
FLOW_TIME = ROOT / "build" / "flow" / "time.txt"
FLOW_TIME_LINE = re.compile(r"^([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system$")


class FlowError(Exception):
    """A missing or failed tool run or report, from which no figure can be taken."""


@dataclass
class Timing:
    corner: str
    setup_slack_ns: float = math.nan
    hold_slack_ns: float = math.nan
    data_setup_slack_ns: float = math.nan
    data_hold_slack_ns: float = math.nan
    derate_late: float = math.nan
    derate_early: float = math.nan
    unconstrained: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    crossings: list = field(default_factory=list)
    cpu_s: float = 0.0

    @property
    def derate_pct(self):
        return 100.0 * min(self.derate_late - 1.0, 1.0 - self.derate_early)


def library(corner, config=CONFIG):
    """The Liberty file that the flow's configuration names for a corner."""
    name = f"{corner.upper()}_LIB_FILES"
    text = Path(config).read_text()
    folder = re.search(r"^ROMUX_LIB\s*:?=\s*(\S+)\s*$", text, re.MULTILINE)
    entry = re.search(rf"^export {name}\s*:?=\s*(\S+)\s*$", text, re.MULTILINE)
    if not folder or not entry:
        raise FlowError(f"{config} names no {name}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    path = entry.group(1).replace("$(ROMUX_LIB)", folder.group(1)).replace("$(PDK_ROOT)", pdk)
    if not Path(path).is_file():
        raise FlowError(f"no {corner} library at {path}")
    return Path(path)


def route_violations(report=ROUTE_REPORT, log=ROUTE_LOG):
    """Violations left by detailed routing: entries of its final report, which must agree with its log."""
    report, log = Path(report), Path(log)
    if not report.is_file():
        raise FlowError(f"no detailed-route report {report}")
    if not log.is_file():
        raise FlowError(f"no detailed-route log {log}")
    entries = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    counts = ROUTE_FINAL.findall(log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log} gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"{report} lists {entries} violations where the route's log ends at {counts[-1]}")
    return entries


def check_latch_timing(fragment=None, level=latch_timing.LEVEL, cells=latch_timing.CELLS):
    """mux16to4's setup and hold in the constraints must come from its current netlist."""
    fragment = Path(fragment or LATCH_TIMING)
    try:
        recorded = latch_timing.recorded_digest(fragment)
        current = latch_timing.netlist_digest(level, cells)
    except latch_timing.TimingError as error:
        raise FlowError(str(error)) from None
    if recorded != current:
        raise FlowError(f"{fragment} was made from another mux16to4 netlist (sha256 {recorded[:12]}, now "
                        f"{current[:12]}): run {latch_timing.COMMAND}")


def unconstrained_report(corner, text):
    """Sections of check_setup's report between the timing script's markers: each unconstrained endpoint,
    input without an input delay and output without an output delay, once each."""
    lines = text.splitlines()
    if lines.count(UNCONSTRAINED_BEGIN) != 1 or lines.count(UNCONSTRAINED_END) != 1:
        raise FlowError(f"{corner}: the timing run gave no single report of unconstrained endpoints")
    start, stop = lines.index(UNCONSTRAINED_BEGIN), lines.index(UNCONSTRAINED_END)
    if stop < start:
        raise FlowError(f"{corner}: the report of unconstrained endpoints ends before it begins")

    names = []
    sections = []
    for line in lines[start + 1:stop]:
        header = UNCONSTRAINED_HEADER.match(line)
        if header:
            sections.append([line, int(header.group(1)), 0])
        elif sections and line.startswith("  ") and line.strip() and " " not in line.strip():
            names.append(line.strip())
            sections[-1][2] += 1
        elif line.strip():
            raise FlowError(f"{corner}: unread line '{line}' in the report of unconstrained endpoints")
    for header, count, listed in sections:
        if count != listed:
            raise FlowError(f"{corner}: '{header}' is followed by {listed} names")
    return sorted(set(names))


def parse_timing(corner, text):
    """Figures of one timing run from its output; raises on anything missing or unread."""
    timing = Timing(corner)
    timing.unconstrained = unconstrained_report(corner, text)
    seen = set()
    ports = {}
    lines = text.splitlines()
    start, stop = lines.index(UNCONSTRAINED_BEGIN), lines.index(UNCONSTRAINED_END)
    del lines[start:stop + 1]
    in_list = None
    for line in lines:
        match = CHECK_WARNING.match(line)
        if match:
            timing.problems.append(line.strip())
            in_list = "problem"
            continue
        if in_list and line.startswith("  ") and line.strip():
            timing.problems.append(line.strip())
            continue
        in_list = None

        for pattern, name in ((UNANNOTATED, "unannotated"), (PARTIAL, "partial")):
            match = pattern.match(line)
            if match:
                seen.add(name)
                if name == "partial" and int(match.group(1)):
                    timing.problems.append(f"{match.group(1)} partially unannotated drivers")
        if line.startswith("[WARNING"):
            timing.problems.append(line.strip())
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        fields = value.split()
        seen.add(name)
        try:
            if name in ("setup_slack", "hold_slack", "data_setup_slack", "data_hold_slack"):
                setattr(timing, f"{name}_ns", float(fields[0]) * 1e9)
            elif name == "port":
                ports[fields[0]] = fields[1]
            elif name == "crossing":
                timing.crossings.append((fields[0], fields[1], fields[2], float(fields[3]) * 1e9))
            elif name == "unloaded":
                pass
            elif name == "loaded_unannotated":
                timing.problems.append(f"loaded net without parasitics at {fields[0]}")
            elif name in ("derate_late", "derate_early"):
                setattr(timing, name, float(fields[1]) / float(fields[2]))
            elif name in ("data_setup_arrival", "data_hold_arrival", "done"):
                pass
            else:
                raise FlowError(f"{corner}: unknown figure '{line}'")
        except (IndexError, ValueError, ZeroDivisionError):
            raise FlowError(f"{corner}: garbled line '{line}'") from None

    missing = {"done", "setup_slack", "hold_slack", "derate_late", "derate_early", "unannotated", "partial",
               "port"} - seen
    if missing:
        raise FlowError(f"{corner}: the timing run gave no {', '.join(sorted(missing))}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = getattr(timing, name)
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{corner}: {name} is {value}, so nothing was timed")
    # data ports without an output delay are already counted as unconstrained
    data_unconstrained = any(name.startswith("data[") for name in timing.unconstrained)
    for name in ("data_setup_slack", "data_hold_slack"):
        if name not in seen and not data_unconstrained:
            timing.problems.append(f"no {name.split('_')[1]} check on data[15:0] at mux16to4")
    outputs = [name for name, direction in ports.items() if direction == "output"]
    if not outputs:
        raise FlowError(f"{corner}: the design has no output ports")
    return timing


def time_corner(corner, folder, sdc=SDC, odb=ODB, spef=SPEF):
    """Times the routed logic at one library; returns its Timing with the run's CPU seconds."""
    for path in (odb, spef, sdc, SCRIPT):
        if not Path(path).is_file():
            raise FlowError(f"no {path}: run make flow first" if path in (odb, spef) else f"no {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TIMING_CORNER=corner, TIMING_LIBERTY=str(library(corner)),
                       TIMING_ODB=str(odb), TIMING_SPEF=str(spef), TIMING_SDC=str(sdc))
    log_path = folder / f"timing_{corner}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["openroad", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)], cwd=ROOT,
                                env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise FlowError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{corner}: the timing run took over {TIME_LIMIT_S} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"{corner}: openroad exited with {result.returncode}, see {log_path}")
    for line in result.stdout.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise FlowError(f"{corner}: '{line.strip()}', see {log_path}")
    timing = parse_timing(corner, result.stdout)
    timing.cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return timing


def size_and_cost():
    """Cells and their area without tap and fill cells, flops, die area, and the flow's wall and CPU time."""
    try:
        metrics = json.loads(METRICS.read_text())
        cells = metrics["finish__design__instance__count__stdcell"] - metrics["finish__design__instance__count__class:tap_cell"]
        area = metrics["finish__design__instance__area__stdcell"] - metrics["finish__design__instance__area__class:tap_cell"]
        flops = metrics["finish__design__instance__count__class:sequential_cell"]
        die = metrics["finish__design__die__area"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no size from {METRICS}: {error}") from None
    match = FLOW_TIME_LINE.match(FLOW_TIME.read_text().strip()) if FLOW_TIME.is_file() else None
    if not match:
        raise FlowError(f"no flow time in {FLOW_TIME}")
    wall, user, system = (float(value) for value in match.groups())
    return {"cells": cells, "cell_area_um2": area, "flops": flops, "die_area_um2": die,
            "flow_wall_s": wall, "flow_cpu_s": user + system}


def faults(timing):
    """What makes a corner's timing run unusable for sign-off, one line each. Unconstrained endpoints are
    left to their own figure."""
    lines = [f"{timing.corner}: {problem}" for problem in timing.problems]
    lines += [f"{timing.corner}: crossing into {pin} is timed as a synchronous path"
              for _, pin, kind, _ in timing.crossings if kind != "bounded"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow_bench")))
    args = parser.parse_args(argv)

    try:
        check_latch_timing()
        violations = route_violations()
        timings = [time_corner(corner, args.folder) for corner in CORNERS]
        size = size_and_cost()
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    slow, fast = timings
    unconstrained = sorted({name for timing in timings for name in timing.unconstrained})
    for timing in timings:
        print(f"{timing.corner}: setup {timing.setup_slack_ns:.3f} ns, hold {timing.hold_slack_ns:.3f} ns, "
              f"data[15:0] to mux16to4 setup {timing.data_setup_slack_ns:.3f} ns and hold "
              f"{timing.data_hold_slack_ns:.3f} ns, {len(timing.crossings)} crossing paths bounded, "
              f"derate {100 * (timing.derate_late - 1):.2f}% late and {100 * (1 - timing.derate_early):.2f}% "
              f"early, {timing.cpu_s:.1f} CPU s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slow.setup_slack_ns:.4f}")
    print(f"hold_slack_slow_ns = {slow.hold_slack_ns:.4f}")
    print(f"setup_slack_fast_ns = {fast.setup_slack_ns:.4f}")
    print(f"hold_slack_fast_ns = {fast.hold_slack_ns:.4f}")
    print(f"derate_pct = {min(timing.derate_pct for timing in timings):.2f}")
    print(f"unconstrained_endpoints = {len(unconstrained)}")
    print(f"data_setup_slack_slow_ns = {slow.data_setup_slack_ns:.4f}")
    print(f"data_hold_slack_fast_ns = {fast.data_hold_slack_ns:.4f}")
    for name, value in size.items():
        print(f"{name} = {value:g}")

    for name in unconstrained:
        print(f"flow bench: unconstrained endpoint {name}", file=sys.stderr)
    problems = [line for timing in timings for line in faults(timing)]
    for line in problems:
        print(f"flow bench: {line}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
