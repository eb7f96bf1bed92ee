import shutil
import subprocess

from romux import flow_bench

PATCH = flow_bench.ROOT / "tests" / "faults" / "flow_output_constraint.patch"
DATA = sorted(f"data[{bit}]" for bit in range(16))


def patched_constraints(folder):
    (folder / "flow").mkdir(parents=True)
    shutil.copy(flow_bench.SDC, folder / "flow" / "romux_logic.sdc")
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(PATCH)], check=True)
    return folder / "flow" / "romux_logic.sdc"


def test_committed_constraints_leave_nothing_unconstrained(tmp_path):
    timing = flow_bench.time_corner("slow", tmp_path)
    assert timing.unconstrained == []
    assert flow_bench.faults(timing) == []


def test_data_without_output_delay_are_counted_as_unconstrained(tmp_path):
    sdc = patched_constraints(tmp_path / "copy")
    timing = flow_bench.time_corner("slow", tmp_path / "slow", sdc=sdc)
    assert timing.unconstrained == DATA
    assert flow_bench.faults(timing) == []
