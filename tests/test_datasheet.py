import subprocess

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
    registers = datasheet.readme_part(datasheet.ROOT / "README.md", "### Registers", "| Address")
    assert registers.splitlines()[0].startswith("| Address")
    assert "| 0x0 | mode |" in registers
    assert "| 0x6 | codes |" in registers
    with pytest.raises(datasheet.DatasheetError):
        datasheet.readme_part(datasheet.ROOT / "README.md", "## No such section", "| Address")


def test_block_diagram_comes_from_the_readme():
    diagram = datasheet.readme_part(datasheet.ROOT / "README.md", "## Block diagram", "```")
    assert diagram.startswith("```\n") and diagram.endswith("\n```")
    assert "cml_stage x3" in diagram
    assert "code_register" in diagram


def test_template_names_every_field_once():
    fields = datasheet.Template(datasheet.TEMPLATE.read_text()).get_identifiers()
    assert "findings" in fields and "run" in fields
    assert len(fields) == len(set(fields))


# recorded runs outside signoff

def git(*arguments, folder=datasheet.ROOT):
    return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True, check=True).stdout.strip()


def test_recorded_file_names_its_commit():
    commit = git("log", "-1", "--format=%h", "--", "doc/idle_slice.rst")
    recorded = datasheet.recorded_in(datasheet.IDLE_SLICE)
    if git("rev-parse", "--is-shallow-repository") == "true":
        assert recorded.startswith("a commit that this shallow clone does not hold")
    else:
        assert recorded.split()[0] == commit


def test_shallow_clone_names_no_commit(tmp_path, monkeypatch):
    shallow = tmp_path / "shallow"
    subprocess.run(["git", "clone", "-q", "--depth", "1", f"file://{datasheet.ROOT}", str(shallow)], check=True)
    monkeypatch.setattr(datasheet, "ROOT", shallow)
    recorded = datasheet.recorded_in(shallow / "doc" / "idle_slice.rst")
    assert recorded == "a commit that this shallow clone does not hold"
    assert git("log", "-1", "--format=%h", folder=shallow) not in recorded


def test_unrecorded_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not committed"):
        datasheet.recorded_in(datasheet.ROOT / "doc" / "no_such_run.rst")


# open findings of the design review

def test_findings_show_the_status_of_each_row():
    statuses = {row: "not measured" for _, _, rows, _ in datasheet.OPEN_FINDINGS for row in rows}
    statuses["idle_current"] = "met"
    text = datasheet.open_findings(statuses)
    lines = text.splitlines()
    assert len(lines) == 2 + len(datasheet.OPEN_FINDINGS)
    skew = next(line for line in lines if line.startswith("| C5, Q2 |"))
    assert "code_update_skew (not measured)" in skew
    idle = next(line for line in lines if line.startswith("| C13 |"))
    assert "idle_current (met)" in idle
    supply = next(line for line in lines if line.startswith("| B9, P6, P7 |"))
    assert "no locked row yet" in supply


def test_repaired_findings_are_not_listed():
    listed = {name.strip() for finding, _, _, _ in datasheet.OPEN_FINDINGS for name in finding.split(",")}
    assert listed.isdisjoint({"C1", "C2", "C3", "C9", "C10", "C12", "Q4", "Q5"})
    start_up = next(rows for finding, _, rows, _ in datasheet.OPEN_FINDINGS if finding == "C4")
    assert "logic_cold_start" not in start_up


def test_finding_with_an_unknown_row_fails():
    statuses = {row: "met" for _, _, rows, _ in datasheet.OPEN_FINDINGS for row in rows}
    del statuses["code_update_skew"]
    with pytest.raises(datasheet.DatasheetError, match="code_update_skew"):
        datasheet.open_findings(statuses)


def test_findings_name_locked_rows():
    import tomllib
    locked = {spec["name"] for spec in tomllib.loads(datasheet.CONFIGS["romux"].read_text())["spec"]}
    for finding, _, rows, _ in datasheet.OPEN_FINDINGS:
        assert set(rows) <= locked, finding


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert "run signoff first" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


# commit recorded at signoff time

def stamp_run(run, commits):
    for config, text in commits.items():
        (run / config).mkdir(parents=True, exist_ok=True)
        (run / config / datasheet.COMMIT_FILE).write_text(text + "\n")


def test_stamp_records_head(tmp_path):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=datasheet.ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    assert datasheet.main(["--stamp", str(tmp_path / "romux.commit")]) == 0
    assert (tmp_path / "romux.commit").read_text().split()[0] == head


def test_run_commit_comes_from_the_run_folders(tmp_path):
    stamp_run(tmp_path, {"romux": "0123abc", "fullrate_stage": "0123abc"})
    assert datasheet.run_commit(tmp_path) == "commit 0123abc"
    stamp_run(tmp_path, {"romux": "0123abc with local changes", "fullrate_stage": "4567def"})
    assert datasheet.run_commit(tmp_path) == ("commits 0123abc with local changes (romux) and "
                                              "4567def (fullrate_stage)")


def test_missing_or_garbled_commit_fails(tmp_path):
    stamp_run(tmp_path, {"romux": "0123abc"})
    with pytest.raises(datasheet.DatasheetError, match="no .*fullrate_stage"):
        datasheet.run_commit(tmp_path)
    stamp_run(tmp_path, {"fullrate_stage": "HEAD"})
    with pytest.raises(datasheet.DatasheetError, match="unreadable commit"):
        datasheet.run_commit(tmp_path)


def test_energy_counts_the_code_register_with_the_driver():
    shares = {"clock_input": 5.0, "mux16to4": 0.2, "fullrate_stage": 1.0, "driver": 16.0, "code_register": 0.5}
    logs = {"tt": {f"energy_{block}_pj_per_bit": [value] for block, value in shares.items()}}
    text = datasheet.energy(logs)
    driver = next(line for line in text.splitlines() if "SST units" in line)
    assert f"| {round(16.5 * datasheet.BIT_RATE_GBPS, 2)} |" in driver
    assert "(22.7 pJ/bit)" in text


def test_energy_without_the_code_register_fails():
    shares = {"clock_input": 5.0, "mux16to4": 0.2, "fullrate_stage": 1.0, "driver": 16.0}
    logs = {"tt": {f"energy_{block}_pj_per_bit": [value] for block, value in shares.items()}}
    logs["tt"]["energy_code_register_pj_per_bit"] = []
    with pytest.raises(IndexError):
        datasheet.energy(logs)


def test_rows_give_each_row_its_status(tmp_path):
    import tomllib
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    for config, path in datasheet.CONFIGS.items():
        folder = tmp_path / config / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("row,where,value,unit,netlist\nenergy,tt,22.8,pJ/bit,schematic\n")
        lines = []
        for spec in tomllib.loads(path.read_text())["spec"]:
            status = "missed on the schematic" if spec["name"] == "energy" else "met on the layout"
            lines.append(f"| {spec['about']} | at most 1 | 0 |  | tt | 0 | 0 | {status} |\n")
        (folder / "table.md").write_text(header + "".join(lines))
    limits = tomllib.loads(datasheet.CONFIGS["romux"].read_text())
    text, statuses = datasheet.rows(limits, tmp_path)
    assert statuses["energy"] == "missed"
    assert statuses["code_update_skew"] == "met"
    assert "| energy | at most 1 pJ/bit | 22.8 |" in text
