from pathlib import Path


def test_missing_ngspice_fails(pytester, monkeypatch, tmp_path):
    pytester.makeconftest((Path(__file__).parent / "conftest.py").read_text())
    pytester.makepyfile("""
        import pytest

        @pytest.mark.usefixtures("ngspice_installed")
        def test_needs_ngspice():
            pass
    """)
    monkeypatch.setenv("PATH", str(tmp_path))
    result = pytester.runpytest_inprocess()
    result.assert_outcomes(errors=1)
    result.stdout.fnmatch_lines(["*ngspice is not installed*"])
