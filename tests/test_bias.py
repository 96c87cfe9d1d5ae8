import numpy as np
import pytest

from pllbench import bias, measure, plan


def settling(t, start, final, step, tau):
    return np.where(t < start, 0.0, final * (1.0 - step * np.exp(-(t - start) / tau)))


def test_spread_known_value_in_both_orders():
    assert measure.spread_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)
    assert measure.spread_pct([8.0, 10.0, 10.0, 10.0]) == pytest.approx(100 * 1.5 / 9.5)
    assert measure.spread_pct([10.0, 10.0, 10.0, 8.0]) == pytest.approx(100 * 1.5 / 9.5)


def test_spread_rejects_bad_input():
    for bad in ([1.0], [1.0, float("nan")], [1.0, -1.0], [[1.0, 2.0]]):
        with pytest.raises(measure.MeasureError):
            measure.spread_pct(bad)


def test_settle_time_known_answer():
    t = np.linspace(0, 10e-6, 100001)
    y = settling(t, 1e-6, 10e-6, 0.5, 1e-6)
    # 0.5 exp(-x) = 0.01 at x = ln 50
    assert measure.settle_time(t, y, 10e-6, 1.0, 1e-6) == pytest.approx(np.log(50) * 1e-6, rel=1e-3)
    assert measure.settle_time(t, y, 10e-6, 2.0, 1e-6) == pytest.approx(np.log(25) * 1e-6, rel=1e-3)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.full_like(t, 5.0), 10.0, 1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, np.full_like(t, 10.0), 10.0, 1.0, 2e-6)


def test_final_value_and_error_at():
    t = np.linspace(0, 100e-6, 10001)
    y = settling(t, 0.0, 2.0, 0.2, 5e-6)
    assert measure.final_value(t, y, 10e-6, 0.05) == pytest.approx(2.0, rel=1e-5)
    assert measure.error_at_pct(t, y, 5e-6, 2.0) == pytest.approx(20 * np.exp(-1), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.final_value(t, settling(t, 0.0, 2.0, 0.2, 50e-6), 10e-6, 0.05)
    with pytest.raises(measure.MeasureError):
        measure.error_at_pct(t, y, 200e-6, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.final_value(t[:5], y[:5], 10e-6, 0.05)


def test_ramp_figures_known_waveforms():
    ramp = 100e-9
    release = ramp + bias.START_CYCLES * plan.REF_PERIOD
    reset_end = ramp + bias.RESET_CYCLES * plan.REF_PERIOD
    t = np.linspace(0, bias.ramp_stop(ramp), 200001)
    diode = settling(t, ramp, 10e-6, 0.5, 0.2e-6)
    # tail current 3 % low at release, then back with a 22 us time constant
    tail = 300e-6 * (1.0 - 0.03 * np.exp(-np.clip(t - release, 0, None) / 22e-6))
    startup_ns, error = bias.ramp_figures(t, diode, tail, ramp)
    assert startup_ns == pytest.approx(0.2e3 * np.log(50), rel=2e-2)
    assert error == pytest.approx(3.0 * np.exp(-(reset_end - release) / 22e-6), rel=1e-2)


def test_ramp_figures_fail_on_a_bias_that_does_not_settle_before_release():
    ramp = 100e-9
    t = np.linspace(0, bias.ramp_stop(ramp), 20001)
    diode = settling(t, ramp, 10e-6, 0.5, 20e-6)
    tail = np.full_like(t, 300e-6)
    with pytest.raises(measure.MeasureError):
        bias.ramp_figures(t, diode, tail, ramp)


def test_started_current_takes_the_settled_end():
    t = np.linspace(0.0, bias.START_TIME, 601)
    diode = 10e-6 * (1.0 - np.exp(-t / 0.5e-6))
    assert bias.started_current(t, diode) == pytest.approx(10e-6, rel=1e-4)
    assert bias.started_current(t, 2 * diode) == pytest.approx(20e-6, rel=1e-4)


def test_started_current_fails_when_still_moving():
    t = np.linspace(0.0, bias.START_TIME, 601)
    with pytest.raises(measure.MeasureError):
        bias.started_current(t, 10e-6 * t / t[-1])
    with pytest.raises(measure.MeasureError):
        bias.started_current(t[:10], np.full(10, 10e-6))
