import numpy as np
import pytest

from pllbench import plan, vco
from pllbench.measure import MeasureError

TOP = 1.8e9
RATIO = 3.0
SPAN = 0.28


def band_curves(spans=None):
    """Stand-in bank: band b tops out at TOP / RATIO ** (b / 31), linear over the window."""
    spans = spans or {}
    grid = np.linspace(plan.WINDOW[0], plan.WINDOW[1], vco.POINTS)
    voltages = list(grid) + [0.9]
    position = (np.array(voltages) - plan.WINDOW[0]) / (plan.WINDOW[1] - plan.WINDOW[0])
    curves = {}
    for band in range(plan.BANDS):
        span = spans.get(band, SPAN)
        top = TOP / RATIO ** (band / (plan.BANDS - 1))
        curves[band] = list(top * (1 + span * position) / (1 + span))
    return voltages, curves


def at_vcal(band, span=SPAN):
    position = (0.9 - plan.WINDOW[0]) / (plan.WINDOW[1] - plan.WINDOW[0])
    return TOP / RATIO ** (band / (plan.BANDS - 1)) * (1 + span * position) / (1 + span)


def test_figures_known_answer():
    voltages, curves = band_curves()
    figures = vco.figures_of(None, voltages, curves)
    step = RATIO ** (1 / (plan.BANDS - 1))
    assert figures["f_high_ghz"] == pytest.approx(1.8)
    assert figures["f_low_ghz"] == pytest.approx(0.6 / (1 + SPAN))
    assert figures["span_min_pct"] == pytest.approx(100 * SPAN)
    assert figures["overlap_min_pct"] == pytest.approx(100 * ((1 + SPAN) / step - 1))
    assert figures["bank_ratio"] == pytest.approx(RATIO)
    assert figures["step_max_pct"] == pytest.approx(100 * (step - 1))
    assert figures["f_vcal_fastest_ghz"] == pytest.approx(at_vcal(0) / 1e9)
    assert figures["f_vcal_slowest_ghz"] == pytest.approx(at_vcal(31) / 1e9)


def test_smallest_span_in_both_orders():
    for spans in ({4: 0.25, 20: 0.23}, {4: 0.23, 20: 0.25}):
        voltages, curves = band_curves(spans)
        assert vco.figures_of(None, voltages, curves)["span_min_pct"] == pytest.approx(23.0)


def test_figures_fail_on_garbled_curves():
    voltages, curves = band_curves()
    curves[7][3] = float("nan")
    with pytest.raises(MeasureError):
        vco.figures_of(None, voltages, curves)

    voltages, curves = band_curves()
    curves[9], curves[10] = curves[10], curves[9]
    with pytest.raises(MeasureError):
        vco.figures_of(None, voltages, curves)

    voltages, curves = band_curves()
    curves[12] = curves[12][:vco.POINTS]
    with pytest.raises((MeasureError, IndexError)):
        vco.figures_of(None, voltages, curves)


def test_figures_fail_on_a_missing_band():
    voltages, curves = band_curves()
    del curves[15]
    with pytest.raises(MeasureError):
        vco.figures_of(None, voltages, curves)
