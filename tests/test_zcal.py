import numpy as np
import pytest

from romux import calibration, corners, zcal
from romux.calibration import CODES
from romux.zcal import ZcalError

VDD = 1.8


def driver_line(temp, code, polarity, v_txp, v_txn):
    return f"driver {temp:g} {code} {polarity} {v_txp:.9g} {v_txn:.9g}"


def replica_line(temp, code, i_rext, i_stack, v_ref):
    return f"replica {temp:g} {code} {i_rext:.9g} {i_stack:.9g} {v_ref:.9g}"


def pads(r_up, r_down):
    """Pad voltages of a side pulling up through r_up into 100 ohm and a side pulling down through r_down."""
    current = VDD / (r_up + zcal.TERMINATION_OHM + r_down)
    return VDD - current * r_up, current * r_down


def replica_currents(r_up, r_down):
    i_up = VDD / 2 / r_up
    return i_up, i_up - VDD / 2 / r_down


def test_driver_resistances_known_answer():
    v_high, v_low = pads(40.0, 60.0)
    up, down = zcal.driver_resistances(VDD, v_high, v_low)
    assert up == pytest.approx(40.0, rel=1e-9)
    assert down == pytest.approx(60.0, rel=1e-9)


def test_driver_resistances_reject_unordered_pads():
    v_high, v_low = pads(50.0, 50.0)
    with pytest.raises(ZcalError):
        zcal.driver_resistances(VDD, v_low, v_high)
    with pytest.raises(ZcalError):
        zcal.driver_resistances(VDD, VDD + 0.01, v_low)


def test_replica_resistances_known_answer():
    up, down = zcal.replica_resistances(VDD, *replica_currents(250.0, 300.0))
    assert up == pytest.approx(250.0, rel=1e-9)
    assert down == pytest.approx(300.0, rel=1e-9)
    # a pull-down stronger than the pull-up replica draws current out of the held node
    up, down = zcal.replica_resistances(VDD, *replica_currents(300.0, 250.0))
    assert (up, down) == (pytest.approx(300.0), pytest.approx(250.0))


def test_replica_resistances_reject_reversed_current():
    i_rext, i_stack = replica_currents(250.0, 250.0)
    with pytest.raises(ZcalError):
        zcal.replica_resistances(VDD, -i_rext, i_stack)


def test_side_resistances_keep_sides_apart():
    points = {(27.0, 5, "one"): dict(zip(zcal.DRIVER_VALUES, pads(45.0, 55.0))),
              (27.0, 5, "zero"): dict(zip(zcal.DRIVER_VALUES, reversed(pads(48.0, 52.0))))}
    sides = zcal.side_resistances(VDD, points, 27.0, 5)
    assert sides["txp"] == (pytest.approx(45.0), pytest.approx(52.0))
    assert sides["txn"] == (pytest.approx(48.0), pytest.approx(55.0))


def test_parse_points_reads_every_value():
    expected = [(-40.0, 0, "one"), (-40.0, 0, "zero")]
    text = "\n".join(["Circuit: driver", driver_line(-40, 0, "one", 1.35, 0.45),
                      "Note: Dynamic gmin stepping completed", driver_line(-40, 0, "zero", 0.46, 1.34)])
    points = zcal.parse_points(text, "driver", zcal.DRIVER_VALUES, expected)
    assert points[(-40.0, 0, "one")] == {"v_txp": 1.35, "v_txn": 0.45}
    assert points[(-40.0, 0, "zero")] == {"v_txp": 0.46, "v_txn": 1.34}


def test_parse_points_without_polarity():
    expected = [(85.0, 63, None)]
    points = zcal.parse_points(replica_line(85, 63, 3.6e-3, 6e-4, 0.9), "replica", zcal.REPLICA_VALUES, expected)
    assert points[(85.0, 63, None)]["i_stack"] == pytest.approx(6e-4)


@pytest.mark.parametrize("text", [
    "",
    "driver 27 0 one 1.35",
    "driver 27 0 one 1.35 0.45 0.1",
    "driver 27 0 one 1.35 O.45",
    "driver 27 0 one 1.35 nan",
    "driver 27 0 one 1.35 inf",
    "driver 27 0 sideways 1.35 0.45",
    "driver 27 0 one 1.35 0.45\ndriver 27 0 one 1.35 0.45",
    "driver 27 0 one 1.35 0.45\ndriver 27 1 one 1.35 0.45",
    "driver 27 1 one 1.35 0.45",
])
def test_parse_points_rejects_garbled_or_missing_output(text):
    with pytest.raises(ZcalError):
        zcal.parse_points(text, "driver", zcal.DRIVER_VALUES, [(27.0, 0, "one")])


@pytest.mark.parametrize("log, returncode", [
    ("driver 27 0 one 1.35 0.45\ndriver_done", 1),
    ("Error: unknown subckt: xdriver\ndriver_done", 0),
    ("doAnalyses: iteration limit reached\nop simulation(s) aborted\ndriver_done", 0),
    ("driver 27 0 one 1.35 0.45\n", 0),
])
def test_check_log_fails_on_any_ngspice_failure(log, returncode):
    with pytest.raises(ZcalError):
        zcal.check_log(log, returncode, "driver", "test.log")


def test_check_log_passes_a_clean_run():
    zcal.check_log("Note: Starting dynamic gmin stepping\ndriver 27 0 one 1.35 0.45\ndriver_done\n", 0,
                   "driver", "test.log")


def test_sweep_temperatures():
    assert zcal.sweep_temperatures(27) == (-40.0, 27.0, 85.0)
    assert zcal.sweep_temperatures(-40) == (-40.0, 85.0)
    assert zcal.sweep_temperatures(85) == (-40.0, 85.0)


def synthetic_logs(temps, scale):
    """Replica and driver outputs for curves falling linearly with code, higher by scale each degree."""
    replicas, drivers = [], []
    for temp in temps:
        factor = 1 + scale * (temp - 27)
        for code in range(CODES):
            r_up = (325.0 - 150.0 * code / 63) * factor
            r_down = r_up * 1.02
            replicas.append(replica_line(temp, code, *replica_currents(r_up, r_down), VDD / 2))
            drivers.append(driver_line(temp, code, "one", *pads(r_up / 5, r_down / 5)))
    return "\n".join(replicas + ["replica_done"]), "\n".join(drivers + ["driver_done"])


def test_sweep_curves_from_ngspice_output(monkeypatch, tmp_path):
    replica_log, driver_log = synthetic_logs((-40.0, 27.0, 85.0), 1e-3)
    monkeypatch.setattr(zcal, "run_points",
                        lambda folder, name, deck, corner, vdd, points, tag:
                        (replica_log if tag == "replica" else driver_log, 0.0))
    curves = zcal.sweep_curves("tt", tmp_path)
    assert curves.temperatures_c == (-40.0, 27.0, 85.0)
    assert curves.reference_ratio == pytest.approx(0.5)
    assert curves.resistance("replica_up_ohm", 0, 27) == pytest.approx(325.0, rel=1e-6)
    assert curves.resistance("replica_down_ohm", 63, 85) == pytest.approx(175.0 * 1.058 * 1.02, rel=1e-6)
    assert curves.driver_up(63, -40) == pytest.approx(35.0 * 0.933, rel=1e-6)
    assert curves.driver_down(0, 27) == pytest.approx(65.0 * 1.02, rel=1e-6)


def test_sweep_curves_fails_on_a_missing_point(monkeypatch, tmp_path):
    replica_log, driver_log = synthetic_logs((-40.0, 27.0, 85.0), 1e-3)
    driver_log = "\n".join(line for line in driver_log.splitlines() if not line.startswith("driver 85 17 "))
    monkeypatch.setattr(zcal, "run_points",
                        lambda folder, name, deck, corner, vdd, points, tag:
                        (replica_log if tag == "replica" else driver_log, 0.0))
    with pytest.raises(ZcalError, match="missing"):
        zcal.sweep_curves("tt", tmp_path)


def test_report_names_each_side_and_sign():
    codes = {"plus": (40, 30, False), "minus": (20, 35, False)}
    impedance = {}
    for temp in (-40.0, 27.0, 85.0):
        for code in (20, 30, 35, 40, zcal.MID_CODE):
            # up and down differ, and so do the sides, so a swap shows
            impedance[(temp, code)] = {"txp": (100 + code + temp / 1000, 200 + code), "txn": (300 + code, 400 + code)}
    curves = type("Curves", (), {"temperatures_c": (-40.0, 27.0, 85.0)})()
    lines, _ = zcal.report(27.0, curves, codes, impedance)
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    assert values["r_up_ohm"] == [pytest.approx(140.027), 340.0, pytest.approx(120.027), 320.0]
    assert values["r_down_ohm"] == [230.0, 430.0, 235.0, 435.0]
    assert values["r_up_raw_ohm"] == [pytest.approx(132.027), 332.0]
    assert values["r_down_raw_ohm"] == [232.0, 432.0]
    assert values["r_up_cold_ohm"][0] == pytest.approx(139.96)
    assert values["r_down_hot_ohm"] == [230.0, 430.0, 235.0, 435.0]
    assert values["pu_code_plus"] == [40] and values["pd_code_minus"] == [35]


def test_largest_step():
    temps = (27.0,)
    values = np.array([100.0 - code for code in range(CODES)])
    values[10] = 95.0
    curves = zcal.ImpedanceCurves(corner="test", vdd=VDD, temperatures_c=temps, replica_up_ohm=[values],
                                  replica_down_ohm=[values], driver_up_ohm=[values], driver_down_ohm=[values],
                                  reference_ratio=0.5)
    # code 9 at 91 ohm to code 10 at 95 ohm, then 95 to 89; past that the last step, 38 to 37, is largest
    assert zcal.largest_step_pct(curves, 27.0, "driver_up_ohm", 0, 63) == pytest.approx(600 / 95)
    assert zcal.largest_step_pct(curves, 27.0, "driver_up_ohm", 11, 63) == pytest.approx(100 / 38)
    assert zcal.largest_step_pct(curves, 27.0, "driver_up_ohm", 11, 40) == pytest.approx(100 / 61)


def test_main_fails_when_a_simulation_fails(monkeypatch, tmp_path, capsys):
    def broken(corner, folder):
        raise ZcalError("ngspice reported 'Error: no such vector'")
    monkeypatch.setattr(zcal, "sweep", broken)
    assert zcal.main(["--corner", "tt", "--folder", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_reachable_steps_cover_every_temperature():
    code = np.arange(CODES)
    cold = 325.0 - 150.0 * code / 63
    hot = cold * 1.1
    # the hot curves reach 250 ohm near code 41 and the cold ones near 31; a step of 20% sits inside that
    # range on the hot pull-down, and one outside it on the hot pull-up
    up_hot = hot / 5
    up_hot[60] *= 1.2
    down_hot = hot / 5
    down_hot[36] *= 1.2
    curves = zcal.ImpedanceCurves(corner="test", vdd=VDD, temperatures_c=(-40, 85),
                                  replica_up_ohm=[cold, hot], replica_down_ohm=[cold, hot],
                                  driver_up_ohm=[cold / 5, up_hot], driver_down_ohm=[cold / 5, down_hot],
                                  reference_ratio=0.5)
    steps = zcal.reachable_steps(curves)
    assert steps["up"][1] < 31 and 41 < steps["up"][2] < 50
    assert steps["up"][0] < 1.2
    assert steps["down"][0] == pytest.approx(100 * (1.2 * cold[36] / cold[35] - 1))


def test_a_signoff_bench_serves_its_own_corner_only(monkeypatch):
    # signoff's header and settings serve its own corner, which may be a project corner; others come
    # from the locked table
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_low_supply_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert corners.conditions("ff_low_supply_hot") == (1.71, 85.0)
    assert "header.spice" in zcal.model_header("ff_low_supply_hot")
    assert corners.conditions("ss_cold") == (1.71, -40.0)
    assert "header.spice" not in zcal.model_header("ss_cold") and ".temp -40" in zcal.model_header("ss_cold")
    with pytest.raises(SystemExit, match="nokit"):
        corners.conditions("nokit")


def test_replica_curves_reach_the_codes_of_the_whole_sweep(monkeypatch, tmp_path):
    replica_log, driver_log = synthetic_logs((-40.0, 27.0, 85.0), 1e-3)
    monkeypatch.setattr(zcal, "run_points",
                        lambda folder, name, deck, corner, vdd, points, tag:
                        (replica_log if tag == "replica" else driver_log, 0.0))
    curves = zcal.sweep_curves("tt", tmp_path)

    # the corner's own temperature alone, so the other lines of the log are not expected
    lines = [line for line in replica_log.splitlines() if line.startswith("replica 27 ")]
    monkeypatch.setattr(zcal, "run_points", lambda folder, name, deck, corner, vdd, points, tag:
                        ("\n".join(lines), 2.5))
    replicas, cpu = zcal.replica_curves("tt", tmp_path)
    assert cpu == 2.5
    assert replicas.resistance("replica_up_ohm", 0, 27.0) == pytest.approx(325.0, rel=1e-6)
    for offset in (0.0, 0.015, -0.015):
        comparator = calibration.Comparator(offset_v=offset)
        assert calibration.calibrate(replicas, comparator, 27.0) == calibration.calibrate(curves, comparator, 27.0)
    with pytest.raises(calibration.CalibrationError):
        replicas.resistance("replica_up_ohm", 0, 85.0)
    with pytest.raises(calibration.CalibrationError):
        replicas.resistance("driver_up_ohm", 0, 27.0)


def test_replica_curves_fail_on_a_missing_code(monkeypatch, tmp_path):
    replica_log, _ = synthetic_logs((27.0,), 0.0)
    lines = [line for line in replica_log.splitlines() if not line.startswith("replica 27 40 ")]
    monkeypatch.setattr(zcal, "run_points", lambda folder, name, deck, corner, vdd, points, tag:
                        ("\n".join(lines), 1.0))
    with pytest.raises(ZcalError, match="missing"):
        zcal.replica_curves("tt", tmp_path)
