import math

import pytest

from pllbench import filter as filter_bench


def test_plan_filter_gives_the_plan_loop():
    figures = filter_bench.figures_of(7.0e3, 57e-12, 1.9e-12, 0.5e-12)
    assert figures["g_plan_n24"] == pytest.approx(1.0, rel=1e-9)
    assert figures["pm_plan_n24_deg"] == pytest.approx(62.24, abs=0.05)
    assert figures["r_ohm"] == 7.0e3
    assert figures["c1_pf"] == pytest.approx(57.0)
    assert figures["c2_pf"] == pytest.approx(1.9)
    assert figures["idle_pf"] == pytest.approx(0.5)


def test_halved_resistor_halves_the_gain_and_loses_the_margin():
    half = filter_bench.figures_of(3.5e3, 57e-12, 1.9e-12, 0.5e-12)
    whole = filter_bench.figures_of(7.0e3, 57e-12, 1.9e-12, 0.5e-12)
    assert half["g_plan_n24"] == pytest.approx(0.5, rel=1e-9)
    assert half["pm_plan_n24_deg"] < 55 < whole["pm_plan_n24_deg"]
    assert half["crossover_plan_n24_mhz"] < whole["crossover_plan_n24_mhz"]


def test_larger_integrating_capacitor_raises_the_margin():
    # the zero moves down, so the margin rises; a swapped c1 and c2 would lower it
    small = filter_bench.figures_of(7.0e3, 40e-12, 1.9e-12, 0.5e-12)
    large = filter_bench.figures_of(7.0e3, 80e-12, 1.9e-12, 0.5e-12)
    assert large["pm_plan_n24_deg"] > small["pm_plan_n24_deg"]


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan])
def test_missing_or_garbled_value_fails(bad):
    with pytest.raises(ValueError):
        filter_bench.figures_of(bad, 57e-12, 1.9e-12, 0.5e-12)
