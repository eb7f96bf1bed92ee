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


def corner_standins(corner, folder):
    return standins.impedance_curves(corner, folder / corner), standins.clock_wake(corner, folder / corner)


def cases(folder, wanted=None, jobs=1):
    """Every case as (name, cocotb test, parameters); with wanted, the stand-ins of other corners than tt
    are not made."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plan = []

    def add(name, test, curves, wake, temp_c, **extra):
        path = folder / f"{name}.curves.json"
        path.write_text(curves.to_json())
        parameters = {"curves": str(path), "wake": simulate.wake_json(wake), "temp_c": temp_c,
                      "seed": FIRST_SEED + len(plan), "corner": curves.corner, "folder": str(folder / name)}
        parameters.update(extra)
        plan.append((name, test, parameters))

    # each corner's stand-ins in a process of its own, so that every ngspice run's CPU is counted once
    chosen = [corner for corner in CORNERS
              if not wanted or corner == "tt" or f"calibration_{corner}" in wanted]
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(jobs, len(chosen)))) as pool:
        made = dict(zip(chosen, pool.map(corner_standins, chosen, [folder] * len(chosen))))

    typical = None
    for corner in chosen:
        curves, wake = made[corner]
        add(f"calibration_{corner}", "calibration_at_corner", curves, wake, corners.corner(corner)["temp"])
        if corner == "tt":
            typical, typical_wake = curves, wake

    mended = folder / "mended.curves.json"
    mended.write_text(typical.to_json())
    broken = {"rext_open": typical.with_rext(math.inf), "rext_shorted": typical.with_rext(0.0),
              "pull_down_weak": standins.pull_down_beyond(typical, 27.0, "high"),
              "pull_down_strong": standins.pull_down_beyond(typical, 27.0, "low")}
    for name, curves in broken.items():
        add(name, "calibration_fails", curves, typical_wake, 27.0, mended_curves=str(mended))
    for fault in BACKGROUND_FAULTS:
        add(f"background_{fault}", "background_fault", typical, typical_wake, 27.0, fault=fault,
            settle_clocks=512, fault_clocks=6144, frozen_clocks=2048)
    for end in ("low", "high"):
        add(f"end_step_{end}", "calibration_at_corner", standins.end_step(typical, 27.0, end), typical_wake, 27.0)
    add("temperature_drift", "temperature_drift", typical, typical_wake, -40.0,
        temperatures_c=[-40.0, 85.0], ramp_clocks=16384, settle_clocks=4096)
    add("steady", "steady_rest", typical, typical_wake, 27.0, clocks=8192)
    add("steady_offset", "steady_rest", typical, typical_wake, 27.0, clocks=8192, offset_v=0.015)
    add("deemph_write", "deemph_write", typical, typical_wake, 27.0, deemph_codes=[24, 26, 31, 18],
        clocks_between=160)
    add("idle_write_pointer", "idle_write_pointer", typical, typical_wake, 27.0)
    add("phase_sweep", "phase_sweep", typical, typical_wake, 27.0, base_latency_ps=CLK_PAR_PS,
        phases_ps=list(FINE_PHASES_PS + COARSE_PHASES_PS), writes_per_phase=12)
    add("wake_patterns", "wake_patterns", typical, typical_wake, 27.0)
    add("reset", "reset_outputs", typical, typical_wake, 27.0)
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

    wakes = collect("wake_word_clocks", ("idle_write_pointer", "phase_sweep", "wake_patterns"))
    held = collect("flagged_codes_held", BRING_UP_FAILURES)
    caught = collect("background_caught", tuple(f"background_{fault}" for fault in BACKGROUND_FAULTS))
    drift = collect("worst_impedance_error_pct", ("temperature_drift",))
    return {
        "failures": sum(len(result["failures"]) for result in results),
        "cal_fail_flagged": total("flagged_codes_held", ("rext_open", "rext_shorted")),
        "cal_fail_missed": None if held is None else len(held) - sum(held),
        "background_fail_missed": None if caught is None else len(caught) - sum(caught),
        "reset_unknown_outputs": total("reset_unknown_outputs", ("reset",)),
        "wake_word_clocks": None if wakes is None else max(wakes),
        "codes_changed": total("codes_changed", ("idle_write_pointer", "wake_patterns")),
        "drift_impedance_error_pct": None if drift is None else drift[0],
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
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "logic").resolve()

    started = time.process_time(), time.time()
    try:
        build = simulate.build(folder / "sim")
    except simulate.SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    wanted = set(args.only.split(",")) if args.only else None
    plan = cases(folder / "cases", wanted, jobs=args.jobs)
    if wanted:
        plan = [case for case in plan if case[0] in wanted]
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
