import numpy as np
import pytest

from romux import lane, step_check


def test_largest_change_known_answer():
    time = np.linspace(0.0, 10e-9, 1001)
    fine = 0.2 * np.sin(time / 1e-9)
    coarse = fine.copy()
    coarse[500] += 0.003
    coarse[200] -= 0.001
    centres = time[[200, 500, 800]]
    assert step_check.largest_change(centres, time, coarse, time, fine) == pytest.approx(0.003, abs=1e-9)
    assert step_check.largest_change(centres, time, fine, time, coarse) == pytest.approx(0.003, abs=1e-9)


def test_damaged_records_fail():
    time = np.linspace(0.0, 10e-9, 1001)
    values = np.zeros_like(time)
    backwards = time.copy()
    backwards[10] = backwards[9]
    with pytest.raises(lane.LaneError, match="increasing"):
        step_check.largest_change(time[[100]], backwards, values, time, values)
    with pytest.raises(lane.LaneError, match="outside"):
        step_check.largest_change(np.array([11e-9]), time, values, time, values)


def test_section_is_replaced_and_the_rest_kept(tmp_path):
    record = tmp_path / "lane_step.rst"
    record.write_text(f"Lane cost\n=========\n\nMeasured.\n\n{step_check.SECTION}\n---\n\nold table\n")
    step_check.write_section(record, "tt", 9.0, ["new table"])
    text = record.read_text()
    assert text.startswith("Lane cost\n=========\n\nMeasured.\n\n" + step_check.SECTION)
    assert "new table" in text and "old table" not in text


def test_missing_log_fails(tmp_path):
    with pytest.raises(lane.LaneError):
        step_check.analysis_seconds(tmp_path)
    (tmp_path / "lane.log").write_text("Transient analysis time = \n")
    with pytest.raises(lane.LaneError, match="no transient"):
        step_check.analysis_seconds(tmp_path)


def test_fine_deck_changes_the_maximum_step_alone():
    deck = "lane\n.tran 5e-12 9.5e-08 0 9e-12\n.end\n"
    assert step_check.fine_deck(deck) == "lane\n.tran 5e-12 9.5e-08 0 2.5e-12\n.end\n"
    assert step_check.deck_step(deck) == pytest.approx(9.0)
    with pytest.raises(lane.LaneError):
        step_check.fine_deck("lane\n.tran 5e-12 9.5e-08\n.end\n")
