"""Batch ngspice runs: the deck written, ngspice -b, the run's own CPU and its log checked."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# ngspice prints this when every operating-point method has failed and it starts the transient from a ramp
# of the sources, which leaves slow nodes such as coupling capacitors far from their DC state
FALLBACK = "transient op started"
MARKS = ("timestep too small", "aborted")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    cpu_s: float
    log: str
    log_path: Path


def check(log, status, log_path, marks=(), skip=None):
    """Raises SpiceError on a non-zero exit, a missing log, the transient operating-point fallback, a line
    that starts with 'Error', or a line holding one of MARKS or marks (any case); lines that start with skip
    are the deck's own echoes and are not searched."""
    if log is None:
        raise SpiceError(f"ngspice wrote no log {log_path}")
    if status != 0:
        raise SpiceError(f"ngspice exited with {status}, see {log_path}")
    searched = [mark.lower() for mark in MARKS + tuple(marks)]
    for line in log.splitlines():
        if skip and line.startswith(skip):
            continue
        stripped = line.strip()
        lower = stripped.lower()
        if FALLBACK in lower:
            raise SpiceError(f"the operating point failed and ngspice fell back to a transient operating point "
                             f"('{stripped}'), so slow nodes start from a ramp, see {log_path}")
        if lower.startswith("error") or any(mark in lower for mark in searched):
            raise SpiceError(f"ngspice reported '{stripped}', see {log_path}")


def run(folder, name, text, marks=(), skip=None, init=INIT):
    """Writes NAME.sp and .spiceinit into folder and runs ngspice -b on them, the log in NAME.log and the
    rest of its output in NAME.out; returns the run with its log followed by that output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    output_path = folder / f"{name}.out"
    log_path.unlink(missing_ok=True)

    # the child's own rusage, because a bench may run two decks at once from two threads
    with open(output_path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", log_path.name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    status = process.returncode

    log = log_path.read_text(errors="replace") + output_path.read_text(errors="replace") \
        if log_path.is_file() else None
    check(log, status, log_path, marks, skip)
    return Run(usage.ru_utime + usage.ru_stime, log, log_path)
