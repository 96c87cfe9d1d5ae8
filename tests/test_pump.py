import math

import numpy as np
import pytest

from pllbench import plan, pump
from pllbench.calibration import CalibrationError
from pllbench.measure import MeasureError

ICP = 87.5e-6


def pump_current(zero, gain_up, gain_down, step=1e-12, offsets=pump.OFFSETS):
    """Output current of a stand-in pump: one pulse a cycle, then a held up after fb stops."""
    ref_rises, fb_rises = pump.schedule(offsets)
    t = np.arange(0.0, ref_rises[-1] + plan.REF_PERIOD, step)
    current = np.zeros_like(t)
    for ref, fb in zip(ref_rises, fb_rises):
        error = (fb - ref) - zero
        gain = gain_up if error > 0 else gain_down
        start = ref if error > 0 else ref + error
        inside = (t >= start) & (t < start + abs(error))
        current[inside] = math.copysign(gain * ICP, error)
    current[t >= ref_rises[len(fb_rises)]] = ICP
    return t, current, ref_rises


def test_schedule_holds_each_offset_then_stops_fb():
    ref_rises, fb_rises = pump.schedule()
    cycles = pump.SETTLE_CYCLES + pump.AVERAGE_CYCLES
    assert len(ref_rises) == (len(pump.OFFSETS) + 1) * cycles
    assert len(fb_rises) == len(pump.OFFSETS) * cycles
    offsets = np.array(fb_rises) - np.array(ref_rises[:len(fb_rises)])
    assert offsets[::cycles] == pytest.approx(pump.OFFSETS)


def test_sample_schedule_runs_the_inner_offsets_and_finds_the_same_zero():
    ref_rises, fb_rises = pump.schedule(pump.SAMPLE_OFFSETS)
    cycles = pump.SETTLE_CYCLES + pump.AVERAGE_CYCLES
    assert len(ref_rises) == (len(pump.SAMPLE_OFFSETS) + 1) * cycles
    offsets = np.array(fb_rises) - np.array(ref_rises[:len(fb_rises)])
    assert offsets[::cycles] == pytest.approx(pump.SAMPLE_OFFSETS)
    for zero in (-31e-12, 12e-12, 44e-12):
        whole = pump.gain_figures(pump.OFFSETS, *pump.charges_of(*pump_current(zero, 0.97, 1.03)))
        t, current, rises = pump_current(zero, 0.97, 1.03, offsets=pump.SAMPLE_OFFSETS)
        inner = pump.gain_figures(pump.SAMPLE_OFFSETS, *pump.charges_of(t, current, rises, pump.SAMPLE_OFFSETS))
        # the same two groups bracket the zero; only the 1 ps grid of the stand-in moves it
        assert inner["zero"] == pytest.approx(whole["zero"], abs=0.5e-12)
        assert inner["zero"] == pytest.approx(zero, abs=3e-12)
    # a sample schedule read as a whole one has the wrong edge count, and fails
    with pytest.raises(MeasureError):
        pump.charges_of(t, current, rises)
    # past 150 ps, the row's limit, the offsets hold no crossing, which fails instead of giving a figure
    t, current, rises = pump_current(170e-12, 0.97, 1.03, offsets=pump.SAMPLE_OFFSETS)
    with pytest.raises(MeasureError):
        pump.gain_figures(pump.SAMPLE_OFFSETS, *pump.charges_of(t, current, rises, pump.SAMPLE_OFFSETS))


def test_charges_and_gain_known_answer():
    t, current, ref_rises = pump_current(12e-12, 0.97, 1.03)
    charges, icp = pump.charges_of(t, current, ref_rises)
    assert icp == pytest.approx(ICP, rel=1e-3)
    assert charges[-1] == pytest.approx(0.97 * ICP * (200e-12 - 12e-12), rel=0.01)
    assert charges[0] == pytest.approx(1.03 * ICP * (-200e-12 - 12e-12), rel=0.01)
    gains = pump.gain_figures(pump.OFFSETS, charges, icp)
    # the zero lies on the line between the two smallest offsets
    below, above = 1.03 * (-50e-12 - 12e-12), 0.97 * (50e-12 - 12e-12)
    assert gains["zero"] == pytest.approx(-50e-12 - below * 100e-12 / (above - below), abs=0.5e-12)
    assert gains["slope_up_pct"] == pytest.approx(97.0, abs=0.3)
    assert gains["slope_down_pct"] == pytest.approx(103.0, abs=0.3)


def test_gain_sides_in_both_orders():
    offsets = np.array(pump.OFFSETS)
    charges = np.where(offsets > 0, 1.04, 0.96) * ICP * (offsets + 20e-12)
    for order in (slice(None), slice(None, None, -1)):
        gains = pump.gain_figures(offsets[order], charges[order], ICP)
        assert gains["zero"] == pytest.approx(-50e-12 + 28.8e-12 * 100e-12 / 101.6e-12)
        assert gains["slope_up_pct"] == pytest.approx(104.0)
        assert gains["slope_down_pct"] == pytest.approx(96.0)


def test_gain_sign_of_a_swapped_pump():
    offsets = np.array(pump.OFFSETS)
    gains = pump.gain_figures(offsets, -ICP * offsets, ICP)
    assert gains["slope_up_pct"] == pytest.approx(-100.0)
    assert gains["slope_down_pct"] == pytest.approx(-100.0)


def test_gain_fails_on_bad_input():
    offsets = np.array(pump.OFFSETS)
    charges = ICP * offsets
    with pytest.raises(MeasureError):
        pump.gain_figures(offsets, charges, 0.0)
    with pytest.raises(MeasureError):
        pump.gain_figures(offsets, charges, float("nan"))
    with pytest.raises(MeasureError):
        pump.gain_figures(offsets, charges[:-1], ICP)
    with pytest.raises(MeasureError):
        pump.gain_figures(offsets[2:4], charges[2:4], ICP)
    with pytest.raises(MeasureError):
        pump.gain_figures(offsets, np.abs(charges) + 1e-15, ICP)


def test_charges_fail_on_garbled_wave():
    t, current, ref_rises = pump_current(0.0, 1.0, 1.0, step=5e-12)
    with pytest.raises(MeasureError):
        pump.charges_of(t, current, ref_rises[:-1])
    with pytest.raises(MeasureError):
        pump.charges_of(t[: t.size // 2], current[: t.size // 2], ref_rises)
    current[1000] = np.nan
    with pytest.raises(MeasureError):
        pump.charges_of(t, current, ref_rises)


def test_ripple_and_power_known_answer():
    t = np.arange(0.0, 8 * plan.REF_PERIOD, 10e-12)
    vout = 0.9 + 1e3 * t * 1e-3 + 0.5e-3 * np.sin(2 * np.pi * t / plan.REF_PERIOD + 0.3)
    bias = np.full_like(t, -60e-6)
    cp = np.full_like(t, -150e-6)
    ripple, powers = pump.ripple_figures(t, vout, bias, cp, 1.8)
    assert ripple == pytest.approx(0.5e-3, rel=0.01)
    assert powers["vbias"] == pytest.approx(108e-6, rel=1e-6)
    assert powers["vcp"] == pytest.approx(270e-6, rel=1e-6)


def test_ripple_fails_on_short_or_garbled_wave():
    t = np.arange(0.0, 2 * plan.REF_PERIOD, 10e-12)
    flat = np.zeros_like(t)
    with pytest.raises(MeasureError):
        pump.ripple_figures(t, flat + 0.9, flat, flat, 1.8)
    t = np.arange(0.0, 8 * plan.REF_PERIOD, 10e-12)
    flat = np.zeros_like(t)
    vout = flat + 0.9
    vout[7] = np.inf
    with pytest.raises(MeasureError):
        pump.ripple_figures(t, vout, flat, flat, 1.8)


def test_operating_point_takes_the_logic_band_and_code(monkeypatch):
    monkeypatch.setattr(pump.vco, "logic_choice", lambda c: pump.vco.Choice(5, 7, 43, False))
    monkeypatch.setattr(pump.vco, "lock_voltage", lambda c, band, target: 0.8 + 0.02 * band if target == 1.2e9 else 0)
    assert pump.operating_point(None) == pytest.approx((5, 7, 0.9, 43, False))
    monkeypatch.setattr(pump.vco, "logic_choice", lambda c: pump.vco.Choice(12, 15, 17, True))
    point = pump.operating_point(None)
    assert (point.band, point.code, point.fail) == (12, 15, True)


def test_operating_point_fails_when_the_search_fails(monkeypatch):
    def search(c):
        raise CalibrationError("band 16 does not run at vcal")
    monkeypatch.setattr(pump.vco, "logic_choice", search)
    with pytest.raises(CalibrationError):
        pump.operating_point(None)


def fake_bench(monkeypatch, seed, point=pump.Point(5, 6, 0.9)):
    calls = []
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(pump.ngspice, "corner", lambda: pump.ngspice.Corner("tt", 1.8, None, None, None))
    monkeypatch.setattr(pump, "operating_point", lambda c: point)

    def charge(c, point, tmax, offsets):
        calls.append("charge %g ps at %s ps" % (tmax * 1e12, " ".join("%g" % (x * 1e12) for x in offsets)))
        return 20e-6 * (np.array(offsets) - 10e-12), 20e-6
    monkeypatch.setattr(pump, "charge_run", charge)

    def ripple(c, point, offset):
        calls.append("ripple")
        return 1e-3, {"vbias": 1e-4, "vcp": 2e-4}

    def gain(c, band, vctrl):
        calls.append("gain")
        return 1e9
    monkeypatch.setattr(pump, "ripple_run", ripple)
    monkeypatch.setattr(pump.vco, "gain", gain)
    return calls


def test_bench_plain_run_prints_ripple_and_spur(monkeypatch, capsys):
    calls = fake_bench(monkeypatch, "")
    assert pump.run() == 0
    out = capsys.readouterr().out
    assert calls == ["charge 20 ps at -200 -100 -50 50 100 200 ps", "ripple", "gain"]
    assert "spur_dbc" in out and "static_error_ps" in out and "slope_down_pct" in out


def test_bench_sample_skips_ripple(monkeypatch, capsys):
    calls = fake_bench(monkeypatch, "10001")
    assert pump.run() == 0
    out = capsys.readouterr().out
    assert calls == ["charge 100 ps at -150 -50 50 150 ps"]
    assert "spur_dbc" not in out and "slope_up_pct" not in out
    assert "static_error_ps = 10\n" in out


def test_deck_transient_takes_its_largest_step(monkeypatch):
    monkeypatch.setattr(pump.ngspice, "includes", lambda c: "* includes")
    c = pump.ngspice.Corner("tt", 1.8, None, None, None)

    def fields(**step):
        lines = [line for line in pump.deck(c, "t", "", 1e-6, ["v(out)"], "d.txt", **step).splitlines()
                 if line.startswith("tran ")]
        assert len(lines) == 1
        return [float(x) for x in lines[0].split()[1:]]
    assert fields() == [pump.TMAX, 1e-6, 0, pump.TMAX]
    assert fields(tmax=pump.SAMPLE_TMAX) == [100e-12, 1e-6, 0, 100e-12]


def test_bench_prints_the_calibration(monkeypatch, capsys):
    fake_bench(monkeypatch, "", pump.Point(5, 7, 0.9, 43, True))
    assert pump.run() == 0
    out = capsys.readouterr().out
    assert "icp_code = 7\n" in out and "calibration_slips = 43\n" in out and "calibration_fail = 1\n" in out
