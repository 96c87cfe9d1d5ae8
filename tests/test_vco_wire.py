from pathlib import Path

import pytest

from pllbench import measure, ngspice, vco

CASES = Path(__file__).parent / "cases"


def corner(tmp_path, netlist):
    return ngspice.Corner("tt", 1.8, tmp_path / "header.spice", netlist, tmp_path)


def test_wire_scaled_doubles_every_ring_wire(tmp_path):
    scaled = vco.wire_scaled(corner(tmp_path, CASES / "ring_wire.spice"), 2.0)
    text = scaled.netlist.read_text()
    assert "cwire0 p0 vss 44f" in text
    assert "cwire1 p1 vss 40f" in text
    assert "cwire2 p2 vss 52f" in text
    assert "w=64 l=0.35" in text


def test_wire_scaled_fails_without_wire_loads(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt pll_ring a b\n.ends pll_ring\n")
    with pytest.raises(ngspice.SimulationError):
        vco.wire_scaled(corner(tmp_path, bare), 2.0)


def test_centre_error_known_values():
    middle = (0.8e9 * 1.2e9) ** 0.5
    assert measure.centre_error_pct(2 * middle, 0.5 * middle) == pytest.approx(0.0, abs=1e-9)
    assert measure.centre_error_pct(2.2 * middle, 0.55 * middle) == pytest.approx(10.0)
    assert measure.centre_error_pct(1.8 * middle, 0.45 * middle) == pytest.approx(-10.0)


def test_centre_error_rejects_swapped_or_bad_bands():
    with pytest.raises(measure.MeasureError):
        measure.centre_error_pct(0.5e9, 2.0e9)
    with pytest.raises(measure.MeasureError):
        measure.centre_error_pct(float("nan"), 0.5e9)
