import math
import sys
from pathlib import Path

import numpy as np
import pytest

from pllbench import fits, ngspice, plan
from pllbench.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
from logic_waves import wave as logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
VCAL = 0.9
VOLTAGES = [0.45, 0.55, 0.65, 0.75, 0.85, 0.9, 0.95, 1.05, 1.15, 1.25]


# oscillator curves

def true_curves():
    """Bands whose relative slope is linear in the code, so the shape bands rebuild them exactly."""
    v = np.array(VOLTAGES)
    return {b: 1.8e9 / (1 + 0.06 * b) * (1 + (0.55 - 0.004 * b) * (v - VCAL)) for b in range(32)}


def test_band_curves_rebuild_every_band():
    truth = true_curves()
    at_vcal = [truth[b][VOLTAGES.index(VCAL)] for b in range(32)]
    built = fits.band_curves(at_vcal, {b: truth[b] for b in fits.SHAPE_BANDS}, VOLTAGES, VCAL)
    assert fits.curve_error_pct(built, truth) < 1e-9


def test_band_curves_take_the_shape_of_the_neighbours():
    lower, bent, upper = fits.SHAPE_BANDS[1:4]
    truth = true_curves()
    bent_curves = {b: truth[b] * np.where(np.array(VOLTAGES) > VCAL, 1.1, 1.0) if b == bent else truth[b]
                   for b in truth}
    at_vcal = [truth[b][VOLTAGES.index(VCAL)] for b in range(32)]
    built = fits.band_curves(at_vcal, {b: bent_curves[b] for b in fits.SHAPE_BANDS}, VOLTAGES, VCAL)
    top = len(VOLTAGES) - 1
    # a band halfway between a straight shape band and the bent one takes half the bend
    assert built[(lower + bent) // 2][top] / truth[(lower + bent) // 2][top] == pytest.approx(1.05, rel=1e-3)
    assert built[(bent + upper) // 2][top] / truth[(bent + upper) // 2][top] == pytest.approx(1.05, rel=1e-3)
    assert built[bent][top] / truth[bent][top] == pytest.approx(1.10, rel=1e-9)
    assert built[bent][0] / truth[bent][0] == pytest.approx(1.0, rel=1e-9)
    assert fits.curve_error_pct(built, truth) == pytest.approx(10.0, rel=1e-6)


def test_band_curves_refuse_bad_input():
    truth = true_curves()
    at_vcal = [truth[b][VOLTAGES.index(VCAL)] for b in range(32)]
    shapes = {b: truth[b] for b in fits.SHAPE_BANDS}
    with pytest.raises(MeasureError):
        fits.band_curves(at_vcal[:31], shapes, VOLTAGES, VCAL)
    with pytest.raises(MeasureError):
        fits.band_curves(at_vcal, {b: truth[b] for b in (0, 10, 20)}, VOLTAGES, VCAL)
    with pytest.raises(MeasureError):
        fits.band_curves(at_vcal, shapes, VOLTAGES, 0.92)
    doubled = list(at_vcal)
    doubled[20] *= 2
    with pytest.raises(MeasureError):
        fits.band_curves(doubled, shapes, VOLTAGES, VCAL)
    broken = dict(shapes)
    broken[31] = list(truth[31][:-1]) + [math.nan]
    with pytest.raises(MeasureError):
        fits.band_curves(at_vcal, broken, VOLTAGES, VCAL)


@pytest.mark.parametrize("band, expected", [
    (8, (0, 8, 31)), (5, (0, 4, 8, 31)), (12, (0, 8, 14, 31)), (3, (0, 4, 31)), (25, (0, 20, 31)),
    (0, (0, 31)), (31, (0, 31)), (np.int64(14), (0, 14, 31)),
])
def test_step_shape_bands_bracket_the_band(band, expected):
    assert fits.step_shape_bands(band) == expected


@pytest.mark.parametrize("band", [-1, 32, 8.0, None, True, "8"])
def test_step_shape_bands_refuse_a_bad_band(band):
    with pytest.raises(MeasureError):
        fits.step_shape_bands(band)


@pytest.mark.parametrize("bands", [(0, 8, 8, 31), (8, 0, 31), (0, 8), (1, 8, 31), (0, 8, 32), (0, 8.0, 31), ()])
def test_shape_bands_must_rise_from_end_to_end(bands):
    with pytest.raises(MeasureError):
        fits.check_shape_bands(bands)


def test_shape_bands_pass_as_band_numbers():
    assert fits.check_shape_bands(fits.SHAPE_BANDS) == fits.SHAPE_BANDS
    assert fits.check_shape_bands([np.int64(0), 12, 31]) == (0, 12, 31)


def test_oscillator_curves_refuse_bad_shape_bands_before_a_run(monkeypatch):
    monkeypatch.setattr(fits.vco, "simulate", lambda *args: pytest.fail("oscillator run"))
    corner = ngspice.Corner("x", 2 * VCAL, Path("header"), Path("netlist"), Path("."))
    with pytest.raises(MeasureError):
        fits.oscillator_curves(corner, (0, 8))


def bent_curves():
    """The curves of true_curves with band 14 bent above vcal, so that a band's shape bands matter."""
    v = np.array(VOLTAGES)
    truth = true_curves()
    truth[14] = truth[14] * np.where(v > VCAL, 1.1, 1.0)
    return truth


def fake_simulate(truth, calls):
    def simulate(c, points, name, workdir):
        calls.append((name, [p[0] for p in points]))
        return [float(np.interp(v, VOLTAGES, truth[b])) for b, v, _ in points]
    return simulate


@pytest.mark.parametrize("band", [5, 8, 12, 25])
def test_step_shape_bands_leave_the_band_as_the_full_sweep(monkeypatch, band):
    truth = bent_curves()
    calls = []
    monkeypatch.setattr(fits.vco, "simulate", fake_simulate(truth, calls))
    corner = ngspice.Corner("x", 2 * VCAL, Path("header"), Path("netlist"), Path("."))
    monkeypatch.setattr(fits, "grid", lambda c: list(VOLTAGES))
    voltages, full = fits.oscillator_curves(corner)
    voltages, step = fits.oscillator_curves(corner, fits.step_shape_bands(band))
    assert step[band] == pytest.approx(full[band], rel=1e-12)
    assert sorted(step) == list(range(32))
    swept = calls[-1][1]
    assert sorted(set(swept)) == list(fits.step_shape_bands(band))
    assert len(swept) == len(fits.step_shape_bands(band)) * len(VOLTAGES)
    # band 11 lies between 8 and the bent 14, which the sweep for band 25 leaves out
    if band == 25:
        assert fits.curve_error_pct({11: step[11]}, {11: full[11]}) > 1.0


def test_measure_blocks_refuse_a_band_built_from_unswept_shapes(monkeypatch):
    truth = true_curves()
    monkeypatch.setattr(fits, "oscillator_curves", lambda c, bands: (list(VOLTAGES), truth))
    monkeypatch.setattr(fits, "pump", lambda c, v: pytest.fail("blocks measured"))
    corner = ngspice.Corner("x", 2 * VCAL, Path("header"), Path("netlist"), Path("."))
    # band 8 runs nearest 1.2 GHz at vcal in these curves
    assert fits.nearest_band(truth, VOLTAGES.index(VCAL), plan.TARGET) == 8
    with pytest.raises(MeasureError, match="band 8"):
        fits.measure_blocks(corner, (0, 4, 31))


@pytest.mark.parametrize("bands, note", [(fits.SHAPE_BANDS, None), ((0, 8, 14, 31), ", shape bands 0 8 14 31 only")])
def test_fits_file_names_its_shape_bands(monkeypatch, tmp_path, bands, note):
    values = read_fits(CASES / "fits_tt.txt")
    curves = {b: values["osc_band_%d_hz" % b] for b in range(32)}
    asked = []

    def blocks(c, shape_bands):
        asked.append(shape_bands)
        return values, values["osc_grid_v"], curves, {}

    monkeypatch.setattr(fits, "measure_blocks", blocks)
    corner = ngspice.Corner("tt", 1.8, Path("header"), Path("netlist"), tmp_path)
    if bands == fits.SHAPE_BANDS:
        path = fits.measure(corner)
    else:
        path = fits.measure_fits(corner, tmp_path / "loop", shape_bands=bands)[0]
    assert asked == [bands]
    first = path.read_text().splitlines()[0]
    assert first == "# generated by benches/pllbench/fits.py from block simulations at corner tt" + (note or "")


@pytest.mark.parametrize("vdd, dropped", [(1.8, None), (1.71, 0.85), (1.89, 0.95)])
def test_grid_leaves_out_a_point_next_to_vcal(vdd, dropped):
    corner = ngspice.Corner("x", vdd, Path("header"), Path("netlist"), Path("."))
    voltages = fits.grid(corner)
    assert vdd / 2 in voltages
    assert voltages == sorted(voltages) and voltages[0] == 0.45 and voltages[-1] == 1.25
    assert len(voltages) == (10 if dropped is None else 9)
    assert dropped is None or dropped not in voltages


@pytest.mark.parametrize("scale", [1.03, 0.97])
def test_curve_error_either_sign(scale):
    truth = true_curves()
    built = {b: np.array(c) for b, c in truth.items()}
    built[7] = built[7] * np.where(np.arange(len(VOLTAGES)) == 3, scale, 1.0)
    assert fits.curve_error_pct(built, truth) == pytest.approx(3.0, rel=1e-9)
    with pytest.raises(MeasureError):
        fits.curve_error_pct({b: c for b, c in built.items() if b != 7}, truth)


def test_lock_voltage_and_gain_on_the_segments():
    curve = [1.0e9, 1.1e9, 1.3e9]
    assert fits.lock_voltage([0.5, 0.7, 0.9], curve, 1.2e9) == pytest.approx(0.8)
    assert fits.curve_gain([0.5, 0.7, 0.9], curve, 0.8) == pytest.approx(1.0e9)
    assert fits.curve_gain([0.5, 0.7, 0.9], curve, 0.6) == pytest.approx(0.5e9)
    with pytest.raises(MeasureError):
        fits.lock_voltage([0.5, 0.7, 0.9], curve, 1.4e9)
    with pytest.raises(MeasureError):
        fits.lock_voltage([0.5, 0.7, 0.9], [1.0e9, 0.9e9, 1.3e9], 1.2e9)


@pytest.mark.parametrize("order", [(1.25e9, 1.17e9), (1.17e9, 1.25e9)])
def test_nearest_band_in_both_orders(order):
    curves = {0: [order[0]], 1: [order[1]], 2: [0.5e9]}
    expected = 0 if order[0] == 1.17e9 else 1
    assert fits.nearest_band(curves, 0, 1.2e9) == expected


# pump

def pump_sides():
    codes = np.arange(16)
    return codes * 12.4e-6, -codes * 12.6e-6


def test_pump_currents_signs_and_leakage():
    up, down = pump_sides()
    up_a, down_a, leak = fits.pump_currents(up, down, -2e-12)
    assert up_a[8] == pytest.approx(99.2e-6)
    assert down_a[8] == pytest.approx(100.8e-6)
    assert leak == pytest.approx(2e-12)


def test_pump_currents_refuse_swapped_or_missing_sides():
    up, down = pump_sides()
    with pytest.raises(MeasureError):
        fits.pump_currents(down, up, 0.0)
    with pytest.raises(MeasureError):
        fits.pump_currents(up[:15], down, 0.0)
    with pytest.raises(MeasureError):
        fits.pump_currents(up, down, math.nan)
    scrambled = up.copy()
    scrambled[[3, 4]] = scrambled[[4, 3]]
    with pytest.raises(MeasureError):
        fits.pump_currents(scrambled, down, 0.0)


# filter

def test_capacitance_of_a_node():
    f = fits.IDLE_FREQUENCY
    assert fits.capacitance(complex(1e-9, 2 * math.pi * f * 5e-12), f) == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        fits.capacitance(complex(0.0, -1e-6), f)
    with pytest.raises(MeasureError):
        fits.capacitance(complex(math.nan, 1e-6), f)


# lock window

def test_window_sides_each_sign():
    cases = {-1: [(-0.45e-9, 0), (-0.75e-9, 1), (-0.6e-9, 1)],
             1: [(0.45e-9, 0), (0.75e-9, 1), (0.6e-9, 0)]}
    lead, lag = fits.window_sides(cases)
    assert lead == pytest.approx(0.525e-9)
    assert lag == pytest.approx(0.675e-9)


def test_window_sides_refuse_unbracketed_or_misfiled():
    with pytest.raises(MeasureError):
        fits.window_sides({-1: [(-0.45e-9, 0), (-0.75e-9, 0)], 1: [(0.45e-9, 0), (0.75e-9, 1)]})
    with pytest.raises(MeasureError):
        fits.window_sides({-1: [(0.45e-9, 0), (0.75e-9, 1)], 1: [(0.45e-9, 0), (0.75e-9, 1)]})


def test_lock_window_takes_the_clear_delay_of_the_fixed_run(monkeypatch, tmp_path):
    period, first = 20e-9, 2e-9
    names = []

    def comparisons(c, offsets, name):
        names.append(name)
        t = np.arange(0.0, first + (len(offsets) + 1.5) * period, 5e-12)
        rises = [first + k * period for k in range(len(offsets) + 1)]
        verdicts = [int(abs(o) > 0.5e-9) for o in offsets]
        # the step runs clear late later, which the figure must not take
        delay = 231e-12 if name == "fixed" else 400e-12
        late = [(r + 5e-9, r + period + delay) for r, v in zip(rises[1:], verdicts) if v]
        ref = [(r, r + period / 2) for r in rises]
        flat = np.zeros_like(t)
        return list(offsets), verdicts, {"time": t, "v(ref)": logic(t, ref), "v(late)": logic(t, late),
                                         "v(fb)": flat, "v(up)": flat, "v(dn)": flat}

    monkeypatch.setattr(fits, "comparisons", comparisons)
    monkeypatch.setattr(fits.lockwin, "reset_pulses", lambda *args: (210e-12, 220e-12, 0.0))
    corner = ngspice.Corner("tt", 1.8, Path("header"), Path("netlist"), tmp_path)
    reset, clear, (lead, lag) = fits.lock_window(corner)
    assert names[0] == "fixed" and len(names) == 1 + fits.WINDOW_STEPS
    assert clear == pytest.approx(231e-12, abs=2e-12)
    assert reset == 210e-12
    assert 0.45e-9 < lead < 0.6e-9 and 0.45e-9 < lag < 0.6e-9


# wake latency

def square(t, rises, period, vdd=1.8):
    phase = np.full(t.shape, -1.0)
    for r in rises:
        phase = np.where(t >= r, (t - r) / period, phase)
    return np.where((phase >= 0) & (np.mod(phase, 1.0) < 0.5), vdd, 0.0)


def wake_waves(latency, freq=1.2e9):
    t = np.arange(0.0, 30e-9, 1e-12)
    ref = square(t, [2e-9], 20e-9)
    clk = square(t, [2.4e-9], 1 / freq)
    fb = square(t, [2e-9 + 24 / freq + latency], 40e-9)
    return t, ref, fb, clk


def test_wake_latency_known_answer():
    assert fits.wake_figure(*wake_waves(1.5e-9), 1.8, 24) == pytest.approx(1.5e-9, abs=3e-12)
    assert fits.wake_figure(*wake_waves(0.7e-9, 1.0e9), 1.8, 24) == pytest.approx(0.7e-9, abs=3e-12)


def test_wake_latency_refuses_early_or_missing_fb():
    t, ref, fb, clk = wake_waves(-0.5e-9)
    with pytest.raises(MeasureError):
        fits.wake_figure(t, ref, fb, clk, 1.8, 24)
    t, ref, fb, clk = wake_waves(1.5e-9)
    with pytest.raises(MeasureError):
        fits.wake_figure(t, ref, np.zeros_like(fb), clk, 1.8, 24)


# preset slew

def preset_wave(up_rate, down_rate):
    t = np.arange(0.0, 2 * fits.PRESET_HOLD, 0.5e-9)
    rise = np.clip(0.9 + up_rate * t, 0.9, 1.26)
    fall_time = t - fits.PRESET_HOLD
    fall = np.clip(1.26 - down_rate * fall_time, 0.54, 1.26)
    return t, np.where(t < fits.PRESET_HOLD, rise, fall)


@pytest.mark.parametrize("rates", [(18e6, 9e6), (9e6, 18e6)])
def test_preset_currents_of_both_moves(rates):
    t, v = preset_wave(*rates)
    up, down = fits.slew_currents(t, v, t[-1], 64e-12)
    assert up == pytest.approx(rates[0] * 64e-12, rel=0.02)
    assert down == pytest.approx(rates[1] * 64e-12, rel=0.02)


def test_preset_refuses_a_move_the_wrong_way():
    t, v = preset_wave(18e6, 9e6)
    with pytest.raises(MeasureError):
        fits.slew_currents(t, 2.16 - v, t[-1], 64e-12)
    with pytest.raises(MeasureError):
        fits.slew_rate(t, np.full_like(t, 0.9), 0.0, fits.PRESET_HOLD)


# bias settling

def test_start_time_constant_of_a_first_order_start():
    t = np.arange(0.0, 6e-6, 2e-9)
    tail = 80e-6 * (1 - np.exp(-np.clip(t - 0.1e-6, 0.0, None) / 0.4e-6))
    assert fits.start_time_constant(t, tail, 0.1e-6) == pytest.approx(0.4e-6, rel=0.01)
    assert fits.start_time_constant(t, 2 * tail, 0.1e-6) == pytest.approx(0.4e-6, rel=0.01)


@pytest.mark.parametrize("tau", [20e-6, 70e-6])
def test_three_point_time_constant(tau):
    t = np.arange(0.0, 60e-6, 50e-9)
    tail = 80e-6 - 30e-6 * np.exp(-t / tau)
    assert fits.three_point_time_constant(t, tail, fits.BIAS_SAMPLES) == pytest.approx(tau, rel=1e-3)


def test_three_point_time_constant_refuses_bad_input():
    t = np.arange(0.0, 60e-6, 50e-9)
    with pytest.raises(MeasureError):
        fits.three_point_time_constant(t, 1e-6 * t, fits.BIAS_SAMPLES)
    with pytest.raises(MeasureError):
        fits.three_point_time_constant(t, 80e-6 - 30e-6 * np.exp(-t / 20e-6), (20e-6, 30e-6, 50e-6))
    with pytest.raises(MeasureError):
        fits.three_point_time_constant(t, 80e-6 - 30e-6 * np.exp(-t / 20e-6), (40e-6, 55e-6, 70e-6))


# fits file

def read_fits(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, items = line.split("=")
            items = [float(x) for x in items.split()]
            values[name.strip()] = items if len(items) > 1 else items[0]
    return values


def test_fits_file_runs_the_model_as_the_hand_made_one(tmp_path):
    values = read_fits(CASES / "fits_tt.txt")
    voltages = values["osc_grid_v"]
    curves = {b: values["osc_band_%d_hz" % b] for b in range(32)}
    path = tmp_path / "fits.txt"
    path.write_text(fits.fits_text(values, voltages, curves, "a test"))
    assert path.read_text().startswith("# generated by benches/pllbench/fits.py")
    written, _ = run_model.step_response(path, tmp_path)
    typed, _ = run_model.step_response(CASES / "fits_tt.txt", tmp_path)
    for name in ("band", "icp_code", "vlock_v", "loop_gain", "settle_cycles", "static_error_ps"):
        assert written[name] == pytest.approx(typed[name], rel=1e-4, abs=1e-3)


def test_fits_file_refuses_missing_or_short_values():
    values = read_fits(CASES / "fits_tt.txt")
    voltages = values["osc_grid_v"]
    curves = {b: values["osc_band_%d_hz" % b] for b in range(32)}
    partial = {k: v for k, v in values.items() if k != "pump_leak_a"}
    with pytest.raises(MeasureError):
        fits.fits_text(partial, voltages, curves, "a test")
    short = dict(values, icp_up_a=values["icp_up_a"][:15])
    with pytest.raises(MeasureError):
        fits.fits_text(short, voltages, curves, "a test")
    with pytest.raises(MeasureError):
        fits.fits_text(values, voltages, {b: c for b, c in curves.items() if b != 12}, "a test")
    with pytest.raises(MeasureError):
        fits.fits_text(dict(values, filter_r_ohm=math.inf), voltages, curves, "a test")
