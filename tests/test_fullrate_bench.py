import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from deck_tools import crossings

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "fullrate.sp"
UI = 401.93e-12
VDD = 1.8
# ui numbers of each data source's transitions, rising first, each tdata = 0.45 ui after the number
WORDS = {
    "source_d3": [9, 21, 25, 33, 37, 45, 53, 57],
    "source_d2": [9, 13, 17, 25, 29, 33, 45, 49],
    "source_d1": [9, 33, 37, 57],
    "source_d0": [5, 17, 21, 25, 33, 41, 53, 57],
}
SETUP_START = {"setup_a_in": 2.5, "setup_b_in": 3.5 + 1 / 120}
SOURCES = ["clock_in", "clockb_in", *WORDS, *SETUP_START]

ngspice = pytest.mark.usefixtures("ngspice_installed")


def bench_sources(text):
    """The deck's parameters and the sources of its clock, data and setup inputs, one line each."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    sources = {line.split()[1]: line for line in lines if line[:1] in "bvBV" and len(line.split()) > 2}
    missing = [node for node in SOURCES if node not in sources]
    if missing:
        raise ValueError(f"the deck drives no {', '.join(missing)}")
    return [line for line in lines if line.lower().startswith(".param")] + [sources[node] for node in SOURCES]


def edge_time(time, values, near):
    """10 to 90% time of the edge closest to near, either way."""
    starts, ends = [], []
    for falling in (False, True):
        low, high = (0.9, 0.1) if falling else (0.1, 0.9)
        starts += list(crossings(time, values, low * VDD, falling))
        ends += list(crossings(time, values, high * VDD, falling))
    start = min(starts, key=lambda t: abs(t - near))
    end = min((t for t in ends if t > start), key=lambda t: t - start)
    return end - start


@pytest.fixture(scope="module", params=[1.0, 1.1], ids=["line_rate", "overspeed"])
def waves(request, tmp_path_factory):
    ui = UI / request.param
    folder = tmp_path_factory.mktemp("sources")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    loads = "".join(f"rload_{node} {node} 0 1meg\n" for node in SOURCES)
    (folder / "sources.sp").write_text(
        "fullrate bench sources\n.param vdd=1.8\n" + "\n".join(bench_sources(DECK.read_text())) + "\n" + loads
        + f".control\nalterparam ui = {ui:.6g}\nreset\ntran 0.2p {61.8 * ui:.6g} 0 0.5p\n"
        + "set wr_singlescale\nset wr_vecnames\nwrdata sources.txt " + " ".join(f"v({node})" for node in SOURCES)
        + "\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "sources.sp"], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / "sources.txt", skiprows=1)
    return ui, data[:, 0], dict(zip(SOURCES, data[:, 1:].T))


@ngspice
def test_clock_edges_at_whole_and_half_ui(waves):
    ui, time, volts = waves
    edges = np.arange(1, 62)
    assert volts["clock_in"][0] == pytest.approx(VDD)
    assert volts["clockb_in"][0] == pytest.approx(0.0, abs=1e-6)
    assert crossings(time, volts["clock_in"], VDD / 2, falling=True) == pytest.approx(edges * ui, abs=0.1e-12)
    assert crossings(time, volts["clock_in"], VDD / 2) == pytest.approx((edges + 0.5) * ui, abs=0.1e-12)
    assert crossings(time, volts["clockb_in"], VDD / 2) == pytest.approx(edges * ui, abs=0.1e-12)
    assert crossings(time, volts["clockb_in"], VDD / 2, falling=True) == pytest.approx((edges + 0.5) * ui,
                                                                                       abs=0.1e-12)


@ngspice
def test_clock_edge_time_at_every_rate(waves):
    ui, time, volts = waves
    assert edge_time(time, volts["clock_in"], 20 * ui) == pytest.approx(32e-12, abs=1e-12)
    assert edge_time(time, volts["clock_in"], 20.5 * ui) == pytest.approx(32e-12, abs=1e-12)
    assert edge_time(time, volts["clockb_in"], 20 * ui) == pytest.approx(32e-12, abs=1e-12)


@ngspice
def test_data_words(waves):
    ui, time, volts = waves
    for node, numbers in WORDS.items():
        expected = np.array(numbers) * ui + 0.45 * ui
        assert volts[node][0] == pytest.approx(0.0, abs=1e-6)
        assert volts[node][-1] == pytest.approx(0.0, abs=1e-6)
        assert crossings(time, volts[node], VDD / 2) == pytest.approx(expected[0::2], abs=0.1e-12), node
        assert crossings(time, volts[node], VDD / 2, falling=True) == pytest.approx(expected[1::2], abs=0.1e-12), node
        assert edge_time(time, volts[node], expected[1]) == pytest.approx(32e-12, abs=1e-12)


@ngspice
def test_setup_inputs_toggle_every_121_60_ui(waves):
    ui, time, volts = waves
    for node, start in SETUP_START.items():
        expected = (start + np.arange(29) * 121 / 60) * ui
        assert volts[node][0] == pytest.approx(0.0, abs=1e-6)
        assert volts[node][-1] == pytest.approx(VDD)
        assert crossings(time, volts[node], VDD / 2) == pytest.approx(expected[0::2], abs=0.1e-12), node
        assert crossings(time, volts[node], VDD / 2, falling=True) == pytest.approx(expected[1::2], abs=0.1e-12), node
        assert edge_time(time, volts[node], expected[3]) == pytest.approx(32e-12, abs=1e-12)


def test_sources_set_no_breakpoints():
    for line in bench_sources(DECK.read_text())[-len(SOURCES):]:
        assert line.lower().startswith("b"), line
        assert not re.search(r"\b(pwl|pulse)\s*\(", line.lower()), line


def test_missing_source_fails():
    text = DECK.read_text().replace("bsetup_b setup_b_in", "* bsetup_b setup_b_in")
    with pytest.raises(ValueError, match="setup_b_in"):
        bench_sources(text)
