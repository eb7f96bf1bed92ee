import re
import subprocess
from pathlib import Path

import pytest

from romux import lane

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted((ROOT / "benches").glob("*.sp"))
ANALYSIS = re.compile(r"^(op|tran|ac|dc|noise|run)\b", re.I)
INCLUDE = re.compile(r"^\.include\s+(benches/\S+\.inc)\s*$", re.I | re.M)

# a current source into a capacitor has no operating point, while a transient from zero runs
NO_OPERATING_POINT = "no operating point\ni1 0 1 1m\nc1 1 0 1n\n.control\n{control}tran 1n 10n\nprint v(1)[0]\n.endc\n.end\n"


def run_deck(folder, control):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(NO_OPERATING_POINT.format(control=control))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


@pytest.mark.usefixtures("ngspice_installed")
def test_failed_operating_point_ends_the_run(tmp_path):
    fallback = run_deck(tmp_path, "")
    assert "Transient op started" in fallback
    assert "v(1)[0] = " in fallback

    refused = run_deck(tmp_path, lane.NO_TRANSIENT_OP)
    assert "Transient op started" not in refused
    assert "Error: The operating point could not be simulated successfully" in refused
    assert "v(1)[0] = " not in refused


@pytest.mark.parametrize("path", BENCHES, ids=[path.name for path in BENCHES])
def test_bench_refuses_the_fallback_before_its_first_analysis(path):
    # a bench's own included parts are read in place, since their control blocks run in the same session
    text = INCLUDE.sub(lambda match: (ROOT / match.group(1)).read_text(), path.read_text())
    control = text.lower().split("\n.control\n", 1)[1]
    commands = [line.strip() for line in control.splitlines() if line.strip() and not line.startswith("*")]
    first_analysis = next(index for index, line in enumerate(commands) if ANALYSIS.match(line))
    assert lane.NO_TRANSIENT_OP.strip() in commands[:first_analysis]


def test_lane_deck_refuses_the_fallback():
    text = lane.deck("tt", 1.8, set(lane.BLOCKS), [[0] * 16] * lane.HALF_WORDS, 0.0, 1e-9, ["v(clk_par)"],
                     full=False)
    control = text.split("\n.control\n", 1)[1]
    assert control.index(lane.NO_TRANSIENT_OP) < control.index("\nrun\n")
