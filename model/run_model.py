#!/usr/bin/env python3
import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
STEP_BENCH = MODEL / "bench" / "tb_step.sv"
ICP_TABLE = MODEL / "icp_table.csv"
BANDS = 32
STEP_ERROR_NS = 2.0
STEP_TOLERANCE_PS = 50.0
SETTLE_TOLERANCE_PS = 100.0
AGREEMENT_CYCLES = 40

# Settling is judged against the mean error of cycles 191 to 200, because the zero's slow tail
# still moves the mean of cycles 91 to 100 by a few ps. The step runs on to cycle 300 so that the
# 200-cycle final value can itself be checked against a later one.
STEP_CYCLES = 300
FINAL_WINDOWS = {100: (91, 100), 200: (191, 200), 300: (291, 300)}
JUDGED = 200

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SERIES = re.compile(r"^(error_ps|late) (\d+) (\S+)$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
# second line of an $error message
WHERE = re.compile(r"^\s+Time: \S+\s+Scope: \S+$")


class ModelError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError("%s is not on PATH" % name)
    return path


def sources(extra=()):
    files = sorted(MODEL.glob("*.sv"))
    if not files:
        raise ModelError("no model sources in %s" % MODEL)
    return files + [Path(f) for f in extra]


def compile_bench(testbench, binary, extra=(), include=()):
    testbench = Path(testbench)
    if not testbench.is_file():
        raise ModelError("missing testbench %s" % testbench)
    binary = Path(binary)
    binary.parent.mkdir(parents=True, exist_ok=True)
    command = [tool("iverilog"), "-g2012", "-s", testbench.stem, "-o", str(binary)]
    command += ["-I%s" % folder for folder in include]
    command += [str(f) for f in sources(extra)]
    command.append(str(testbench))
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise ModelError("iverilog failed on %s:\n%s%s" % (testbench.name, done.stdout, done.stderr))
    return binary


def number(text, line):
    if text == "nan":
        return math.nan
    if not NUMBER.match(text):
        raise ModelError("bad number in line: %s" % line)
    return float(text)


def parse(text):
    """Figures and per-cycle series from a model run; an ERROR line or any other line fails."""
    figures, series, errors = {}, {}, []
    after_error = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("ERROR"):
            errors.append(line)
            after_error = True
            continue
        if after_error and WHERE.match(line):
            errors[-1] += " (%s)" % " ".join(line.split())
            after_error = False
            continue
        after_error = False
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in figures:
                raise ModelError("figure %s printed twice" % name)
            figures[name] = number(value, line)
            if math.isnan(figures[name]):
                raise ModelError("figure %s is nan" % name)
            continue
        match = SERIES.match(line)
        if match:
            name, cycle, value = match.groups()
            cycles = series.setdefault(name, {})
            if int(cycle) in cycles:
                raise ModelError("%s of cycle %s printed twice" % (name, cycle))
            cycles[int(cycle)] = number(value, line)
            continue
        raise ModelError("unparsed line: %s" % line)
    if errors:
        raise ModelError("model reported errors:\n" + "\n".join(errors[:20]))
    if "model_errors" not in figures:
        raise ModelError("model_errors missing: the run did not finish")
    if figures["model_errors"] != 0:
        raise ModelError("model_errors = %g" % figures["model_errors"])
    return figures, series


def series_list(series, name, cycles):
    values = series.get(name, {})
    if sorted(values) != list(range(1, cycles + 1)):
        raise ModelError("%s has %d of %d cycles" % (name, len(values), cycles))
    return [values[k] for k in range(1, cycles + 1)]


def run(binary, fits, plusargs=()):
    fits = Path(fits)
    if not fits.is_file():
        raise ModelError("missing fits file %s" % fits)
    command = [tool("vvp"), "-n", str(binary), "+fits=%s" % fits] + list(plusargs)
    done = subprocess.run(command, capture_output=True, text=True)
    if done.stderr.strip():
        raise ModelError("vvp wrote to stderr:\n" + done.stderr[:2000])
    figures, series = parse(done.stdout)
    if done.returncode != 0:
        raise ModelError("vvp exited with %d" % done.returncode)
    return figures, series


def icp_codes(path=ICP_TABLE):
    """The pump code of each band as one hex digit a band."""
    path = Path(path)
    if not path.is_file():
        raise ModelError("missing %s" % path)
    with open(path) as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not rows or rows[0][0] != "band" or rows[0][-1] != "icp_code":
        raise ModelError("%s has no pump code header" % path)
    width = len(rows[0])
    codes = {}
    for row in rows[1:]:
        if len(row) != width or not row[0].isdigit() or not row[-1].isdigit():
            raise ModelError("bad row in %s: %s" % (path, ",".join(row)))
        band, code = int(row[0]), int(row[-1])
        if band in codes or not 0 <= band < BANDS or not 1 <= code <= 15:
            raise ModelError("bad row in %s: %s" % (path, ",".join(row)))
        codes[band] = code
    if sorted(codes) != list(range(BANDS)):
        raise ModelError("%s lacks a band" % path)
    return "".join("%x" % codes[band] for band in range(BANDS))


def window_mean(errors, first, last):
    """Mean of cycles first to last, counted from 1, both included."""
    if first < 1 or last < first or last > len(errors):
        raise ModelError("cycles %d to %d lie outside %d cycles" % (first, last, len(errors)))
    part = errors[first - 1:last]
    if not all(math.isfinite(e) for e in part):
        raise ModelError("a cycle in %d to %d has no feedback edge" % (first, last))
    return sum(part) / len(part)


def settle_cycles(errors, final, tolerance):
    """Cycles until the error stays within tolerance of final, or inf."""
    if not errors:
        raise ModelError("no cycles")
    inside = [math.isfinite(e) and abs(e - final) <= tolerance for e in errors]
    if not inside[-1]:
        return math.inf
    outside = [k for k, good in enumerate(inside) if not good]
    return outside[-1] + 1 if outside else 0


def lock_cycles(late):
    """Consecutive cycles at the end with late low."""
    if not late:
        raise ModelError("no cycles")
    if any(value not in (0, 1) for value in late):
        raise ModelError("late is neither 0 nor 1")
    count = 0
    for value in reversed(late):
        if value:
            break
        count += 1
    return count


def step_run(fits, workdir, error_ns=STEP_ERROR_NS, table=ICP_TABLE, gain=None, band=None, code=None):
    """The specification's step at N = 24: preset band at its lock voltage, fb leading by error_ns.

    A negative error_ns makes fb lag. gain, when given, scales the pump so that the loop gain at
    the lock voltage is gain. band and code, when given, replace the band nearest the target at
    vcal and its table code, as the logic's search would. Returns the bench's figures and the
    per-cycle error and late.
    """
    cycles = STEP_CYCLES
    if not abs(error_ns) > 0:
        raise ModelError("the step needs a phase error")
    binary = compile_bench(STEP_BENCH, Path(workdir) / "tb_step.vvp")
    plusargs = ["+cycles=%d" % cycles, "+error_ns=%.6g" % error_ns, "+icp_codes=%s" % icp_codes(table)]
    if gain is not None:
        if not gain > 0:
            raise ModelError("loop gain must be positive")
        plusargs.append("+gain=%.6g" % gain)
    if band is not None:
        plusargs.append("+band=%d" % band)
    if code is not None:
        plusargs.append("+icp_code=%d" % code)
    figures, series = run(binary, fits, plusargs)
    for name, asked in (("band", band), ("icp_code", code)):
        if asked is not None and figures.get(name) != asked:
            raise ModelError("the step ran %s %s, not %d" % (name, figures.get(name), asked))
    for name in ("band", "icp_code", "vlock_v", "wake_latency_ps", "loop_gain", "pump_scale", "cycles"):
        if name not in figures:
            raise ModelError("figure %s missing" % name)
    if figures["cycles"] != cycles:
        raise ModelError("bench ran %g cycles, not %d" % (figures["cycles"], cycles))
    errors = series_list(series, "error_ps", cycles)
    late = series_list(series, "late", cycles)
    if not math.isfinite(errors[0]) or abs(errors[0] + error_ns * 1e3) > STEP_TOLERANCE_PS:
        raise ModelError("first phase error %.1f ps, not %.1f ps" % (errors[0], -error_ns * 1e3))
    return figures, errors, late


def settling(errors):
    """Settle count and final value judged at each final window, each over the cycles up to its end.

    Keys are the window's last cycle: 200 is the judgement, 100 the earlier one kept for the
    record, and 300 the check of the 200-cycle final value.
    """
    result = {}
    for end, (first, last) in FINAL_WINDOWS.items():
        final = window_mean(errors, first, last)
        result[end] = (settle_cycles(errors[:last], final, SETTLE_TOLERANCE_PS), final)
    return result


def step_response(fits, workdir, error_ns=STEP_ERROR_NS, table=ICP_TABLE, gain=None, band=None, code=None):
    """The step of STEP_CYCLES cycles, judged against the final value of cycles 191 to 200."""
    figures, errors, late = step_run(fits, workdir, error_ns, table, gain, band, code)
    judged = settling(errors)
    settle, final = judged[JUDGED]
    result = dict(figures)
    result.update({
        "first_error_ps": errors[0],
        "final_error_ps": final,
        "static_error_ps": abs(final),
        "settle_cycles": settle,
        "lock_cycles": lock_cycles(late[:JUDGED]),
        "settle_cycles_100": judged[100][0],
        "settle_cycles_300": judged[300][0],
        "final_shift_100_ps": judged[100][1] - final,
        "final_shift_300_ps": judged[300][1] - final,
    })
    return result, errors


def window_diff(judged, later):
    """Cycles between two settle counts; a step that settles on one and not the other counts as infinite."""
    if math.isfinite(judged) and math.isfinite(later):
        return abs(judged - later)
    return 0 if judged == later else math.inf


def worse_sign(results):
    """Figures of the step of each sign and the worse of the two.

    results maps lead (fb leading) and lag to step_response results. An unsettled step counts
    as infinite, so it is the worse.
    """
    if sorted(results) != ["lag", "lead"]:
        raise ModelError("need the step of both signs")
    figures = {}
    for sign, result in results.items():
        for end in (100, 200, 300):
            name = "settle_cycles" if end == JUDGED else "settle_cycles_%d" % end
            figures["settle_%s_cycles_%d" % (sign, end)] = result[name]
        figures["settle_%s_window_diff_cycles" % sign] = window_diff(result["settle_cycles"],
                                                                   result["settle_cycles_300"])
        for end in (100, 300):
            figures["final_shift_%s_%d_ps" % (sign, end)] = result["final_shift_%d_ps" % end]
    for end in (100, 200, 300):
        figures["settle_cycles_%d" % end] = max(figures["settle_%s_cycles_%d" % (s, end)] for s in results)
    figures["settle_window_diff_cycles"] = max(figures["settle_%s_window_diff_cycles" % s] for s in results)
    return figures


def both_signs(fits, workdir, error_ns=STEP_ERROR_NS, table=ICP_TABLE, gain=None, band=None, code=None):
    """The step with fb leading and lagging by error_ns, each judged on cycles 191 to 200."""
    results = {}
    for sign, factor in (("lead", 1.0), ("lag", -1.0)):
        results[sign], _ = step_response(fits, workdir, factor * abs(error_ns), table, gain, band, code)
    return worse_sign(results), results


def read_errors(path):
    """Per-cycle phase error of a loop run, from a CSV with cycle and error_ps columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError("missing %s" % path)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "cycle" not in rows[0] or "error_ps" not in rows[0]:
        raise ModelError("%s has no cycle and error_ps columns" % path)
    errors = {}
    for row in rows:
        cycle = row["cycle"]
        if not cycle.isdigit() or int(cycle) in errors:
            raise ModelError("bad cycle in %s: %s" % (path, cycle))
        text = row["error_ps"]
        errors[int(cycle)] = math.nan if text == "" else number(text, text)
    if sorted(errors) != list(range(1, len(errors) + 1)):
        raise ModelError("%s skips a cycle" % path)
    return [errors[k] for k in range(1, len(errors) + 1)]


def agreement_pct(model, transistor, step_ps=STEP_ERROR_NS * 1e3, cycles=AGREEMENT_CYCLES):
    """Largest difference of the phase error over the first cycles, in percent of the step."""
    if len(model) < cycles or len(transistor) < cycles:
        raise ModelError("need %d cycles of both runs" % cycles)
    if step_ps <= 0:
        raise ModelError("step must be positive")
    pairs = list(zip(model[:cycles], transistor[:cycles]))
    if not all(math.isfinite(a) and math.isfinite(b) for a, b in pairs):
        raise ModelError("a cycle in the first %d has no feedback edge" % cycles)
    return max(abs(a - b) for a, b in pairs) / step_ps * 100.0


def write_errors(path, errors):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cycle", "error_ps"])
        for cycle, error in enumerate(errors, 1):
            out.writerow([cycle, "" if not math.isfinite(error) else "%.3f" % error])


def report(figures):
    for name, value in figures.items():
        print("%s = %s" % (name, "%d" % value if float(value).is_integer() else "%.6g" % value))


def main(argv):
    parser = argparse.ArgumentParser(description="real-number loop model runs in Icarus")
    parser.add_argument("run", choices=["step", "settling-check", "compare"])
    parser.add_argument("--fits", required=True, help="fits file of one corner")
    parser.add_argument("--error-ns", type=float, default=STEP_ERROR_NS,
                        help="phase error at the first feedback edge, fb leading; negative lags")
    parser.add_argument("--gain", type=float, default=None,
                        help="loop gain at the lock voltage, set by scaling the pump")
    parser.add_argument("--dir", default=str(ROOT / "build" / "model"), help="run folder")
    parser.add_argument("--errors-csv", default=None, help="per-cycle phase error of the step")
    parser.add_argument("--transistor", default=None,
                        help="per-cycle phase error of the transistor loop run, for compare")
    args = parser.parse_args(argv)
    try:
        if args.run == "step":
            result, errors = step_response(args.fits, args.dir, args.error_ns, gain=args.gain)
            if args.errors_csv:
                write_errors(args.errors_csv, errors)
            report(result)
            if not math.isfinite(result["settle_cycles"]):
                print("phase error did not settle within %g ps" % SETTLE_TOLERANCE_PS, file=sys.stderr)
                return 1
            return 0
        if args.run == "compare":
            if not args.transistor:
                raise ModelError("compare needs --transistor")
            transistor = read_errors(args.transistor)
            result, errors = step_response(args.fits, args.dir, args.error_ns)
            report({"model_error_pct": agreement_pct(errors, transistor, args.error_ns * 1e3)})
            return 0
        figures, _ = both_signs(args.fits, args.dir, args.error_ns, gain=args.gain)
        report(figures)
        settled = math.isfinite(figures["settle_cycles_200"])
        return 0 if settled and figures["settle_window_diff_cycles"] == 0 else 1
    except ModelError as error:
        print("model run failed: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
