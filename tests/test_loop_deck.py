import numpy as np
import pytest

from pllbench import loop, ngspice, plan
from run_model import ModelError


def test_reference_edges_shift_only_after_the_wake():
    wake = loop.wake_time()
    edges = loop.reference_edges(wake, [2e-9, 2e-9, 1e-9])
    assert edges[:loop.WAKE_EDGE] == pytest.approx([10e-9, 30e-9, 50e-9])
    assert edges[loop.WAKE_EDGE - 1] == pytest.approx(wake)
    assert edges[loop.WAKE_EDGE:] == pytest.approx([wake + 22e-9, wake + 42e-9, wake + 61e-9])


def test_transistor_shifts_lead_then_lag():
    shifts = np.array(loop.transistor_shifts(1.3e-9)) - 1.3e-9
    assert len(shifts) == loop.TRANSISTOR_CYCLES
    assert list(shifts[:3]) == [0.0] * 3
    # a later reference edge means fb leads
    assert shifts[3:6] == pytest.approx([300e-12] * 3)
    assert shifts[6:] == pytest.approx([-300e-12] * 4)


@pytest.fixture(autouse=True)
def schematic_blocks(monkeypatch):
    # the decks' structure, not the drawn blocks' extraction, is under test
    monkeypatch.setattr(ngspice, "DRAWN", ())


def corner_in(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "ring.spice"
    netlist.write_text((ngspice.project_root() / "analog" / "pll_ring.spice").read_text())
    return ngspice.Corner("tt", 1.8, header, netlist, tmp_path)


def test_settling_deck_takes_the_stand_ins(tmp_path):
    lines = loop.settling_includes(corner_in(tmp_path)).splitlines()
    names = [line.split("/")[-2] + "/" + line.split("/")[-1] for line in lines[3:]]
    for block in loop.STAND_INS:
        assert "settling/%s.spice" % block in names
        assert "analog/%s.spice" % block not in names
    assert names[-1] == "analog/pll_core.spice"
    assert "analog/pll_cp.spice" in names and "analog/pll_pfd.spice" in names


def test_transistor_deck_has_no_stand_in(tmp_path):
    text = ngspice.includes(corner_in(tmp_path), analog=["pll_osc", "pll_core"])
    assert "behavioural" not in text
    assert text.splitlines()[-2:] == [".include %s" % (ngspice.project_root() / "analog" / n)
                                      for n in ("pll_osc.spice", "pll_core.spice")]


def test_missing_stand_in_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.includes(corner_in(tmp_path), analog=["pll_core"], stand_ins=["pll_osc"],
                         stand_in_dir=tmp_path / "nowhere")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_header("nokit", tmp_path / "header.spice")


def test_icp_code_rejects_a_missing_or_bad_table(tmp_path):
    with pytest.raises(ModelError):
        plan.icp_code(6, tmp_path / "absent.csv")
    table = tmp_path / "table.csv"
    table.write_text("band,f_vcal_mhz,gain_mhz_per_v,icp_code\n6,1200.0,640.0,0\n")
    with pytest.raises(ModelError):
        plan.icp_code(6, table)
    with pytest.raises(ModelError):
        plan.icp_code(7, table)
    with pytest.raises(ModelError):
        plan.icp_code(32)


def test_icp_code_reads_the_band_asked_for():
    table = ngspice.project_root() / "tests" / "cases" / "icp_table_bands.csv"
    assert [plan.icp_code(band, table) for band in (4, 5, 6, 12)] == [5, 6, 7, 9]


def test_check_first_catches_a_swapped_step():
    loop.check_first({"first_error_ps": -2010.0}, -2e-9)
    with pytest.raises(ngspice.SimulationError):
        loop.check_first({"first_error_ps": 2000.0}, -2e-9)
    with pytest.raises(ngspice.SimulationError):
        loop.check_first({"first_error_ps": float("nan")}, -2e-9)


def test_report_fails_an_unsettled_loop(capsys):
    figures = {"lock_cycles": 0, "settle_cycles": float("inf"), "static_error_ps": 300.0}
    assert loop.report(figures) == 1
    assert "settle_cycles" not in capsys.readouterr().out
    figures["settle_cycles"] = 30
    assert loop.report(figures) == 0


def test_run_from_moves_the_start_only_on_a_singular_matrix(monkeypatch):
    tried = []

    def fake_run(deck, name, workdir):
        tried.append(deck)
        if len(tried) < 3:
            raise ngspice.SimulationError("%s: Warning: singular matrix: check node x" % name)
        return "log"

    monkeypatch.setattr(ngspice, "run", fake_run)
    text, vctrl = loop.run_from(lambda v: v, 0.9, "probe", ".")
    assert text == "log"
    assert vctrl == pytest.approx(0.9 + loop.OP_OFFSETS[2])
    assert tried == pytest.approx([0.9 + x for x in loop.OP_OFFSETS[:3]])


def test_run_from_passes_other_failures_and_gives_up(monkeypatch):
    def timestep(deck, name, workdir):
        raise ngspice.SimulationError("timestep too small")

    monkeypatch.setattr(ngspice, "run", timestep)
    with pytest.raises(ngspice.SimulationError, match="timestep"):
        loop.run_from(lambda v: v, 0.9, "probe", ".")

    def singular(deck, name, workdir):
        raise ngspice.SimulationError("singular matrix")

    monkeypatch.setattr(ngspice, "run", singular)
    with pytest.raises(ngspice.SimulationError, match="singular"):
        loop.run_from(lambda v: v, 0.9, "probe", ".")


def test_run_from_tries_again_after_a_transient_operating_point(monkeypatch):
    tried = []

    def fake_run(deck, name, workdir):
        tried.append(deck)
        if len(tried) < 2:
            return "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
        return "Note: Source stepping completed\n"

    monkeypatch.setattr(ngspice, "run", fake_run)
    text, vctrl = loop.run_from(lambda v: v, 0.9, "probe", ".")
    assert "Source stepping completed" in text
    assert vctrl == pytest.approx(0.9 + loop.OP_OFFSETS[1])

    monkeypatch.setattr(ngspice, "run", lambda deck, name, workdir: "Note: Transient op started\n")
    with pytest.raises(ngspice.SimulationError, match="transient start"):
        loop.run_from(lambda v: v, 0.9, "probe", ".")
