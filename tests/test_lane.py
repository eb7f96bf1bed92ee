import subprocess

import numpy as np
import pytest

from deck_tools import crossings
from romux import lane, prbs

FIRST_BIT_UI = 50.0
DRIVEN_UI = 45.0
ENABLE_UI = 33.0
LEVEL = 0.2
DRIVER_CURRENT = 0.010

ngspice = pytest.mark.usefixtures("ngspice_installed")


def far_end(bits, invert=False):
    """Ideal far-end waveform: quiet until DRIVEN_UI, a constant level up to the first bit, then NRZ."""
    time = np.arange(0.0, (ENABLE_UI + lane.RUN_UI) * lane.UI, 1e-12)
    position = time / lane.UI - FIRST_BIT_UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    symbols = np.where(np.asarray(bits)[index] == 1, LEVEL, -LEVEL)

    # raised-cosine edges over the first 0.3 UI of every bit
    previous = np.where(np.asarray(bits)[np.clip(index - 1, 0, None)] == 1, LEVEL, -LEVEL)
    fraction = np.clip((position - np.floor(position)) / 0.3, 0.0, 1.0)
    blend = 0.5 - 0.5 * np.cos(np.pi * fraction)
    vdiff = np.where(index > 0, previous + (symbols - previous) * blend, symbols)
    vdiff[position < 0] = LEVEL
    vdiff[time < DRIVEN_UI * lane.UI] = 0.0
    return time, -vdiff if invert else vdiff


def write_waves(path, time, vdiff, enable_ui=ENABLE_UI):
    columns = {"time": time, "v(rxp)": 0.9 + vdiff / 2, "v(rxn)": 0.9 - vdiff / 2,
               "v(clk_par)": np.zeros_like(time), "v(drv_en)": np.where(time < enable_ui * lane.UI, 0.0, 1.8)}
    for supply in lane.SUPPLIES.values():
        current = -DRIVER_CURRENT if supply == "vdd_driver" else 0.0
        columns[f"i(v{supply})"] = np.full_like(time, current)
    table = np.column_stack(list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def run_measure(folder, capsys):
    code = lane.main(["--measure", "--corner", "tt", "--folder", str(folder)])
    return code, figures(capsys.readouterr().out)


@pytest.fixture(scope="module")
def clean_waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    write_waves(folder / "waves.txt", *far_end(lane.standin_inputs().reference_bits()))
    return folder


def test_known_answer(clean_waves, capsys):
    code, result = run_measure(clean_waves, capsys)
    assert code == 0
    assert result["errors"] == 0
    assert result["bits_compared"] == 127
    assert result["bits_sent"] == 159
    assert result["eye_height_mv"] == pytest.approx(2000 * LEVEL, abs=1.0)
    assert 0.6 < result["eye_width_ui"] <= 1.0
    expected = 1.8 * DRIVER_CURRENT / lane.BIT_RATE * 1e12
    assert result["energy_pj_per_bit"] == pytest.approx(expected, rel=2e-3)
    assert result["energy_driver_pj_per_bit"] == pytest.approx(expected, rel=2e-3)
    assert result["energy_clock_input_pj_per_bit"] == 0.0


def test_compared_bits_follow_the_preamble(clean_waves):
    time, vdiff = far_end(lane.standin_inputs().reference_bits())
    result = lane.far_end_eye(time, vdiff, lane.standin_inputs().reference_bits())
    first_compared = int(np.ceil(DRIVEN_UI + lane.PREAMBLE_BITS - FIRST_BIT_UI))
    assert result.first_sample_s == pytest.approx((FIRST_BIT_UI + first_compared + result.phase_ui) * lane.UI,
                                                  abs=1e-12)
    assert result.latency_ui == int(FIRST_BIT_UI)


def test_inverted_polarity_gives_errors(tmp_path, capsys):
    write_waves(tmp_path / "waves.txt", *far_end(lane.standin_inputs().reference_bits(), invert=True))
    code, result = run_measure(tmp_path, capsys)
    assert code == 0
    assert result["errors"] > 30
    assert result["eye_height_mv"] < 0


def test_weaker_amplitude_halves_the_eye(tmp_path, capsys):
    time, vdiff = far_end(lane.standin_inputs().reference_bits())
    write_waves(tmp_path / "waves.txt", time, vdiff / 2)
    code, result = run_measure(tmp_path, capsys)
    assert code == 0
    assert result["eye_height_mv"] == pytest.approx(1000 * LEVEL, abs=1.0)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "gap"])
def test_damaged_waveform_fails_without_figures(clean_waves, tmp_path, capsys, damage):
    lines = (clean_waves / "waves.txt").read_text().splitlines(keepends=True)
    if damage == "gap":
        # one UI of time points missing in the middle of the compared bits
        middle = int((FIRST_BIT_UI + 150) * lane.UI / 1e-12)
        del lines[middle:middle + int(lane.UI / 1e-12)]
        (tmp_path / "waves.txt").write_text("".join(lines))
    elif damage == "truncated":
        (tmp_path / "waves.txt").write_text("".join(lines[:len(lines) // 2]))
    elif damage == "garbled":
        lines[len(lines) // 3] = "1.0e-9 0.9 abc\n"
        (tmp_path / "waves.txt").write_text("".join(lines))
    code, result = run_measure(tmp_path, capsys)
    assert code == 1
    assert result == {}


def test_run_short_of_its_length_after_the_enable_fails(tmp_path, capsys):
    write_waves(tmp_path / "waves.txt", *far_end(lane.standin_inputs().reference_bits()), enable_ui=ENABLE_UI + 2)
    assert lane.main(["--measure", "--corner", "tt", "--folder", str(tmp_path)]) == 1
    assert "short of" in capsys.readouterr().err
    write_waves(tmp_path / "waves.txt", *far_end(lane.standin_inputs().reference_bits()), enable_ui=-1)
    code, result = run_measure(tmp_path, capsys)
    assert code == 1
    assert result == {}


def test_far_end_stuck_at_the_threshold_counts_an_error(tmp_path, capsys):
    time, vdiff = far_end(lane.standin_inputs().reference_bits())
    stuck = (time >= (FIRST_BIT_UI + 150) * lane.UI) & (time < (FIRST_BIT_UI + 151) * lane.UI)
    vdiff[stuck] = 0.0
    write_waves(tmp_path / "waves.txt", time, vdiff)
    code, result = run_measure(tmp_path, capsys)
    assert code == 0
    assert result["errors"] == 1


def test_unknown_corner_stops():
    with pytest.raises(SystemExit, match="nokit"):
        lane.main(["--measure", "--corner", "nokit"])


def test_prbs_words_keep_the_serial_order():
    bits = prbs.prbs7(32)
    words = prbs.pack_words(bits)
    assert list(words[0]) == list(bits[:16])
    assert list(prbs.unpack_words(words)) == list(bits)


def test_initial_state_follows_the_netlist():
    schematic = ".subckt fullrate_stage ck ckb\nxcount_a count_bb ck ckb count_a vdd vss flop\n"
    extracted = ".subckt fullrate_stage ck ckb\nx0 xcount_a_slave ck xcount_b_slave vss nfet\n"
    assert lane.initial_state("fullrate_stage", "xfull", schematic).startswith(
        "v(xfull.xcount_a.slave)=0 v(xfull.xcount_b.slave)={vdd} v(xfull.xshadow_a.slave)=0")
    assert lane.initial_state("fullrate_stage", "xfull", extracted).startswith(
        "v(xfull.xcount_a_slave)=0 v(xfull.xcount_b_slave)={vdd} v(xfull.xshadow_a.slave)=0")


def extracted_flop(prefix, names):
    """The flop leaf's devices written as make layout writes them, its nodes renamed and prefixed."""
    lines = []
    for index, (drain, gate, source, model, width) in enumerate(
            lane.device_terminals((lane.ROOT / "build" / "xschem" / "flop.spice").read_text())):
        nodes = [node if node in ("ck", "ckb", "vdd", "vss") else f"{prefix}/{names.get(node, node)}"
                 for node in (drain, gate, source)]
        lines.append(f"X{index} {' '.join(nodes)} vss {model} ad=0.1 pd=1 as=0.1 ps=1 w={width} l=0.15")
    return "\n".join(lines) + "\n"


def test_extracted_node_is_found_by_its_devices():
    netlist = extracted_flop("xcount_a", {"slave": "a_9#", "master": "a_8#"}).lower()
    assert lane.initial_state("fullrate_stage", "xfull", netlist).startswith(
        "v(xfull.xcount_a/a_9#)=0 v(xfull.xcount_b.slave)={vdd}")


def test_ambiguous_extracted_node_fails():
    netlist = (extracted_flop("xcount_a", {"slave": "a_9#"}) + extracted_flop("xcount_a", {"slave": "a_7#"})).lower()
    with pytest.raises(lane.LaneError, match="2 nodes"):
        lane.initial_state("fullrate_stage", "xfull", netlist)


# bench clock

def run_bench_clock(folder, tran_options=""):
    """Pads, common mode and board side of the bench clock into 50 ohm a side to the on-chip bias."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "clock.sp").write_text(
        "bench clock into a 100 ohm load\n" + lane.bench_clock(1.8)
        + "rload_p clk_p bias 50\nrload_n clk_n bias 50\nvbias bias 0 1.2\nrload_enable ck_en 0 1meg\n"
        + f".tran 0.25p {3 * lane.UI:.6g} 0 0.25p {tran_options}\n.control\nset wr_singlescale\nset wr_vecnames\n"
        + "run\nwrdata clock.txt v(clk_p) v(clk_n) v(clock_board_p)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / "clock.txt", skiprows=1)
    return data[:, 0], data[:, 1] - data[:, 2], (data[:, 1] + data[:, 2]) / 2, data[:, 3]


@pytest.fixture(scope="module")
def bench_clock_wave(tmp_path_factory):
    time, vdiff, _, _ = run_bench_clock(tmp_path_factory.mktemp("clock"))
    return time, vdiff


@ngspice
def test_bench_clock_swing_and_phase(bench_clock_wave):
    time, vdiff = bench_clock_wave
    assert vdiff[0] == pytest.approx(0.0, abs=1e-4)
    assert vdiff.max() == pytest.approx(0.1, rel=0.01)
    assert vdiff.min() == pytest.approx(-0.1, rel=0.01)
    assert crossings(time, vdiff, 0.0)[:3] == pytest.approx([0.0, lane.UI, 2 * lane.UI], abs=0.5e-12)
    assert crossings(time, vdiff, 0.0, falling=True)[:3] == pytest.approx(
        [0.5 * lane.UI, 1.5 * lane.UI, 2.5 * lane.UI], abs=0.5e-12)


@ngspice
def test_bench_clock_edge(bench_clock_wave):
    time, vdiff = bench_clock_wave
    # the edge at 1 UI, because the run starts halfway up the first one
    rise = crossings(time, vdiff, 0.08)[1] - crossings(time, vdiff, -0.08)[0]
    fall = crossings(time, vdiff, -0.08, falling=True)[0] - crossings(time, vdiff, 0.08, falling=True)[0]
    assert rise == pytest.approx(40.7e-12, abs=1e-12)
    assert fall == pytest.approx(40.7e-12, abs=1e-12)


@ngspice
def test_coupling_starts_charged_without_an_operating_point(tmp_path):
    # uic skips the operating point as ngspice's transient fallback does, so only the .ic gives the state
    time, _, common, board = run_bench_clock(tmp_path, "uic")
    assert common[0] == pytest.approx(1.2, abs=1e-3)
    assert common.min() == pytest.approx(1.2, abs=5e-3)
    assert common.max() == pytest.approx(1.2, abs=5e-3)
    assert abs(board).max() < 0.06


def test_coupling_state_is_the_bias_and_the_source_mean():
    line = lane.coupling_state(1.71)
    assert line.startswith(".ic ")
    values = dict(item.split("=") for item in line.split()[1:])
    assert values == {"v(clk_p)": "1.14", "v(clk_n)": "1.14", "v(clock_board_p)": "0", "v(clock_board_n)": "0"}
    assert line in lane.bench_clock(1.71)


def test_bench_clock_sets_no_breakpoints():
    grounded = (["clock_source_p", "0"], ["clock_source_n", "0"])
    sources = [line for line in lane.bench_clock(1.8).splitlines() if line.split()[1:3] in grounded]
    assert [line.split()[0] for line in sources] == ["bclock_p", "bclock_n"]
    assert not any(word in line.lower() for line in sources for word in ("pwl", "pulse"))
