import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from pllbench import measure, ngspice, plan, vco

FIRST_EDGE = 4e-9
RUN_EDGE = 1e-9
SOURCE_EDGE = 60e-12
OFFSETS = (-200e-12, -100e-12, -50e-12, 50e-12, 100e-12, 200e-12)
# a mismatch sample is judged on the zero alone, found between the two offsets that bracket it, so a
# sample runs four offsets that reach the row's 150 ps either side; inside 50 ps its zero comes from
# the same two groups as in a plain run (the records, Pump, where the eight samples at tt lay within 37 ps)
SAMPLE_OFFSETS = (-150e-12, -50e-12, 50e-12, 150e-12)
SETTLE_CYCLES = 3
AVERAGE_CYCLES = 3
RIPPLE_CYCLES = 4
# keep 20 ps: at 50 to 200 ps the slow slopes move by up to half a point and
# the slow spur by up to 6 dB against a 10 ps run (the records, Pump)
TMAX = 20e-12
# a mismatch sample is judged on its zero offset alone, which 100 ps moved by at most 0.42 ps
# over the eight samples (the records, Pump)
SAMPLE_TMAX = 100e-12
HOLD_RESISTANCE = 100


def pwl_clock(rises, high, stop):
    """Clock with rising edges at rises, high for half a reference period."""
    points = [(0.0, 0.0)]
    for t in rises:
        points += [(t, 0.0), (t + SOURCE_EDGE, high),
                   (t + 0.5 * plan.REF_PERIOD, high), (t + 0.5 * plan.REF_PERIOD + SOURCE_EDGE, 0.0)]
    points.append((stop, 0.0))
    return "pwl(" + " ".join("%.6e %.4g" % p for p in points) + ")"


def circuit(c, point, ref_rises, fb_rises, stop, hold):
    code = "\n".join("vicp%d icp%d 0 dc %g" % (k, k, c.vdd if point.code >> k & 1 else 0.0)
                     for k in range(4))
    out_source = ""
    if hold:
        out_source = "vhold held 0 dc %g\nrhold held out %g" % (point.vctrl, HOLD_RESISTANCE)
    return """
* supplies, measured apart
vbias vddbias 0 {vdd}
vcp vddcp 0 {vdd}
vamp vddamp 0 {vdd}
vlogic vddlogic 0 {vdd}

* static controls
ven en 0 {vdd}
vpreset preset 0 dc 0
vsel0 vsel0 0 dc 0
vsel1 vsel1 0 dc 0
%(code)s

* clocks through kit buffers
vrunsrc runsrc 0 pwl(0 0 %(run)g 0 %(runend)g {vdd})
xrunbuf runsrc 0 0 vddlogic vddlogic run sky130_fd_sc_hd__buf_2
vrefsrc refsrc 0 %(ref)s
xrefbuf refsrc 0 0 vddlogic vddlogic ref sky130_fd_sc_hd__buf_2
vfbsrc fbsrc 0 %(fb)s
xfbbuf fbsrc 0 0 vddlogic vddlogic fb sky130_fd_sc_hd__buf_2

* pump group
xbias vddbias 0 en nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias
xpfd ref fb run up upb dn dnb vddlogic 0 pll_pfd
xlockwin up dn ref late vddlogic 0 pll_lockwin
xcp up upb dn dnb en icp0 icp1 icp2 icp3 nbias pbias idle out vddcp 0 pll_cp
xamp out vcal vedge_lo vedge_hi vsel0 vsel1 preset nbias idle out mid vddamp 0 pll_cp_amp
xfilter out mid idle 0 pll_filter
%(hold)s
""" % dict(code=code, run=RUN_EDGE, runend=RUN_EDGE + SOURCE_EDGE,
           ref=pwl_clock(ref_rises, c.vdd, stop), fb=pwl_clock(fb_rises, c.vdd, stop),
           hold=out_source)


def deck(c, title, body, stop, probes, data_name, initial="", tmax=TMAX):
    # tighter truncation control: with the filter free, some mismatch samples
    # stalled on a time step too small at the default tolerances
    control = [ngspice.CONTROL_HEAD, "option method=trap", "option reltol=1e-4 trtol=1",
               "tran %g %g 0 %g" % (tmax, stop, tmax),
               "wrdata %s %s" % (data_name, " ".join(probes)), "quit", ".endc"]
    return "\n".join(["* " + title, ngspice.includes(c), body, initial] + control + [".end", ""])


def schedule(offsets=OFFSETS):
    """Reference and feedback edges of the charge run: each offset in turn, then fb stopped."""
    groups = len(offsets) + 1
    cycles = SETTLE_CYCLES + AVERAGE_CYCLES
    ref_rises = [FIRST_EDGE + k * plan.REF_PERIOD for k in range(groups * cycles)]
    fb_rises = []
    for index, offset in enumerate(offsets):
        for k in range(cycles):
            fb_rises.append(ref_rises[index * cycles + k] + offset)
    return ref_rises, fb_rises


def charges_of(t, current, ref_rises, offsets=OFFSETS):
    """Net charge per cycle of each offset group, and the current of the held up that follows."""
    cycles = SETTLE_CYCLES + AVERAGE_CYCLES
    if len(ref_rises) != (len(offsets) + 1) * cycles:
        raise measure.MeasureError("expected %d reference edges, found %d"
                                   % ((len(offsets) + 1) * cycles, len(ref_rises)))
    charges = []
    for index in range(len(offsets) + 1):
        start = ref_rises[index * cycles + SETTLE_CYCLES] - 0.25 * plan.REF_PERIOD
        count = AVERAGE_CYCLES if index < len(offsets) else AVERAGE_CYCLES - 1
        charges.append(measure.charge_per_cycle(t, current, start, plan.REF_PERIOD, count))
    return np.array(charges[:-1]), charges[-1] / plan.REF_PERIOD


def gain_figures(offsets, charges, icp):
    """Zero-charge offset and the slope of each side in percent of the held current.

    A positive offset is a lagging feedback edge, which the up side corrects.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if not np.isfinite(icp) or icp <= 0:
        raise measure.MeasureError("held up gives no current into out")
    if offsets.shape != charges.shape or offsets.ndim != 1:
        raise measure.MeasureError("offsets and charges do not match")
    up = offsets > 0
    down = offsets < 0
    if np.count_nonzero(up) < 2 or np.count_nonzero(down) < 2:
        raise measure.MeasureError("need two offsets or more of each sign")
    return {
        "zero": measure.zero_crossing(offsets, charges),
        "slope_up_pct": 100.0 * measure.line_slope(offsets[up], charges[up]) / icp,
        "slope_down_pct": 100.0 * measure.line_slope(offsets[down], charges[down]) / icp,
    }


def ripple_figures(t, vout, bias_current, pump_current, vdd):
    """Ripple amplitude of out at the reference and the supply power of bias and pump, last cycles."""
    ripple = measure.fundamental(t, vout, 1.0 / plan.REF_PERIOD, RIPPLE_CYCLES)
    start = t[-1] - RIPPLE_CYCLES * plan.REF_PERIOD
    powers = {}
    for name, current in (("vbias", bias_current), ("vcp", pump_current)):
        drawn = -measure.charge_per_cycle(t, current, start, plan.REF_PERIOD, RIPPLE_CYCLES)
        powers[name] = drawn / plan.REF_PERIOD * vdd
    return ripple, powers


# the 1.2 GHz loop's band, pump code and lock voltage at this corner, with the calibration's slip
# count difference and range failure
Point = namedtuple("Point", "band code vctrl slips fail", defaults=(None, None))


def operating_point(c):
    """The band and pump code that pll_ctrl's search and gain calibration choose on this ring."""
    choice = vco.logic_choice(c)
    return Point(choice.band, choice.code, vco.lock_voltage(c, choice.band, plan.TARGET), choice.slips,
                 choice.fail)


def charge_run(c, point, tmax=TMAX, offsets=OFFSETS):
    ref_rises, fb_rises = schedule(offsets)
    stop = ref_rises[-1] + plan.REF_PERIOD
    body = circuit(c, point, ref_rises, fb_rises, stop, hold=True)
    work = Path(c.workdir)
    ngspice.run(deck(c, "pump charge against offset", body, stop,
                     ["i(vhold)", "v(idle)"], "charge.txt", tmax=tmax), "charge", work)
    data = ngspice.read_wrdata(work / "charge.txt")
    return charges_of(data["time"], data["i(vhold)"], ref_rises, offsets)


def ripple_run(c, point, offset):
    """Control voltage ripple with the filter free from the lock voltage, at the offset of zero net charge."""
    cycles = SETTLE_CYCLES + RIPPLE_CYCLES
    ref_rises = [FIRST_EDGE + k * plan.REF_PERIOD for k in range(cycles)]
    fb_rises = [t + offset for t in ref_rises]
    stop = ref_rises[-1] + plan.REF_PERIOD - 0.25 * plan.REF_PERIOD
    body = circuit(c, point, ref_rises, fb_rises, stop, hold=False)
    initial = ".ic v(out)=%g v(mid)=%g" % (point.vctrl, point.vctrl)
    work = Path(c.workdir)
    probes = ["v(out)", "i(vbias)", "i(vcp)"]
    ngspice.run(deck(c, "pump ripple", body, stop, probes, "ripple.txt", initial), "ripple", work)
    data = ngspice.read_wrdata(work / "ripple.txt")
    return ripple_figures(data["time"], data["v(out)"], data["i(vbias)"], data["i(vcp)"], c.vdd)


def run():
    c = ngspice.corner()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    point = operating_point(c)
    offsets = SAMPLE_OFFSETS if sample else OFFSETS
    charges, icp = charge_run(c, point, SAMPLE_TMAX if sample else TMAX, offsets)
    gains = gain_figures(offsets, charges, icp)
    figures = {
        "static_error_ps": abs(gains["zero"]) * 1e12,
        "zero_offset_ps": gains["zero"] * 1e12,
        "icp_ua": icp * 1e6,
        "icp_code": point.code,
        "band": point.band,
        "vlock_v": point.vctrl,
    }
    if point.slips is not None:
        figures["calibration_slips"] = point.slips
        figures["calibration_fail"] = int(point.fail)

    # a mismatch sample is judged on static_error_ps alone; its coarser step leaves the slopes,
    # ripple and spur out
    if not sample:
        figures["slope_up_pct"] = gains["slope_up_pct"]
        figures["slope_down_pct"] = gains["slope_down_pct"]
        ripple, powers = ripple_run(c, point, gains["zero"])
        kvco = vco.gain(c, point.band, point.vctrl)
        figures.update({
            "ripple_mv": ripple * 1e3,
            "kvco_mhz_per_v": kvco / 1e6,
            "spur_dbc": measure.spur_dbc(ripple, kvco, 1.0 / plan.REF_PERIOD),
            "power_bias_uw": powers["vbias"] * 1e6,
            "power_cp_uw": powers["vcp"] * 1e6,
        })
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run())
