import numpy as np

from . import lockwin
from . import measure
from . import ngspice
from . import plan
from .ngspice import corner, read_wrdata

# fb lags, then leads, then meets ref; the last comparison gives the reset pulses
OFFSET = 50e-12
OFFSETS = (OFFSET, -OFFSET, 0.0)


def one_pulse(t, v, level, start, stop):
    """Start and end of the pulse of v between start and stop, or None when v stays below level.

    v must be low at start and at stop, and may cross level only once each way in between.
    """
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples between %.4g and %.4g s" % (start, stop))
    window_t, window_v = t[inside], v[inside]
    if window_v[0] >= level or window_v[-1] >= level:
        raise measure.MeasureError("output high at %.4g or %.4g s" % (start, stop))
    rises = measure.edges(window_t, window_v, level, "rise")
    falls = measure.edges(window_t, window_v, level, "fall")
    if rises.size == 0:
        return None
    if rises.size != 1:
        raise measure.MeasureError("%d pulses between %.4g and %.4g s" % (rises.size, start, stop))
    return rises[0], falls[0]


def pulses(t, ref, fb, up, dn, level, count):
    """Up and dn widths and the up/dn path skew in each comparison after the wake edge.

    Each comparison must hold at most one up pulse after its reference edge and one dn pulse
    after its feedback edge, both ended within a quarter period of the earlier edge. An output
    that stays below level has a pulse of zero width, a dead zone, and the skew is then nan.
    """
    ref_rise = measure.edges(t, ref, level, "rise")
    fb_rise = measure.edges(t, fb, level, "rise")
    if ref_rise.size != count + 1 or fb_rise.size != count:
        raise measure.MeasureError("expected %d reference and %d feedback edges, found %d and %d"
                                   % (count + 1, count, ref_rise.size, fb_rise.size))
    t, up = measure._check_wave(t, up)
    t, dn = measure._check_wave(t, dn)

    result = []
    for ref_edge, fb_edge in zip(ref_rise[1:], fb_rise):
        if abs(ref_edge - fb_edge) > plan.REF_PERIOD / 4:
            raise measure.MeasureError("no feedback edge near the reference edge at %.4g s" % ref_edge)
        stop = min(ref_edge, fb_edge) + plan.REF_PERIOD / 4
        up_pulse = one_pulse(t, up, level, ref_edge, stop)
        dn_pulse = one_pulse(t, dn, level, fb_edge, stop)
        widths = [0.0 if p is None else p[1] - p[0] for p in (up_pulse, dn_pulse)]
        skew = np.nan
        if up_pulse is not None and dn_pulse is not None:
            skew = (up_pulse[0] - ref_edge) - (dn_pulse[0] - fb_edge)
        result.append((widths[0], widths[1], skew))
    return result


def figures(widths, offsets=OFFSETS):
    """Reset pulses and skew at zero offset, and the net pulse at each small offset, in ps."""
    if len(widths) != len(offsets):
        raise measure.MeasureError("%d comparisons for %d offsets" % (len(widths), len(offsets)))
    found = {}
    for (up, dn, skew), offset in zip(widths, offsets):
        if offset == 0:
            found["reset_ps"] = min(up, dn) * 1e12
            found["reset_wide_ps"] = max(up, dn) * 1e12
            if np.isfinite(skew):
                found["skew_ps"] = skew * 1e12
        elif offset > 0:
            found["net_lag_ps"] = (up - dn) * 1e12
        else:
            found["net_lead_ps"] = (dn - up) * 1e12
    if "reset_ps" not in found:
        raise measure.MeasureError("no comparison at zero offset")
    return found


def simulate(c, offsets, name):
    ngspice.run(lockwin.deck(c, offsets, name, "detector reset bench"), name, c.workdir)
    wave = read_wrdata(c.workdir / (name + ".dat"))
    return pulses(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(up)"], wave["v(dn)"],
                  c.vdd / 2, len(offsets))


def run():
    c = corner()
    widths = simulate(c, OFFSETS, "pfd_pulses")
    measure.report(figures(widths))
    return 0
