import importlib.util
from pathlib import Path

import pytest

from dv import lane_logic, stream
from romux import calibration

# synthetic replica curves and wake latency, so that these tests run no transistor simulation
_spec = importlib.util.spec_from_file_location("synthetic_standins",
                                               Path(__file__).parent / "cases" / "synthetic_standins.py")
standins = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(standins)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane_logic")
    curves = standins.sweep_curves("tt", folder)
    logic = lane_logic.run(curves, standins.wake_latency("tt", folder), 26, 27.0, 24, folder)
    return curves, logic


def test_codes_match_the_reference_search(typical):
    curves, logic = typical
    assert (logic.code_up, logic.code_down, logic.failed) == calibration.calibrate(
        curves, calibration.Comparator(), 27.0)


def test_half_words_are_the_prbs7_words_high_half_first(typical):
    _, logic = typical
    assert len(logic.halves) >= 24 and len(logic.words) == len(logic.halves) // 2
    assert logic.halves[:2] == [logic.words[0] >> 16, logic.words[0] & 0xFFFF]
    assert stream.prbs7_errors(stream.bits_of(logic.words, 32)) == 0


def test_open_rext_returns_the_fail_flag(tmp_path):
    curves = standins.sweep_curves("tt", tmp_path).with_rext(float("inf"))
    logic = lane_logic.run(curves, standins.wake_latency("tt", tmp_path), 26, 27.0, 24, tmp_path)
    assert logic.failed and logic.halves == []


def test_out_of_range_code_is_refused(tmp_path):
    with pytest.raises(calibration.CalibrationError):
        lane_logic.run(standins.sweep_curves("tt", tmp_path), standins.wake_latency("tt", tmp_path), 32, 27.0,
                       24, tmp_path)
