import sys
from pathlib import Path

import numpy as np
import pytest

from pllbench import model

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_equations  # noqa: E402

VOLTAGES = [0.45, 0.65, 0.85, 1.05, 1.25]


def relock_case(run, name, total, preset=0.2):
    run.update({name + "_us": total, name + "_preset_us": preset, name + "_acquire_us": total - preset - 0.37,
                name + "_lock_us": 0.37})


def relock_run(rate=0.7, standby=0.5, first=None):
    run = {"cold_lock_n16": 1, "cold_lock_n16_us": 22.0, "band_n16": 16, "band_n20": 10, "band_n24": 6,
           "bias_error_at_search_pct": 0.01, "tb_failures": 0, "model_errors": 0}
    pairs = [(16, 20), (20, 24), (24, 16), (16, 24), (24, 20), (20, 16)]
    for pair in pairs:
        relock_case(run, "rate_n%d_n%d" % pair, rate)
    for kind in ("short", "long"):
        for n in (16, 20, 24):
            relock_case(run, "standby_%s_n%d" % (kind, n), standby, 0.0 if kind == "short" else 0.2)
    relock_case(run, "standby_50ms_n24", standby)
    relock_case(run, "move_n20", 1.9)
    run.update(first or {})
    return run


def cold_run(ratio, locked=1):
    return {"cold_lock_n%d" % ratio: locked, "cold_lock_n%d_us" % ratio: 21.5 if locked else -1.0,
            "bias_error_at_search_pct": 0.02, "tb_failures": 0 if locked else 1, "model_errors": 0}


def runs(**relock):
    return {"relock": relock_run(**relock), "cold_n20": cold_run(20), "cold_n24": cold_run(24)}


@pytest.mark.parametrize("worst", ["rate_n24_n16_us", "rate_n20_n16_us"])
def test_worst_rate_change(worst):
    figures, problems, name = model.relock_figures(runs(first={worst: 1.3}))
    assert not problems
    assert figures["relock_rate_us"] == 1.3
    assert figures["relock_standby_us"] == 0.5
    assert figures["cold_start_ratios"] == 3
    assert name == worst[:-3] and figures["relock_worst_us"] == 1.3


@pytest.mark.parametrize("worst, kind", [("standby_long_n20_us", "long"), ("standby_short_n24_us", "short"),
                                         ("standby_50ms_n24_us", "50ms")])
def test_worst_standby_of_each_length(worst, kind):
    figures, _, _ = model.relock_figures(runs(first={worst: 0.9}))
    assert figures["relock_standby_us"] == 0.9
    assert figures["relock_standby_%s_us" % kind] == 0.9
    assert figures["bias_error_at_search_pct"] == 0.02


@pytest.mark.parametrize("order", [("standby_50ms_n24", "rate_n20_n24"), ("rate_n20_n24", "standby_50ms_n24")])
def test_parts_of_the_worst_relock_in_both_orders(order):
    relock = relock_run()
    relock_case(relock, order[0], 1.13, preset=0.23)
    relock_case(relock, order[1], 1.11, preset=0.21)
    figures, problems, name = model.relock_figures({"relock": relock, "cold_n20": cold_run(20),
                                                    "cold_n24": cold_run(24)})
    assert not problems and name == order[0]
    assert figures["relock_worst_us"] == 1.13
    assert figures["relock_worst_preset_us"] == 0.23
    assert figures["relock_worst_acquire_us"] == pytest.approx(0.53)
    assert figures["relock_worst_lock_us"] == 0.37


@pytest.mark.parametrize("change", [{"standby_long_n16_us": -1.0}, {"tb_failures": 2}])
def test_relock_without_lock_leaves_the_figures_out(change):
    figures, problems, name = model.relock_figures(runs(first=change))
    assert problems and name is None
    assert "relock_standby_us" not in figures and "relock_rate_us" not in figures
    assert "relock_worst_us" not in figures
    assert figures["cold_start_ratios"] == 3


@pytest.mark.parametrize("key", ["rate_n16_n24_us", "standby_50ms_n24_us", "standby_long_n24_preset_us",
                                 "rate_n16_n20_lock_us"])
def test_missing_relock_case_or_part_fails(key):
    broken = runs()
    del broken["relock"][key]
    figures, problems, _ = model.relock_figures(broken)
    assert problems and "relock_rate_us" not in figures


def test_missing_run_fails():
    broken = runs()
    del broken["cold_n20"]
    with pytest.raises(model.BenchError):
        model.relock_figures(broken)


def test_failed_cold_start_counts_out():
    broken = runs()
    broken["cold_n24"] = cold_run(24, locked=0)
    figures, problems, _ = model.relock_figures(broken)
    assert figures["cold_start_ratios"] == 2
    assert len(problems) == 2 and "relock_rate_us" not in figures
    del broken["cold_n24"]["cold_lock_n24"]
    with pytest.raises(model.BenchError):
        model.relock_figures(broken)


def plan_values(slope=450e6):
    """Fits of the planning loop: 100 uA at code 8, 7.0 kohm, 57 and 1.9 pF, K = 450 MHz/V."""
    values = {"icp_up_a": [12.5e-6 * k for k in range(16)], "icp_down_a": [12.5e-6 * k for k in range(16)],
              "filter_r_ohm": 7.0e3, "filter_c1_f": 57e-12, "filter_c2_f": 1.9e-12}
    curves = {b: [1.2e9 - 25e6 * b + slope * (v - 0.85) for v in VOLTAGES] for b in range(32)}
    return values, curves


def codes(code):
    return {16: code, 20: code, 24: code}


def test_margin_of_the_planning_loop(tmp_path):
    values, curves = plan_values()
    figures, loops = model.margins(values, VOLTAGES, curves, {16: 16, 20: 8, 24: 0}, codes(8))
    expected = loop_equations.PLAN.phase_margin()
    assert figures["pm_n24_deg"] == pytest.approx(expected, abs=1e-6)
    assert figures["g_n24"] == pytest.approx(1.0, rel=1e-9)
    assert figures["g_n16"] == pytest.approx(1.5, rel=1e-9)
    assert (figures["gain_min"], figures["gain_max"]) == (figures["g_n24"], figures["g_n16"])
    assert figures["vlock_n24_v"] == pytest.approx(0.85)
    assert figures["vlock_n16_v"] == pytest.approx(0.85)
    assert loops[24].phase_margin() == pytest.approx(expected)


def test_margin_follows_the_code_and_the_band(tmp_path):
    values, curves = plan_values()
    curves[3] = [1.2e9 + 900e6 * (v - 0.85) for v in VOLTAGES]
    bands = {16: 16, 20: 8, 24: 0}
    low, _ = model.margins(values, VOLTAGES, curves, bands, codes(4))
    high, _ = model.margins(values, VOLTAGES, curves, {16: 16, 20: 8, 24: 3}, codes(8))
    assert low["g_n24"] == pytest.approx(0.5, rel=1e-9)
    assert high["g_n24"] == pytest.approx(2.0, rel=1e-9)
    assert high["g_n20"] == pytest.approx(1.2, rel=1e-9)
    assert high["gain_max"] == pytest.approx(2.0, rel=1e-9) and low["gain_min"] == pytest.approx(0.5, rel=1e-9)
    assert low["pm_n24_deg"] == pytest.approx(loop_equations.with_gain(loop_equations.PLAN, 0.5).phase_margin())


def test_codes_are_the_logic_runs_own():
    runs = {"relock": {"icp_code_n16": 9}, "cold_n20": {"icp_code_n20": 7}, "cold_n24": {"icp_code_n24": 6}}
    assert model.codes_of(runs) == {16: 9, 20: 7, 24: 6}
    del runs["cold_n20"]["icp_code_n20"]
    with pytest.raises(model.BenchError, match="N = 20"):
        model.codes_of(runs)
    runs["cold_n20"]["icp_code_n20"] = 0
    with pytest.raises(model.BenchError, match="code 0"):
        model.codes_of(runs)


def test_margin_needs_the_logic_band_of_every_ratio():
    with pytest.raises(model.BenchError):
        model.bands_of({"band_n16": 16, "band_n24": 6})
    assert model.bands_of({"band_n16": 16, "band_n20": 10, "band_n24": 6}) == {16: 16, 20: 10, 24: 6}


def test_halved_resistor_loses_the_margin(tmp_path):
    values, curves = plan_values(slope=700e6)
    values["icp_up_a"] = list(np.array(values["icp_up_a"]) * 74 / 75)
    good, _ = model.margins(values, VOLTAGES, curves, {16: 16, 20: 8, 24: 0}, codes(6))
    values["filter_r_ohm"] /= 2
    bad, _ = model.margins(values, VOLTAGES, curves, {16: 16, 20: 8, 24: 0}, codes(6))
    assert good["pm_n24_deg"] > 55 > bad["pm_n24_deg"]


def test_leak_standby_only_where_asked():
    without = runs()
    for name in [k for k in without["relock"] if k.startswith("standby_50ms")]:
        del without["relock"][name]
    figures, problems, _ = model.relock_figures(without, leak_standby=False)
    assert not problems and "relock_standby_50ms_us" not in figures
    # a run that left out the 50 ms case where it was asked for is a problem, and so is one that ran it unasked
    asked, problems, _ = model.relock_figures(without, leak_standby=True)
    assert problems and "relock_standby_us" not in asked
    _, problems, _ = model.relock_figures(runs(), leak_standby=False)
    assert problems
    assert model.LEAK_STANDBY_CORNERS == ("slow",)
