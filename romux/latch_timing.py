"""Setup and hold of mux16to4's input latches and flops, bisected on the block's own netlist at each corner."""

import argparse
import hashlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from romux import corners, ngspice, waveform

ROOT = Path(__file__).resolve().parent.parent
FRAGMENT = ROOT / "flow" / "mux16to4_timing.sdc"
COMMAND = "make latch-timing"
LEVEL = ROOT / "spice" / "mux16to4.spice"
CELLS = ROOT / "build" / "xschem"
DIGEST_LINE = re.compile(r"^# netlist sha256 ([0-9a-f]{64})$", re.MULTILINE)

CORNERS = ("ss", "ss_cold", "ff", "ff_cold")
TIMING_CORNERS = {"slow": ("ss", "ss_cold"), "fast": ("ff", "ff_cold")}

# clocks as in the mux16to4 bench: ck/4 from kit inverters, divider started in state 00
CK4_PERIOD = 1.60751e-9
START = 0.5e-9
CK4_EDGE = 40e-12
PAR_PERIOD = 4 * CK4_PERIOD

# the first falling edge of clk_par, two ck/4 periods after the divider starts, closes the tested latches
# and flops
NOMINAL_CLOSE = START + 2 * CK4_PERIOD
AFTER_CLOSE = 2.5e-9
PRINT_STEP = 1e-12
MAX_STEP = 10e-12

# loads outside the block: the clk_par wire to the logic (the mux16to4 bench's 60 fF) into the logic's
# clock root, and a data wire of 10 fF from each of the logic's output buffers
CLOCK_WIRE_F = 60e-15
DATA_WIRE_F = 10e-15
SOURCE_EDGE = 100e-12

# bisection: source edge against the closing edge, a passing and a failing end, and a fixed step count
SETUP_PASS, SETUP_FAIL = -1.5e-9, 0.3e-9
HOLD_FAIL, HOLD_PASS = -1.0e-9, 1.3e-9
STEPS = 11

# pass rules: the output delay may grow by 10% over its value with the data far from the edge, a held
# output may stray by 10% of the supply from its far-from-the-edge waveform, and the output is read
# this long after the closing edge, well before clk_par rises again
PUSHOUT = 1.10
GLITCH_SHARE = 0.10
READ_AFTER = 1.2e-9
WINDOW_BEFORE = 0.1e-9

FAILURE_MARKS = ("error", "aborted", "iteration limit", "timestep too small", "singular matrix",
                 "no convergence", "fatal")


class TimingError(Exception):
    """A characterisation run that failed or cannot be trusted."""


@dataclass(frozen=True)
class Channel:
    """One input of mux16to4 under test: its kind of storage, the check, the data edge and where it is read."""
    name: str
    bit: int
    storage: str
    check: str
    rising: bool

    @property
    def output(self):
        return f"xdut.inverse{self.bit}"

    @property
    def pin(self):
        return f"data{self.bit}"

    def initial(self):
        return 0 if self.rising else 1


CHANNELS = (
    Channel("latch_setup_rise", 15, "latch", "setup", True),
    Channel("latch_setup_fall", 14, "latch", "setup", False),
    Channel("latch_hold_rise", 13, "latch", "hold", True),
    Channel("latch_hold_fall", 12, "latch", "hold", False),
    Channel("flop_setup_rise", 7, "flop", "setup", True),
    Channel("flop_setup_fall", 6, "flop", "setup", False),
    Channel("flop_hold_rise", 5, "flop", "hold", True),
    Channel("flop_hold_fall", 4, "flop", "hold", False),
)
TESTED_BITS = {channel.bit for channel in CHANNELS}


def netlist_files(level=LEVEL, cells=CELLS):
    """mux16to4's level and the xschem netlist of every leaf cell below it, found through its instances."""
    files, pending, seen = [Path(level)], [Path(level)], set()
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise TimingError(f"no netlist {path}: run make netlist")
        for line in path.read_text().replace("\n+", " ").splitlines():
            fields = line.split()
            if len(fields) < 2 or not fields[0].lower().startswith("x"):
                continue
            first_parameter = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
            name = fields[first_parameter - 1]
            if name.startswith("sky130_") or name in seen:
                continue
            seen.add(name)
            cell = Path(cells) / f"{name}.spice"
            files.append(cell)
            pending.append(cell)
    return sorted(set(files), key=lambda path: path.name)


def netlist_digest(level=LEVEL, cells=CELLS):
    """SHA-256 of mux16to4's netlists without comments, blank lines or spacing, so that only circuit
    changes count (xschem writes each schematic's absolute path into a comment)."""
    digest = hashlib.sha256()
    for path in netlist_files(level, cells):
        digest.update(f"{path.name}\n".encode())
        for line in path.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                digest.update((" ".join(line.split()) + "\n").encode())
    return digest.hexdigest()


def recorded_digest(fragment=FRAGMENT):
    """The netlist digest that a generated fragment was made from."""
    try:
        text = Path(fragment).read_text()
    except OSError as error:
        raise TimingError(f"{fragment}: {error.strerror}") from None
    found = DIGEST_LINE.findall(text)
    if len(found) != 1:
        raise TimingError(f"{fragment} carries {len(found)} netlist digests, not one")
    return found[0]


def source_line(bit, vdd, edge_time, initial):
    low, high = (0.0, vdd) if initial == 0 else (vdd, 0.0)
    if edge_time is None:
        return f"vsource{bit} source{bit} 0 {low}\n"
    return f"vsource{bit} source{bit} 0 pwl(0 {low} {edge_time:.6e} {low} {edge_time + SOURCE_EDGE:.6e} {high})\n"


def deck(corner, vdd, edges):
    """Deck at a corner with each tested bit's source edge at the given time; other bits stay low."""
    lines = [f"mux16to4 input timing at {corner}\n", corners.model_lines(corner), corners.cell_lines(),
             f".include {ROOT / 'spice' / 'mux16to4.spice'}\n\n",
             f"vsupply vdd 0 {vdd}\n\n"]

    # ck/4 pair from kit inverters, three in parallel on each phase as in the mux16to4 bench
    lines.append(f"vck4 ck4_source 0 pulse({vdd} 0 {START} {CK4_EDGE} {CK4_EDGE} {CK4_PERIOD / 2 - CK4_EDGE} "
                 f"{CK4_PERIOD})\n")
    lines.append(f"vck4b ck4b_source 0 pulse(0 {vdd} {START} {CK4_EDGE} {CK4_EDGE} {CK4_PERIOD / 2 - CK4_EDGE} "
                 f"{CK4_PERIOD})\n")
    for index in (1, 2, 3):
        lines.append(f"xck4_{index} ck4_source 0 0 vdd vdd ck4 sky130_fd_sc_hd__inv_4\n")
        lines.append(f"xck4b_{index} ck4b_source 0 0 vdd vdd ck4b sky130_fd_sc_hd__inv_4\n")
    lines.append("cw_ck4 ck4 0 30f\ncw_ck4b ck4b 0 30f\n\n")

    # clk_par to the logic
    lines.append(f"cw_clk_par clk_par 0 {CLOCK_WIRE_F:.3e}\n")
    lines.append("xclock_root clk_par 0 0 vdd vdd clock_root sky130_fd_sc_hd__clkbuf_16\n")
    lines.append("cw_clock_root clock_root 0 20f\n\n")

    # data from the logic's output buffers
    for bit in range(16):
        channel = next((item for item in CHANNELS if item.bit == bit), None)
        if channel is None:
            lines.append(f"vdata{bit} data{bit} 0 0\n")
            continue
        lines.append(source_line(bit, vdd, edges[channel.name], channel.initial()))
        lines.append(f"xbuffer{bit} source{bit} 0 0 vdd vdd data{bit} sky130_fd_sc_hd__buf_2\n")
        lines.append(f"cw_data{bit} data{bit} 0 {DATA_WIRE_F:.3e}\n")
    data_pins = " ".join(f"data{bit}" for bit in range(15, -1, -1))
    lines.append(f"\nxdut {data_pins} ck4 ck4b d3 d2 d1 d0 clk_par vdd 0 mux16to4\n")
    lines.append("xsample3 d3 ck4b ck4 sampled3 sampled3_b vdd 0 dff\n")
    lines.append("xsample2 d2 ck4b ck4 sampled2 sampled2_b vdd 0 dff\n")
    lines.append("xsample1 d1 ck4 ck4b sampled1 sampled1_b vdd 0 dff\n")
    lines.append("xsample0 d0 ck4 ck4b sampled0 sampled0_b vdd 0 dff\n")
    lines.append("cw_d0 d0 0 10f\ncw_d1 d1 0 10f\ncw_d2 d2 0 10f\ncw_d3 d3 0 10f\n")
    lines.append(".ic v(xdut.xdivider1.slaveb)=0 v(xdut.xdivider2.slaveb)=0\n")

    # the tested flops start holding their data's first value, because their first closing edge is the test
    for channel in CHANNELS:
        if channel.storage == "flop":
            slave = 0.0 if channel.initial() else vdd
            lines.append(f".ic v(xdut.xflop{channel.bit}.slave)={slave}\n")
    lines.append(".options klu\n\n")

    stop = NOMINAL_CLOSE + AFTER_CLOSE
    vectors = " ".join(["v(clk_par)", "v(xdut.latch_clock)"] + [f"v({channel.pin})" for channel in CHANNELS]
                       + [f"v({channel.output})" for channel in CHANNELS])
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n")
    lines.append(f"tran {PRINT_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}\n")
    lines.append(f"wrdata waves.txt {vectors}\necho latch_timing_done\n.endc\n.end\n")
    return "".join(lines)


def run(folder, name, text):
    """Runs a deck in batch mode in its folder; returns CPU seconds, raising on any failure."""
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    try:
        result = ngspice.run(folder, name, text, marks=FAILURE_MARKS)
    except ngspice.SpiceError as error:
        raise TimingError(str(error)) from None
    if "latch_timing_done" not in result.log.split():
        raise TimingError(f"ngspice stopped before the end of its control block, see {result.log_path}")
    return result.cpu_s


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated between time points."""
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def nearest(times, target, what):
    if not times.size:
        raise TimingError(f"no {what}")
    return float(times[np.argmin(np.abs(times - target))])


@dataclass(frozen=True)
class Clock:
    close: float
    high: float
    fall_slew: float
    rise_slew: float
    cell_close: float


def clock_edges(time, clock, latch_clock, vdd):
    """The closing edge of clk_par nearest its nominal time, the high time before it, both 20-80% slews, and
    the rise of latch_clock that goes with the closing edge inside the cells."""
    falls = crossings(time, clock, vdd / 2, False)
    rises = crossings(time, clock, vdd / 2, True)
    close = nearest(falls, NOMINAL_CLOSE, "falling edge of clk_par")
    earlier = rises[rises < close]
    if not earlier.size:
        raise TimingError("no rising edge of clk_par before the closing edge")
    opened = float(earlier[-1])
    if not 0.3 * PAR_PERIOD < close - opened < 0.7 * PAR_PERIOD:
        raise TimingError(f"clk_par high for {(close - opened) * 1e9:.3f} ns, not near half of its period")
    fall_slew = (nearest(crossings(time, clock, 0.2 * vdd, False), close, "fall to 20%")
                 - nearest(crossings(time, clock, 0.8 * vdd, False), close, "fall to 80%"))
    rise_slew = (nearest(crossings(time, clock, 0.8 * vdd, True), opened, "rise to 80%")
                 - nearest(crossings(time, clock, 0.2 * vdd, True), opened, "rise to 20%"))
    if fall_slew <= 0 or rise_slew <= 0:
        raise TimingError("clk_par edges out of order")
    cell_close = nearest(crossings(time, latch_clock, vdd / 2, True), close, "rising edge of latch_clock")
    if not 0 < close - cell_close < 0.5e-9:
        raise TimingError("latch_clock does not rise shortly before clk_par falls")
    return Clock(close, close - opened, fall_slew, rise_slew, cell_close)


def stored_rising(channel):
    """Direction in which the output moves when the channel's new value is stored (outputs are inverted)."""
    return not channel.rising


@dataclass(frozen=True)
class Reading:
    """What one channel did in one run."""
    passed: bool
    pin_time: float
    delay: float


def read_channel(channel, waves, clock, vdd, reference):
    time = waves["time"]
    pin = waves[f"v({channel.pin})"]
    output = waves[f"v({channel.output})"]
    pin_edges = crossings(time, pin, vdd / 2, channel.rising)
    stray_edges = crossings(time, pin, vdd / 2, not channel.rising)
    if pin_edges.size != 1 or stray_edges.size:
        raise TimingError(f"{channel.name}: {pin_edges.size + stray_edges.size} edges at the data pin where one "
                          f"was driven")
    pin_time = float(pin_edges[0])
    read_time = clock.close + READ_AFTER
    level = float(np.interp(read_time, time, output))
    changed = (level > vdd / 2) == stored_rising(channel)

    if channel.check == "setup":
        moves = crossings(time, output, vdd / 2, stored_rising(channel))
        moves = moves[(moves > pin_time) & (moves < read_time)]
        if not changed or not moves.size:
            return Reading(False, pin_time, float("inf"))
        start = pin_time if channel.storage == "latch" else max(pin_time, clock.cell_close)
        delay = float(moves[0]) - start
        if reference is None:
            return Reading(True, pin_time, delay)
        return Reading(delay <= PUSHOUT * reference.delay, pin_time, delay)

    if changed:
        return Reading(False, pin_time, float("nan"))
    if reference is None:
        return Reading(True, pin_time, float("nan"))
    window = (time >= clock.close - WINDOW_BEFORE) & (time <= read_time)
    stray = np.max(np.abs(output[window] - np.interp(time[window], reference.time, reference.output)))
    return Reading(bool(stray <= GLITCH_SHARE * vdd), pin_time, float("nan"))


@dataclass(frozen=True)
class Reference:
    delay: float
    time: np.ndarray
    output: np.ndarray


def measure(folder, corner, vdd, edges):
    """One run: the clock, then each channel's reading against the references (None for the reference run)."""
    cpu = run(folder, "timing", deck(corner, vdd, edges))
    columns = ["time", "v(clk_par)", "v(xdut.latch_clock)"] + [f"v({channel.pin})" for channel in CHANNELS] + \
              [f"v({channel.output})" for channel in CHANNELS]
    stop = NOMINAL_CLOSE + AFTER_CLOSE
    try:
        waves = waveform.read_waveform(Path(folder) / "waves.txt", columns, end_time=stop, max_step=MAX_STEP)
    except waveform.WaveformError as error:
        raise TimingError(str(error)) from None
    return waves, clock_edges(waves["time"], waves["v(clk_par)"], waves["v(xdut.latch_clock)"], vdd), cpu


def characterise(corner, folder, steps=STEPS):
    """Bisects every channel at one corner; returns the clock, each channel's figure in seconds and CPU seconds."""
    vdd, _ = corners.conditions(corner)
    folder = Path(folder) / corner

    # passing end, far from the edge, which also sets the references
    guess = NOMINAL_CLOSE + 0.3e-9
    passing = {channel.name: (SETUP_PASS if channel.check == "setup" else HOLD_PASS) for channel in CHANNELS}
    failing = {channel.name: (SETUP_FAIL if channel.check == "setup" else HOLD_FAIL) for channel in CHANNELS}
    waves, clock, cpu = measure(folder, corner, vdd, {name: guess + offset for name, offset in passing.items()})
    references = {}
    figures = {}
    for channel in CHANNELS:
        reading = read_channel(channel, waves, clock, vdd, None)
        if not reading.passed:
            raise TimingError(f"{channel.name} at {corner}: fails with the data edge far from the closing edge")
        references[channel.name] = Reference(reading.delay, waves["time"], waves[f"v({channel.output})"])
        figures[channel.name] = reading.pin_time
    close = clock.close

    # failing end
    waves, clock, seconds = measure(folder, corner, vdd, {name: close + offset for name, offset in failing.items()})
    cpu += seconds
    for channel in CHANNELS:
        if read_channel(channel, waves, clock, vdd, references[channel.name]).passed:
            raise TimingError(f"{channel.name} at {corner}: passes with the data edge on the wrong side")

    # bisection
    for _ in range(steps):
        middle = {name: (passing[name] + failing[name]) / 2 for name in passing}
        waves, clock, seconds = measure(folder, corner, vdd, {name: close + offset for name, offset in middle.items()})
        cpu += seconds
        for channel in CHANNELS:
            reading = read_channel(channel, waves, clock, vdd, references[channel.name])
            if reading.passed:
                passing[channel.name] = middle[channel.name]
                figures[channel.name] = reading.pin_time
            else:
                failing[channel.name] = middle[channel.name]

    # figures at the passing end, from the pin's own crossing to the closing edge
    values = {}
    for channel in CHANNELS:
        if channel.check == "setup":
            values[channel.name] = clock.close - figures[channel.name]
        else:
            values[channel.name] = figures[channel.name] - clock.close
    return clock, values, references, cpu


def worst(results, names, check, storage=None):
    return max(results[corner][1][channel.name] for corner in names for channel in CHANNELS
               if channel.check == check and (storage is None or channel.storage == storage))


def fragment(results, digest):
    """Text of the generated SDC fragment, figures in ns."""
    lines = [f"# generated by {COMMAND} (python3 -m romux.latch_timing --write) from mux16to4's netlist; "
             "do not edit",
             f"# netlist sha256 {digest}",
             "# per corner, ns: clk_par high time and 20-80% slews at mux16to4's clk_par pin, then setup and hold",
             "# of the latches (data15 to data8) and flops (data7 to data0) against clk_par falling at that pin"]
    for corner in CORNERS:
        clock, values, _, _ = results[corner]
        cells = " ".join(f"{name} {values[name] * 1e9:.4f}" for name in (channel.name for channel in CHANNELS))
        lines.append(f"#   {corner}: high {clock.high * 1e9:.4f} fall_slew {clock.fall_slew * 1e9:.4f} "
                     f"rise_slew {clock.rise_slew * 1e9:.4f} {cells}")
    for timing_corner, names in TIMING_CORNERS.items():
        setup = worst(results, names, "setup")
        hold = worst(results, names, "hold")
        highs = [results[corner][0].high for corner in names]
        slews = [max(results[corner][0].fall_slew, results[corner][0].rise_slew) for corner in names]
        lines.append(f"set mux16to4_setup_ns({timing_corner}) {setup * 1e9:.4f}")
        lines.append(f"set mux16to4_hold_ns({timing_corner}) {hold * 1e9:.4f}")
        lines.append(f"set clk_par_high_min_ns({timing_corner}) {min(highs) * 1e9:.4f}")
        lines.append(f"set clk_par_high_max_ns({timing_corner}) {max(highs) * 1e9:.4f}")
        lines.append(f"set clk_par_slew_ns({timing_corner}) {max(slews) * 1e9:.4f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "latch_timing"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--write", action="store_true", help=f"write {FRAGMENT.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    if args.write and set(args.corners) != set(CORNERS):
        parser.error("the fragment needs every corner")

    try:
        digest = netlist_digest()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {corner: pool.submit(characterise, corner, args.folder, args.steps) for corner in args.corners}
            results = {corner: future.result() for corner, future in futures.items()}
    except TimingError as error:
        print(f"latch timing: {error}", file=sys.stderr)
        return 1

    for corner in args.corners:
        clock, values, _, cpu = results[corner]
        print(f"{corner}: clk_par high {clock.high * 1e9:.4f} ns, slews {clock.rise_slew * 1e12:.1f} and "
              f"{clock.fall_slew * 1e12:.1f} ps, {cpu:.0f} CPU s")
        for name, value in values.items():
            print(f"  {name} = {value * 1e12:.1f} ps")
    if args.write:
        FRAGMENT.write_text(fragment(results, digest))
        print(f"wrote {FRAGMENT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
