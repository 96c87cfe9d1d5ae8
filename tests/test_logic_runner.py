import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import run_logic  # noqa: E402
from run_logic import BenchError, CaseResult  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def passing_results():
    return [CaseResult(name, 0, name == "unreachable", 0 if name == "unreachable" else 6, True, 0, delay)
            for delay in run_logic.CLOCK_TREE_PS for name, _ in run_logic.CASES]


def test_case_passing():
    case = run_logic.parse_case(read("logic_case_good.txt"), "cold_24")
    assert (case.failures, case.model_errors, case.cal_fail, case.band, case.cp_en) == (0, 0, False, 6, True)
    assert case.total == 0


def test_case_counts_bench_and_model_errors():
    case = run_logic.parse_case(read("logic_case_failed.txt"), "rate_changes")
    assert (case.failures, case.model_errors, case.total) == (2, 1, 3)


def test_case_garbled_result_fails():
    with pytest.raises(BenchError, match="garbled"):
        run_logic.parse_case(read("logic_case_garbled.txt"), "cold_24")


def test_case_without_result_fails():
    with pytest.raises(BenchError, match="0 result lines"):
        run_logic.parse_case(read("logic_case_truncated.txt"), "cold_24")


def test_case_of_another_name_fails():
    with pytest.raises(BenchError, match="belongs to case"):
        run_logic.parse_case(read("logic_case_good.txt"), "cold_16")


def test_case_with_uncounted_error_fails():
    text = "ERROR logic cold_24 at cycle 5: extra\n" + read("logic_case_good.txt")
    with pytest.raises(BenchError, match="1 printed"):
        run_logic.parse_case(text, "cold_24")


def test_case_without_model_count_fails():
    text = read("logic_case_good.txt").replace("model_errors = 0\n", "")
    with pytest.raises(BenchError, match="model error counts"):
        run_logic.parse_case(text, "cold_24")


def test_model_errors_taken_from_the_larger_count():
    lines = read("logic_case_good.txt").replace("model_errors = 0", "model_errors = 3")
    assert run_logic.parse_case(lines, "cold_24").model_errors == 3
    lines = "ERROR checks: up and dn overlap\n" + read("logic_case_good.txt")
    assert run_logic.parse_case(lines, "cold_24").model_errors == 1


def test_reset_known_answers():
    assert run_logic.parse_reset(read("logic_reset_good.txt")) == 0
    assert run_logic.parse_reset(read("logic_reset_unknown.txt")) == 2


def test_reset_count_disagreeing_with_errors_fails():
    with pytest.raises(BenchError, match="1 printed"):
        run_logic.parse_reset(read("logic_reset_garbled.txt"))


def test_reset_without_count_fails():
    with pytest.raises(BenchError, match="0 unknown_outputs"):
        run_logic.parse_reset("ERROR reset: icp was unknown\n")


def test_figures_sum_failures():
    results = passing_results()
    results[3] = CaseResult(results[3].name, 2, False, 6, True, 1, 0)
    results[-5] = CaseResult(results[-5].name, 1, False, 6, True, 0, 500)
    assert run_logic.figures(results, 0) == {"failures": 4, "cal_fail_flagged": 1, "unknown_outputs": 0}
    assert run_logic.figures(list(reversed(results)), 3)["failures"] == 4
    by_delay = run_logic.figures_by_delay(results, 0)
    assert [by_delay[delay]["failures"] for delay in (0, 250, 500)] == [3, 0, 1]


def test_cal_fail_flag_needs_closed_loop_on_end_code():
    case = run_logic.parse_case(read("logic_case_unreachable.txt"), "unreachable")
    assert case.cal_fail_closed
    for flag, band, cp_en in ((False, 0, True), (True, 1, True), (True, 0, False)):
        results = [case if case.name != "unreachable"
                   else CaseResult("unreachable", 0, flag, band, cp_en, 0, case.clock_tree_ps)
                   for case in passing_results()]
        assert run_logic.figures(results, 0)["cal_fail_flagged"] == 0


def test_cal_fail_flag_needs_every_delay():
    for missed in run_logic.CLOCK_TREE_PS:
        results = [case if (case.name, case.clock_tree_ps) != ("unreachable", missed)
                   else CaseResult("unreachable", 0, False, 0, True, 0, missed)
                   for case in passing_results()]
        assert run_logic.figures(results, 0)["cal_fail_flagged"] == 0
        assert run_logic.figures_by_delay(results, 0)[missed]["cal_fail_flagged"] == 0


def test_figures_with_a_missing_delay_fail():
    results = [case for case in passing_results() if (case.name, case.clock_tree_ps) != ("cold_16", 250)]
    with pytest.raises(BenchError, match="cold_16 at 250 ps"):
        run_logic.figures(results, 0)


def test_figures_with_a_missing_case_fail():
    with pytest.raises(BenchError, match="without a result: registers"):
        run_logic.figures([case for case in passing_results() if case.name != "registers"], 0)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run_logic.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="iverilog not found"):
        run_logic.run(tmp_path, set())
    assert run_logic.main(["--work", str(tmp_path)]) == 1


def test_missing_fits_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run_logic, "CASES_DIR", tmp_path)
    monkeypatch.setattr(run_logic, "compile_bench", lambda sources, top, out: None)
    monkeypatch.setattr(run_logic, "simulate", lambda image, plusargs: "unknown_outputs = 0\n")
    with pytest.raises(BenchError, match="fits file"):
        run_logic.run(tmp_path, set())


@pytest.mark.parametrize("results, unknown, status, line", [
    ([CaseResult("cold_16", 0, False, 16, True, 0), CaseResult("cold_24", 0, False, 6, True, 0)], 0, 0,
     "all 2 cases passed"),
    ([CaseResult("cold_16", 0, False, 16, True, 0), CaseResult("cold_24", 1, False, 6, True, 0, 250)], 0, 1,
     "failed cases: cold_24 at 250 ps"),
    ([CaseResult("cold_16", 0, False, 16, True, 2)], 0, 1, "failed cases: cold_16 at 0 ps"),
    ([CaseResult("cold_16", 0, False, 16, True, 0)], 1, 1, "all 1 cases passed"),
    ([], 0, 1, "all 0 cases passed"),
])
def test_named_cases_print_their_verdict_and_fail_on_any_miss(monkeypatch, capsys, tmp_path, results, unknown,
                                                              status, line):
    monkeypatch.setattr(run_logic, "run", lambda work, only, delays: (results, unknown))
    assert run_logic.main(["--work", str(tmp_path), "--clock-tree-ps", "0", "cold_16"]) == status
    assert capsys.readouterr().out.strip() == line


def tt_fits():
    return run_logic.calibration.read_fits(CASES / "fits_tt.txt")


def test_calibrations_agreeing_with_the_python_rule():
    case = run_logic.parse_case(read("logic_case_calibrated.txt"), "cold_24", 0, tt_fits())
    assert (case.calibration_errors, case.total) == (0, 0)


def test_calibration_mismatch_counts():
    text = read("logic_case_calibrated.txt").replace("slips 49 code 5", "slips 49 code 6")
    assert run_logic.parse_case(text, "cold_24", 0, tt_fits()).calibration_errors == 1
    text = read("logic_case_calibrated.txt").replace("slips_low -27 slips 54", "slips_low -26 slips 53")
    case = run_logic.parse_case(text, "cold_24", 0, tt_fits())
    assert (case.calibration_errors, case.total) == (2, 2)


def test_band_other_than_the_python_search_counts():
    # band 7 is not the search's choice, and its counts at the taps are -30 and 17, for code 6
    text = read("logic_case_calibrated.txt").replace("ratio 24 band 6 ", "ratio 24 band 7 ")
    case = run_logic.parse_case(text, "cold_24", 0, tt_fits())
    assert (case.calibration_errors, case.total) == (4, 4)


def test_calibration_at_another_clock_tree_delay_fails():
    with pytest.raises(BenchError, match="out of range"):
        run_logic.parse_case(read("logic_case_calibrated.txt"), "cold_24", 250, tt_fits())


def test_garbled_calibration_line_fails():
    text = read("logic_case_calibrated.txt").replace("slips 49 code 5", "slips 49 code x")
    with pytest.raises(BenchError, match="garbled calibration"):
        run_logic.parse_case(text, "cold_24", 0, tt_fits())


def test_case_without_calibration_fails():
    case = run_logic.parse_case(read("logic_case_good.txt"), "cold_24", 0, tt_fits())
    assert case.calibration_errors == 1 and case.total == 1
