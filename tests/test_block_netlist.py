import pytest

from pllbench import ngspice


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "analog").mkdir()
    for name in ("pll_ring", "pll_bank", "pll_cp"):
        (tmp_path / "analog" / (name + ".spice")).write_text(".subckt %s a b\n.ends %s\n" % (name, name))
    monkeypatch.setattr(ngspice, "project_root", lambda: tmp_path)
    return tmp_path


def test_drawn_block_comes_from_its_extraction(project):
    extracted = project / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "pll_bank.spice").write_text("* pll_bank, extracted by Magic\n")
    assert ngspice.block_netlist("pll_bank") == extracted / "pll_bank.spice"
    assert ngspice.block_netlist("pll_cp") == project / "analog" / "pll_cp.spice"


def test_drawn_block_without_extraction_fails(project):
    with pytest.raises(ngspice.SimulationError, match="make layout"):
        ngspice.block_netlist("pll_ring")


def test_includes_take_extractions_and_leave_the_handed_over_cell(project, tmp_path, monkeypatch):
    extracted = project / "build" / "extracted"
    extracted.mkdir(parents=True)
    for name in ("pll_ring", "pll_bank"):
        (extracted / (name + ".spice")).write_text("* %s\n" % name)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pll_ring a b\n.ends pll_ring\n")
    kit = tmp_path / "kit.spice"
    kit.write_text("")
    monkeypatch.setattr(ngspice, "kit_cells", lambda: kit)
    c = ngspice.Corner("tt", 1.8, tmp_path / "header.spice", netlist, tmp_path)
    text = ngspice.includes(c)
    assert ".include %s" % (extracted / "pll_bank.spice") in text
    assert str(extracted / "pll_ring.spice") not in text
    assert ".include %s" % (project / "analog" / "pll_cp.spice") in text
    assert str(project / "analog" / "pll_bank.spice") not in text
