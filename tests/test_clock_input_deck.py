from pathlib import Path

import pytest

from deck_tools import run_printed

DECK = Path(__file__).resolve().parents[1] / "benches" / "clock_input.sp"
PERIOD = 401.9e-12
VDD = 1.8
ENABLE_OFF = 9.05e-9
ENABLE_ON = 13.13e-9
CK_RISE = 20e-12
CK_FALL = 40e-12


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def square(name, node, levels, stop):
    """One pad as a square wave between the two level expressions."""
    points = ["0 0"]
    for cycle in range(int(stop / PERIOD) + 1):
        start = cycle * PERIOD
        high, low = levels
        points += [f"{start + 10e-12:.6g} {high}", f"{start + PERIOD / 2 - 10e-12:.6g} {high}",
                   f"{start + PERIOD / 2 + 10e-12:.6g} {low}", f"{start + PERIOD - 10e-12:.6g} {low}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def clock(duty, stop, running):
    """ck with a high time given by the duty expression, held low while the enable is off."""
    points = ["0 0"]
    for cycle in range(int(stop / PERIOD) + 1):
        middle = cycle * PERIOD + 20e-12
        if not running or ENABLE_OFF < middle < ENABLE_ON + 0.4e-9:
            continue
        points += [f"{middle - CK_RISE / 2:.6g} 0", f"{middle + CK_RISE / 2:.6g} {VDD}",
                   f"{{{middle - CK_FALL / 2:.6g}+{duty}}} {VDD}", f"{{{middle + CK_FALL / 2:.6g}+{duty}}} 0"]
    return f"vck ck 0 pwl({' '.join(points)})"


def stage_swing(small_cycle, stop):
    """stage3_p against a grounded stage3_n, 1 V a half cycle and 0.8 V in one cycle."""
    points = ["0 0"]
    for cycle in range(int(stop / PERIOD) + 1):
        start = cycle * PERIOD
        level = 0.8 if cycle == small_cycle else 1.0
        points += [f"{start + 10e-12:.6g} {level}", f"{start + PERIOD / 2 - 10e-12:.6g} {level}",
                   f"{start + PERIOD / 2 + 10e-12:.6g} {-level}", f"{start + PERIOD - 10e-12:.6g} {-level}"]
    return f"vstage3 stage3_p 0 pwl({' '.join(points)})"


def run_deck(tmp_path, duty_low=0.42, duty_high=0.75, small_cycle=16, running=True):
    """The bench's own control block on stand-in waveforms whose figures are known."""
    stop = 16.5e-9
    # ck's duty follows the amplitude parameter, so the high-swing rerun has an answer of its own
    slope = (duty_high - duty_low) / 0.35
    duty = f"({duty_low}+{slope:.6g}*(amplitude-0.05))*{PERIOD}"
    text = "\n".join([
        "stand-in clock input",
        f".param vdd={VDD} amplitude=0.05",
        ".subckt stand_in ck ckb",
        stage_swing(small_cycle, stop),
        "vstage3n stage3_n 0 0",
        ".ends",
        "xdut ck ckb stand_in",
        square("vpad_p", "clk_p", ("{amplitude}", "{-amplitude}"), stop),
        square("vpad_n", "clk_n", ("{-amplitude}", "{amplitude}"), stop),
        clock(duty, stop, running),
        "bckb ckb 0 v={vdd}-v(ck)",
        f"vblock supply 0 {VDD}",
        "rblock supply 0 180",
        control_block(),
        ".end",
    ])
    return run_printed(tmp_path, text)[0]


def test_known_figures(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["duty_low_swing_pct"] == pytest.approx(42.0, abs=0.3)
    assert figures["duty_pct"] == pytest.approx(42.0, abs=0.3)
    assert figures["duty_high_swing_pct"] == pytest.approx(75.0, abs=0.3)
    assert figures["pad_low_swing_mvppd"] == pytest.approx(200.0, abs=1)
    assert figures["pad_high_swing_mvppd"] == pytest.approx(1600.0, abs=5)
    assert figures["ck_rise_ps"] == pytest.approx(12.0, abs=1)
    assert figures["ck_fall_ps"] == pytest.approx(24.0, abs=1)
    assert figures["power_mw"] == pytest.approx(18.0, rel=0.01)
    assert figures["gate_errors"] == 0


def test_swapped_duty_reads_swapped(tmp_path):
    figures = run_deck(tmp_path, duty_low=0.58, duty_high=0.30)
    assert figures["duty_low_swing_pct"] == pytest.approx(58.0, abs=0.3)
    assert figures["duty_high_swing_pct"] == pytest.approx(30.0, abs=0.3)


@pytest.mark.parametrize("small_cycle", [15, 21])
def test_worst_cycle_of_the_window_sets_the_swing(tmp_path, small_cycle):
    # each window cycle spans halves of two source cycles, so one small cycle reads 1.8 V
    figures = run_deck(tmp_path, small_cycle=small_cycle)
    assert figures["cml_swing_mvppd"] == pytest.approx(1800.0, abs=5)


def test_swing_outside_the_window_is_not_read(tmp_path):
    figures = run_deck(tmp_path, small_cycle=30)
    assert figures["cml_swing_mvppd"] == pytest.approx(2000.0, abs=5)


def test_stopped_clock_prints_no_duty_and_counts_errors(tmp_path):
    figures = run_deck(tmp_path, running=False)
    assert "duty_low_swing_pct" not in figures
    assert "duty_high_swing_pct" not in figures
    assert "ck_rise_ps" not in figures
    assert figures.get("gate_errors", 1) >= 1
