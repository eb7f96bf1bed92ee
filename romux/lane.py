"""Transistor lane: clock input, serialiser, driver, channel and far-end bench receiver."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from romux import corners, prbs, receiver, waveform

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BIT_RATE = 2.48832e9
UI = 1.0 / BIT_RATE
RUN_UI = 240
PREAMBLE_BITS = 64
COMPARED_BITS = 127
CLOCK_RELEASE = 2e-9
DRIVER_ENABLE_UI = 36
DATA_EDGE = 100e-12
DRIVEN_THRESHOLD = 0.03
PRINT_STEP = 5e-12
MAX_STEP = 9e-12

# best worst-case eye of a pulse-response estimate with an ideal SST source, until the link model picks it
DEEMPHASIS_CODE = 26
TRIM_CODE = 32

# signal ports; each block's own supply and ground follow them
BLOCKS = {
    "clock_input": ("xclock", "clk_p clk_n ck_en ck ckb"),
    "mux16to4": ("xmux", " ".join(f"data{i}" for i in range(15, -1, -1)) + " ck4 ck4b d3 d2 d1 d0 clk_par"),
    "fullrate_stage": ("xfull", "ck ckb d3 d2 d1 d0 ck4 ck4b main mainb post postb"),
    "driver": ("xdriver", "main mainb post postb dem4 dem3 dem2 dem1 dem0 pu5 pu4 pu3 pu2 pu1 pu0"
               " pd5 pd4 pd3 pd2 pd1 pd0 drv_en txp txn"),
}
SUPPLIES = {"clock_input": "vdd_clock", "mux16to4": "vdd_mux",
            "fullrate_stage": "vdd_full", "driver": "vdd_driver"}

PROBES = ["v(rxp)", "v(rxn)", "v(clk_par)", "v(drv_en)"] + [f"i(v{supply})" for supply in SUPPLIES.values()]

# divider start states, so that the pre-run and the lane start alike
INITIAL_STATE = {
    "fullrate_stage": "v(xfull.xcount_a.slave)=0 v(xfull.xcount_b.slave)={vdd}",
    "mux16to4": "v(xmux.xdivider1.slaveb)=0 v(xmux.xdivider2.slaveb)=0",
}

# estimated loads where the pre-run leaves the driver out
PRERUN_LOADS = "cmain main 0 25f\ncmainb mainb 0 25f\ncpost post 0 25f\ncpostb postb 0 25f\n"


class LaneError(Exception):
    pass


def level_file(block, standins):
    folder = "spice/standin" if block in standins else "spice"
    return ROOT / folder / f"{block}.spice"


def bench_clock(vdd):
    period = UI
    edge = 40e-12
    width = UI / 2 - edge
    high, low = 1.3, 1.1
    return (f"vclock_p clock_source_p 0 pulse({low} {high} 0 {edge} {edge} {width} {period})\n"
            f"vclock_n clock_source_n 0 pulse({high} {low} 0 {edge} {edge} {width} {period})\n"
            "rclock_p clock_source_p clk_p 50\n"
            "rclock_n clock_source_n clk_n 50\n"
            f"vclock_enable enable_source 0 pwl(0 0 {CLOCK_RELEASE} 0 {CLOCK_RELEASE + 200e-12} {vdd})\n"
            "rclock_enable enable_source ck_en 1k\n")


def code_inputs(vdd, code, trim):
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"vdem{bit} dem{bit}_source 0 {level}\nrdem{bit} dem{bit}_source dem{bit} 1k")
    for prefix in ("pu", "pd"):
        for bit in range(6):
            level = vdd if (trim >> bit) & 1 else 0
            lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 {level}\n"
                         f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 1k")
    return "\n".join(lines) + "\n"


def data_flops(words, first_edge, vdd):
    """Kit flops clocked by clk_par, fed by PWL that changes half a word clock after each edge."""
    period = 16 * UI
    lines = []
    for index in range(16):
        bit = 15 - index
        points = [(0.0, words[0][index])]
        for word, (held, next_word) in enumerate(zip(words, words[1:]), start=1):
            change = first_edge + (word - 0.5) * period
            points.append((change, held[index]))
            points.append((change + DATA_EDGE, next_word[index]))
        pwl = " ".join(f"{t:.6g} {vdd * level:.4g}" for t, level in points)
        lines.append(f"vsource{bit} source{bit} 0 pwl({pwl})")
        lines.append(f"xflop{bit} clk_par source{bit} 0 0 vdd_bench vdd_bench data{bit} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cdata{bit} data{bit} 0 10f")
    return "\n".join(lines) + "\n"


def cells_include(standins):
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {os.environ['SIGNOFF_NETLIST']}\n"
    netlists = []
    if len(standins) < len(BLOCKS):
        netlists = sorted((ROOT / "build" / "xschem").glob("*.spice"))
        if not netlists:
            raise LaneError("no cell netlists in build/xschem: run make netlist first")
    lines = [f".include {path}" for path in netlists]
    lines.append(f".include {KIT_CELLS}")
    return "\n".join(lines) + "\n"


def model_header(corner):
    if os.environ.get("SIGNOFF_HEADER"):
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    return corners.header(corner)


def deck(corner, vdd, standins, words, first_edge, stop, probes, full=True, max_step=MAX_STEP):
    parts = [f"romux lane at {corner}\n", model_header(corner), cells_include(standins)]
    blocks = BLOCKS if full else {name: BLOCKS[name] for name in ("clock_input", "mux16to4", "fullrate_stage")}
    for block in blocks:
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
            parts.append(f".ic {INITIAL_STATE[block]}\n")

    parts.append("\n* data source\n" + data_flops(words, first_edge, vdd))

    if full:
        enable = DRIVER_ENABLE_UI * UI
        parts.append("\n* codes and enable\n" + code_inputs(vdd, DEEMPHASIS_CODE, TRIM_CODE))
        parts.append(f"vdriver_enable drv_en_source 0 pwl(0 0 {enable} 0 {enable + 100e-12} {vdd})\n"
                     "rdriver_enable drv_en_source drv_en 1k\n")
        parts.append("\n* channel and far end\nxchannel txp txn rxp rxn channel\nxfar rxp rxn far_end\n")
    else:
        parts.append("\n* driver input load\n" + PRERUN_LOADS)

    parts.append(f"\n.options klu\n.tran {PRINT_STEP:.6g} {stop:.6g} 0 {max_step:.6g}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                 f"run\nwrdata waves.txt {' '.join(probes)}\nrusage traniter trantime tranpoints\n.endc\n.end\n")
    return "".join(parts)


def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path = folder / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    failed = [line for line in log.splitlines()
              if line.startswith("Error") or "Timestep too small" in line or "aborted" in line]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit {result.returncode}"
        raise LaneError(f"ngspice failed on {name}.sp ({reason}), see {log_path}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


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


def sent_bits():
    return prbs.prbs7(16 * (RUN_UI // 16 + 2))


def simulate(corner, vdd, standins, folder, max_step=MAX_STEP):
    """Pre-run for the clk_par phase, then the lane itself; returns CPU seconds."""
    bits = sent_bits()
    words = prbs.pack_words(bits)
    prerun_stop = CLOCK_RELEASE + 40 * UI
    zero_words = [[0] * 16] * len(words)
    text = deck(corner, vdd, standins, zero_words, 0.0, prerun_stop, ["v(clk_par)"], full=False)
    cpu = run_ngspice(folder, "prerun", text)
    first_edge = first_parallel_edge(folder / "waves.txt", vdd, CLOCK_RELEASE)
    (folder / "waves.txt").rename(folder / "prerun_waves.txt")

    text = deck(corner, vdd, standins, words, first_edge, RUN_UI * UI, PROBES, max_step=max_step)
    return cpu + run_ngspice(folder, "lane", text)


def measure(folder, vdd, max_step=MAX_STEP):
    """Far-end eye and energy per bit from the lane's waveform file."""
    data = waveform.read_waveform(folder / "waves.txt", ["time"] + PROBES, end_time=RUN_UI * UI * 0.999,
                                  max_step=max_step)
    vdiff = data["v(rxp)"] - data["v(rxn)"]
    result = far_end_eye(data["time"], vdiff, sent_bits())
    start = (DRIVER_ENABLE_UI + PREAMBLE_BITS) * UI
    currents = [data[f"i(v{SUPPLIES[block]})"] for block in BLOCKS]
    energy = receiver.energy_pj_per_bit(data["time"], currents, vdd, start, data["time"][-1], BIT_RATE)
    return result, energy, data["time"], vdiff


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--standin", default="", help="blocks to replace by behavioural stand-ins, or 'all'")
    parser.add_argument("--eye", help="far-end eye PNG")
    parser.add_argument("--folder", help="run folder (default build/lane/CORNER)")
    parser.add_argument("--measure", action="store_true", help="measure the run folder's waveform again")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="maximum time step of the lane (ps)")
    args = parser.parse_args(argv)

    spec = corners.corner(args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", spec["vdd"]))
    standins = set(BLOCKS) if args.standin == "all" else set(filter(None, args.standin.split(",")))
    unknown = standins - set(BLOCKS)
    if unknown:
        raise SystemExit(f"unknown block(s) {', '.join(sorted(unknown))}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "lane" / args.corner)

    try:
        cpu = None if args.measure else simulate(args.corner, vdd, standins, folder, args.max_step * 1e-12)
        result, energy, time, vdiff = measure(folder, vdd, args.max_step * 1e-12)
    except (LaneError, waveform.WaveformError, receiver.ReceiverError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    if args.eye:
        receiver.plot_eye(result, time, vdiff, UI, args.eye)

    print(f"bits_sent = {PREAMBLE_BITS + COMPARED_BITS}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"errors = {result.errors}")
    print(f"eye_height_mv = {result.eye_height_mv:.2f}")
    print(f"eye_width_ui = {result.eye_width_ui:.3f}")
    print(f"energy_pj_per_bit = {energy:.2f}")
    if cpu is not None:
        print(f"lane at {args.corner}: {RUN_UI} UI in {cpu:.0f} CPU s, latency {result.latency_ui} UI",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
