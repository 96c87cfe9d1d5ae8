import numpy as np

from . import measure
from . import ngspice
from .ngspice import CONTROL_HEAD, SimulationError, corner, includes, read_wrdata

PERIOD = 20e-9
FIRST_EDGE = 2e-9
FIXED = (1.5e-9, 0.3e-9, -1.5e-9, -0.3e-9, 0.9e-9, -0.9e-9, 0.0)
LOW, HIGH = 0.3e-9, 1.5e-9
STEPS = 7


def deck(c, offsets, name):
    """PFD and window behind kit buffers; run wakes on the first reference edge."""
    ref_edges = [FIRST_EDGE + k * PERIOD for k in range(len(offsets) + 1)]
    points = ["0 0"]
    for k, offset in enumerate(offsets, start=1):
        rise = ref_edges[k] + offset
        points += ["%.4e 0" % (rise - 25e-12), "%.4e {vdd}" % (rise + 25e-12),
                   "%.4e {vdd}" % (rise + PERIOD / 2 - 25e-12), "%.4e 0" % (rise + PERIOD / 2 + 25e-12)]
    stop = ref_edges[-1] + PERIOD / 2 + 1e-9
    return "\n".join([
        "lock window bench",
        includes(c),
        ".option method=trap",
        "vsup vdd 0 {vdd}",
        "",
        "* reference, feedback and run, with the logic on its own reference buffer",
        "vref refs 0 pulse(0 {vdd} %.4e 50p 50p %.4e %.4e)" % (FIRST_EDGE - 25e-12, PERIOD / 2 - 50e-12, PERIOD),
        "vfb fbs 0 pwl(%s)" % " ".join(points),
        "vpor pors 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        "vwake wakes 0 pwl(0 0 1n 0 1.05n {vdd})",
        "xbref refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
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
        "* pump switch gates, estimated",
        "cup up 0 10f",
        "cupb upb 0 10f",
        "cdn dn 0 10f",
        "cdnb dnb 0 10f",
        "",
        "* synchronisers of the logic",
        "xrefb clk 0 0 vdd vdd refb sky130_fd_sc_hd__inv_1",
        "xsup refb up por 0 0 vdd vdd sup sky130_fd_sc_hd__dfrtp_1",
        "xsdn refb dn por 0 0 vdd vdd sdn sky130_fd_sc_hd__dfrtp_1",
        "xslate refb late por 0 0 vdd vdd slate sky130_fd_sc_hd__dfrtp_1",
        "",
        ".tran 5p %.4e" % stop,
        CONTROL_HEAD,
        "run",
        "wrdata %s.dat v(ref) v(fb) v(up) v(dn) v(late)" % name,
        ".endc",
        ".end",
    ]) + "\n"


def simulate(c, offsets, name):
    """Phase error at the PFD pins and late at the falling reference edge, per comparison."""
    ngspice.run(deck(c, offsets, name), name, c.workdir)
    wave = read_wrdata(c.workdir / (name + ".dat"))
    t = wave["time"]
    half = c.vdd / 2
    ref_rise = measure.edges(t, wave["v(ref)"], half, "rise")
    ref_fall = measure.edges(t, wave["v(ref)"], half, "fall")
    fb_rise = measure.edges(t, wave["v(fb)"], half, "rise")
    if ref_rise.size != len(offsets) + 1 or fb_rise.size != len(offsets):
        raise SimulationError("%s: expected %d reference and %d feedback edges, found %d and %d"
                              % (name, len(offsets) + 1, len(offsets), ref_rise.size, fb_rise.size))
    errors = measure.phase_errors(ref_rise[1:], fb_rise, PERIOD)
    if not np.all(np.isfinite(errors)):
        raise SimulationError("%s: a comparison has no feedback edge" % name)
    falls = np.array([ref_fall[ref_fall > r][0] for r in ref_rise[1:]])
    late = measure.sampled_bits(t, wave["v(late)"], falls, half)
    return errors, late, wave


def pulse_figures(wave, vdd):
    """Reset pulse and up/dn path skew from the comparison with no offset, the last one."""
    t = wave["time"]
    half = vdd / 2
    ref = measure.edges(t, wave["v(ref)"], half, "rise")[-1]
    fb = measure.edges(t, wave["v(fb)"], half, "rise")[-1]
    up_rise = measure.edges(t, wave["v(up)"], half, "rise")[-1]
    up_fall = measure.edges(t, wave["v(up)"], half, "fall")[-1]
    dn_rise = measure.edges(t, wave["v(dn)"], half, "rise")[-1]
    dn_fall = measure.edges(t, wave["v(dn)"], half, "fall")[-1]
    if not (ref < up_rise < up_fall and fb < dn_rise < dn_fall):
        raise SimulationError("up or dn pulse missing in the comparison with no offset")
    width = 0.5 * ((up_fall - up_rise) + (dn_fall - dn_rise))
    skew = (up_rise - ref) - (dn_rise - fb)
    return width, skew


def bisect(c):
    """Threshold of each sign by bisection of the feedback offset, both signs in one run a step."""
    bounds = {1: [LOW, HIGH], -1: [LOW, HIGH]}
    seen = {1: {}, -1: {}}
    for step in range(STEPS):
        middle = {s: 0.5 * sum(bounds[s]) for s in (1, -1)}
        errors, late, _ = simulate(c, (middle[1], -middle[-1]), "lockwin_step%d" % step)
        for index, sign in enumerate((1, -1)):
            seen[sign][middle[sign]] = abs(errors[index])
            bounds[sign][1 if late[index] else 0] = middle[sign]
    return bounds, seen


def run():
    c = corner()
    errors, late, wave = simulate(c, FIXED, "lockwin_cases")
    reset_width, skew = pulse_figures(wave, c.vdd)
    cases = dict(zip(FIXED[:-1], zip(errors[:-1], late[:-1])))
    for sign in (1, -1):
        if cases[sign * LOW][1] or not cases[sign * HIGH][1]:
            raise SimulationError("window of sign %+d lies outside %.1f to %.1f ns, so bisection can't bracket it"
                                  % (sign, LOW * 1e9, HIGH * 1e9))

    bounds, seen = bisect(c)
    pin = {1: abs(cases[LOW][0]) - LOW, -1: abs(cases[-LOW][0]) - LOW}
    window = {}
    for sign in (1, -1):
        low, high = bounds[sign]
        low_error = seen[sign].get(low, low + pin[sign])
        high_error = seen[sign].get(high, high + pin[sign])
        window[sign] = 0.5 * (low_error + high_error)

    misjudged = 0
    figures = {}
    for offset in FIXED[:-1]:
        error, verdict = cases[offset]
        sign = 1 if offset > 0 else -1
        if abs(offset) == LOW:
            expected = 0
        elif abs(offset) == HIGH:
            expected = 1
        else:
            expected = int(abs(error) > window[sign])
        misjudged += int(verdict != expected)
        figures["late_%s%s" % ("p" if offset > 0 else "m", ("%.1f" % abs(offset * 1e9)).replace(".", "p"))] = verdict

    measure.report(dict(
        window_early_ns=window[-1] * 1e9,
        window_late_ns=window[1] * 1e9,
        misjudged=misjudged,
        pfd_reset_ps=reset_width * 1e12,
        pfd_skew_ps=skew * 1e12,
        **figures,
    ))
    return 0
