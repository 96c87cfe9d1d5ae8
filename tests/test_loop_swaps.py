import pytest

from pllbench import ngspice, swaps

LIMITS = """
[[spec]]
name = "lock"
figure = "loop.lock_cycles"
min = 16

[[spec]]
name = "settling"
figure = "loop.settle_cycles"
max = 40

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14
corners = ["tt"]

[[spec]]
name = "bias_other"
figure = "bias.settle_cycles"
max = 1
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_figures_within_limits_pass(limits):
    figures = {"lock_cycles": 94, "settle_cycles": 29, "power_mw": 7.4}
    assert swaps.limit_misses(figures, "tt", limits) == []


def test_each_limit_caught(limits):
    misses = swaps.limit_misses({"lock_cycles": 12, "settle_cycles": 41}, "slow", limits)
    assert len(misses) == 2
    assert misses[0].startswith("lock:") and misses[1].startswith("settling:")


def test_corner_rows_only_at_their_corner(limits):
    assert swaps.limit_misses({"power_mw": 20.0}, "slow", limits) == []
    assert len(swaps.limit_misses({"power_mw": 20.0}, "tt", limits)) == 1


def test_unsettled_run_misses(limits):
    assert len(swaps.limit_misses({"settle_cycles": float("nan")}, "tt", limits)) == 1


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        swaps.limit_misses({"lock_cycles": 94}, "tt", tmp_path / "absent.toml")


def test_project_limits_name_the_loop_rows():
    misses = swaps.limit_misses({"settle_cycles": 47, "static_error_ps": 151.0}, "slow")
    assert [m.split(":")[0] for m in misses] == ["settling", "static_error"]
