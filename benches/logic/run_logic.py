#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
CASES_DIR = ROOT / "tests" / "cases"
RTL = sorted((ROOT / "rtl").glob("pll_ctrl*.sv"))

sys.path.insert(0, str(ROOT / "benches"))

from pllbench import calibration  # noqa: E402

CASES = [
    ("cold_16", "fits_tt.txt"),
    ("cold_20", "fits_tt.txt"),
    ("cold_24", "fits_tt.txt"),
    ("rate_changes", "fits_tt.txt"),
    ("standby_short", "fits_tt.txt"),
    ("standby_under", "fits_tt.txt"),
    ("standby_over", "fits_tt.txt"),
    ("ref_jump_5ns", "fits_tt.txt"),
    ("unreachable", "fits_tt.txt"),
    ("gain_low", "fits_gain_low.txt"),
    ("drift_vhi", "fits_tt.txt"),
    ("band_slow_4p7", "fits_tt.txt"),
    ("band_fast_4p7", "fits_tt.txt"),
    ("rail_high", "fits_tt.txt"),
    ("rail_low", "fits_tt.txt"),
    ("slow_fits_24", "fits_slow.txt"),
    ("fast_fits_16", "fits_fast.txt"),
    ("extracted_tt_20", "fits_b93bd50_tt.txt"),
    ("extracted_slow_24", "fits_b93bd50_slow.txt"),
    ("extracted_fast_16", "fits_b93bd50_fast.txt"),
    ("neighbours", "fits_neighbours.txt"),
    ("latency_slow", "fits_latency_slow.txt"),
    ("latency_slow_fitted", "fits_latency_slow_fitted.txt"),
    ("latency_slow_mirror", "fits_latency_slow_mirror.txt"),
    ("registers", "fits_tt.txt"),
    ("restart_write", "fits_tt.txt"),
    ("mid_search_standby", "fits_tt.txt"),
    ("mid_search_rate", "fits_tt.txt"),
    ("mid_search_reset", "fits_tt.txt"),
]
CAL_FAIL_CASE = "unreachable"
CLOCK_TREE_PS = (0, 250, 500)

RESULT = re.compile(r"^result (\S+) failures (\d+) cal_fail ([01]) band (\d+) cp_en ([01])$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
MODEL_ERRORS = re.compile(r"^model_errors = (\d+)$")
CALIBRATION = re.compile(r"^calibration ratio (16|20|24) band (\d+) period_ps (\d+\.\d+) clock_tree_ps (\d+) "
                         r"slips_low (-?\d+) slips (-?\d+) code (\d+) fail ([01])$")


class BenchError(RuntimeError):
    pass


@dataclass
class CaseResult:
    name: str
    failures: int
    cal_fail: bool
    band: int
    cp_en: bool
    model_errors: int
    clock_tree_ps: int = 0
    calibration_errors: int = 0

    @property
    def total(self):
        return self.failures + self.model_errors + self.calibration_errors

    @property
    def cal_fail_closed(self):
        """cal_fail set with the loop closed on end code 0."""
        return self.cal_fail and self.cp_en and self.band == 0


def check_calibration(match, fits, clock_tree_ps):
    """Mismatches of one printed calibration against the Python copy of the search and the rule on the
    case's fits."""
    ratio, band = int(match.group(1)), int(match.group(2))
    if band > 31 or int(match.group(4)) != clock_tree_ps:
        raise BenchError(f"calibration line out of range: {match.group(0)}")
    period, clock_tree = float(match.group(3)) * 1e-12, clock_tree_ps * 1e-12
    want = calibration.expected(fits, band, ratio, period, clock_tree)
    want["band"] = calibration.searched_band(fits, ratio, period, clock_tree)
    seen = {"band": band, "slips_low": int(match.group(5)), "slips": int(match.group(6)),
            "code": int(match.group(7)), "fail": match.group(8) == "1"}
    return [f"N = {ratio} band {band}: {key} {seen[key]}, expected {want[key]}"
            for key in seen if seen[key] != want[key]]


def parse_case(text, name, clock_tree_ps=0, fits=None):
    """Result of one case from its simulation output; a missing or garbled result fails.

    With fits given, every calibration printed is checked against the Python copy of the rule,
    and a case that printed none fails.
    """
    results = []
    counts = []
    bench_errors = 0
    model_errors = 0
    calibrations = 0
    mismatches = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("calibration"):
            match = CALIBRATION.match(line)
            if not match:
                raise BenchError(f"{name}: garbled calibration line {line!r}")
            calibrations += 1
            if fits is not None:
                mismatches += check_calibration(match, fits, clock_tree_ps)
        elif line.startswith("model_errors"):
            match = MODEL_ERRORS.match(line)
            if not match:
                raise BenchError(f"{name}: garbled model error count {line!r}")
            counts.append(int(match.group(1)))
        elif line.startswith("result"):
            match = RESULT.match(line)
            if not match:
                raise BenchError(f"{name}: garbled result line {line!r}")
            results.append(match)
        elif line.startswith("ERROR logic"):
            bench_errors += 1
        elif "ERROR" in line or line.startswith("FATAL"):
            model_errors += 1
    if len(results) != 1:
        raise BenchError(f"{name}: {len(results)} result lines, expected one")
    if len(counts) != 1:
        raise BenchError(f"{name}: {len(counts)} model error counts, expected one")
    match = results[0]
    if match.group(1) != name:
        raise BenchError(f"{name}: result belongs to case {match.group(1)}")
    failures = int(match.group(2))
    if failures != bench_errors:
        raise BenchError(f"{name}: {failures} failures counted, {bench_errors} printed")
    if fits is not None and calibrations == 0:
        mismatches.append("no calibration printed")
    for mismatch in mismatches:
        print(f"calibration {name} at {clock_tree_ps} ps: {mismatch}", file=sys.stderr)
    return CaseResult(name, failures, match.group(3) == "1", int(match.group(4)),
                      match.group(5) == "1", max(model_errors, counts[0]), clock_tree_ps, len(mismatches))


def parse_reset(text):
    """Unknown output count of the reset test; every printed ERROR must be counted in it."""
    counts = [UNKNOWN.match(line.strip()) for line in text.splitlines()]
    counts = [match for match in counts if match]
    if len(counts) != 1:
        raise BenchError(f"reset test: {len(counts)} unknown_outputs lines, expected one")
    unknown = int(counts[0].group(1))
    errors = sum(1 for line in text.splitlines() if line.startswith("ERROR reset"))
    if errors != unknown:
        raise BenchError(f"reset test: {unknown} unknown outputs counted, {errors} printed")
    return unknown


def figures(cases, unknown):
    """Bench figures from the case results at every clock-tree delay and the reset test."""
    by_run = {(case.name, case.clock_tree_ps): case for case in cases}
    missing = [f"{name} at {delay} ps" for delay in CLOCK_TREE_PS for name, _ in CASES
               if (name, delay) not in by_run]
    if missing:
        raise BenchError("cases without a result: " + ", ".join(missing))
    return {
        "failures": sum(case.total for case in cases),
        "cal_fail_flagged": int(all(by_run[CAL_FAIL_CASE, delay].cal_fail_closed for delay in CLOCK_TREE_PS)),
        "unknown_outputs": unknown,
    }


def figures_by_delay(cases, unknown):
    """The same figures at each clock-tree delay alone."""
    table = {}
    for delay in CLOCK_TREE_PS:
        some = [case for case in cases if case.clock_tree_ps == delay]
        flagged = [case.cal_fail_closed for case in some if case.name == CAL_FAIL_CASE]
        table[delay] = {
            "failures": sum(case.total for case in some),
            "cal_fail_flagged": int(bool(flagged) and all(flagged)),
            "unknown_outputs": unknown,
        }
    return table


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def compile_bench(sources, top, out):
    command = [tool("iverilog"), "-g2012", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(out)]
    command += [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{done.stdout}{done.stderr}")


def simulate(image, plusargs):
    done = subprocess.run([tool("vvp"), "-n", str(image)] + plusargs, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"vvp {image.name} {' '.join(plusargs)} exited with {done.returncode}:\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def model_sources():
    sources = sorted((ROOT / "model").glob("*.sv"))
    if not any(source.name == "pll_model.sv" for source in sources):
        raise BenchError("model/pll_model.sv not found")
    return sources


def run(work, only, delays=CLOCK_TREE_PS):
    work.mkdir(parents=True, exist_ok=True)
    reset_image = work / "pll_ctrl_reset_tb.vvp"
    compile_bench(RTL + [BENCH / "pll_ctrl_reset_tb.sv"], "pll_ctrl_reset_tb", reset_image)
    reset_text = simulate(reset_image, [])
    (work / "reset.log").write_text(reset_text)
    unknown = parse_reset(reset_text)

    image = work / "pll_logic_tb.vvp"
    compile_bench(RTL + model_sources() + [BENCH / "pll_logic_tb.sv"], "pll_logic_tb", image)
    results = []
    fits_values = {}
    for delay in delays:
        for name, fits in CASES:
            if only and name not in only:
                continue
            fits_path = CASES_DIR / fits
            if not fits_path.is_file():
                raise BenchError(f"{name}: fits file {fits_path} not found")
            if fits not in fits_values:
                try:
                    fits_values[fits] = calibration.read_fits(fits_path)
                except calibration.CalibrationError as error:
                    raise BenchError(str(error)) from error
            plusargs = [f"+case={name}", f"+fits={fits_path}", f"+clock_tree_ps={delay}"]
            text = simulate(image, plusargs)
            (work / f"{name}_{delay}ps.log").write_text(text)
            case = parse_case(text, name, delay, fits_values[fits])
            verdict = "pass" if case.total == 0 else (f"FAIL ({case.failures} bench, {case.model_errors} model, "
                                                      f"{case.calibration_errors} calibration)")
            print(f"case {name} at {delay} ps: {verdict}", file=sys.stderr)
            results.append(case)
    return results, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking bench of pll_ctrl around the loop model")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--clock-tree-ps", type=int, action="append", choices=CLOCK_TREE_PS,
                        help="run only at this clock-tree delay (no figures)")
    parser.add_argument("cases", nargs="*", help="run only these cases (no figures)")
    args = parser.parse_args(argv)
    delays = tuple(args.clock_tree_ps) if args.clock_tree_ps else CLOCK_TREE_PS
    try:
        results, unknown = run(args.work, set(args.cases), delays)
        if args.cases or args.clock_tree_ps:
            failed = [f"{case.name} at {case.clock_tree_ps} ps" for case in results if case.total]
            print("failed cases: " + ", ".join(failed) if failed else f"all {len(results)} cases passed")
            return 0 if not failed and unknown == 0 and results else 1
        values = figures(results, unknown)
        for delay, row in figures_by_delay(results, unknown).items():
            print(f"at {delay} ps: " + ", ".join(f"{name} = {value}" for name, value in row.items()),
                  file=sys.stderr)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
