import pytest

from pathlib import Path

from pllbench import ngspice

CASES = Path(__file__).parent / "cases"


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
    merged = ngspice.block_netlist("pll_bank")
    assert merged == extracted / "merged" / "pll_bank.merged.spice"
    assert str(extracted / "pll_bank.spice") in merged.read_text().split("\n")[0]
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
    assert ".include %s" % (extracted / "merged" / "pll_bank.merged.spice") in text
    assert "pll_ring.merged" not in text
    assert ".include %s" % (tmp_path / "merged" / "cells.merged.spice") in text
    assert ".include %s" % (project / "analog" / "pll_cp.spice") in text
    assert str(project / "analog" / "pll_bank.spice") not in text


def test_includes_leave_a_merged_netlist_as_it_is(project, tmp_path, monkeypatch):
    # make loop and make jitter write one netlist from the blocks' merged copies
    extracted = project / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "pll_ring.spice").write_text(".subckt pll_ring a b\n"
                                              "X0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                              "X1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends pll_ring\n")
    (extracted / "pll_bank.spice").write_text("* pll_bank\n")
    merged = ngspice.block_netlist("pll_ring")
    assert "m=2" in merged.read_text()
    netlist = tmp_path / "blocks.spice"
    netlist.write_text(merged.read_text())
    kit = tmp_path / "kit.spice"
    kit.write_text("")
    monkeypatch.setattr(ngspice, "kit_cells", lambda: kit)
    c = ngspice.Corner("tt", 1.8, tmp_path / "header.spice", netlist, tmp_path)
    assert ".include %s" % netlist in ngspice.includes(c)
    # merging the same copy again is still refused, so a stray m= never passes silently
    with pytest.raises(ngspice.SimulationError, match="unexpected instance line"):
        ngspice.merge_fingers(netlist.read_text())


def instances(text, cell):
    inside, found = False, []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "xX":
            found.append(words)
    return found


def test_fingers_merged_per_net_in_drawn_cells():
    text = ngspice.merge_fingers((CASES / "fingers.spice").read_text())
    ring = instances(text, "pll_ring")
    assert [words[0] for words in ring] == ["X0", "X2", "X3"]
    merged = dict(word.split("=") for word in ring[0][6:])
    assert merged["m"] == "2"
    # X1 is drawn source first, so its as belongs to net a: (1 + 4) / 2 on a, (2 + 3) / 2 on c
    assert float(merged["ad"]) == pytest.approx(2.5)
    assert float(merged["as"]) == pytest.approx(2.5)
    assert float(merged["pd"]) == pytest.approx(7.0)
    assert float(merged["ps"]) == pytest.approx(7.0)
    assert "m" not in dict(word.split("=") for word in ring[1][6:])
    assert len(instances(text, "pll_bank")) == 1
    assert "C0 a vss 1f" in text


def test_schematic_cells_left_alone():
    text = ngspice.merge_fingers((CASES / "fingers.spice").read_text())
    assert len(instances(text, "pll_vtoi")) == 2


def test_unexpected_instance_in_drawn_cell_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.merge_fingers(".subckt pll_ring a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends\n")


def test_merged_copy_is_renamed_into_place_whole(tmp_path, monkeypatch):
    source = tmp_path / "pll_bank.spice"
    source.write_text(".subckt pll_bank a b\n.ends pll_bank\n")
    folder = tmp_path / "merged"
    target = ngspice.merged_copy(source, folder)
    first = target.read_text()
    assert first.startswith("* parallel fingers merged from %s" % source)
    # a writer that dies halfway leaves the old whole copy and no part file
    source.write_text(".subckt pll_bank a b c\n.ends pll_bank\n")
    monkeypatch.setattr(ngspice.os, "replace", lambda a, b: (_ for _ in ()).throw(OSError("disk full")))
    with pytest.raises(OSError, match="disk full"):
        ngspice.merged_copy(source, folder)
    assert target.read_text() == first
    assert sorted(p.name for p in folder.iterdir()) == ["pll_bank.merged.spice"]
    monkeypatch.undo()
    assert "a b c" in ngspice.merged_copy(source, folder).read_text()


def kit_setup(project, tmp_path, kit_text, netlist_text):
    library = project / "build" / "kitcells" / "sky130_fd_sc_hd.spice"
    library.parent.mkdir(parents=True)
    library.write_text(kit_text)
    for name in ngspice.DRAWN:
        (project / "build" / "extracted").mkdir(parents=True, exist_ok=True)
        (project / "build" / "extracted" / (name + ".spice")).write_text("* %s\n" % name)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return library, ngspice.Corner("tt", 1.8, tmp_path / "header.spice", netlist, tmp_path)


INVERTER = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
XOR = ".subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X\n.ends\n"


def test_extracted_kit_cells_come_ahead_of_the_handed_over_netlist(project, tmp_path):
    library, c = kit_setup(project, tmp_path, INVERTER + XOR, INVERTER + ".subckt pll_cp a b\n.ends pll_cp\n")
    lines = ngspice.includes(c).split("\n")
    assert lines[:3] == [".include %s" % c.header, ".include %s" % library, ".include %s" % c.netlist]


def test_kit_cell_without_extraction_fails(project, tmp_path):
    _, c = kit_setup(project, tmp_path, INVERTER, INVERTER + XOR)
    with pytest.raises(ngspice.SimulationError, match="sky130_fd_sc_hd__xor2_1"):
        ngspice.includes(c)


def test_missing_kit_cell_extraction_fails(project):
    with pytest.raises(ngspice.SimulationError, match="make cells"):
        ngspice.kit_cells()


def test_ngspice_keeps_the_first_definition_of_a_subcircuit(tmp_path):
    # the include order above rests on this
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(".subckt load a b\nr1 a b 1k\n.ends load\n")
    second.write_text(".subckt load a b\nr1 a b 2k\n.ends load\n")
    deck = "\n".join(["* first definition", ".include %s" % first, ".include %s" % second,
                      "v1 in 0 1", "x1 in 0 load", ngspice.CONTROL_HEAD, "op", "print i(v1)", ".endc", ".end", ""])
    text = ngspice.run(deck, "definition", tmp_path)
    current = float(text.split("i(v1) =")[1].split()[0])
    assert current == pytest.approx(-1e-3, rel=1e-6)
