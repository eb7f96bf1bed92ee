import json
import os

import pytest

from romux import ci_cost

START = 1.8e9
LANE_LINE = ("lane at tt: 300 CPU s of block runs, model and logic, then 175 UI in 525 CPU s (3.00 a UI), "
             "latency 9 UI")
FLOW_LINES = ("slow: setup 0.212 ns, hold 0.179 ns, derate 5.00% late and 5.00% early, 3.0 CPU s\n"
              "fast: setup 2.147 ns, hold 0.151 ns, derate 5.00% late and 5.00% early, 2.9 CPU s\n")


def logged_run(folder, name, text, start, seconds, command_line="cd . && true"):
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.cmd", folder / name
    command.write_text(command_line + "\n")
    log.write_text(text)
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def signoff_folders(root, lane_text=LANE_LINE + "\n"):
    slice_run = root / "romux"
    logged_run(slice_run / "spec" / "lane" / "tt", "command.log", "errors = 0\n" + lane_text, START, 900)
    logged_run(slice_run / "spec" / "idle" / "ss", "run.log", "current_ua = 41.2\n", START, 60)
    logged_run(slice_run / "spec" / "flow" / "tt", "command.log", "make: Nothing to be done for 'flow'.\n"
               + FLOW_LINES + "flow_wall_s = 379.46\nflow_cpu_s = 379.16\n", START, 7)
    fault = slice_run / "faults" / "flow_output_constraint"
    logged_run(fault, "patch.log", "patching file flow/romux_logic.sdc\n", START, 1)
    logged_run(fault, "run.log", "SIGNOFF FAIL\n", START + 1, 20, "cd copy && signoff run --only =spec -j 2")
    logged_run(fault / "run" / "spec" / "flow" / "tt", "command.log", FLOW_LINES, START + 2, 8)
    logged_run(fault / "run" / "cells" / "inv", "extract.log", "done\n", START + 10, 4)
    (slice_run / "report.json").write_text(json.dumps(
        {"checks": {"faults": {"items": [{"name": "flow_output_constraint", "status": "pass"}]}}}))
    (slice_run / "cores.txt").write_text("8\n")
    stage_run = root / "fullrate_stage"
    logged_run(stage_run / "spec" / "fullrate" / "tt", "run.log", "errors = 0\n", START, 30)
    (stage_run / "report.json").write_text(json.dumps({"checks": {}}))
    (stage_run / "cores.txt").write_text("1\n")
    return root


def rows(costs):
    return {(cost.item, cost.corner): cost for cost in costs}


def test_lane_rate_from_its_own_line(tmp_path):
    assert ci_cost.lane_cpu_per_ui(signoff_folders(tmp_path)) == pytest.approx(3.0)


def test_lane_rate_from_the_lane_closing_line(tmp_path):
    lines = ("lane at tt: 385 CPU s of block runs, model and logic, then 203 UI in 698 CPU s, 1083 CPU s in all, "
             "latency 9 UI\nlane at tt: 3.445 CPU s a UI\n")
    signoff_folders(tmp_path, lane_text=lines)
    assert ci_cost.lane_cpu_per_ui(tmp_path) == pytest.approx(3.445)
    costs = rows(ci_cost.configuration_costs(tmp_path / "romux"))
    assert costs[("romux lane", "tt")].cpu_s == pytest.approx(1083.0)


def test_zcal_counts_its_own_runs(tmp_path):
    signoff_folders(tmp_path)
    logged_run(tmp_path / "romux" / "spec" / "zcal" / "ss", "command.log",
               "zcal: sweep at ss in 7.3 CPU s (replicas) and 87.9 CPU s (driver)\n"
               "zcal at ss: 138.8 CPU s of ngspice runs\nr_up_ohm = 49.1\n", START, 150)
    costs = rows(ci_cost.configuration_costs(tmp_path / "romux"))
    assert costs[("romux zcal", "ss")].cpu_s == pytest.approx(138.8)


def test_lane_rate_from_a_figure_line(tmp_path):
    signoff_folders(tmp_path, lane_text="lane_cpu_s_per_ui = 2.42\n")
    assert ci_cost.lane_cpu_per_ui(tmp_path) == pytest.approx(2.42)


def test_missing_lane_line_fails(tmp_path):
    signoff_folders(tmp_path, lane_text="lane at tt: 175 UI in 525 CPU s, latency 9 UI\n")
    with pytest.raises(ci_cost.CostError, match="a UI"):
        ci_cost.lane_cpu_per_ui(tmp_path)
    assert ci_cost.main([str(tmp_path)]) == 1


def test_bench_runs_in_cpu_and_lane_ui(tmp_path, capsys):
    signoff_folders(tmp_path)
    costs = rows(ci_cost.configuration_costs(tmp_path / "romux"))
    lane = costs[("romux lane", "tt")]
    assert lane.cpu_s == pytest.approx(825.0)
    assert lane.wall_s == pytest.approx(900.0)
    assert lane.source.startswith("own count")
    idle = costs[("romux idle", "ss")]
    assert idle.cpu_s == pytest.approx(60.0)
    assert idle.source.startswith("busy time")

    assert ci_cost.main([str(tmp_path)]) == 0
    table = capsys.readouterr().out
    assert "| romux lane | tt | 825 | 275 | 900 | own count, 1 run |" in table
    assert "| romux idle | ss | 60 | 20 | 60 | busy time, 1 run |" in table
    assert "| fullrate_stage fullrate | tt | 30 | 10 | 30 | busy time, 1 run |" in table


def test_flow_build_beside_signoff_from_the_bench_figures(tmp_path, capsys):
    signoff_folders(tmp_path)
    flow = rows(ci_cost.configuration_costs(tmp_path / "romux"))[("romux flow", "tt")]
    assert flow.cpu_s == pytest.approx(5.9)
    assert ci_cost.main([str(tmp_path)]) == 0
    assert "| romux flow build beside signoff |  | 379 | 126 | 379 | own count, 1 run |" in capsys.readouterr().out


def test_flow_built_by_the_bench_is_in_its_own_count(tmp_path):
    signoff_folders(tmp_path)
    logged_run(tmp_path / "romux" / "spec" / "flow" / "tt", "command.log",
               "flow: 380.00 s wall, 360.50 s user, 18.50 s system\n" + FLOW_LINES
               + "flow_wall_s = 380\nflow_cpu_s = 379\n", START, 390)
    flow = rows(ci_cost.configuration_costs(tmp_path / "romux"))[("romux flow", "tt")]
    assert flow.cpu_s == pytest.approx(384.9)
    assert ci_cost.flow_build_cost(tmp_path / "romux") == []


def test_flow_bench_without_its_figures_fails(tmp_path):
    signoff_folders(tmp_path)
    (tmp_path / "romux" / "spec" / "flow" / "tt" / "command.log").write_text("flow bench: no routed result\n")
    with pytest.raises(ci_cost.CostError, match="flow_cpu_s"):
        ci_cost.flow_build_cost(tmp_path / "romux")


def test_fault_sums_its_patch_and_its_nested_runs(tmp_path):
    signoff_folders(tmp_path)
    fault = rows(ci_cost.configuration_costs(tmp_path / "romux"))[("romux fault flow_output_constraint", "")]
    assert fault.cpu_s == pytest.approx(1 + 5.9 + 4)
    assert fault.wall_s == pytest.approx(21)
    assert fault.runs == 3
    assert fault.counted_runs == 1


def test_bench_without_its_count_is_costed_at_busy_time(tmp_path):
    signoff_folders(tmp_path)
    logged_run(tmp_path / "romux" / "spec" / "lane" / "ss", "command.log", "lane bench: no link\n", START, 50)
    lane = rows(ci_cost.configuration_costs(tmp_path / "romux"))[("romux lane", "ss")]
    assert lane.cpu_s == pytest.approx(50.0)
    assert lane.source.startswith("busy time")


def test_busy_time_of_parallel_jobs_is_marked(tmp_path):
    signoff_folders(tmp_path)
    folder = tmp_path / "romux" / "spec" / "logic" / "tt"
    logged_run(folder, "command.log", "failures = 0\n", START, 600)
    (folder / "command.log.cmd").write_text("cd . && bash -c 'python3 -m dv.bench --jobs 2'\n")
    os.utime(folder / "command.log.cmd", (START, START))
    logic = rows(ci_cost.configuration_costs(tmp_path / "romux"))[("romux logic", "tt")]
    assert logic.cpu_s == pytest.approx(600.0)
    assert logic.source == "busy time, 1 run, up to 2 jobs at once"


@pytest.mark.parametrize("cores, first, second", [(1, 10.0, 15.0), (2, 10.0, 25.0)])
def test_queued_runs_wait_for_a_slot(cores, first, second):
    runs = [ci_cost.Run(0.0, 25.0), ci_cost.Run(0.0, 10.0)]
    ci_cost.busy_times(runs, cores)
    assert [run.busy_s for run in runs] == [pytest.approx(second), pytest.approx(first)]


def test_run_queued_after_a_free_slot_starts_at_once():
    runs = [ci_cost.Run(0.0, 10.0), ci_cost.Run(12.0, 20.0)]
    ci_cost.busy_times(runs, 1)
    assert [run.busy_s for run in runs] == [pytest.approx(10.0), pytest.approx(8.0)]


def test_slots_of_a_configuration_from_its_run(tmp_path):
    signoff_folders(tmp_path)
    folder = tmp_path / "fullrate_stage" / "spec" / "fullrate"
    logged_run(folder / "ss", "run.log", "errors = 0\n", START, 70)
    costs = rows(ci_cost.configuration_costs(tmp_path / "fullrate_stage"))
    assert costs[("fullrate_stage fullrate", "tt")].cpu_s == pytest.approx(30.0)
    assert costs[("fullrate_stage fullrate", "ss")].cpu_s == pytest.approx(40.0)
    costs = rows(ci_cost.configuration_costs(tmp_path / "fullrate_stage", {"fullrate_stage": 2}))
    assert costs[("fullrate_stage fullrate", "ss")].cpu_s == pytest.approx(70.0)


def test_missing_or_garbled_core_count_fails(tmp_path):
    signoff_folders(tmp_path)
    (tmp_path / "fullrate_stage" / "cores.txt").write_text("all\n")
    with pytest.raises(ci_cost.CostError, match="core count"):
        ci_cost.configuration_costs(tmp_path / "fullrate_stage")
    (tmp_path / "fullrate_stage" / "cores.txt").unlink()
    with pytest.raises(ci_cost.CostError, match="cores.txt"):
        ci_cost.configuration_costs(tmp_path / "fullrate_stage")
    assert ci_cost.main([str(tmp_path), "--cores", "fullrate_stage=1"]) == 0


def test_ci_total_in_lane_ui(tmp_path, capsys):
    signoff_folders(tmp_path)
    timing = tmp_path / "ci_time.txt"
    timing.write_text("9000.00user 827.00system 1:10:00elapsed 140%CPU (0avgtext+0avgdata 900000maxresident)k\n")
    assert ci_cost.main([str(tmp_path), "--ci-time", str(timing)]) == 0
    assert "| CI, user and system of .ci/run | | 9827 | 3276 | | |" in capsys.readouterr().out


@pytest.mark.parametrize("text, seconds", [
    ("2973.00 s wall, 17000.50 s user, 1102.50 s system\n", 18103.0),
    ("\tUser time (seconds): 9000.5\n\tSystem time (seconds): 826.5\n", 9827.0),
])
def test_ci_time_formats(tmp_path, text, seconds):
    timing = tmp_path / "ci_time.txt"
    timing.write_text(text)
    assert ci_cost.ci_cpu(timing) == pytest.approx(seconds)


def test_garbled_ci_time_fails(tmp_path):
    timing = tmp_path / "ci_time.txt"
    timing.write_text("Command exited with non-zero status 2\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.ci_cpu(timing)
    with pytest.raises(ci_cost.CostError):
        ci_cost.ci_cpu(tmp_path / "absent.txt")


def test_missing_configuration_fails(tmp_path, capsys):
    signoff_folders(tmp_path)
    for path in sorted((tmp_path / "fullrate_stage").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    (tmp_path / "fullrate_stage").rmdir()
    assert ci_cost.main([str(tmp_path)]) == 1
    assert "no signoff run folder" in capsys.readouterr().err


def test_run_without_its_log_fails(tmp_path):
    signoff_folders(tmp_path)
    (tmp_path / "romux" / "spec" / "idle" / "ss" / "run.log").unlink()
    with pytest.raises(ci_cost.CostError, match="no log"):
        ci_cost.configuration_costs(tmp_path / "romux")


def test_log_older_than_its_run_fails(tmp_path):
    signoff_folders(tmp_path)
    logged_run(tmp_path / "romux" / "spec" / "idle" / "ff", "run.log", "current_ua = 80\n", START, -5)
    with pytest.raises(ci_cost.CostError, match="before its run started"):
        ci_cost.configuration_costs(tmp_path / "romux")


def test_listed_fault_without_its_folder_fails(tmp_path):
    signoff_folders(tmp_path)
    report = tmp_path / "romux" / "report.json"
    report.write_text(json.dumps({"checks": {"faults": {"items": [{"name": "flow_output_constraint"},
                                                                  {"name": "post_not_inverted"}]}}}))
    with pytest.raises(ci_cost.CostError, match="post_not_inverted"):
        ci_cost.configuration_costs(tmp_path / "romux")


def test_garbled_report_fails(tmp_path):
    signoff_folders(tmp_path)
    (tmp_path / "romux" / "report.json").write_text("{\"checks\": ")
    with pytest.raises(ci_cost.CostError, match="not JSON"):
        ci_cost.configuration_costs(tmp_path / "romux")
