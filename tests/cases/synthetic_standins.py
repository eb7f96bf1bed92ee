"""Synthetic stand-ins for the replica sweep, the clock wake latency and the link model.

Every figure here is made up for testing the logic. None comes from a simulation of the slice.
"""

from dataclasses import dataclass

import numpy as np

from romux import corners
from romux.calibration import CODES, ClockWake, ImpedanceCurves

TEMPERATURES_C = (-40.0, 27.0, 85.0)

# driver impedance per side at mid code and 27 C, by process
PROCESS_OHM = {"tt": 50.0, "ss": 56.0, "ff": 45.0}
PULL_DOWN_RATIO = {"tt": 0.97, "ss": 0.98, "ff": 0.96}
TRIM_STEP = 0.01008
TEMPERATURE_COEFFICIENT = 6e-4
REPLICA_RATIO = 5.0
REPLICA_ERROR = 1.005

# far-end pulse response in UI after the main cursor, loosely shaped like 14 dB of loss at Nyquist
PULSE = (0.45, 0.25, 0.12, 0.06, 0.03, 0.015)
UNITS = 80


def trim_curve(middle_ohm):
    return middle_ohm / (1 + TRIM_STEP * (np.arange(CODES) - 32))


def synthetic_curves(process, vdd, scale=1.0, corner="synthetic"):
    """Curves with the driver at middle_ohm * scale at mid code and 27 C."""
    rows_up, rows_down = [], []
    for temp in TEMPERATURES_C:
        heat = 1 + TEMPERATURE_COEFFICIENT * (temp - 27.0)
        rows_up.append(trim_curve(PROCESS_OHM[process] * scale * heat))
        rows_down.append(trim_curve(PROCESS_OHM[process] * scale * PULL_DOWN_RATIO[process] * heat))
    driver_up = np.array(rows_up)
    driver_down = np.array(rows_down)
    return ImpedanceCurves(
        corner=corner, vdd=vdd, temperatures_c=TEMPERATURES_C,
        replica_up_ohm=driver_up * REPLICA_RATIO * REPLICA_ERROR,
        replica_down_ohm=driver_down * REPLICA_RATIO * REPLICA_ERROR,
        driver_up_ohm=driver_up, driver_down_ohm=driver_down, reference_ratio=0.5)


def sweep_curves(corner, folder):
    spec = corners.corner(corner)
    return synthetic_curves(spec["process"], spec["vdd"], corner=f"{corner} (synthetic)")


def wake_latency(corner, folder):
    return ClockWake(latency_s=4.5e-9, corner=f"{corner} (synthetic)")


@dataclass(frozen=True)
class Link:
    """Two-tap SST driver into a fixed pulse response, with no noise, decided at the main cursor."""
    corner: str
    up_code: int
    down_code: int

    def far_end_errors(self, bits, codes):
        bits = np.asarray(bits)
        codes = np.asarray(codes)
        if bits.ndim != 1 or bits.shape != codes.shape or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("bits must be 0 or 1, with one de-emphasis code a bit")
        if np.any((codes < 0) | (codes > 31)):
            raise ValueError("de-emphasis codes lie outside 0 to 31")
        levels = 2.0 * bits - 1.0
        previous = np.concatenate(([levels[0]], levels[:-1]))
        sent = ((UNITS - codes) * levels - codes * previous) / UNITS
        far = np.convolve(sent, PULSE)[:len(bits)]
        settled = slice(len(PULSE), None)
        return int(np.count_nonzero((far[settled] > 0) != (bits[settled] == 1)))


def build_link(corner, folder, up_code, down_code):
    return Link(corner, up_code, down_code)
