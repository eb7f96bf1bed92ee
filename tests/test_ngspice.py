import pytest

from romux import ngspice
from romux.ngspice import SpiceError

ngspice_installed = pytest.mark.usefixtures("ngspice_installed")

CLEAN = """Circuit: romux lane at tt

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Reference value :  1.00000e-09
No. of Data Rows : 4012
Transient iterations = 11804
"""

FALLBACK = """Circuit: romux lane at ss_cold

Warning: Dynamic gmin stepping failed
Warning: True gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 4012
"""


def test_a_clean_log_passes():
    ngspice.check(CLEAN, 0, "lane.log")


def test_the_transient_op_fallback_fails():
    with pytest.raises(SpiceError, match="fell back to a transient operating point"):
        ngspice.check(FALLBACK, 0, "lane.log")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdriver", "error on line 12 : r1 a",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
                                  "tran simulation(s) aborted"])
def test_a_failure_line_fails(line):
    with pytest.raises(SpiceError, match="reported"):
        ngspice.check(CLEAN + line + "\n", 0, "lane.log")


def test_a_non_zero_exit_fails():
    with pytest.raises(SpiceError, match="exited with 1"):
        ngspice.check(CLEAN, 1, "lane.log")


def test_a_missing_log_fails():
    with pytest.raises(SpiceError, match="no log"):
        ngspice.check(None, 0, "lane.log")


def test_caller_marks_and_echoes():
    with pytest.raises(SpiceError, match="singular matrix"):
        ngspice.check(CLEAN + "Warning: singular matrix: check node x1.a\n", 0, "driver.log",
                      marks=("singular matrix",))
    # a deck's own echo is not searched, whatever it holds
    ngspice.check(CLEAN + "driver_error 27 0 1.2\n", 0, "driver.log", marks=("error",), skip="driver")


@ngspice_installed
def test_run_returns_its_own_cpu_and_log(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    run = ngspice.run(tmp_path, "divider", deck)
    assert run.cpu_s > 0
    assert "v(b) = 5.000000e-01" in run.log
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


@ngspice_installed
def test_run_fails_on_a_broken_deck(tmp_path):
    deck = "broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        ngspice.run(tmp_path, "broken", deck)
