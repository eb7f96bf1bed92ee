"""Mismatch spread of the impedance_cal replicas and threshold divider at tt, with fixed seeds."""

import argparse
import sys
from pathlib import Path

import numpy as np

from romux import corners, zcal

ROOT = Path(__file__).resolve().parent.parent

CORNER = "tt"
TEMP_C = float(corners.corner(CORNER)["temp"])
SAMPLES = 30
FIRST_SEED = 1
CODES = (0, 32, 63)
UNITS = 16
DRIVER_UNITS = 80
REPLICAS = ("up_first", "up_second", "down")

# budget lines of the impedance error table, in % at 3 sigma
BUDGET_COPIES_PCT = 2.1
BUDGET_DRIVER_MISMATCH_PCT = 1.5
BUDGET_DIVIDER_PCT = 1.0


def mismatch_header():
    """The per-corner header with the kit's mismatch switch on, the same parts as its tt_mm section."""
    header = corners.header(CORNER)
    if ".param MC_MM_SWITCH=0" not in header:
        raise zcal.ZcalError("the corner header no longer sets MC_MM_SWITCH")
    return header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def replica(name, pull_up, vdd):
    """One replica with its 16 units as separate instances, so that each unit draws its own mismatch.

    The design's level holds the 16 units as one instance with m=16, which ngspice scales from a single
    draw, so it would show the spread of one unit.
    """
    pgate, ngate = ("0", "0") if pull_up else ("vdd", "vdd")
    pub = " ".join(f"pub{bit}" for bit in range(5, -1, -1)) if pull_up else " ".join(["vdd"] * 6)
    pd = " ".join(["0"] * 6) if pull_up else " ".join(f"pd{bit}" for bit in range(5, -1, -1))
    lines = [f"* replica {name}"]
    lines += [f"xunit_{name}_{unit} {pgate} {ngate} node_{name} vdd 0 sst_unit" for unit in range(UNITS)]
    lines.append(f"xtrim_{name} {pgate} {ngate} {pub} {pd} node_{name} vdd 0 trim_sixteen")
    lines.append(f"vhold_{name} node_{name} 0 {vdd / 2}")
    return "\n".join(lines) + "\n"


def deck(seed, vdd):
    parts = [f"impedance_cal replicas, mismatch sample {seed}\n", mismatch_header(), f".option seed={seed}\n",
             zcal.cells_include(), f"vsupply vdd 0 {vdd}\n"]
    for bit in range(6):
        parts.append(f"vpub{bit} pub{bit} 0 {vdd}\nvpd{bit} pd{bit} 0 0\n")
    parts += [replica("up_first", True, vdd), replica("up_second", True, vdd), replica("down", False, vdd),
              "xdivider ref vdd 0 cal_divider\n"]

    lines = [".control", "set num_threads=1"]
    for code in CODES:
        for bit in range(6):
            on = (code >> bit) & 1
            lines.append(f"alter vpub{bit} dc = {0 if on else vdd:g}")
            lines.append(f"alter vpd{bit} dc = {vdd if on else 0:g}")
        lines.append("op")
        lines += [f"let i_{name} = vhold_{name}#branch" for name in REPLICAS]
        lines.append("let v_ref = v(ref)")
        lines.append(f"echo sample {TEMP_C:g} {code} " + " ".join(f"$&i_{name}" for name in REPLICAS) + " $&v_ref")
        lines.append("destroy all")
    lines += ["echo sample_done", ".endc", ".end"]
    parts.append("\n".join(lines) + "\n")
    return "".join(parts)


def run_samples(folder, vdd):
    """Replica resistances (ohm) and divider ratio for every sample and code."""
    names = ("i_up_first", "i_up_second", "i_down", "v_ref")
    results = {}
    for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES):
        expected = [(TEMP_C, code, None) for code in CODES]
        log, _ = zcal.run_ngspice(folder, f"sample_{seed}", deck(seed, vdd), "sample")
        points = zcal.parse_points(log, "sample", names, expected)
        for code in CODES:
            point = points[(TEMP_C, code, None)]
            # the pull-ups source current into their held node and the pull-down sinks it
            currents = (point["i_up_first"], point["i_up_second"], -point["i_down"])
            if min(currents) <= 0:
                raise zcal.ZcalError(f"sample {seed}, code {code}: a replica current has the wrong sign")
            results[(seed, code)] = tuple(vdd / 2 / current for current in currents) + (point["v_ref"] / vdd,)
    return results


def spread(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1) * 100)


def statistics(results):
    """sigma in % for each line of the table, at each code."""
    table = {}
    for code in CODES:
        rows = np.array([results[(seed, code)] for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES)])
        first, second, down, ratio = rows.T
        own = {name: spread(column / column.mean()) for name, column in zip(REPLICAS, (first, second, down))}
        table[code] = {
            "copies": spread((first - second) / ((first + second) / 2)),
            "up_first": own["up_first"],
            "up_second": own["up_second"],
            "down": own["down"],
            # the driver's 80 units average the same unit mismatch over five times the area
            "driver": max(own.values()) * np.sqrt(1 + UNITS / DRIVER_UNITS),
            "divider": spread(ratio / ratio.mean()),
            "resistance": (first.mean(), second.mean(), down.mean()),
        }
    return table


def table_text(table):
    lines = ["Replica mismatch", "================", "",
             f"Generated by ``make replica-mismatch`` (``python3 -m romux.replica_mismatch``), which writes this file.",
             f"{SAMPLES} mismatch samples (seeds {FIRST_SEED} to {FIRST_SEED + SAMPLES - 1}) of the three replicas and the",
             f"threshold divider of impedance_cal at {CORNER}, schematic, with the kit's mismatch models (the parts of its",
             "tt_mm section). Each replica has its 16 units as separate instances, so that every unit draws its own",
             "mismatch, and its output is held at vdd/2. Spreads are one sample standard deviation in % of the mean.", ""]
    mid = table[32]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Quantity", "     - Sigma, code 32", "     - 3 sigma, code 32", "     - 3 sigma, codes 0 and 63",
              "     - Budget line at 3 sigma"]

    def row(label, key, budget, factor=1.0):
        ends = ", ".join(f"{3 * table[code][key] * factor:.2f}%" for code in (0, 63))
        return [f"   * - {label}", f"     - {mid[key] * factor:.2f}%", f"     - {3 * mid[key] * factor:.2f}%",
                f"     - {ends}", f"     - {budget}"]

    lines += row("first pull-up replica against the second", "copies",
                 f"replica copies, {BUDGET_COPIES_PCT}% (pull-down)")
    lines += row("first pull-up replica", "up_first", "")
    lines += row("second pull-up replica", "up_second", "")
    lines += row("pull-down replica", "down", "")
    lines += row("replica against driver, mismatch part", "driver",
                 f"{BUDGET_DRIVER_MISMATCH_PCT}% of the 2.5% replica against driver")
    lines += row("divider ratio, doubled by the bridge", "divider", f"divider ratio, {BUDGET_DIVIDER_PCT}% (pull-up)", 2.0)
    up_first, up_second, down = mid["resistance"]
    lines += ["", f"The replicas' mean resistances at code 32 are {up_first:.1f}, {up_second:.1f} and {down:.1f} ohm.",
              "The replica against driver line takes the larger replica spread and adds the driver's own, which",
              f"averages the same units over {DRIVER_UNITS} units instead of {UNITS}. The divider line is twice the ratio's",
              "spread, because the bridge doubles a ratio error in the pull-up step.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="reStructuredText table to write (default: print it)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "replica_mismatch"))
    args = parser.parse_args(argv)

    vdd = float(corners.corner(CORNER)["vdd"])
    try:
        results = run_samples(Path(args.folder), vdd)
    except zcal.ZcalError as error:
        print(f"replica_mismatch: {error}", file=sys.stderr)
        return 1
    text = table_text(statistics(results))
    if args.table:
        Path(args.table).write_text(text)
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
