import csv
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from pllbench import calibration, measure, ngspice, plan

POINTS = 9
LOAD = "200f"
RUN_EDGE = 0.2e-9
SKIP_EDGES = 3
COUNT_EDGES = 12
STEPS_PER_CYCLE = 50
LOCK_TOLERANCE = 13e-3
LOCK_RUNS = 8
GAIN_STEP = 25e-3

# whole grid on the end bands, which give the others their period guesses, and on 8, 16 and 24,
# so that a bend inside the window is looked for at every state of the bank's two top bits
GRID_BANDS = (0, 8, 16, 24, 31)

# the bands are nearly flat from 0.45 to 0.55 V, where the time step alone moves a frequency by
# about 0.15 % (0.13 % for a 0.6 % change of band 0's step at fast), so a fall of up to twice that
# between two points is taken as flat
RISE_SLACK = 3e-3


def vcal(c):
    return plan.VCAL * c.vdd


def bench_circuit(c, control=None):
    """Oscillator group biased by pll_bias, started through a kit buffer, loaded by the divider.

    control holds the lines that drive vctrl, by default an ideal source at vcal.
    """
    bits = "\n".join("vband%d band%d 0 dc 0" % (k, k) for k in range(plan.BAND_BITS))
    return """
* supplies, the core's own for its power
vcore vddcore 0 {vdd}
vlogic vddlogic 0 {vdd}
vbias vddbias 0 {vdd}
vdivider vdddiv 0 {vdd}
%(control)s
%(bits)s

* bias
xbias vddbias 0 vddbias nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias

* run through a kit buffer
vrunsrc runsrc 0 pulse(0 {vdd} %(edge)g 50p 50p 1 2)
xrunbuf runsrc 0 0 vddlogic vddlogic run sky130_fd_sc_hd__buf_2

* oscillator group
vstart bias_start 0 dc 0
xosc vctrl nbias bias_start run band0 band1 band2 band3 band4 out vddcore 0 pll_osc

* clock load and the divider
cload out 0 %(load)s
xdivider out run div_q div_qb vdddiv 0 pll_div2
""" % dict(control=control or "vctrl vctrl 0 dc %g" % vcal(c), bits=bits, edge=RUN_EDGE, load=LOAD)


def _band_lines(band, vdd):
    if not 0 <= band < plan.BANDS:
        raise ValueError("band %r outside 0 to %d" % (band, plan.BANDS - 1))
    return ["alter vband%d dc=%g" % (k, vdd if band >> k & 1 else 0.0) for k in range(plan.BAND_BITS)]


def _stop_time(period):
    return RUN_EDGE + 1e-9 + (SKIP_EDGES + COUNT_EDGES + 2) * period


def _deck(c, points, name):
    lines = [ngspice.CONTROL_HEAD, "option method=trap"]
    for index, (band, vctrl, period) in enumerate(points):
        step = period / STEPS_PER_CYCLE
        lines += _band_lines(band, c.vdd)
        lines.append("alter vctrl dc=%g" % vctrl)
        lines.append("tran %g %g 0 %g" % (step, _stop_time(period), step))
        lines.append("wrdata %s_%d.txt v(out) v(run) i(vcore)" % (name, index))
        lines.append("destroy all")
    lines += ["quit", ".endc"]
    return "\n".join(["* oscillator group tuning", ngspice.includes(c, analog=["pll_osc"]), bench_circuit(c)]
                     + lines + [".end", ""])


def _measure(c, path):
    data = ngspice.read_wrdata(path)
    t, v = data["time"], data["v(out)"]
    rises = measure.edges(t, v, 0.5 * c.vdd, "rise")
    if rises.size < SKIP_EDGES + COUNT_EDGES // 2:
        return None
    start = measure.edges(t, data["v(run)"], 0.5 * c.vdd, "rise")
    first = measure.edges(t, v, 0.5 * c.vdd, "fall")
    if start.size != 1 or first.size == 0:
        raise measure.MeasureError("%s: no run edge or no clk_out edge after it" % path)
    counted = rises[SKIP_EDGES:]
    inside = (t >= counted[0]) & (t <= counted[-1])
    charge = -np.trapezoid(data["i(vcore)"][inside], t[inside])
    late = t >= counted[0]
    return {
        "freq": measure.frequency(counted),
        "power": charge / (counted[-1] - counted[0]) * c.vdd,
        "latency": first[0] - start[0],
        "rise": float(measure.transition_times(t[late], v[late], 0.1 * c.vdd, 0.9 * c.vdd, "rise").max()),
        "fall": float(measure.transition_times(t[late], v[late], 0.1 * c.vdd, 0.9 * c.vdd, "fall").max()),
    }


def simulate(c, points, name, workdir, power=False, details=False):
    """Frequency at clk_out for each (band, vctrl, period guess) point.

    The ring starts from run at every point, so each result is also a start-up.
    A point whose guess was too short for the edge count is run again, longer.
    Returns frequencies in Hz, with the core supply power in W when asked, or
    every figure of each point as a dictionary when details is set.
    """
    workdir = Path(workdir)
    results = [None] * len(points)
    todo = list(range(len(points)))
    guesses = [p[2] for p in points]
    for attempt in range(3):
        if not todo:
            break
        label = "%s_%d" % (name, attempt)
        ngspice.run(_deck(c, [(points[i][0], points[i][1], guesses[i]) for i in todo], label),
                    label, workdir)
        missed = []
        for index, i in enumerate(todo):
            results[i] = _measure(c, workdir / ("%s_%d.txt" % (label, index)))
            if results[i] is None:
                guesses[i] *= 3
                missed.append(i)
        todo = missed
    if todo:
        raise ngspice.SimulationError("%s: too few clk_out edges at band %d, %.3f V; the ring did not run"
                                      % (name, points[todo[0]][0], points[todo[0]][1]))
    if details:
        return results
    freqs = [r["freq"] for r in results]
    return (freqs, [r["power"] for r in results]) if power else freqs


def _subdir(c, part):
    return Path(c.workdir) / "vco" / part


def tune(c, band, voltages, name="tune"):
    """Frequencies in Hz of one band at the given control voltages."""
    guess = 1.0e-9
    points = [(band, float(v), guess) for v in voltages]
    return simulate(c, points, name, _subdir(c, name))


def preset_band(c, f_target):
    """Band nearest f_target at vcal, by a binary search over the code and one neighbour check."""
    work = _subdir(c, "preset")
    cache = {}

    def at(band):
        if band not in cache:
            cache[band] = simulate(c, [(band, vcal(c), 1.0 / f_target)], "band%d" % band, work)[0]
        return cache[band]

    low, high = 0, plan.BANDS - 1
    while low < high:
        middle = (low + high) // 2
        # higher codes are slower
        if at(middle) > f_target:
            low = middle + 1
        else:
            high = middle
    candidates = [b for b in (low - 1, low) if 0 <= b < plan.BANDS]
    return min(candidates, key=lambda b: abs(at(b) / f_target - 1.0))


# pll_ctrl's search and gain calibration on this ring

Choice = namedtuple("Choice", "band code slips fail")
BAND_KEY = re.compile(r"osc_band_(\d+)_hz")


class RacedCurves(dict):
    """The fits that calibration reads, with each band simulated at vcal when the search first races it.

    A raced band's curve is flat at its vcal frequency, which is all that the race reads.
    """

    def __init__(self, c, target, workdir):
        super().__init__(vdd_v=[c.vdd], osc_grid_v=[plan.VEDGE_LO * c.vdd, vcal(c), plan.VEDGE_HI * c.vdd],
                         wake_latency_s=[calibration.WAKE_LATENCY_PS * 1e-12],
                         pfd_reset_s=[calibration.RESET_PULSE_PS * 1e-12])
        self.corner, self.target, self.workdir = c, target, workdir

    def __missing__(self, key):
        match = BAND_KEY.fullmatch(key)
        if not match:
            raise KeyError(key)
        band = int(match.group(1))
        point = (band, vcal(self.corner), 1.0 / self.target)
        f = simulate(self.corner, [point], "band%d" % band, self.workdir)[0]
        self[key] = [f, f, f]
        return self[key]


def logic_choice(c, ratio=plan.RATIO):
    """Band that pll_ctrl's search picks for ratio, and the pump code that its gain calibration sets there.

    The search's bands run at vcal, and the chosen one at vedge_lo and vedge_hi as well, in one more
    run. The race and the slip counts take the wake latency and reset pulse that pll_ctrl_search
    assumes. On the fits of each corner in tests/cases, band and code of every ratio stay the same
    from 1.0 to 2.2 ns and from 150 to 300 ps.
    """
    target = plan.TARGETS[ratio]
    curves = RacedCurves(c, target, _subdir(c, "search"))
    band = calibration.searched_band(curves, ratio)
    key = "osc_band_%d_hz" % band
    low, high = simulate(c, [(band, v, 1.0 / target) for v in curves["osc_grid_v"][::2]], "edges",
                         _subdir(c, "search"))
    curves[key] = [low, curves[key][1], high]
    found = calibration.expected(curves, band, ratio)
    return Choice(band, found["code"], found["slips"], found["fail"])


def lock_voltage(c, band, f_target):
    """Control voltage at which band runs at f_target, to within 13 mV."""
    work = _subdir(c, "lock")
    runs = [0]

    def at(v):
        runs[0] += 1
        return simulate(c, [(band, v, 1.0 / f_target)], "lock%d" % runs[0], work)[0] - f_target

    low, high = plan.WINDOW
    f_low, f_high = at(low), at(high)
    if f_low > 0 or f_high < 0:
        raise ngspice.SimulationError("band %d does not reach %.4g Hz over %.2f to %.2f V"
                                      % (band, f_target, low, high))
    # regula falsi with the Illinois step, bounded by run count
    side = 0
    while runs[0] < LOCK_RUNS + 2:
        v = high - f_high * (high - low) / (f_high - f_low)
        error = at(v)
        slope = (f_high - f_low) / (high - low)
        if abs(error / slope) < 0.25 * LOCK_TOLERANCE:
            return v
        if error < 0:
            low, f_low = v, error
            if side == -1:
                f_high *= 0.5
            side = -1
        else:
            high, f_high = v, error
            if side == 1:
                f_low *= 0.5
            side = 1
        if high - low < 0.5 * LOCK_TOLERANCE:
            return 0.5 * (low + high)
    raise ngspice.SimulationError("band %d: lock voltage not found in %d runs" % (band, runs[0]))


def gain(c, band, vctrl, details=False):
    """Oscillator gain in Hz/V at vctrl, from a central difference."""
    points = [(band, vctrl + d, 1.0e-9) for d in (-GAIN_STEP, GAIN_STEP)]
    result = simulate(c, points, "gain", _subdir(c, "gain"), details=True)
    k = (result[1]["freq"] - result[0]["freq"]) / (2 * GAIN_STEP)
    return (k, result) if details else k


def sweep_points(band, full=False):
    """Indices into the window grid plus vcal at which the sweep simulates band."""
    if not 0 <= band < plan.BANDS:
        raise ValueError("band %r outside 0 to %d" % (band, plan.BANDS - 1))
    if full or band in GRID_BANDS:
        return list(range(POINTS + 1))
    return [0, POINTS - 1, POINTS]


def sweep(c, full=False):
    """Tuning curves of every band on the window grid plus vcal.

    Unless full is set, a band outside GRID_BANDS runs only at the window ends and
    vcal, and its curve holds None at the grid points left out.
    """
    voltages = list(np.linspace(plan.WINDOW[0], plan.WINDOW[1], POINTS)) + [vcal(c)]
    work = _subdir(c, "sweep")

    # end bands first, then period guesses for the rest
    ends = [(b, v, 1.0e-9) for b in (0, plan.BANDS - 1) for v in voltages]
    f_ends = simulate(c, ends, "ends", work)
    n = len(voltages)
    fastest, slowest = f_ends[:n], f_ends[n:]
    points, slots = [], []
    for band in range(1, plan.BANDS - 1):
        for k in sweep_points(band, full):
            period = 1 / fastest[k] + (1 / slowest[k] - 1 / fastest[k]) * band / (plan.BANDS - 1)
            points.append((band, voltages[k], period))
            slots.append((band, k))
    half = len(points) // 2
    f_mid = simulate(c, points[:half], "mid_a", work) + simulate(c, points[half:], "mid_b", work)

    curves = {0: fastest, plan.BANDS - 1: slowest}
    curves.update({band: [None] * n for band in range(1, plan.BANDS - 1)})
    for (band, k), f in zip(slots, f_mid):
        curves[band][k] = f
    return voltages, curves


def write_curves(path, voltages, curves):
    whole = [b for b in sorted(curves) if all(f is not None for f in curves[b])]
    if len(whole) == len(curves):
        scope = "every band at every grid point and vcal"
    else:
        scope = "bands %s at every grid point and vcal, the others at the window ends and vcal only" % (
            ", ".join(str(b) for b in whole))
    with open(path, "w", newline="") as handle:
        handle.write("# generated by benches/pllbench/vco.py, %s\n" % scope)
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_hz"])
        for band in sorted(curves):
            for v, f in zip(voltages, curves[band]):
                if f is not None:
                    writer.writerow([band, "%.4f" % v, "%.6e" % f])


def check_rise(band, voltages, curve):
    """Fail unless band rises from the low window end through vcal to the high end.

    No simulated point may lie more than RISE_SLACK below one at a lower control voltage
    either. The band figures take a band's lowest and highest frequency over the window from the
    points simulated, which are its window ends when its curve rises.
    """
    cal = len(voltages) - 1
    for k in (0, POINTS - 1, cal):
        if curve[k] is None:
            raise measure.MeasureError("band %d has no point at %.3f V" % (band, voltages[k]))
    points = []
    for v, f in zip(voltages, curve):
        if f is None:
            continue
        try:
            f = float(f)
        except (TypeError, ValueError):
            raise measure.MeasureError("band %d: %r at %.3f V is not a frequency" % (band, f, v))
        if not math.isfinite(f) or f <= 0:
            raise measure.MeasureError("band %d: %r at %.3f V is not a frequency" % (band, f, v))
        points.append((float(v), f))
    low, high, at_cal = (float(curve[k]) for k in (0, POINTS - 1, cal))
    if not low < at_cal < high:
        raise measure.MeasureError("band %d does not rise over %.3f, %.3f (vcal) and %.3f V: %.4g, %.4g and %.4g Hz"
                                   % (band, voltages[0], voltages[cal], voltages[POINTS - 1], low, at_cal, high))
    for v_low, f_low in points:
        for v_high, f_high in points:
            if v_high - v_low > 1e-9 and not f_high > f_low * (1 - RISE_SLACK):
                raise measure.MeasureError("band %d falls from %.3f V (%.4g Hz) to %.3f V (%.4g Hz)"
                                           % (band, v_low, f_low, v_high, f_high))


def figures_of(c, voltages, curves):
    if sorted(curves) != list(range(plan.BANDS)):
        raise measure.MeasureError("tuning curves of bands %s are missing"
                                   % sorted(set(range(plan.BANDS)) - set(curves)))
    if any(len(curves[b]) != len(voltages) for b in curves):
        raise measure.MeasureError("a tuning curve does not match the voltage grid")
    cal = len(voltages) - 1
    for band in range(plan.BANDS):
        check_rise(band, voltages, curves[band])
    bands = [np.array([f for f in curves[b][:POINTS] if f is not None], dtype=float) for b in range(plan.BANDS)]
    f_low, f_high, overlap = measure.band_figures(bands)
    at_cal = np.array([curves[b][cal] for b in range(plan.BANDS)], dtype=float)
    steps = measure.band_steps_pct(at_cal)
    return {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_min_pct": overlap,
        "span_min_pct": min(measure.span_pct(f) for f in bands),
        "bank_ratio": at_cal[0] / at_cal[-1],
        "step_max_pct": float(steps.max()),
        "f_vcal_fastest_ghz": at_cal[0] / 1e9,
        "f_vcal_slowest_ghz": at_cal[-1] / 1e9,
        "centre_error_pct": measure.centre_error_pct(at_cal[0], at_cal[-1]),
    }


def full_grid(value):
    """The VCO_FULL_GRID setting: unset, empty or 0 for the sign-off sweep, 1 for every band on the whole grid."""
    if value in (None, "", "0"):
        return False
    if value == "1":
        return True
    raise ValueError("VCO_FULL_GRID must be 0 or 1, not %r" % value)


def run():
    c = ngspice.corner()
    voltages, curves = sweep(c, full_grid(os.environ.get("VCO_FULL_GRID")))
    write_curves(Path(c.workdir) / "vco_curves.csv", voltages, curves)
    figures = figures_of(c, voltages, curves)

    # gain, power, start-up and clock edges on the band nearest 1.2 GHz at vcal
    cal = len(voltages) - 1
    band = min(curves, key=lambda b: abs(math.log(curves[b][cal] / plan.TARGET)))
    k, near = gain(c, band, vcal(c), details=True)
    figures["k_vcal_mhz_per_v"] = k / 1e6
    figures["k_vcal_band"] = band
    figures["core_power_mw"] = 0.5e3 * (near[0]["power"] + near[1]["power"])
    figures["core_power_f_ghz"] = 0.5e-9 * (near[0]["freq"] + near[1]["freq"])
    figures["startup_ps"] = 1e12 * max(r["latency"] for r in near)
    figures["clk_edge_ps"] = 1e12 * max(max(r["rise"], r["fall"]) for r in near)
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run())
