import math

import numpy as np
import pytest

from pllbench import loop
from pllbench.measure import MeasureError

DRIFT = {"a1": 2e6, "tau1": 160e-9, "a2": 2.4e6, "tau2": 1.26e-6}


def rises_of(drift, f0=1.196e9, run=0.2e-9, stop=2.1e-6, startup=0.0):
    """Rise times of a ring whose cycle count is f0*t plus the drift's integral, by inversion on a fine grid."""
    t = np.linspace(0.0, stop, 2_000_001)
    count = f0 * t + sum(drift[a] * (t - drift[tau] * (1 - np.exp(-t / drift[tau])))
                         for a, tau in (("a1", "tau1"), ("a2", "tau2")))
    count += startup * np.minimum(t, 10e-9)
    whole = np.arange(1, math.floor(count[-1]))
    return run + np.interp(whole, count, t)


def test_drift_fit_recovers_two_states():
    fit = loop.drift_fit(rises_of(DRIFT), 0.2e-9)
    for t in (90e-9, 250e-9, 800e-9, 2e-6):
        assert loop.drift_at(fit, t) == pytest.approx(loop.drift_at(DRIFT, t), abs=0.1e6)
    assert fit["f0"] == pytest.approx(1.196e9, rel=1e-4)


def test_drift_fit_sign_and_start_up():
    falling = {"a1": -3e6, "tau1": 300e-9, "a2": 0.0, "tau2": 5e-6}
    fit = loop.drift_fit(rises_of(falling, startup=12e6), 0.2e-9)
    assert loop.drift_at(fit, 2e-6) == pytest.approx(-3e6, abs=0.15e6)


def test_drift_fit_rejects_garbled_rises():
    rises = rises_of(DRIFT)
    with pytest.raises(MeasureError):
        loop.drift_fit(rises[:40], 0.2e-9)
    with pytest.raises(MeasureError):
        loop.drift_fit(rises[::-1], 0.2e-9)
    broken = rises.copy()
    broken[100] = float("nan")
    with pytest.raises(MeasureError):
        loop.drift_fit(broken, 0.2e-9)
    # a missed edge leaves the count a whole cycle off
    with pytest.raises(MeasureError):
        loop.drift_fit(np.delete(rises, 1200), 0.2e-9)


def test_drift_mean_of_a_window():
    step = {"a1": 1e6, "tau1": 1e-12, "a2": 0.0, "tau2": 1e-6}
    assert loop.drift_mean(step, 15e-9, 40e-9) == pytest.approx(1e6)
    slow = {"a1": 0.0, "tau1": 1e-6, "a2": 2e6, "tau2": 1e-3}
    assert loop.drift_mean(slow, 0.0, 40e-9) == pytest.approx(2e6 * 20e-9 / 1e-3, rel=1e-3)
    assert loop.drift_mean(DRIFT, 15e-9, 40e-9) < loop.drift_at(DRIFT, 40e-9)
    with pytest.raises(MeasureError):
        loop.drift_mean(DRIFT, 40e-9, 15e-9)


def test_drift_at_known_times():
    drift = {"a1": 1e6, "tau1": 100e-9, "a2": 3e6, "tau2": 1e-6}
    assert loop.drift_at(drift, 0.0) == 0.0
    assert loop.drift_at(drift, 1e-6) == pytest.approx(1e6 * (1 - math.exp(-10)) + 3e6 * (1 - math.exp(-1)))
    early, late = loop.drift_at(drift, [100e-9, 2e-6])
    assert early == pytest.approx(1e6 * (1 - math.exp(-1)) + 3e6 * (1 - math.exp(-0.1)))
    assert late == pytest.approx(1e6 + 3e6 * (1 - math.exp(-2)), rel=1e-6)
