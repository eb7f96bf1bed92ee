import math

import numpy as np
import pytest

from romux import calibration
from romux.calibration import CODES, CalibrationError, Comparator, ImpedanceCurves

CODE = np.arange(CODES)


def curves(up_scale=1.0, down_scale=1.0, ratio=0.5, hot_rise=0.0):
    """Replicas of 325 ohm at code 0 down to 175 ohm at code 63, crossing 250 ohm at code 31.5."""
    base = 325.0 - 150.0 * CODE / 63
    cold = np.vstack([base * up_scale, base * down_scale])
    hot = cold * (1 + hot_rise)
    return ImpedanceCurves(
        corner="test", vdd=1.8, temperatures_c=(-40, 85),
        replica_up_ohm=[cold[0], hot[0]], replica_down_ohm=[cold[1], hot[1]],
        driver_up_ohm=[cold[0] / 5, hot[0] / 5], driver_down_ohm=[cold[1] / 5, hot[1] / 5],
        reference_ratio=ratio)


def test_divider_voltages():
    table = curves()
    assert table.v_rext(0, -40) == pytest.approx(1.8 * 250 / 575)
    assert table.v_stack(63, 0, -40) == pytest.approx(1.8 * 325 / 500)
    assert table.v_reference() == pytest.approx(0.9)


def test_temperature_is_linear_between_points():
    table = curves(hot_rise=0.1)
    assert table.driver_up(0, 22.5) == pytest.approx(65 * 1.05)
    with pytest.raises(CalibrationError):
        table.driver_up(0, 86)


def test_open_and_shorted_rext():
    assert curves().with_rext(math.inf).v_rext(10, 0) == 1.8
    assert curves().with_rext(0.0).v_rext(10, 0) == 0.0


def test_calibration_known_codes():
    # 250 ohm lies between codes 31 (251.2 ohm) and 32 (248.8 ohm), and the search keeps the weaker one;
    # the pull-down at code 31 equals the pull-up replica, and a tie reads 0, so it stops at 30
    up, down, failed = calibration.calibrate(curves(), Comparator(), 27)
    assert (up, down, failed) == (31, 30, False)


def test_pull_down_follows_the_pull_up_replica_not_rext():
    # a pull-down 10% stronger than the pull-up replica needs a lower code
    up, down, failed = calibration.calibrate(curves(down_scale=0.9), Comparator(), 27)
    assert up == 31 and not failed
    assert down < up
    assert curves(down_scale=0.9).replica_down_ohm[0, down] >= curves().replica_up_ohm[0, up]


def test_offset_moves_the_pull_up_code_in_both_signs():
    up_high, _, _ = calibration.calibrate(curves(), Comparator(offset_v=0.015), 27)
    up_low, _, _ = calibration.calibrate(curves(), Comparator(offset_v=-0.015), 27)
    assert up_low < 31 < up_high


def test_rext_open_and_short_fail_at_the_limits():
    assert calibration.calibrate(curves().with_rext(math.inf), Comparator(), 27)[2]
    up, _, failed = calibration.calibrate(curves().with_rext(0.0), Comparator(), 27)
    assert failed and up == CODES - 1


@pytest.mark.parametrize("scale, code", [(0.772, 0), (1.42, 62)])
def test_target_in_an_end_step_passes(scale, code):
    # 250 ohm between codes 0 and 1 (250.9 and 249.1 ohm), or between 62 and 63 (251.9 and 248.5 ohm)
    table = curves(up_scale=scale, down_scale=scale * 1.001)
    up, _, failed = calibration.calibrate(table, Comparator(), 27)
    assert (up, failed) == (code, False)


def test_round_trip_and_garbled_input(tmp_path):
    table = curves()
    table.save(tmp_path / "curves.json")
    again = ImpedanceCurves.load(tmp_path / "curves.json")
    assert np.array_equal(again.replica_up_ohm, table.replica_up_ohm)
    with pytest.raises(CalibrationError):
        ImpedanceCurves.from_json("{not json")
    with pytest.raises(CalibrationError):
        ImpedanceCurves.load(tmp_path / "missing.json")
    with pytest.raises(CalibrationError):
        ImpedanceCurves(corner="x", vdd=1.8, temperatures_c=(27,), replica_up_ohm=[[250.0] * 63],
                        replica_down_ohm=[[250.0] * 64], driver_up_ohm=[[50.0] * 64],
                        driver_down_ohm=[[50.0] * 64], reference_ratio=0.5)


def test_resting_codes_are_the_neighbours_that_disagree():
    assert calibration.resting_codes(curves(), Comparator(), 27) == (31, 30)
    # 10% weaker pull-down replicas at 85 C and a stronger pull-down: both codes move, in opposite senses
    hot = calibration.resting_codes(curves(hot_rise=0.1), Comparator(), 85)
    assert hot[0] > 31 and hot[1] > hot[0] - 2
    assert calibration.resting_codes(curves(down_scale=0.9), Comparator(), 27)[1] < 30


def test_resting_codes_of_an_open_rext_are_none():
    assert calibration.resting_codes(curves().with_rext(math.inf), Comparator(), 27) == (None, None)
    assert calibration.resting_codes(curves().with_rext(0.0), Comparator(), 27) == (None, None)
