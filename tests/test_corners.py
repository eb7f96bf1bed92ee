import pytest

from romux import corners


def test_extracted_ports_follow_the_schematic(tmp_path):
    schematic = tmp_path / "cell.sch.spice"
    extracted = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell a b vdd vss\nx1 a b vdd vss inv\n.ends\n")
    extracted.write_text("* magic\n.subckt cell vss b a\n+ vdd\nX0 a b vss vss nfet w=1 l=0.15\n.ends\n")
    text = corners.extracted_subckt("cell", schematic, extracted)
    assert ".subckt cell a b vdd vss\nX0 a b vss vss nfet w=1 l=0.15\n.ends" in text
    extracted.write_text(".subckt cell vss b a\nX0 a b vss vss nfet w=1 l=0.15\n.ends\n")
    with pytest.raises(FileNotFoundError, match="differ"):
        corners.extracted_subckt("cell", schematic, extracted)


def test_netlist_sources_name_each_cell(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    sources = dict((cell, (kind, path)) for cell, kind, path in
                   corners.netlist_sources(["clock_input", "fullrate_stage", "output_flop"]))
    assert sources["clock_input"] == ("schematic", str(corners.ROOT / "spice" / "clock_input.spice"))
    assert sources["fullrate_stage"] == ("extracted", str(corners.EXTRACTED / "fullrate_stage.spice"))
    assert sources["output_flop"] == ("extracted", str(corners.EXTRACTED / "output_flop.spice"))

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* fullrate_stage, extracted by Magic\n.subckt fullrate_stage\n.ends\n* clock_input\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert corners.netlist_sources(["fullrate_stage", "clock_input"]) == [
        ("fullrate_stage", "extracted", str(netlist)), ("clock_input", "schematic", str(netlist))]
