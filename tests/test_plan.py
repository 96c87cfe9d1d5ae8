import sys
from pathlib import Path

import pytest

from pllbench import plan

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop_equations  # noqa: E402
import run_model  # noqa: E402


def test_plan_figures():
    assert plan.REFERENCE == 50e6
    assert [plan.TARGETS[n] for n in plan.RATIOS] == [0.8e9, 1.0e9, 1.2e9]
    assert plan.TARGET == 1.2e9 and plan.RANGE == (0.8e9, 1.2e9)
    assert plan.REFERENCE_GAIN == pytest.approx(100e-6 * 7e3 * 450e6 / 24)


def test_model_copies_agree_with_the_plan():
    # the model imports no bench module, so it keeps its own copy of these
    assert loop_equations.REFERENCE == plan.REFERENCE
    assert loop_equations.REFERENCE_GAIN == plan.REFERENCE_GAIN
    assert loop_equations.PLAN.loop_gain() == pytest.approx(1.0)
    assert (loop_equations.PLAN.current, loop_equations.PLAN.resistance, loop_equations.PLAN.gain,
            loop_equations.PLAN.ratio) == (plan.PLAN_CURRENT, plan.PLAN_RESISTANCE, plan.PLAN_GAIN, plan.RATIO)
    assert run_model.BANDS == plan.BANDS
