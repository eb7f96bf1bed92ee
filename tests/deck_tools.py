import re
import subprocess

import numpy as np


def run_printed(folder, text):
    """Runs a deck in ngspice batch mode from folder; returns its printed name = value figures and stdout."""
    path = folder / "deck.sp"
    path.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return figures, result.stdout


def crossings(time, values, level, falling=False):
    sign = -1 if falling else 1
    above = sign * (values - level) > 0
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])
