from pathlib import Path

import pytest

from deck_tools import run_printed

DECK = Path(__file__).resolve().parents[1] / "benches" / "comparator.sp"
VDD = 1.8


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run_deck(tmp_path, offset, inverted=False, stuck=False):
    """The bench's own search on a comparator that flips exactly at the offset."""
    if stuck:
        decision = f"{VDD / 2}"
    else:
        sign = -1 if inverted else 1
        decision = f"{VDD}*(0.5+0.5*tanh({sign}*(v(rext)-v(xcal.ref)-{offset})/1e-6))"
    text = "\n".join([
        "stand-in comparator",
        f".param vdd={VDD}",
        ".subckt stand_in tap",
        "vref ref 0 0.85",
        "rtap ref tap 1k",
        ".ends",
        "xcal tap stand_in",
        f"vbench vdd 0 {VDD}",
        "vin in_source 0 0.9",
        "rin in_source rext 125",
        f"bdecision cmp_out 0 v={decision}",
        "rload cmp_out 0 1meg",
        control_block(),
        ".end",
    ])
    return run_printed(tmp_path, text)


@pytest.mark.parametrize("offset_mv", [3.7, -0.9, -21.3, 44.6])
def test_known_offset(tmp_path, offset_mv):
    figures, _ = run_deck(tmp_path, offset_mv / 1000)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.1)


def test_offset_beyond_the_range_prints_none(tmp_path):
    figures, log = run_deck(tmp_path, 0.06)
    assert "offset_mv" not in figures
    assert "does not change its decision" in log


def test_inverted_decision_prints_none(tmp_path):
    figures, log = run_deck(tmp_path, 0.002, inverted=True)
    assert "offset_mv" not in figures
    assert "does not change its decision" in log


def test_undecided_output_prints_none(tmp_path):
    figures, log = run_deck(tmp_path, 0.002, stuck=True)
    assert "offset_mv" not in figures
    assert "is no decision" in log
