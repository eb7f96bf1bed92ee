import pytest

from romux import spice_runs


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_runs, "STORE", tmp_path / "store")
    monkeypatch.setattr(spice_runs, "simulator_version", lambda: "ngspice-test")
    return tmp_path


def deck(folder, body, header_text=".temp 27\n.option seed=1\n"):
    (folder / "header.spice").write_text("* header of one bench\n" + header_text)
    return f"title\n.include {folder / 'header.spice'}\n{body}\nwrdata waves.txt v(out)\n.end\n"


def fake_simulation(folder, name, calls, status=0, outputs=True):
    def simulate():
        calls.append(name)
        if outputs:
            (folder / f"{name}.log").write_text(f"log of run {len(calls)}\n")
            (folder / "waves.txt").write_text(f"waves of run {len(calls)}\n")
        return 12.5, f"stdout of run {len(calls)}", status
    return simulate


def test_included_text_and_comments_decide_the_key(store):
    one, two = store / "one", store / "two"
    one.mkdir()
    two.mkdir()
    first = deck(one, "r1 out 0 1k")
    # the same lines written in place, with other comments and without the random-free deck's seed
    second = "title\n* another comment\n.temp 27\n\nr1 out 0 1k\nwrdata waves.txt v(out)\n.end\n"
    assert spice_runs.run_key("run", first, one, "init") == spice_runs.run_key("run", second, two, "init")
    (two / "header.spice").write_text(".temp 85\n")
    changed = f"title\n.include {two / 'header.spice'}\nr1 out 0 1k\nwrdata waves.txt v(out)\n.end\n"
    assert spice_runs.run_key("run", first, one, "init") != spice_runs.run_key("run", changed, two, "init")
    assert spice_runs.run_key("run", first, one, "init") != spice_runs.run_key("run", first, one, "other init")
    assert spice_runs.run_key("run", first, one, "init") != spice_runs.run_key("other", first, one, "init")


def test_seed_is_kept_where_the_deck_draws_random_numbers(store):
    folder = store / "run"
    folder.mkdir()
    body = ".param r = agauss(1k, 10, 3)\nr1 out 0 {r}"
    seeded = deck(folder, body)
    other = seeded.replace(f".include {folder / 'header.spice'}", ".temp 27\n.option seed=2")
    assert spice_runs.run_key("run", seeded, folder, "init") != spice_runs.run_key("run", other, folder, "init")
    mismatch = deck(folder, ".param MC_MM_SWITCH=1\nr1 out 0 1k")
    unseeded = mismatch.replace(f".include {folder / 'header.spice'}", ".temp 27")
    assert spice_runs.run_key("run", mismatch, folder, "init") != spice_runs.run_key("run", unseeded, folder, "init")


def test_kit_files_stay_as_paths(store, monkeypatch):
    kit = store / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text(".model nmos1 nmos\n")
    monkeypatch.setattr(spice_runs, "KIT", kit.resolve())
    lines = spice_runs.expanded(f".lib {kit / 'models.spice'} tt\nr1 a 0 1", store)
    assert lines == [f".lib {(kit / 'models.spice').resolve()} tt", "r1 a 0 1"]


def test_outputs_are_the_log_and_written_files():
    text = "t\n.control\nrun\nwrdata waves.txt v(a)\nwrdata edges.txt v(b)\n.endc\n"
    assert spice_runs.outputs("lane", text) == ["lane.log", "edges.txt", "waves.txt"]


def test_second_identical_run_is_reused(store, capsys):
    calls = []
    first, second = store / "first", store / "second"
    for folder in (first, second):
        folder.mkdir()
    text = deck(first, "r1 out 0 1k")
    assert spice_runs.run(first, "run", text, "init", fake_simulation(first, "run", calls)) == \
        (12.5, "stdout of run 1", 0)
    (second / "header.spice").write_text((first / "header.spice").read_text())
    again = text.replace(str(first), str(second))
    assert spice_runs.run(second, "run", again, "init", fake_simulation(second, "run", calls)) == \
        (None, "stdout of run 1", 0)
    assert calls == ["run"]
    assert (second / "waves.txt").read_text() == "waves of run 1\n"
    assert (second / "run.log").read_text() == "log of run 1\n"
    assert (second / "run.sp").read_text() == again
    assert str(first) in capsys.readouterr().err


def test_failed_or_incomplete_runs_are_not_kept(store):
    calls = []
    folder = store / "run"
    folder.mkdir()
    text = deck(folder, "r1 out 0 1k")
    assert spice_runs.run(folder, "run", text, "init", fake_simulation(folder, "run", calls, status=1))[2] == 1
    for path in (folder / "waves.txt", folder / "run.log"):
        path.unlink()
    assert spice_runs.run(folder, "run", text, "init", fake_simulation(folder, "run", calls, outputs=False))[0] == 12.5
    assert spice_runs.run(folder, "run", text, "init", fake_simulation(folder, "run", calls))[0] == 12.5
    assert len(calls) == 3


def test_nesting_without_end_fails(store):
    loop = store / "loop.spice"
    loop.write_text(f".include {loop}\n")
    with pytest.raises(spice_runs.SpiceRunError):
        spice_runs.expanded(f".include {loop}\n", store)


def test_batch_runs_ngspice_once(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_runs, "STORE", tmp_path / "store")
    text = "divider\nv1 in 0 1\nr1 in out 1k\nr2 out 0 3k\n.control\nop\necho out $&v(out)\n.endc\n.end\n"
    first = spice_runs.batch(tmp_path / "first", "divider", text)
    second = spice_runs.batch(tmp_path / "second", "divider", text)
    assert first[0] is not None and first[0] >= 0 and first[2] == 0
    assert second[0] is None and second[2] == 0
    for folder in ("first", "second"):
        assert "out 0.75" in (tmp_path / folder / "divider.log").read_text()
    broken = text.replace("r2 out 0 3k", "x2 out 0 nosuch")
    assert spice_runs.batch(tmp_path / "broken", "broken", broken)[2] == 1
    assert spice_runs.batch(tmp_path / "again", "broken", broken)[0] is not None
