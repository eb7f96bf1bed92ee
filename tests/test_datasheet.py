import pytest

from romux import datasheet


def test_figures_keep_every_printed_value():
    text = "zcal: sweep at tt\nr_up_ohm = 47.6\nr_up_ohm = 51.1\nerrors = 0\n"
    figures = datasheet.figures_of(text)
    assert figures["r_up_ohm"] == [47.6, 51.1]
    assert figures["errors"] == [0.0]
    assert "zcal" not in figures


def test_garbled_figure_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures_of("eye_height_mv = open\n")


def test_table_rows_need_every_column(tmp_path):
    path = tmp_path / "table.md"
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    path.write_text(header + "| errors | at most 0 | 0 |  | tt | 0 | 0 | met |\n")
    assert datasheet.read_table(path) == {"errors": ("at most 0", "met")}
    path.write_text(header + "| errors | at most 0 | 0 | met |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(path)


def test_values_group_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nz,tt,47.6,ohm,schematic\nz,tt,51.1,ohm,schematic\n"
                    'offset,"ff, 3sigma of 30 samples",-9.2,mV,schematic\n')
    values, units, _ = datasheet.read_values(path)
    assert values["z"]["tt"] == [47.6, 51.1]
    assert values["offset"]["ff"] == [-9.2]
    assert units["z"] == "ohm"
    assert datasheet.spread(values["z"]["tt"]) == "47.6 to 51.1"
    assert datasheet.spread(values["z"]["tt"][::-1]) == "47.6 to 51.1"


def test_register_table_comes_from_the_readme():
    registers = datasheet.readme_part(datasheet.ROOT / "README.md", "## Logic", "| Address")
    assert registers.splitlines()[0].startswith("| Address")
    assert "| 0x0 | mode |" in registers
    with pytest.raises(datasheet.DatasheetError):
        datasheet.readme_part(datasheet.ROOT / "README.md", "## No such section", "| Address")


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert "run signoff first" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()
