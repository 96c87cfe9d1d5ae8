import numpy as np
import pytest

from pllbench import measure


def trapezoid(rise, fall, high_time=1e-9, low_time=1e-9, cycles=3, swing=1.8):
    t, v, now = [0.0], [0.0], 0.0
    for _ in range(cycles):
        now += low_time
        t += [now, now + rise]
        v += [0.0, swing]
        now += rise + high_time
        t += [now, now + fall]
        v += [swing, 0.0]
        now += fall
    return np.array(t), np.array(v)


def test_span_known_value():
    assert measure.span_pct([1.0e9, 1.1e9, 1.25e9]) == pytest.approx(25.0)
    assert measure.span_pct([1.25e9, 1.0e9]) == pytest.approx(25.0)


def test_span_rejects_bad_curve():
    for bad in ([1e9], [1e9, float("nan")], [1e9, 0.0], [[1e9, 2e9]]):
        with pytest.raises(measure.MeasureError):
            measure.span_pct(bad)


def test_band_steps_known_values():
    steps = measure.band_steps_pct([1.2e9, 1.0e9, 0.8e9])
    assert steps == pytest.approx([20.0, 25.0])
    assert measure.band_steps_pct([1.0e9, 0.8e9, 0.75e9]).max() == pytest.approx(25.0)
    assert measure.band_steps_pct([1.0e9, 0.95e9, 0.76e9]).max() == pytest.approx(25.0)


def test_band_steps_reject_non_monotonic_and_garbled():
    with pytest.raises(measure.MeasureError):
        measure.band_steps_pct([1.0e9, 1.1e9, 0.9e9])
    with pytest.raises(measure.MeasureError):
        measure.band_steps_pct([1.0e9])
    with pytest.raises(measure.MeasureError):
        measure.band_steps_pct([1.0e9, -1.0])


def test_transition_times_rise_and_fall_differ():
    t, v = trapezoid(rise=100e-12, fall=50e-12)
    rises = measure.transition_times(t, v, 0.18, 1.62, "rise")
    falls = measure.transition_times(t, v, 0.18, 1.62, "fall")
    assert rises == pytest.approx([80e-12] * 3)
    assert falls == pytest.approx([40e-12] * 3)


def test_transition_times_reject_bad_input():
    t, v = trapezoid(rise=100e-12, fall=50e-12)
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t, v, 1.62, 0.18, "rise")
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t, v, 0.18, 1.62, "up")
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t, np.zeros_like(v), 0.18, 1.62, "rise")
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t[:-1], v, 0.18, 1.62, "rise")
