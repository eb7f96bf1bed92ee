"""Block measurements for the link model and the logic bench, from short transistor runs."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from romux import calibration, corners, lane, waveform

ROOT = Path(__file__).resolve().parent.parent

DEEMPHASIS_CODES = 32
TRIM_CODES = 64

# far-end termination placed at the pads, as in the driver bench
TERMINATION_OHM = 100.0
TERMINATION_PAD_F = 200e-15

# level run: the time each state is held, its maximum step, and how long before the end a second reading
# must agree with the last one
LEVEL_HOLD = 3e-9
LEVEL_MAX_STEP = 100e-12
LEVEL_CHECK = 0.5e-9
SETTLED_LEVEL_V = 0.5e-3
TRANSITION_SPREAD = 0.005

# pad levels at which the pull-up and pull-down impedances are taken, as shares of vdd
PULL_UP_LEVEL = 0.75
PULL_DOWN_LEVEL = 0.25
PROBE_HZ = 1.24416e9

# edge run at code 31, in UI of the bench clock: the window given to each event, and the first capturing
# edge, one window after the clock's first edge, because the flops start from any state
EDGE_CODE = 31
EDGE_WINDOW_UI = 10
FIRST_EVENT_UI = EDGE_WINDOW_UI + 1
INPUT_EDGE = 40e-12
EDGE_PRINT_STEP = 1e-12
EDGE_MAX_STEP = 20e-12
SETTLED_SHARE = 0.01

# physical ranges outside which a measurement is taken as garbled
IMPEDANCE_RANGE_OHM = (10.0, 500.0)
PAD_RANGE_F = (20e-15, 5e-12)
WAKE_STOP_UI = 48

STATE_LINE = re.compile(r"^romux_state (\d+) ([01]) (\S+) (\S+)\s*$")
VALUE_LINE = re.compile(r"^romux_(\w+) (\S+)\s*$")
VALUE_NAMES = ("pad_v_up", "pad_v_down", "current_up", "current_down", "probe_real", "probe_imag")


class BlockError(Exception):
    """A block run that failed or gave a measurement that cannot be trusted."""


@dataclass(frozen=True)
class Edge:
    """Normalised differential step at the pads, 0 before the event and 1 once settled.

    time_s counts from the clock edge that captured the change, so main and post edges keep their relative
    delay through the retime flops and the driver.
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
    PROBE_HZ with the driver on. Edges are taken at code 31 through the retime flops, main (the 49-unit
    main slice) and post (the 31 movable units), each named by the direction of the differential pad
    voltage (main_rise, main_fall, post_rise, post_fall).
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
    return corners.conditions(corner)[0]


def check_codes(up_code, down_code):
    for name, code in (("pull-up", up_code), ("pull-down", down_code)):
        if isinstance(code, bool) or int(code) != code or not 0 <= code < TRIM_CODES:
            raise BlockError(f"{name} code {code!r} is not one of 0 to {TRIM_CODES - 1}")


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def pwl(vdd, start, events):
    """PWL of a logic source that starts at start (0 or 1) and takes each (time, level) centred on the time."""
    points = [(0.0, start)]
    level = start
    for time, new in events:
        points += [(time - INPUT_EDGE / 2, level), (time + INPUT_EDGE / 2, new)]
        level = new
    return "pwl(" + " ".join(f"{t:.6g} {vdd * v:.6g}" for t, v in points) + ")"


def edge_events():
    """Events of the edge run at code 31: (edge, capturing clock edge in s, (main, post) before, after).

    An edge is named by its tap and by the direction of the differential pad voltage. Returns the events
    and the stop time.
    """
    names = [("main_rise", (0, 0), (1, 0)), ("post_fall", (1, 0), (1, 1)),
             ("main_fall", (1, 1), (0, 1)), ("post_rise", (0, 1), (0, 0))]
    events = [(name, (FIRST_EVENT_UI + EDGE_WINDOW_UI * index) * lane.UI, before, after)
              for index, (name, before, after) in enumerate(names)]
    return events, (FIRST_EVENT_UI + EDGE_WINDOW_UI * len(names)) * lane.UI


def deck_head(title, corner, vdd):
    return "".join([f"{title} at {corner}\n", corners.model_lines(corner), lane.cells_include(set()),
                    f".include {lane.level_file('driver', set())}\n",
                    f"\n* supplies\nvbench vdd_bench 0 {vdd}\nvdriver vdd_driver 0 {vdd}\n"])


def deck_driver(vdd, up_code, down_code, dem_sources):
    parts = ["\n* codes\n", dem_sources]
    for prefix, code in (("pu", up_code), ("pd", down_code)):
        for bit, level in enumerate(bits_of(code, 6)):
            parts.append(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * level:.6g}\n")
    parts.append(f"venable drv_en 0 {vdd}\n")
    parts.append("\nxdut main mainb post postb dem4 dem3 dem2 dem1 dem0 pu5 pu4 pu3 pu2 pu1 pu0\n"
                 "+ pd5 pd4 pd3 pd2 pd1 pd0 drv_en txp txn vdd_driver 0 driver\n")
    parts.append(f"\n* far-end termination at the pads\nrterm txp txn {TERMINATION_OHM:g}\n"
                 f"cterm_p txp 0 {TERMINATION_PAD_F:.6g}\ncterm_n txn 0 {TERMINATION_PAD_F:.6g}\n")
    return "".join(parts)


def level_states():
    """States of the level run: (code, post) held in turn, post 0 being a transition bit and 1 a repeat.

    Every unit pulls one way on a transition whatever the code, so the transition level is taken at
    codes 0 and 31 only, and is drawn as a straight line between them, and the repeated level at every code.
    """
    return [(0, 0)] + [(code, 1) for code in range(DEEMPHASIS_CODES)] + [(DEEMPHASIS_CODES - 1, 0)]


def levels_deck(corner, vdd, up_code, down_code):
    """Pad levels of the de-emphasis codes, the pad probe and the forced pads, inputs from kit inverters.

    The levels come from one transient that holds each state for LEVEL_HOLD, because separate operating
    points needed dynamic gmin stepping every time at ff_cold (about 4 s each).
    """
    states = level_states()
    changes = [index * LEVEL_HOLD for index in range(1, len(states))]
    parts = [deck_head("romux driver levels", corner, vdd)]
    parts.append("\n* main high and post from kit inverters; each source is inverted by its inverter\n")
    post = [(time, state[1]) for time, state in zip(changes, states[1:])]
    for name, start, steps in (("main", 0, []), ("mainb", 1, []),
                               ("post", 1 - states[0][1], [(t, 1 - level) for t, level in post]),
                               ("postb", states[0][1], post)):
        parts.append(f"vsource_{name} source_{name} 0 dc {vdd * start:.6g} {pwl(vdd, start, steps)}\n")
        parts.append(f"x{name}_drive source_{name} 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__inv_4\n")
    dem = ""
    for bit in range(5):
        steps = [(time, (state[0] >> bit) & 1) for time, state in zip(changes, states[1:])]
        dem += f"vdem{bit} dem{bit} 0 dc {vdd * ((states[0][0] >> bit) & 1):.6g} {pwl(vdd, (states[0][0] >> bit) & 1, steps)}\n"
    parts.append(deck_driver(vdd, up_code, down_code, dem))
    parts.append(f"\n* pad forcing for the impedances, open until used\nrforce_p txp force_p 1e12\n"
                 f"rforce_n txn force_n 1e12\nvforce_p force_p 0 {PULL_UP_LEVEL * vdd:.6g}\n"
                 f"vforce_n force_n 0 {PULL_DOWN_LEVEL * vdd:.6g}\n")
    parts.append("\n* differential test current for the pad capacitance\n"
                 "iprobe_p 0 txp dc 0 ac 1\niprobe_n 0 txn dc 0 ac 1 180\n")

    stop = len(states) * LEVEL_HOLD
    # each reading is dropped once echoed, so that a failed measure leaves its line short instead of repeating
    control = [f"tran {LEVEL_HOLD / 100:.6g} {stop:.12g} 0 {LEVEL_MAX_STEP:.6g}", "let level = v(txp) - v(txn)"]
    for index, (code, post_level) in enumerate(states):
        end = (index + 1) * LEVEL_HOLD - LEVEL_HOLD / 100
        control += [f"meas tran settled find level at={end:.12g}",
                    f"meas tran earlier find level at={end - LEVEL_CHECK:.12g}",
                    f"echo romux_state {code} {post_level} $&settled $&earlier", "unlet settled earlier"]

    # pad capacitance and impedances at code 0, transition bit
    control += ["destroy all", "alter vdem0 dc = 0", "alter vdem1 dc = 0", "alter vdem2 dc = 0",
                "alter vdem3 dc = 0", "alter vdem4 dc = 0", "alter vsource_main dc = 0",
                f"alter vsource_mainb dc = {vdd}", f"alter vsource_post dc = {vdd}", "alter vsource_postb dc = 0",
                f"ac lin 1 {PROBE_HZ:.6g} {PROBE_HZ:.6g}",
                "let probe = v(txp) - v(txn)", "let probe_real = real(probe)", "let probe_imag = imag(probe)",
                "echo romux_probe_real $&probe_real", "echo romux_probe_imag $&probe_imag", "destroy all",
                "alter rterm = 1e12", "alter rforce_p = 1e-3", "alter rforce_n = 1e-3", "op",
                "let pad_v_up = v(txp)", "let pad_v_down = v(txn)",
                "let current_up = i(vforce_p)", "let current_down = -i(vforce_n)",
                "echo romux_pad_v_up $&pad_v_up", "echo romux_pad_v_down $&pad_v_down",
                "echo romux_current_up $&current_up", "echo romux_current_down $&current_down"]

    parts.append("\n.option rshunt=1e12\n.options klu\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "".join(parts)


def edges_deck(corner, vdd, up_code, down_code):
    """Pad steps with main and post from the lane's retime flops, clocked by the bench clock through kit inverters.

    The post flop takes its own data here, not main, so that each tap can be stepped alone.
    """
    ui = lane.UI
    events, stop = edge_events()
    parts = [deck_head("romux driver edges", corner, vdd)]

    # ck rises at every whole UI from 1 on
    parts.append("\n* bench clock through kit inverters\n"
                 f"vclock clock_in 0 pulse({vdd} 0 {ui - INPUT_EDGE / 2:.6g} {INPUT_EDGE:.6g} {INPUT_EDGE:.6g} "
                 f"{ui / 2 - INPUT_EDGE:.6g} {ui:.6g})\n"
                 f"vclockb clockb_in 0 pulse(0 {vdd} {ui - INPUT_EDGE / 2:.6g} {INPUT_EDGE:.6g} {INPUT_EDGE:.6g} "
                 f"{ui / 2 - INPUT_EDGE:.6g} {ui:.6g})\n"
                 "xck_drive1 clock_in 0 0 vdd_bench vdd_bench ck sky130_fd_sc_hd__clkinv_16\n"
                 "xck_drive2 clock_in 0 0 vdd_bench vdd_bench ck sky130_fd_sc_hd__clkinv_16\n"
                 "xckb_drive1 clockb_in 0 0 vdd_bench vdd_bench ckb sky130_fd_sc_hd__clkinv_16\n"
                 "xckb_drive2 clockb_in 0 0 vdd_bench vdd_bench ckb sky130_fd_sc_hd__clkinv_16\n")

    # the stage's retime clock, one inverter late from the opposite phase, with the drawn stage's routing
    parts.append("\n* retime clock as in the full-rate stage\n"
                 + "".join(f"xretime_ck{index} ckb retime_ck vdd_bench 0 inv\n"
                           f"xretime_ckb{index} ck retime_ckb vdd_bench 0 inv\n" for index in (1, 2, 3))
                 + "cw_retime_ck retime_ck 0 10f\ncw_retime_ckb retime_ckb 0 10f\n")

    # data change half a UI ahead of the capturing edge
    main_changes, post_changes = [], []
    for name, capture, before, after in events:
        if after[0] != before[0]:
            main_changes.append((capture - ui / 2, after[0]))
        if after[1] != before[1]:
            post_changes.append((capture - ui / 2, after[1]))
    parts.append("\n* data through kit inverters into the retime flops\n"
                 f"vserial serial_in 0 {pwl(vdd, 1, [(t, 1 - level) for t, level in main_changes])}\n"
                 f"vpost_data post_data_in 0 {pwl(vdd, 1, [(t, 1 - level) for t, level in post_changes])}\n"
                 "xserial_drive serial_in 0 0 vdd_bench vdd_bench serial sky130_fd_sc_hd__inv_4\n"
                 "xpost_data_drive post_data_in 0 0 vdd_bench vdd_bench post_data sky130_fd_sc_hd__inv_4\n"
                 "xretime_main serial retime_ck retime_ckb main mainb vdd_bench 0 output_flop\n"
                 "xretime_post post_data retime_ck retime_ckb post postb vdd_bench 0 output_flop\n"
                 "* main also loads the post flop's input in the lane\n"
                 "xmain_load main retime_ck retime_ckb main_load_q main_load_qb vdd_bench 0 output_flop\n"
                 "cw_main main 0 5f\ncw_serial serial 0 2f\ncw_post_data post_data 0 2f\n")

    dem = "".join(f"vdem{bit} dem{bit} 0 {vdd * ((EDGE_CODE >> bit) & 1):.6g}\n" for bit in range(5))
    parts.append(deck_driver(vdd, up_code, down_code, dem))

    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran {EDGE_PRINT_STEP:.6g} {stop:.12g} 0 {EDGE_MAX_STEP:.6g}",
               "wrdata edges.txt v(txp) v(txn)"]
    parts.append("\n.option rshunt=1e12\n.options klu\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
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
    """Transition and repeated levels of every code, pad forcing and probe figures from the level run's log."""
    states = {}
    values = {}
    for line in text.splitlines():
        line = line.strip()
        match = STATE_LINE.match(line)
        if match:
            key = int(match.group(1)), int(match.group(2))
            if key in states:
                raise BlockError(f"driver log: code {key[0]} reported twice")
            where = f"level of code {key[0]}"
            states[key] = number(match.group(3), where), number(match.group(4), where)
            continue
        match = VALUE_LINE.match(line)
        if match and match.group(1) in VALUE_NAMES:
            values[match.group(1)] = number(match.group(2), match.group(1))
        elif line.startswith("romux_"):
            raise BlockError(f"driver log: unparsed line '{line}'")

    missing = [f"{code} ({'repeated' if post else 'transition'})" for code, post in level_states()
               if (code, post) not in states]
    if missing:
        raise BlockError(f"driver log: no level for code {', '.join(missing)}")
    absent = [name for name in VALUE_NAMES if name not in values]
    if absent:
        raise BlockError(f"driver log: no {', '.join(absent)}")
    for (code, post), (settled, earlier) in states.items():
        if abs(settled - earlier) > SETTLED_LEVEL_V:
            raise BlockError(f"driver log: level of code {code} still moves by {abs(settled - earlier) * 1e3:.2f} mV "
                             f"in the last {LEVEL_CHECK * 1e9:g} ns")

    last = DEEMPHASIS_CODES - 1
    first_transition, last_transition = states[(0, 0)][0], states[(last, 0)][0]
    if abs(last_transition - first_transition) > TRANSITION_SPREAD * abs(first_transition):
        raise BlockError(f"driver log: the transition level moves with the code ({first_transition:.4f} V at "
                         f"code 0, {last_transition:.4f} V at code {last})")
    transition = np.linspace(first_transition, last_transition, DEEMPHASIS_CODES)
    repeated = np.array([states[(code, 1)][0] for code in range(DEEMPHASIS_CODES)])
    for name, table in (("transition", transition), ("repeated", repeated)):
        if np.any(table <= 0) or np.any(table >= vdd):
            bad = int(np.flatnonzero((table <= 0) | (table >= vdd))[0])
            raise BlockError(f"driver log: {name} level of code {bad} is {table[bad]:.4g} V, "
                             f"outside 0 to {vdd} V")
    # at code 0 both states are one and the same level, so they may differ by the settling tolerance,
    # and such a difference is taken as none
    above = repeated > transition + SETTLED_LEVEL_V
    if np.any(above):
        bad = int(np.flatnonzero(above)[0])
        raise BlockError(f"driver log: code {bad} repeats above its transition level")
    repeated = np.minimum(repeated, transition)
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
    events, stop = edge_events()
    data = waveform.read_waveform(path, ["time", "v(txp)", "v(txn)"], end_time=stop)
    time = data["time"]
    vdiff = data["v(txp)"] - data["v(txn)"]

    # differential level of each (main, post) state; the sides are symmetric
    def level(state):
        main, post = state
        value = transition[EDGE_CODE] if main != post else repeated[EDGE_CODE]
        return value if main else -value

    window = EDGE_WINDOW_UI * lane.UI
    grid = np.arange(0.0, window + EDGE_PRINT_STEP / 2, EDGE_PRINT_STEP)
    edges = {}
    for name, start, before, after in events:
        low, high = level(before), level(after)
        size = high - low
        values = np.interp(start + grid, time, vdiff)
        tolerance = SETTLED_SHARE * abs(size)
        if abs(values[0] - low) > tolerance:
            raise BlockError(f"{name} edge starts at {values[0]:.4f} V, not at its level {low:.4f} V")
        if abs(values[-1] - high) > tolerance:
            raise BlockError(f"{name} edge ends at {values[-1]:.4f} V, not settled at {high:.4f} V "
                             f"within {window * 1e9:.2f} ns")
        edges[name] = Edge(name, grid, (values - low) / size)
    return edges


def measure_driver(corner, folder, up_code, down_code):
    """Runs the driver at the given impedance codes and returns its measurement."""
    check_codes(up_code, down_code)
    vdd = supply(corner)
    folder = Path(folder)
    try:
        lane.run_ngspice(folder, "driver_levels", levels_deck(corner, vdd, up_code, down_code))
        lane.run_ngspice(folder, "driver_edges", edges_deck(corner, vdd, up_code, down_code))
    except lane.LaneError as error:
        raise BlockError(str(error)) from None
    log = (folder / "driver_levels.log").read_text(errors="replace")
    transition, repeated, values = parse_driver_log(log, vdd)
    up, down = impedances(values, vdd)
    pad = pad_capacitance(values)
    try:
        edges = read_edges(folder / "edges.txt", transition, repeated)
    except waveform.WaveformError as error:
        raise BlockError(f"edge run: {error}") from None
    for edge in edges.values():
        rise = edge.rise_s()
        if not 1e-12 < rise < EDGE_WINDOW_UI * lane.UI / 2:
            raise BlockError(f"{edge.name} edge takes {rise * 1e12:.4g} ps from 10 to 90%")
    return DriverMeasurement(corner, vdd, int(up_code), int(down_code), transition, repeated,
                             up, down, pad, edges)


def wake_latency(corner, folder):
    """Time from ck_en rising at the clock gate to the first rising edge of clk_par, from the lane's pre-run deck."""
    vdd = supply(corner)
    folder = Path(folder)
    words = [[0] * 16] * lane.HALF_WORDS
    # the deck writes its stop time to six digits, and the waveform must reach it
    stop = float(f"{lane.CLOCK_RELEASE + WAKE_STOP_UI * lane.UI:.6g}")
    text = lane.deck(corner, vdd, set(), words, 0.0, stop, ["v(clk_par)", "v(ck_en)"], full=False)
    try:
        seconds = lane.run_ngspice(folder, "wake", text)
    except lane.LaneError as error:
        raise BlockError(f"wake run: {error}") from None
    print(f"wake run at {corner} in {seconds:.1f} CPU s", file=sys.stderr)
    return read_wake(folder / "waves.txt", vdd, stop, corner)


def read_wake(path, vdd, stop, corner=""):
    try:
        data = waveform.read_waveform(path, ["time", "v(ck_en)"], end_time=stop)
        enable = rising_crossing(data["time"], data["v(ck_en)"], vdd / 2)
        edge = lane.first_parallel_edge(path, vdd, enable)
    except (lane.LaneError, waveform.WaveformError) as error:
        raise BlockError(f"wake run: {error}") from None
    return calibration.ClockWake(latency_s=float(edge - enable), corner=corner)


def rising_crossing(time, values, threshold):
    above = values > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if not rising.size:
        raise BlockError("ck_en never rises through half the supply")
    index = rising[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))
