"""Far-end bench receiver and supply energy of the lane."""

from dataclasses import dataclass

import numpy as np

COARSE_STEPS = 8
FINE_STEPS = 64

# a sample this close to the zero threshold is no decision, so it counts as an error
DECISION_GUARD = 1e-3


class ReceiverError(Exception):
    """Inputs from which the receiver cannot make a figure."""


@dataclass(frozen=True)
class EyeResult:
    """Figures at the best sampling phase over the compared bits.

    Bit k of the sent stream is sampled at start_time + (latency_ui + phase_ui + k) * ui,
    so latency_s is (latency_ui + phase_ui) * ui. The eye height is the lowest one
    less the highest zero. The eye width is the run of phases, in steps of 1/64 UI,
    around the best phase at which every compared bit is decided right at zero.
    """
    latency_ui: int
    phase_ui: float
    latency_s: float
    first_sample_s: float
    errors: int
    bits_compared: int
    eye_height_mv: float
    eye_width_ui: float
    lowest_one_mv: float
    highest_zero_mv: float


def analyse(time, vdiff, sent_bits, ui, start_time, preamble, compare, latencies=None):
    """Align the far-end waveform with the sent bits and measure its eye.

    sent_bits[0] starts at start_time. The bits from index preamble on, compare
    of them, are compared. The latency is searched over whole UI in latencies
    (lowest, highest), or over every latency the waveform covers when None.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    bits = np.asarray(sent_bits)[preamble:preamble + compare]
    if time.shape != vdiff.shape or time.ndim != 1:
        raise ReceiverError("time and vdiff must be arrays of one length")
    check_record(time, vdiff)
    if len(bits) < compare:
        raise ReceiverError(f"{len(sent_bits)} bits sent, fewer than {preamble} + {compare}")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ReceiverError("the compared bits must hold both ones and zeros")
    symbols = np.where(ones, 1.0, -1.0)
    index = np.arange(preamble, preamble + compare)

    def covered(delay):
        first = start_time + (delay + index[0]) * ui
        last = start_time + (delay + index[-1]) * ui
        return (first >= time[0]) & (last <= time[-1])

    def samples(delays):
        return np.interp(start_time + (delays[:, None] + index) * ui, time, vdiff)

    # latency by correlation at coarse phases
    if latencies is None:
        lowest = int(np.floor((time[0] - start_time) / ui)) - index[0]
        highest = int(np.ceil((time[-1] - start_time) / ui)) - index[0]
    else:
        lowest, highest = latencies
    coarse = np.arange(lowest * COARSE_STEPS, (highest + 1) * COARSE_STEPS) / COARSE_STEPS
    coarse = coarse[covered(coarse)]
    if not coarse.size:
        raise ReceiverError("the waveform does not cover the compared bits at any latency searched")
    correlation = samples(coarse) @ symbols
    centre = coarse[np.argmax(correlation)]

    # a peak that the record's ends cut off would sit at the edge of what is covered
    if not covered(centre + np.arange(-COARSE_STEPS, COARSE_STEPS + 1) / COARSE_STEPS).all():
        raise ReceiverError("the waveform ends within one UI of the compared bits at the correlation peak")

    # inner eye and decisions on the fine grid
    offsets = np.arange(-3 * FINE_STEPS // 2, 3 * FINE_STEPS // 2 + 1)
    delays = centre + offsets / FINE_STEPS
    valid = covered(delays)
    values = samples(delays)
    lowest_one = values[:, ones].min(axis=1)
    highest_zero = values[:, ~ones].max(axis=1)
    height = np.where(valid, lowest_one - highest_zero, -np.inf)
    right = np.where(ones, values > DECISION_GUARD, values < -DECISION_GUARD)
    errors = np.where(valid, (~right).sum(axis=1), compare + 1)

    # best phase within half a UI of the correlation peak
    # fewest errors come before the largest eye, so that a few wrong bits cannot pull the phase onto an edge
    near = np.abs(offsets) <= FINE_STEPS // 2
    fewest = near & (errors == errors[near].min())
    best = np.flatnonzero(fewest & (height == height[fewest].max()))[0]
    best = sum(run_around(best, (errors == errors[best]) & (height == height[best]))) // 2

    # contiguous opening around the best phase
    width = 0
    if errors[best] == 0:
        low, high = run_around(best, errors == 0)
        width = high - low + 1

    delay = delays[best]
    latency = int(np.floor(delay))
    return EyeResult(
        latency_ui=latency,
        phase_ui=float(delay - latency),
        latency_s=float(delay * ui),
        first_sample_s=float(start_time + (delay + index[0]) * ui),
        errors=int(errors[best]),
        bits_compared=compare,
        eye_height_mv=float(height[best] * 1e3),
        eye_width_ui=float(width / FINE_STEPS),
        lowest_one_mv=float(lowest_one[best] * 1e3),
        highest_zero_mv=float(highest_zero[best] * 1e3),
    )


def check_record(time, *signals):
    """Reject a record that no figure can come from: too short, not finite, or time not increasing."""
    if time.size < 2:
        raise ReceiverError("the record has fewer than two time points")
    if not all(np.all(np.isfinite(values)) for values in (time, *signals)):
        raise ReceiverError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ReceiverError("time does not increase")


def run_around(index, flags):
    """First and last index of the run of true flags that holds index."""
    low = high = index
    while low > 0 and flags[low - 1]:
        low -= 1
    while high < len(flags) - 1 and flags[high + 1]:
        high += 1
    return low, high


def energy_pj_per_bit(time, currents, vdd, t_start, t_stop, bit_rate):
    """Supply energy per bit over [t_start, t_stop].

    Currents are as ngspice reports them for a voltage source, negative while
    the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    if not currents:
        raise ReceiverError("no supply current given")
    total = np.sum([np.asarray(current, dtype=float) for current in currents], axis=0)
    if total.shape != time.shape or time.ndim != 1:
        raise ReceiverError("every current must have one value per time point")
    check_record(time, total)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ReceiverError(f"window {t_start:.4g} s to {t_stop:.4g} s is not inside the waveform")

    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    i = np.interp(t, time, total)
    charge = np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2)
    power = -vdd * charge / (t_stop - t_start)
    return power / bit_rate * 1e12


def plot_eye(result, time, vdiff, ui, path):
    """Far-end eye of the compared bits, two UI wide and centred on the sampling phase."""
    from matplotlib.figure import Figure

    phase = np.linspace(-1, 1, 2 * FINE_STEPS + 1)
    centres = result.first_sample_s + np.arange(result.bits_compared) * ui
    traces = np.interp(centres[:, None] + phase * ui, time, vdiff) * 1e3

    figure = Figure(figsize=(6, 4), layout="constrained")
    axes = figure.add_subplot()
    axes.plot(phase, traces.T, color="tab:blue", linewidth=0.6, alpha=0.4)
    axes.axvline(0, color="black", linestyle="--", linewidth=0.8)
    axes.plot([0, 0], [result.highest_zero_mv, result.lowest_one_mv], color="tab:red", linewidth=2,
              marker="_", markersize=12, label=f"inner eye {result.eye_height_mv:.0f} mV")
    axes.set_xlabel("time from sampling phase (UI)")
    axes.set_ylabel("far-end differential voltage (mV)")
    axes.set_title(f"{result.bits_compared} bits, {result.errors} errors, width {result.eye_width_ui:.2f} UI")
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    figure.savefig(path, dpi=120)
