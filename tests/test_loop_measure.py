import math

import numpy as np
import pytest

from pllbench import measure
from pllbench.measure import MeasureError


def test_tuning_fit_recovers_curve():
    curve = (0.9, 1.2e9, 6.4e8, -2.4e8)
    volts = [0.86, 0.9, 0.94]
    fit = measure.tuning_fit(volts, measure.tuning_frequency(curve, volts))
    assert fit == pytest.approx(curve, rel=1e-9)


def test_tuning_fit_order_does_not_matter():
    volts = [0.94, 0.86, 0.9]
    freqs = [1.22e9, 1.17e9, 1.2e9]
    assert measure.tuning_fit(volts, freqs) == pytest.approx(measure.tuning_fit(volts[::-1], freqs[::-1]))


def test_tuning_fit_rejects_bad_points():
    with pytest.raises(MeasureError):
        measure.tuning_fit([0.9, 0.9, 0.94], [1.2e9, 1.2e9, 1.22e9])
    with pytest.raises(MeasureError):
        measure.tuning_fit([0.86, 0.9, 0.94], [1.17e9, float("nan"), 1.22e9])
    with pytest.raises(MeasureError):
        measure.tuning_fit([0.86, 0.9, 0.94], [1.22e9, 1.2e9, 1.17e9])


def test_tuning_voltage_known_root():
    fit = (0.9, 1.19e9, 5e8, 0.0)
    assert measure.tuning_voltage(fit, 1.2e9, 0.05) == pytest.approx(0.92)
    curved = (0.9, 1.19e9, 5e8, -1e9)
    v = measure.tuning_voltage(curved, 1.2e9, 0.05)
    assert measure.tuning_frequency(curved, v) == pytest.approx(1.2e9)
    assert 0.92 < v < 0.93


def test_tuning_voltage_out_of_reach_fails():
    with pytest.raises(MeasureError):
        measure.tuning_voltage((0.9, 1.1e9, 5e8, 0.0), 1.2e9, 0.05)
    with pytest.raises(MeasureError):
        measure.tuning_voltage((0.9, 1.1e9, 1e8, -1e10), 1.2e9, 1.0)


def test_latency_moved_to_target():
    # 24 periods at 1.19 GHz are 168 ps longer than at 1.2 GHz
    moved = measure.latency_at(1.4e-9, 1.19e9, 1.2e9, 24)
    assert moved == pytest.approx(1.4e-9 - 168.07e-12, abs=0.1e-12)
    assert measure.latency_at(1.4e-9, 1.2e9, 1.2e9, 24) == pytest.approx(1.4e-9)
    with pytest.raises(MeasureError):
        measure.latency_at(float("nan"), 1.2e9, 1.2e9, 24)


def flag_wave(ref, high_cycles, vdd=1.8, period=20e-9):
    """Synchroniser output high from the falling edge of each listed cycle to the next rising edge."""
    t = np.arange(0.0, ref[-1] + period, 10e-12)
    v = np.zeros_like(t)
    for k in high_cycles:
        fall = ref[k] + period / 2 + 0.3e-9
        v[(t >= fall) & (t < ref[k] + period)] = vdd
    return t, v


def test_late_samples_read_after_falling_edge():
    ref = 30e-9 + 20e-9 * np.arange(6)
    t, late = flag_wave(ref, [0, 1])
    _, up = flag_wave(ref, [3])
    _, dn = flag_wave(ref, [])
    samples = measure.late_samples(t, [late, up, dn], ref, 15e-9, 1.8)
    assert list(samples) == [1, 1, 0, 1, 0, 0]
    # read before the falling edge, the same flags are still low
    early = measure.late_samples(t, [late, up, dn], ref, 5e-9, 1.8)
    assert list(early) == [0] * 6


def test_late_samples_fail_on_missing_or_undecided():
    ref = 30e-9 + 20e-9 * np.arange(3)
    t, late = flag_wave(ref, [1])
    with pytest.raises(MeasureError):
        measure.late_samples(t, [], ref, 15e-9, 1.8)
    with pytest.raises(MeasureError):
        measure.late_samples(t, [np.full_like(t, 0.9)], ref, 15e-9, 1.8)
    with pytest.raises(MeasureError):
        measure.late_samples(t, [late], ref + 1e-6, 15e-9, 1.8)


def test_lock_from_samples_counts_tail():
    assert measure.lock_from_samples([1, 1, 0, 0, 1, 0, 0, 0]) == 3
    assert measure.lock_from_samples([0, 0, 0, 0]) == 4
    assert measure.lock_from_samples([0, 0, 0, 1]) == 0
    # a chattering window in the middle does not count towards the tail
    assert measure.lock_from_samples([0] * 10 + [1] + [0] * 5) == 5


def test_lock_from_samples_rejects_garbled():
    with pytest.raises(MeasureError):
        measure.lock_from_samples([])
    with pytest.raises(MeasureError):
        measure.lock_from_samples([0, 2, 0])
    with pytest.raises(MeasureError):
        measure.lock_from_samples([0, float("nan")])


def test_counts_per_cycle_known():
    clk = np.arange(100) * 1.0 + 0.25
    fb = np.array([2.5, 26.5, 50.5, 72.5])
    assert list(measure.counts_per_cycle(fb, clk)) == [24, 24, 22]
    # half the clock rate gives half the count
    assert list(measure.counts_per_cycle(fb, clk[::2])) == [12, 12, 11]


def test_counts_per_cycle_rejects_bad_input():
    clk = np.arange(100) * 1.0
    with pytest.raises(MeasureError):
        measure.counts_per_cycle([5.5], clk)
    with pytest.raises(MeasureError):
        measure.counts_per_cycle([30.5, 5.5], clk)
    with pytest.raises(MeasureError):
        measure.counts_per_cycle([5.5, 200.5], clk)
    with pytest.raises(MeasureError):
        measure.counts_per_cycle([5.5, float("nan")], clk)


def test_correction_sign():
    assert measure.correction_ok(-3e-3, 7e-3, 6.4e8) == 1
    assert measure.correction_ok(7e-3, -3e-3, 6.4e8) == 0
    assert measure.correction_ok(-3e-3, -7e-3, 6.4e8) == 0
    assert measure.correction_ok(3e-3, -7e-3, -6.4e8) == 1
    assert measure.correction_ok(0.0, 7e-3, 6.4e8) == 0
    with pytest.raises(MeasureError):
        measure.correction_ok(-3e-3, 7e-3, 0.0)
    with pytest.raises(MeasureError):
        measure.correction_ok(float("nan"), 7e-3, 6.4e8)


def test_model_error_pct_picks_largest_either_way():
    transistor = -2e-9 * np.exp(-np.arange(100) / 10.0)
    model = transistor.copy()
    model[5] += 0.1e-9
    model[20] -= 0.3e-9
    assert measure.model_error_pct(model, transistor, 2e-9) == pytest.approx(15.0)
    assert measure.model_error_pct(transistor, model, 2e-9) == pytest.approx(15.0)
    assert measure.model_error_pct(model, transistor, -2e-9) == pytest.approx(15.0)


def test_model_error_pct_window_is_forty_cycles():
    transistor = np.zeros(100)
    model = np.zeros(100)
    model[40] = 1e-9
    assert measure.model_error_pct(model, transistor, 2e-9) == 0.0
    model[39] = 0.2e-9
    assert measure.model_error_pct(model, transistor, 2e-9) == pytest.approx(10.0)


def test_model_error_pct_rejects_short_or_missing():
    with pytest.raises(MeasureError):
        measure.model_error_pct(np.zeros(30), np.zeros(100), 2e-9)
    broken = np.zeros(100)
    broken[10] = math.nan
    with pytest.raises(MeasureError):
        measure.model_error_pct(broken, np.zeros(100), 2e-9)
    with pytest.raises(MeasureError):
        measure.model_error_pct(np.zeros(100), np.zeros(100), 0.0)


def test_final_window_is_cycles_91_to_100():
    errors = np.zeros(100)
    errors[90:] = 30e-12
    errors[89] = 1e-9
    assert measure.window_mean(errors, 91, 100) == pytest.approx(30e-12)
    assert measure.window_mean(errors, 90, 100) == pytest.approx((1e-9 + 300e-12) / 11)
