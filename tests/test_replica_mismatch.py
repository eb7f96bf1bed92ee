import numpy as np
import pytest

from romux import replica_mismatch as mismatch
from romux.zcal import ZcalError

SEEDS = range(mismatch.FIRST_SEED, mismatch.FIRST_SEED + mismatch.SAMPLES)


def results(first_spread, second_spread, ratio_spread):
    """Samples alternating by the given fractions about 250 ohm and a ratio of 0.5."""
    table = {}
    for index, seed in enumerate(SEEDS):
        sign = 1 if index % 2 else -1
        for code in mismatch.CODES:
            table[(seed, code)] = (250 * (1 + sign * first_spread), 250 * (1 - sign * second_spread), 260.0,
                                   0.5 * (1 + sign * ratio_spread))
    return table


def test_statistics_known_spreads():
    stats = mismatch.statistics(results(0.01, 0.02, 0.001))[32]
    correction = np.sqrt(mismatch.SAMPLES / (mismatch.SAMPLES - 1))
    assert stats["up_first"] == pytest.approx(1.0 * correction, rel=1e-3)
    assert stats["up_second"] == pytest.approx(2.0 * correction, rel=1e-3)
    assert stats["down"] == pytest.approx(0.0, abs=1e-12)
    # the two copies move against each other here, so their difference spreads by the sum
    assert stats["copies"] == pytest.approx(3.0 * correction, rel=1e-2)
    assert stats["divider"] == pytest.approx(0.1 * correction, rel=1e-3)
    assert stats["driver"] == pytest.approx(2.0 * correction * np.sqrt(1.2), rel=1e-3)


def test_table_names_its_generator():
    text = mismatch.table_text(mismatch.statistics(results(0.01, 0.01, 0.001)))
    assert "make replica-mismatch" in text
    assert "     - 3.05%" in text


def canned_log(current_sign):
    lines = [f"sample 27 {code} 0.0035 0.0035 {current_sign * 0.0035} 0.9" for code in mismatch.CODES]
    return "\n".join(lines + ["sample_done"]), 0.0


def test_run_samples_reads_resistances(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch.zcal, "run_ngspice", lambda folder, name, text, tag: canned_log(-1))
    monkeypatch.setattr(mismatch.zcal, "cells_include", lambda: "")
    table = mismatch.run_samples(tmp_path, 1.8)
    assert table[(mismatch.FIRST_SEED, 32)] == pytest.approx((0.9 / 0.0035, 0.9 / 0.0035, 0.9 / 0.0035, 0.5))


def test_run_samples_rejects_a_reversed_replica_current(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch.zcal, "run_ngspice", lambda folder, name, text, tag: canned_log(1))
    monkeypatch.setattr(mismatch.zcal, "cells_include", lambda: "")
    with pytest.raises(ZcalError):
        mismatch.run_samples(tmp_path, 1.8)
