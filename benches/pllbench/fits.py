import dataclasses
import math
import resource
import sys
from pathlib import Path

import numpy as np

from pllbench import bias, lockwin, ngspice, plan, vco
from pllbench import measure as measures

# every pump code, off included
CODES = plan.CODES + 1

# bands swept over the whole grid; every other band takes its shape from its two neighbours here.
# Against a full sweep at tt, bands 0, 10, 20 and 31 gave gains up to 5 % low on the bands of N = 24,
# these six 2.5 %
SHAPE_BANDS = (0, 4, 8, 14, 20, 31)

# two runs of one band at vcal differ by up to 0.6 % with their time steps
SHAPE_TOLERANCE = 0.02

# closest a window grid point may come to vcal
GRID_CLEARANCE = 25e-3

# lock window: fixed offsets of each sign, then a short bisection
WINDOW_OFFSETS = (0.3e-9, -0.3e-9, 0.6e-9, -0.6e-9, 0.9e-9, -0.9e-9, 0.0)
WINDOW_STEPS = 2
# the lockwin bench's 5 ps step cost 15 s of CPU a reference period; at 50 ps the reset pulse
# came out 8 ps wider at tt
WINDOW_TMAX = 50e-12

# wake run
WAKE_EDGE = 2e-9
WAKE_SKIP_EDGES = 4
WAKE_TMAX = 10e-12

# preset slew: taps in turn, each held long enough for the move to finish
PRESET_HOLD = 400e-9
PRESET_FROM = 0.2
PRESET_TO = 0.8

# bias settling from a supply ramp
BIAS_RAMP = 100e-9
# the lvt threshold core settles with about 1.1 us at ss, 1.71 V and -40 C, still 0.4 % a us at 6 us
BIAS_START_STOP = 10e-6
BIAS_SLOW_STOP = 60e-6
BIAS_SAMPLES = (20e-6, 35e-6, 50e-6)
BIAS_TOLERANCE_PCT = 1.0
BIAS_FINAL_WINDOW = 1e-6
BIAS_FINAL_FLATNESS = 0.2

SCALARS = (
    "vdd_v", "window_low_v", "window_high_v", "pfd_reset_s", "lockwin_lead_s", "lockwin_lag_s",
    "lockwin_clear_s", "pump_leak_a", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "idle_c_f", "preset_current_a",
    "wake_latency_s", "bias_settle_us", "bias_start_settle_us",
)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def in_folder(c, name):
    work = Path(c.workdir) / name
    work.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(c, workdir=work)


# oscillator curves

def grid(c):
    """The control window's grid with vcal placed in order.

    A grid point a few mV from vcal is left out, because the short segment to vcal would turn
    the small errors of the built curves into a slope far off the band's gain.
    """
    cal = vco.vcal(c)
    window = np.round(np.linspace(plan.WINDOW[0], plan.WINDOW[1], vco.POINTS), 6)
    return [float(v) for v in sorted([v for v in window if abs(v - cal) >= GRID_CLEARANCE] + [cal])]


def band_curves(at_vcal, shapes, voltages, vcal):
    """Curves of every band: each band's frequency at vcal times the shape of its neighbours.

    at_vcal holds the frequency of every band at vcal. shapes maps a few bands to their
    frequencies over the voltages. A band between two of them takes f(v)/f(vcal) interpolated
    linearly in the band code between theirs.
    """
    voltages = np.asarray(voltages, dtype=float)
    at_vcal = np.asarray(at_vcal, dtype=float)
    if at_vcal.shape != (plan.BANDS,) or not np.all(np.isfinite(at_vcal)) or np.any(at_vcal <= 0):
        raise measures.MeasureError("need a positive frequency at vcal for each of %d bands" % plan.BANDS)
    if np.any(np.diff(voltages) <= 0):
        raise measures.MeasureError("grid voltages must rise")
    found = np.nonzero(np.isclose(voltages, vcal, rtol=0, atol=1e-9))[0]
    if found.size != 1:
        raise measures.MeasureError("vcal %.4f V is not on the grid" % vcal)
    cal = int(found[0])
    bands = sorted(shapes)
    if bands[0] != 0 or bands[-1] != plan.BANDS - 1:
        raise measures.MeasureError("the shape bands must include bands 0 and %d" % (plan.BANDS - 1))
    ratios = {}
    for band in bands:
        curve = np.asarray(shapes[band], dtype=float)
        if curve.shape != voltages.shape or not np.all(np.isfinite(curve)) or np.any(curve <= 0):
            raise measures.MeasureError("curve of band %d does not match the grid" % band)
        if abs(curve[cal] / at_vcal[band] - 1) > SHAPE_TOLERANCE:
            raise measures.MeasureError("band %d runs at %.4g Hz at vcal in its sweep and %.4g Hz alone"
                                       % (band, curve[cal], at_vcal[band]))
        ratios[band] = curve / curve[cal]
    curves = {}
    for band in range(plan.BANDS):
        upper = next(b for b in bands if b >= band)
        lower = max(b for b in bands if b <= band)
        weight = 0.0 if upper == lower else (band - lower) / (upper - lower)
        shape = (1 - weight) * ratios[lower] + weight * ratios[upper]
        curves[band] = at_vcal[band] * shape
    return curves


def curve_error_pct(built, full):
    """Largest difference of the built curves from a full sweep, in percent of the sweep."""
    if sorted(built) != sorted(full) or not built:
        raise measures.MeasureError("the two sets of curves hold different bands")
    worst = 0.0
    for band in full:
        a, b = np.asarray(built[band], dtype=float), np.asarray(full[band], dtype=float)
        if a.shape != b.shape or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))) or np.any(b <= 0):
            raise measures.MeasureError("curves of band %d do not match" % band)
        worst = max(worst, float(np.max(np.abs(a / b - 1))) * 100)
    return worst


def step_shape_bands(band):
    """The end bands and the shape bands that the curve of band is built from."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < plan.BANDS:
        raise measures.MeasureError("band %r outside 0 to %d" % (band, plan.BANDS - 1))
    lower = max(b for b in SHAPE_BANDS if b <= band)
    upper = min(b for b in SHAPE_BANDS if b >= band)
    return tuple(sorted({0, plan.BANDS - 1, lower, upper}))


def check_shape_bands(shape_bands):
    """Shape bands must rise, lie in the bank and include both end bands, so that no band is extrapolated."""
    bands = list(shape_bands)
    if not all(isinstance(b, (int, np.integer)) and not isinstance(b, bool) for b in bands):
        raise measures.MeasureError("shape bands must be band numbers")
    if not bands or bands[0] != 0 or bands[-1] != plan.BANDS - 1 or any(b >= a for a, b in zip(bands[1:], bands)):
        raise measures.MeasureError("shape bands %s must rise from 0 to %d" % (bands, plan.BANDS - 1))
    return tuple(int(b) for b in bands)


def oscillator_curves(c, shape_bands=SHAPE_BANDS):
    """Curves of every band, built from the frequencies at vcal and the shape bands swept over the grid."""
    shape_bands = check_shape_bands(shape_bands)
    voltages = grid(c)
    cal = vco.vcal(c)
    work = Path(c.workdir) / "oscillator"
    guesses = [1 / (1.8e9 - 1.4e9 * b / (plan.BANDS - 1)) for b in range(plan.BANDS)]
    at_vcal = vco.simulate(c, [(b, cal, guesses[b]) for b in range(plan.BANDS)], "vcal", work)
    # vcal again in the shape run, so that each shape is a ratio within one run
    points = [(b, v, 1 / at_vcal[b]) for b in shape_bands for v in voltages]
    swept = iter(vco.simulate(c, points, "shapes", work))
    shapes = {b: [next(swept) for v in voltages] for b in shape_bands}
    return voltages, band_curves(at_vcal, shapes, voltages, cal)


def lock_voltage(voltages, curve, target):
    """Control voltage at which a piecewise linear curve reaches target, as the model reads it."""
    v = np.asarray(voltages, dtype=float)
    f = np.asarray(curve, dtype=float)
    if v.shape != f.shape or v.size < 2 or np.any(np.diff(f) <= 0):
        raise measures.MeasureError("the curve must rise over the grid")
    if not f[0] <= target <= f[-1]:
        raise measures.MeasureError("the band does not reach %.4g Hz over the grid" % target)
    return float(np.interp(target, f, v))


def curve_gain(voltages, curve, v):
    """Slope of the piecewise linear curve at v, the segment's own, as the model takes it."""
    voltages = np.asarray(voltages, dtype=float)
    curve = np.asarray(curve, dtype=float)
    index = int(np.clip(np.searchsorted(voltages, v) - 1, 0, voltages.size - 2))
    return float((curve[index + 1] - curve[index]) / (voltages[index + 1] - voltages[index]))


def nearest_band(curves, vcal_index, target):
    """Band nearest target at vcal, on a logarithmic scale."""
    return min(curves, key=lambda b: abs(math.log(curves[b][vcal_index] / target)))


# pump

def pump_deck(c, vlock):
    circuit = """
* supplies
vbias vddbias 0 {vdd}
vcp vddcp 0 {vdd}
vamp vddamp 0 {vdd}

* static controls, every one altered in turn
ven en 0 {vdd}
vpreset preset 0 dc 0
vsel0 vsel0 0 dc 0
vsel1 vsel1 0 dc 0
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
%s

* pump group, out held at the lock voltage
xbias vddbias 0 vddbias nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias
xcp up upb dn dnb en icp0 icp1 icp2 icp3 nbias pbias idle out vddcp 0 pll_cp
xamp out vcal vedge_lo vedge_hi vsel0 vsel1 preset nbias idle out mid vddamp 0 pll_cp_amp
xfilter out mid idle 0 pll_filter
vhold out 0 dc %.6f
""" % ("\n".join("vicp%d icp%d 0 dc 0" % (k, k) for k in range(4)), vlock)
    high, low = "%g" % c.vdd, "0"
    lines = [ngspice.CONTROL_HEAD]
    for code in range(CODES):
        lines += ["alter vicp%d dc=%s" % (k, high if code >> k & 1 else low) for k in range(4)]
        lines += ["alter vup dc=%s" % high, "alter vupb dc=%s" % low, "op", "let up%d = i(vhold)" % code,
                  "print up%d" % code, "alter vup dc=%s" % low, "alter vupb dc=%s" % high,
                  "alter vdn dc=%s" % high, "alter vdnb dc=%s" % low, "op", "let down%d = i(vhold)" % code,
                  "print down%d" % code, "alter vdn dc=%s" % low, "alter vdnb dc=%s" % high]
    lines += ["alter ven dc=0", "op", "let leak = i(vhold)", "print leak", "quit", ".endc"]
    return "\n".join(["* pump currents with out held", ngspice.includes(c), circuit] + lines + [".end", ""])


def pump_currents(up, down, off):
    """Up and down current of each code and the leakage, from the current into the held source.

    A pump that sources current into out drives it into the holding source, which reads positive.
    The leakage is given positive out of vctrl, as the model takes it.
    """
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != (CODES,) or down.shape != (CODES,):
        raise measures.MeasureError("need %d up and %d down currents" % (CODES, CODES))
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down)) and math.isfinite(off)):
        raise measures.MeasureError("pump current missing")
    up_a, down_a = up, -down
    if np.any(up_a[1:] <= 0) or np.any(down_a[1:] <= 0):
        raise measures.MeasureError("a pump side drives the wrong way")
    if np.any(np.diff(up_a) <= 0) or np.any(np.diff(down_a) <= 0):
        raise measures.MeasureError("pump current does not rise with the code")
    return up_a, down_a, -float(off)


def pump(c, vlock):
    work = Path(c.workdir) / "pump"
    text = ngspice.run(pump_deck(c, vlock), "pump_dc", work)
    names = ["up%d" % k for k in range(CODES)] + ["down%d" % k for k in range(CODES)] + ["leak"]
    values = ngspice.measures(text, names)
    return pump_currents([values["up%d" % k] for k in range(CODES)],
                         [values["down%d" % k] for k in range(CODES)], values["leak"])


# filter

FILTER_FREQUENCIES = (1e3, 4e5, 1e9)
IDLE_FREQUENCY = 1e6


def filter_deck(c, vlock):
    lines = [ngspice.CONTROL_HEAD, "option sparse"]
    for k, f in enumerate(FILTER_FREQUENCIES + (IDLE_FREQUENCY,)):
        lines += ["ac lin 1 %g %g" % (f, f), "let yr%d = real(-i(vout%s))" % (k, "" if k < 3 else "_idle"),
                  "let yi%d = imag(-i(vout%s))" % (k, "" if k < 3 else "_idle"), "print yr%d yi%d" % (k, k)]
    lines += ["quit", ".endc"]
    circuit = """
* out driven, idle held
vout drive 0 dc %(v).6f ac 1
vheld held 0 dc %(v).6f
xfilter drive mid held 0 pll_filter

* idle driven on a second copy
vout_idle idle 0 dc %(v).6f ac 1
vdrive_idle other 0 dc %(v).6f
xfilter_idle other mid_idle idle 0 pll_filter
""" % dict(v=vlock)
    return "\n".join(["* filter admittance", ngspice.includes(c), circuit] + lines + [".end", ""])


def filter_values(c, vlock):
    work = Path(c.workdir) / "filter"
    text = ngspice.run(filter_deck(c, vlock), "filter_ac", work)
    count = len(FILTER_FREQUENCIES) + 1
    values = ngspice.measures(text, ["yr%d" % k for k in range(count)] + ["yi%d" % k for k in range(count)])
    admittances = [complex(values["yr%d" % k], values["yi%d" % k]) for k in range(count)]
    resistance, c1, c2 = measures.fit_filter(admittances[:3], FILTER_FREQUENCIES)
    return resistance, c1, c2, capacitance(admittances[3], IDLE_FREQUENCY)


def capacitance(admittance, frequency):
    """Capacitance of a node from its admittance at one frequency."""
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)) or frequency <= 0:
        raise measures.MeasureError("admittance or frequency missing")
    value = admittance.imag / (2 * math.pi * frequency)
    if value <= 0:
        raise measures.MeasureError("node admittance is not capacitive")
    return value


# detector reset and lock window

def window_deck(c, offsets, name):
    """The lockwin bench's deck with a longer largest step, which the pulse edges still break up."""
    return lockwin.deck(c, offsets, name, tmax=WINDOW_TMAX)


def comparisons(c, offsets, name):
    ngspice.run(window_deck(c, offsets, name), name, c.workdir)
    wave = ngspice.read_wrdata(Path(c.workdir) / (name + ".dat"))
    errors, late = lockwin.comparisons(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(late)"],
                                       c.vdd / 2, len(offsets))
    return errors, late, wave


def lock_window(c):
    """Reset pulse, clear delay of late and the lock window of each sign.

    The fixed offsets give the reset pulse and the clear delay, and a short bisection follows.
    """
    work = in_folder(c, "lockwin")
    errors, late, wave = comparisons(work, WINDOW_OFFSETS, "fixed")
    narrower, _, _ = lockwin.reset_pulses(wave["time"], wave["v(ref)"], wave["v(fb)"],
                                           wave["v(up)"], wave["v(dn)"], c.vdd / 2)
    clear = lockwin.clear_delay(wave["time"], wave["v(ref)"], wave["v(late)"], c.vdd / 2)
    cases, fixed = {1: [], -1: []}, {1: [], -1: []}
    for offset, error, verdict in zip(WINDOW_OFFSETS[:-1], errors[:-1], late[:-1]):
        sign = 1 if offset > 0 else -1
        cases[sign].append((error, verdict))
        fixed[sign].append((offset, verdict))
    bounds = {s: lockwin.start_bounds(*zip(*fixed[s])) for s in (1, -1)}
    for step in range(WINDOW_STEPS):
        middle = {s: 0.5 * sum(bounds[s]) for s in (1, -1)}
        errors, late, _ = comparisons(work, [middle[1], -middle[-1]], "step%d" % step)
        for index, sign in enumerate((1, -1)):
            cases[sign].append((errors[index], late[index]))
            bounds[sign] = lockwin.narrow(bounds[sign], middle[sign], late[index])
    return narrower, clear, window_sides(cases)


def window_sides(cases):
    """Lock window with fb leading (negative errors) and lagging (positive), from judged comparisons."""
    lead, lag = lockwin.window_of(cases[-1]), lockwin.window_of(cases[1])
    if lead is None or lag is None:
        raise measures.MeasureError("the comparisons do not bracket the lock window of both signs")
    if any(e > 0 for e, _ in cases[-1]) or any(e < 0 for e, _ in cases[1]):
        raise measures.MeasureError("a comparison is filed under the wrong sign")
    return lead, lag


# divider wake latency

def wake_deck(c, band, vctrl, stop):
    bits = "\n".join("vband%d band%d 0 dc %g" % (k, k, c.vdd if band >> k & 1 else 0.0) for k in range(5))
    circuit = """
* supplies and static controls, N = 24
vsup vdd 0 {vdd}
vlog logic 0 {vdd}
vctrl vctrl 0 dc %(vctrl).6f
vstart bias_start 0 dc 0
vsel0 sel0 0 dc 0
vsel1 sel1 0 dc {vdd}
%(bits)s

* reference and run request through kit cells, the wake flop as in pll_core
vref ref_src 0 pulse(0 {vdd} %(edge)g 100p 100p %(high)g %(period)g)
xrefbuf ref_src 0 0 logic logic ref_clk sky130_fd_sc_hd__clkbuf_4
vreq req_src 0 pwl(0 0 0.5n 0 0.7n {vdd})
xreqbuf req_src 0 0 logic logic run_req sky130_fd_sc_hd__buf_2
vpor por 0 pwl(0 0 1n 0 1.1n {vdd})
xwake ref_clk run_req por 0 0 vdd vdd run sky130_fd_sc_hd__dfrtp_1

* oscillator group and dividers with the wire loads of pll_core
xbias vdd 0 vdd nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias
xosc vctrl nbias bias_start run band0 band1 band2 band3 band4 clk_out vdd 0 pll_osc
cload clk_out 0 200f
xdiv2 clk_out run div_q div_qb vdd 0 pll_div2
xcounter div_q run sel0 sel1 fb vdd 0 pll_counter
cwire_clk_out clk_out 0 12f $ 60 um from the buffer to the divider input
cwire_div_q div_q 0 8f $ 40 um from the divider to the counter
cwire_run run 0 20f $ the wire load that pll_core gives run until drawn
cwire_fb fb 0 10f $ the wire load that pll_core gives fb until drawn
cwire_nbias nbias 0 20f $ the wire load that pll_core gives nbias until drawn
""" % dict(vctrl=vctrl, bits=bits, edge=WAKE_EDGE, high=plan.REF_PERIOD / 2 - 100e-12, period=plan.REF_PERIOD)
    control = [ngspice.CONTROL_HEAD, "option method=trap",
               "tran %g %g 0 %g" % (WAKE_TMAX, stop, WAKE_TMAX), "wrdata wake.txt v(ref_clk) v(fb) v(clk_out)",
               "quit", ".endc"]
    return "\n".join(["* divider wake latency", ngspice.includes(c, analog=["pll_osc"]), circuit]
                     + control + [".end", ""])


def wake_figure(t, ref, fb, clk, vdd, ratio):
    """First fb edge after the wake edge, less ratio periods of clk_out measured in the same run."""
    level = vdd / 2
    ref_edges = measures.edges(t, ref, level, "rise")
    fb_edges = measures.edges(t, fb, level, "rise")
    clk_edges = measures.edges(t, clk, level, "rise")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise measures.MeasureError("no wake edge or no fb edge")
    wake = ref_edges[0]
    fb_edges = fb_edges[fb_edges > wake]
    if fb_edges.size == 0:
        raise measures.MeasureError("no fb edge after the wake edge")
    steady = clk_edges[(clk_edges > wake)][WAKE_SKIP_EDGES:]
    if steady.size < ratio // 2:
        raise measures.MeasureError("too few clk_out edges after the wake edge")
    latency = fb_edges[0] - wake - ratio / measures.frequency(steady)
    if latency <= 0:
        raise measures.MeasureError("fb rises %.0f ps ahead of %d periods" % (-latency * 1e12, ratio))
    return float(latency)


def wake_latency(c, band, vctrl, freq):
    work = Path(c.workdir) / "wake"
    stop = WAKE_EDGE + plan.RATIO / freq + 3e-9
    ngspice.run(wake_deck(c, band, vctrl, stop), "wake", work)
    data = ngspice.read_wrdata(work / "wake.txt")
    return wake_figure(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(clk_out)"], c.vdd, plan.RATIO)


# amplifier preset slew

def preset_deck(c, stop):
    lo, hi = "0", "%g" % c.vdd
    circuit = """
* supplies; out starts at vcal, moves to vedge_hi, then to vedge_lo
vsup vdd 0 {vdd}
ven en 0 dc 0
vpreset preset 0 dc {vdd}
vsel1 vsel1 0 pwl(0 %(hi)s %(t1)g %(hi)s %(t2)g %(lo)s)
vsel0 vsel0 0 pwl(0 %(lo)s %(t1)g %(lo)s %(t2)g %(hi)s)
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
%(code)s

xbias vdd 0 vdd nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias
xcp up upb dn dnb en icp0 icp1 icp2 icp3 nbias pbias idle out vdd 0 pll_cp
xamp out vcal vedge_lo vedge_hi vsel0 vsel1 preset nbias idle out mid vdd 0 pll_cp_amp
xfilter out mid idle 0 pll_filter
.ic v(out)=%(vcal)g v(mid)=%(vcal)g v(idle)=%(vcal)g
""" % dict(lo=lo, hi=hi, t1=PRESET_HOLD, t2=PRESET_HOLD + 100e-12, vcal=vco.vcal(c),
           code="\n".join("vicp%d icp%d 0 dc 0" % (k, k) for k in range(4)))
    control = [ngspice.CONTROL_HEAD, "option method=gear", "tran 1n %g 0 1n" % stop,
               "wrdata preset.txt v(out) v(mid) v(vedge_lo) v(vedge_hi)", "quit", ".endc"]
    return "\n".join(["* amplifier preset slew", ngspice.includes(c), circuit] + control + [".end", ""])


def slew_rate(t, v, start, stop, low=PRESET_FROM, high=PRESET_TO):
    """Mean slope of a move from v(start) toward the level at stop, between two fractions of it."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise measures.MeasureError("no samples between %.3g and %.3g s" % (start, stop))
    t, v = t[inside], v[inside]
    first, last = v[0], v[-1]
    step = last - first
    if abs(step) < 1e-3:
        raise measures.MeasureError("no move between %.3g and %.3g s" % (start, stop))
    direction = "rise" if step > 0 else "fall"
    begin = measures.edges(t, v, first + low * step, direction)
    end = measures.edges(t, v, first + high * step, direction)
    if begin.size == 0 or end.size == 0 or end[0] <= begin[0]:
        raise measures.MeasureError("the move does not pass %g and %g of its step" % (low, high))
    return float((high - low) * step / (end[0] - begin[0]))


def preset_current(c, load):
    """The slower of the two preset moves of C1's node, as a current into the filter's capacitance."""
    work = Path(c.workdir) / "preset"
    stop = 2 * PRESET_HOLD
    ngspice.run(preset_deck(c, stop), "preset", work)
    data = ngspice.read_wrdata(work / "preset.txt")
    rates = slew_currents(data["time"], data["v(mid)"], stop, load)
    return min(rates)


def slew_currents(t, v, stop, load):
    up = slew_rate(t, v, 0.0, PRESET_HOLD)
    down = slew_rate(t, v, PRESET_HOLD, stop)
    if up <= 0 or down >= 0:
        raise measures.MeasureError("the preset moves the wrong way")
    return abs(up) * load, abs(down) * load


# bias settling

def bias_deck(c, start_high, stop, name):
    ramp = "pwl(0 0 %g {vdd})" % BIAS_RAMP
    start = ramp if start_high else "pwl(0 0 1 0)"
    circuit = bias.bench_circuit(dict(supply=ramp, start=start))
    step = min(stop / 2000, 50e-9)
    control = [ngspice.CONTROL_HEAD, "option method=gear", "save i(vcore)",
               "tran %g %g 0 %g" % (step, stop, step), "wrdata %s.txt i(vcore)" % name, "quit", ".endc"]
    return "\n".join(["* bias settling from a supply ramp", ngspice.includes(c, analog=["pll_osc"]), circuit]
                     + control + [".end", ""])


def start_time_constant(t, tail, ramp, tolerance_pct=BIAS_TOLERANCE_PCT):
    """Time constant of a first-order start that settles within tolerance_pct at the measured time."""
    final = measures.final_value(t, tail, BIAS_FINAL_WINDOW, BIAS_FINAL_FLATNESS)
    settle = measures.settle_time(t, tail, final, tolerance_pct, ramp)
    if settle <= 0:
        raise measures.MeasureError("the tail current settles before the ramp ends")
    return settle / math.log(100.0 / tolerance_pct)


def three_point_time_constant(t, y, times):
    """Time constant of y = F - A exp(-t/tau) from three equally spaced samples."""
    times = np.asarray(times, dtype=float)
    if times.size != 3 or not np.isclose(times[1] - times[0], times[2] - times[1]) or times[1] <= times[0]:
        raise measures.MeasureError("need three rising, equally spaced sample times")
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise measures.MeasureError("sample times lie outside the waveform")
    y1, y2, y3 = np.interp(times, t, y)
    first, second = y2 - y1, y3 - y2
    if first == 0 or second / first <= 0 or second / first >= 1:
        raise measures.MeasureError("samples do not follow a settling exponential")
    return float((times[1] - times[0]) / math.log(first / second))


def bias_settling(c):
    work = Path(c.workdir) / "bias"
    ngspice.run(bias_deck(c, True, BIAS_START_STOP, "bias_start"), "bias_start", work)
    data = ngspice.read_wrdata(work / "bias_start.txt")
    fast = start_time_constant(data["time"], -bias.column(data, "i(vcore)"), BIAS_RAMP)
    ngspice.run(bias_deck(c, False, BIAS_SLOW_STOP, "bias_slow"), "bias_slow", work)
    data = ngspice.read_wrdata(work / "bias_slow.txt")
    slow = three_point_time_constant(data["time"], -bias.column(data, "i(vcore)"), BIAS_SAMPLES)
    return slow, fast


# fits file

def fits_text(values, voltages, curves, source):
    """The model's fits file: one name a line, lists separated by spaces."""
    missing = [name for name in SCALARS + ("icp_up_a", "icp_down_a") if name not in values]
    if missing:
        raise measures.MeasureError("fits lack " + ", ".join(missing))
    if sorted(curves) != list(range(plan.BANDS)):
        raise measures.MeasureError("fits lack a band's curve")
    lines = ["# generated by benches/pllbench/fits.py from " + source, ""]
    for name in SCALARS:
        value = float(values[name])
        if not math.isfinite(value):
            raise measures.MeasureError("%s is not finite" % name)
        lines.append("%s = %.6g" % (name, value))
    for name in ("icp_up_a", "icp_down_a"):
        items = [float(x) for x in values[name]]
        if len(items) != CODES or not all(math.isfinite(x) for x in items):
            raise measures.MeasureError("%s needs %d finite values" % (name, CODES))
        lines.append("%s = %s" % (name, " ".join("%.6g" % x for x in items)))
    lines.append("osc_grid_v = %s" % " ".join("%.6g" % v for v in voltages))
    for band in range(plan.BANDS):
        items = [float(x) for x in curves[band]]
        if len(items) != len(voltages) or not all(math.isfinite(x) and x > 0 for x in items):
            raise measures.MeasureError("curve of band %d is not positive over the grid" % band)
        lines.append("osc_band_%d_hz = %s" % (band, " ".join("%.6g" % x for x in items)))
    return "\n".join(lines) + "\n"


def measure_blocks(c, shape_bands=SHAPE_BANDS):
    """Every fitted value of the model at this corner, with the figures the model bench prints.

    The block fits are made at the lock voltage of the band nearest 1.2 GHz, so that band
    must be built from swept shape bands alone.
    """
    cpu = {}
    before = cpu_seconds()
    voltages, curves = oscillator_curves(c, shape_bands)
    cal = voltages.index(vco.vcal(c))
    band = nearest_band(curves, cal, plan.TARGET)
    if not set(step_shape_bands(band)) <= set(shape_bands):
        raise measures.MeasureError("band %d is built from shape bands that were not swept" % band)
    vlock = lock_voltage(voltages, curves[band], plan.TARGET)
    cpu["oscillator"] = cpu_seconds() - before

    before = cpu_seconds()
    up, down, leak = pump(c, vlock)
    resistance, c1, c2, idle = filter_values(c, vlock)
    reset, clear, (lead, lag) = lock_window(c)
    latency = wake_latency(c, band, vlock, float(np.interp(vlock, voltages, curves[band])))
    preset = preset_current(c, c1 + c2 + idle)
    settle, start_settle = bias_settling(c)
    cpu["blocks"] = cpu_seconds() - before

    values = {
        "vdd_v": c.vdd, "window_low_v": plan.WINDOW[0], "window_high_v": plan.WINDOW[1],
        "pfd_reset_s": reset, "lockwin_lead_s": lead, "lockwin_lag_s": lag, "lockwin_clear_s": clear,
        "pump_leak_a": leak, "filter_r_ohm": resistance, "filter_c1_f": c1, "filter_c2_f": c2,
        "idle_c_f": idle, "preset_current_a": preset, "wake_latency_s": latency,
        "bias_settle_us": settle * 1e6, "bias_start_settle_us": start_settle * 1e6,
        "icp_up_a": list(up), "icp_down_a": list(down),
    }
    return values, voltages, curves, {"band_1200": band, "vlock_1200_v": vlock, "cpu": cpu}


def measure_fits(c, workdir=None, shape_bands=SHAPE_BANDS):
    """Measure the blocks at corner c and write the model's fits file; returns its path and the values.

    A file built from other shape bands than SHAPE_BANDS names them in its first line.
    """
    if workdir is not None:
        c = dataclasses.replace(c, workdir=Path(workdir))
    c = in_folder(c, "fits")
    values, voltages, curves, extra = measure_blocks(c, shape_bands)
    source = "block simulations at corner %s" % c.name
    if tuple(shape_bands) != SHAPE_BANDS:
        source += ", shape bands %s only" % " ".join("%d" % b for b in shape_bands)
    path = Path(c.workdir) / ("fits_%s.txt" % c.name)
    path.write_text(fits_text(values, voltages, curves, source))
    return path, values, voltages, curves, extra


def measure(c, workdir=None):
    """Path of this corner's fits file, measured in this run."""
    return measure_fits(c, workdir)[0]


if __name__ == "__main__":
    path = measure(ngspice.corner())
    print(path, file=sys.stderr)
