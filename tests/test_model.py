import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
FITS = CASES / "fits_tt.txt"

# figures typed in from fits_tt.txt
R, C1, C2 = 7.0e3, 57e-12, 1.9e-12
UP_SLOPE, DOWN_SLOPE, STEP = 0.990, 0.999, 12.5e-6
RESET, LEAK, PERIOD = 214e-12, 9e-9, 20e-9
LATENCY = 1.3e-9
CLEAR = 245.6e-12
BAND6_VCAL, BAND6_GAIN, VCAL = 1193.9e6, 647.5e6, 0.9


def bench(name, tmp_path, plusargs=(), fits=FITS):
    binary = run_model.compile_bench(CASES / ("%s.sv" % name), tmp_path / ("%s.vvp" % name))
    figures, _ = run_model.run(binary, fits, plusargs)
    return figures


def filter_state(x, current, span):
    """Both filter nodes after span at a constant current, from the state matrix's eigenvectors."""
    a = np.array([[-1 / (R * C2), 1 / (R * C2)], [1 / (R * C1), -1 / (R * C1)]])
    b = np.array([current / C2, 0.0])
    values, vectors = np.linalg.eig(a)
    inverse = np.linalg.inv(vectors)
    grow = np.diag(np.exp(values * span))
    integral = np.diag([span if abs(v) * span < 1e-12 else (math.exp(v * span) - 1) / v for v in values])
    return (vectors @ grow @ inverse @ x + vectors @ integral @ inverse @ b).real


@pytest.mark.parametrize("current, width", [(100e-6, 500e-12), (-40e-6, 2e-9)])
def test_filter_packet_closed_form(tmp_path, current, width):
    figures = bench("tb_filter", tmp_path, ["+current_a=%g" % current, "+width_ps=%g" % (width * 1e12)])
    x = np.array([0.9, 0.9])
    expected = {"middle": filter_state(x, current, width / 2)}
    x = filter_state(x, current, width)
    expected["end"] = x
    x = filter_state(x, 0.0, 10e-9)
    expected["after_10ns"] = x
    expected["after_100ns"] = filter_state(x, 0.0, 90e-9)
    for name, (out_v, mid_v) in expected.items():
        assert figures[name + "_out_v"] == pytest.approx(out_v, abs=1e-9)
        assert figures[name + "_mid_v"] == pytest.approx(mid_v, abs=1e-9)
    total = 0.9 + current * width / (C1 + C2)
    assert figures["after_100ns_out_v"] == pytest.approx(total, abs=2e-5)


@pytest.mark.parametrize("offset, code", [(300e-12, 8), (-300e-12, 8), (300e-12, 4), (-1.2e-9, 12)])
def test_pump_charge_per_cycle(tmp_path, offset, code):
    figures = bench("tb_pump", tmp_path, ["+offset_ps=%g" % (offset * 1e12), "+code=%d" % code])
    up = code * STEP * UP_SLOPE
    down = code * STEP * DOWN_SLOPE
    up_time = RESET + max(offset, 0.0)
    down_time = RESET + max(-offset, 0.0)
    expected = up * up_time - down * down_time - LEAK * PERIOD
    assert figures["charge_per_cycle_fc"] == pytest.approx(expected * 1e15, abs=0.01)


@pytest.mark.parametrize("offset, late", [(-590e-12, True), (590e-12, False), (640e-12, True),
                                          (-540e-12, False), (300e-12, False)])
def test_lock_window_each_sign(tmp_path, offset, late):
    figures = bench("tb_pump", tmp_path, ["+offset_ps=%g" % (offset * 1e12)])
    assert (figures["late"] > 0) == late


@pytest.mark.parametrize("offset, rise", [(-900e-12, CLEAR), (900e-12, 900e-12)])
def test_late_cleared_after_the_fitted_delay(tmp_path, offset, rise):
    figures = bench("tb_lockwin", tmp_path, ["+offset_ps=%g" % (offset * 1e12)])
    assert figures["late_fall_ps"] == pytest.approx(CLEAR * 1e12, abs=1e-6)
    # a comparison closed by the reference edge is judged after that edge's clear
    assert figures["late_rise_ps"] == pytest.approx(rise * 1e12, abs=0.01)
    assert figures["late_rise_ps"] > figures["late_fall_ps"]
    assert figures["late_at_falling_edges"] == 6


def test_late_stays_low_inside_the_window(tmp_path):
    figures = bench("tb_lockwin", tmp_path, ["+offset_ps=300"])
    assert figures["late_rise_ps"] == -1.0 and figures["late_at_falling_edges"] == 0


def test_fits_without_the_clear_delay_fail(tmp_path):
    text = FITS.read_text()
    assert "lockwin_clear_s" in text
    binary = run_model.compile_bench(CASES / "tb_lockwin.sv", tmp_path / "tb_lockwin.vvp")
    path = tmp_path / "fits_no_clear.txt"
    for changed, message in (
            ("".join(line for line in text.splitlines(True) if not line.startswith("lockwin_clear_s")),
             "lockwin_clear_s is missing"),
            (text.replace("lockwin_clear_s = ", "lockwin_clear_s = -"), "lockwin_clear_s must be positive")):
        path.write_text(changed)
        with pytest.raises(run_model.ModelError):
            run_model.run(binary, path)
        done = subprocess.run(["vvp", "-n", str(binary), "+fits=%s" % path], capture_output=True, text=True)
        assert message in done.stdout


@pytest.mark.parametrize("clamp", [0.9, 0.93])
def test_divider_first_edge(tmp_path, clamp):
    figures = bench("tb_divider", tmp_path, ["+clamp_v=%g" % clamp])
    frequency = BAND6_VCAL + BAND6_GAIN * (clamp - VCAL)
    for ratio in (16, 20, 24):
        first = figures["first_fb_ps_%d" % ratio] * 1e-12
        period = figures["fb_period_ps_%d" % ratio] * 1e-12
        assert first == pytest.approx(ratio / frequency + LATENCY, abs=1e-12)
        assert period == pytest.approx(ratio / frequency, abs=1e-12)


@pytest.mark.parametrize("name", ["fits_garbled.txt", "fits_incomplete.txt", "fits_uneven.txt",
                                  "fits_absent.txt"])
def test_bad_fits_fail(tmp_path, name):
    with pytest.raises(run_model.ModelError):
        bench("tb_divider", tmp_path, fits=CASES / name)


def test_window_assertion_fails_the_run(tmp_path):
    with pytest.raises(run_model.ModelError, match="outside"):
        run_model.step_response(CASES / "fits_narrow_window.txt", tmp_path)


def test_pump_enabled_while_stopped_fails(tmp_path):
    with pytest.raises(run_model.ModelError, match="cp_en high while run is low"):
        bench("tb_tristate", tmp_path)


PLANTED = {
    "window_locked": ["vctrl 1.3000 V outside"],
    "window_twice": ["vctrl 0.4000 V outside", "vctrl 1.3000 V outside"],
    "window_quiet": ["vctrl 0.4000 V outside"],
    "overlap": ["up and dn overlapped 400.0 ps"],
    "overlap_held": ["up and dn held together"],
    "tristate": ["cp_en high while run is low"],
    "ratio": ["sel 11 selects no ratio while running"],
}


@pytest.fixture(scope="module")
def checks_bench(tmp_path_factory):
    return run_model.compile_bench(CASES / "tb_checks.sv", tmp_path_factory.mktemp("checks") / "tb_checks.vvp")


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_each_assertion_fires_once_an_occurrence(checks_bench, case):
    done = subprocess.run(["vvp", "-n", str(checks_bench), "+fits=%s" % FITS, "+case=%s" % case],
                          capture_output=True, text=True)
    errors = [line for line in done.stdout.splitlines() if line.startswith("ERROR")]
    assert len(errors) == len(PLANTED[case])
    for line, message in zip(errors, PLANTED[case]):
        assert line.startswith("ERROR: ") and "pll_model_checks.sv" in line and message in line
    assert "model_errors = %d" % len(errors) in done.stdout
    with pytest.raises(run_model.ModelError, match=PLANTED[case][0].split(" ")[0]):
        run_model.run(checks_bench, FITS, ["+case=%s" % case])


def test_assertions_quiet_on_a_clean_loop(checks_bench):
    figures, _ = run_model.run(checks_bench, FITS, ["+case=clean"])
    assert figures["model_errors"] == 0


@pytest.mark.parametrize("error_ns", [2.0, -2.0])
def test_step_of_each_sign_judged_on_cycles_191_to_200(tmp_path, error_ns):
    result, errors = run_model.step_response(FITS, tmp_path, error_ns)
    assert len(errors) == run_model.STEP_CYCLES == 300
    assert result["first_error_ps"] == pytest.approx(-error_ns * 1e3, abs=run_model.STEP_TOLERANCE_PS)
    assert (errors[1] - errors[0]) * error_ns > 0
    assert result["final_error_ps"] == pytest.approx(sum(errors[190:200]) / 10)
    assert 20 <= result["settle_cycles"] <= 40
    assert result["settle_cycles"] == run_model.settle_cycles(errors[:200], result["final_error_ps"], 100.0)
    assert result["settle_cycles"] == result["settle_cycles_300"]
    assert abs(result["final_shift_300_ps"]) < 1.0
    assert result["static_error_ps"] < 50.0
    assert result["lock_cycles"] >= 16


def test_settling_at_each_final_window():
    # a tail that drops 30 ps after cycle 100 and holds from cycle 150
    errors = [-2000.0, -800.0, -150.0] + [-60.0] * 97 + [-60.0 + 0.6 * k for k in range(50)] + [-30.0] * 150
    judged = run_model.settling(errors)
    assert judged[100] == (2, -60.0)
    assert judged[200] == (3, -30.0)
    assert judged[300] == (3, -30.0)
    with pytest.raises(run_model.ModelError):
        run_model.settling(errors[:250])
    with pytest.raises(run_model.ModelError):
        run_model.settling(errors[:295] + [math.nan] * 5)


def step_result(settle, later=None, earlier=None):
    later = settle if later is None else later
    earlier = settle if earlier is None else earlier
    return {"settle_cycles": settle, "settle_cycles_100": earlier, "settle_cycles_300": later,
            "final_shift_100_ps": 6.6, "final_shift_300_ps": 0.1}


@pytest.mark.parametrize("lead, lag", [(31, 36), (36, 31)])
def test_worse_sign_in_both_orders(lead, lag):
    figures = run_model.worse_sign({"lead": step_result(lead, earlier=lead - 1),
                                    "lag": step_result(lag, later=lag + 1, earlier=lag - 1)})
    assert figures["settle_cycles_200"] == 36
    assert figures["settle_cycles_100"] == 35
    assert figures["settle_lead_cycles_200"] == lead and figures["settle_lag_cycles_200"] == lag
    assert figures["settle_lag_window_diff_cycles"] == 1 and figures["settle_lead_window_diff_cycles"] == 0
    assert figures["settle_window_diff_cycles"] == 1
    assert figures["final_shift_lead_100_ps"] == 6.6


def test_worse_sign_needs_both_and_counts_an_unsettled_step():
    with pytest.raises(run_model.ModelError):
        run_model.worse_sign({"lead": step_result(31)})
    figures = run_model.worse_sign({"lead": step_result(31), "lag": step_result(34, later=math.inf)})
    assert figures["settle_window_diff_cycles"] == math.inf
    figures = run_model.worse_sign({"lead": step_result(math.inf), "lag": step_result(34)})
    assert figures["settle_cycles_200"] == math.inf and figures["settle_window_diff_cycles"] == 0


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run_model.ModelError, match="iverilog"):
        run_model.compile_bench(CASES / "tb_filter.sv", tmp_path / "tb_filter.vvp")


def test_parse_good_output():
    figures, series = run_model.parse((CASES / "model_output_good.txt").read_text())
    assert figures == {"band": 6, "cycles": 3, "model_errors": 0}
    errors = run_model.series_list(series, "error_ps", 3)
    assert errors[0] == -1999.5 and math.isnan(errors[1]) and errors[2] == 12.5
    assert run_model.series_list(series, "late", 3) == [1, 0, 0]
    with pytest.raises(run_model.ModelError):
        run_model.series_list(series, "late", 4)


@pytest.mark.parametrize("name", ["model_output_garbled.txt", "model_output_unfinished.txt",
                                  "model_output_error.txt", "model_output_stray_scope.txt"])
def test_parse_bad_output_fails(name):
    with pytest.raises(run_model.ModelError):
        run_model.parse((CASES / name).read_text())


def test_parse_reports_an_assertion_with_its_scope():
    with pytest.raises(run_model.ModelError, match=r"cp_en high while run is low \(Time: 80000000 Scope: tb_step"):
        run_model.parse((CASES / "model_output_assertion.txt").read_text())


def test_parse_refuses_repeats_and_nan():
    with pytest.raises(run_model.ModelError):
        run_model.parse("band = 6\nband = 7\nmodel_errors = 0\n")
    with pytest.raises(run_model.ModelError):
        run_model.parse("band = nan\nmodel_errors = 0\n")
    with pytest.raises(run_model.ModelError):
        run_model.parse("late 1 0\nlate 1 1\nmodel_errors = 0\n")


def test_settle_cycles_known_answer():
    errors = [-2000.0, 500.0, 150.0, 90.0, 20.0, 10.0, 10.0]
    assert run_model.settle_cycles(errors, 10.0, 100.0) == 3
    assert run_model.settle_cycles(errors, -60.0, 100.0) == 4
    assert run_model.settle_cycles(errors + [300.0], 10.0, 100.0) == math.inf
    assert run_model.settle_cycles([5.0, math.nan, 5.0], 5.0, 100.0) == 2
    with pytest.raises(run_model.ModelError):
        run_model.settle_cycles([], 0.0, 100.0)


def test_window_mean_and_lock_cycles():
    assert run_model.window_mean([1.0, 2.0, 4.0, 8.0], 2, 4) == pytest.approx(14.0 / 3)
    with pytest.raises(run_model.ModelError):
        run_model.window_mean([1.0, 2.0], 1, 3)
    with pytest.raises(run_model.ModelError):
        run_model.window_mean([1.0, math.nan], 1, 2)
    assert run_model.lock_cycles([1, 1, 0, 1, 0, 0]) == 2
    assert run_model.lock_cycles([0, 0, 1]) == 0
    with pytest.raises(run_model.ModelError):
        run_model.lock_cycles([0, 2])


def test_icp_codes():
    codes = run_model.icp_codes()
    assert len(codes) == 32 and codes[0] == "6" and codes[31] == "b"
    with pytest.raises(run_model.ModelError):
        run_model.icp_codes(CASES / "icp_table_bad.csv")
    with pytest.raises(run_model.ModelError):
        run_model.icp_codes(CASES / "icp_table_absent.csv")


def test_preset_slew_and_taps(tmp_path):
    figures = bench("tb_preset", tmp_path)
    slope = 160e-6 / (C1 + C2 + 5e-12)
    starts = {"edge_low": 0.9, "vcal": 0.54, "edge_high": 0.9}
    taps = {"edge_low": 0.54, "vcal": 0.9, "edge_high": 1.26, "both": 1.26}
    for name, start in starts.items():
        direction = 1.0 if taps[name] > start else -1.0
        assert figures[name + "_50ns_mid_v"] == pytest.approx(start + direction * slope * 50e-9, abs=1e-4)
    for name, tap in taps.items():
        assert figures[name + "_300ns_v"] == pytest.approx(tap, abs=1e-9)
    assert [figures[name + "_vhi"] for name in taps] == [0, 0, 1, 1]
    assert [figures[name + "_vlo"] for name in taps] == [1, 0, 0, 0]


def test_bias_settling(tmp_path):
    figures = bench("tb_bias", tmp_path)
    assert figures["off_level"] == 0.0
    assert figures["start_1us_level"] == pytest.approx(1 - math.exp(-1.0 / 0.5), abs=2e-3)
    assert figures["settle_5us_level"] == pytest.approx(1 - math.exp(-2.0 - 5.0 / 5.0), abs=2e-3)


def crossing(x, current, rail, upward, horizon):
    low, high = 0.0, horizon
    assert (filter_state(x, current, high)[0] >= rail) == upward
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (filter_state(x, current, middle)[0] >= rail) == upward:
            high = middle
        else:
            low = middle
    return high


def test_filter_held_at_the_rails(tmp_path):
    figures = bench("tb_rail", tmp_path)
    vdd = 1.8
    x = np.array([0.9, 0.9])
    hit = crossing(x, 100e-6, vdd, True, 200e-9)
    mid = filter_state(x, 100e-6, hit)[1]
    top = np.array([vdd, vdd + (mid - vdd) * math.exp(-(200e-9 - hit) / (R * C1))])
    assert figures["top_out_v"] == pytest.approx(vdd, abs=1e-12)
    assert figures["top_mid_v"] == pytest.approx(top[1], abs=1e-9)
    leaving = filter_state(top, -100e-6, 1e-9)
    assert figures["leaving_out_v"] == pytest.approx(leaving[0], abs=1e-9)
    assert figures["leaving_mid_v"] == pytest.approx(leaving[1], abs=1e-9)
    assert figures["bottom_out_v"] == 0.0
    assert figures["bottom_mid_v"] == pytest.approx(0.0, abs=1e-6)
    rising = filter_state(np.array([0.0, figures["bottom_mid_v"]]), 2e-6, 1e-9)
    assert figures["rising_out_v"] == pytest.approx(rising[0], abs=1e-9)


def test_agreement_known_answer_both_orders():
    model = [-2000.0, -1000.0, 0.0, 100.0]
    transistor = [-2000.0, -1100.0, 300.0, 100.0]
    assert run_model.agreement_pct(model, transistor, 2000.0, 4) == pytest.approx(15.0)
    assert run_model.agreement_pct(transistor, model, 2000.0, 4) == pytest.approx(15.0)
    assert run_model.agreement_pct(model, transistor, 2000.0, 2) == pytest.approx(5.0)
    with pytest.raises(run_model.ModelError):
        run_model.agreement_pct(model, transistor[:3], 2000.0, 4)
    with pytest.raises(run_model.ModelError):
        run_model.agreement_pct(model, [math.nan] + transistor[1:], 2000.0, 4)


def test_read_transistor_errors():
    errors = run_model.read_errors(CASES / "loop_errors_good.csv")
    assert errors == [-2000.0, -1500.0, -900.5]
    assert math.isnan(run_model.read_errors(CASES / "loop_errors_gap.csv")[2])
    for name in ("loop_errors_skip.csv", "loop_errors_absent.csv", "model_output_good.txt"):
        with pytest.raises(run_model.ModelError):
            run_model.read_errors(CASES / name)


@pytest.mark.parametrize("offset", [-800e-12, 800e-12])
def test_late_cleared_once_the_error_is_small(tmp_path, offset):
    figures = bench("tb_pump", tmp_path, ["+offset_ps=%g" % (offset * 1e12), "+later_offset_ps=100"])
    assert figures["late"] >= 3
    assert figures["late_final"] == 0
    steady = bench("tb_pump", tmp_path, ["+offset_ps=%g" % (offset * 1e12)])
    assert steady["late_final"] == 1


def test_step_loop_gain(tmp_path):
    nominal, _ = run_model.step_response(FITS, tmp_path)
    current = int(run_model.icp_codes()[6], 16) * STEP * (UP_SLOPE + DOWN_SLOPE) / 2
    expected = current * R * BAND6_GAIN / (100e-6 * 7.0e3 * 450e6)
    assert nominal["loop_gain"] == pytest.approx(expected, rel=5e-4)
    assert nominal["pump_scale"] == 1.0
    high, _ = run_model.step_response(FITS, tmp_path, gain=1.4)
    assert high["loop_gain"] == pytest.approx(1.4, rel=1e-4)
    assert high["pump_scale"] == pytest.approx(1.4 / expected, rel=5e-4)
    assert high["settle_cycles"] < nominal["settle_cycles"]
    with pytest.raises(run_model.ModelError):
        run_model.step_response(FITS, tmp_path, gain=0.0)


def test_step_takes_the_band_and_code_it_is_given(tmp_path):
    nominal, _ = run_model.step_response(FITS, tmp_path)
    band, code = int(nominal["band"]) + 1, int(nominal["icp_code"]) + 2
    given, _ = run_model.step_response(FITS, tmp_path, band=band, code=code)
    assert (given["band"], given["icp_code"]) == (band, code)
    assert given["vlock_v"] > nominal["vlock_v"]
    assert given["loop_gain"] != pytest.approx(nominal["loop_gain"], rel=0.02)


@pytest.mark.parametrize("band, code", [(40, 7), (5, 16), (5, 0)])
def test_step_refuses_a_band_or_code_out_of_range(tmp_path, band, code):
    with pytest.raises(run_model.ModelError):
        run_model.step_response(FITS, tmp_path, band=band, code=code)
