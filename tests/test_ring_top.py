import re

import pytest

from pllbench import ngspice, ring_top


def param_of(path):
    match = re.fullmatch(r"\* (\w+)\n\.param ring_top=([\d.]+)g\n", path.read_text())
    assert match, path.read_text()
    return match.group(1), float(match.group(2))


def test_params_name_the_corner_and_give_its_own_top(tmp_path):
    ring_top.write_params("slow", tmp_path / "slow.spice")
    ring_top.write_params("fast", tmp_path / "fast.spice")
    assert param_of(tmp_path / "slow.spice") == ("slow", 1.4472)
    assert param_of(tmp_path / "fast.spice") == ("fast", 2.2404)


def test_every_corner_and_crossing_has_a_top():
    names = set(ngspice.CORNERS) | set(ngspice.CROSSINGS)
    assert set(ring_top.MEASURED_GHZ) == names
    # ss is slower than ff at every supply and temperature
    slowest_ff = min(ring_top.MEASURED_GHZ[n] for n in ("fast", "fast_hot", "fast_passives_high"))
    fastest_ss = max(ring_top.MEASURED_GHZ[n] for n in ("slow", "slow_cold", "slow_passives_low"))
    assert fastest_ss < ring_top.MEASURED_GHZ["tt"] < slowest_ff


def test_unknown_corner_fails_and_writes_nothing(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ring_top.write_params("slow_hot", tmp_path / "x.spice")
    assert not (tmp_path / "x.spice").exists()
