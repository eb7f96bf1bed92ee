"""Stand-ins that the logic bench closes its loops around: replica curves, clock wake and link, each from
transistor runs of its corner."""

import math
from pathlib import Path

from romux import blocks, model, zcal
from romux.calibration import CODES, ImpedanceCurves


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
