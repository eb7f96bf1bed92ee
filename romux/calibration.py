"""Impedance calibration curves, the comparator and the clocks' wake latency, as the logic sees them."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CODES = 64
R_EXT_OHM = 250.0
TEMPERATURE_RANGE_C = (-40.0, 85.0)


class CalibrationError(ValueError):
    """Curves or settings from which no calibration figure can be made."""


@dataclass(frozen=True)
class ImpedanceCurves:
    """Replica and driver resistances against code, at the temperatures of one process and supply.

    Replica resistances are taken with the replica's output at vdd/2, where the loop leaves it. Driver
    impedances are per side. Rows follow temperatures_c (ascending), columns the 64 codes; a higher
    code turns on more legs and gives a lower resistance.
    """
    corner: str
    vdd: float
    temperatures_c: tuple
    replica_up_ohm: np.ndarray
    replica_down_ohm: np.ndarray
    driver_up_ohm: np.ndarray
    driver_down_ohm: np.ndarray
    reference_ratio: float
    r_ext_ohm: float = R_EXT_OHM

    TABLES = ("replica_up_ohm", "replica_down_ohm", "driver_up_ohm", "driver_down_ohm")

    def __post_init__(self):
        temperatures = tuple(float(t) for t in self.temperatures_c)
        object.__setattr__(self, "temperatures_c", temperatures)
        if not temperatures or any(b <= a for a, b in zip(temperatures, temperatures[1:])):
            raise CalibrationError("temperatures must be given in ascending order")
        for name in self.TABLES:
            table = np.asarray(getattr(self, name), dtype=float)
            if table.shape != (len(temperatures), CODES):
                raise CalibrationError(f"{name} has shape {table.shape}, not ({len(temperatures)}, {CODES})")
            if not np.all(np.isfinite(table)) or np.any(table <= 0):
                raise CalibrationError(f"{name} holds a value that is not a positive finite resistance")
            table.setflags(write=False)
            object.__setattr__(self, name, table)
        if not 0.0 < self.reference_ratio < 1.0:
            raise CalibrationError(f"reference ratio {self.reference_ratio} is not between 0 and 1")
        if not self.vdd > 0:
            raise CalibrationError(f"supply {self.vdd} V is not positive")
        if not self.r_ext_ohm >= 0:
            raise CalibrationError(f"rext {self.r_ext_ohm} ohm is negative")

    def resistance(self, table, code, temp_c):
        """One table's value at a code, linear in temperature between the tabulated points."""
        if not 0 <= code < CODES or int(code) != code:
            raise CalibrationError(f"code {code} is outside 0 to {CODES - 1}")
        temps = self.temperatures_c
        if not temps[0] - 1e-9 <= temp_c <= temps[-1] + 1e-9:
            raise CalibrationError(f"{temp_c} C lies outside the swept {temps[0]} to {temps[-1]} C")
        column = getattr(self, table)[:, int(code)]
        if len(temps) == 1:
            return float(column[0])
        return float(np.interp(temp_c, temps, column))

    def v_rext(self, code_up, temp_c):
        """Comparator input of the pull-up step: first pull-up replica against rext (open: inf, short: 0)."""
        if self.r_ext_ohm == 0:
            return 0.0
        if math.isinf(self.r_ext_ohm):
            return self.vdd
        r_up = self.resistance("replica_up_ohm", code_up, temp_c)
        return self.vdd * self.r_ext_ohm / (r_up + self.r_ext_ohm)

    def v_stack(self, code_up, code_down, temp_c):
        """Comparator input of the pull-down step: second pull-up replica over the pull-down replica."""
        r_up = self.resistance("replica_up_ohm", code_up, temp_c)
        r_down = self.resistance("replica_down_ohm", code_down, temp_c)
        return self.vdd * r_down / (r_up + r_down)

    def v_reference(self):
        return self.vdd * self.reference_ratio

    def driver_up(self, code, temp_c):
        return self.resistance("driver_up_ohm", code, temp_c)

    def driver_down(self, code, temp_c):
        return self.resistance("driver_down_ohm", code, temp_c)

    def with_rext(self, r_ext_ohm):
        """The same curves with rext changed, for the open and shorted cases."""
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        values["r_ext_ohm"] = r_ext_ohm
        return ImpedanceCurves(**values)

    def to_json(self):
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        for name in self.TABLES:
            values[name] = values[name].tolist()
        values["temperatures_c"] = list(self.temperatures_c)
        if math.isinf(self.r_ext_ohm):
            values["r_ext_ohm"] = "open"
        return json.dumps(values, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            values = json.loads(text)
        except json.JSONDecodeError as error:
            raise CalibrationError(f"curves are not JSON ({error})") from None
        missing = [name for name in cls.__dataclass_fields__ if name not in values and name != "r_ext_ohm"]
        if missing:
            raise CalibrationError(f"curves lack {', '.join(missing)}")
        if values.get("r_ext_ohm") == "open":
            values["r_ext_ohm"] = math.inf
        return cls(**values)

    def save(self, path):
        Path(path).write_text(self.to_json())

    @classmethod
    def load(cls, path):
        try:
            return cls.from_json(Path(path).read_text())
        except FileNotFoundError:
            raise CalibrationError(f"{path}: no such file") from None


@dataclass(frozen=True)
class Comparator:
    """StrongARM comparator with an input-referred offset: 1 when v_in exceeds v_ref + offset_v.

    In the pull-up step a 1 means the pull-up replica is stronger than rext (lower the code). In the
    pull-down step a 1 means the pull-down replica is weaker than the pull-up replica (raise the code).
    """
    offset_v: float = 0.0

    def decide(self, v_in, v_ref):
        return 1 if v_in > v_ref + self.offset_v else 0


@dataclass(frozen=True)
class ClockWake:
    """Time from ck_en rising at the clock gate to the first rising edge of clk_par, and clk_par's period."""
    latency_s: float
    period_s: float = 16 / 2.48832e9
    corner: str = field(default="")

    def __post_init__(self):
        if not (math.isfinite(self.latency_s) and self.latency_s > 0):
            raise CalibrationError(f"wake latency {self.latency_s} s is not a positive time")


def successive_approximation(go_higher, bits=6):
    """Code reached by a successive approximation ended by one more comparison.

    go_higher(code) is the comparison at a code: True when the code should rise. Each bit from the
    top is kept when the comparison at the trial code asks to go higher, so the result is the highest
    code that still asks for more. The last comparison at that code fails the search only at a limit
    of the range that it still asks to pass. Returns (code, failed).
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if go_higher(trial):
            code = trial
    last = go_higher(code)
    top = (1 << bits) - 1
    failed = (code == top and last) or (code == 0 and not last)
    return code, failed


def calibrate(curves, comparator, temp_c, bits=6):
    """Pull-up and pull-down codes of the bring-up calibration. Returns (up, down, failed)."""
    reference = curves.v_reference()
    up, up_failed = successive_approximation(
        lambda code: not comparator.decide(curves.v_rext(code, temp_c), reference), bits)
    down, down_failed = successive_approximation(
        lambda code: bool(comparator.decide(curves.v_stack(up, code, temp_c), reference)), bits)
    return up, down, up_failed or down_failed


def resting_codes(curves, comparator, temp_c, bits=6):
    """Pull-up code whose answer differs from that of the next code up, and the pull-down code that does
    the same on that pull-up code: where a tracking loop rests. None for a side with no such pair."""
    reference = curves.v_reference()
    top = (1 << bits) - 1

    def pair(go_higher):
        answers = [go_higher(code) for code in range(top + 1)]
        found = [code for code in range(top) if answers[code] and not answers[code + 1]]
        return found[-1] if found else None

    up = pair(lambda code: not comparator.decide(curves.v_rext(code, temp_c), reference))
    if up is None:
        return None, None
    down = pair(lambda code: bool(comparator.decide(curves.v_stack(up, code, temp_c), reference)))
    return up, down
