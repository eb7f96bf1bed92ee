import math

import numpy as np
import pytest

from romux import blocks, model, prbs, receiver

UI = model.UI
UNITS = 80
FULL_V = 0.9

# a matched 1 mm lossless pair of 100 ohm, so that the far end sees the pad levels
THROUGH = """[ladder]
cell_mm = 4.0
loss_every_cells = 3

[[section]]
name = "through"
length_mm = 1.0
inductance_self_nh_per_m = 350.0
inductance_mutual_nh_per_m = 0.0
capacitance_ground_pf_per_m = 140.0
capacitance_coupling_pf_per_m = 0.0
resistance_dc_ohm_per_m = 0.0
skin_ohm_per_m_at_1ghz = 0.0
loss_tangent = 0.0
"""


def ramp(name, start=100e-12, rise=50e-12):
    time = np.arange(0.0, blocks.EDGE_WINDOW_UI * UI + 0.5e-12, 1e-12)
    return blocks.Edge(name, time, np.clip((time - start) / rise, 0.0, 1.0))


def ramps(late_fall=0.0):
    return {f"{tap}_{way}": ramp(f"{tap}_{way}", start=100e-12 + (late_fall if way == "fall" else 0.0))
            for tap in model.TAPS for way in ("rise", "fall")}


def ideal_levels(top_step_db=None):
    """Pad levels of an ideal SST driver: every unit at FULL_V on a transition, 2k units against on a repeat."""
    code = np.arange(blocks.DEEMPHASIS_CODES)
    transition = np.full(code.size, FULL_V)
    repeated = FULL_V * (1 - 2 * code / UNITS)
    if top_step_db is not None:
        repeated[-1] = repeated[-2] / 10 ** (top_step_db / 20)
    return transition, repeated


def measurement(edges=None, top_step_db=None, pad_f=1e-15):
    transition, repeated = ideal_levels(top_step_db)
    edges = edges or ramps()
    return blocks.DriverMeasurement("test", 1.8, 32, 32, transition, repeated, 50.0, 50.0, pad_f, edges)


@pytest.fixture(scope="module")
def through(tmp_path_factory):
    path = tmp_path_factory.mktemp("through") / "through.toml"
    path.write_text(THROUGH)
    return model.Link(measurement(), table=path)


# taps and de-emphasis

def test_tap_weights_give_the_deemphasis():
    link = model.Link(measurement())
    code = np.arange(blocks.DEEMPHASIS_CODES)
    expected = -20 * np.log10(1 - 2 * code / UNITS)
    assert model.deemphasis_db(link.measurement.transition_v, link.measurement.repeated_v) == \
        pytest.approx(expected, abs=1e-9)

    # open-circuit taps: 100 ohm of source into 100 ohm halves the level
    main, post = link.weights["main"], link.weights["post"]
    assert main + post == pytest.approx(2 * FULL_V * (1 - 2 * code / UNITS))
    assert main - post == pytest.approx(np.full(code.size, 2 * FULL_V))
    assert np.all(post <= 0)


def test_through_channel_gives_the_deemphasis(through):
    code = 24
    bits = np.array([0] * 40 + [1] * 40 + [0] * 40)
    offset = through.cursor() + model.PHASES // 2
    values = through.samples(bits, code, offset)
    _, repeated = ideal_levels()
    assert values[40] == pytest.approx(FULL_V, rel=0.01)
    assert values[79] == pytest.approx(repeated[code], rel=0.01)
    assert values[80] == pytest.approx(-FULL_V, rel=0.01)
    assert 20 * math.log10(values[40] / values[79]) == pytest.approx(-20 * math.log10(1 - 2 * code / UNITS),
                                                                     abs=0.1)


def test_equal_edges_leave_no_difference_response(through):
    for tap in model.TAPS:
        assert np.abs(through.responses[tap][1][0]).max() < 1e-9


def test_late_falling_edge_moves_only_falling_crossings(tmp_path):
    path = tmp_path / "through.toml"
    path.write_text(THROUGH)
    late = 30e-12
    time, vdiff = model.Link(measurement(edges=ramps(late_fall=late)), table=path).far_end(prbs.prbs7(127), 0)
    time_equal, equal = model.Link(measurement(), table=path).far_end(prbs.prbs7(127), 0)

    def crossings(values):
        index = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
        index = index[(time[index] > 2 * UI) & (time[index] < 120 * UI)]
        at = time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
        return at, values[index + 1] > values[index]

    at, rising = crossings(vdiff)
    reference, reference_rising = crossings(equal)
    assert np.array_equal(rising, reference_rising)
    assert at[rising] - reference[rising] == pytest.approx(np.zeros(rising.sum()), abs=1.5e-12)
    assert at[~rising] - reference[~rising] == pytest.approx(np.full((~rising).sum(), late), abs=1.5e-12)


def test_register_stops_at_30_only_above_one_db():
    assert model.highest_code(*ideal_levels(top_step_db=1.01)) == 30
    assert model.highest_code(*ideal_levels(top_step_db=0.99)) == 31
    with pytest.raises(model.ModelError, match="0 to 30"):
        model.Link(measurement(top_step_db=1.2)).check_codes([31], 1)


# known eye

def test_through_channel_gives_the_known_eye(through):
    bits = prbs.prbs7(model.PREAMBLE_BITS + 127)
    _, repeated = ideal_levels()
    for code in (0, 20):
        offset = through.cursor() + model.PHASES // 2
        result = through.run(bits, code=code, offset=offset, first=model.PREAMBLE_BITS)
        assert result.eye_height_mv == pytest.approx(2000 * repeated[code], rel=0.01)
        assert result.errors == 0
        assert result.bits == 127


def test_through_channel_picks_no_deemphasis(through):
    bits = prbs.prbs7(200)
    code, offset = through.pick(bits, first=64)
    assert code == 0
    assert through.run(bits, code, offset, first=64).eye_height_mv == pytest.approx(2000 * FULL_V, rel=0.01)


def test_backplane_needs_deemphasis():
    link = model.Link(measurement(pad_f=200e-15))
    code, _ = link.pick(prbs.prbs7(64 + 127), first=64)
    assert 20 <= code <= 31


def test_driver_is_quiet_until_enabled(through):
    time, vdiff = through.far_end(prbs.prbs7(60), 10, enable=20)
    assert np.abs(vdiff[time < 20 * UI]).max() < 1e-3
    centres = np.interp((np.arange(20, 59) + 0.6) * UI, time, vdiff)
    assert np.abs(centres).min() > 0.5


def test_lane_eye_uses_the_lane_bits(through):
    bits = prbs.prbs7(250)
    first = 90
    lane_result = receiver.EyeResult(latency_ui=40, phase_ui=0.5, latency_s=40.5 * UI,
                                     first_sample_s=(40.5 + first) * UI, errors=0, bits_compared=127,
                                     eye_height_mv=800.0, eye_width_ui=0.8, lowest_one_mv=400.0,
                                     highest_zero_mv=-400.0)
    result = through.lane_eye(bits, 10, lane_result)
    _, repeated = ideal_levels()
    assert result.bits_compared == 127
    assert result.first_sample_s - result.latency_s == pytest.approx(first * UI)
    assert result.eye_height_mv == pytest.approx(2000 * repeated[10], rel=0.01)


def test_model_error_is_relative_to_the_transistors():
    assert model.model_error_pct(300.0, 250.0) == pytest.approx(20.0)
    assert model.model_error_pct(250.0, 300.0) == pytest.approx(100 / 6)
    with pytest.raises(model.ModelError):
        model.model_error_pct(300.0, -5.0)


# error rate

def test_known_q_function_rate():
    assert model.log10_error_rate([14e-3], [2e-3]) == pytest.approx(math.log10(1.279812543885835e-12), abs=1e-6)
    mean = (1.3498980316301e-3 + 0.0) / 2
    assert model.log10_error_rate([6e-3, 1.0], [2e-3, 2e-3]) == pytest.approx(math.log10(mean), abs=1e-6)
    assert model.log10_error_rate([-6e-3], [2e-3]) == pytest.approx(math.log10(1 - 1.3498980316301e-3), abs=1e-6)


def test_spread_adds_jitter_on_the_slope():
    assert model.bit_spread(np.array([0.0]))[0] == pytest.approx(2e-3)
    assert model.bit_spread(np.array([-0.5e-3 / 1e-12]))[0] == pytest.approx(math.sqrt(2) * 2e-3)


def test_rate_refuses_bad_spreads():
    with pytest.raises(model.ModelError):
        model.log10_error_rate([1e-2], [0.0])
    with pytest.raises(model.ModelError):
        model.log10_error_rate([float("nan")], [2e-3])


# picks in both orders

def test_best_code_in_either_order():
    offsets = [10, 11, 12]
    assert model.best([[1.0, 2.0, 1.5], [0.5, 0.7, 0.6]], offsets) == (0, 11)
    assert model.best([[0.5, 0.7, 0.6], [1.0, 2.0, 1.5]], offsets) == (1, 11)
    assert model.best([[0.5, 0.7, 3.0], [1.0, 2.0, 1.5]], offsets) == (0, 12)
    assert model.best([[2.0, 0.7, 0.6], [1.0, 2.0, 1.5]], offsets) == (0, 10)


def test_worst_bit_in_either_order():
    assert model.worst_bit([0.3, 0.1, 0.2]) == 1
    assert model.worst_bit([0.1, 0.2, 0.3]) == 0
    assert model.worst_bit([0.3, 0.2, 0.1]) == 2


# far-end checker

def test_checker_passes_clean_data_with_changing_codes(through, monkeypatch):
    monkeypatch.setattr(model, "MODEL_BITS", 2000)
    bits = prbs.prbs31(640)
    codes = np.repeat([0, 31, 5, 20, 12, 26, 9, 30, 1, 17], 64)
    assert through.far_end_errors(bits, codes) == 0


def test_checker_counts_known_errors(tmp_path, monkeypatch):
    path = tmp_path / "through.toml"
    path.write_text(THROUGH)
    link = model.Link(measurement(), table=path)
    offset = link.cursor() + model.PHASES // 2

    # a post-cursor half again the cursor flips every repeated bit and no transition
    cursor = link.responses["main"][0][0][offset]
    pulse = np.zeros(model.PHASES * model.PERIOD_UI)
    pulse[offset - model.PHASES // 2:offset + model.PHASES // 2] = cursor
    pulse[offset + model.PHASES // 2:offset + 3 * model.PHASES // 2] = -1.5 * cursor
    zero = np.zeros_like(pulse)
    for tap in link.responses:
        link.responses[tap] = ((pulse, zero), (zero, zero))
    monkeypatch.setattr(link, "sampling", lambda: (0, offset))

    bits = prbs.prbs7(127)
    repeats = int(np.count_nonzero(bits[1:] == bits[:-1]))
    assert link.far_end_errors(bits, np.zeros(127, dtype=int)) == repeats
    enabled = np.arange(127) >= 100
    expected = int(np.count_nonzero((bits[101:] == bits[100:-1])))
    assert link.far_end_errors(bits, np.zeros(127, dtype=int), enabled) == expected


def test_checker_refuses_bad_codes(through):
    bits = prbs.prbs7(32)
    with pytest.raises(model.ModelError, match="codes"):
        through.far_end_errors(bits, np.full(32, 32))
    with pytest.raises(model.ModelError, match="codes"):
        through.far_end_errors(bits, np.full(31, 3))
    with pytest.raises(model.ModelError, match="0 and 1"):
        through.far_end_errors(bits * 2, np.full(32, 3))


# bench command

def test_failed_block_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    def broken(corner, folder, up_code, down_code):
        raise blocks.BlockError("driver log: no levels for code 7")

    monkeypatch.setattr(blocks, "measure_driver", broken)
    # mid codes, so that no replica sweep runs
    monkeypatch.setattr(model, "bench_codes", lambda corner, folder: (32, 32))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["--corner", "tt", "--bits", "1000", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "no levels for code 7" in captured.err


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "measure_driver",
                        lambda corner, folder, up_code, down_code: measurement(pad_f=200e-15))
    # mid codes, so that no replica sweep runs
    monkeypatch.setattr(model, "bench_codes", lambda corner, folder: (32, 32))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["--corner", "tt", "--bits", "3000", "--folder", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bits"]) == 3000
    assert float(figures["noise_mv_rms"]) == 2.0
    assert float(figures["rj_ps_rms"]) == 4.0
    assert 100 < float(figures["eye_height_mv"]) < 900
    assert float(figures["log10_ber"]) < -12
    assert 20 <= int(figures["deemphasis_code"]) <= 31
    assert 0.3 < float(figures["bathtub_opening_ui"]) < 1.0
    scan = np.loadtxt(tmp_path / "bathtub.csv", delimiter=",", skiprows=1)
    assert scan[:, 0].min() == -0.5 and scan[:, 0].max() == 0.5
    assert scan[:, 1].min() < -12 < scan[0, 1]
    assert (tmp_path / "bathtub.png").stat().st_size > 0


def test_opening_of_a_known_scan():
    offsets = np.arange(-4, 5) * 0.125
    logs = np.array([-1, -5, -13, -20, -30, -25, -12, -11, -2], dtype=float)
    assert model.opening(offsets, logs) == pytest.approx(5 * 0.125)
    assert model.opening(offsets, logs[::-1]) == pytest.approx(5 * 0.125)
    assert model.opening(offsets, logs, target=-26) == pytest.approx(0.125)
    assert model.opening(offsets, np.full(9, -3.0)) == 0.0


def test_opening_keeps_to_the_run_around_the_lowest_rate():
    offsets = np.arange(7, dtype=float)
    logs = np.array([-20, -3, -14, -15, -30, -2, -40], dtype=float)
    # -40 at the end is the lowest, so only that offset counts
    assert model.opening(offsets, logs) == 1.0
    assert model.opening(offsets[:6], logs[:6]) == 3.0


def test_opening_refuses_a_garbled_scan():
    with pytest.raises(model.ModelError):
        model.opening([0.0, 0.1, 0.3], [-20.0, -30.0, -20.0])
    with pytest.raises(model.ModelError):
        model.opening([0.0, 0.1, 0.2], [-20.0, float("nan"), -20.0])
    with pytest.raises(model.ModelError):
        model.opening([0.0], [-20.0])


# streams

def test_prbs31_follows_its_recurrence():
    bits = prbs.prbs31(400)
    assert np.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])
    state, reference = 0x7FFFFFFF, []
    for _ in range(100):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & 0x7FFFFFFF
        reference.append(bit)
    assert np.array_equal(bits[:100], reference)
    assert 0.45 < prbs.prbs31(100000).mean() < 0.55


def test_bench_codes_run_the_replicas_at_the_corner_temperature_alone(tmp_path, monkeypatch):
    from romux import zcal

    runs = []
    lines = []
    for code in range(64):
        r_up = 325.0 - 150.0 * code / 63
        i_up = 0.9 / r_up
        lines.append(f"replica 27 {code} {i_up:.9g} {i_up - 0.9 / (r_up * 1.02):.9g} 0.9")

    def fake_points(folder, name, deck, corner, vdd, points, tag):
        runs.append((tag, sorted({point[0] for point in points}), len(points)))
        return "\n".join(lines), 1.0

    monkeypatch.setattr(zcal, "run_points", fake_points)
    up, down = model.bench_codes("tt", tmp_path)
    assert runs == [("replica", [27.0], 64)]
    # 250 ohm falls between codes 31 (251.2 ohm) and 32 (248.8 ohm); the pull-down is 2% weaker
    assert up == 31
    assert down == 33
