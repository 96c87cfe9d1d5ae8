import shutil
import subprocess
from pathlib import Path

import pytest

from pllbench import calibration, plan
from pllbench.calibration import CalibrationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

GAIN_TB = """
module gain_tb;
  logic signed [9:0] slips;
  logic [3:0] code;
  logic fail;
  pll_ctrl_gain #(.CAL_GAIN(%d)) dut (.slips, .code, .fail);
  initial begin
    for (int value = -512; value < 512; value++) begin
      slips = 10'(value);
      #1 $display("%%0d %%0d %%0d", value, code, fail);
    end
  end
endmodule
"""


def fits(name="fits_tt.txt"):
    return calibration.read_fits(CASES / name)


def test_python_constant_is_the_rtl_one():
    assert calibration.rtl_cal_gain() == calibration.CAL_GAIN


def test_constant_follows_from_the_plan_gain():
    # 1.15 x 100 uA x 450 MHz/V / 24 x 128 cycles x 0.72 V / 50 MHz / 12.5 uA for the plain difference,
    # twice that for the weighted sum, times the secant factor
    assert calibration.cal_gain(1.0, weights=(1, 1)) == pytest.approx(317.952, abs=1e-3)
    assert calibration.cal_gain(1.0, plan.VCAL, weights=(1, 1)) == pytest.approx(158.976, abs=1e-3)
    assert calibration.cal_gain(0.91, weights=(1, 1)) == pytest.approx(289.336, abs=1e-3)
    assert calibration.cal_gain(1.0) == pytest.approx(635.904, abs=1e-3)
    assert calibration.cal_gain() == pytest.approx(492.826, abs=1e-3)
    assert calibration.CAL_GAIN == round(calibration.cal_gain(calibration.SECANT_FACTOR))


def test_search_constants_are_the_rtl_ones():
    for name in ("RACE_CYCLES", "SLIP_FIRST", "SLIP_CYCLES", "HALF_PERIOD_PS", "WAKE_LATENCY_PS", "RESET_PULSE_PS"):
        assert calibration.rtl_parameter(name, (calibration.SEARCH_RTL,)) == getattr(calibration, name), name


def test_rtl_constants_disagreeing_fail(tmp_path):
    first, second = tmp_path / "a.sv", tmp_path / "b.sv"
    first.write_text("parameter int CAL_GAIN = 159\n")
    second.write_text("parameter int CAL_GAIN = 160\n")
    with pytest.raises(CalibrationError, match="differs"):
        calibration.rtl_cal_gain((first, second))
    second.write_text("parameter int OTHER = 160\n")
    with pytest.raises(CalibrationError, match="no CAL_GAIN"):
        calibration.rtl_cal_gain((first, second))


def test_code_known_answers():
    assert calibration.icp_code(86) == (6, False)
    assert calibration.icp_code(62) == (8, False)
    assert calibration.icp_code(41) == (12, False)
    assert calibration.icp_code(256) == (2, False)
    # 493 / 58 = 8.5 exactly rounds down, as in the RTL
    assert calibration.icp_code(58) == (8, False)
    assert calibration.icp_code(34, 289) == (8, False)
    assert calibration.icp_code(25, 159) == (6, False)


def test_code_out_of_range_keeps_the_end_code():
    assert calibration.icp_code(32) == (15, False)
    assert calibration.icp_code(31) == (15, True)
    assert calibration.icp_code(0) == (15, True)
    assert calibration.icp_code(-4) == (15, True)
    assert calibration.icp_code(511) == (1, False)
    assert calibration.icp_code(985) == (1, False)
    assert calibration.icp_code(986) == (1, True)


def test_code_needs_an_integer_count():
    with pytest.raises(CalibrationError):
        calibration.icp_code(25.0)
    with pytest.raises(CalibrationError):
        calibration.icp_code(None)


def test_code_rule_equals_the_rtl(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus is needed to compare the code rule with the RTL"
    bench = tmp_path / "gain_tb.sv"
    bench.write_text(GAIN_TB % calibration.rtl_cal_gain())
    image = tmp_path / "gain_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), str(ROOT / "rtl" / "pll_ctrl_gain.sv"), str(bench)],
                   check=True)
    lines = subprocess.run([vvp, "-n", str(image)], check=True, capture_output=True, text=True).stdout.split("\n")
    rows = [tuple(int(field) for field in line.split()) for line in lines if line.strip()]
    assert len(rows) == 1024
    for value, code, fail in rows:
        assert (code, bool(fail)) == calibration.icp_code(value), value


def test_slips_of_a_band_on_target_are_none():
    values = fits()
    assert calibration.slip_count(24 * 50e6, 24, values) == 0


def test_slips_follow_the_frequency_error_with_its_sign():
    values = fits()
    # fb gains 12.8 cycles on ref in 128 cycles at 10 % fast, and 25.6 at 20 %
    assert calibration.slip_count(1.1 * 24 * 50e6, 24, values) in (12, 13)
    assert calibration.slip_count(0.9 * 24 * 50e6, 24, values) in (-12, -13)
    assert calibration.slip_count(1.2 * 24 * 50e6, 24, values) in (25, 26)
    assert calibration.slip_count(0.8 * 24 * 50e6, 24, values) in (-25, -26)
    assert calibration.slip_count(1.2 * 16 * 50e6, 16, values) in (25, 26)


def test_latency_delays_the_first_dn_sample():
    # +3.9 %: fb gains 0.75 ns a cycle and shows dn once its lead passes 10 ns plus the latency
    no_latency = calibration.detector_samples(24 / (1.039 * 1.2e9), 20e-9, 0.0, 214e-12, 0.0, 40)
    latency = calibration.detector_samples(24 / (1.039 * 1.2e9), 20e-9, 1.3e-9, 214e-12, 0.0, 40)
    first = [next(m for m, (up, dn) in enumerate(run) if dn) for run in (no_latency, latency)]
    assert first == [13, 15]
    assert not any(up for run in (no_latency, latency) for up, dn in run[:first[0]])


def test_sample_inside_the_reset_pulse_counts_as_neither():
    samples = calibration.detector_samples(24 / 1.1688e9, 20e-9, 1.3e-9, 214e-12, 0.0, 128)
    assert any(up and dn for up, dn in samples)
    # three runs of up: fb slips three cycles behind at -2.6 %
    assert calibration.slip_count(1.1688e9, 24, calibration.read_fits(CASES / "fits_slow.txt")) == -3


def test_detector_needs_positive_times():
    with pytest.raises(CalibrationError):
        calibration.detector_samples(20e-9, 20e-9, 1e-9, 0.0, 0.0, 10)
    with pytest.raises(CalibrationError):
        calibration.slip_count(0.0, 24, fits())


def test_expected_calibration_on_tt_matches_the_logic_bench():
    # the logic bench's cold_24 printed these for band 6 at N = 24
    assert calibration.expected(fits(), 6, 24) == {"slips_low": -25, "slips_edge": 24, "slips": 49,
                                                   "weighted": 97, "code": 5, "fail": False}
    # the plain difference of 5bef2a1
    assert calibration.expected(fits(), 6, 24, gain_constant=289, weights=(1, 1))["code"] == 6
    # the first count of 79c6ad9, at vcal
    assert calibration.expected(fits(), 6, 24, gain_constant=159, low_tap=plan.VCAL, weights=(1, 1)) == {
        "slips_low": -1, "slips_edge": 24, "slips": 25, "weighted": 25, "code": 6, "fail": False}


def test_weighted_sum_favours_the_count_at_vedge_hi():
    values = fits()
    vdd = values["vdd_v"][0]
    low, high = (calibration.slip_count(calibration.frequency(values, 6, tap * vdd), 24, values)
                 for tap in (plan.VEDGE_LO, plan.VEDGE_HI))
    assert calibration.expected(values, 6, 24)["weighted"] == 3 * high - low
    assert calibration.expected(values, 6, 24, weights=(1, 3))["weighted"] == high - 3 * low
    assert 3 * high - low != high - 3 * low


def test_loop_gain_known_answer():
    # 74.59 uA x 647.6 MHz/V against 100 uA x 450 MHz/V
    assert calibration.loop_gain(fits(), 6, 24, 6) == pytest.approx(1.0734, abs=5e-4)


EXTRACTED = [CASES / ("fits_b93bd50_%s.txt" % corner) for corner in ("tt", "slow", "fast")]
CROSSINGS = [CASES / ("fits_58fd0db_%s.txt" % crossing) for crossing in ("slow_cold", "fast_hot")]


def test_gain_within_the_usable_range_on_the_extracted_fits():
    rows = calibration.gain_table(EXTRACTED + CROSSINGS)
    assert [(row["band"], row["code"]) for row in rows] == [(14, 6), (9, 7), (5, 7), (9, 7), (5, 8), (1, 7),
                                                            (22, 5), (15, 5), (10, 6), (8, 7), (3, 6), (0, 6),
                                                            (19, 7), (12, 6), (8, 7)]
    low, high = plan.USABLE_G
    assert all(low <= row["g"] <= high and not row["fail"] for row in rows)
    assert min(row["g"] for row in rows) == pytest.approx(0.920, abs=1e-3)
    assert max(row["g"] for row in rows) == pytest.approx(1.285, abs=1e-3)


def test_constant_lies_inside_the_range_that_holds_the_gain():
    low, high = plan.USABLE_G
    for gain, held in ((473, False), (474, True), (493, True), (513, True), (514, False)):
        spread = [row["g"] for row in calibration.gain_table(EXTRACTED + CROSSINGS, gain)]
        assert (low <= min(spread) and max(spread) <= high) == held, gain


def test_plain_difference_passes_the_range_at_the_slow_cold_crossing():
    # the secant reads 0.71 of the slope at N = 20 and 24 there
    rows = calibration.gain_table(CROSSINGS[:1], 289, weights=(1, 1))
    assert [round(row["g"], 3) for row in rows] == [1.075, 1.489, 1.434]
    rows = calibration.gain_table(EXTRACTED, 289, weights=(1, 1))
    assert max(row["g"] for row in rows) == pytest.approx(1.332, abs=1e-3)


def test_vcal_pair_spreads_the_gain_beyond_the_usable_range():
    # the secant from vcal up flattens at slow, so no constant holds both ends
    low, high = plan.USABLE_G
    for gain in (105, 159):
        spread = [row["g"] for row in calibration.gain_table(EXTRACTED, gain, plan.VCAL, (1, 1))]
        assert min(spread) < low or max(spread) > high
    spread = [row["g"] for row in calibration.gain_table(EXTRACTED, 159, plan.VCAL, (1, 1))]
    assert max(spread) == pytest.approx(1.990, abs=1e-3)


def test_gain_on_the_straight_line_fits():
    # The rule expects the ring's curve, whose slope falls off above vcal. On straight lines the
    # weighted secant equals the slope, so g sits near 1.15 x 0.775 and below the usable range at fast.
    rows = calibration.gain_table([CASES / name for name in ("fits_tt.txt", "fits_slow.txt", "fits_fast.txt")])
    assert [row["code"] for row in rows] == [5, 5, 5, 5, 6, 7, 4, 4, 4]
    assert not any(row["fail"] for row in rows)
    assert min(row["g"] for row in rows) == pytest.approx(0.779, abs=1e-3)
    assert max(row["g"] for row in rows) == pytest.approx(1.047, abs=1e-3)


def test_nearest_band_known_answers():
    values = fits()
    assert [calibration.nearest_band(values, ratio) for ratio in (16, 20, 24)] == [16, 10, 6]


def test_searched_band_known_answers():
    assert [calibration.searched_band(fits(), ratio) for ratio in (16, 20, 24)] == [16, 10, 6]
    # bands 4 and 5 at +3.9 % and -2.6 %, and at +2.6 % and -3.9 %, with the slow latencies
    assert calibration.searched_band(fits("fits_latency_slow_fitted.txt"), 24) == 5
    assert calibration.searched_band(fits("fits_latency_slow_mirror.txt"), 24) == 4
    assert calibration.searched_band(fits("fits_slow.txt"), 24) == 0
    assert calibration.searched_band(fits("fits_fast.txt"), 16) == 31


def test_searched_band_allows_for_the_latency():
    # at 19.9 ns band 4 is +3.38 % and band 5 -3.09 %: the search takes band 4, within its resolution
    values = fits("fits_latency_slow_fitted.txt")
    assert calibration.nearest_band(values, 24, 19.9e-9) == 5
    assert calibration.searched_band(values, 24, 19.9e-9) == 4


def test_neighbour_weights_in_both_orders():
    # a fast band must gather half a period plus the latency, a slow one half a period less it
    assert calibration.slow_is_nearer(20, 20)
    assert calibration.slow_is_nearer(14, 20)
    assert not calibration.slow_is_nearer(20, 14)
    assert not calibration.slow_is_nearer(calibration.NO_HIT, 10)
    assert calibration.slow_is_nearer(10, calibration.NO_HIT)


def test_race_sign_and_first_sample():
    values = fits()
    # +3.48 %: dn once the lead passes 10 ns plus 1.3 ns, 16 comparisons after the race's count 4
    assert calibration.race(values, 5, 24) == (20, False)
    # -5.14 %: up once the lag passes 10 ns less 1.3 ns and 0.214 ns
    assert calibration.race(values, 7, 24) == (12, True)
    assert calibration.race(values, 6, 24) == (calibration.NO_HIT, False)


def test_race_on_a_dead_band_fails():
    values = dict(fits(), osc_band_16_hz=[0.0] * len(fits()["osc_grid_v"]))
    with pytest.raises(CalibrationError):
        calibration.searched_band(values, 24)


def test_garbled_or_incomplete_fits_fail():
    with pytest.raises(CalibrationError):
        calibration.read_fits(CASES / "fits_garbled.txt")
    with pytest.raises(CalibrationError):
        calibration.read_fits(CASES / "fits_incomplete.txt")
