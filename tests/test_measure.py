import math

import numpy as np
import pytest

from pllbench import measure


def square(period, cycles, delay=0.0, rise=20e-12, points=200):
    t = np.linspace(0, period * cycles, int(points * cycles) + 1)
    phase = ((t - delay) / period) % 1.0
    v = np.where(phase < 0.5, 1.8, 0.0)
    return t, v


def test_edges_known_times():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.edges(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.edges(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_edges_rejects_garbled():
    with pytest.raises(measure.MeasureError):
        measure.edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edges([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edges([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edges([], [], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edges([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_square():
    t, v = square(1 / 1.2e9, 40)
    f = measure.frequency(measure.edges(t, v, 0.9, "rise"), skip=2)
    assert f == pytest.approx(1.2e9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])


def test_phase_errors_sign():
    period = 20e-9
    ref = np.arange(10) * period
    lagging = measure.phase_errors(ref, ref + 2e-9, period)
    leading = measure.phase_errors(ref, ref - 0.5e-9, period)
    assert lagging == pytest.approx(np.full(10, 2e-9))
    assert leading == pytest.approx(np.full(10, -0.5e-9))


def test_phase_errors_missing_feedback_is_nan():
    period = 20e-9
    ref = np.arange(5) * period
    fb = np.array([0.1e-9, 20.2e-9, 80.3e-9])
    errors = measure.phase_errors(ref, fb, period)
    assert errors[:2] == pytest.approx([0.1e-9, 0.2e-9])
    assert math.isnan(errors[2]) and math.isnan(errors[3])
    assert errors[4] == pytest.approx(0.3e-9)
    assert np.all(np.isnan(measure.phase_errors(ref, [], period)))
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], fb, period)


def test_wake_latency_known():
    ref = np.array([30e-9, 50e-9])
    fb = np.array([21.4e-9, 41.4e-9])
    assert measure.wake_latency(ref, fb, 10e-9) == pytest.approx(1.4e-9)
    assert measure.wake_latency(ref, fb, 9.5e-9) == pytest.approx(0.9e-9)


def test_wake_latency_rejects_bad_order_and_input():
    with pytest.raises(measure.MeasureError):
        measure.wake_latency([30e-9], [31e-9], 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_latency([30e-9], [19e-9], 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_latency([], [21e-9], 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_latency([30e-9], [float("nan")], 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_latency([30e-9], [21e-9], -10e-9)


def test_window_mean_and_bounds():
    errors = np.arange(1, 101) * 1e-12
    assert measure.window_mean(errors, 91, 100) == pytest.approx(95.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(errors[:95], 91, 100)
    errors[95] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.window_mean(errors, 91, 100)


def test_settle_cycles_decay():
    k = np.arange(100)
    errors = 2e-9 * np.exp(-k / 8.0) + 30e-12
    # 2 ns * exp(-k/8) < 100 ps from k = 24 on, so the count is 24
    assert measure.settle_cycles(errors, 30e-12, 100e-12) == 24
    assert measure.settle_cycles(-errors, -30e-12, 100e-12) == 24


def test_settle_cycles_never_or_late_excursion():
    errors = np.zeros(50)
    errors[-1] = 1e-9
    assert measure.settle_cycles(errors, 0.0, 100e-12) == math.inf
    errors = np.zeros(50)
    errors[30] = 200e-12
    assert measure.settle_cycles(errors, 0.0, 100e-12) == 31
    with pytest.raises(measure.MeasureError):
        measure.settle_cycles([], 0.0, 1.0)


def test_lock_cycles_counts_tail():
    errors = np.full(100, 0.2e-9)
    errors[80] = 1.2e-9
    assert measure.lock_cycles(errors, 1e-9) == 19
    errors[80] = -1.2e-9
    assert measure.lock_cycles(errors, 1e-9) == 19
    errors[90] = np.nan
    assert measure.lock_cycles(errors, 1e-9) == 9
    assert measure.lock_cycles(np.full(20, 0.1e-9), 1e-9) == 20
    assert measure.lock_cycles(np.full(20, 1e-9), 1e-9) == 0


def test_zero_crossing_both_orders():
    x = [-200, -100, -50, 50, 100, 200]
    y = [-4.0, -2.0, -1.0, 1.0, 2.0, 4.0]
    assert measure.zero_crossing(x, y) == pytest.approx(0.0)
    y_shift = [v - 0.5 for v in y]
    assert measure.zero_crossing(x, y_shift) == pytest.approx(25.0)
    assert measure.zero_crossing(x[::-1], y_shift[::-1]) == pytest.approx(25.0)
    falling = [-v + 0.5 for v in y]
    assert measure.zero_crossing(x, falling) == pytest.approx(25.0)


def test_zero_crossing_rejects_none_or_many():
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing([1, 2, 3], [1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing([1, 2, 3, 4], [1, -1, 1, -1])
    with pytest.raises(measure.MeasureError):
        measure.zero_crossing([1, 2], [1])


def test_fundamental_amplitude():
    f = 50e6
    t = np.linspace(0, 10 / f, 20001)
    v = 0.9 + 3e-3 * np.sin(2 * np.pi * f * t) + 1e-3 * np.sin(2 * np.pi * 2 * f * t) + 2e5 * t
    assert measure.fundamental(t, v, f, 4) == pytest.approx(3e-3, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(t, v, f, 20)


def test_spur_dbc_known():
    # 1 mV at 500 MHz/V gives a 500 kHz peak deviation, beta = 0.01, sideband 20log(0.005)
    assert measure.spur_dbc(1e-3, 500e6, 50e6) == pytest.approx(20 * math.log10(0.005))
    assert measure.spur_dbc(2e-3, 500e6, 50e6) == pytest.approx(20 * math.log10(0.01))
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(0.0, 500e6, 50e6)


def test_band_figures_overlap_and_order():
    volts = np.linspace(0.45, 1.25, 5)
    bands = [1.0e9 * (1 + 0.25 * (volts - 0.45) / 0.8) / (1 + 0.06 * k) for k in range(8)]
    f_low, f_high, overlap = measure.band_figures(bands)
    assert f_low == pytest.approx(1.0e9 / 1.42)
    assert f_high == pytest.approx(1.25e9)
    # step of 6 %: overlap of 1.25/1.06 - 1 = 17.9 %
    assert overlap == pytest.approx(100 * (1.25 / 1.06 - 1), rel=1e-6)
    assert measure.band_figures(bands[::-1]) == pytest.approx((f_low, f_high, overlap))


def test_band_figures_gap_is_negative():
    volts = np.linspace(0.45, 1.25, 5)
    low = 0.9e9 * (1 + 0.1 * volts)
    high = 1.05e9 * (1 + 0.1 * volts)
    _, _, overlap = measure.band_figures([low, high])
    assert overlap < 0
    with pytest.raises(measure.MeasureError):
        measure.band_figures([low])
    with pytest.raises(measure.MeasureError):
        measure.band_figures([low, np.array([1e9, np.nan])])
