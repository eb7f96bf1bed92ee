import numpy as np
import pytest

from romux import latch_timing as timing

VDD = 1.8
STEP = 1e-12


def ramp(time, start, edge, rising):
    """A linear edge from one rail to the other, starting at start and lasting edge."""
    share = np.clip((time - start) / edge, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def clock_waves(time, opened, closed, rise=200e-12, fall=100e-12):
    """clk_par high from opened to closed (50% crossings), with latch_clock 60 ps ahead and inverted."""
    clock = (ramp(time, opened - rise / 2, rise, True) * (time < closed - fall)
             + ramp(time, closed - fall / 2, fall, False) * (time >= closed - fall))
    latch_clock = VDD - np.interp(time + 60e-12, time, clock)
    return clock, latch_clock


def test_crossing_of_a_ramp():
    time = np.arange(0, 2e-9, 10e-12)
    wave = ramp(time, 0.5e-9, 200e-12, True)
    assert timing.crossings(time, wave, VDD / 2, True) == pytest.approx([0.6e-9], abs=1e-15)
    assert timing.crossings(time, wave, VDD / 2, False).size == 0
    falling = ramp(time, 1.0e-9, 100e-12, False)
    assert timing.crossings(time, falling, 0.2 * VDD, False) == pytest.approx([1.08e-9], abs=1e-15)


def test_clock_high_time_and_slews():
    time = np.arange(0, 6e-9, STEP)
    close = timing.NOMINAL_CLOSE + 0.3e-9
    clock, latch_clock = clock_waves(time, close - 3.1e-9, close)
    edges = timing.clock_edges(time, clock, latch_clock, VDD)
    assert edges.close == pytest.approx(close, abs=2e-12)
    assert edges.high == pytest.approx(3.1e-9, abs=2e-12)
    assert edges.rise_slew == pytest.approx(0.6 * 200e-12, abs=2e-12)
    assert edges.fall_slew == pytest.approx(0.6 * 100e-12, abs=2e-12)
    assert edges.close - edges.cell_close == pytest.approx(60e-12, abs=2e-12)


def test_clock_without_its_edge_fails():
    time = np.arange(0, 6e-9, STEP)
    with pytest.raises(timing.TimingError):
        timing.clock_edges(time, np.full(time.size, VDD), np.zeros(time.size), VDD)


def channel(name):
    return next(item for item in timing.CHANNELS if item.name == name)


def setup_waves(pin_time, output_time, close):
    time = np.arange(0, close + 2e-9, STEP)
    clock, latch_clock = clock_waves(time, close - 3.1e-9, close)
    latch = channel("latch_setup_rise")
    waves = {"time": time, f"v({latch.pin})": ramp(time, pin_time - 50e-12, 100e-12, True),
             f"v({latch.output})": ramp(time, output_time - 50e-12, 100e-12, False)}
    return latch, waves, timing.clock_edges(time, clock, latch_clock, VDD)


def test_setup_passes_within_the_pushout_and_fails_beyond_it():
    close = timing.NOMINAL_CLOSE + 0.3e-9
    latch, waves, clock = setup_waves(close - 1.5e-9, close - 1.4e-9, close)
    reference = timing.read_channel(latch, waves, clock, VDD, None)
    assert reference.passed
    assert reference.delay == pytest.approx(100e-12, abs=1e-12)
    stored = timing.Reference(reference.delay, waves["time"], waves[f"v({latch.output})"])

    latch, waves, clock = setup_waves(close - 0.2e-9, close - 0.2e-9 + 108e-12, close)
    assert timing.read_channel(latch, waves, clock, VDD, stored).passed
    latch, waves, clock = setup_waves(close - 0.2e-9, close - 0.2e-9 + 115e-12, close)
    assert not timing.read_channel(latch, waves, clock, VDD, stored).passed


def test_setup_fails_when_the_old_value_stays():
    close = timing.NOMINAL_CLOSE + 0.3e-9
    latch, waves, clock = setup_waves(close + 0.2e-9, close + 5e-9, close)
    assert not timing.read_channel(latch, waves, clock, VDD, None).passed


def test_hold_fails_on_a_glitch_and_on_a_change():
    close = timing.NOMINAL_CLOSE + 0.3e-9
    time = np.arange(0, close + 2e-9, STEP)
    clock, latch_clock = clock_waves(time, close - 3.1e-9, close)
    edges = timing.clock_edges(time, clock, latch_clock, VDD)
    hold = channel("latch_hold_rise")
    steady = np.full(time.size, VDD)
    reference = timing.Reference(float("nan"), time, steady)
    pin = ramp(time, close + 0.1e-9, 100e-12, True)

    glitch = steady - 0.3 * VDD * np.exp(-((time - close - 0.2e-9) / 30e-12) ** 2)
    small = steady - 0.05 * VDD * np.exp(-((time - close - 0.2e-9) / 30e-12) ** 2)
    changed = ramp(time, close + 0.1e-9, 100e-12, False)
    for output, passed in ((steady, True), (small, True), (glitch, False), (changed, False)):
        waves = {"time": time, f"v({hold.pin})": pin, f"v({hold.output})": output}
        assert timing.read_channel(hold, waves, edges, VDD, reference).passed is passed


def test_data_pin_with_two_edges_fails():
    close = timing.NOMINAL_CLOSE + 0.3e-9
    latch, waves, clock = setup_waves(close - 1.5e-9, close - 1.4e-9, close)
    time = waves["time"]
    waves[f"v({latch.pin})"] = ramp(time, close - 1.5e-9, 100e-12, True) * (time < close - 1.0e-9)
    with pytest.raises(timing.TimingError):
        timing.read_channel(latch, waves, clock, VDD, None)


def results_with(setups, holds, highs):
    """Per-corner results with the given worst setup, worst hold and clk_par high time, in ns."""
    results = {}
    for corner, setup, hold, high in zip(timing.CORNERS, setups, holds, highs):
        values = {}
        for item in timing.CHANNELS:
            base = setup if item.check == "setup" else hold
            values[item.name] = (base - (0.05 if item.rising else 0.0)) * 1e-9
        clock = timing.Clock(1e-9, high * 1e-9, 0.1e-9, 0.2e-9, 0.95e-9)
        results[corner] = (clock, values, {}, 0.0)
    return results


def fragment_values(text):
    values = {}
    for line in text.splitlines():
        if line.startswith("set "):
            _, name, value = line.split()
            values[name] = float(value)
    return values


@pytest.mark.parametrize("order", [(0.30, 0.35), (0.35, 0.30)])
def test_fragment_takes_the_worst_of_each_pair(order):
    setups = [order[0], order[1], 0.20, 0.18]
    holds = [-0.10, -0.09, -0.06, -0.05]
    highs = [3.16, 3.14, 3.18, 3.17]
    text = timing.fragment(results_with(setups, holds, highs), "0" * 64)
    assert text.splitlines()[0].startswith(f"# generated by {timing.COMMAND}")
    values = fragment_values(text)
    assert values["mux16to4_setup_ns(slow)"] == pytest.approx(0.35)
    assert values["mux16to4_setup_ns(fast)"] == pytest.approx(0.20)
    assert values["mux16to4_hold_ns(slow)"] == pytest.approx(-0.09)
    assert values["mux16to4_hold_ns(fast)"] == pytest.approx(-0.05)
    assert values["clk_par_high_min_ns(slow)"] == pytest.approx(3.14)
    assert values["clk_par_high_max_ns(slow)"] == pytest.approx(3.16)
    assert values["clk_par_slew_ns(fast)"] == pytest.approx(0.2)


def small_netlist(folder):
    """A level with two leaf cells, one of them used twice and one a kit cell."""
    (folder / "cells").mkdir(parents=True)
    level = folder / "mux16to4.spice"
    level.write_text(".subckt mux16to4 a b y vdd vss\n* storage\nx1 a n vdd vss mux_latch\n"
                     "x2 n y vdd vss mux_latch\nx3 b m vdd vss nor2\n"
                     "x4 m vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n.ends\n")
    (folder / "cells" / "mux_latch.spice").write_text(
        "** sch_path: /somewhere/cells/mux_latch.sch\n.subckt mux_latch d q vdd vss\n"
        "XM1 q d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1\n+ ad='0.29 * W' mult=1 m=1\n.ends\n")
    (folder / "cells" / "nor2.spice").write_text(".subckt nor2 a y vdd vss\nXM1 y a vss vss "
                                                 "sky130_fd_pr__nfet_01v8 L=0.15 W=0.84\n.ends\n")
    return level, folder / "cells"


def test_digest_covers_the_level_and_its_leaf_cells(tmp_path):
    level, cells = small_netlist(tmp_path)
    assert [path.name for path in timing.netlist_files(level, cells)] == ["mux16to4.spice", "mux_latch.spice",
                                                                          "nor2.spice"]


def test_digest_ignores_comments_and_spacing_but_not_a_size(tmp_path):
    level, cells = small_netlist(tmp_path)
    first = timing.netlist_digest(level, cells)
    latch = cells / "mux_latch.spice"
    latch.write_text(latch.read_text().replace("/somewhere", "/elsewhere").replace("L=0.15 W", "L=0.15   W"))
    assert timing.netlist_digest(level, cells) == first
    latch.write_text(latch.read_text().replace("W=0.42", "W=0.84"))
    assert timing.netlist_digest(level, cells) != first


def test_digest_of_a_missing_leaf_cell_fails(tmp_path):
    level, cells = small_netlist(tmp_path)
    (cells / "nor2.spice").unlink()
    with pytest.raises(timing.TimingError, match="nor2"):
        timing.netlist_digest(level, cells)


def test_recorded_digest_must_be_there_once(tmp_path):
    fragment = tmp_path / "fragment.sdc"
    fragment.write_text(f"# generated\n# netlist sha256 {'a' * 64}\nset x 1\n")
    assert timing.recorded_digest(fragment) == "a" * 64
    fragment.write_text("# generated\nset x 1\n")
    with pytest.raises(timing.TimingError):
        timing.recorded_digest(fragment)
    with pytest.raises(timing.TimingError):
        timing.recorded_digest(tmp_path / "none.sdc")
