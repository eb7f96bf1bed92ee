import re
import subprocess

import numpy as np
import pytest

from romux import channel

ngspice = pytest.mark.usefixtures("ngspice_installed")
NYQUIST = 1.244e9


@pytest.fixture(scope="module")
def table():
    return channel.load_table()


def db(value):
    return 20 * np.log10(np.abs(value))


# table checks

def write_table(tmp_path, old, new):
    text = channel.TABLE.read_text()
    assert old in text
    path = tmp_path / "backplane.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_section_key_is_named(tmp_path):
    path = write_table(tmp_path, "loss_tangent = 0.02\n", "")
    with pytest.raises(channel.ChannelTableError, match="trace.*loss_tangent"):
        channel.load_table(path)


def test_garbled_value_is_named(tmp_path):
    path = write_table(tmp_path, "skin_ohm_per_m_at_1ghz = 239.4", 'skin_ohm_per_m_at_1ghz = "239,4"')
    with pytest.raises(channel.ChannelTableError, match="skin_ohm_per_m_at_1ghz"):
        channel.load_table(path)


def test_misspelt_key_is_refused(tmp_path):
    path = write_table(tmp_path, "length_mm = 500.0", "lenght_mm = 500.0")
    with pytest.raises(channel.ChannelTableError, match="length_mm"):
        channel.load_table(path)


def test_broken_toml_fails_the_command(tmp_path):
    path = write_table(tmp_path, "[ladder]", "[ladder")
    result = subprocess.run(["python3", "-m", "romux.channel", "--table", str(path), "--spice",
                             str(tmp_path / "channel.spice")], capture_output=True, text=True,
                            cwd=channel.ROOT)
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr
    assert not (tmp_path / "channel.spice").exists()


# generated netlist

def test_netlist_ports_and_names(table):
    text = channel.spice_text(table)
    assert ".subckt channel txp txn rxp rxn" in text
    assert ".subckt far_end rxp rxn" in text
    nets = set()
    for line in text.splitlines():
        if line and line[0] in "rlc":
            nets.update(line.split()[1:3])
        elif line.startswith("t"):
            nets.update(line.split()[1:5])
    assert "eq" not in nets
    assert not re.search(r"\b(ltra|txl|cpl)\b", text, re.IGNORECASE)
    assert len([line for line in text.splitlines() if line.startswith("t")]) > 90


def test_cells_in_place_of_lines(tmp_path):
    cells = channel.load_table(write_table(tmp_path, "lines = true", "lines = false"))
    text = channel.spice_text(cells)
    assert not [line for line in text.splitlines() if line.startswith("t")]
    assert len([line for line in text.splitlines() if line.startswith("k")]) > 100


def test_garbled_lines_flag_is_named(tmp_path):
    with pytest.raises(channel.ChannelTableError, match="'lines'"):
        channel.load_table(write_table(tmp_path, "lines = true", 'lines = "yes"'))


def test_line_delay_of_the_trace(table):
    trace = table.pick(["trace"])[0]
    plain, _ = channel.debye_branches(trace.loss_tangent)
    expected = trace.length * np.sqrt((trace.l_self - trace.l_mutual)
                                      * (trace.c_ground + 2 * trace.c_coupling) * plain)
    text = channel.spice_subckt(table, ["trace"])
    delays = [float(re.search(r"td=(\S+)", line).group(1)) for line in text.splitlines()
              if line.startswith("t") and re.fullmatch(r"txp|p\d+", line.split()[1])]
    assert sum(delays) == pytest.approx(expected, rel=1e-3)
    assert 3.0e-9 < sum(delays) < 3.6e-9


def test_sections_in_order(table):
    names = [section.name for section in table.sections]
    assert names == ["package", "connector", "trace", "connector"]
    assert table.pick(["trace"])[0].length == pytest.approx(0.5)


# scikit-rf line

def test_trace_loss_at_nyquist(table):
    trace = channel.differential_network(table, [NYQUIST], ["trace"])
    assert db(trace.s[0, 1, 0]) == pytest.approx(-14.0, abs=0.05)


def test_whole_channel_loses_more_than_trace(table):
    freq = np.linspace(0.1e9, 5e9, 50)
    whole = db(channel.differential_network(table, freq).s[:, 1, 0])
    trace = db(channel.differential_network(table, freq, ["trace"]).s[:, 1, 0])
    assert np.all(whole < trace)
    assert np.all(np.diff(trace) < 0)


# pulse and termination helpers against known answers

def test_pulse_of_a_delay_line():
    step = 25e6
    freq = np.arange(1, 2001) * step
    delay = 1e-9
    time, pulse = channel.pulse_response(freq, 0.5 * np.exp(-2j * np.pi * freq * delay),
                                         rise=40e-12, step=1e-12)
    assert pulse.max() == pytest.approx(0.5, rel=0.01)
    above = time[pulse > 0.25]
    assert above[0] == pytest.approx(delay + 20e-12, abs=3e-12)
    assert above[-1] - above[0] == pytest.approx(channel.UI, abs=3e-12)
    assert np.abs(pulse[time < delay - 50e-12]).max() < 0.01


def test_pads_and_terminations_of_a_through():
    corner = 1 / (2 * np.pi * 50 * 200e-15)
    freq = np.array([1e6, corner])
    transfer = channel.terminated_transfer(None, freq, source_ohm=50, load_ohm=50,
                                           near_pad=200e-15, far_pad=200e-15)
    assert abs(transfer[0]) == pytest.approx(0.5, rel=1e-3)
    assert abs(transfer[1]) == pytest.approx(0.5 / np.sqrt(2), rel=1e-3)
    unequal = channel.terminated_transfer(None, freq, source_ohm=25, load_ohm=75)
    assert abs(unequal[0]) == pytest.approx(0.75, rel=1e-3)


# ngspice ladder against the line

@ngspice
def test_ladder_matches_line(table, tmp_path):
    freq, ladder = channel.ngspice_sdd21(table, 20e6, 5e9, 250, folder=tmp_path)
    line = channel.differential_network(table, freq).s[:, 1, 0]
    error = np.abs(db(ladder) - db(line))
    assert error[freq <= 2.5e9].max() < 0.3
    assert error.max() < 1.0


@ngspice
def test_ladder_trace_loss_at_nyquist(table, tmp_path):
    _, ladder = channel.ngspice_sdd21(table, NYQUIST, NYQUIST, 1, ["trace"], folder=tmp_path)
    assert db(ladder[0]) == pytest.approx(-14.0, abs=0.3)


def transient_pulse(table, folder, rise, stop):
    sources = [f"vp sp 0 pwl(0 0 {rise:g} 0.5 {channel.UI:g} 0.5 {channel.UI + rise:g} 0)",
               f"vn sn 0 pwl(0 0 {rise:g} -0.5 {channel.UI:g} -0.5 {channel.UI + rise:g} 0)"]
    analysis = [f"tran 1p {stop:g} 0 1p", "linearize v(rxp) v(rxn)", "wrdata pulse.txt v(rxp)-v(rxn)"]
    deck = channel.ladder_bench(table, "ladder pulse", sources, analysis)
    channel.run_ngspice(deck, folder)
    data = np.loadtxt(folder / "pulse.txt")
    return data[:, 0], data[:, 1]


@ngspice
def test_ladder_pulse_matches_fft(table, tmp_path):
    rise = 40e-12
    freq, sdd21 = channel.ngspice_sdd21(table, 25e6, 20e9, 800, folder=tmp_path)
    time, expected = channel.pulse_response(freq, sdd21 / 2, rise=rise, step=1e-12)
    sim_time, simulated = transient_pulse(table, tmp_path, rise, 8e-9)
    expected = np.interp(sim_time, time, expected)

    peak = expected.max()
    assert simulated.max() == pytest.approx(peak, rel=0.02)
    assert sim_time[simulated.argmax()] == pytest.approx(sim_time[expected.argmax()], abs=5e-12)
    assert np.abs(simulated - expected).max() < 0.02 * peak
    step = sim_time[1] - sim_time[0]
    assert simulated.sum() * step == pytest.approx(expected.sum() * step, rel=0.03)
