import math

import numpy as np
import pytest

from romux import prbs, receiver

UI = 1 / 2.48832e9
PREAMBLE = 64
COMPARED = 127
DELAY_UI = 37.3
START = 2e-9
SENT = prbs.prbs7(PREAMBLE + COMPARED)


def time_axis(bits, delay_ui, points_per_ui=50):
    stop = START + (delay_ui + len(bits) + 3) * UI
    return np.arange(0, stop, UI / points_per_ui)


def edge_waveform(levels, delay_ui=DELAY_UI, rise_ui=0.25, fall_ui=0.25, slow=None):
    """Raised-cosine edges from each bit's level to the next, starting at the bit boundary.

    slow maps a bit index to the length of the edge into that bit.
    """
    time = time_axis(levels, delay_ui)
    position = (time - START) / UI - delay_ui
    bit = np.floor(position).astype(int)
    into = position - bit
    padded = np.concatenate(([0.0], levels, [levels[-1]] * 4))
    before = np.where(bit < 0, 0.0, padded[np.clip(bit, 0, len(levels) + 3)])
    after = np.where(bit < 0, 0.0, padded[np.clip(bit + 1, 0, len(levels) + 3)])
    duration = np.where(after > before, rise_ui, fall_ui)
    for k, length in (slow or {}).items():
        duration[bit == k] = length
    fraction = np.where(into < duration, (1 - np.cos(np.pi * into / duration)) / 2, 1.0)
    return time, before + (after - before) * fraction


def first_order_waveform(levels, tau_ui, delay_ui=DELAY_UI):
    time = time_axis(levels, delay_ui)
    vdiff = np.zeros_like(time)
    previous = 0.0
    for k, level in enumerate(levels):
        since = np.maximum(time - START - (delay_ui + k) * UI, 0)
        vdiff += (level - previous) * (1 - np.exp(-since / (tau_ui * UI)))
        previous = level
    return time, vdiff


def nrz(bits, amplitude=0.25):
    return np.where(np.asarray(bits) == 1, amplitude, -amplitude)


def run(time, vdiff, **options):
    return receiver.analyse(time, vdiff, SENT, UI, start_time=START, preamble=PREAMBLE, compare=COMPARED,
                            **options)


# prbs

def test_prbs7_start_and_period():
    bits = prbs.prbs7(2 * 127)
    assert bits[:16].tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


def test_prbs7_longest_runs():
    text = "".join(map(str, prbs.prbs7(127 + 7)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_words_put_first_bit_in_data15():
    bits = np.zeros(32, dtype=int)
    bits[0] = 1
    bits[31] = 1
    words = prbs.pack_words(bits)
    assert words.shape == (2, 16)
    assert prbs.word_values(words).tolist() == [0x8000, 0x0001]
    assert np.array_equal(prbs.value_words([0x8000, 0x0001]), words)
    assert np.array_equal(prbs.unpack_words(words), bits)


def test_words_round_trip():
    bits = prbs.prbs7(16 * 127)
    assert np.array_equal(prbs.unpack_words(prbs.value_words(prbs.word_values(prbs.pack_words(bits)))), bits)


@pytest.mark.parametrize("bits", [[1, 0, 1], [2] * 16])
def test_words_reject_bad_streams(bits):
    with pytest.raises(ValueError):
        prbs.pack_words(bits)


# clean eye

def test_clean_eye():
    time, vdiff = edge_waveform(nrz(SENT))
    result = run(time, vdiff)

    # plateau from 0.25 UI after the boundary to the next one, centred 0.625 UI in
    assert result.latency_ui == 37
    assert result.phase_ui == pytest.approx(0.925, abs=2 / 64)
    assert result.latency_s == pytest.approx((DELAY_UI + 0.625) * UI, abs=2 / 64 * UI)
    assert result.first_sample_s == pytest.approx(START + (DELAY_UI + 0.625 + PREAMBLE) * UI, abs=2 / 64 * UI)
    assert result.errors == 0
    assert result.bits_compared == COMPARED
    assert result.eye_height_mv == pytest.approx(500, abs=0.5)
    assert result.eye_width_ui == pytest.approx(1.0, abs=2 / 64)


def test_latency_tracks_delay():
    for delay in (12.0, 37.8, 61.45):
        time, vdiff = edge_waveform(nrz(SENT), delay_ui=delay)
        result = run(time, vdiff, latencies=(0, 100))
        assert result.latency_s / UI == pytest.approx(delay + 0.625, abs=2 / 64)
        assert result.errors == 0


def test_first_order_eye_height():
    # an isolated one reaches A (1 - 2 exp(-t / tau)), so the eye is widest at the end of the bit
    tau = 0.2
    time, vdiff = first_order_waveform(nrz(SENT), tau)
    result = run(time, vdiff)
    expected = 500 * (1 - 2 * math.exp(-1 / tau))
    assert result.errors == 0
    assert expected - 1.5 < result.eye_height_mv <= expected + 0.1
    assert result.latency_s / UI == pytest.approx(DELAY_UI + 1, abs=2 / 64)

    # zero crossing tau ln 2 after every boundary
    assert result.eye_width_ui == pytest.approx(1.0, abs=2 / 64)


def test_amplitude_scales_eye():
    time, vdiff = edge_waveform(nrz(SENT, amplitude=0.125))
    assert run(time, vdiff).eye_height_mv == pytest.approx(250, abs=0.5)


# polarity and range

def test_inverted_polarity_gives_errors():
    time, vdiff = edge_waveform(nrz(SENT))
    result = run(time, -vdiff)
    assert result.errors > 30
    assert result.eye_height_mv < 0
    assert result.eye_width_ui == 0


def test_latency_outside_search_gives_errors():
    time, vdiff = edge_waveform(nrz(SENT))
    result = run(time, vdiff, latencies=(0, 30))
    assert result.errors > 30


def test_errors_counted_in_compared_bits_only():
    levels = nrz(SENT)
    for k in (20, PREAMBLE + 10, PREAMBLE + 100):
        levels[k] = -levels[k]
    time, vdiff = edge_waveform(levels)
    result = run(time, vdiff)
    assert result.errors == 2
    assert result.latency_ui == 37


def test_waveform_too_short():
    time, vdiff = edge_waveform(nrz(SENT))
    keep = time < START + (DELAY_UI + PREAMBLE + 50) * UI
    with pytest.raises(receiver.ReceiverError):
        run(time[keep], vdiff[keep], latencies=(20, 60))
    assert run(time[keep], vdiff[keep]).errors > 30


def test_too_few_sent_bits():
    time, vdiff = edge_waveform(nrz(SENT))
    with pytest.raises(receiver.ReceiverError):
        receiver.analyse(time, vdiff, SENT[:150], UI, START, PREAMBLE, COMPARED)


# worst cases

def history_levels(one_after_zero, zero_after_one):
    """Levels where a bit that follows a change of value is weaker than a repeated one."""
    levels = nrz(SENT)
    previous = np.concatenate(([0], SENT[:-1]))
    levels[(SENT == 1) & (previous == 0)] = one_after_zero
    levels[(SENT == 0) & (previous == 1)] = zero_after_one
    return levels


@pytest.mark.parametrize("one_after_zero, zero_after_one", [(0.08, -0.18), (0.18, -0.08)])
def test_eye_height_takes_weakest_one_and_zero(one_after_zero, zero_after_one):
    time, vdiff = edge_waveform(history_levels(one_after_zero, zero_after_one))
    result = run(time, vdiff)
    assert result.errors == 0
    assert result.lowest_one_mv == pytest.approx(one_after_zero * 1e3, abs=0.5)
    assert result.highest_zero_mv == pytest.approx(zero_after_one * 1e3, abs=0.5)
    assert result.eye_height_mv == pytest.approx(260, abs=0.5)


@pytest.mark.parametrize("rise_ui, fall_ui", [(0.2, 0.6), (0.6, 0.2)])
def test_eye_width_takes_smallest_opening(rise_ui, fall_ui):
    # rising and falling edges cross zero at half their length, so the common opening is 1 - 0.4 / 2 UI
    time, vdiff = edge_waveform(nrz(SENT), rise_ui=rise_ui, fall_ui=fall_ui)
    result = run(time, vdiff)
    assert result.errors == 0
    assert result.eye_width_ui == pytest.approx(0.8, abs=2 / 64)
    assert result.eye_height_mv == pytest.approx(500, abs=0.5)
    assert result.latency_s / UI == pytest.approx(DELAY_UI + 0.8, abs=2 / 64)


@pytest.mark.parametrize("value", [1, 0])
def test_eye_width_set_by_one_slow_edge(value):
    # one edge of 0.8 UI into a compared bit crosses zero 0.4 UI late, against 0.1 UI for the others
    previous = SENT[PREAMBLE + 39:-1]
    k = PREAMBLE + 40 + np.flatnonzero((SENT[PREAMBLE + 40:] == value) & (previous != value))[0]
    time, vdiff = edge_waveform(nrz(SENT), rise_ui=0.2, fall_ui=0.2, slow={k: 0.8})
    result = run(time, vdiff)
    assert result.errors == 0
    assert result.eye_width_ui == pytest.approx(0.7, abs=2 / 64)


# energy

BIT_RATE = 2.48832e9


def test_energy_of_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    clock = np.where((time > 15e-9) & (time < 85e-9), -10e-3, -50e-3)
    driver = np.where((time > 15e-9) & (time < 85e-9), -15e-3, +30e-3)
    energy = receiver.energy_pj_per_bit(time, [clock, driver], 1.8, 20e-9, 80e-9, BIT_RATE)
    assert energy == pytest.approx(1.8 * 25e-3 / BIT_RATE * 1e12, rel=1e-9)


def test_energy_window_between_time_points():
    # a ramp integrates exactly, so only the window edges can move the result
    time = np.linspace(0, 100e-9, 101)
    current = -1e-3 * time / 1e-9
    energy = receiver.energy_pj_per_bit(time, [current], 1.8, 20.25e-9, 79.6e-9, BIT_RATE)
    mean = 1e-3 * (20.25 + 79.6) / 2
    assert energy == pytest.approx(1.8 * mean / BIT_RATE * 1e12, rel=1e-9)


def test_energy_outside_waveform():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(receiver.ReceiverError):
        receiver.energy_pj_per_bit(time, [np.zeros_like(time)], 1.8, 50e-9, 120e-9, BIT_RATE)


# plot

def test_plot_eye(tmp_path):
    time, vdiff = edge_waveform(nrz(SENT))
    result = run(time, vdiff)
    path = tmp_path / "eye.png"
    receiver.plot_eye(result, time, vdiff, UI, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# damaged records

def test_far_end_stuck_at_the_threshold_for_one_ui():
    # every phase samples exactly one compared bit inside the stuck UI, so one error remains
    time, vdiff = edge_waveform(nrz(SENT))
    stuck_start = START + (DELAY_UI + PREAMBLE + 40) * UI
    vdiff[(time >= stuck_start) & (time < stuck_start + UI)] = 0.0
    result = run(time, vdiff)
    assert result.errors == 1


@pytest.mark.parametrize("amplitude, errors", [(0.0009, COMPARED), (0.0011, 0)])
def test_samples_within_a_millivolt_of_the_threshold_are_errors(amplitude, errors):
    time, vdiff = edge_waveform(nrz(SENT, amplitude=amplitude))
    assert run(time, vdiff).errors == errors


@pytest.mark.parametrize("damage", ["nan_value", "inf_time", "time_backwards", "time_repeated", "one_point"])
def test_analysis_checks_arrays_given_directly(damage):
    time, vdiff = edge_waveform(nrz(SENT))
    if damage == "nan_value":
        vdiff[len(vdiff) // 2] = np.nan
    elif damage == "inf_time":
        time[-1] = np.inf
    elif damage == "time_backwards":
        time[100], time[101] = time[101], time[100]
    elif damage == "time_repeated":
        time[101] = time[100]
    else:
        time, vdiff = time[:1], vdiff[:1]
    with pytest.raises(receiver.ReceiverError):
        run(time, vdiff)


def test_energy_checks_arrays_given_directly():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -1e-3)
    current[5] = np.nan
    with pytest.raises(receiver.ReceiverError):
        receiver.energy_pj_per_bit(time, [current], 1.8, 0, 1e-9, 1e9)
    with pytest.raises(receiver.ReceiverError):
        receiver.energy_pj_per_bit(time[::-1], [np.full(11, -1e-3)], 1.8, 0, 1e-9, 1e9)


@pytest.mark.parametrize("spare_ui, fails", [(1.3, True), (2.0, False)])
def test_record_ending_at_the_compared_bits_fails(spare_ui, fails):
    # the correlation peak lies 0.6 UI into the bits, and every delay within one UI of it must be
    # covered, so the record must reach 1.6 UI past the start of the last compared bit
    time, vdiff = edge_waveform(nrz(SENT))
    keep = time <= START + (DELAY_UI + PREAMBLE + COMPARED - 1 + spare_ui) * UI
    if fails:
        with pytest.raises(receiver.ReceiverError, match="ends within one UI"):
            run(time[keep], vdiff[keep])
    else:
        assert run(time[keep], vdiff[keep]).errors == 0
