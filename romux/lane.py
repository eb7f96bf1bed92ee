"""Transistor lane: clock input, serialiser, driver, channel and far-end bench receiver."""

import argparse
import concurrent.futures
import json
import os
import re
import resource
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from romux import corners, ngspice, prbs, receiver, waveform

ROOT = Path(__file__).resolve().parent.parent

BIT_RATE = 2.48832e9
UI = 1.0 / BIT_RATE
# the far end settles to within 3 mV of its steady bits about 30 bits after the first driven bit
PREAMBLE_BITS = 32
COMPARED_BITS = 127
CLOCK_RELEASE = 2e-9
# the termination's centre tap, three equal poly resistors from vdd to ground
CLOCK_BIAS_SHARE = 2 / 3
# tanh of a sine, sharp enough for a 10-90% edge of 41 ps
CLOCK_SHARPNESS = 3.5
# the first word reaches the driver about 12 UI after the first clk_par edge, so the preamble is all data
DRIVER_ENABLE_UI = 14
# from the driver enable: channel, preamble, compared bits and 3 UI for the receiver's phase search
RUN_UI = 175
DATA_EDGE = 100e-12
DRIVEN_THRESHOLD = 0.03
PRINT_STEP = 5e-12
MAX_STEP = 9e-12
# the whole lane, whose far end moved by 2.57 mV at tt against a 2.5 ps step, where the clock path keeps 9 ps
LANE_MAX_STEP = 12e-12

# the logic's sixteen output flops stand as kit inverters, each the size of a dfxtp_1's output stage;
# clk_par keeps the load of the flops' clock pins (16 x 1.79 fF)
PARALLEL_CLOCK_LOAD = "29f"

# codes of the stand-in lane, which runs without the model and the logic
STANDIN_DEEMPHASIS_CODE = 26
STANDIN_TRIM_CODE = 32
# enough words for a first clk_par edge up to 40 UI into the run
HALF_WORDS = (DRIVER_ENABLE_UI + RUN_UI + 40) // 16 + 2
LOGIC_HALF_WORDS = HALF_WORDS + 7

CODE_BITS = [f"pu{bit}" for bit in range(5, -1, -1)] + [f"pd{bit}" for bit in range(5, -1, -1)] \
    + [f"dem{bit}" for bit in range(4, -1, -1)]

# signal ports; each block's own supply and ground follow them
BLOCKS = {
    "clock_input": ("xclock", "clk_p clk_n ck_en ck ckb"),
    "mux16to4": ("xmux", " ".join(f"data{i}" for i in range(15, -1, -1)) + " ck4 ck4b d3 d2 d1 d0 clk_par"),
    "fullrate_stage": ("xfull", "ck ckb d3 d2 d1 d0 ck4 ck4b main mainb post postb"),
    "code_register": ("xcodes", "ck ckb clk_par " + " ".join(CODE_BITS) + " " + " ".join(f"held_{bit}" for bit in CODE_BITS)),
    "driver": ("xdriver", "main mainb post postb " + " ".join(f"held_{bit}" for bit in CODE_BITS[12:]) + " "
               + " ".join(f"held_{bit}" for bit in CODE_BITS[:12]) + " drv_en txp txn"),
}
SUPPLIES = {"clock_input": "vdd_clock", "mux16to4": "vdd_mux",
            "fullrate_stage": "vdd_full", "code_register": "vdd_codes", "driver": "vdd_driver"}

PROBES = ["v(rxp)", "v(rxn)", "v(clk_par)", "v(drv_en)"] + [f"i(v{supply})" for supply in SUPPLIES.values()]

# divider start states, so that the pre-run and the lane start alike
# a drawn block's netlist is flat, where the schematic's x1.n becomes x1_n
INITIAL_STATE = {
    "fullrate_stage": {"xcount_a.slave": "0", "xcount_b.slave": "{vdd}", "xshadow_a.slave": "0",
                       "xshadow_an.slave": "{vdd}", "xshadow_b.slave": "{vdd}", "xshadow_bn.slave": "0"},
    "mux16to4": {"xdivider1.slaveb": "0", "xdivider2.slaveb": "0"},
}

# top-level wires between the blocks, estimated until the lane is drawn
# clock_gate to the full-rate stage's clock pins, about 100 um of met3 each
TOP_WIRES = {"ck": "12f", "ckb": "12f"}

# estimated loads where the pre-run leaves the driver out
# and the code register's clock pins (one m=1 inverter and 3 fF of wire on each phase)
PRERUN_LOADS = ("cmain main 0 25f\ncmainb mainb 0 25f\ncpost post 0 25f\ncpostb postb 0 25f\n"
                "cregister_ck ck 0 5f\ncregister_ckb ckb 0 5f\n")


# A step of 0 turns off ngspice's transient fallback, so a failed operating point ends the run with an error
# in place of a state that no DC solution gave. optran also sets noopiter, gminsteps and srcsteps (here to
# their defaults), so it goes ahead of any option that changes those.
NO_TRANSIENT_OP = "optran 1 1 1 0 10u 0\n"

# the retime flop is drawn alone for the driver's edge run
NETLIST_CELLS = list(BLOCKS) + ["output_flop"]


class LaneError(Exception):
    pass


def print_netlists(command):
    for cell, kind, path in corners.netlist_sources(NETLIST_CELLS):
        print(f"{command}: {cell} {kind}, {path}", file=sys.stderr)


def level_file(block, standins):
    folder = "spice/standin" if block in standins else "spice"
    return ROOT / folder / f"{block}.spice"


def signoff_netlist():
    """The text of signoff's cell netlist inside its bench runs, in lower case, else an empty string."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return ""
    try:
        return Path(netlist).read_text(errors="replace").lower()
    except OSError as error:
        raise LaneError(f"signoff's netlist {netlist} can't be read ({error})") from None


def drawn_netlist():
    """Outside signoff, the text of make layout's extracted cells in lower case, else an empty string."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return ""
    try:
        return "".join(path.read_text(errors="replace").lower() for _, path in corners.drawn_cells().values()
                       if path.is_file())
    except OSError as error:
        raise LaneError(f"extracted netlist can't be read ({error})") from None


def initial_state(block, instance, netlist):
    """.ic nodes of a block.

    Signoff's extracted netlist is flat with the schematic's x1.n as x1_n. make layout's keeps x1/ before
    each node but names the inner ones by position, so those are found by the devices that they join.
    """
    names = []
    for node, value in INITIAL_STATE[block].items():
        flat = node.replace(".", "_")
        if flat in netlist:
            name = flat
        elif node.partition(".")[0] + "/" in netlist:
            name = extracted_node(block, node, netlist)
        else:
            name = node
        names.append(f"v({instance}.{name})={value}")
    return " ".join(names)


def clock_wave(amplitude):
    """One side of the bench clock about 0 V, a clipped sine that rises through its mean at t = 0."""
    return (f"v = {amplitude / np.tanh(CLOCK_SHARPNESS):.9g} * "
            f"tanh({CLOCK_SHARPNESS:g} * sin({2 * np.pi * BIT_RATE:.12g} * time))")


def device_terminals(text):
    """(drain, gate, source, model, width) of each MOSFET in a netlist, with continuation lines joined."""
    devices = []
    for line in text.lower().replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("x") or "fet" not in fields[5]:
            continue
        width = re.search(r"\bw\s*=\s*([0-9.e+-]+)", line)
        if width:
            devices.append((fields[1], fields[2], fields[3], fields[5], round(float(width.group(1)), 3)))
    return devices


def node_signatures(devices, keep):
    signatures = {}
    for drain, gate, source, model, width in devices:
        for node, role in ((drain, "sd"), (gate, "g"), (source, "sd")):
            if keep(node):
                signatures.setdefault(node, []).append((model, width, role))
    return {node: sorted(found) for node, found in signatures.items()}


def extracted_node(block, node, netlist):
    """The node of make layout's netlist that joins the same devices as the schematic's inst.node."""
    instance, _, inner = node.partition(".")
    level = level_file(block, set()).read_text()
    match = re.search(rf"^{re.escape(instance)}\s.*\s(\S+)\s*$", level, re.M | re.I)
    if not match:
        raise LaneError(f"no instance {instance} in {block}'s netlist")
    leaf = ROOT / "build" / "xschem" / f"{match.group(1)}.spice"
    try:
        wanted = node_signatures(device_terminals(leaf.read_text()), lambda name: name == inner).get(inner)
    except OSError as error:
        raise LaneError(f"{leaf} can't be read ({error})") from None
    found = [name for name, signature in
             node_signatures(device_terminals(netlist), lambda name: name.startswith(instance + "/")).items()
             if signature == wanted]
    if not wanted or len(found) != 1:
        raise LaneError(f"{len(found)} nodes of the extracted {block} match {node}")
    return found[0]


def bench_clock(vdd):
    # ac-coupled through the board
    # A behavioural source rather than a PWL one, because every corner of a PWL sets a breakpoint, after which
    # ngspice restarts at a tenth of the step with first-order integration.
    amplitude = 0.1
    return (f"bclock_p clock_source_p 0 {clock_wave(amplitude)}\n"
            f"bclock_n clock_source_n 0 {clock_wave(-amplitude)}\n"
            "rclock_p clock_source_p clock_board_p 50\n"
            "rclock_n clock_source_n clock_board_n 50\n"
            "cclock_p clock_board_p clk_p 100n\n"
            "cclock_n clock_board_n clk_n 100n\n"
            + coupling_state(vdd) +
            f"vclock_enable enable_source 0 pwl(0 0 {CLOCK_RELEASE} 0 {CLOCK_RELEASE + 200e-12} {vdd})\n"
            "rclock_enable enable_source ck_en 1k\n")


def coupling_state(vdd):
    """.ic of the coupling capacitors: the pads at the on-chip bias and the board side at the source's mean.

    The capacitors charge through the centre tap in about 1.3 ms, so their state is given here instead of
    being left to the operating point, whose transient fallback would start them uncharged with a dead clock.
    """
    bias = f"{CLOCK_BIAS_SHARE * vdd:.6g}"
    return f".ic v(clk_p)={bias} v(clk_n)={bias} v(clock_board_p)=0 v(clock_board_n)=0\n"


@dataclass(frozen=True)
class LaneInputs:
    """Codes and data of one lane run: data[15:0] in send order and the 32-bit words they come from."""
    deemphasis_code: int
    up_code: int
    down_code: int
    halves: list
    words: list
    source: str

    def __post_init__(self):
        if len(self.halves) < HALF_WORDS or len(self.words) * 2 < HALF_WORDS:
            raise LaneError(f"{len(self.halves)} half-words and {len(self.words)} words, fewer than the lane's "
                            f"{HALF_WORDS} half-words")

    def data_rows(self):
        return prbs.value_words(self.halves[:HALF_WORDS])

    def reference_bits(self):
        """The words' own bits, word[31] first, against which the far end is compared."""
        return prbs.unpack_words(prbs.value_words(self.words, width=32))

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            return cls(**json.loads(Path(path).read_text()))
        except (OSError, json.JSONDecodeError, TypeError) as error:
            raise LaneError(f"{path}: no lane inputs ({error})") from None


def standin_inputs():
    """PRBS7 from its first bit, at the stand-in lane's fixed codes."""
    rows = prbs.pack_words(prbs.prbs7(32 * ((HALF_WORDS + 1) // 2)), width=32)
    words = [int(value) for value in prbs.word_values(rows)]
    halves = [half for word in words for half in (word >> 16, word & 0xFFFF)]
    return LaneInputs(STANDIN_DEEMPHASIS_CODE, STANDIN_TRIM_CODE, STANDIN_TRIM_CODE, halves, words, "fixed")


def code_inputs(vdd, code, up, down):
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"vdem{bit} dem{bit}_source 0 {level}\nrdem{bit} dem{bit}_source dem{bit} 1k")
    for prefix, trim in (("pu", up), ("pd", down)):
        for bit in range(6):
            level = vdd if (trim >> bit) & 1 else 0
            lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 {level}\n"
                         f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return "\n".join(lines) + "\n"


def data_source(words, first_edge, vdd):
    """data[15:0] through kit inverters whose inputs switch on each clk_par edge, as the logic's flops would."""
    period = 16 * UI
    lines = []
    for index in range(16):
        bit = 15 - index
        points = [(0.0, 1 - words[0][index])]
        for word, (held, next_word) in enumerate(zip(words, words[1:]), start=1):
            change = first_edge + word * period
            points.append((change, 1 - held[index]))
            points.append((change + DATA_EDGE, 1 - next_word[index]))
        pwl = " ".join(f"{t:.6g} {vdd * level:.4g}" for t, level in points)
        lines.append(f"vsource{bit} source{bit} 0 pwl({pwl})")
        lines.append(f"xsource{bit} source{bit} 0 0 vdd_bench vdd_bench data{bit} sky130_fd_sc_hd__inv_1")
        lines.append(f"cdata{bit} data{bit} 0 10f")
    lines.append(f"cclock_par clk_par 0 {PARALLEL_CLOCK_LOAD}")
    return "\n".join(lines) + "\n"


def cells_include(standins):
    try:
        return corners.cell_lines(own_cells=len(standins) < len(BLOCKS))
    except FileNotFoundError as error:
        raise LaneError(str(error)) from None


def deck(corner, vdd, standins, words, first_edge, stop, probes, full=True, max_step=MAX_STEP, codes=None):
    parts = [f"romux lane at {corner}\n", corners.model_lines(corner), cells_include(standins)]
    blocks = BLOCKS if full else {name: BLOCKS[name] for name in ("clock_input", "mux16to4", "fullrate_stage")}
    # signoff's netlist, or make layout's outside it, holds these blocks in place of the hand-written level
    netlist = signoff_netlist() or drawn_netlist()
    listed = {block for block in blocks if f".subckt {block} " in netlist} - set(standins)
    for block in blocks:
        if block not in listed:
            parts.append(f".include {level_file(block, standins)}\n")
    if full:
        parts.append(f".include {ROOT / 'build' / 'channel' / 'channel.spice'}\n")

    parts.append("\n* supplies\n")
    for supply in ["vdd_bench"] + [SUPPLIES[block] for block in blocks]:
        parts.append(f"v{supply} {supply} 0 {vdd}\n")

    parts.append("\n* bench clock\n" + bench_clock(vdd))

    parts.append("\n* blocks\n")
    for block, (instance, ports) in blocks.items():
        parts.append(f"{instance} {ports} {SUPPLIES[block]} 0 {block}\n")
        if block in INITIAL_STATE and block not in standins:
            parts.append(f".ic {initial_state(block, instance, netlist)}\n")

    parts.append("\n* top-level wires\n")
    for net, load in TOP_WIRES.items():
        parts.append(f"cwire_{net} {net} 0 {load}\n")

    parts.append("\n* data source\n" + data_source(words, first_edge, vdd))

    if full:
        enable = first_edge + DRIVER_ENABLE_UI * UI
        parts.append("\n* codes and enable\n" + code_inputs(vdd, *codes))
        parts.append(f"vdriver_enable drv_en_source 0 pwl(0 0 {enable} 0 {enable + 100e-12} {vdd})\n"
                     "rdriver_enable drv_en_source drv_en 1k\n")
        parts.append("\n* channel and far end\nxchannel txp txn rxp rxn channel\nxfar rxp rxn far_end\n")
    else:
        parts.append("\n* driver input load\n" + PRERUN_LOADS)

    parts.append(f"\n.options klu\n.tran {PRINT_STEP:.6g} {stop:.6g} 0 {max_step:.6g}\n.control\n{NO_TRANSIENT_OP}"
                 "set wr_singlescale\nset wr_vecnames\n"
                 f"run\nwrdata waves.txt {' '.join(probes)}\nrusage traniter trantime tranpoints\n.endc\n.end\n")
    return "".join(parts)


def run_ngspice(folder, name, text):
    """Runs a deck in batch mode; returns its CPU seconds, raising LaneError on any failure."""
    try:
        return ngspice.run(folder, name, text).cpu_s
    except ngspice.SpiceError as error:
        raise LaneError(f"{name}.sp: {error}") from None


def first_parallel_edge(path, vdd, after):
    data = waveform.read_waveform(path, ["time", "v(clk_par)"], max_step=MAX_STEP)
    t, v = data["time"], data["v(clk_par)"]
    above = v > vdd / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    rising = rising[t[rising] > after]
    if len(rising) < 2:
        raise LaneError("clk_par never toggled in the pre-run")
    edges = []
    for index in rising[:2]:
        fraction = (vdd / 2 - v[index]) / (v[index + 1] - v[index])
        edges.append(t[index] + fraction * (t[index + 1] - t[index]))
    period = edges[1] - edges[0]
    if abs(period - 16 * UI) > UI:
        raise LaneError(f"clk_par period is {period * 1e12:.0f} ps, not 16 UI")
    return edges[0]


def far_end_eye(time, vdiff, bits):
    """Eye of the 127 bits that follow the preamble, counted from the first driven bit at the far end."""
    driven = np.flatnonzero(np.abs(vdiff) > DRIVEN_THRESHOLD)
    if not driven.size:
        raise LaneError("the far end never saw the driver")
    first_driven = time[driven[0]]

    # bits[0] is the first word captured, so its far-end time anchors every later bit
    anchor = receiver.analyse(time, vdiff, bits, UI, start_time=0.0, preamble=0, compare=COMPARED_BITS)
    first_compared = int(np.ceil((first_driven + PREAMBLE_BITS * UI - anchor.latency_s) / UI))
    if first_compared < 0:
        raise LaneError("the preamble starts before the first captured word")
    return receiver.analyse(time, vdiff, bits, UI, start_time=0.0, preamble=first_compared,
                            compare=COMPARED_BITS,
                            latencies=(anchor.latency_ui - 1, anchor.latency_ui + 1))


def clock_path(corner, vdd, standins, folder, stop_ui=40):
    """The clock path alone from the clock release, for the first clk_par edge; returns it and CPU seconds."""
    zero_words = [[0] * 16] * HALF_WORDS
    text = deck(corner, vdd, standins, zero_words, 0.0, CLOCK_RELEASE + stop_ui * UI, ["v(clk_par)"], full=False)
    cpu = run_ngspice(folder, "prerun", text)
    first_edge = first_parallel_edge(folder / "waves.txt", vdd, CLOCK_RELEASE)
    (folder / "waves.txt").rename(folder / "prerun_waves.txt")
    return first_edge, cpu


def simulate(corner, vdd, standins, folder, max_step=LANE_MAX_STEP, inputs=None, first_edge=None):
    """The lane, after a run of the clock path for the clk_par phase unless first_edge is given.

    Returns CPU seconds.
    """
    inputs = inputs or standin_inputs()
    cpu = 0.0
    if first_edge is None:
        first_edge, cpu = clock_path(corner, vdd, standins, folder)
    codes = (inputs.deemphasis_code, inputs.up_code, inputs.down_code)
    text = deck(corner, vdd, standins, inputs.data_rows(), first_edge, run_stop(first_edge), PROBES,
                max_step=max_step, codes=codes)
    return cpu + run_ngspice(folder, "lane", text)


def run_stop(first_edge):
    return first_edge + (DRIVER_ENABLE_UI + RUN_UI) * UI


def prepare(corner, vdd, temp_c, folder):
    """Block runs, model, the model's de-emphasis code, and the logic's impedance codes and data.

    Returns the lane's inputs, the link at the logic's codes, the first clk_par edge and CPU seconds.
    """
    from dv import lane_logic
    from romux import blocks, model

    before = cpu_seconds()
    # the replica sweep and the clock path's run need nothing of each other, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        calibrated = pool.submit(model.calibrated_codes, corner, folder)
        woken = pool.submit(blocks.wake_latency, corner, folder / "wake")
        curves, up, down = calibrated.result()
        wake = woken.result()
    first_edge = first_parallel_edge(folder / "wake" / "waves.txt", vdd, CLOCK_RELEASE)

    # model at the codes of the reference search, for the de-emphasis code
    link = model.build_link(corner, folder / "model", up, down)
    code, _ = link.sampling()

    logic = lane_logic.run(curves, wake, code, temp_c, LOGIC_HALF_WORDS, folder / "logic")
    if logic.failed:
        raise LaneError(f"the logic flagged a calibration failure at {corner}")
    if (logic.code_up, logic.code_down) != (up, down):
        link = model.build_link(corner, folder / "model_logic_codes", logic.code_up, logic.code_down)
    inputs = LaneInputs(int(code), logic.code_up, logic.code_down, list(logic.halves), list(logic.words), "logic")
    return inputs, link, first_edge, cpu_seconds() - before


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure(folder, vdd, max_step=LANE_MAX_STEP, reference=None):
    """Far-end eye against the reference bits (the stand-in source's by default) and energy per bit."""
    data = waveform.read_waveform(folder / "waves.txt", ["time"] + PROBES, max_step=max_step)
    enable = driver_enable(data["time"], data["v(drv_en)"], vdd)
    if data["time"][-1] < enable + (RUN_UI - 1) * UI:
        raise LaneError(f"the run ends {(data['time'][-1] - enable) / UI:.1f} UI after the driver enable, short "
                        f"of {RUN_UI} UI")
    vdiff = data["v(rxp)"] - data["v(rxn)"]
    reference = standin_inputs().reference_bits() if reference is None else reference
    result = far_end_eye(data["time"], vdiff, reference)
    start = enable + PREAMBLE_BITS * UI
    energy = {block: receiver.energy_pj_per_bit(data["time"], [data[f"i(v{SUPPLIES[block]})"]], vdd, start,
                                                data["time"][-1], BIT_RATE)
              for block in BLOCKS}
    return result, energy, data["time"], vdiff


def driver_enable(time, drv_en, vdd):
    """Time at which drv_en first rises through half the supply."""
    above = drv_en > vdd / 2
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if above[0] or not rising.size:
        raise LaneError("drv_en never rises in the run")
    index = rising[0]
    fraction = (vdd / 2 - drv_en[index]) / (drv_en[index + 1] - drv_en[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--standin", default="", help="blocks to replace by behavioural stand-ins, or 'all'")
    parser.add_argument("--eye", help="far-end eye PNG (default eye.png in the run folder)")
    parser.add_argument("--folder", help="run folder (default build/lane/CORNER)")
    parser.add_argument("--measure", action="store_true", help="measure the run folder's waveform again")
    parser.add_argument("--max-step", type=float, default=LANE_MAX_STEP * 1e12, help="maximum time step of the lane (ps)")
    args = parser.parse_args(argv)

    vdd, temp_c = corners.conditions(args.corner)
    standins = set(BLOCKS) if args.standin == "all" else set(filter(None, args.standin.split(",")))
    unknown = standins - set(BLOCKS)
    if unknown:
        raise SystemExit(f"unknown block(s) {', '.join(sorted(unknown))}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "lane" / args.corner)

    max_step = args.max_step * 1e-12
    link = None
    try:
        if not standins:
            print_netlists("lane")
        if args.measure:
            saved = folder / "inputs.json"
            inputs = LaneInputs.load(saved) if saved.exists() else standin_inputs()
        elif standins:
            inputs = standin_inputs()
            lane_cpu = simulate(args.corner, vdd, standins, folder, max_step, inputs)
        else:
            folder.mkdir(parents=True, exist_ok=True)
            inputs, link, first_edge, side_cpu = prepare(args.corner, vdd, temp_c, folder)
            inputs.save(folder / "inputs.json")
            lane_cpu = simulate(args.corner, vdd, standins, folder, max_step, inputs, first_edge)
        result, energy, time, vdiff = measure(folder, vdd, max_step, inputs.reference_bits())
        if link is not None:
            from romux import model
            model_result = link.lane_eye(inputs.reference_bits(), inputs.deemphasis_code, result)
            model_error = model.model_error_pct(model_result.eye_height_mv, result.eye_height_mv)
    except Exception as error:
        if not is_lane_failure(error):
            raise
        print(f"lane: {error}", file=sys.stderr)
        return 1

    receiver.plot_eye(result, time, vdiff, UI, args.eye or folder / "eye.png")
    run_ui = time[-1] / UI

    print(f"bits_sent = {PREAMBLE_BITS + COMPARED_BITS}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"errors = {result.errors}")
    print(f"eye_height_mv = {result.eye_height_mv:.2f}")
    print(f"eye_width_ui = {result.eye_width_ui:.3f}")
    print(f"energy_pj_per_bit = {sum(energy.values()):.2f}")
    for block, part in energy.items():
        print(f"energy_{block}_pj_per_bit = {part:.2f}")
    if link is not None:
        print(f"model_error_pct = {model_error:.2f}")
        print(f"model_eye_height_mv = {model_result.eye_height_mv:.2f}")
        print(f"deemphasis_code = {inputs.deemphasis_code}")
        print(f"up_code = {inputs.up_code}")
        print(f"down_code = {inputs.down_code}")
        print(f"lane at {args.corner}: {side_cpu:.0f} CPU s of block runs, model and logic, then {run_ui:.0f} UI "
              f"in {lane_cpu:.0f} CPU s, {side_cpu + lane_cpu:.0f} CPU s in all, latency {result.latency_ui} UI",
              file=sys.stderr)
        print(f"lane at {args.corner}: {lane_cpu / run_ui:.3f} CPU s a UI", file=sys.stderr)
    elif not args.measure:
        print(f"lane at {args.corner}: {run_ui:.0f} UI in {lane_cpu:.0f} CPU s, latency {result.latency_ui} UI",
              file=sys.stderr)
    return 0


def is_lane_failure(error):
    """Errors of a run or a measurement, which end the bench with a message and no figure."""
    from dv import simulate as logic_simulation
    from romux import blocks, calibration, model
    return isinstance(error, (LaneError, waveform.WaveformError, receiver.ReceiverError, blocks.BlockError,
                              model.ModelError, calibration.CalibrationError, logic_simulation.SimulationError))


if __name__ == "__main__":
    sys.exit(main())
