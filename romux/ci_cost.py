"""CI's cost in lane UI, from the folders that a finished signoff run of every configuration leaves in
build/signoff: each bench at each corner, each planted fault and each of signoff's own steps, in CPU
seconds and divided by the lane's CPU seconds a UI at tt from the same run."""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIGURATIONS = ("romux", "fullrate_stage")
LANE_LOG = Path("romux") / "spec" / "lane" / "tt" / "command.log"

LANE_RATE = (
    re.compile(r"^lane at tt: .*?\bthen [\d.]+ UI in [\d.]+ CPU s \(([\d.]+) a UI\)"),
    re.compile(r"^lane_cpu_s_per_ui = ([\d.eE+-]+)\s*$"),
)

# benches that count their own CPU, self and children, in their log
OWN_CPU = {
    "lane": re.compile(r"^lane at \S+: ([\d.]+) CPU s of block runs, model and logic, then [\d.]+ UI in "
                       r"([\d.]+) CPU s\b"),
    "model": re.compile(r"^model at \S+: .*, ([\d.]+) CPU s$"),
    "flow": re.compile(r"^(?:slow|fast): setup .*, ([\d.]+) CPU s$"),
}
OWN_CPU_LINES = {"lane": 1, "model": 1, "flow": 2}
FLOW_LOG = Path("spec") / "flow" / "tt" / "command.log"
FLOW_BUILD = re.compile(r"^flow: ([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system$")
FLOW_FIGURE = re.compile(r"^flow_(wall|cpu)_s = ([\d.]+)$")

GNU_TIME = re.compile(r"([\d.]+)user\s+([\d.]+)system")
PROJECT_TIME = re.compile(r"[\d.]+ s wall, ([\d.]+) s user, ([\d.]+) s system")
VERBOSE_USER = re.compile(r"User time \(seconds\): ([\d.]+)")
VERBOSE_SYSTEM = re.compile(r"System time \(seconds\): ([\d.]+)")


class CostError(Exception):
    """A folder, log or line that the table needs is missing or unread."""


@dataclass
class Cost:
    item: str
    corner: str
    cpu_s: float = 0.0
    wall_s: float = 0.0
    runs: int = 0
    counted_runs: int = 0

    def add(self, other):
        self.cpu_s += other.cpu_s
        self.wall_s += other.wall_s
        self.runs += other.runs
        self.counted_runs += other.counted_runs

    @property
    def source(self):
        if self.counted_runs == self.runs:
            return f"own count, {self.runs} run{'s' if self.runs > 1 else ''}"
        if not self.counted_runs:
            return f"wall time, {self.runs} run{'s' if self.runs > 1 else ''}"
        return f"own count of {self.counted_runs} and wall time of {self.runs - self.counted_runs} runs"


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise CostError(f"cannot read {path}: {error.strerror}") from None


def lane_cpu_per_ui(folder):
    """The lane's CPU seconds a UI at tt, as its own bench printed them in this run."""
    path = Path(folder) / LANE_LOG
    for line in read(path).splitlines():
        for pattern in LANE_RATE:
            match = pattern.match(line)
            if match:
                rate = float(match.group(1))
                if rate <= 0:
                    raise CostError(f"{path} gives {rate} CPU s a UI")
                return rate
    raise CostError(f"{path} has no line 'lane at tt: ... then N UI in M CPU s (X a UI)'")


def run_span(command_file):
    """Wall seconds of one logged run: from its command file, written at the start, to its log's last write."""
    log = command_file.with_suffix("")
    if not log.is_file():
        raise CostError(f"{command_file} has no log {log.name} beside it")
    seconds = log.stat().st_mtime - command_file.stat().st_mtime
    if seconds < 0:
        raise CostError(f"{log} was last written before its run started")
    return seconds


def own_cpu(bench, log):
    """CPU seconds that a bench printed for itself, or None where it printed none."""
    pattern = OWN_CPU.get(bench)
    if pattern is None:
        return None
    values = []
    built = 0.0
    for line in read(log).splitlines():
        match = pattern.match(line)
        if match:
            values.append(sum(float(value) for value in match.groups()))
        match = FLOW_BUILD.match(line)
        if bench == "flow" and match:
            built += float(match.group(2)) + float(match.group(3))
    # a run that ended early printed no count, and is costed at its wall time
    return sum(values) + built if len(values) == OWN_CPU_LINES[bench] else None


def flow_build_cost(configuration):
    """The logic's flow, which make test builds beside the signoff runs, from the flow bench's figures.
    Where the bench found no flow and built it, the build is already in the bench's own count."""
    log = Path(configuration) / FLOW_LOG
    text = read(log)
    if any(FLOW_BUILD.match(line) for line in text.splitlines()):
        return []
    figures = dict(match.groups() for match in map(FLOW_FIGURE.match, text.splitlines()) if match)
    if set(figures) != {"wall", "cpu"}:
        raise CostError(f"{log} gives no flow_cpu_s and flow_wall_s")
    return [Cost(f"{Path(configuration).name} flow build beside signoff", "", float(figures["cpu"]),
                 float(figures["wall"]), 1, 1)]


def folder_cost(item, corner, folder, bench=None):
    """Every logged run under a folder. A bench that counts its own CPU gives it, and any other run is
    costed at its wall time, which is a one-thread run's CPU when no core is shared."""
    cost = Cost(item, corner)
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        seconds = run_span(command)
        measured = own_cpu(bench, command.with_suffix("")) if command.name == "command.log.cmd" else None
        cost.add(Cost(item, corner, seconds if measured is None else measured, seconds, 1, int(measured is not None)))
    if not cost.runs:
        raise CostError(f"no logged run in {folder}")
    return cost


def bench_costs(configuration):
    spec = Path(configuration) / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise CostError(f"{spec} holds no bench runs")
    return [folder_cost(f"{Path(configuration).name} {bench.name}", corner.name, corner, bench.name)
            for bench in benches for corner in sorted(path for path in bench.iterdir() if path.is_dir())]


def step_costs(configuration):
    """signoff's own steps outside the benches and faults (extraction, netlists, models)."""
    return [folder_cost(f"{Path(configuration).name} signoff {folder.name}", "", folder)
            for folder in sorted(path for path in Path(configuration).iterdir() if path.is_dir())
            if folder.name not in ("spec", "faults") and any(folder.rglob("*.log.cmd"))]


def fault_costs(configuration, report):
    """Each planted fault that the report lists: its patch and build at wall time, and every run of its
    nested signoff run as a bench's. Copying the project is in no log, so it is left out."""
    names = [item["name"] for item in report.get("checks", {}).get("faults", {}).get("items", [])]
    costs = []
    for name in names:
        folder = Path(configuration) / "faults" / name
        if not (folder / "run.log.cmd").is_file():
            raise CostError(f"the report lists fault {name}, and {folder} holds no nested run")
        cost = Cost(f"{Path(configuration).name} fault {name}", "")
        wall = 0.0
        for command in sorted(folder.glob("*.log.cmd")):
            seconds = run_span(command)
            wall += seconds
            if command.name != "run.log.cmd":
                cost.add(Cost(cost.item, "", seconds, seconds, 1, 0))
        nested = folder / "run"
        if not nested.is_dir():
            raise CostError(f"fault {name} left no run folder {nested}")
        for part in (bench_costs(nested) if (nested / "spec").is_dir() else []) + step_costs(nested):
            cost.add(part)
        cost.wall_s = wall
        costs.append(cost)
    return costs


def configuration_costs(configuration):
    configuration = Path(configuration)
    if not configuration.is_dir():
        raise CostError(f"no signoff run folder {configuration}")
    try:
        report = json.loads(read(configuration / "report.json"))
    except ValueError:
        raise CostError(f"{configuration / 'report.json'} is not JSON") from None
    return bench_costs(configuration) + fault_costs(configuration, report) + step_costs(configuration)


def ci_cpu(path):
    """User and system seconds of .ci/run from /usr/bin/time's output, in its default, -v or the
    Makefile's format."""
    text = read(path)
    match = GNU_TIME.search(text) or PROJECT_TIME.search(text)
    if match:
        return float(match.group(1)) + float(match.group(2))
    user, system = VERBOSE_USER.search(text), VERBOSE_SYSTEM.search(text)
    if user and system:
        return float(user.group(1)) + float(system.group(1))
    raise CostError(f"{path} gives no user and system time")


def table(costs, rate, ci_total=None):
    lines = [f"Lane at tt: {rate:.2f} CPU s a UI.", "",
             "| Run | Corner | CPU s | Lane UI | Wall s | CPU from |", "|---|---|---:|---:|---:|---|"]
    for cost in costs:
        lines.append(f"| {cost.item} | {cost.corner} | {cost.cpu_s:.0f} | {cost.cpu_s / rate:.0f} | "
                     f"{cost.wall_s:.0f} | {cost.source} |")
    counted = sum(cost.cpu_s for cost in costs)
    lines.append(f"| listed runs | | {counted:.0f} | {counted / rate:.0f} | | |")
    if ci_total is not None:
        lines.append(f"| rest of CI | | {ci_total - counted:.0f} | {(ci_total - counted) / rate:.0f} | | |")
        lines.append(f"| CI, user and system of .ci/run | | {ci_total:.0f} | {ci_total / rate:.0f} | | |")
    lines += ["", "Rows costed at wall time are estimates of CPU: a run's span from its command file to its "
              "log's last write, which counts one thread and includes waits for a shared core."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff", help="signoff's output folder")
    parser.add_argument("--ci-time", help="/usr/bin/time's output for .ci/run")
    args = parser.parse_args(argv)

    try:
        folder = Path(args.folder)
        rate = lane_cpu_per_ui(folder)
        costs = [cost for name in CONFIGURATIONS for cost in configuration_costs(folder / name)]
        costs += flow_build_cost(folder / "romux")
        total = ci_cpu(args.ci_time) if args.ci_time else None
    except CostError as error:
        print(f"ci cost: {error}", file=sys.stderr)
        return 1
    print(table(costs, rate, total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
