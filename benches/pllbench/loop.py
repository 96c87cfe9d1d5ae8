import csv
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from pllbench import fits, measure, ngspice, plan, vco

sys.path.insert(0, str(ngspice.project_root() / "model"))

import run_model  # noqa: E402

CYCLES = 100
STEP_ERROR = 2e-9
STEP_TOLERANCE = 50e-12
PROBE_SHIFT = plan.REF_PERIOD / 2
WAKE_EDGE = 3
TMAX = 16e-12
SETTLE_TOLERANCE = 100e-12
FINAL_WINDOW = (91, 100)
SAMPLE_DELAY = 0.75 * plan.REF_PERIOD

# settling run: fb leading by 2 ns and lagging by 2 ns, judged on the worse
SIGNS = {"lead": -STEP_ERROR, "lag": STEP_ERROR}
SIGN_CODES = {"lead": -1, "lag": 1}
RELOCK_BENCH = ngspice.project_root() / "model" / "bench" / "tb_relock.sv"
RTL = ngspice.project_root() / "rtl"
STAND_INS = ("pll_osc", "pll_div2", "pll_counter")
STAND_IN_DIR = ngspice.project_root() / "benches" / "behavioural" / "settling"
SETTLING_TMAX = 100e-12
# the default charge tolerance is larger than a kit cell node holds, so without these the
# stand-in's fb edges and the detector's edges fall on the 100 ps steps
SETTLING_OPTIONS = ".options chgtol=1e-15 trtol=1"
TUNE_SPAN = 40e-3
LOCK_SPAN = 13e-3
PROBE_SKIP = 15e-9

# transistor run
TRANSISTOR_CYCLES = 10
CORRECTION = 300e-12
LEAD_CYCLES = (4, 6)
LAG_CYCLES = (7, 10)
VCTRL_LEAD_TIME = 1e-9

# a Newton step from the first probe on the oscillator bench's slope landed within 0.1 mV of a
# second probe at tt, slow and fast (steps of 4 to 11 mV, run of b0fdb64), so such a step needs none
FIRST_STEP_SPAN = 15e-3

# filter start offsets tried when the operating point needs source stepping
OP_OFFSETS = (0.0, 0.3e-3, -0.3e-3, 0.6e-3, -0.6e-3, 0.9e-3)


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def logic_sources(vdd, levels):
    """Static logic inputs from their own supply."""
    return "\n".join("v%s %s 0 %g" % (name, name, vdd * level) for name, level in levels.items())


def wake_time():
    return (WAKE_EDGE - 0.5) * plan.REF_PERIOD


def reference_edges(wake, shifts):
    """Rising reference edges: every period up to the wake edge, then one per shift, each moved by it."""
    before = [(k + 0.5) * plan.REF_PERIOD for k in range(WAKE_EDGE)]
    after = [wake + (k + 1) * plan.REF_PERIOD + s for k, s in enumerate(shifts)]
    return before + after


def reference_wave(vdd, edges):
    """PWL of the reference with 100 ps edges and a high half period after each rising edge."""
    edge, points = 100e-12, [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + edge, vdd), (t + plan.REF_PERIOD / 2, vdd), (t + plan.REF_PERIOD / 2 + edge, 0.0)]
    return " ".join("%.6g %.6g" % p for p in points)


def loop_deck(includes, vdd, band, vlock, code, shifts, stop, outputs, pump=1, tmax=TMAX, params=""):
    levels = {"bias_en": 1, "bias_start": 0, "cp_en": pump, "preset": 0, "vsel0": 0, "vsel1": 0,
              "sel0": 0, "sel1": 1}
    levels.update({"band%d" % k: b for k, b in enumerate(bits(band, 5))})
    levels.update({"icp%d" % k: b for k, b in enumerate(bits(code, 4))})
    wake = wake_time()
    edges = reference_edges(wake, shifts) + [wake + (len(shifts) + 1) * plan.REF_PERIOD + shifts[-1]]
    return """* closed loop, N = %d
%s
.options method=trap
%s
vsup vdd 0 {vdd}
vlog logic 0 {vdd}
%s

* reference and wake request through kit buffers
vref ref_src 0 pwl(%s)
xrefbuf ref_src 0 0 logic logic ref_clk sky130_fd_sc_hd__clkbuf_4
vreq req_src 0 pwl(0 0 %g 0 %g {vdd})
xreqbuf req_src 0 0 logic logic run_req sky130_fd_sc_hd__buf_2

xcore ref_clk run_req bias_en bias_start cp_en preset vsel0 vsel1 icp0 icp1 icp2 icp3
+ band0 band1 band2 band3 band4 sel0 sel1 clk_out fb up dn late vhi vlo vctrl vdd 0 pll_core
cload clk_out 0 200f

* synchronisers of the logic on the falling reference edge
vpor por_src 0 pwl(0 0 1n 0 1.05n {vdd})
xporbuf por_src 0 0 logic logic por sky130_fd_sc_hd__buf_1
xrefb ref_clk 0 0 logic logic refb sky130_fd_sc_hd__inv_1
xsync_late refb late por 0 0 logic logic sync_late sky130_fd_sc_hd__dfrtp_1
xsync_up refb up por 0 0 logic logic sync_up sky130_fd_sc_hd__dfrtp_1
xsync_dn refb dn por 0 0 logic logic sync_dn sky130_fd_sc_hd__dfrtp_1

.ic v(vctrl)=%.5f v(xcore.mid)=%.5f
%s
tran %g %g 0 %g
%s
.endc
.end
""" % (plan.RATIO, includes, params, logic_sources(vdd, levels), reference_wave(vdd, edges),
       wake - 0.75 * plan.REF_PERIOD, wake - 0.75 * plan.REF_PERIOD + 200e-12, vlock, vlock,
       ngspice.CONTROL_HEAD, TMAX, stop, tmax, outputs)


def stand_in_params(fit, start):
    v0, f0, k1, k2 = fit
    return ("%s\n.param osc_v0=%.6f osc_f0=%.6e osc_k1=%.6e osc_k2=%.6e fb_start=%.6f" % (
                SETTLING_OPTIONS, v0, f0, k1, k2, start))


def check_preset(data, vctrl, name):
    """The run must start with the filter at its preset; a transient start drops .ic."""
    start = data["v(vctrl)"][0]
    if abs(start - vctrl) > 5e-3:
        raise ngspice.SimulationError("%s: vctrl starts at %.4f V, not the preset %.4f V"
                                      % (name, start, vctrl))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


TRANSIENT_OP = re.compile(r"transient op started", re.I)


def run_from(deck_at, vctrl, name, workdir):
    """Run a deck with the filter preset at vctrl, or a fraction of a mV off it.

    At the fast corner the core's operating point sometimes needs source stepping,
    which ngspice reports as a singular matrix and the benches take as a failure.
    Which start voltages do so is erratic, so a few nearby ones are tried in turn.
    """
    for offset in OP_OFFSETS:
        try:
            text = ngspice.run(deck_at(vctrl + offset), name, workdir)
        except ngspice.SimulationError as failure:
            if "singular matrix" not in str(failure):
                raise
            last = failure
            continue
        # a transient operating point drops the filter's .ic, so that start is tried again too
        if not TRANSIENT_OP.search(text):
            return text, vctrl + offset
        last = ngspice.SimulationError("%s: the operating point came from a transient start, which drops the preset"
                                       % name)
    raise last


def probe(c, includes, band, code, vctrl, workdir, name, tmax=TMAX, params="", clock=True):
    """Wake latency, and clk_out frequency when clock is set, with the pump off and the filter at vctrl.

    Every reference edge after the wake edge is half a period late, so the first
    fb edge comes ahead of the reference edge after the wake edge.
    """
    workdir = Path(workdir)
    wake = wake_time()
    cycles = 2 if clock else 1
    stop = wake + max(cycles * plan.REF_PERIOD, plan.REF_PERIOD + PROBE_SHIFT + 2e-9)
    saved = "ref_clk fb vctrl" + (" clk_out" if clock else "")
    outputs = "wrdata %s.txt %s" % (name, " ".join("v(%s)" % s for s in saved.split()))

    def deck_at(v):
        deck = loop_deck(includes, c.vdd, band, v, code, [PROBE_SHIFT] * cycles, stop, outputs,
                         pump=0, tmax=tmax, params=params)
        return deck.replace("\ntran ", "\nsave %s\ntran " % saved, 1)

    vctrl = run_from(deck_at, vctrl, name, workdir)[1]

    data = ngspice.read_wrdata(workdir / (name + ".txt"))
    check_preset(data, vctrl, name)
    t = data["time"]
    ref = measure.edges(t, data["v(ref_clk)"], c.vdd / 2, "rise")
    fb = measure.edges(t, data["v(fb)"], c.vdd / 2, "rise")
    result = {"vctrl": vctrl,
              "latency": measure.wake_latency(ref[ref > wake + plan.REF_PERIOD / 2], fb[fb > wake], PROBE_SHIFT)}
    if clock:
        rises = measure.edges(t, data["v(clk_out)"], c.vdd / 2, "rise")
        rises = rises[rises > wake + PROBE_SKIP]
        if rises.size < 20:
            raise ngspice.SimulationError("%s: %d clk_out edges with the pump off" % (name, rises.size))
        result["freq"] = measure.frequency(rises)
    return result


def core_lock(c, includes, band, code, start, slope, workdir, runs=5, tolerance=2e-3, first=FIRST_STEP_SPAN):
    """Lock voltage of the whole core by Newton and secant steps, with the wake latency at it.

    The oscillator bench has its own bias generator, supply and loads, so its lock
    voltage can miss the core's by more than the 13 mV that settling allows.
    """
    points = []
    v = start
    for k in range(runs):
        result = probe(c, includes, band, code, v, workdir, "core%d" % k)
        v = result["vctrl"]
        points.append((v, result["freq"], result["latency"]))
        if len(points) > 1 and points[-1][1] != points[-2][1]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        step = (plan.TARGET - result["freq"]) / slope
        if abs(step) < (first if k == 0 else tolerance):
            vlock, freq, latency = v + step, result["freq"], result["latency"]
            return {"vlock": vlock, "v_probe": v, "f_probe": freq,
                    "latency": measure.latency_at(latency, freq, plan.TARGET, plan.RATIO)}
        v += step
    raise ngspice.SimulationError("core lock voltage of band %d not found in %d runs" % (band, runs))


def step_run(c, includes, band, vlock, code, step, workdir, name, tmax=TMAX, params=""):
    """100 cycles from the preset with every reference edge after the wake edge moved by step."""
    workdir = Path(workdir)
    wake = wake_time()
    shifts = [step] * CYCLES
    last = wake + CYCLES * plan.REF_PERIOD + step
    window = (wake + FINAL_WINDOW[0] * plan.REF_PERIOD + step, last)
    stop = last + SAMPLE_DELAY + 1e-9
    outputs = "meas tran supply_current avg i(vsup) from=%g to=%g\n" % window
    outputs += "wrdata %s_waves.txt v(ref_clk) v(fb) v(vctrl) v(sync_late) v(sync_up) v(sync_dn) v(xcore.mid)" % name

    def deck_at(v):
        deck = loop_deck(includes, c.vdd, band, v, code, shifts, stop, outputs, tmax=tmax, params=params)
        return deck.replace("\ntran ", "\nsave ref_clk fb vctrl sync_late sync_up sync_dn xcore.mid vsup#branch\ntran ", 1)

    before = cpu_seconds()
    text, vlock = run_from(deck_at, vlock, name, workdir)
    cpu = cpu_seconds() - before
    current = ngspice.measures(text, ["supply_current"])["supply_current"]

    data = ngspice.read_wrdata(workdir / ("%s_waves.txt" % name))
    check_preset(data, vlock, name)
    t = data["time"]
    ref = measure.edges(t, data["v(ref_clk)"], c.vdd / 2, "rise")
    fb = measure.edges(t, data["v(fb)"], c.vdd / 2, "rise")
    ref = ref[ref > wake + plan.REF_PERIOD / 2][:CYCLES]
    if ref.size != CYCLES:
        raise ngspice.SimulationError("%s: %d reference edges after the wake" % (name, ref.size))
    errors = measure.phase_errors(ref, fb, plan.REF_PERIOD)
    late = measure.late_samples(t, [data["v(sync_late)"], data["v(sync_up)"], data["v(sync_dn)"]],
                                ref, SAMPLE_DELAY, c.vdd)
    write_csv(workdir, name, ref, errors, late, t, data["v(vctrl)"])

    final = measure.window_mean(errors, *FINAL_WINDOW)
    return {
        "errors": errors,
        "lock_cycles": measure.lock_from_samples(late),
        "settle_cycles": measure.settle_cycles(errors, final, SETTLE_TOLERANCE),
        "static_error_ps": abs(final) * 1e12,
        "power_mw": -current * c.vdd * 1e3,
        "first_error_ps": errors[0] * 1e12,
        "cpu_s": cpu,
    }


def write_csv(workdir, name, ref, errors, late, t, vctrl):
    with open(workdir / ("%s_errors.csv" % name), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cycle", "ref_time_ns", "error_ps", "late"])
        for k, (r, e, s) in enumerate(zip(ref, errors, late), 1):
            out.writerow([k, "%.4f" % (r * 1e9), "" if not np.isfinite(e) else "%.2f" % (e * 1e12), s])
    grid = np.arange(0.0, t[-1], 1e-9)
    with open(workdir / ("%s_vctrl.csv" % name), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["time_ns", "vctrl_v"])
        for g, v in zip(grid, np.interp(grid, t, vctrl)):
            out.writerow(["%.1f" % (g * 1e9), "%.5f" % v])


def check_first(result, error):
    """The run must start from the phase error asked for."""
    first = result["first_error_ps"] * 1e-12
    if not np.isfinite(first) or abs(first - error) > STEP_TOLERANCE:
        raise ngspice.SimulationError("first phase error %.1f ps, not %.1f ps"
                                      % (result["first_error_ps"], error * 1e12))


def transistor_shifts(latency):
    """Aligned cycles, then fb leading, then fb lagging, each by the correction step."""
    shifts = []
    for k in range(1, TRANSISTOR_CYCLES + 1):
        offset = CORRECTION if LEAD_CYCLES[0] <= k <= LEAD_CYCLES[1] else 0.0
        offset = -CORRECTION if LAG_CYCLES[0] <= k <= LAG_CYCLES[1] else offset
        shifts.append(latency + offset)
    return shifts


def transistor_run(c, includes, band, vlock, code, latency, gain, workdir, name="transistor"):
    """Ten reference cycles of the whole transistor core, started in lock, then led and lagged."""
    workdir = Path(workdir)
    wake = wake_time()
    shifts = transistor_shifts(latency)
    last = wake + TRANSISTOR_CYCLES * plan.REF_PERIOD + shifts[-1]
    stop = last + SAMPLE_DELAY + 1e-9
    window = (wake + plan.REF_PERIOD + shifts[0], last)
    outputs = "meas tran supply_current avg i(vsup) from=%g to=%g\n" % window
    outputs += "wrdata %s_waves.txt v(ref_clk) v(fb) v(clk_out) v(vctrl)" % name

    def deck_at(v):
        deck = loop_deck(includes, c.vdd, band, v, code, shifts, stop, outputs)
        return deck.replace("\ntran ", "\nsave ref_clk fb clk_out vctrl vsup#branch\ntran ", 1)

    before = cpu_seconds()
    text, vlock = run_from(deck_at, vlock, name, workdir)
    cpu = cpu_seconds() - before
    current = ngspice.measures(text, ["supply_current"])["supply_current"]

    data = ngspice.read_wrdata(workdir / ("%s_waves.txt" % name))
    check_preset(data, vlock, name)
    t = data["time"]
    ref = measure.edges(t, data["v(ref_clk)"], c.vdd / 2, "rise")
    ref = ref[ref > wake + plan.REF_PERIOD / 2]
    fb = measure.edges(t, data["v(fb)"], c.vdd / 2, "rise")
    fb = fb[fb > wake]
    clk = measure.edges(t, data["v(clk_out)"], c.vdd / 2, "rise")
    if ref.size != TRANSISTOR_CYCLES or fb.size != TRANSISTOR_CYCLES:
        raise ngspice.SimulationError("%s: %d reference and %d fb edges after the wake, not %d"
                                      % (name, ref.size, fb.size, TRANSISTOR_CYCLES))
    errors = measure.phase_errors(ref, fb, plan.REF_PERIOD)
    counts = measure.counts_per_cycle(fb, clk)

    # vctrl before the first edge of each part and after the last pulse
    times = [ref[LEAD_CYCLES[0] - 1] - VCTRL_LEAD_TIME, ref[LAG_CYCLES[0] - 1] - VCTRL_LEAD_TIME,
             ref[-1] + SAMPLE_DELAY]
    if times[-1] > t[-1]:
        raise ngspice.SimulationError("%s: run ends before the last vctrl sample" % name)
    held, turned, end = np.interp(times, t, data["v(vctrl)"])
    lead_move, lag_move = turned - held, end - turned
    return {
        "errors": errors,
        "first_error_ps": errors[0] * 1e12,
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "correction_sign_ok": measure.correction_ok(lead_move, lag_move, gain),
        "vctrl_lead_mv": lead_move * 1e3,
        "vctrl_lag_mv": lag_move * 1e3,
        "vctrl_start_v": vlock,
        "power_mw": -current * c.vdd * 1e3,
        "cpu_s": cpu,
    }


def oscillator_fit(c, band, start):
    """Quadratic fit of the preset band around its lock voltage on the transistor oscillator bench."""
    voltages = [start - TUNE_SPAN, start, start + TUNE_SPAN]
    return measure.tuning_fit(voltages, vco.tune(c, band, voltages, name="loop_fit"))


def settling_includes(c):
    return ngspice.includes(c, analog=["pll_osc", "pll_core"], stand_ins=STAND_INS, stand_in_dir=STAND_IN_DIR)


def fit_stand_ins(c, band, code, fit, core, workdir):
    """Stand-in fit: the bench curve scaled to the core's frequency, the start phase to its latency."""
    v0, f0, k1, k2 = fit
    scale = core["f_probe"] / float(measure.tuning_frequency(fit, core["v_probe"]))
    scaled = (v0, f0 * scale, k1 * scale, k2 * scale)
    vlock = measure.tuning_voltage(scaled, plan.TARGET, 2 * TUNE_SPAN)
    if abs(vlock - core["vlock"]) > LOCK_SPAN:
        raise ngspice.SimulationError("stand-in lock voltage %.4f V misses the core's %.4f V"
                                      % (vlock, core["vlock"]))
    includes = settling_includes(c)
    rate = plan.TARGET / plan.RATIO
    guess = 1.0 - (plan.REF_PERIOD + core["latency"]) * rate
    result = probe(c, includes, band, code, core["vlock"], workdir, "stand_in_latency",
                   tmax=SETTLING_TMAX, params=stand_in_params(scaled, guess), clock=False)
    start = guess - (core["latency"] - result["latency"]) * rate
    return {"fit": scaled, "vlock": vlock, "start": start, "latency_guess": result["latency"]}


def settling_step(c, band, code, core, stand_in, error, work, name="loop"):
    """100 cycles on the fitted rate stand-ins from a first phase error of error (fb late is positive)."""
    result = step_run(c, settling_includes(c), band, core["vlock"], code, core["latency"] - error,
                      work / "settling", name, tmax=SETTLING_TMAX,
                      params=stand_in_params(stand_in["fit"], stand_in["start"]))
    check_first(result, error)
    return result


def settling_run(c, band, code, fit, core, work, error=-STEP_ERROR, name="loop"):
    """100 cycles on the rate stand-ins fitted at this corner, every other block on transistors."""
    stand_in = fit_stand_ins(c, band, code, fit, core, work / "settling")
    return settling_step(c, band, code, core, stand_in, error, work, name), stand_in


def worse(results, name, pick=max):
    """The worse of the two signs' figure, with the sign that gave it."""
    sign = pick(results, key=lambda k: results[k][name])
    return results[sign][name], sign


def relock_bench(workdir):
    """tb_relock with pll_ctrl's RTL around the model, compiled into workdir."""
    return run_model.compile_bench(RELOCK_BENCH, Path(workdir) / "tb_relock.vvp",
                                   extra=sorted(RTL.glob("pll_ctrl*.sv")), include=[RTL])


def logic_choice(fits_path, workdir):
    """Band and pump code that pll_ctrl's search settles on at N = 24, around the model on these fits."""
    binary = relock_bench(workdir)
    figures = run_model.run(binary, fits_path, ["+case=cold", "+ratio=2"])[0]
    for name in ("cold_lock_n%d" % plan.RATIO, "band_n%d" % plan.RATIO, "icp_code_n%d" % plan.RATIO):
        if name not in figures:
            raise ngspice.SimulationError("the logic's cold start printed no %s" % name)
    if figures["cold_lock_n%d" % plan.RATIO] != 1:
        raise ngspice.SimulationError("the logic did not lock at N = %d on a cold start" % plan.RATIO)
    return int(figures["band_n%d" % plan.RATIO]), int(figures["icp_code_n%d" % plan.RATIO])


def model_agreement(path, band, code, error, errors, workdir):
    """The model's step of the same sign on this corner's block fits against the settling run, in % of the step."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    result, model_errors = run_model.step_response(path, workdir, error_ns=-error * 1e9, band=band, code=code)
    transistor = [e * 1e12 for e in errors]
    run_model.write_errors(workdir / "model_errors.csv", model_errors)
    return run_model.agreement_pct(model_errors, transistor), result


def run():
    c = ngspice.corner()
    work = Path(c.workdir)
    cpu = {}

    # block fits and the logic's choice of band and code on them
    before = cpu_seconds()
    path, _, _, _, extra = fits.measure_fits(c, work / "model")
    band, code = logic_choice(path, work / "logic")
    cpu["model_fits"] = cpu_seconds() - before

    # transistor oscillator fit and core lock voltage
    before = cpu_seconds()
    start = vco.lock_voltage(c, band, plan.TARGET)
    fit = oscillator_fit(c, band, start)
    cpu["preset"] = cpu_seconds() - before

    before = cpu_seconds()
    includes = ngspice.includes(c, analog=["pll_osc", "pll_core"])
    core = core_lock(c, includes, band, code, start, fit[2], work / "core")
    cpu["core_lock"] = cpu_seconds() - before

    # 100 cycles from a 2 ns step of each sign on the rate stand-ins
    before = cpu_seconds()
    stand_in = fit_stand_ins(c, band, code, fit, core, work / "settling")
    settling = {sign: settling_step(c, band, code, core, stand_in, error, work, "loop_" + sign)
                for sign, error in SIGNS.items()}
    cpu["settling"] = cpu_seconds() - before

    # ten cycles in lock, then a lead and a lag
    before = cpu_seconds()
    transistor = transistor_run(c, includes, band, core["vlock"], code, core["latency"], fit[2],
                                work / "transistor")
    check_first(transistor, 0.0)
    cpu["transistor"] = cpu_seconds() - before

    # the model on this corner's fits, over the same steps
    before = cpu_seconds()
    for sign, error in SIGNS.items():
        try:
            agreement, model = model_agreement(path, band, code, error, settling[sign]["errors"],
                                               work / "model" / sign)
        except run_model.ModelError as error:
            raise ngspice.SimulationError("model run failed: %s" % error)
        settling[sign]["model_error_pct"] = agreement
        settling[sign]["model_settle_cycles"] = model["settle_cycles"]
        settling[sign]["model_static_error_ps"] = model["static_error_ps"]
    cpu["model"] = cpu_seconds() - before

    figures = {}
    for name, label in (("settle_cycles", "settle_sign"), ("static_error_ps", "static_error_sign"),
                        ("model_error_pct", "model_error_sign")):
        figures[name], sign = worse(settling, name)
        figures[label] = SIGN_CODES[sign]
    figures["lock_cycles"], _ = worse(settling, "lock_cycles", min)
    for sign in SIGNS:
        for name in ("settle_cycles", "static_error_ps", "lock_cycles", "model_error_pct", "first_error_ps",
                     "model_settle_cycles", "model_static_error_ps"):
            value = settling[sign][name]
            if math.isfinite(value):
                figures["%s_%s" % (sign, name)] = value
    figures.update({
        "power_mw": transistor["power_mw"],
        "count_min": transistor["count_min"],
        "count_max": transistor["count_max"],
        "correction_sign_ok": transistor["correction_sign_ok"],
        "vctrl_lead_mv": transistor["vctrl_lead_mv"],
        "vctrl_lag_mv": transistor["vctrl_lag_mv"],
        "band": band,
        "icp_code": code,
        "vlock_v": core["vlock"],
        "vlock_stand_in_v": stand_in["vlock"],
        "vlock_transistor_run_v": transistor["vctrl_start_v"],
        "vlock_oscillator_v": start,
        "wake_latency_ps": core["latency"] * 1e12,
        "transistor_first_error_ps": transistor["first_error_ps"],
        "cpu_model_fits_s": cpu["model_fits"],
        "cpu_model_oscillator_s": extra["cpu"]["oscillator"],
        "cpu_model_blocks_s": extra["cpu"]["blocks"],
        "cpu_preset_s": cpu["preset"],
        "cpu_core_lock_s": cpu["core_lock"],
        "cpu_settling_s": cpu["settling"],
        "cpu_transistor_s": cpu["transistor"],
        "cpu_model_s": cpu["model"],
    })
    return report(figures)


def report(figures):
    """Print the figures; a loop that never settled fails rather than print a guess."""
    settled = np.isfinite(figures["settle_cycles"])
    measure.report({k: v for k, v in figures.items() if k != "settle_cycles" or settled})
    if not settled:
        print("phase error did not settle within 100 ps in %d cycles" % CYCLES, file=sys.stderr)
        return 1
    return 0
