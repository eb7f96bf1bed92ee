import pytest

from romux import flow_bench


def check_section(names, what):
    if not names:
        return []
    count = len(names)
    if what == "endpoint":
        header = f"unconstrained endpoint{'' if count == 1 else 's'}"
    else:
        header = f"{what} port{'' if count == 1 else 's'} missing set_{what}_delay"
    return [f"Warning: There {'is' if count == 1 else 'are'} {count} {header}."] + [f"  {name}" for name in names]


def unconstrained_section(endpoints=(), inputs=(), outputs=()):
    lines = ["flow_timing unconstrained_report begin"]
    lines += check_section(inputs, "input") + check_section(outputs, "output") + check_section(endpoints, "endpoint")
    return lines + ["flow_timing unconstrained_report end"]


def timing_output(setup=0.111e-9, hold=0.095e-9, late=(2.94e-9, 2.80e-9), early=(2.85e-9, 3.00e-9),
                  unconstrained=(), crossing_kind="bounded", skip=(), section=None):
    lines = ["Found 3 unannotated drivers.", " _2598_/HI", " clkload0/Y", " reg_write_data[9]",
             "Found 0 partially unannotated drivers."]
    lines += ["flow_timing unloaded _2598_/HI", "flow_timing unloaded clkload0/Y",
              "flow_timing unloaded reg_write_data[9]"]
    lines += unconstrained_section(unconstrained) if section is None else section
    lines += ["flow_timing port data[15] output", "flow_timing port clk_par input", "flow_timing port VDD power"]
    figures = {
        "setup_slack": f"{setup}",
        "hold_slack": f"{hold}",
        "data_setup_slack": "5.2e-10",
        "data_setup_arrival": "2.2e-9",
        "data_hold_slack": "5.2e-9",
        "data_hold_arrival": "8.3e-9",
        "crossing": f"into_par words.write_gray_sync1.q[0]$_DFF_PN0_/D {crossing_kind} 5.2e-9",
        "derate_late": f"pin/D {late[0]} {late[1]}",
        "derate_early": f"pin/D {early[0]} {early[1]}",
        "done": "1",
    }
    lines += [f"flow_timing {name} {value}" for name, value in figures.items() if name not in skip]
    return "\n".join(lines) + "\n"


def test_figures_in_ns():
    timing = flow_bench.parse_timing("slow", timing_output())
    assert timing.setup_slack_ns == pytest.approx(0.111)
    assert timing.hold_slack_ns == pytest.approx(0.095)
    assert timing.data_setup_slack_ns == pytest.approx(0.52)
    assert timing.crossings == [("into_par", "words.write_gray_sync1.q[0]$_DFF_PN0_/D", "bounded", pytest.approx(5.2))]
    assert flow_bench.faults(timing) == []


def test_negative_slack_keeps_its_sign():
    timing = flow_bench.parse_timing("slow", timing_output(setup=-0.2e-9, hold=-0.01e-9))
    assert timing.setup_slack_ns == pytest.approx(-0.2)
    assert timing.hold_slack_ns == pytest.approx(-0.01)


@pytest.mark.parametrize("late, early, expected", [
    ((2.94e-9, 2.80e-9), (2.85e-9, 3.00e-9), 5.0),
    ((2.968e-9, 2.80e-9), (2.85e-9, 3.00e-9), 5.0),
    ((2.94e-9, 2.80e-9), (2.82e-9, 3.00e-9), 5.0),
    ((2.912e-9, 2.80e-9), (2.85e-9, 3.00e-9), 4.0),
    ((2.94e-9, 2.80e-9), (2.88e-9, 3.00e-9), 4.0),
])
def test_derate_is_the_smaller_of_late_and_early(late, early, expected):
    timing = flow_bench.parse_timing("fast", timing_output(late=late, early=early))
    assert timing.derate_pct == pytest.approx(expected, abs=1e-9)


def test_no_derate_reads_zero():
    timing = flow_bench.parse_timing("slow", timing_output(late=(2.8e-9, 2.8e-9), early=(3e-9, 3e-9)))
    assert timing.derate_pct == pytest.approx(0.0)


def test_clean_report_has_no_unconstrained_endpoints():
    timing = flow_bench.parse_timing("slow", timing_output())
    assert timing.unconstrained == []


def test_unconstrained_endpoints_inputs_and_outputs_are_counted_once():
    section = unconstrained_section(endpoints=("data[3]", "data[2]", "serial.count[0]$_DFF_PN0_/D"),
                                    inputs=("cmp_out",), outputs=("data[3]", "data[2]"))
    timing = flow_bench.parse_timing("slow", timing_output(section=section))
    assert timing.unconstrained == ["cmp_out", "data[2]", "data[3]", "serial.count[0]$_DFF_PN0_/D"]


def test_unconstrained_endpoints_are_left_to_their_figure():
    timing = flow_bench.parse_timing("slow", timing_output(unconstrained=("data[3]",)))
    assert timing.unconstrained == ["data[3]"]
    assert flow_bench.faults(timing) == []


def test_other_check_warnings_stay_apart_from_the_count():
    text = timing_output().replace("flow_timing unconstrained_report end",
                                   "flow_timing unconstrained_report end\n"
                                   "Warning: There is 1 clock pin that is not clocked.\n  words.read_q[0]/CLK")
    timing = flow_bench.parse_timing("slow", text)
    assert timing.unconstrained == []
    assert len(flow_bench.faults(timing)) == 2


def test_missing_data_check_faults_unless_the_data_are_unconstrained():
    skip = ("data_setup_slack", "data_setup_arrival")
    timing = flow_bench.parse_timing("slow", timing_output(skip=skip))
    assert flow_bench.faults(timing) == ["slow: no setup check on data[15:0] at mux16to4"]
    timing = flow_bench.parse_timing("slow", timing_output(unconstrained=("data[3]",), skip=skip))
    assert flow_bench.faults(timing) == []


def test_missing_unconstrained_report_fails():
    with pytest.raises(flow_bench.FlowError, match="no single report"):
        flow_bench.parse_timing("slow", timing_output(section=[]))
    with pytest.raises(flow_bench.FlowError, match="no single report"):
        flow_bench.parse_timing("slow", timing_output(section=["flow_timing unconstrained_report begin"]))


@pytest.mark.parametrize("section", [
    ["flow_timing unconstrained_report end", "flow_timing unconstrained_report begin"],
    unconstrained_section(endpoints=("data[3]", "data[2]"))[:-2] + ["flow_timing unconstrained_report end"],
    ["flow_timing unconstrained_report begin", "Warning: There are 2 unconstrained endpoint pins.",
     "  data[3]", "  data[2]", "flow_timing unconstrained_report end"],
    ["flow_timing unconstrained_report begin", "  data[3]", "flow_timing unconstrained_report end"],
    ["flow_timing unconstrained_report begin", "Error: no design", "flow_timing unconstrained_report end"],
])
def test_garbled_unconstrained_report_fails(section):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_timing("slow", timing_output(section=section))


def test_crossing_timed_as_synchronous_faults():
    timing = flow_bench.parse_timing("slow", timing_output(crossing_kind="timed"))
    assert any("synchronous" in line for line in flow_bench.faults(timing))


def test_constraint_matching_nothing_faults():
    text = "[WARNING STA-0363] pin 'words.write_gray_first*/D' not found.\n" + timing_output()
    timing = flow_bench.parse_timing("slow", text)
    assert any("not found" in line for line in flow_bench.faults(timing))


def test_loaded_net_without_parasitics_faults():
    text = timing_output().replace("flow_timing unloaded clkload0/Y", "flow_timing loaded_unannotated _0817_/Y")
    timing = flow_bench.parse_timing("slow", text)
    assert flow_bench.faults(timing)


@pytest.mark.parametrize("missing", ["done", "setup_slack", "hold_slack", "derate_early"])
def test_missing_figure_fails(missing):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_timing("slow", timing_output(skip=(missing,)))


def test_garbled_figure_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_timing("slow", timing_output().replace("flow_timing setup_slack 1.11e-10",
                                                                "flow_timing setup_slack n/a"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_timing("slow", timing_output(setup=1e30))


def route_files(tmp_path, entries, final):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("".join(f"violation type: Metal Spacing\n\tsrcs: net:a net:b\n\tbbox = (0, 0) - (1, 1) "
                              f"on Layer met2\n" for _ in range(entries)))
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 25.\n"
                   f"[INFO DRT-0199]   Number of violations = {final}.\n")
    return report, log


def test_route_violations_counted(tmp_path):
    assert flow_bench.route_violations(*route_files(tmp_path, 0, 0)) == 0
    assert flow_bench.route_violations(*route_files(tmp_path, 2, 2)) == 2


def test_route_report_disagreeing_with_its_log_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(*route_files(tmp_path, 0, 2))


def test_missing_route_report_fails(tmp_path):
    report, log = route_files(tmp_path, 0, 0)
    report.unlink()
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(report, log)


def test_library_from_the_configuration(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "slow.lib").write_text("library (slow) { }\n")
    config = tmp_path / "config.mk"
    config.write_text("ROMUX_LIB := $(PDK_ROOT)/lib\nexport SLOW_LIB_FILES = $(ROMUX_LIB)/slow.lib\n")
    assert flow_bench.library("slow", config) == folder / "slow.lib"
    with pytest.raises(flow_bench.FlowError):
        flow_bench.library("fast", config)


def size_files(tmp_path, monkeypatch, time_line="300.00 s wall, 590.50 s user, 9.50 s system"):
    metrics = tmp_path / "6_report.json"
    metrics.write_text('{"finish__design__instance__count__stdcell": 2710, '
                       '"finish__design__instance__count__class:tap_cell": 773, '
                       '"finish__design__instance__area__stdcell": 25059.0, '
                       '"finish__design__instance__area__class:tap_cell": 967.0, '
                       '"finish__design__instance__count__class:sequential_cell": 459, '
                       '"finish__design__die__area": 63673}')
    (tmp_path / "time.txt").write_text(time_line + "\n")
    monkeypatch.setattr(flow_bench, "METRICS", metrics)
    monkeypatch.setattr(flow_bench, "FLOW_TIME", tmp_path / "time.txt")


def test_size_leaves_out_tap_cells(tmp_path, monkeypatch):
    size_files(tmp_path, monkeypatch)
    size = flow_bench.size_and_cost()
    assert size["cells"] == 1937
    assert size["cell_area_um2"] == pytest.approx(24092.0)
    assert size["flops"] == 459
    assert size["flow_wall_s"] == 300.0
    assert size["flow_cpu_s"] == pytest.approx(600.0)


def test_garbled_flow_time_fails(tmp_path, monkeypatch):
    size_files(tmp_path, monkeypatch, time_line="Command exited with non-zero status 2")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.size_and_cost()


def test_missing_metrics_fail(tmp_path, monkeypatch):
    size_files(tmp_path, monkeypatch)
    (tmp_path / "6_report.json").unlink()
    with pytest.raises(flow_bench.FlowError):
        flow_bench.size_and_cost()


def test_latch_timing_from_the_current_netlist_passes(tmp_path):
    fragment = tmp_path / "mux16to4_timing.sdc"
    fragment.write_text(f"# netlist sha256 {flow_bench.latch_timing.netlist_digest()}\nset x 1\n")
    flow_bench.check_latch_timing(fragment)


def test_latch_timing_from_another_netlist_fails_the_bench(tmp_path, monkeypatch, capsys):
    fragment = tmp_path / "mux16to4_timing.sdc"
    fragment.write_text(f"# netlist sha256 {'0' * 64}\nset x 1\n")
    monkeypatch.setattr(flow_bench, "LATCH_TIMING", fragment)
    assert flow_bench.main(["--folder", str(tmp_path / "bench")]) == 1
    assert f"{fragment} was made from another mux16to4 netlist" in capsys.readouterr().err


def test_latch_timing_without_a_digest_fails(tmp_path):
    fragment = tmp_path / "mux16to4_timing.sdc"
    fragment.write_text("set x 1\n")
    with pytest.raises(flow_bench.FlowError, match="digest"):
        flow_bench.check_latch_timing(fragment)
