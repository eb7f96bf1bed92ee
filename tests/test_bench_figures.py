import pytest

from romux import bench_figures

LANE_LOG = """lane: clock_input schematic, /tmp/cells.spice
lane: fullrate_stage extracted, /tmp/cells.spice
bits_sent = 159
bits_compared = 127
errors = 0
eye_height_mv = 313.90
eye_width_ui = 0.875
lane at ss: 120 CPU s of block runs, model and logic, then 189 UI in 600 CPU s (3.17 a UI), latency 60 UI
"""
LANE_FIGURES = ["bits_sent", "bits_compared", "errors", "eye_height_mv", "eye_width_ui"]


def write_log(out, text, bench="lane", corner="ss"):
    path = bench_figures.run_log(out, bench, corner)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_figures_are_read_with_their_values():
    figures = bench_figures.check(LANE_LOG, LANE_FIGURES)
    assert figures == {"bits_sent": 159, "bits_compared": 127, "errors": 0, "eye_height_mv": 313.90,
                       "eye_width_ui": 0.875}


def test_missing_figure_fails():
    text = LANE_LOG.replace("errors = 0\n", "")
    with pytest.raises(bench_figures.FigureError, match="no errors"):
        bench_figures.check(text, LANE_FIGURES)


@pytest.mark.parametrize("line", ["errors = nan", "errors = none", "errors = 0\nerrors = 1"])
def test_garbled_figure_fails(line):
    text = LANE_LOG.replace("errors = 0", line)
    with pytest.raises(bench_figures.FigureError, match="errors"):
        bench_figures.check(text, LANE_FIGURES)


def test_main_prints_the_log(tmp_path, capsys):
    write_log(tmp_path, LANE_LOG)
    assert bench_figures.main([str(tmp_path), "lane", "ss"] + LANE_FIGURES) == 0
    out = capsys.readouterr().out
    assert "eye_height_mv = 313.90\n" in out
    assert "lane: fullrate_stage extracted" in out


def test_main_fails_on_a_short_log(tmp_path, capsys):
    write_log(tmp_path, LANE_LOG.split("errors")[0])
    assert bench_figures.main([str(tmp_path), "lane", "ss"] + LANE_FIGURES) == 1
    assert "no errors, eye_height_mv, eye_width_ui" in capsys.readouterr().err


def test_main_fails_without_a_log(tmp_path, capsys):
    write_log(tmp_path, LANE_LOG, corner="tt")
    assert bench_figures.main([str(tmp_path), "lane", "ss"] + LANE_FIGURES) == 1
    assert "can't be read" in capsys.readouterr().err
