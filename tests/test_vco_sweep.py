import math
import types
from pathlib import Path

import numpy as np
import pytest

from pllbench import plan, plot_vco, vco
from pllbench.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VCAL = 0.9
TOP = 1.9e9
RATIO = 3.2


def full_curves(spans=None):
    """Stand-in bank whose bands bend downward over the window, band b slower than b - 1."""
    spans = spans or {}
    voltages = list(np.linspace(plan.WINDOW[0], plan.WINDOW[1], vco.POINTS)) + [VCAL]
    x = (np.array(voltages) - plan.WINDOW[0]) / (plan.WINDOW[1] - plan.WINDOW[0])
    curves = {}
    for band in range(plan.BANDS):
        span = spans.get(band, 0.3)
        shape = (1 + span * (1.4 * x - 0.4 * x ** 2)) / (1 + span)
        curves[band] = list(TOP / RATIO ** (band / (plan.BANDS - 1)) * shape)
    return voltages, curves


def reduced(curves):
    kept = {}
    for band, curve in curves.items():
        points = vco.sweep_points(band)
        kept[band] = [f if k in points else None for k, f in enumerate(curve)]
    return kept


# point list

def test_reduced_point_list():
    ends = [0, vco.POINTS - 1, vco.POINTS]
    every = list(range(vco.POINTS + 1))
    for band in range(plan.BANDS):
        expected = every if band in (0, 8, 16, 24, 31) else ends
        assert vco.sweep_points(band) == expected
        assert vco.sweep_points(band, full=True) == every
    assert sum(len(vco.sweep_points(b)) for b in range(plan.BANDS)) == 5 * 10 + 27 * 3


def test_point_list_rejects_a_band_outside_the_code():
    for band in (-1, plan.BANDS):
        with pytest.raises(ValueError):
            vco.sweep_points(band)


def test_full_grid_setting():
    assert vco.full_grid("1") is True
    for value in (None, "", "0"):
        assert vco.full_grid(value) is False
    for value in ("yes", "2", " 1"):
        with pytest.raises(ValueError):
            vco.full_grid(value)


# the sweep's points against the whole grid's

def record_sweep(full):
    calls = []

    def simulate(c, points, name, workdir):
        calls.append(list(points))
        return [1.9e9 / 3.2 ** (b / 31) * (0.8 + 0.3 * v) for b, v, _ in points]

    corner = types.SimpleNamespace(vdd=1.8, workdir="unused")
    original = vco.simulate
    vco.simulate = simulate
    try:
        voltages, curves = vco.sweep(corner, full=full)
    finally:
        vco.simulate = original
    return voltages, curves, [p for call in calls for p in call]


def test_sweep_keeps_the_period_guess_of_every_point():
    voltages, full, every = record_sweep(True)
    voltages_reduced, kept, some = record_sweep(False)
    assert voltages_reduced == voltages
    assert len(every) == plan.BANDS * (vco.POINTS + 1)
    assert len(some) == 131
    assert set(some) <= set(every)
    for band in range(plan.BANDS):
        for k, f in enumerate(kept[band]):
            if k in vco.sweep_points(band):
                assert f == full[band][k]
            else:
                assert f is None
    assert vco.figures_of(None, voltages, kept) == vco.figures_of(None, voltages, full)


# rising checks

def test_rising_band_passes():
    voltages, curves = full_curves()
    for band in (0, 5):
        vco.check_rise(band, voltages, curves[band])
        vco.check_rise(band, voltages, reduced(curves)[band])


@pytest.mark.parametrize("index, factor", [(0, 1.05), (0, None), (vco.POINTS - 1, 0.95), (vco.POINTS - 1, None)])
def test_falling_or_flat_end_fails(index, factor):
    voltages, curves = full_curves()
    curves = reduced(curves)
    cal = vco.POINTS
    curve = curves[5]
    curve[index] = curve[cal] if factor is None else curve[cal] * factor
    with pytest.raises(MeasureError):
        vco.check_rise(5, voltages, curve)
    with pytest.raises(MeasureError):
        vco.figures_of(None, voltages, curves)


def test_dip_inside_a_whole_grid_band_fails():
    voltages, curves = full_curves()
    curves[16][4] = curves[16][3] * 0.99
    with pytest.raises(MeasureError):
        vco.figures_of(None, voltages, reduced(curves))


def test_top_inside_the_window_fails():
    voltages, curves = full_curves()
    curves[24][7] = curves[24][8] * 1.005
    with pytest.raises(MeasureError):
        vco.figures_of(None, voltages, reduced(curves))


@pytest.mark.parametrize("fall, fails", [(0.0025, False), (0.0035, True)])
def test_flat_foot_within_the_slack(fall, fails):
    voltages, curves = full_curves()
    curves[0][1] = curves[0][0] * (1 - fall)
    if fails:
        with pytest.raises(MeasureError):
            vco.check_rise(0, voltages, curves[0])
    else:
        vco.check_rise(0, voltages, curves[0])


def test_vcal_on_a_grid_point_stands_twice():
    voltages, curves = full_curves()
    voltages[-1] = voltages[4]
    for band in curves:
        curves[band][-1] = curves[band][4] * (1 + 1e-7)
    vco.figures_of(None, voltages, reduced(curves))


@pytest.mark.parametrize("index", [0, vco.POINTS - 1, vco.POINTS])
def test_missing_point_fails(index):
    voltages, curves = full_curves()
    curves = reduced(curves)
    curves[5][index] = None
    with pytest.raises(MeasureError):
        vco.figures_of(None, voltages, curves)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1.0e9, 0.0, "1.2e9x", [1.0e9]])
def test_garbled_point_fails(value):
    voltages, curves = full_curves()
    curves = reduced(curves)
    curves[5][vco.POINTS] = value
    with pytest.raises(MeasureError):
        vco.figures_of(None, voltages, curves)


# same figures from the whole grid and its subset

def test_reduced_subset_gives_the_same_figures():
    voltages, curves = full_curves()
    whole = vco.figures_of(None, voltages, curves)
    assert vco.figures_of(None, voltages, reduced(curves)) == whole
    step = RATIO ** (1 / (plan.BANDS - 1))
    assert whole["f_high_ghz"] == pytest.approx(TOP / 1e9)
    assert whole["f_low_ghz"] == pytest.approx(TOP / RATIO / 1.3 / 1e9)
    assert whole["span_min_pct"] == pytest.approx(30.0)
    assert whole["overlap_min_pct"] == pytest.approx(100 * (1.3 / step - 1))
    assert whole["bank_ratio"] == pytest.approx(RATIO)


def test_smallest_span_of_a_reduced_band_in_both_orders():
    for spans in ({5: 0.26, 20: 0.24}, {5: 0.24, 20: 0.26}):
        voltages, curves = full_curves(spans)
        assert vco.figures_of(None, voltages, reduced(curves))["span_min_pct"] == pytest.approx(24.0)


# curves file and plot

def test_curves_file_says_what_was_simulated(tmp_path):
    voltages, curves = full_curves()
    path = tmp_path / "vco_curves.csv"
    vco.write_curves(path, voltages, reduced(curves))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/pllbench/vco.py")
    assert "bands 0, 8, 16, 24, 31 at every grid point" in lines[0]
    assert lines[1] == "band,vctrl_v,freq_hz"
    assert len(lines) == 2 + 131
    read = plot_vco.read_curves(path)
    assert len(read[5]) == 3 and len(read[8]) == 10
    assert read[5][0] == (pytest.approx(0.45), pytest.approx(curves[5][0], rel=1e-6))
    plot_vco.plot(read, "reduced", tmp_path / "reduced.png")
    assert (tmp_path / "reduced.png").stat().st_size > 0

    vco.write_curves(path, voltages, curves)
    assert "every band at every grid point" in path.read_text().splitlines()[0]
    read = plot_vco.read_curves(path)
    assert all(len(points) == 10 for points in read.values())
    assert math.isclose(read[31][-1][1], curves[31][vco.POINTS - 1], rel_tol=1e-6)


def test_plot_reads_a_case_file_and_rejects_a_bad_one(tmp_path):
    read = plot_vco.read_curves(CASES / "vco_curves_reduced.csv")
    assert sorted(read) == [0, 1, 31]
    assert [v for v, _ in read[1]] == pytest.approx([0.45, 0.9, 1.25])
    assert plot_vco.main([str(CASES / "vco_curves_reduced.csv"), "--output", str(tmp_path / "case.png")]) == 0
    for name in ("vco_curves_no_columns.csv", "vco_curves_garbled.csv"):
        with pytest.raises(ValueError):
            plot_vco.read_curves(CASES / name)


def test_fast_sweep_gives_its_printed_figures_from_the_subset():
    rows = plot_vco.read_curves(CASES / "vco_curves_fast_full.csv")
    voltages = [v for v, _ in rows[0] if abs(v - 0.945) > 1e-6] + [0.945]
    curves = {}
    for band, points in rows.items():
        at = dict(points)
        curves[band] = [at[round(v, 4)] for v in voltages]
    printed = {"f_low_ghz": 0.535619, "f_high_ghz": 2.53533, "overlap_min_pct": 39.7093,
               "span_min_pct": 36.621, "bank_ratio": 3.28887, "step_max_pct": 6.34234,
               "f_vcal_fastest_ghz": 2.22194, "f_vcal_slowest_ghz": 0.675595, "centre_error_pct": 25.0472}
    whole = vco.figures_of(None, voltages, curves)
    assert vco.figures_of(None, voltages, reduced(curves)) == whole
    for name, value in printed.items():
        assert whole[name] == pytest.approx(value, rel=1e-5, abs=1e-4)
    assert curves[0][1] < curves[0][0]
