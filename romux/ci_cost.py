"""CI's cost in lane UI, from the folders that a finished signoff run of every configuration leaves in
build/signoff: each bench at each corner, each planted fault and each of signoff's own steps, in CPU
seconds and divided by the lane's CPU seconds a UI at tt from the same run."""

import argparse
import heapq
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIGURATIONS = ("romux", "fullrate_stage")
LANE_LOG = Path("romux") / "spec" / "lane" / "tt" / "command.log"
FLOW_LOG = Path("spec") / "flow" / "tt" / "command.log"
CORES_FILE = "cores.txt"

LANE_RATE = (
    re.compile(r"^lane at tt: ([\d.]+) CPU s a UI\s*$"),
    re.compile(r"^lane at tt: .*?\bthen [\d.]+ UI in [\d.]+ CPU s \(([\d.]+) a UI\)"),
    re.compile(r"^lane_cpu_s_per_ui = ([\d.eE+-]+)\s*$"),
)

# benches that count their own CPU, self and children, in their log
OWN_CPU = {
    "lane": re.compile(r"^lane at \S+: ([\d.]+) CPU s of block runs, model and logic, then [\d.]+ UI in "
                       r"([\d.]+) CPU s\b"),
    "model": re.compile(r"^model at \S+: .*, ([\d.]+) CPU s$"),
    "zcal": re.compile(r"^zcal at \S+: ([\d.]+) CPU s of ngspice runs$"),
    "flow": re.compile(r"^(?:slow|fast): setup .*, ([\d.]+) CPU s$"),
}
OWN_CPU_LINES = {"lane": 1, "model": 1, "zcal": 1, "flow": 2}
FLOW_BUILD = re.compile(r"^flow: ([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system$")
FLOW_FIGURE = re.compile(r"^flow_(wall|cpu)_s = ([\d.]+)$")

JOBS = re.compile(r"--jobs[ =](\d+)")
NESTED_CORES = re.compile(r"\s-j\s*(\d+)")
GNU_TIME = re.compile(r"([\d.]+)user\s+([\d.]+)system")
PROJECT_TIME = re.compile(r"[\d.]+ s wall, ([\d.]+) s user, ([\d.]+) s system")
VERBOSE_USER = re.compile(r"User time \(seconds\): ([\d.]+)")
VERBOSE_SYSTEM = re.compile(r"System time \(seconds\): ([\d.]+)")


class CostError(Exception):
    """A folder, log or line that the table needs is missing or unread."""


@dataclass
class Run:
    start: float
    end: float
    own_cpu_s: float = None
    jobs: int = 1
    busy_s: float = 0.0

    @property
    def cpu_s(self):
        return self.busy_s if self.own_cpu_s is None else self.own_cpu_s


@dataclass
class Cost:
    item: str
    corner: str
    cpu_s: float = 0.0
    wall_s: float = 0.0
    runs: int = 0
    counted_runs: int = 0
    jobs: int = 1

    def add(self, run):
        self.cpu_s += run.cpu_s
        self.runs += 1
        if run.own_cpu_s is None:
            self.jobs = max(self.jobs, run.jobs)
        else:
            self.counted_runs += 1

    @property
    def source(self):
        runs = f"{self.runs} run{'s' if self.runs > 1 else ''}"
        if self.counted_runs == self.runs:
            return f"own count, {runs}"
        jobs = f", up to {self.jobs} jobs at once" if self.jobs > 1 else ""
        if not self.counted_runs:
            return f"busy time, {runs}{jobs}"
        return f"own count of {self.counted_runs} and busy time of {self.runs - self.counted_runs} runs{jobs}"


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
    raise CostError(f"{path} has no line 'lane at tt: X CPU s a UI'")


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
    # a run that ended early printed no count, and is costed as any other run
    return sum(values) + built if len(values) == OWN_CPU_LINES[bench] else None


def logged_run(command, bench=None):
    """One run from its command file, written at the start, and its log, last written at the end."""
    log = command.with_suffix("")
    if not log.is_file():
        raise CostError(f"{command} has no log {log.name} beside it")
    start, end = command.stat().st_mtime, log.stat().st_mtime
    if end < start:
        raise CostError(f"{log} was last written before its run started")
    measured = own_cpu(bench, log) if command.name == "command.log.cmd" else None
    jobs = max([1] + [int(count) for count in JOBS.findall(read(command))])
    return Run(start, end, measured, jobs)


def busy_times(runs, cores):
    """signoff writes a run's command file when it queues the run, and lets no more runs go at once than
    -j grants, so a run's wall time includes its wait. A run is taken to start when it was queued or when
    the earliest of the runs ahead of it ended, whichever is later."""
    free = [float("-inf")] * cores
    for run in sorted(runs, key=lambda run: run.end):
        earliest = heapq.heappop(free)
        run.busy_s = run.end - max(run.start, earliest)
        heapq.heappush(free, run.end)


def cores_of(configuration, overrides):
    name = Path(configuration).name
    if name in overrides:
        return overrides[name]
    path = Path(configuration) / CORES_FILE
    text = read(path).strip()
    if not text.isdigit() or int(text) < 1:
        raise CostError(f"{path} gives no core count: '{text}'")
    return int(text)


def nested_cores(fault):
    match = NESTED_CORES.search(read(fault / "run.log.cmd"))
    if not match:
        raise CostError(f"{fault / 'run.log.cmd'} gives no -j")
    return int(match.group(1))


def row_of(configuration, parts):
    """Table row and bench of a run, by its path under the configuration's folder."""
    if parts[0] == "spec" and len(parts) > 3:
        return f"{configuration} {parts[1]}", parts[2], parts[1]
    if parts[0] == "faults" and len(parts) > 2:
        bench = parts[4] if len(parts) > 6 and parts[2:4] == ("run", "spec") else None
        return f"{configuration} fault {parts[1]}", "", bench
    return f"{configuration} signoff {parts[0]}", "", None


def configuration_costs(configuration, overrides=None):
    """Every logged run of one configuration's signoff run, its faults' nested runs included, in rows."""
    configuration = Path(configuration)
    if not configuration.is_dir():
        raise CostError(f"no signoff run folder {configuration}")
    try:
        report = json.loads(read(configuration / "report.json"))
    except ValueError:
        raise CostError(f"{configuration / 'report.json'} is not JSON") from None
    spec = configuration / "spec"
    if not spec.is_dir() or not any(spec.rglob("*.log.cmd")):
        raise CostError(f"{spec} holds no bench runs")

    # the configuration's own runs take its -j slots, and each fault's nested run has slots of its own
    pools = {None: (cores_of(configuration, overrides or {}), [])}
    for item in report.get("checks", {}).get("faults", {}).get("items", []):
        folder = configuration / "faults" / item["name"]
        if not (folder / "run.log.cmd").is_file() or not (folder / "run").is_dir():
            raise CostError(f"the report lists fault {item['name']}, and {folder} holds no nested run")
        pools[item["name"]] = (nested_cores(folder), [])

    rows = {}
    for command in sorted(configuration.rglob("*.log.cmd")):
        parts = command.relative_to(configuration).parts
        item, corner, bench = row_of(configuration.name, parts)
        cost = rows.setdefault((item, corner), Cost(item, corner))
        run = logged_run(command, bench)
        fault_step = parts[0] == "faults" and len(parts) == 3
        if parts[0] != "faults" or fault_step:
            cost.wall_s += run.end - run.start
        if fault_step and parts[2] == "run.log.cmd":
            continue
        pool = parts[1] if parts[0] == "faults" and not fault_step else None
        if pool not in pools:
            raise CostError(f"{command} belongs to a fault that the report does not list")
        pools[pool][1].append((run, cost))

    for cores, members in pools.values():
        busy_times([run for run, _ in members], cores)
        for run, cost in members:
            cost.add(run)
    order = {" fault ": 1, " signoff ": 2}
    return sorted(rows.values(), key=lambda cost: (next((rank for word, rank in order.items()
                                                         if word in cost.item), 0), cost.item, cost.corner))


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
    cost = Cost(f"{Path(configuration).name} flow build beside signoff", "", wall_s=float(figures["wall"]))
    cost.add(Run(0.0, 0.0, float(figures["cpu"])))
    return [cost]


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
    lines += ["", "Busy time is an estimate of CPU: a run's wall time from its start to its log's last write, "
              "where it starts once one of its signoff run's -j slots is free. A run of several jobs at once "
              "can take more, and a machine shared with other work gives less."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff", help="signoff's output folder")
    parser.add_argument("--ci-time", help="/usr/bin/time's output for .ci/run")
    parser.add_argument("--cores", action="append", default=[], metavar="NAME=N",
                        help=f"signoff's -j for a configuration whose folder has no {CORES_FILE}")
    args = parser.parse_args(argv)

    try:
        overrides = {}
        for entry in args.cores:
            name, _, count = entry.partition("=")
            if not count.isdigit() or int(count) < 1:
                raise CostError(f"--cores {entry} is not NAME=N")
            overrides[name] = int(count)
        folder = Path(args.folder)
        rate = lane_cpu_per_ui(folder)
        costs = [cost for name in CONFIGURATIONS for cost in configuration_costs(folder / name, overrides)]
        costs += flow_build_cost(folder / "romux")
        total = ci_cpu(args.ci_time) if args.ci_time else None
    except CostError as error:
        print(f"ci cost: {error}", file=sys.stderr)
        return 1
    print(table(costs, rate, total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
