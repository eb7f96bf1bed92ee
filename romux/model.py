"""Bit-by-bit link model: the measured driver as a two-tap source, its pads, the channel and the far end.

Symbols are s[n] = +1 for a one and -1 for a zero. At de-emphasis code k the driver is a Thevenin
source of differential resistance R = Rup + Rdn (the measured pull-up and pull-down impedances of a
side) whose open-circuit level during bit n is the sum of its two taps

    main[n] = M[k] s[n],    post[n] = P[k] s[n-1]

with M[k] = (T[k] + Q[k]) / 2 and P[k] = (Q[k] - T[k]) / 2, both scaled by (100 + R) / 100, where T[k]
and Q[k] are the measured pad levels of a transition and a repeated bit into 100 ohm. The source
drives the measured pad capacitance on each side, the channel (scikit-rf, from the RLGC table) and
the far end (100 ohm differential, 200 fF per side). The driver is at high impedance (both taps 0)
until it is enabled, as in the lane.

Every change of a tap's level reaches the source with that tap's measured edge, rising or falling
with the change. The edges are taken at the pads into the far-end termination, with main and post
from the retime flops, and divided by that bench's own transfer, so what remains is the source's
edge. The main tap takes the edge of the 49-unit main slice, which holds at least 90% of it from
code 26 up. Writing each tap's rising and falling steps as their mean plus and minus half their
difference h, the far-end voltage is

    y(t) = sum over taps and bits n of  x[n] p(t - nT) + |x[n] - x[n-1]| q(t - nT)

where x is the tap's level, p the far-end response to a one-UI source pulse with the mean edge and q
the far-end response to h.

Error rate. Every bit is sampled at one phase (the one with the largest eye). A bit's margin m is its
distance from the 0 V threshold, signed so that a right decision is positive. Noise of sigma_v at the
termination and random jitter of sigma_t on the edges, taken as a shift of the sampling instant,
give that bit the spread sigma = sqrt(sigma_v^2 + (sigma_t y')^2), where y' is the slope of the
far-end waveform at its sample, and the error probability Q(m / sigma). The estimate is the mean of
Q over every compared bit. It is an estimate from a linear model with Gaussian noise and jitter, not
a count of errors.
"""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal, special

from romux import blocks, calibration, channel, corners, lane, prbs, receiver, zcal

ROOT = Path(__file__).resolve().parent.parent

BIT_RATE = lane.BIT_RATE
UI = lane.UI
# preamble of the model's own runs, where the lane's eye is enabled as the lane is
PREAMBLE_BITS = 64

NOISE_V_RMS = 2e-3
JITTER_S_RMS = 4e-12
MODEL_BITS = 1_000_000

# the sampling phase is searched in steps of 1/PHASES UI, first every COARSE of them
PHASES = 64
COARSE = 4

# bathtub scan step in 1/PHASES UI, and the lowest rate drawn
BATHTUB_STEP = 2
BATHTUB_FLOOR = -40
PERIOD_UI = 512
BAND_HZ = 30e9
DC_HZ = 1e3

TAPS = ("main", "post")
CODES = blocks.DEEMPHASIS_CODES
MAX_STEP_DB = 1.0
FAR_PAD_F = 200e-15
TERMINATION_OHM = 100.0


class ModelError(Exception):
    """Inputs or measurements from which the model cannot make a figure."""


@dataclass(frozen=True)
class RunResult:
    """Figures of one run at one code and sampling instant, over the compared bits."""
    code: int
    sample_ui: float
    bits: int
    eye_height_mv: float
    errors: int
    log10_ber: float
    worst_bit: int


def calibrated_codes(corner, folder):
    """The corner's replica curves, and the codes that calibration reaches on them with no comparator offset."""
    curves = zcal.sweep_curves(corner, Path(folder) / "zcal")
    _, temp_c = corners.conditions(corner)
    up, down, failed = calibration.calibrate(curves, calibration.Comparator(), temp_c)
    if failed:
        raise ModelError(f"calibration fails on the replica curves at {corner}")
    return curves, up, down


def bench_codes(corner, folder):
    """Impedance codes of the model bench: those that calibration reaches at its corner, from the replicas
    at the corner's temperature, the only part of the sweep that the search reads."""
    replicas, _ = zcal.replica_curves(corner, Path(folder) / "zcal")
    _, temp_c = corners.conditions(corner)
    up, down, failed = calibration.calibrate(replicas, calibration.Comparator(), temp_c)
    if failed:
        raise ModelError(f"calibration fails on the replica curves at {corner}")
    return up, down


def symbols(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not bits.size or np.any((bits != 0) & (bits != 1)):
        raise ModelError("bits must be a non-empty sequence of 0 and 1")
    return np.where(bits == 1, 1.0, -1.0)


def resampled(edge, step):
    """A normalised edge on a grid of step, 1 from the end of its window on."""
    grid = np.arange(0.0, edge.time_s[-1] + step, step)
    values = np.interp(grid, edge.time_s, edge.step, right=1.0)
    values[-1] = 1.0
    return values


def step_spectrum(values, count, step):
    """Spectrum of the derivative of a step sampled on a grid, taken as piecewise linear, on rfft bins."""
    freq = np.fft.rfftfreq(count, step)
    rise = np.fft.rfft(np.diff(values, prepend=0.0), n=count)
    return rise * np.sinc(freq * step) * np.exp(1j * np.pi * freq * step)


def deemphasis_db(transition, repeated):
    return 20 * np.log10(np.asarray(transition) / np.asarray(repeated))


def highest_code(transition, repeated):
    """Code 31, or 30 when the top step of the measured de-emphasis exceeds MAX_STEP_DB."""
    decibels = deemphasis_db(transition, repeated)
    return CODES - 2 if decibels[-1] - decibels[-2] > MAX_STEP_DB else CODES - 1


def bit_spread(slopes):
    """Spread of a bit's sample from the noise and from the jitter on the waveform's slope (V/s)."""
    return np.sqrt(NOISE_V_RMS ** 2 + (JITTER_S_RMS * np.asarray(slopes, dtype=float)) ** 2)


def log10_error_rate(margins, spreads):
    """log10 of the mean of Q(margin / spread) over the bits."""
    margins = np.asarray(margins, dtype=float)
    spreads = np.asarray(spreads, dtype=float)
    if margins.shape != spreads.shape or not margins.size:
        raise ModelError("margins and spreads must be non-empty arrays of one shape")
    if np.any(~np.isfinite(margins)) or np.any(~(spreads > 0)):
        raise ModelError("margins must be finite and spreads positive")
    logs = special.log_ndtr(-margins / spreads)
    return float((special.logsumexp(logs) - math.log(margins.size)) / math.log(10))


def opening(offsets, logs, target=-12.0):
    """Width (in offsets' units) of the run of offsets around the lowest rate that stays at or below target.

    The width counts one offset step for every offset in the run, so a lone passing offset is one step wide.
    """
    offsets = np.asarray(offsets, dtype=float)
    logs = np.asarray(logs, dtype=float)
    if offsets.ndim != 1 or offsets.shape != logs.shape or offsets.size < 2:
        raise ModelError("a scan needs at least two offsets, one rate each")
    steps = np.diff(offsets)
    if np.any(~np.isfinite(logs)) or not np.all(steps > 0) or not np.allclose(steps, steps[0]):
        raise ModelError("a scan needs evenly increasing offsets and finite rates")
    centre = int(np.argmin(logs))
    if logs[centre] > target:
        return 0.0
    low = high = centre
    while low > 0 and logs[low - 1] <= target:
        low -= 1
    while high < logs.size - 1 and logs[high + 1] <= target:
        high += 1
    return float((high - low + 1) * steps[0])


def best(eyes, offsets):
    """Code (row) and offset of the largest eye; a tie goes to the lower code, then the earlier offset."""
    eyes = np.asarray(eyes, dtype=float)
    if eyes.ndim != 2 or eyes.shape[1] != len(offsets) or not eyes.size or not np.all(np.isfinite(eyes)):
        raise ModelError("eyes must be a finite table of codes by offsets")
    code, column = np.unravel_index(np.argmax(eyes), eyes.shape)
    return int(code), int(offsets[column])


def worst_bit(margins):
    """Index of the bit with the smallest margin; a tie goes to the earlier bit."""
    margins = np.asarray(margins, dtype=float)
    if not margins.size:
        raise ModelError("no margins")
    return int(np.argmin(margins))


def changes(levels):
    """|x[n] - x[n-1]|, the driver being at 0 before the first bit."""
    return np.abs(np.diff(levels, prepend=0.0))


class Link:
    """The link at one corner and pair of impedance codes, built from a driver measurement."""

    def __init__(self, measurement, table=None):
        self.measurement = measurement
        self.source_ohm = measurement.up_ohm + measurement.down_ohm
        open_circuit = (TERMINATION_OHM + self.source_ohm) / TERMINATION_OHM
        transition, repeated = measurement.transition_v, measurement.repeated_v
        self.weights = {"main": (transition + repeated) / 2 * open_circuit,
                        "post": (repeated - transition) / 2 * open_circuit}
        if np.any(self.weights["main"] <= 0) or np.any(self.weights["post"] > 0):
            raise ModelError("the measured levels give a main tap that is not positive or a post tap above 0")
        self.highest_code = highest_code(transition, repeated)
        self.channel = channel.load_table(table or channel.TABLE)
        self.responses = self._responses()
        self._sampling = None

    # responses

    def _responses(self):
        """Per tap, the far-end pulse p and difference response q with their slopes, on a grid of UI / PHASES."""
        count = PHASES * PERIOD_UI
        step = UI / PHASES
        spacing = 1 / (count * step)
        bins = count // 2 + 1
        used = min(bins - 1, int(BAND_HZ / spacing))
        freq = np.arange(1, used + 1) * spacing

        side = self.source_ohm / 2
        pad = self.measurement.pad_f
        network = channel.differential_network(self.channel, np.concatenate(([DC_HZ], freq)))
        link = channel.terminated_transfer(network, source_ohm=side, load_ohm=TERMINATION_OHM / 2,
                                           near_pad=pad, far_pad=FAR_PAD_F)
        dc, link = link[0].real, link[1:]
        bench = channel.terminated_transfer(None, freq, source_ohm=side, load_ohm=blocks.TERMINATION_OHM / 2,
                                            near_pad=pad, far_pad=blocks.TERMINATION_PAD_F)
        bench = bench / (blocks.TERMINATION_OHM / (blocks.TERMINATION_OHM + self.source_ohm))
        omega = 2 * np.pi * freq
        one_ui = (1 - np.exp(-1j * omega * UI)) / (1j * omega)
        derivative = 1j * 2 * np.pi * np.arange(bins) * spacing

        def far_end(spectrum):
            return (np.fft.irfft(spectrum, n=count) / step, np.fft.irfft(spectrum * derivative, n=count) / step)

        responses = {}
        for tap in TAPS:
            rising = resampled(self.measurement.edges[f"{tap}_rise"], step)
            falling = resampled(self.measurement.edges[f"{tap}_fall"], step)
            if max(rising.size, falling.size) >= count:
                raise ModelError(f"the {tap} edges are longer than the model's period")
            if rising.size != falling.size:
                raise ModelError(f"the {tap} edges have windows of different lengths")
            mean = step_spectrum((rising + falling) / 2, count, step)[1:used + 1] / bench
            half = (rising - falling) / 2
            pulse = np.zeros(bins, dtype=complex)
            pulse[0] = UI * dc
            pulse[1:used + 1] = mean * one_ui * link
            difference = np.zeros(bins, dtype=complex)
            difference[0] = half.sum() * step * dc
            difference[1:used + 1] = step_spectrum(half, count, step)[1:used + 1] / (1j * omega) / bench * link
            responses[tap] = far_end(pulse), far_end(difference)
        return responses

    def cursor(self):
        """Grid index of the peak of the main pulse, where the sampling search is centred."""
        return int(np.argmax(self.responses["main"][0][0]))

    # sources

    def check_codes(self, codes, count):
        codes = np.asarray(codes)
        if codes.ndim == 0:
            codes = np.full(count, int(codes))
        if codes.shape != (count,):
            raise ModelError(f"{codes.size} codes for {count} bits")
        if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > self.highest_code)):
            raise ModelError(f"de-emphasis codes must be whole numbers from 0 to {self.highest_code}")
        return codes.astype(int)

    def tap_levels(self, bits, codes, enable=0, enabled=None):
        """Open-circuit level of each tap during every bit; 0 before enable and where enabled is false."""
        level = symbols(bits)
        codes = self.check_codes(codes, level.size)
        previous = np.concatenate(([0.0], level[:-1]))
        levels = {"main": self.weights["main"][codes] * level, "post": self.weights["post"][codes] * previous}
        for values in levels.values():
            values[:enable] = 0.0
            if enabled is not None:
                values[~enabled] = 0.0
        return levels

    # far end

    def far_end(self, bits, codes, enable=0):
        """Far-end differential voltage on a grid of UI / PHASES; bit n starts at n UI."""
        levels = self.tap_levels(bits, codes, enable)
        count = len(bits)
        impulses = np.zeros(count * PHASES)
        vdiff = np.zeros(count * PHASES + PHASES * PERIOD_UI - 1)
        for tap, values in levels.items():
            (pulse, _), (difference, _) = self.responses[tap]
            impulses[::PHASES] = values
            vdiff += signal.oaconvolve(impulses, pulse)
            impulses[::PHASES] = changes(values)
            vdiff += signal.oaconvolve(impulses, difference)
        vdiff = vdiff[:count * PHASES]
        return np.arange(vdiff.size) * UI / PHASES, vdiff

    def _sampled(self, levels, offset, which=0, signs=None):
        """Far-end value (which 0) or slope (1) of every bit at offset grid points after its start.

        signs gives each tap's sign for the change term when the levels are given per unit of weight.
        """
        whole, phase = divmod(int(offset), PHASES)
        index = np.arange(len(next(iter(levels.values())))) + whole
        total = 0.0
        for tap, values in levels.items():
            pulse, difference = (response[which][phase::PHASES] for response in self.responses[tap])
            sign = 1.0 if signs is None else signs[tap]
            convolved = signal.oaconvolve(values, pulse) + sign * signal.oaconvolve(changes(values), difference)
            total = total + np.where(index >= 0, convolved[np.clip(index, 0, None)], 0.0)
        return total

    def samples(self, bits, codes, offset, enable=0, slope=False):
        """Far-end value (or slope) of every bit at offset grid points after its start."""
        return self._sampled(self.tap_levels(bits, codes, enable), offset, 1 if slope else 0)

    def eyes(self, bits, offsets, enable=0, first=0):
        """Inner eye of the bits from first on, for every code (rows) and sampling offset (columns)."""
        level = symbols(bits)
        ones = level[first:] > 0
        if ones.all() or not ones.any():
            raise ModelError("the compared bits must hold both ones and zeros")
        driven = level.copy()
        previous = np.concatenate(([0.0], level[:-1]))
        driven[:enable] = 0.0
        previous[:enable] = 0.0

        # every code is the weighted sum of the two taps, each taken per unit of its weight, whose change
        # term keeps the sign of the weight
        codes = np.arange(self.highest_code + 1)
        weights = np.vstack([self.weights["main"][codes], self.weights["post"][codes]])
        eyes = np.empty((codes.size, len(offsets)))
        for column, offset in enumerate(offsets):
            parts = np.column_stack([self._sampled({"main": driven}, offset, signs={"main": 1.0})[first:],
                                     self._sampled({"post": previous}, offset, signs={"post": -1.0})[first:]])
            eyes[:, column] = (parts[ones] @ weights).min(axis=0) - (parts[~ones] @ weights).max(axis=0)
        return eyes

    def pick(self, bits, enable=0, first=0):
        """Code and sampling offset with the largest eye over the bits from first on.

        Offsets within half a UI of the main pulse's peak are searched in steps of COARSE, then every
        offset within one coarse step of the best.
        """
        coarse = self.cursor() + np.arange(-PHASES // 2, PHASES // 2, COARSE)
        eyes = self.eyes(bits, coarse, enable, first)
        _, around = best(eyes, coarse)
        fine = np.setdiff1d(np.arange(around - COARSE + 1, around + COARSE), coarse)
        offsets = np.concatenate([coarse, fine])
        eyes = np.hstack([eyes, self.eyes(bits, fine, enable, first)])
        order = np.argsort(offsets)
        return best(eyes[:, order], offsets[order])

    def run(self, bits, code=None, offset=None, enable=0, first=0):
        """Eye, error-rate estimate and worst bit at a code and offset, both picked when not given."""
        if code is None or offset is None:
            if code is not None or offset is not None:
                raise ModelError("give both the code and the offset, or neither")
            code, offset = self.pick(bits, enable, first)
        level = symbols(bits)
        values = self.samples(bits, code, offset, enable)[first:]
        slopes = self.samples(bits, code, offset, enable, slope=True)[first:]
        ones = level[first:] > 0
        margins = np.where(ones, values, -values)
        return RunResult(code=int(code), sample_ui=offset / PHASES, bits=int(values.size),
                         eye_height_mv=float((values[ones].min() - values[~ones].max()) * 1e3),
                         errors=int(np.count_nonzero(margins <= 0)),
                         log10_ber=log10_error_rate(margins, bit_spread(slopes)),
                         worst_bit=worst_bit(margins) + first)

    def bathtub(self, bits, code, offsets, enable=0, first=0):
        """log10 of the error-rate estimate at every sampling offset, at one code."""
        return np.array([self.run(bits, code, offset, enable, first).log10_ber for offset in offsets])

    # checkers for the lane and the logic bench

    def sampling(self):
        """Code and sampling offset picked on the model's own long run, kept for the checkers."""
        if self._sampling is None:
            self._sampling = self.pick(prbs.prbs31(PREAMBLE_BITS + MODEL_BITS), first=PREAMBLE_BITS)
        return self._sampling

    def far_end_errors(self, bits, codes, enabled=None):
        """Wrong decisions at the model's sampling phase, one de-emphasis code per sent bit.

        Bits sent while the driver is at high impedance (enabled false) are not decided.
        """
        level = symbols(bits)
        if enabled is None:
            enabled = np.ones(level.size, dtype=bool)
        enabled = np.asarray(enabled, dtype=bool)
        if enabled.shape != level.shape:
            raise ModelError(f"{enabled.size} enable flags for {level.size} bits")
        _, offset = self.sampling()
        values = self._sampled(self.tap_levels(bits, codes, enabled=enabled), offset)
        wrong = (values > 0) != (level > 0)
        return int(np.count_nonzero(wrong & enabled))

    def lane_eye(self, bits, code, lane_result):
        """The model's eye on exactly the bits that the lane compared, measured by the bench receiver.

        The driver is enabled a preamble ahead of the first compared bit, as in the lane, or at the first
        bit when the lane compared from inside the first preamble's length.
        """
        first = int(round((lane_result.first_sample_s - lane_result.latency_s) / UI))
        if not 0 <= first <= len(bits) - lane_result.bits_compared:
            raise ModelError(f"the lane compared from bit {first}, outside the {len(bits)} bits given")
        time, vdiff = self.far_end(bits, code, max(first - lane.PREAMBLE_BITS, 0))
        latency = self.cursor() // PHASES
        return receiver.analyse(time, vdiff, bits, UI, start_time=0.0, preamble=first,
                                compare=lane_result.bits_compared, latencies=(latency - 1, latency + 1))


def model_error_pct(model_mv, transistor_mv):
    """|model - transistors| / transistors, in %."""
    if not transistor_mv > 0:
        raise ModelError(f"the transistor eye of {transistor_mv} mV is not open")
    return abs(model_mv - transistor_mv) / transistor_mv * 100


def build_link(corner, folder, up_code, down_code):
    """Runs the driver's block measurements at the impedance codes and builds the link."""
    return Link(blocks.measure_driver(corner, folder, up_code, down_code))


def plot_bathtub(path, scan, logs, corner, code):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(scan, np.maximum(logs, BATHTUB_FLOOR), "b.-", markersize=4)
    axes.axhline(-12, color="r", linewidth=0.8)
    axes.set_ylim(BATHTUB_FLOOR, 0)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase from the model's pick (UI)")
    axes.set_ylabel("log10 bit-error rate (estimate)")
    axes.set_title(f"model bathtub, {corner}, de-emphasis code {code}, "
                   f"{NOISE_V_RMS * 1e3:g} mV and {JITTER_S_RMS * 1e12:g} ps rms", fontsize=9)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit-by-bit link model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--bits", type=int, default=MODEL_BITS, help="compared bits of PRBS31")
    parser.add_argument("--folder", help="run folder (default build/model/CORNER)")
    args = parser.parse_args(argv)
    if args.bits < 1:
        parser.error("--bits must be positive")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "model" / args.corner)

    try:
        lane.print_netlists("model")
        up, down = bench_codes(args.corner, folder)
        link = build_link(args.corner, folder, up, down)
        bits = prbs.prbs31(PREAMBLE_BITS + args.bits)
        result = link.run(bits, first=PREAMBLE_BITS)

        # bathtub over one UI centred on the sampling phase
        centre = round(result.sample_ui * PHASES)
        offsets = np.arange(centre - PHASES // 2, centre + PHASES // 2 + 1, BATHTUB_STEP)
        logs = link.bathtub(bits, result.code, offsets, first=PREAMBLE_BITS)
        scan = (offsets - centre) / PHASES
        bathtub_opening = opening(scan, logs)
    except (blocks.BlockError, ModelError, channel.ChannelTableError, receiver.ReceiverError, zcal.ZcalError,
            calibration.CalibrationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "bathtub.csv", np.column_stack([scan, logs]), fmt="%.4f", delimiter=",",
               header="sampling phase from the picked one (UI),log10 error rate", comments="")
    plot_bathtub(folder / "bathtub.png", scan, logs, args.corner, result.code)

    measured = link.measurement
    print(f"eye_height_mv = {result.eye_height_mv:.2f}")
    print(f"log10_ber = {result.log10_ber:.2f}")
    print(f"noise_mv_rms = {NOISE_V_RMS * 1e3:.2f}")
    print(f"rj_ps_rms = {JITTER_S_RMS * 1e12:.2f}")
    print(f"bits = {result.bits}")
    print(f"deemphasis_code = {result.code}")
    print(f"bathtub_opening_ui = {bathtub_opening:.3f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    decibels = deemphasis_db(measured.transition_v, measured.repeated_v)[result.code]
    print(f"model at {args.corner}: PRBS31, {result.bits} bits after a {PREAMBLE_BITS}-bit preamble, "
          f"code {result.code} ({decibels:.2f} dB), sampled {result.sample_ui:.3f} UI after launch, "
          f"{result.errors} bits on the wrong side, impedance codes {up} and {down} "
          f"({measured.up_ohm:.1f} and {measured.down_ohm:.1f} ohm), pad {measured.pad_f * 1e15:.0f} fF, "
          f"{cpu:.0f} CPU s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
