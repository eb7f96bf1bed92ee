"""Stand-ins that the logic bench closes its loops around: replica curves, clock wake and link, each from
transistor runs of its corner."""

import math
from pathlib import Path

from romux import blocks, model, zcal
from romux.calibration import CODES, Comparator, ImpedanceCurves, calibrate


def impedance_curves(corner, folder):
    return zcal.sweep_curves(corner, Path(folder) / "zcal")


def clock_wake(corner, folder):
    return blocks.wake_latency(corner, Path(folder) / "wake")


def link(corner, folder, up_code, down_code):
    return model.build_link(corner, Path(folder) / "model", up_code, down_code)


def end_step(curves, temp_c, end):
    """The curves scaled so that both targets lie in the first (end = "low") or last step of the range.

    The pull-up replica is scaled so that rext falls midway (in ratio) between codes 0 and 1, or 62
    and 63. The pull-down replica is then scaled so that the pull-up replica at that code falls
    between the same two codes of the pull-down. Each driver table moves with its replica.
    """
    if end not in ("low", "high"):
        raise ValueError(f"end must be low or high, not {end!r}")
    first, second = (0, 1) if end == "low" else (CODES - 2, CODES - 1)

    def between(table, target):
        weak = curves.resistance(table, first, temp_c)
        strong = curves.resistance(table, second, temp_c)
        return math.sqrt(target / weak * target / strong)

    up_scale = between("replica_up_ohm", curves.r_ext_ohm)
    up_code = first if end == "low" else second - 1
    target = curves.resistance("replica_up_ohm", up_code, temp_c) * up_scale
    down_scale = between("replica_down_ohm", target)
    values = {name: getattr(curves, name) for name in curves.__dataclass_fields__}
    values["corner"] = f"{curves.corner}, {end} end step"
    for name, scale in (("replica_up_ohm", up_scale), ("driver_up_ohm", up_scale),
                        ("replica_down_ohm", down_scale), ("driver_down_ohm", down_scale)):
        values[name] = getattr(curves, name) * scale
    return ImpedanceCurves(**values)


def pull_down_beyond(curves, temp_c, end, margin=1.25):
    """The curves with the pull-down replica shifted past the range, so that the pull-down step fails.

    At end = "high" even code 63 of the pull-down replica is weaker than the pull-up replica at the
    code that the pull-up step finds, by the factor margin, and at end = "low" code 0 is stronger by
    the same factor. The pull-down driver table moves with its replica.
    """
    if end not in ("low", "high"):
        raise ValueError(f"end must be low or high, not {end!r}")
    if not margin > 1:
        raise ValueError(f"margin {margin} must exceed 1")
    up = calibrate(curves, Comparator(), temp_c)[0]
    target = curves.resistance("replica_up_ohm", up, temp_c)
    if end == "high":
        scale = margin * target / curves.resistance("replica_down_ohm", CODES - 1, temp_c)
    else:
        scale = target / margin / curves.resistance("replica_down_ohm", 0, temp_c)
    values = {name: getattr(curves, name) for name in curves.__dataclass_fields__}
    values["corner"] = f"{curves.corner}, pull-down beyond the {end} end"
    for name in ("replica_down_ohm", "driver_down_ohm"):
        values[name] = getattr(curves, name) * scale
    return ImpedanceCurves(**values)
