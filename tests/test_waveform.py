import subprocess

import numpy as np
import pytest

from romux.waveform import WaveformError, read_waveform

NAMES = ["time", "v(rxp)", "v(rxn)", "i(vvdd_clock)"]


def write(path, names, rows):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows(count=11, stop=1e-9):
    time = np.linspace(0, stop, count)
    return np.column_stack([time, time / stop * 0.5, time / stop * 0.25, np.full(count, -1.8e-3)])


def test_reads_ngspice_wrdata(tmp_path):
    deck = tmp_path / "format.sp"
    deck.write_text("wrdata format\n"
                    "vin rxp 0 pwl(0 0 1n 0.5)\n"
                    "rtop rxp rxn 100\n"
                    "rbottom rxn 0 100\n"
                    "vvdd_clock vdd 0 1.8\n"
                    "rload vdd 0 1k\n"
                    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                    "tran 0.1n 1n\nwrdata waves.txt v(rxp) v(rxn) i(vvdd_clock)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)

    data = read_waveform(tmp_path / "waves.txt", NAMES, end_time=1e-9)
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(1e-9, rel=1e-9)
    assert data["v(rxp)"][-1] == pytest.approx(0.5, rel=1e-6)
    assert np.allclose(data["v(rxn)"], data["v(rxp)"] / 2, atol=1e-9)
    assert np.allclose(data["i(vvdd_clock)"], -1.8e-3, rtol=1e-6)


def test_columns_by_requested_name(tmp_path):
    path = write(tmp_path / "waves.txt", NAMES, good_rows())
    data = read_waveform(path, ["V(RXN)", "time"])
    assert set(data) == {"V(RXN)", "time"}
    assert data["V(RXN)"][-1] == pytest.approx(0.25)
    assert len(data["time"]) == 11


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_waveform(tmp_path / "waves.txt", NAMES)


@pytest.mark.parametrize("text", ["", "\n", "   \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match="empty"):
        read_waveform(path, NAMES)


def test_unreadable_bytes(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(WaveformError):
        read_waveform(path, NAMES)


def test_header_only(tmp_path):
    path = write(tmp_path / "waves.txt", NAMES, [])
    with pytest.raises(WaveformError, match="no data"):
        read_waveform(path, NAMES)


def test_numbers_without_header(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0.00000000e+00  1.00000000e-03 \n 1.00000000e-12  2.00000000e-03 \n")
    with pytest.raises(WaveformError, match="header"):
        read_waveform(path, ["time", "v(rxp)"])


def test_missing_column(tmp_path):
    path = write(tmp_path / "waves.txt", NAMES, good_rows())
    with pytest.raises(WaveformError, match=r"no column i\(vvdd_driver\)"):
        read_waveform(path, NAMES + ["i(vvdd_driver)"])


def test_non_numeric_field(tmp_path):
    path = write(tmp_path / "waves.txt", NAMES, good_rows())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=":6: a field is not a number"):
        read_waveform(path, NAMES)


def test_cut_last_line(tmp_path):
    path = write(tmp_path / "waves.txt", NAMES, good_rows())
    text = path.read_text()
    path.write_text(text[:-30])
    with pytest.raises(WaveformError, match=":12: 3 fields where the header has 4"):
        read_waveform(path, NAMES)


def test_not_finite(tmp_path):
    rows = good_rows()
    rows[4, 1] = np.nan
    path = write(tmp_path / "waves.txt", NAMES, rows)
    with pytest.raises(WaveformError, match=":6: value is not finite"):
        read_waveform(path, NAMES)


def test_truncated_run(tmp_path):
    path = write(tmp_path / "waves.txt", NAMES, good_rows(stop=0.8e-9))
    with pytest.raises(WaveformError, match="truncated"):
        read_waveform(path, NAMES, end_time=1e-9)
    assert len(read_waveform(path, NAMES, end_time=0.8e-9)["time"]) == 11


@pytest.mark.parametrize("time", [0.3e-9, 0.4e-9])
def test_time_not_increasing(tmp_path, time):
    rows = good_rows()
    rows[5, 0] = time
    path = write(tmp_path / "waves.txt", NAMES, rows)
    with pytest.raises(WaveformError, match=":7: time does not increase"):
        read_waveform(path, NAMES)


def test_time_jump_beyond_twice_the_maximum_step(tmp_path):
    # 0.1 ns steps with one point missing: a 0.2 ns gap passes a 0.1 ns maximum step, 0.3 ns does not
    rows = good_rows(count=21, stop=2e-9)
    write(tmp_path / "one_missing.txt", NAMES, np.delete(rows, 10, axis=0))
    assert len(read_waveform(tmp_path / "one_missing.txt", NAMES, max_step=1e-10)["time"]) == 20
    write(tmp_path / "two_missing.txt", NAMES, np.delete(rows, [10, 11], axis=0))
    with pytest.raises(WaveformError, match="jumps"):
        read_waveform(tmp_path / "two_missing.txt", NAMES, max_step=1e-10)
