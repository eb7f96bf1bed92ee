import numpy as np
import pytest

from dv import stream
from dv.bench import summarise
from dv.standins import end_step, pull_down_beyond
from romux import calibration, prbs
from romux.calibration import Comparator, ImpedanceCurves


def test_bits_go_most_significant_first():
    assert list(stream.bits_of([0x8001], 16)) == [1] + [0] * 14 + [1]
    assert list(stream.bits_of([0x80000000], 32)[:2]) == [1, 0]
    with pytest.raises(stream.StreamError):
        stream.bits_of([1 << 16], 16)


def test_halves_put_the_high_half_first():
    assert stream.halves_of([0x12345678, 0x9ABCDEF0]) == [0x1234, 0x5678, 0x9ABC, 0xDEF0]


def test_prbs7_at_any_offset_and_with_errors():
    period = prbs.prbs7(127)
    stream_bits = np.resize(np.roll(period, -50), 300)
    assert stream.prbs7_errors(stream_bits) == 0
    broken = stream_bits.copy()
    broken[[10, 200]] ^= 1
    assert stream.prbs7_errors(broken) == 2
    assert stream.prbs7_errors(1 - stream_bits) > 100
    with pytest.raises(stream.StreamError):
        stream.prbs7_errors([1, 0, 1])


def test_prbs31_known_start_and_recurrence():
    # from the all-ones state the first 28 outputs are 0 (1 xor 1) and then three 1s follow
    bits = prbs.prbs31(40)
    assert list(bits[:28]) == [0] * 28 and list(bits[28:31]) == [1, 1, 1]
    long = prbs.prbs31(500)
    assert stream.prbs31_errors(long) == 0
    long[300] ^= 1
    assert stream.prbs31_errors(long) == 3
    with pytest.raises(stream.StreamError):
        stream.prbs31_errors(long[:31])


def test_half_words_against_sent_words():
    sent = [0x11112222, 0x33334444, 0x55556666, 0x77778888]
    halves = stream.halves_of(sent[1:])
    assert stream.half_word_errors(halves, True, sent) == 0
    assert stream.half_word_errors([0x2222] + halves, False, sent) == 0
    # one word slipped, and the two halves of a word swapped
    assert stream.half_word_errors(stream.halves_of([sent[0], sent[2], sent[3]]), True, sent) == 4
    assert stream.half_word_errors([0x4444, 0x3333, 0x5555, 0x6666], True, sent) == 4
    # a stream that ran past the last word sent
    assert stream.half_word_errors(halves + [0x9999], True, sent) == 1
    assert stream.half_word_mismatches([0x1234, 0x5678], True, sent) == [True, True]
    with pytest.raises(stream.StreamError):
        stream.half_word_errors([0x3333], True, sent)
    with pytest.raises(stream.StreamError):
        stream.half_word_errors(halves, True, sent + sent[:1])


def test_mixed_bundles_in_both_orders():
    offered = [0x00820, 0x1A820, 0x1A7DF]
    assert stream.mixed_bundles(offered, [0x00820, 0x1A7DF]) == 0
    # a value never offered, and a whole bundle seen out of order
    assert stream.mixed_bundles(offered, [0x00820, 0x1A020, 0x1A7DF]) == 1
    assert stream.mixed_bundles(offered, [0x1A7DF, 0x1A820]) == 1
    with pytest.raises(stream.StreamError):
        stream.mixed_bundles([], [0x00820])


def curves(scale=1.0):
    code = np.arange(64)
    base = 325.0 - 150.0 * code / 63
    rows = [base * scale, base * scale]
    return ImpedanceCurves(corner="test", vdd=1.8, temperatures_c=(-40, 85), replica_up_ohm=rows,
                           replica_down_ohm=[row * 0.97 for row in rows], driver_up_ohm=[row / 5 for row in rows],
                           driver_down_ohm=[row * 0.97 / 5 for row in rows], reference_ratio=0.5)


def test_impedance_error_takes_the_worse_side():
    table = curves()
    up, down = table.driver_up(31, 0), table.driver_down(20, 0)
    expected = max(abs(up / 50 - 1), abs(down / 50 - 1))
    assert stream.impedance_error(table, 31, 20, 0) == pytest.approx(expected)
    assert stream.impedance_error(table, 20, 31, 0) == pytest.approx(
        max(abs(table.driver_up(20, 0) / 50 - 1), abs(table.driver_down(31, 0) / 50 - 1)))
    with pytest.raises(calibration.CalibrationError):
        stream.impedance_error(table, 64, 0, 0)


@pytest.mark.parametrize("end, codes", [("low", (0, 0)), ("high", (62, 62))])
def test_end_step_curves_calibrate_in_the_end_step(end, codes):
    table = end_step(curves(), 27.0, end)
    up, down, failed = calibration.calibrate(table, Comparator(), 27.0)
    assert (up, down, failed) == (*codes, False)
    with pytest.raises(ValueError):
        end_step(curves(), 27.0, "middle")


@pytest.mark.parametrize("end, down", [("low", 0), ("high", 63)])
def test_pull_down_beyond_the_range_fails_the_pull_down_step_only(end, down):
    table = pull_down_beyond(curves(), 27.0, end)
    good = calibration.calibrate(curves(), Comparator(), 27.0)
    assert calibration.calibrate(table, Comparator(), 27.0) == (good[0], down, True)
    assert np.array_equal(table.replica_up_ohm, curves().replica_up_ohm)
    with pytest.raises(ValueError):
        pull_down_beyond(curves(), 27.0, "middle")
    with pytest.raises(ValueError):
        pull_down_beyond(curves(), 27.0, end, margin=0.9)


def result(case, failures=(), **figures):
    return {"case": case, "failures": list(failures), "figures": figures}


def test_summary_counts_failures_and_takes_the_slowest_wake():
    results = [result("rext_open", flagged_codes_held=1), result("rext_shorted", ["codes moved"], flagged_codes_held=0),
               result("reset", reset_unknown_outputs=0), result("idle_write_pointer", wake_word_clocks=11, codes_changed=0),
               result("phase_sweep", wake_word_clocks=13), result("wake_patterns", wake_word_clocks=10, codes_changed=2),
               result("temperature_drift", worst_impedance_error_pct=2.0), result("steady", code_changes=0),
               result("steady_offset", code_changes=1), result("phase_sweep", wake_word_clocks=13, random_captures=5),
               result("bursty_drift", codes_changed=0)]
    summary = summarise(results)
    assert summary["failures"] == 1 and summary["cal_fail_flagged"] == 1
    assert summary["wake_word_clocks"] == 13 and summary["codes_changed"] == 2
    assert summary["steady_code_changes"] == 1


def test_summary_of_a_missing_case_has_no_figure():
    summary = summarise([result("reset", reset_unknown_outputs=0)])
    assert summary["wake_word_clocks"] is None
    assert summary["drift_impedance_error_pct"] is None


def test_summary_counts_the_missed_failure_cases():
    held = [result(name, flagged_codes_held=value) for name, value in
            (("rext_open", 1), ("rext_shorted", 0), ("pull_down_weak", 1), ("pull_down_strong", 0))]
    caught = [result(f"background_{name}", background_caught=value) for name, value in
              (("rext_open", 0), ("rext_shorted", 1), ("stuck_low", 1), ("stuck_high", 1), ("after_drift", 1))]
    summary = summarise(held + caught)
    assert summary["cal_fail_missed"] == 2 and summary["cal_fail_flagged"] == 1
    assert summary["background_fail_missed"] == 1
    assert summarise(held[:3] + caught[1:])["cal_fail_missed"] is None
    assert summarise(held[:3] + caught[1:])["background_fail_missed"] is None


def test_summary_counts_the_cold_start_and_clock_loss_misses():
    cold = [result(name, cold_start_ok=value) for name, value in
            (("cold_start_0.5ms", 1), ("cold_start_1.5ms", 0), ("cold_start_3ms", 1), ("cold_start_never", 1))]
    losses = [result(f"clock_loss_{mode}_{stop}", clock_loss_caught=int(stop == 100))
              for mode in ("data", "prbs7") for stop in (8, 100)]
    bursty = [result("bursty_drift", worst_impedance_error_pct=3.5, codes_changed=0)]
    summary = summarise(cold + losses + bursty)
    assert summary["cold_start_failed"] == 1 and summary["clock_loss_missed"] == 2
    assert summary["bursty_drift_error_pct"] == 3.5
    assert summarise(cold[1:] + losses[:3])["cold_start_failed"] is None
    assert summarise(cold[1:] + losses[:3])["clock_loss_missed"] is None
    assert summarise(cold)["bursty_drift_error_pct"] is None


def test_summary_counts_the_background_case_after_drift():
    caught = [result(f"background_{name}", background_caught=1)
              for name in ("rext_open", "rext_shorted", "stuck_low", "stuck_high")]
    assert summarise(caught)["background_fail_missed"] is None
    assert summarise(caught + [result("background_after_drift", background_caught=0)])["background_fail_missed"] == 1
