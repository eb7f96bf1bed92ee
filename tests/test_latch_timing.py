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
    text = timing.fragment(results_with(setups, holds, highs))
    assert text.splitlines()[0].startswith(f"# generated by {timing.COMMAND}")
    values = fragment_values(text)
    assert values["mux16to4_setup_ns(slow)"] == pytest.approx(0.35)
    assert values["mux16to4_setup_ns(fast)"] == pytest.approx(0.20)
    assert values["mux16to4_hold_ns(slow)"] == pytest.approx(-0.09)
    assert values["mux16to4_hold_ns(fast)"] == pytest.approx(-0.05)
    assert values["clk_par_high_min_ns(slow)"] == pytest.approx(3.14)
    assert values["clk_par_high_max_ns(slow)"] == pytest.approx(3.16)
    assert values["clk_par_slew_ns(fast)"] == pytest.approx(0.2)
