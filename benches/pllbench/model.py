import math
import os
import re
import resource
import sys
from pathlib import Path

from pllbench import fits, jitter, loop, ngspice, plan

sys.path.insert(0, str(ngspice.project_root() / "model"))

import loop_equations  # noqa: E402
import run_model  # noqa: E402

# the budget's ISF from 20 kicks 3 periods apart and a sensitivity run of 10 cycles, where make jitter
# takes 48 kicks 5 apart and 40 cycles; at tt the figure moved from 24.94 to 25.09 ps
JITTER_KICKS = 20
JITTER_SPACING = 3
JITTER_CYCLES = 10


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_of(values, voltages, curves, band, code, ratio):
    """Loop of one ratio on the fits: the band's gain at its lock voltage, the code's mean current."""
    target = plan.TARGETS[ratio]
    vlock = fits.lock_voltage(voltages, curves[band], target)
    current = 0.5 * (values["icp_up_a"][code] + values["icp_down_a"][code])
    return loop_equations.Loop(current=current, resistance=values["filter_r_ohm"], c1=values["filter_c1_f"],
                               c2=values["filter_c2_f"], gain=fits.curve_gain(voltages, curves[band], vlock),
                               ratio=ratio), vlock


def margins(values, voltages, curves, bands, codes):
    """Phase margin, loop gain and crossover of each ratio with the logic's band and pump code."""
    figures = {}
    loops = {}
    for ratio in plan.RATIOS:
        band, code = bands[ratio], codes[ratio]
        model, vlock = loop_of(values, voltages, curves, band, code, ratio)
        loops[ratio] = model
        figures.update({
            "pm_n%d_deg" % ratio: model.phase_margin(),
            "g_n%d" % ratio: model.loop_gain(),
            "crossover_n%d_mhz" % ratio: model.crossover() / 1e6,
            "band_n%d" % ratio: band,
            "icp_code_n%d" % ratio: code,
            "vlock_n%d_v" % ratio: vlock,
        })
    gains = [figures["g_n%d" % ratio] for ratio in plan.RATIOS]
    figures.update({"gain_min": min(gains), "gain_max": max(gains)})
    return figures, loops


RELOCK = re.compile(r"^(rate_n\d+_n\d+|standby_(short|long|50ms)_n\d+)_us$")
PARTS = ("preset", "acquire", "lock")
RELOCK_COUNTS = {"rate": 6, "short": 3, "long": 3, "50ms": 1}
# the 50 ms standby is asked of the slow corner's fitted leakage, and takes about 90 s of CPU
LEAK_STANDBY_CORNERS = ("slow",)


def relock_figures(runs, leak_standby=True):
    """Row figures from the relock bench's runs: cold starts and the worst relock of each kind.

    runs holds the figures of the cold start of each ratio and of the relock run, which
    starts cold at N = 16. A relock that did not happen, or a failure the bench counted,
    leaves the relock figures out, so that their rows fail, and is returned as a problem.
    The parts of the worst relock of all (preset, acquisition and lock count) are given
    with it, and its name is returned.
    """
    if sorted(runs) != ["cold_n20", "cold_n24", "relock"]:
        raise BenchError("relock bench runs missing: %s" % ", ".join(sorted(runs)))
    cold = {16: runs["relock"], 20: runs["cold_n20"], 24: runs["cold_n24"]}
    figures = {"cold_start_ratios": 0}
    problems = []
    for ratio, run in cold.items():
        name = "cold_lock_n%d" % ratio
        if name not in run or name + "_us" not in run or "bias_error_at_search_pct" not in run:
            raise BenchError("cold start at N = %d printed no result" % ratio)
        figures["cold_start_ratios"] += int(run[name] == 1)
        if run[name] == 1:
            figures["cold_lock_n%d_us" % ratio] = run[name + "_us"]
        else:
            problems.append("no lock after the cold start at N = %d" % ratio)
    figures["bias_error_at_search_pct"] = max(run["bias_error_at_search_pct"] for run in runs.values())

    relock = runs["relock"]
    cases = {}
    kinds = {kind: {} for kind in RELOCK_COUNTS}
    for key, value in relock.items():
        match = RELOCK.match(key)
        if match:
            cases[match.group(1)] = value
            kinds[match.group(2) or "rate"][match.group(1)] = value
    counts = {kind: len(found) for kind, found in kinds.items()}
    expected = dict(RELOCK_COUNTS, **({} if leak_standby else {"50ms": 0}))
    if counts != expected:
        problems.append("the relock run printed %s relocks, not %s"
                        % (", ".join("%d %s" % (counts[k], k) for k in expected),
                           ", ".join("%d" % n for n in expected.values())))
    problems += ["%s: no relock" % name for name, value in sorted(cases.items()) if not value > 0]
    for name in cases:
        missing = [part for part in PARTS if "%s_%s_us" % (name, part) not in relock]
        if missing:
            problems.append("%s: no %s time" % (name, " or ".join(missing)))
    failures = sum(run.get("tb_failures", math.nan) for run in runs.values())
    if not failures == 0:
        problems.append("the relock bench counted %g failures" % failures)
    worst = None
    if not problems:
        standby = {k: v for kind in ("short", "long", "50ms") for k, v in kinds[kind].items()}
        figures["relock_rate_us"] = max(kinds["rate"].values())
        figures["relock_standby_us"] = max(standby.values())
        for kind in ("short", "long", "50ms"):
            if kinds[kind]:
                figures["relock_standby_%s_us" % kind] = max(kinds[kind].values())
        worst = max(cases, key=lambda name: cases[name])
        figures["relock_worst_us"] = cases[worst]
        for part in PARTS:
            figures["relock_worst_%s_us" % part] = relock["%s_%s_us" % (worst, part)]
    return figures, problems, worst


def bands_of(run):
    bands = {}
    for ratio in plan.RATIOS:
        name = "band_n%d" % ratio
        if name not in run:
            raise BenchError("the logic's band for N = %d is missing" % ratio)
        bands[ratio] = int(run[name])
    return bands


def codes_of(runs):
    """The pump code the logic ran each ratio at after its cold start."""
    sources = {16: "relock", 20: "cold_n20", 24: "cold_n24"}
    codes = {}
    for ratio, run in sources.items():
        name = "icp_code_n%d" % ratio
        if name not in runs.get(run, {}):
            raise BenchError("the logic's pump code for N = %d is missing" % ratio)
        codes[ratio] = int(runs[run][name])
        if not 1 <= codes[ratio] <= 15:
            raise BenchError("the logic ran N = %d at pump code %d" % (ratio, codes[ratio]))
    return codes


def relock_runs(fits_path, work, leak_standby=True):
    binary = loop.relock_bench(work)
    runs = {}
    for ratio, code in ((20, 1), (24, 2)):
        runs["cold_n%d" % ratio] = run_model.run(binary, fits_path, ["+case=cold", "+ratio=%d" % code])[0]
    runs["relock"] = run_model.run(binary, fits_path, ["+case=relock"] + (["+leak_standby"] if leak_standby else []))[0]
    return runs


def model_checks(fits_path, work, loop24, band, code):
    """Settling of the step of each sign, and margin and settling at the ends of the usable loop gain.

    Each settling figure is the worse sign's. The window check is the worst of the three steps.
    """
    figures, _ = run_model.both_signs(fits_path, work, band=band, code=code)
    if not math.isfinite(figures["settle_cycles_200"]):
        raise BenchError("the step did not settle")
    for g in plan.USABLE_G:
        label = ("%.1f" % g).replace(".", "")
        gain, _ = run_model.both_signs(fits_path, work, gain=g, band=band, code=code)
        if not math.isfinite(gain["settle_cycles_200"]):
            raise BenchError("the step at g = %.1f did not settle" % g)
        figures["settle_g%s_lead_cycles" % label] = gain["settle_lead_cycles_200"]
        figures["settle_g%s_lag_cycles" % label] = gain["settle_lag_cycles_200"]
        figures["settle_g%s_cycles" % label] = gain["settle_cycles_200"]
        figures["settle_g%s_window_diff_cycles" % label] = gain["settle_window_diff_cycles"]
        figures["pm_g%s_deg" % label] = loop_equations.with_gain(loop24, g).phase_margin()
    figures["settle_step_window_diff_cycles"] = figures["settle_window_diff_cycles"]
    figures["settle_window_diff_cycles"] = max(figures["settle_step_window_diff_cycles"],
                                               figures["settle_g09_window_diff_cycles"],
                                               figures["settle_g14_window_diff_cycles"])
    return figures


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    return float(value)


def run():
    c = ngspice.corner()
    work = Path(c.workdir)
    cpu = {}

    # fits
    before = cpu_seconds()
    path, values, voltages, curves, extra = fits.measure_fits(c, work)
    cpu["fits"] = cpu_seconds() - before

    # the logic around the model, and the model's own checks
    before = cpu_seconds()
    try:
        leak_standby = c.name in LEAK_STANDBY_CORNERS
        runs = relock_runs(path, work / "relock", leak_standby)
        figures, problems, worst = relock_figures(runs, leak_standby)
        bands, codes = bands_of(runs["cold_n24"]), codes_of(runs)
        pm, loops = margins(values, voltages, curves, bands, codes)
        figures.update(pm)
        figures.update(model_checks(path, work / "step", loops[24], bands[24], codes[24]))
    except (run_model.ModelError, BenchError) as error:
        print("model bench: %s" % error, file=sys.stderr)
        return 1
    for problem in problems:
        print("model bench: %s; the relock figures are left out" % problem, file=sys.stderr)
    if worst is not None:
        print("model bench: the worst relock is %s" % worst, file=sys.stderr)
    cpu["model"] = cpu_seconds() - before

    # jitter budget, an estimate
    before = cpu_seconds()
    budget = jitter.estimate(c, temperature(), work / "jitter", kicks=JITTER_KICKS, spacing=JITTER_SPACING,
                             cycles=JITTER_CYCLES,
                             start=(bands[24], figures["vlock_n24_v"]), code=codes[24])
    cpu["jitter"] = cpu_seconds() - before
    figures["jitter_ps"] = budget["jitter_ps"]
    figures["jitter_band"] = budget["band"]
    figures["jitter_loop_gain"] = budget["loop_gain"]

    figures.update({
        "filter_r_ohm": values["filter_r_ohm"],
        "filter_c1_pf": values["filter_c1_f"] * 1e12,
        "filter_c2_pf": values["filter_c2_f"] * 1e12,
        "pump_leak_na": values["pump_leak_a"] * 1e9,
        "pfd_reset_ps": values["pfd_reset_s"] * 1e12,
        "lockwin_lead_ps": values["lockwin_lead_s"] * 1e12,
        "lockwin_lag_ps": values["lockwin_lag_s"] * 1e12,
        "lockwin_clear_ps": values["lockwin_clear_s"] * 1e12,
        "wake_latency_ps": values["wake_latency_s"] * 1e12,
        "preset_current_ua": values["preset_current_a"] * 1e6,
        "bias_settle_us": values["bias_settle_us"],
        "bias_start_settle_us": values["bias_start_settle_us"],
        "cpu_oscillator_s": extra["cpu"]["oscillator"],
        "cpu_blocks_s": extra["cpu"]["blocks"],
        "cpu_fits_s": cpu["fits"],
        "cpu_model_s": cpu["model"],
        "cpu_jitter_s": cpu["jitter"],
    })
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    print("jitter_ps is an estimate from .noise and the ring's simulated impulse sensitivity, "
          "not a simulated random jitter; every other figure comes from the model on this run's fits",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(run())
