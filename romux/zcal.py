"""Impedance calibration bench: replica and driver sweeps over the trim codes, and the codes the search reaches."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from romux import calibration, corners, ngspice
from romux.calibration import CODES, CalibrationError, Comparator, ImpedanceCurves

ROOT = Path(__file__).resolve().parent.parent

TERMINATION_OHM = 100.0
CODE_SOURCE_OHM = 1000.0
OFFSET_BOUND_V = 0.015
MID_CODE = 32
BITS = 6

# values each deck echoes for an operating point, after temperature, code and (driver) polarity
REPLICA_VALUES = ("i_rext", "i_stack", "v_ref")
DRIVER_VALUES = ("v_txp", "v_txn")
POLARITIES = ("one", "zero")

# below about -32 C some kit nmos bins (nfet_01v8_lvt of 1 um at 0.15 um among them) keep plain Newton
# iteration from converging even in triode, so cold points skip it: the driver goes to source stepping
# on KLU (gmin stepping cost it 2 to 4 CPU s a point), with reltol tightened because source stepping
# otherwise stops 40 uV short at the pads, and the replicas go to gmin stepping, because source stepping
# fails on them at ff; warm points converge plainly and run as decks of their own
COLD_C = -30.0
DRIVER_COLD_OPTIONS = ".options klu noopiter gminsteps=0 reltol=1e-5\n"
REPLICA_COLD_OPTIONS = ".options noopiter reltol=1e-5\n"
WARM_OPTIONS = ".options reltol=1e-5\n"

FAILURE_MARKS = ("error", "aborted", "iteration limit", "timestep too small", "singular matrix",
                 "no convergence", "fatal")


class ZcalError(Exception):
    """A sweep or a measurement that gave no trustworthy figure."""


def sweep_temperatures(corner_temp):
    """-40 C, the corner's own temperature and 85 C, without repeats."""
    low, high = calibration.TEMPERATURE_RANGE_C
    return tuple(sorted({float(low), float(corner_temp), float(high)}))


def model_header(corner):
    return corners.model_lines(corner)


def cells_include():
    try:
        return corners.cell_lines()
    except FileNotFoundError as error:
        raise ZcalError(str(error)) from None


def code_sources():
    lines = ["* trim codes through their source impedance"]
    for prefix in ("pu", "pd"):
        for bit in range(BITS):
            lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 0")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_source {prefix}{bit} {CODE_SOURCE_OHM:g}")
    return lines


def replica_bench(vdd):
    """impedance_cal with its replicas on, the rext pad and the stack node held at vdd/2."""
    # the stack node is held through its hierarchical name, so the level needs no test port
    lines = [f"vcal vdd_cal 0 {vdd}", ""] + code_sources() + [
        "", "* replicas on, comparator idle",
        f"vrep_en rep_en_source 0 {vdd}", f"rrep_en rep_en_source rep_en {CODE_SOURCE_OHM:g}",
        "vcmp_clk cmp_clk 0 0", "vsel sel 0 0", "ccmp_out cmp_out 0 5f",
        "xcal rep_en cmp_clk sel pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 rext cmp_out vdd_cal 0 impedance_cal",
        f"vrext rext 0 {vdd / 2}", f"vstack xcal.stack 0 {vdd / 2}"]
    return "\n".join(lines) + "\n"


def driver_bench(vdd):
    """The whole driver at de-emphasis code 0, enabled, with static data and the far-end termination."""
    lines = [f"vdriver vdd_driver 0 {vdd}", ""] + code_sources() + ["", "* static data and enable"]
    for name in ("main", "mainb", "post", "postb"):
        lines.append(f"v{name} {name}_source 0 0")
        lines.append(f"r{name} {name}_source {name} {CODE_SOURCE_OHM:g}")
    for bit in range(5):
        lines.append(f"vdem{bit} dem{bit} 0 0")
    lines += [f"vdrv_en drv_en_source 0 {vdd}", f"rdrv_en drv_en_source drv_en {CODE_SOURCE_OHM:g}",
              "xdriver main mainb post postb dem4 dem3 dem2 dem1 dem0 pu5 pu4 pu3 pu2 pu1 pu0 "
              "pd5 pd4 pd3 pd2 pd1 pd0 drv_en txp txn vdd_driver 0 driver", "",
              "* far-end termination and its pad capacitance, placed at the pads",
              f"rterm txp txn {TERMINATION_OHM:g}", "cterm_p txp 0 200f", "cterm_n txn 0 200f"]
    return "\n".join(lines) + "\n"


def control(vdd, tag, points, probes):
    """One operating point for each (temperature, code, polarity), each echoing a line that starts with tag."""
    lines = [".control", "set num_threads=1"]
    temperature = None
    for temp, code, polarity in points:
        if temp != temperature:
            lines.append(f"option temp={temp:g}")
            temperature = temp
        for prefix in ("pu", "pd"):
            for bit in range(BITS):
                level = vdd if (code >> bit) & 1 else 0
                lines.append(f"alter v{prefix}{bit} dc = {level:g}")
        if polarity is not None:
            high = vdd if polarity == "one" else 0
            for name, level in (("main", high), ("mainb", vdd - high), ("post", high), ("postb", vdd - high)):
                lines.append(f"alter v{name} dc = {level:g}")
        lines.append("op")
        lines += [f"let {name} = {expression}" for name, expression in probes]
        label = f"{temp:g} {code}" + (f" {polarity}" if polarity is not None else "")
        lines += [f"echo {tag} {label} " + " ".join(f"$&{name}" for name, _ in probes), "destroy all"]
    lines += [f"echo {tag}_done", ".endc"]
    return "\n".join(lines) + "\n"


REPLICA_PROBES = (("i_rext", "vrext#branch"), ("i_stack", "vstack#branch"), ("v_ref", "v(xcal.ref)"))
DRIVER_PROBES = (("v_txp", "v(txp)"), ("v_txn", "v(txn)"))


def solver_options(points, cold_options):
    return cold_options if all(temp < COLD_C for temp, _, _ in points) else WARM_OPTIONS


def replica_deck(corner, vdd, points):
    return "".join([f"impedance_cal replicas at {corner}\n", model_header(corner), cells_include(),
                    f".include {ROOT / 'spice' / 'impedance_cal.spice'}\n",
                    solver_options(points, REPLICA_COLD_OPTIONS), "\n",
                    replica_bench(vdd), "\n", control(vdd, "replica", points, REPLICA_PROBES), ".end\n"])


def driver_deck(corner, vdd, points):
    return "".join([f"driver impedance at {corner}\n", model_header(corner), cells_include(),
                    f".include {ROOT / 'spice' / 'driver.spice'}\n",
                    solver_options(points, DRIVER_COLD_OPTIONS), "\n",
                    driver_bench(vdd), "\n", control(vdd, "driver", points, DRIVER_PROBES), ".end\n"])


def run_ngspice(folder, name, text, tag):
    """Runs a deck in batch mode; returns its output and CPU seconds, raising on any failure."""
    try:
        run = ngspice.run(folder, name, text, marks=FAILURE_MARKS, skip=tag)
    except ngspice.SpiceError as error:
        raise ZcalError(str(error)) from None
    check_log(run.log, 0, tag, run.log_path)
    return run.log, run.cpu_s


def run_points(folder, name, make_deck, corner, vdd, points, tag):
    """Runs the cold points and the warm points as two decks; returns both outputs joined and CPU seconds."""
    logs, cpu = [], 0.0
    cold = [point for point in points if point[0] < COLD_C]
    warm = [point for point in points if point[0] >= COLD_C]
    for part, selected in (("cold", cold), ("warm", warm)):
        if selected:
            log, seconds = run_ngspice(folder, f"{name}_{part}", make_deck(corner, vdd, selected), tag)
            logs.append(log)
            cpu += seconds
    return "\n".join(logs), cpu


def check_log(log, returncode, tag, where):
    try:
        ngspice.check(log, returncode, where, marks=FAILURE_MARKS, skip=tag)
    except ngspice.SpiceError as error:
        raise ZcalError(str(error)) from None
    if f"{tag}_done" not in log.split():
        raise ZcalError(f"ngspice stopped before the end of its control block, see {where}")


def parse_points(text, tag, names, expected):
    """Lines 'tag temp code [polarity] values' as {(temp, code, polarity): {name: value}}, exactly the expected keys.

    A key's polarity is None for lines without one.
    """
    points = {}
    with_polarity = any(key[2] is not None for key in expected)
    width = 3 + with_polarity + len(names)
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width:
            raise ZcalError(f"line {number}: {len(fields)} fields in '{line}', not {width}")
        polarity = fields[3] if with_polarity else None
        if with_polarity and polarity not in POLARITIES:
            raise ZcalError(f"line {number}: unknown polarity '{polarity}'")
        try:
            key = (float(fields[1]), int(fields[2]), polarity)
            values = [float(field) for field in fields[3 + with_polarity:]]
        except ValueError:
            raise ZcalError(f"line {number}: unreadable number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ZcalError(f"line {number}: value that is not finite in '{line}'")
        if key in points:
            raise ZcalError(f"line {number}: point {key} given twice")
        points[key] = dict(zip(names, values))
    wanted = set(expected)
    missing = sorted(wanted - set(points), key=str)
    if missing:
        raise ZcalError(f"{len(missing)} operating points missing from the output, first {missing[0]}")
    extra = sorted(set(points) - wanted, key=str)
    if extra:
        raise ZcalError(f"unexpected operating point {extra[0]} in the output")
    return points


def driver_resistances(vdd, v_high, v_low):
    """Pull-up of the side at v_high and pull-down of the side at v_low, from the termination current."""
    if not 0 < v_low < v_high < vdd:
        raise ZcalError(f"pads at {v_high:.4f} V and {v_low:.4f} V are not ordered inside 0 to {vdd} V")
    current = (v_high - v_low) / TERMINATION_OHM
    return (vdd - v_high) / current, v_low / current


def replica_resistances(vdd, i_rext, i_stack):
    """Pull-up and pull-down replica resistances with their outputs held at vdd/2.

    i_rext is the current that the first pull-up replica drives into the held rext node. i_stack is the
    current into the held stack node, the second pull-up replica's less the pull-down replica's, and the
    two pull-up replicas are the same circuit at the same bias.
    """
    i_down = i_rext - i_stack
    if not (i_rext > 0 and i_down > 0):
        raise ZcalError(f"replica currents {i_rext:.4g} A and {i_down:.4g} A are not both positive")
    return vdd / 2 / i_rext, vdd / 2 / i_down


def curves_from_points(corner, vdd, corner_temp, temps, replicas, drivers):
    shape = (len(temps), CODES)
    tables = {name: np.empty(shape) for name in ImpedanceCurves.TABLES}
    for row, temp in enumerate(temps):
        for code in range(CODES):
            replica = replicas[(temp, code, None)]
            up, down = replica_resistances(vdd, replica["i_rext"], replica["i_stack"])
            tables["replica_up_ohm"][row, code] = up
            tables["replica_down_ohm"][row, code] = down
            driver = drivers[(temp, code, "one")]
            up, down = driver_resistances(vdd, driver["v_txp"], driver["v_txn"])
            tables["driver_up_ohm"][row, code] = up
            tables["driver_down_ohm"][row, code] = down
    ratio = float(np.mean([replicas[(float(corner_temp), code, None)]["v_ref"] for code in range(CODES)])) / vdd
    return ImpedanceCurves(corner=corner, vdd=vdd, temperatures_c=temps, reference_ratio=ratio, **tables)


def sweep(corner, folder):
    """Replica and driver resistances at every code, at -40 C, the corner's temperature and 85 C, and the
    CPU seconds of their runs."""
    vdd, corner_temp = corners.conditions(corner)
    temps = sweep_temperatures(corner_temp)
    replica_points = [(temp, code, None) for temp in temps for code in range(CODES)]
    driver_points = [(temp, code, "one") for temp in temps for code in range(CODES)]
    replica_log, replica_cpu = run_points(folder, "replicas", replica_deck, corner, vdd, replica_points, "replica")
    driver_log, driver_cpu = run_points(folder, "driver", driver_deck, corner, vdd, driver_points, "driver")
    print(f"zcal: sweep at {corner} in {replica_cpu:.1f} CPU s (replicas) and {driver_cpu:.1f} CPU s (driver)",
          file=sys.stderr)
    curves = curves_from_points(corner, vdd, corner_temp, temps,
                                parse_points(replica_log, "replica", REPLICA_VALUES, replica_points),
                                parse_points(driver_log, "driver", DRIVER_VALUES, driver_points))
    return curves, replica_cpu + driver_cpu


def sweep_curves(corner, folder):
    return sweep(corner, folder)[0]


@dataclass(frozen=True)
class ReplicaCurves:
    """Replica resistances at every code at one temperature, which is all that the bring-up search reads."""
    vdd: float
    temp_c: float
    replica_up_ohm: np.ndarray
    replica_down_ohm: np.ndarray
    reference_ratio: float
    r_ext_ohm: float = calibration.R_EXT_OHM

    def resistance(self, table, code, temp_c):
        if abs(temp_c - self.temp_c) > 1e-9:
            raise CalibrationError(f"the replicas were swept at {self.temp_c:g} C only, not at {temp_c:g} C")
        if table not in ("replica_up_ohm", "replica_down_ohm"):
            raise CalibrationError(f"no table {table} in a replica sweep")
        if not 0 <= code < CODES or int(code) != code:
            raise CalibrationError(f"code {code} is outside 0 to {CODES - 1}")
        return float(getattr(self, table)[int(code)])

    v_rext = ImpedanceCurves.v_rext
    v_stack = ImpedanceCurves.v_stack
    v_reference = ImpedanceCurves.v_reference


def replica_curves(corner, folder):
    """Replica resistances at the corner's own temperature alone, and the CPU seconds of their run."""
    vdd, corner_temp = corners.conditions(corner)
    points = [(float(corner_temp), code, None) for code in range(CODES)]
    log, cpu = run_points(folder, "replicas", replica_deck, corner, vdd, points, "replica")
    print(f"zcal: replicas at {corner_temp:g} C at {corner} in {cpu:.1f} CPU s", file=sys.stderr)
    parsed = parse_points(log, "replica", REPLICA_VALUES, points)
    tables = np.array([replica_resistances(vdd, parsed[point]["i_rext"], parsed[point]["i_stack"])
                       for point in points])
    ratio = float(np.mean([parsed[point]["v_ref"] for point in points])) / vdd
    if not 0.0 < ratio < 1.0:
        raise ZcalError(f"reference ratio {ratio:.4g} is not between 0 and 1")
    return ReplicaCurves(vdd, float(corner_temp), tables[:, 0], tables[:, 1], ratio), cpu


def side_resistances(vdd, points, temp, code):
    """Pull-up and pull-down of each side at one code, from both data polarities."""
    one = points[(temp, code, "one")]
    zero = points[(temp, code, "zero")]
    txp_up, txn_down = driver_resistances(vdd, one["v_txp"], one["v_txn"])
    txn_up, txp_down = driver_resistances(vdd, zero["v_txn"], zero["v_txp"])
    return {"txp": (txp_up, txp_down), "txn": (txn_up, txn_down)}


def calibrated_codes(curves, temp):
    """Pull-up and pull-down codes of the search with the comparator offset at each end of its bound."""
    codes = {}
    for sign, offset in (("plus", OFFSET_BOUND_V), ("minus", -OFFSET_BOUND_V)):
        up, down, failed = calibration.calibrate(curves, Comparator(offset_v=offset), temp, bits=BITS)
        codes[sign] = (up, down, failed)
    return codes


def measure(corner, folder, curves, codes):
    """Driver impedance of each side at the calibrated codes and at mid code, at every swept temperature.

    Codes pu and pd are set together, so each point reads the pull-up at its pu code and the pull-down at
    its pd code; a pair with unequal codes takes one point for each.
    """
    vdd = curves.vdd
    wanted = sorted({code for up, down, _ in codes.values() for code in (up, down)} | {MID_CODE})
    points = [(temp, code, polarity)
              for temp in curves.temperatures_c for code in wanted for polarity in POLARITIES]
    log, cpu = run_points(folder, "measure", driver_deck, corner, vdd, points, "driver")
    parsed = parse_points(log, "driver", DRIVER_VALUES, points)

    # the sweep and this run must agree where they share a point
    for temp in curves.temperatures_c:
        for code in wanted:
            point = parsed[(temp, code, "one")]
            up, _ = driver_resistances(vdd, point["v_txp"], point["v_txn"])
            if abs(up / curves.driver_up(code, temp) - 1) > 1e-3:
                raise ZcalError(f"driver pull-up at code {code}, {temp:g} C differs between sweep and measurement")
    return {(temp, code): side_resistances(vdd, parsed, temp, code)
            for temp in curves.temperatures_c for code in wanted}, cpu


def report(corner_temp, curves, codes, impedance):
    """Figure lines: calibrated impedance for each side and sign, raw impedance, and the other temperatures."""
    lines = []
    notes = []
    for sign in ("plus", "minus"):
        up, down, failed = codes[sign]
        lines.append(f"pu_code_{sign} = {up}")
        lines.append(f"pd_code_{sign} = {down}")
        lines.append(f"cal_failed_{sign} = {int(failed)}")
    for kind, index in (("up", 0), ("down", 1)):
        for sign in ("plus", "minus"):
            code = codes[sign][index]
            for side in ("txp", "txn"):
                value = impedance[(corner_temp, code)][side][index]
                lines.append(f"r_{kind}_ohm = {value:.3f}")
                notes.append(f"r_{kind}_ohm {side} offset {sign} {OFFSET_BOUND_V * 1e3:g} mV, code {code}: {value:.3f}")
    for kind, index in (("up", 0), ("down", 1)):
        for side in ("txp", "txn"):
            value = impedance[(corner_temp, MID_CODE)][side][index]
            lines.append(f"r_{kind}_raw_ohm = {value:.3f}")
            notes.append(f"r_{kind}_raw_ohm {side} code {MID_CODE}: {value:.3f}")
    for temp in curves.temperatures_c:
        if temp == corner_temp:
            continue
        end = "cold" if temp < corner_temp else "hot"
        for kind, index in (("up", 0), ("down", 1)):
            for sign in ("plus", "minus"):
                code = codes[sign][index]
                for side in ("txp", "txn"):
                    value = impedance[(temp, code)][side][index]
                    lines.append(f"r_{kind}_{end}_ohm = {value:.3f}")
                    notes.append(f"r_{kind}_{end}_ohm {side} offset {sign}, code {code} at {temp:g} C: {value:.3f}")
    return lines, notes


def largest_step_pct(curves, temp, table, low, high):
    """Largest step between adjacent codes from low to high, in % of the value at the lower code."""
    values = np.array([curves.resistance(table, code, temp) for code in range(low, high + 1)])
    return float(np.max(np.abs(np.diff(values)) / values[:-1]) * 100)


def reachable_steps(curves):
    """Largest driver step over the codes the search reaches at any swept temperature and either offset bound.

    Returns {"up": (percent, lowest code, highest code), "down": ...}; the step above the highest code counts,
    because the target lies between a reached code and the next.
    """
    reached = {"up": [], "down": []}
    for temp in curves.temperatures_c:
        for up, down, _ in calibrated_codes(curves, temp).values():
            reached["up"].append(up)
            reached["down"].append(down)
    steps = {}
    for kind, table in (("up", "driver_up_ohm"), ("down", "driver_down_ohm")):
        low, high = min(reached[kind]), max(reached[kind])
        top = min(high + 1, CODES - 1)
        if top == low:
            low = max(low - 1, 0)
        percent = max(largest_step_pct(curves, temp, table, low, top) for temp in curves.temperatures_c)
        steps[kind] = (percent, low, high)
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default build/zcal/CORNER)")
    parser.add_argument("--curves", help="also write the swept curves to this JSON file")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "zcal" / args.corner)
    try:
        curves, sweep_cpu = sweep(args.corner, folder)
        _, corner_temp = corners.conditions(args.corner)
        codes = calibrated_codes(curves, corner_temp)
        impedance, cpu = measure(args.corner, folder, curves, codes)
    except (ZcalError, CalibrationError) as error:
        print(f"zcal: {error}", file=sys.stderr)
        return 1
    if args.curves:
        curves.save(args.curves)

    lines, notes = report(corner_temp, curves, codes, impedance)
    for kind, (percent, low, high) in reachable_steps(curves).items():
        lines.append(f"step_{kind}_max_pct = {percent:.3f}")
        notes.append(f"step_{kind}_max_pct over codes {low} to {high + 1} at every swept temperature: {percent:.3f}")
    for note in notes:
        print(f"zcal: {note}", file=sys.stderr)
    print(f"zcal: driver measured at {len(impedance)} code and temperature points in {cpu:.1f} CPU s",
          file=sys.stderr)
    print(f"zcal at {args.corner}: {sweep_cpu + cpu:.1f} CPU s of ngspice runs", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
