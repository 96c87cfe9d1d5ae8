import shutil
import subprocess
from pathlib import Path

import pytest

from pllbench import calibration
from pllbench.calibration import CalibrationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

GAIN_TB = """
module gain_tb;
  logic signed [8:0] slips;
  logic [3:0] code;
  logic fail;
  pll_ctrl_gain #(.CAL_GAIN(%d)) dut (.slips, .code, .fail);
  initial begin
    for (int value = -256; value < 256; value++) begin
      slips = 9'(value);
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
    # 1.15 x 100 uA x 450 MHz/V / 24 x 128 cycles x 0.36 V / 50 MHz / 12.5 uA
    assert calibration.cal_gain() == pytest.approx(158.976, abs=1e-3)
    assert calibration.CAL_GAIN == round(calibration.cal_gain(calibration.SECANT_FACTOR))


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
    assert calibration.icp_code(25) == (6, False)
    assert calibration.icp_code(11) == (14, False)
    assert calibration.icp_code(106) == (1, False)
    assert calibration.icp_code(53) == (3, False)


def test_code_out_of_range_keeps_the_end_code():
    assert calibration.icp_code(10) == (15, True)
    assert calibration.icp_code(0) == (15, True)
    assert calibration.icp_code(-4) == (15, True)
    assert calibration.icp_code(318) == (1, True)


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
    assert len(rows) == 512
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
    assert calibration.expected(fits(), 6, 24) == {"slips_vcal": -1, "slips_edge": 24, "slips": 25,
                                                   "code": 6, "fail": False}


def test_loop_gain_known_answer():
    # 74.59 uA x 647.6 MHz/V against 100 uA x 450 MHz/V
    assert calibration.loop_gain(fits(), 6, 24, 6) == pytest.approx(1.0734, abs=5e-4)


def test_gain_within_the_usable_range_at_every_fits_and_ratio():
    rows = calibration.gain_table([CASES / name for name in ("fits_tt.txt", "fits_slow.txt", "fits_fast.txt")])
    assert len(rows) == 9
    low, high = calibration.USABLE_GAIN
    assert all(low <= row["g"] <= high and not row["fail"] for row in rows)


def test_nearest_band_known_answers():
    values = fits()
    assert [calibration.nearest_band(values, ratio) for ratio in (16, 20, 24)] == [16, 10, 6]


def test_garbled_or_incomplete_fits_fail():
    with pytest.raises(CalibrationError):
        calibration.read_fits(CASES / "fits_garbled.txt")
    with pytest.raises(CalibrationError):
        calibration.read_fits(CASES / "fits_incomplete.txt")
