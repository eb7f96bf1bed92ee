"""Builds the logic with its testbench in Icarus and runs cocotb cases, each in its own folder."""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "cdc_flop.sv")
BENCH_SOURCES = [ROOT / "dv" / "cdc_flop.sv", ROOT / "dv" / "tb.sv"]
TOP = "tb"


class SimulationError(RuntimeError):
    """A simulation that did not run to the end of its case."""


def build(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL + BENCH_SOURCES, hdl_toplevel=TOP, build_dir=folder,
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (SystemExit, RuntimeError) as error:
        raise SimulationError(f"Icarus build failed ({error}); see {folder / 'build.log'}") from None
    return folder


def wake_json(wake):
    return {"latency_s": wake.latency_s, "period_s": wake.period_s, "corner": wake.corner}


def run_case(build_folder, name, test, parameters, folder):
    """Runs one cocotb test with its parameters; returns its result or raises SimulationError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_file = folder / "case.json"
    result_file = folder / "result.json"
    case_file.write_text(json.dumps(parameters, indent=1))
    result_file.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        results = runner.test(
            test_module="dv.cases", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", testcase=test,
            build_dir=build_folder,
            test_dir=folder, seed=parameters["seed"], log_file=folder / "sim.log",
            extra_env={"ROMUX_CASE": str(case_file), "ROMUX_RESULT": str(result_file)})
        get_results(results)
    except (SystemExit, RuntimeError) as error:
        raise SimulationError(f"case {name} did not run ({error}); see {folder / 'sim.log'}") from None
    if not result_file.exists():
        raise SimulationError(f"case {name} wrote no result; see {folder / 'sim.log'}")
    result = json.loads(result_file.read_text())
    result["case"] = name
    return result


def run_cases(build_folder, cases, folder, jobs=2):
    """Runs (name, test, parameters) cases, jobs at a time; returns results and run errors."""
    folder = Path(folder)

    def one(case):
        name, test, parameters = case
        try:
            return run_case(build_folder, name, test, parameters, folder / name), None
        except SimulationError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, cases))
    results = [result for result, _ in outcomes if result is not None]
    errors = [error for _, error in outcomes if error is not None]
    return results, errors
