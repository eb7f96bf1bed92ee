"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

# tolerance on the end time, above the rounding of the 9 digits ngspice writes
END_TOLERANCE = 1e-6


class WaveformError(Exception):
    """A waveform file from which no figure can be trusted."""


def read_waveform(path, columns, end_time=None, max_step=None):
    """Columns of a wrdata file as a dict of arrays keyed by the requested names.

    The first line holds the vector names (time first), and every other line
    one time point. Names match without regard to case. With end_time given,
    a run that stopped before it is rejected as truncated. With max_step given
    (the run's maximum time step), a gap of more than twice that step is
    rejected as missing time points.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None

    # header
    if not lines or not lines[0].strip():
        raise WaveformError(f"{path}: empty file")
    names = lines[0].lower().split()
    if names[0] != "time":
        raise WaveformError(f"{path}: first line is not a header of vector names starting with time")
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (the file has {' '.join(names)})")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number") from None
    if not rows:
        raise WaveformError(f"{path}: header but no data")
    data = np.array(rows)

    # checks
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise WaveformError(f"{path}:{bad[0] + 2}: value is not finite")
    time = data[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise WaveformError(f"{path}:{backward[0] + 3}: time does not increase")
    if max_step is not None:
        gaps = np.flatnonzero(np.diff(time) > 2 * max_step)
        if gaps.size:
            raise WaveformError(f"{path}:{gaps[0] + 3}: time jumps by {time[gaps[0] + 1] - time[gaps[0]]:.4g} s, "
                                f"more than twice the {max_step:.4g} s maximum step")
    if end_time is not None and time[-1] < end_time * (1 - END_TOLERANCE):
        raise WaveformError(f"{path}: truncated run, time ends at {time[-1]:.4g} s before {end_time:.4g} s")

    return {name: data[:, names.index(name.lower())] for name in columns}

