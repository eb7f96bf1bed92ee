"""ngspice runs kept by their whole input, so that benches which need the same block run share one."""

import fcntl
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
STORE = Path(os.environ.get("ROMUX_SPICE_RUNS", ROOT / "build" / "spice_runs"))
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()

INCLUDE = re.compile(r"^\.(include|inc|lib)\s+\"?([^\"\s]+)\"?(\s+\S+)?\s*$", re.I)
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.I | re.M)
SEED = re.compile(r"^\.options?\s+seed\s*=\s*\S+\s*$", re.I)
# a deck with any of these draws random numbers, so its seed is part of its input
RANDOM = re.compile(r"\b(agauss|gauss|aunif|unif|limit|trrandom|trnoise|sgauss|sunif|poisson|exponential)\s*\(|"
                    r"\bmc_(mm|pr)_switch\s*=\s*1\b", re.I)


class SpiceRunError(Exception):
    pass


def expanded(text, folder, depth=0):
    """The deck's lines with every project file it includes written in place, comments and blank lines left
    out. The kit's files stay as their paths, because the kit does not change under a run."""
    if depth > 20:
        raise SpiceRunError("includes nest more than 20 deep")
    lines = []
    for line in text.replace("\r", "").splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = INCLUDE.match(stripped)
        if not match:
            lines.append(stripped)
            continue
        path = Path(match.group(2))
        path = (path if path.is_absolute() else Path(folder) / path).resolve()
        if path.is_relative_to(KIT) or not path.is_file():
            lines.append(f".{match.group(1).lower()} {path}{match.group(3) or ''}")
            continue
        lines += expanded(path.read_text(errors="replace"), path.parent, depth + 1)
    return lines


@functools.cache
def simulator_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, errors="replace")
    if result.returncode != 0:
        raise SpiceRunError(f"ngspice -v exited with {result.returncode}")
    return result.stdout.strip()


def run_key(name, text, folder, init):
    # the first line is the deck's title, which ngspice does not read as a circuit line
    lines = expanded(text.partition("\n")[2], folder)
    if not any(RANDOM.search(line) for line in lines):
        lines = [line for line in lines if not SEED.match(line)]
    digest = hashlib.sha256()
    for part in [simulator_version(), init, name] + lines:
        digest.update(part.encode())
        digest.update(b"\n")
    return digest.hexdigest()


def outputs(name, text):
    return [f"{name}.log"] + sorted(set(OUTPUT.findall(text)))


def run(folder, name, text, init, simulate):
    """Writes the deck and .spiceinit into folder and runs simulate(), which returns (CPU seconds, stdout, exit
    status), unless the same input has run before with exit status 0, whose outputs are then copied in.
    Returns simulate()'s three values, with None for the CPU seconds of a reused run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(text)
    key = run_key(name, text, folder, init)
    files = outputs(name, text)
    STORE.mkdir(parents=True, exist_ok=True)
    kept = STORE / key

    with open(STORE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "run.json").is_file():
            record = json.loads((kept / "run.json").read_text())
            for file in files:
                shutil.copyfile(kept / file, folder / file)
            print(f"spice run {name} in {folder}: the same deck ran in {record['folder']} "
                  f"({record['cpu_s']:.1f} CPU s, counted there), so its outputs are reused", file=sys.stderr)
            return None, record["stdout"], 0

        seconds, stdout, status = simulate()
        if status != 0 or not all((folder / file).is_file() for file in files):
            return seconds, stdout, status
        partial = STORE / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for file in files:
            shutil.copyfile(folder / file, partial / file)
        (partial / "run.json").write_text(json.dumps({"folder": str(folder), "cpu_s": seconds, "stdout": stdout}))
        shutil.rmtree(kept, ignore_errors=True)
        partial.rename(kept)
        return seconds, stdout, status


def batch(folder, name, text, keep_stdout=True):
    """ngspice -b on the deck, its log in NAME.log; returns (CPU seconds or None when reused, stdout, exit status)."""
    folder = Path(folder)

    def simulate():
        # the child's own rusage, because a bench may run two decks at once from two threads
        output = subprocess.PIPE if keep_stdout else subprocess.DEVNULL
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT if keep_stdout else subprocess.DEVNULL, text=True,
                                   errors="replace")
        stdout = process.stdout.read() if keep_stdout else ""
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        if keep_stdout:
            process.stdout.close()
        return usage.ru_utime + usage.ru_stime, stdout, process.returncode

    return run(folder, name, text, INIT, simulate)
