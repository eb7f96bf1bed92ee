"""Block measurements for the link model and the logic bench, from short transistor runs."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from romux import calibration, corners, lane, waveform

ROOT = Path(__file__).resolve().parent.parent

DEEMPHASIS_CODES = 32
SLICE_UNITS = 49
MOVABLE_UNITS = 31
TOTAL_UNITS = SLICE_UNITS + MOVABLE_UNITS
TRIM_CODES = 64

# far-end termination placed at the pads, as in the driver bench
TERMINATION_OHM = 100.0
TERMINATION_PAD_F = 200e-15

# pad levels at which the pull-up and pull-down impedances are taken, as shares of vdd
PULL_UP_LEVEL = 0.75
PULL_DOWN_LEVEL = 0.25
PROBE_HZ = 1.24416e9

# edge run: input edge of the sources, the window given to each event and the settling after a code change
INPUT_EDGE = 40e-12
EDGE_START = 0.2e-9
EDGE_WINDOW = 4e-9
CODE_SETTLE = 0.5e-9
EDGE_PRINT_STEP = 1e-12
EDGE_MAX_STEP = 10e-12
SETTLED_SHARE = 0.01

# physical ranges outside which a measurement is taken as garbled
IMPEDANCE_RANGE_OHM = (10.0, 500.0)
PAD_RANGE_F = (20e-15, 5e-12)
WAKE_STOP_UI = 48

LEVEL_LINE = re.compile(r"^romux_level (\d+) (\S+) (\S+)\s*$")
VALUE_LINE = re.compile(r"^romux_(\w+) (\S+)\s*$")
VALUE_NAMES = ("pad_v_up", "pad_v_down", "current_up", "current_down", "probe_real", "probe_imag")


class BlockError(Exception):
    """A block run that failed or gave a measurement that cannot be trusted."""


@dataclass(frozen=True)
class Edge:
    """Normalised differential step at the pads, 0 before the event and 1 once settled.

    time_s counts from the start of the input edge that caused it, so main and post edges keep their
    relative delay through the driver.
    """
    name: str
    time_s: np.ndarray
    step: np.ndarray

    def crossing(self, share):
        above = np.flatnonzero(self.step >= share)
        if not above.size:
            raise BlockError(f"{self.name} edge never reaches {share:.0%}")
        index = above[0]
        if index == 0:
            return float(self.time_s[0])
        t0, t1 = self.time_s[index - 1], self.time_s[index]
        s0, s1 = self.step[index - 1], self.step[index]
        return float(t0 + (share - s0) / (s1 - s0) * (t1 - t0))

    def rise_s(self):
        """10 to 90% time."""
        return self.crossing(0.9) - self.crossing(0.1)


@dataclass(frozen=True)
class DriverMeasurement:
    """The driver at one pair of impedance codes, into the far-end termination placed at its pads.

    Levels are differential pad voltages into 100 ohm, with main high: a transition bit (post low) and a
    repeated bit (post high), one of each for every de-emphasis code. Impedances are per side, taken
    with every unit pulling that side. pad_f is the capacitance of one pad, taken differentially at
    PROBE_HZ with the driver on. Edges are main_all (code 0, all 80 units on main), main_slice (code 31,
    the 49-unit main slice alone) and post (code 31, the 31 movable units on post).
    """
    corner: str
    vdd: float
    up_code: int
    down_code: int
    transition_v: np.ndarray
    repeated_v: np.ndarray
    up_ohm: float
    down_ohm: float
    pad_f: float
    edges: dict

    def deemphasis_db(self):
        return 20 * np.log10(self.transition_v / self.repeated_v)


def supply(corner):
    return float(os.environ.get("SIGNOFF_VDD", corners.corner(corner)["vdd"]))


def check_codes(up_code, down_code):
    for name, code in (("pull-up", up_code), ("pull-down", down_code)):
        if isinstance(code, bool) or int(code) != code or not 0 <= code < TRIM_CODES:
            raise BlockError(f"{name} code {code!r} is not one of 0 to {TRIM_CODES - 1}")


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def pwl(vdd, start, events):
    """PWL of a logic source that starts at start (0 or 1) and takes each (time, level) with INPUT_EDGE."""
    points = [(0.0, start)]
    level = start
    for time, new in events:
        points += [(time, level), (time + INPUT_EDGE, new)]
        level = new
    return "pwl(" + " ".join(f"{t:.6g} {vdd * v:.6g}" for t, v in points) + ")"


def edge_events():
    """Event times of the edge run and the code held at each: (name, time, code, main, post)."""
    main_all = EDGE_START
    code_change = main_all + EDGE_WINDOW
    main_slice = code_change + CODE_SETTLE
    post = main_slice + EDGE_WINDOW
    stop = post + EDGE_WINDOW
    return [("main_all", main_all, 0, (0, 0), (1, 0)),
            ("main_slice", main_slice, 31, (1, 0), (0, 0)),
            ("post", post, 31, (0, 0), (0, 1))], code_change, stop


def driver_deck(corner, vdd, up_code, down_code):
    events, code_change, stop = edge_events()
    main_events = [(events[0][1], 1), (events[1][1], 0)]
    post_events = [(events[2][1], 1)]

    def inverted(changes):
        return [(t, 1 - level) for t, level in changes]

    parts = [f"romux driver blocks at {corner}\n", lane.model_header(corner), lane.cells_include(set()),
             f".include {lane.level_file('driver', set())}\n"]

    parts.append(f"\n* supplies\nvbench vdd_bench 0 {vdd}\nvdriver vdd_driver 0 {vdd}\n")

    # each source is inverted by its kit inverter; dc values serve the operating points, pwl the edge run
    parts.append("\n* main and post from kit inverters\n")
    sources = {"main": (1, inverted(main_events)), "mainb": (0, main_events),
               "post": (1, inverted(post_events)), "postb": (0, post_events)}
    for name, (start, changes) in sources.items():
        parts.append(f"vsource_{name} source_{name} 0 dc {vdd * start:.6g} {pwl(vdd, start, changes)}\n")
        parts.append(f"x{name}_drive source_{name} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__inv_4\n")

    parts.append("\n* codes\n")
    for bit in range(5):
        parts.append(f"vdem{bit} dem{bit} 0 dc 0 {pwl(vdd, 0, [(code_change, (31 >> bit) & 1)])}\n")
    for prefix, code in (("pu", up_code), ("pd", down_code)):
        for bit, level in enumerate(bits_of(code, 6)):
            parts.append(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * level:.6g}\n")
    parts.append(f"venable drv_en 0 {vdd}\n")

    parts.append("\nxdut main mainb post postb dem4 dem3 dem2 dem1 dem0 pu5 pu4 pu3 pu2 pu1 pu0\n"
                 "+ pd5 pd4 pd3 pd2 pd1 pd0 drv_en txp txn vdd_driver 0 driver\n")

    parts.append(f"\n* far-end termination at the pads\nrterm txp txn {TERMINATION_OHM:g}\n"
                 f"cterm_p txp 0 {TERMINATION_PAD_F:.6g}\ncterm_n txn 0 {TERMINATION_PAD_F:.6g}\n")
    parts.append(f"\n* pad forcing for the impedances, open until used\nrforce_p txp force_p 1e12\n"
                 f"rforce_n txn force_n 1e12\nvforce_p force_p 0 {PULL_UP_LEVEL * vdd:.6g}\n"
                 f"vforce_n force_n 0 {PULL_DOWN_LEVEL * vdd:.6g}\n")
    parts.append("\n* differential test current for the pad capacitance\n"
                 "iprobe_p 0 txp dc 0 ac 1\niprobe_n 0 txn dc 0 ac 1 180\n")

    control = ["set numdgt=10", "set wr_singlescale", "set wr_vecnames",
               f"tran {EDGE_PRINT_STEP:.6g} {stop:.6g} 0 {EDGE_MAX_STEP:.6g}",
               "wrdata edges.txt v(txp) v(txn)", "destroy all"]

    # levels of every de-emphasis code
    control += ["alter vsource_main dc = 0", f"alter vsource_mainb dc = {vdd}"]
    for code in range(DEEMPHASIS_CODES):
        for bit, level in enumerate(bits_of(code, 5)):
            control.append(f"alter vdem{bit} dc = {vdd * level:.6g}")
        control += [f"alter vsource_post dc = {vdd}", "alter vsource_postb dc = 0", "op",
                    "let transition = v(txp) - v(txn)", "set transition_text = \"$&transition\"", "destroy all",
                    "alter vsource_post dc = 0", f"alter vsource_postb dc = {vdd}", "op",
                    "let repeated = v(txp) - v(txn)",
                    f"echo romux_level {code} $transition_text $&repeated", "destroy all"]

    # pad capacitance and impedances, code 0 with main high
    for bit in range(5):
        control.append(f"alter vdem{bit} dc = 0")
    control += [f"alter vsource_post dc = {vdd}", "alter vsource_postb dc = 0",
                f"ac lin 1 {PROBE_HZ:.6g} {PROBE_HZ:.6g}",
                "let probe = v(txp) - v(txn)", "let probe_real = real(probe)", "let probe_imag = imag(probe)",
                "echo romux_probe_real $&probe_real", "echo romux_probe_imag $&probe_imag", "destroy all",
                "alter rterm = 1e12", "alter rforce_p = 1e-3", "alter rforce_n = 1e-3", "op",
                "let pad_v_up = v(txp)", "let pad_v_down = v(txn)",
                "let current_up = i(vforce_p)", "let current_down = -i(vforce_n)",
                "echo romux_pad_v_up $&pad_v_up", "echo romux_pad_v_down $&pad_v_down",
                "echo romux_current_up $&current_up", "echo romux_current_down $&current_down"]

    # no KLU here, because its operating points of the trim legs took three times longer than the default solver's
    parts.append("\n.option rshunt=1e12\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "".join(parts)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{where}: value {text} is not finite")
    return value


def parse_driver_log(text, vdd):
    """Levels, pad forcing and probe figures from the driver run's log."""
    levels = {}
    values = {}
    for line in text.splitlines():
        match = LEVEL_LINE.match(line.strip())
        if match:
            code = int(match.group(1))
            if code in levels:
                raise BlockError(f"driver log: code {code} reported twice")
            levels[code] = (number(match.group(2), f"level of code {code}"),
                            number(match.group(3), f"level of code {code}"))
            continue
        match = VALUE_LINE.match(line.strip())
        if match and match.group(1) in VALUE_NAMES:
            values[match.group(1)] = number(match.group(2), match.group(1))
        elif line.startswith("romux_"):
            raise BlockError(f"driver log: unparsed line '{line.strip()}'")

    missing = [str(code) for code in range(DEEMPHASIS_CODES) if code not in levels]
    if missing:
        raise BlockError(f"driver log: no levels for code {', '.join(missing)}")
    absent = [name for name in VALUE_NAMES if name not in values]
    if absent:
        raise BlockError(f"driver log: no {', '.join(absent)}")

    transition = np.array([levels[code][0] for code in range(DEEMPHASIS_CODES)])
    repeated = np.array([levels[code][1] for code in range(DEEMPHASIS_CODES)])
    for name, table in (("transition", transition), ("repeated", repeated)):
        if np.any(table <= 0) or np.any(table >= vdd):
            bad = int(np.flatnonzero((table <= 0) | (table >= vdd))[0])
            raise BlockError(f"driver log: {name} level of code {bad} is {table[bad]:.4g} V, "
                             f"outside 0 to {vdd} V")
    if np.any(repeated > transition):
        bad = int(np.flatnonzero(repeated > transition)[0])
        raise BlockError(f"driver log: code {bad} repeats above its transition level")
    if np.any(np.diff(repeated) >= 0):
        bad = int(np.flatnonzero(np.diff(repeated) >= 0)[0]) + 1
        raise BlockError(f"driver log: the repeated level does not fall from code {bad - 1} to {bad}")
    return transition, repeated, values


def impedances(values, vdd):
    """Pull-up and pull-down impedance per side from the forced pads."""
    up = (vdd - values["pad_v_up"]) / values["current_up"] if values["current_up"] > 0 else -1.0
    down = values["pad_v_down"] / values["current_down"] if values["current_down"] > 0 else -1.0
    low, high = IMPEDANCE_RANGE_OHM
    for name, ohm in (("pull-up", up), ("pull-down", down)):
        if not low <= ohm <= high:
            raise BlockError(f"{name} impedance {ohm:.4g} ohm is outside {low:g} to {high:g} ohm")
    return up, down


def pad_capacitance(values):
    """Capacitance of one pad from the differential probe, with the termination taken out."""
    impedance = complex(values["probe_real"], values["probe_imag"])
    if impedance == 0:
        raise BlockError("pad probe read 0 ohm")
    omega = 2 * math.pi * PROBE_HZ
    admittance = 1 / impedance - 1 / TERMINATION_OHM - 1j * omega * TERMINATION_PAD_F / 2
    capacitance = 2 * admittance.imag / omega
    low, high = PAD_RANGE_F
    if not low <= capacitance <= high:
        raise BlockError(f"pad capacitance {capacitance * 1e15:.4g} fF is outside "
                         f"{low * 1e15:g} to {high * 1e15:g} fF")
    return capacitance


def read_edges(path, transition, repeated):
    """Normalised edges of the edge run, each checked to start and settle at its operating-point levels."""
    data = waveform.read_waveform(path, ["time", "v(txp)", "v(txn)"], end_time=edge_events()[2])
    time = data["time"]
    vdiff = data["v(txp)"] - data["v(txn)"]

    # differential level of each (main, post) state at a code; the sides are symmetric
    def level(code, state):
        main, post = state
        value = transition[code] if main != post else repeated[code]
        return value if main else -value

    events, _, _ = edge_events()
    edges = {}
    for name, start, code, before, after in events:
        low, high = level(code, before), level(code, after)
        size = high - low
        grid = np.arange(0.0, EDGE_WINDOW + EDGE_PRINT_STEP / 2, EDGE_PRINT_STEP)
        values = np.interp(start + grid, time, vdiff)
        tolerance = SETTLED_SHARE * abs(size)
        if abs(values[0] - low) > tolerance:
            raise BlockError(f"{name} edge starts at {values[0]:.4f} V, not at its level {low:.4f} V")
        if abs(values[-1] - high) > tolerance:
            raise BlockError(f"{name} edge ends at {values[-1]:.4f} V, not settled at {high:.4f} V "
                             f"within {EDGE_WINDOW * 1e9:g} ns")
        edges[name] = Edge(name, grid, (values - low) / size)
    return edges


def measure_driver(corner, folder, up_code, down_code):
    """Runs the driver at the given impedance codes and returns its measurement."""
    check_codes(up_code, down_code)
    vdd = supply(corner)
    folder = Path(folder)
    try:
        lane.run_ngspice(folder, "driver_blocks", driver_deck(corner, vdd, up_code, down_code))
    except lane.LaneError as error:
        raise BlockError(str(error)) from None
    log = (folder / "driver_blocks.log").read_text(errors="replace")
    transition, repeated, values = parse_driver_log(log, vdd)
    up, down = impedances(values, vdd)
    pad = pad_capacitance(values)
    try:
        edges = read_edges(folder / "edges.txt", transition, repeated)
    except waveform.WaveformError as error:
        raise BlockError(f"edge run: {error}") from None
    for edge in edges.values():
        rise = edge.rise_s()
        if not 1e-12 < rise < EDGE_WINDOW / 2:
            raise BlockError(f"{edge.name} edge takes {rise * 1e12:.4g} ps from 10 to 90%")
    return DriverMeasurement(corner, vdd, int(up_code), int(down_code), transition, repeated,
                             up, down, pad, edges)


def wake_latency(corner, folder):
    """Time from ck_en rising at the clock gate to the first rising edge of clk_par, from the lane's pre-run deck."""
    vdd = supply(corner)
    folder = Path(folder)
    words = [[0] * 16] * (lane.RUN_UI // 16 + 2)
    stop = lane.CLOCK_RELEASE + WAKE_STOP_UI * lane.UI
    text = lane.deck(corner, vdd, set(), words, 0.0, stop, ["v(clk_par)", "v(ck_en)"], full=False)
    try:
        lane.run_ngspice(folder, "wake", text)
        data = waveform.read_waveform(folder / "waves.txt", ["time", "v(ck_en)"], end_time=stop)
        enable = rising_crossing(data["time"], data["v(ck_en)"], vdd / 2)
        edge = lane.first_parallel_edge(folder / "waves.txt", vdd, enable)
    except (lane.LaneError, waveform.WaveformError) as error:
        raise BlockError(f"wake run: {error}") from None
    return calibration.ClockWake(latency_s=edge - enable, corner=corner)


def rising_crossing(time, values, threshold):
    above = values > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if not rising.size:
        raise BlockError("ck_en never rises through half the supply")
    index = rising[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))
