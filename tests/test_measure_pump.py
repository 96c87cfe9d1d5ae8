import numpy as np
import pytest

from pllbench import measure


def pulses(period, width, height, cycles, points=2000):
    t = np.linspace(0, cycles * period, cycles * points + 1)
    i = np.where((t % period) < width, height, 0.0)
    return t, i


def test_charge_per_cycle_of_a_pulse_train():
    t, i = pulses(20e-9, 1e-9, 100e-6, 6)
    charge = measure.charge_per_cycle(t, i, 10e-9, 20e-9, 4)
    assert charge == pytest.approx(100e-15, rel=0.01)


def test_charge_per_cycle_keeps_sign():
    t, i = pulses(20e-9, 0.5e-9, -100e-6, 6)
    charge = measure.charge_per_cycle(t, i, 10e-9, 20e-9, 3)
    assert charge == pytest.approx(-50e-15, rel=0.01)


def test_charge_per_cycle_divides_by_cycles():
    t = np.linspace(0, 100e-9, 1001)
    i = np.full_like(t, 1e-6)
    assert measure.charge_per_cycle(t, i, 0.0, 20e-9, 2) == pytest.approx(20e-15)
    assert measure.charge_per_cycle(t, i, 0.0, 20e-9, 4) == pytest.approx(20e-15)


def test_charge_per_cycle_rejects_short_or_bad_waves():
    t, i = pulses(20e-9, 1e-9, 100e-6, 3)
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(t, i, 10e-9, 20e-9, 3)
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(t, i, 0.0, 20e-9, 0)
    i[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(t, i, 0.0, 20e-9, 1)
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(t[:10], i, 0.0, 20e-9, 1)


def test_line_slope_sign_and_size():
    x = np.array([50e-12, 100e-12, 200e-12])
    assert measure.line_slope(x, 100e-6 * x + 1e-15) == pytest.approx(100e-6)
    assert measure.line_slope(-x, -97e-6 * x) == pytest.approx(97e-6)
    assert measure.line_slope(x[::-1], 2 * x[::-1]) == pytest.approx(2.0)


def test_line_slope_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.line_slope([1.0, 1.0], [0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.line_slope([1.0, 2.0], [0.0, np.inf])
    with pytest.raises(measure.MeasureError):
        measure.line_slope([1.0, 2.0, 3.0], [0.0, 1.0])
