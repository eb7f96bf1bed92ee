import math
import subprocess

import numpy as np
import pytest

from romux import blocks, lane, model

ngspice = pytest.mark.usefixtures("ngspice_installed")
VDD = 1.8
CODES = np.arange(blocks.DEEMPHASIS_CODES)
TRANSITION = np.full(CODES.size, 0.9)
REPEATED = 0.9 * (1 - 2 * CODES / 80)
OMEGA = 2 * math.pi * blocks.PROBE_HZ


def probe_impedance(pad_f, source_ohm=100.0):
    """Differential impedance at the pads: driver (source_ohm, pad_f a side) against the termination."""
    admittance = (1 / source_ohm + 1j * OMEGA * pad_f / 2 + 1 / blocks.TERMINATION_OHM
                  + 1j * OMEGA * blocks.TERMINATION_PAD_F / 2)
    return 1 / admittance


def log_text(skip=None, replace=None):
    impedance = probe_impedance(400e-15)
    lines = [f"romux_state {code} {post} {level:.6g} {level:.6g}" for code, post in blocks.level_states()
             for level in [REPEATED[code] if post else TRANSITION[code]] if code != skip]
    lines += [f"romux_probe_real {impedance.real:.6g}", f"romux_probe_imag {impedance.imag:.6g}",
              "romux_pad_v_up 1.35", "romux_pad_v_down 0.45", "romux_current_up 0.009", "romux_current_down 0.009"]
    text = "\n".join(["Circuit: romux driver levels", *lines, "Note: done"]) + "\n"
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    return text


# driver log

def test_log_gives_levels_impedances_and_pad():
    transition, repeated, values = blocks.parse_driver_log(log_text(), VDD)
    assert transition == pytest.approx(TRANSITION, abs=1e-6)
    assert repeated == pytest.approx(REPEATED, abs=1e-6)
    assert blocks.impedances(values, VDD) == pytest.approx((50.0, 50.0))
    assert blocks.pad_capacitance(values) == pytest.approx(400e-15, rel=1e-4)


def test_unequal_impedances_keep_their_sides():
    text = log_text(replace={"romux_current_up 0.009": "romux_current_up 0.01",
                             "romux_current_down 0.009": "romux_current_down 0.0075"})
    _, _, values = blocks.parse_driver_log(text, VDD)
    assert blocks.impedances(values, VDD) == pytest.approx((45.0, 60.0))


def test_missing_code_is_named():
    with pytest.raises(blocks.BlockError, match="no level for code 7 "):
        blocks.parse_driver_log(log_text(skip=7), VDD)


def test_garbled_level_is_named():
    text = log_text(replace={"romux_state 12 1 0.63 ": "romux_state 12 1 0.63x "})
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.parse_driver_log(text, VDD)


def test_unsettled_level_fails():
    text = log_text(replace={"romux_state 12 1 0.63 0.63": "romux_state 12 1 0.63 0.632"})
    with pytest.raises(blocks.BlockError, match="still moves by 2.00 mV"):
        blocks.parse_driver_log(text, VDD)


def test_unparsed_line_fails():
    text = log_text(replace={"romux_current_up 0.009": "romux_current_up = 0.009"})
    with pytest.raises(blocks.BlockError, match="unparsed line"):
        blocks.parse_driver_log(text, VDD)


def test_missing_probe_is_named():
    text = log_text(replace={"romux_pad_v_down 0.45\n": ""})
    with pytest.raises(blocks.BlockError, match="pad_v_down"):
        blocks.parse_driver_log(text, VDD)


def test_levels_out_of_range_fail():
    with pytest.raises(blocks.BlockError, match="outside 0 to 1.8 V"):
        blocks.parse_driver_log(log_text(replace={"romux_state 3 1 0.8325 0.8325": "romux_state 3 1 1.9 1.9"}), VDD)
    with pytest.raises(blocks.BlockError, match="moves with the code"):
        blocks.parse_driver_log(log_text(replace={"romux_state 31 0 0.9 0.9": "romux_state 31 0 0.8 0.8"}), VDD)
    with pytest.raises(blocks.BlockError, match="repeats above"):
        blocks.parse_driver_log(log_text(replace={"romux_state 0 1 0.9 0.9": "romux_state 0 1 0.91 0.91"}), VDD)
    with pytest.raises(blocks.BlockError, match="does not fall"):
        blocks.parse_driver_log(log_text(replace={"romux_state 5 1 0.7875 0.7875": "romux_state 5 1 0.81 0.81"}), VDD)


def test_impedance_and_pad_out_of_range_fail():
    _, _, values = blocks.parse_driver_log(log_text(), VDD)
    with pytest.raises(blocks.BlockError, match="pull-down impedance"):
        blocks.impedances(dict(values, current_down=-0.009), VDD)
    with pytest.raises(blocks.BlockError, match="pull-up impedance"):
        blocks.impedances(dict(values, current_up=1e-6), VDD)
    wrong = probe_impedance(-50e-15)
    with pytest.raises(blocks.BlockError, match="pad capacitance"):
        blocks.pad_capacitance(dict(values, probe_real=wrong.real, probe_imag=wrong.imag))


# edges

def edge_file(path, settle=1.0, start_error=0.0):
    """Differential steps of the edge run between the pad levels at code 31, each a 50 ps ramp 400 ps after
    its clock edge."""
    events, stop = blocks.edge_events()
    time = np.linspace(0.0, stop, int(round(stop / 2e-12)) + 1)
    vdiff = np.full(time.size, -REPEATED[31] + start_error)
    targets = {"main_rise": TRANSITION[31], "post_fall": REPEATED[31], "main_fall": -TRANSITION[31],
               "post_rise": -REPEATED[31]}
    level = vdiff[0]
    for name, start, _, _ in events:
        target = targets[name]
        share = np.clip((time - start - 400e-12) / 50e-12, 0.0, 1.0)
        step = (target - level) * (settle if name == "main_fall" else 1.0)
        vdiff = np.where(time >= start, level + step * share, vdiff)
        level = level + step
    with open(path, "w") as handle:
        handle.write("time v(txp) v(txn)\n")
        for t, v in zip(time, vdiff):
            handle.write(f"{t:.9e} {0.9 + v / 2:.9e} {0.9 - v / 2:.9e}\n")
    return path


def test_edges_are_normalised_steps(tmp_path):
    edges = blocks.read_edges(edge_file(tmp_path / "edges.txt"), TRANSITION, REPEATED)
    assert set(edges) == {"main_rise", "main_fall", "post_rise", "post_fall"}
    for edge in edges.values():
        assert edge.step[0] == pytest.approx(0.0, abs=1e-6)
        assert edge.step[-1] == pytest.approx(1.0, abs=1e-6)
        assert edge.crossing(0.5) == pytest.approx(425e-12, abs=1e-12)
        assert edge.rise_s() == pytest.approx(40e-12, abs=1e-12)


def test_unsettled_edge_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="main_fall edge ends"):
        blocks.read_edges(edge_file(tmp_path / "edges.txt", settle=0.9), TRANSITION, REPEATED)


def test_edge_from_a_wrong_level_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="main_rise edge starts"):
        blocks.read_edges(edge_file(tmp_path / "edges.txt", start_error=0.05), TRANSITION, REPEATED)


def test_truncated_edge_run_fails(tmp_path):
    path = edge_file(tmp_path / "edges.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(Exception, match="truncated"):
        blocks.read_edges(path, TRANSITION, REPEATED)


# deck and codes

def test_decks_set_the_codes():
    for text in (blocks.levels_deck("tt", VDD, 45, 6), blocks.edges_deck("tt", VDD, 45, 6)):
        assert "vpu0 pu0 0 1.8\n" in text and "vpu1 pu1 0 0\n" in text and "vpu5 pu5 0 1.8\n" in text
        assert "vpd0 pd0 0 0\n" in text and "vpd1 pd1 0 1.8\n" in text and "vpd2 pd2 0 1.8\n" in text
        assert "rterm txp txn 100" in text
    levels = blocks.levels_deck("tt", VDD, 45, 6)
    assert levels.count("echo romux_state") == len(blocks.level_states()) == blocks.DEEMPHASIS_CODES + 2
    edges = blocks.edges_deck("tt", VDD, 45, 6)
    assert edges.count(" output_flop\n") == 3 and "vdem4 dem4 0 1.8\n" in edges


def test_codes_out_of_range_fail():
    for up, down in ((64, 32), (32, -1), (31.5, 32), (True, 32)):
        with pytest.raises(blocks.BlockError):
            blocks.check_codes(up, down)


def test_garbled_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    def fake_run(folder, name, text):
        (folder / f"{name}.log").write_text(log_text(replace={"romux_state 30 1 0.225 ": "romux_state 30 1 nan "}))
        edge_file(folder / "edges.txt")
        return 1.0

    monkeypatch.setattr(lane, "run_ngspice", fake_run)
    # mid codes, so that no replica sweep runs
    monkeypatch.setattr(model, "bench_codes", lambda corner, folder: (32, 32))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["--corner", "tt", "--bits", "1000", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not finite" in captured.err


# wake

def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    assert blocks.rising_crossing(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5e-9)
    with pytest.raises(blocks.BlockError, match="never rises"):
        blocks.rising_crossing(time, np.full(4, 0.2), 0.9)


def wake_file(path, enable, first_edge, period=16 * lane.UI, stop=30e-9):
    time = np.arange(0.0, stop + 1e-12, 5e-12)
    ck_en = np.clip((time - enable) / 100e-12 + 0.5, 0.0, 1.0) * VDD
    phase = (time - first_edge) % period
    clk_par = np.where((time >= first_edge - period / 2) & (phase < period / 2), VDD, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(clk_par) v(ck_en)\n")
        for row in zip(time, clk_par, ck_en):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_wake_latency_from_enable_to_clk_par(tmp_path):
    path = wake_file(tmp_path / "waves.txt", enable=2.1e-9, first_edge=5.3e-9)
    wake = blocks.read_wake(path, VDD, 30e-9, "test")
    assert wake.latency_s == pytest.approx(3.2e-9, abs=5e-12)


def test_wake_without_clk_par_fails(tmp_path):
    path = wake_file(tmp_path / "waves.txt", enable=2.1e-9, first_edge=40e-9)
    with pytest.raises(blocks.BlockError, match="never toggled"):
        blocks.read_wake(path, VDD, 30e-9)
    with pytest.raises(blocks.BlockError, match="truncated"):
        blocks.read_wake(path, VDD, 31e-9)


# ngspice's own echo of vectors, which the driver run relies on

@ngspice
def test_ngspice_echo_is_parsed(tmp_path):
    lines = ["echo format", "vtop top 0 1.8", "rtop top middle 1k", "rbottom middle 0 1k", ".control", "op"]
    for code, post in blocks.level_states():
        level = REPEATED[code] if post else TRANSITION[code]
        lines += [f"let settled = v(middle) * {level / 0.9:.9g}", f"let earlier = v(middle) * {level / 0.9:.9g}",
                  f"echo romux_state {code} {post} $&settled $&earlier"]
    impedance = probe_impedance(400e-15)
    for name, value in (("probe_real", impedance.real), ("probe_imag", impedance.imag), ("pad_v_up", 1.35),
                        ("pad_v_down", 0.45), ("current_up", 0.009), ("current_down", 0.009)):
        lines += [f"let {name} = {value:.9g}", f"echo romux_{name} $&{name}"]
    lines += [".endc", ".end"]
    (tmp_path / "format.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "format.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    transition, repeated, values = blocks.parse_driver_log(result.stdout, VDD)
    assert repeated == pytest.approx(REPEATED, abs=2e-6)
    assert transition == pytest.approx(TRANSITION, abs=2e-6)
    assert blocks.pad_capacitance(values) == pytest.approx(400e-15, rel=1e-3)


@pytest.mark.parametrize("repeated, fails", [("0.900001", False), ("0.9006", True)])
def test_code_zero_levels_agree_within_the_settling_tolerance(repeated, fails):
    # at code 0 the repeated and the transition state are the same level, printed from separate holds
    text = log_text(replace={"romux_state 0 1 0.9 0.9": f"romux_state 0 1 {repeated} {repeated}"})
    if fails:
        with pytest.raises(blocks.BlockError, match="repeats above"):
            blocks.parse_driver_log(text, VDD)
    else:
        transition, repeated, _ = blocks.parse_driver_log(text, VDD)
        assert repeated[0] == transition[0] == pytest.approx(0.9)
