import sys

import numpy as np

from . import measure
from . import ngspice
from . import plan
from .ngspice import CONTROL_HEAD, corner, includes, read_wrdata

FIRST_EDGE = 2e-9
FIXED = (1.5e-9, 0.3e-9, -1.5e-9, -0.3e-9, 0.9e-9, -0.9e-9, 1.1e-9, -1.1e-9, 0.35e-9, -0.35e-9, 0.0)
STEPS = 7

# a kit cell node holds less than the default charge tolerance, so the tighter one lets the
# step control find every edge, and 100 ps then gives the 5 ps step's figures (the records, Lock window)
TMAX = 100e-12
TOLERANCES = ".options chgtol=1e-15 trtol=1"
PRINT_STEP = 5e-12

# the pump's code does not change its input load
CODE = 6

# verdict rule
LOCK_LIMIT = 1.0e-9
WINDOW_FLOOR = 0.4e-9

# clear run: a 2 ns comparison of each sign, each followed by four without error, with the
# reference and feedback edges and the reference buffer of the loop bench
CLEAR_ERROR = 2e-9
CLEAR_AFTER = 4
CLEAR_OFFSETS = tuple(x for sign in (1, -1) for x in [sign * CLEAR_ERROR] + [0.0] * CLEAR_AFTER)
CLEAR_EDGE = 100e-12
CLEAR_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
DEFAULT_EDGE = 50e-12
DEFAULT_BUFFER = "sky130_fd_sc_hd__buf_2"


def deck(c, offsets, name, title="lock window bench", tmax=None, edge=DEFAULT_EDGE, buffer=DEFAULT_BUFFER):
    """PFD and window behind kit buffers; run wakes on the first reference edge.

    edge is the source's 0 to 100 % edge time on the reference and feedback, and buffer the kit
    cell that drives the reference into the blocks.

    Without tmax the deck runs at the bench's own largest step and tolerances. A caller that
    gives its own tmax gets the simulator's default tolerances.
    """
    options = [TOLERANCES] if tmax is None else []
    tmax = TMAX if tmax is None else tmax
    ref_edges = [FIRST_EDGE + k * plan.REF_PERIOD for k in range(len(offsets) + 1)]
    points = ["0 0"]
    for k, offset in enumerate(offsets, start=1):
        rise = ref_edges[k] + offset
        points += ["%.4e 0" % (rise - edge / 2), "%.4e {vdd}" % (rise + edge / 2),
                   "%.4e {vdd}" % (rise + plan.REF_PERIOD / 2 - edge / 2),
                   "%.4e 0" % (rise + plan.REF_PERIOD / 2 + edge / 2)]
    stop = ref_edges[-1] + plan.REF_PERIOD / 2 + 1e-9
    return "\n".join([
        title,
        includes(c),
        ".option method=trap",
        "vsup vdd 0 {vdd}",
        "",
        "* reference, feedback and run, with the logic on its own reference buffer",
        "vref refs 0 pulse(0 {vdd} %.4e %.4e %.4e %.4e %.4e)" % (FIRST_EDGE - edge / 2, edge, edge,
                                                                plan.REF_PERIOD / 2 - edge, plan.REF_PERIOD),
        "vfb fbs 0 pwl(%s)" % " ".join(points),
        "vpor pors 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        "vwake wakes 0 pwl(0 0 1n 0 1.05n {vdd})",
        "xbref refs 0 0 vdd vdd ref %s" % buffer,
        "xbfb fbs 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "xbpor pors 0 0 vdd vdd por sky130_fd_sc_hd__buf_1",
        "xbwake wakes 0 0 vdd vdd wake sky130_fd_sc_hd__buf_1",
        "xbclk refs 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
        "xrun clk wake por 0 0 vdd vdd run sky130_fd_sc_hd__dfrtp_1",
        "",
        "* blocks",
        "xpfd ref fb run up upb dn dnb vdd 0 pll_pfd",
        "xwin up dn ref late vdd 0 pll_lockwin",
        "",
        "* pump group as the detector's load, filter started at vdd/2",
        "ven en 0 {vdd}",
        "vpreset preset 0 0",
        "vsel0 vsel0 0 0",
        "vsel1 vsel1 0 0",
        "\n".join("vicp%d icp%d 0 %s" % (k, k, "{vdd}" if CODE >> k & 1 else "0") for k in range(4)),
        "xbias vdd 0 en nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias",
        "xcp up upb dn dnb en icp0 icp1 icp2 icp3 nbias pbias idle out vdd 0 pll_cp",
        "xamp out vcal vedge_lo vedge_hi vsel0 vsel1 preset nbias idle out mid vdd 0 pll_cp_amp",
        "xfilter out mid idle 0 pll_filter",
        ".ic v(out)=%g v(mid)=%g" % (c.vdd / 2, c.vdd / 2),
        "",
        "* detector to pump, estimated",
        "\n".join("cwire_%s %s 0 2.6f $ 30 um of met1 at 0.085 ff/um" % (n, n) for n in ("up", "upb", "dn", "dnb")),
        "",
        "* synchronisers of the logic",
        "xrefb clk 0 0 vdd vdd refb sky130_fd_sc_hd__inv_1",
        "xsup refb up por 0 0 vdd vdd sup sky130_fd_sc_hd__dfrtp_1",
        "xsdn refb dn por 0 0 vdd vdd sdn sky130_fd_sc_hd__dfrtp_1",
        "xslate refb late por 0 0 vdd vdd slate sky130_fd_sc_hd__dfrtp_1",
        "",
        *options,
        ".tran %g %.4e 0 %g" % (PRINT_STEP, stop, tmax),
        CONTROL_HEAD,
        "run",
        "wrdata %s.dat v(ref) v(fb) v(up) v(dn) v(late)" % name,
        ".endc",
        ".end",
    ]) + "\n"


def comparisons(t, ref, fb, late, level, count):
    """Phase error at the detector pins and late at the falling reference edge, per comparison.

    The first reference edge is the wake edge and has no feedback edge. Every later
    one must have exactly one feedback edge within half a period.
    """
    ref_rise = measure.edges(t, ref, level, "rise")
    ref_fall = measure.edges(t, ref, level, "fall")
    fb_rise = measure.edges(t, fb, level, "rise")
    if ref_rise.size != count + 1 or fb_rise.size != count:
        raise measure.MeasureError("expected %d reference and %d feedback edges, found %d and %d"
                                   % (count + 1, count, ref_rise.size, fb_rise.size))
    errors = measure.phase_errors(ref_rise[1:], fb_rise, plan.REF_PERIOD)
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a comparison has no feedback edge")
    falls = []
    for rise in ref_rise[1:]:
        later = ref_fall[ref_fall > rise]
        if later.size == 0:
            raise measure.MeasureError("no falling reference edge after %.4g s" % rise)
        falls.append(later[0])
    return errors, measure.sampled_bits(t, late, np.array(falls), level)


def simulate(c, offsets, name, **drive):
    ngspice.run(deck(c, offsets, name, **drive), name, c.workdir)
    wave = read_wrdata(c.workdir / (name + ".dat"))
    errors, late = comparisons(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(late)"],
                               c.vdd / 2, len(offsets))
    return errors, late, wave


def late_after_clear(offsets, errors, late, floor=WINDOW_FLOOR):
    """Comparisons without error that read late high after a comparison that set it.

    Every comparison with an offset must read late high, and every one without must
    have an error under floor at the detector pins.
    """
    if not len(offsets) == len(errors) == len(late):
        raise measure.MeasureError("%d offsets, %d errors and %d verdicts" % (len(offsets), len(errors), len(late)))
    count = 0
    for offset, error, verdict in zip(offsets, errors, late):
        if verdict not in (0, 1) or not np.isfinite(error):
            raise measure.MeasureError("garbled comparison (%r, %r)" % (error, verdict))
        if offset != 0:
            if not verdict:
                raise measure.MeasureError("the comparison of %.3g ns did not set late" % (offset * 1e9))
        elif abs(error) >= floor:
            raise measure.MeasureError("a comparison without offset has an error of %.3g ns" % (error * 1e9))
        else:
            count += int(verdict)
    return count


def clear_delay(t, ref, late, level, period=plan.REF_PERIOD):
    """Latest fall of late after a rising reference edge at which late was high.

    The wake edge is left out. late must fall within half a period of every
    later reference edge that finds it high, and at least one edge must do so.
    """
    ref_rise = measure.edges(t, ref, level, "rise")
    late_fall = measure.edges(t, late, level, "fall")
    if ref_rise.size < 2:
        raise measure.MeasureError("no reference edge after the wake edge")
    delays = []
    for rise in ref_rise[1:]:
        if not measure.sampled_bits(t, late, [rise], level)[0]:
            continue
        falls = late_fall[(late_fall > rise) & (late_fall < rise + period / 2)]
        if falls.size == 0:
            raise measure.MeasureError("late is not cleared after the reference edge at %.4g s" % rise)
        delays.append(falls[0] - rise)
    if not delays:
        raise measure.MeasureError("late is high at no reference edge")
    return float(max(delays))


def reset_pulses(t, ref, fb, up, dn, level):
    """Narrower and wider of the up and dn pulses, and the up/dn path skew, in the last comparison.

    The last comparison has no offset, so both pulses are reset pulses.
    """
    ref_rise = measure.edges(t, ref, level, "rise")
    fb_rise = measure.edges(t, fb, level, "rise")
    up_rise = measure.edges(t, up, level, "rise")
    up_fall = measure.edges(t, up, level, "fall")
    dn_rise = measure.edges(t, dn, level, "rise")
    dn_fall = measure.edges(t, dn, level, "fall")
    if min(ref_rise.size, fb_rise.size, up_rise.size, up_fall.size, dn_rise.size, dn_fall.size) == 0:
        raise measure.MeasureError("an edge of ref, fb, up or dn is missing")
    ref_edge, fb_edge = ref_rise[-1], fb_rise[-1]
    up_start, up_end = up_rise[-1], up_fall[-1]
    dn_start, dn_end = dn_rise[-1], dn_fall[-1]
    if abs(ref_edge - fb_edge) > plan.REF_PERIOD / 4:
        raise measure.MeasureError("the last comparison has no feedback edge near its reference edge")
    if not (ref_edge < up_start < up_end and fb_edge < dn_start < dn_end):
        raise measure.MeasureError("up or dn pulse missing in the last comparison")
    widths = (up_end - up_start, dn_end - dn_start)
    skew = (up_start - ref_edge) - (dn_start - fb_edge)
    return min(widths), max(widths), skew


def misjudged(cases, limit=LOCK_LIMIT, floor=WINDOW_FLOOR):
    """Comparisons whose late verdict is wrong.

    cases holds (phase error, late) pairs. late must be high for an error of
    limit or more, because that is out of lock, and low for an error under
    floor, the smallest window allowed. In between either verdict is right, but
    the verdicts of one sign must rise with the error: a late comparison with a
    larger error of the same sign judged in lock is wrong too.
    """
    cases = [(float(error), int(late)) for error, late in cases]
    if not cases:
        raise measure.MeasureError("no comparisons to judge")
    for error, late in cases:
        if not np.isfinite(error) or late not in (0, 1):
            raise measure.MeasureError("garbled comparison (%r, %r)" % (error, late))
    count = 0
    for error, late in cases:
        size = abs(error)
        if size >= limit and not late:
            count += 1
        elif size < floor and late:
            count += 1
        elif late and any(not other_late and abs(other) > size and np.sign(other) == np.sign(error)
                          for other, other_late in cases):
            count += 1
    return count


def window_of(cases):
    """Window of one sign: midway between the largest error in lock and the smallest late one.

    Returns None when the cases do not bracket the window, or bracket it out of order.
    """
    sizes = [(abs(float(error)), int(late)) for error, late in cases]
    inside = [size for size, late in sizes if not late]
    outside = [size for size, late in sizes if late]
    if not inside or not outside:
        return None
    largest, smallest = max(inside), min(outside)
    if largest >= smallest:
        return None
    return 0.5 * (largest + smallest)


def narrow(bounds, offset, late):
    """Bisection bounds after one verdict at offset."""
    low, high = bounds
    if not low < offset < high:
        raise measure.MeasureError("offset %.4g lies outside the bounds %.4g to %.4g" % (offset, low, high))
    return (low, offset) if late else (offset, high)


def case_label(offset):
    return "late_%s%s" % ("p" if offset > 0 else "m", ("%.2f" % abs(offset * 1e9)).rstrip("0").replace(".", "p"))


def start_bounds(offsets, verdicts):
    """Tightest bisection bounds of one sign: the largest offset in lock and the smallest late one."""
    inside = [abs(o) for o, late in zip(offsets, verdicts) if not late]
    outside = [abs(o) for o, late in zip(offsets, verdicts) if late]
    if not inside or not outside or max(inside) >= min(outside):
        raise measure.MeasureError("the offsets do not bracket the window")
    return max(inside), min(outside)


def bisect(c, cases, fixed):
    """Bisection of the feedback offset for each sign that the fixed cases bracket, both signs in one run."""
    signs = [s for s in (1, -1) if window_of(cases[s]) is not None]
    bounds = {s: start_bounds(*zip(*fixed[s])) for s in signs}
    for step in range(STEPS if signs else 0):
        middle = {s: 0.5 * sum(bounds[s]) for s in signs}
        errors, late, _ = simulate(c, [s * middle[s] for s in signs], "lockwin_step%d" % step)
        for index, sign in enumerate(signs):
            cases[sign].append((errors[index], late[index]))
            bounds[sign] = narrow(bounds[sign], middle[sign], late[index])


def run():
    c = corner()
    errors, late, wave = simulate(c, FIXED, "lockwin_cases")
    narrower, wider, skew = reset_pulses(wave["time"], wave["v(ref)"], wave["v(fb)"],
                                         wave["v(up)"], wave["v(dn)"], c.vdd / 2)
    cases = {1: [], -1: []}
    fixed = {1: [], -1: []}
    labels = {}
    for offset, error, verdict in zip(FIXED[:-1], errors[:-1], late[:-1]):
        sign = 1 if offset > 0 else -1
        cases[sign].append((error, verdict))
        fixed[sign].append((offset, verdict))
        labels[case_label(offset)] = verdict

    bisect(c, cases, fixed)
    window = {sign: window_of(cases[sign]) for sign in (1, -1)}
    clear_errors, clear_late, _ = simulate(c, CLEAR_OFFSETS, "lockwin_clear", edge=CLEAR_EDGE, buffer=CLEAR_BUFFER)
    figures = dict(
        misjudged=misjudged(cases[1] + cases[-1]),
        late_after_clear=late_after_clear(CLEAR_OFFSETS, clear_errors, clear_late),
        pfd_reset_ps=narrower * 1e12,
        pfd_reset_wide_ps=wider * 1e12,
        pfd_skew_ps=skew * 1e12,
        **labels,
    )
    for name, sign in (("window_early_ns", -1), ("window_late_ns", 1)):
        if window[sign] is not None:
            figures[name] = window[sign] * 1e9
    measure.report(figures)

    missing = [sign for sign in (1, -1) if window[sign] is None]
    if missing:
        print("lock window of sign %s not bracketed by the fixed cases, or judged out of order"
              % " and ".join("%+d" % s for s in missing), file=sys.stderr)
        return 1
    return 0
