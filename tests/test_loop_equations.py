import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop_equations as le  # noqa: E402

PLAN = le.PLAN


def test_planning_figures():
    assert PLAN.loop_gain() == pytest.approx(1.0, abs=1e-12)
    assert PLAN.zero() == pytest.approx(0.399e6, rel=0.01)
    assert PLAN.pole() == pytest.approx(12.37e6, rel=0.01)
    assert PLAN.crossover() == pytest.approx(2.03e6, rel=0.02)
    assert PLAN.phase_margin() == pytest.approx(62.2, abs=0.5)


def test_unity_gain_at_crossover():
    assert abs(PLAN.open_loop(PLAN.crossover())) == pytest.approx(1.0, rel=1e-9)


def test_unwrapped_phase_matches_complex_phase():
    f = np.array([0.1e6, 1e6, 2e6, 5e6])
    wrapped = np.degrees(np.angle(PLAN.open_loop(f)))
    assert np.allclose(np.mod(PLAN.open_loop_phase(f) - wrapped + 180, 360) - 180, 0, atol=1e-9)


def test_doubled_pump_current_moves_crossover_and_margin():
    double = replace(PLAN, current=200e-6)
    assert double.loop_gain() == pytest.approx(2.0)
    assert 1.7 < double.crossover() / PLAN.crossover() < 2.1
    assert double.phase_margin() < PLAN.phase_margin() - 5


def test_halved_ratio_doubles_gain():
    assert replace(PLAN, ratio=12).loop_gain() == pytest.approx(2.0)


def test_sampling_delay_costs_margin():
    slower = replace(PLAN, reference=25e6)
    assert slower.crossover() == pytest.approx(PLAN.crossover(), rel=1e-9)
    lost = PLAN.phase_margin() - slower.phase_margin()
    assert lost == pytest.approx(360 * PLAN.crossover() * 10e-9, rel=1e-6)


def test_zero_below_pole_and_swapped_capacitors_fail_margin():
    swapped = replace(PLAN, c1=PLAN.c2, c2=PLAN.c1)
    assert PLAN.zero() < PLAN.crossover() < PLAN.pole()
    assert swapped.phase_margin() < 30


def test_open_loop_sign_at_low_frequency():
    g = PLAN.open_loop(1e3)
    assert g.real < 0
    assert abs(np.degrees(np.angle(g)) - 180) < 1 or abs(np.degrees(np.angle(g)) + 180) < 1


def test_closed_loop_transfers():
    assert abs(PLAN.reference_transfer(1e3)) == pytest.approx(24, rel=1e-3)
    assert abs(PLAN.reference_transfer(500e6)) < 0.1
    assert abs(PLAN.oscillator_transfer(1e3)) < 1e-3
    assert abs(PLAN.oscillator_transfer(200e6)) == pytest.approx(1.0, abs=0.02)
    f = np.logspace(3, 8, 50)
    total = PLAN.reference_transfer(f) / PLAN.ratio + PLAN.oscillator_transfer(f)
    assert np.allclose(total, 1.0)


def test_resistor_transfer_far_above_the_pole():
    f = 500e6
    expected = PLAN.gain / f / (2 * math.pi * f * PLAN.c2 * PLAN.resistance)
    assert abs(PLAN.resistor_transfer(f)) == pytest.approx(expected, rel=0.02)


def test_with_gain_sets_pump_current():
    loop = le.with_gain(PLAN, 1.15)
    assert loop.loop_gain() == pytest.approx(1.15)
    assert loop.current == pytest.approx(115e-6)


@pytest.mark.parametrize("field", ["current", "resistance", "c1", "c2", "gain", "ratio"])
def test_rejects_missing_or_negative_values(field):
    with pytest.raises(ValueError):
        replace(PLAN, **{field: -1.0})
    with pytest.raises(ValueError):
        replace(PLAN, **{field: math.nan})
