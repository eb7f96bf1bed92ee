import pytest

from romux import overspeed


def sweep_output(corner, errors, skip=()):
    lines = ["some preamble line"]
    for rate, count in zip(overspeed.RATES, errors):
        if rate in skip:
            continue
        lines.append(f"fullrate {corner} overspeed={rate:g}: errors=0, errors_overspeed={count}, tcq_first_ps=131")
    lines.append("row fullrate_overspeed, missed on the schematic: 41 (at most 0)")
    return "\n".join(lines)


def test_errors_by_rate():
    counts = [0, 0, 0, 0, 0, 0, 4, 16, 47]
    errors = overspeed.parse(sweep_output("ss", counts), "ss")
    assert [errors[rate] for rate in overspeed.RATES] == counts
    assert overspeed.highest_clean(errors) == pytest.approx(1.25)


def test_first_error_ends_the_clean_range():
    counts = [0, 0, 3, 0, 0, 0, 0, 0, 0]
    errors = overspeed.parse(sweep_output("ss_cold", counts), "ss_cold")
    assert overspeed.highest_clean(errors) == pytest.approx(1.05)


def test_error_at_the_line_rate_leaves_nothing_clean():
    errors = overspeed.parse(sweep_output("ss", [2] + [0] * 8), "ss")
    assert overspeed.highest_clean(errors) == 0.0


def test_other_corner_is_not_read():
    with pytest.raises(overspeed.SweepError):
        overspeed.parse(sweep_output("ss", [0] * 9), "ss_cold")


def test_missing_rate_fails():
    with pytest.raises(overspeed.SweepError):
        overspeed.parse(sweep_output("ss", [0] * 9, skip=(1.30,)), "ss")
