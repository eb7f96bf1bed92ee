"""Logic bench: the RTL in Icarus under cocotb, closed around the replica, wake and link stand-ins."""

import argparse
import concurrent.futures
import itertools
import math
import os
import sys
import time
from pathlib import Path

from dv import simulate, standins
from romux import corners

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_cold")
FIRST_SEED = 1001

# clk_par phase offsets (ps) added to one clk_par period of wake latency: fine steps around the
# coincidence of clk_par and clk_word edges, coarse ones over the rest of the period
FINE_PHASES_PS = (-150, -80, -40, -15, 0, 15, 40, 80, 150)
COARSE_PHASES_PS = tuple(range(400, 6430 - 300, 400))
CLK_PAR_PS = 6430

BRING_UP_FAILURES = ("rext_open", "rext_shorted", "pull_down_weak", "pull_down_strong")
BACKGROUND_FAULTS = ("rext_open", "rext_shorted", "stuck_low", "stuck_high")

# steps that a background loop may walk on a wrong answer before its bracket catches it
WALK_LIMIT = 2

# serial clock start after reset release (us), and stops in data and PRBS modes (word clocks)
CLOCK_DELAYS_US = (500, 1500, 3000)
CLOCK_STOPS = (8, 100)
LONG_CASES = ("cold_start_never", "cold_start_3ms", "bursty_drift", "background_after_drift", "temperature_drift",
              "cold_start_1.5ms", "phase_sweep")


def corner_standins(corner, folder):
    return standins.impedance_curves(corner, folder / corner), standins.clock_wake(corner, folder / corner)


def corner_cases(folder, jobs=1):
    """Calibration at every corner, each on its own corner's stand-ins."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # each corner's stand-ins in a process of its own, so that every ngspice run's CPU is counted once
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(jobs, len(CORNERS)))) as pool:
        made = list(pool.map(corner_standins, CORNERS, [folder] * len(CORNERS)))
    plan = []
    for corner, (curves, wake) in zip(CORNERS, made):
        path = folder / f"calibration_{corner}.curves.json"
        path.write_text(curves.to_json())
        plan.append((f"calibration_{corner}", "calibration_at_corner",
                     {"curves": str(path), "wake": simulate.wake_json(wake), "temp_c": corners.corner(corner)["temp"],
                      "seed": FIRST_SEED + len(plan), "corner": corner, "folder": str(folder / f"calibration_{corner}")}))
    return plan


def cases(folder, typical=None, typical_wake=None):
    """Every case of the logic bench as (name, cocotb test, parameters), on the tt stand-ins."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if typical is None:
        typical, typical_wake = corner_standins("tt", folder)
    plan = []

    def add(name, test, curves, temp_c, **extra):
        path = folder / f"{name}.curves.json"
        path.write_text(curves.to_json())
        parameters = {"curves": str(path), "wake": simulate.wake_json(typical_wake), "temp_c": temp_c,
                      "seed": FIRST_SEED + len(plan), "corner": "tt", "folder": str(folder / name)}
        parameters.update(extra)
        plan.append((name, test, parameters))

    add("calibration_tt", "calibration_at_corner", typical, corners.corner("tt")["temp"])
    mended = folder / "mended.curves.json"
    mended.write_text(typical.to_json())
    broken = {"rext_open": typical.with_rext(math.inf), "rext_shorted": typical.with_rext(0.0),
              "pull_down_weak": standins.pull_down_beyond(typical, 27.0, "high"),
              "pull_down_strong": standins.pull_down_beyond(typical, 27.0, "low")}
    for name, curves in broken.items():
        add(name, "calibration_fails", curves, 27.0, mended_curves=str(mended))
    for fault in BACKGROUND_FAULTS:
        add(f"background_{fault}", "background_fault", typical, 27.0, fault=fault,
            settle_clocks=512, fault_clocks=6144, frozen_clocks=2048, walk_limit=WALK_LIMIT)
    add("background_after_drift", "background_fault", typical, -40.0, fault="rext_shorted", drift_to_c=85.0,
        ramp_clocks=16384, settle_clocks=4096, fault_clocks=6144, frozen_clocks=2048, walk_limit=WALK_LIMIT)
    for end in ("low", "high"):
        add(f"end_step_{end}", "calibration_at_corner", standins.end_step(typical, 27.0, end), 27.0)
    add("temperature_drift", "temperature_drift", typical, -40.0,
        temperatures_c=[-40.0, 85.0], ramp_clocks=16384, settle_clocks=4096)
    add("bursty_drift", "bursty_drift", typical, -40.0, temperatures_c=[-40.0, 85.0], ramp_clocks=16384,
        settle_clocks=4096, burst_clocks=1000, idle_clocks=32)
    for delay_us in CLOCK_DELAYS_US:
        add(f"cold_start_{delay_us / 1000:g}ms", "cold_start", typical, 27.0, clock_delay_us=delay_us)
    add("cold_start_never", "cold_start", typical, 27.0, clock_delay_us=None)
    for mode in ("data", "prbs7"):
        for stop in CLOCK_STOPS:
            add(f"clock_loss_{mode}_{stop}", "clock_loss", typical, 27.0, mode=mode, stop_clocks=stop)
    add("steady", "steady_rest", typical, 27.0, clocks=8192)
    add("steady_offset", "steady_rest", typical, 27.0, clocks=8192, offset_v=0.015)
    add("deemph_write", "deemph_write", typical, 27.0, deemph_codes=[24, 26, 31, 18], clocks_between=160)
    add("idle_write_pointer", "idle_write_pointer", typical, 27.0)
    add("phase_sweep", "phase_sweep", typical, 27.0, base_latency_ps=CLK_PAR_PS,
        phases_ps=list(FINE_PHASES_PS + COARSE_PHASES_PS), writes_per_phase=12)
    add("wake_patterns", "wake_patterns", typical, 27.0)
    add("reset", "reset_outputs", typical, 27.0)
    return plan


def summarise(results):
    """Bench figures from the cases' own; a figure whose cases did not all give theirs is None."""
    figures = {result["case"]: result["figures"] for result in results}

    def collect(key, names):
        values = [figures.get(name, {}).get(key) for name in names]
        return None if any(value is None for value in values) else values

    def total(key, names):
        values = collect(key, names)
        return None if values is None else sum(values)

    def missed(key, names):
        values = collect(key, names)
        return None if values is None else len(values) - sum(values)

    wakes = collect("wake_word_clocks", ("idle_write_pointer", "phase_sweep", "wake_patterns"))
    drift = collect("worst_impedance_error_pct", ("temperature_drift",))
    bursty = collect("worst_impedance_error_pct", ("bursty_drift",))
    background = tuple(f"background_{fault}" for fault in BACKGROUND_FAULTS) + ("background_after_drift",)
    cold = tuple(f"cold_start_{delay_us / 1000:g}ms" for delay_us in CLOCK_DELAYS_US) + ("cold_start_never",)
    losses = tuple(f"clock_loss_{mode}_{stop}" for mode in ("data", "prbs7") for stop in CLOCK_STOPS)
    return {
        "failures": sum(len(result["failures"]) for result in results),
        "cal_fail_flagged": total("flagged_codes_held", ("rext_open", "rext_shorted")),
        "cal_fail_missed": missed("flagged_codes_held", BRING_UP_FAILURES),
        "background_fail_missed": missed("background_caught", background),
        "reset_unknown_outputs": total("reset_unknown_outputs", ("reset",)),
        "wake_word_clocks": None if wakes is None else max(wakes),
        "codes_changed": total("codes_changed", ("idle_write_pointer", "wake_patterns", "bursty_drift")),
        "drift_impedance_error_pct": None if drift is None else drift[0],
        "bursty_drift_error_pct": None if bursty is None else bursty[0],
        "cold_start_failed": missed("cold_start_ok", cold),
        "clock_loss_missed": missed("clock_loss_caught", losses),
        "steady_code_changes": total("code_changes", ("steady", "steady_offset")),
        "phase_random_captures": total("random_captures", ("phase_sweep",)),
    }


def plot_trace(results, path, bring_up="calibration_tt", drift="temperature_drift", shown=40):
    """Replica codes of the first comparisons at bring-up, and the driver codes through the drift case."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    traces = {result["case"]: result.get("trace") or [] for result in results}
    if not traces.get(bring_up) or not traces.get(drift):
        return False
    figure, (first, second) = plt.subplots(2, 1, figsize=(6, 6), dpi=100)

    # successive approximation, pull-up on rext then pull-down on the stack
    steps = list(enumerate(traces[bring_up][:shown]))
    styles = {0: ("pull-up replica", 3, "tab:red"), 1: ("pull-down replica", 4, "tab:blue")}
    labelled = set()
    for select, run in itertools.groupby(steps, key=lambda item: item[1][2]):
        name, column, colour = styles[select]
        points = [(index, step[column], step[5]) for index, step in run]
        index, code, _ = zip(*points)
        first.plot(index, code, ".-", color=colour, label=None if select in labelled else name)
        labelled.add(select)
        for x, y, answer in points:
            first.annotate(str(answer), (x, y), textcoords="offset points", xytext=(0, 4), fontsize=6, ha="center")
    first.set_xlabel("comparison")
    first.set_ylabel("replica code")
    first.set_title(f"{bring_up}: codes under test, comparator answer above each", fontsize=9)
    first.legend(fontsize=8)
    first.grid(True, alpha=0.4)

    # background loop following the temperature
    clocks = [step[0] for step in traces[drift]]
    second.step(clocks, [step[6] for step in traces[drift]], where="post", color="tab:red", label="driver pu")
    second.step(clocks, [step[7] for step in traces[drift]], where="post", color="tab:blue", label="driver pd")
    second.set_xlabel("word clock")
    second.set_ylabel("driver code")
    second.legend(loc="upper left", fontsize=8)
    second.grid(True, alpha=0.4)
    temperature = second.twinx()
    temperature.plot(clocks, [step[1] for step in traces[drift]], color="0.5", linewidth=0.8)
    temperature.set_ylabel("temperature (C)")
    second.set_title(f"{drift}: background calibration, tt curves", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default build/logic)")
    parser.add_argument("--jobs", type=int, default=5, help="simulations at a time")
    parser.add_argument("--only", help="comma-separated case names")
    parser.add_argument("--corners", action="store_true",
                        help="only the calibration at every corner, each on its own corner's stand-ins")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "logic").resolve()

    started = time.process_time(), time.time()
    try:
        build = simulate.build(folder / "sim")
    except simulate.SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    wanted = set(args.only.split(",")) if args.only else None
    plan = corner_cases(folder / "cases", jobs=args.jobs) if args.corners else cases(folder / "cases")
    if wanted:
        plan = [case for case in plan if case[0] in wanted]

    # the longest cases first, so that the last to finish are short
    plan.sort(key=lambda case: LONG_CASES.index(case[0]) if case[0] in LONG_CASES else len(LONG_CASES))
    results, errors = simulate.run_cases(build, plan, folder / "cases", jobs=args.jobs)

    for result in sorted(results, key=lambda result: result["case"]):
        state = "pass" if not result["failures"] else "FAIL"
        shown = ", ".join(f"{key} {value}" for key, value in result["figures"].items())
        print(f"{result['case']:<22} {state}  {shown}", file=sys.stderr)
        for failure in result["failures"]:
            print(f"{'':<22} {failure}", file=sys.stderr)
    for error in errors:
        print(f"logic: {error}", file=sys.stderr)
    print(f"logic bench, {len(results)} cases, {time.time() - started[1]:.0f} s", file=sys.stderr)
    if errors:
        return 1

    if args.corners:
        summary = {"failures": sum(len(result["failures"]) for result in results)}
        for result in results:
            codes = result["figures"]
            if "code_up" in codes:
                summary[f"{result['case']}_code_up"] = codes["code_up"]
                summary[f"{result['case']}_code_down"] = codes["code_down"]
    else:
        if not plot_trace(results, folder / "calibration_trace.png"):
            print("logic: no calibration trace to plot, because a case broke off", file=sys.stderr)
        summary = summarise(results)
    missing = [name for name, value in summary.items() if value is None]
    if missing:
        print(f"logic: no figure for {', '.join(missing)}, because a case broke off", file=sys.stderr)
    for name, value in summary.items():
        if value is not None:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
