import sys
from pathlib import Path

import numpy as np

from pllbench import measure, ngspice, vco

REF_PERIOD = 20e-9
FIRST_EDGE = 4e-9
RUN_EDGE = 1e-9
SOURCE_EDGE = 60e-12
CODE = 8
OFFSETS = (-200e-12, -100e-12, -50e-12, 50e-12, 100e-12, 200e-12)
SETTLE_CYCLES = 3
AVERAGE_CYCLES = 3
RIPPLE_CYCLES = 4
TARGET = 1.2e9
TMAX = 20e-12
HOLD_RESISTANCE = 100


def vcal(c):
    return 0.5 * c.vdd


def pwl_clock(rises, high, stop):
    """Clock with rising edges at rises, high for half a reference period."""
    points = [(0.0, 0.0)]
    for t in rises:
        points += [(t, 0.0), (t + SOURCE_EDGE, high),
                   (t + 0.5 * REF_PERIOD, high), (t + 0.5 * REF_PERIOD + SOURCE_EDGE, 0.0)]
    points.append((stop, 0.0))
    return "pwl(" + " ".join("%.6e %.4g" % p for p in points) + ")"


def circuit(c, ref_rises, fb_rises, stop, hold):
    code = "\n".join("vicp%d icp%d 0 dc %g" % (k, k, c.vdd if CODE >> k & 1 else 0.0)
                     for k in range(4))
    out_source = ""
    if hold:
        out_source = "vhold held 0 dc %g\nrhold held out %g" % (vcal(c), HOLD_RESISTANCE)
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


def deck(c, title, body, stop, probes, data_name, initial=""):
    # tighter truncation control: with the filter free, some mismatch samples
    # stalled on a time step too small at the default tolerances
    control = [ngspice.CONTROL_HEAD, "option method=trap", "option reltol=1e-4 trtol=1",
               "tran %g %g 0 %g" % (TMAX, stop, TMAX),
               "wrdata %s %s" % (data_name, " ".join(probes)), "quit", ".endc"]
    return "\n".join(["* " + title, ngspice.includes(c), body, initial] + control + [".end", ""])


def charge_run(c):
    """Net charge per cycle at each offset, then the current of a held up."""
    cycles = len(OFFSETS) * (SETTLE_CYCLES + AVERAGE_CYCLES)
    ref_rises = [FIRST_EDGE + k * REF_PERIOD for k in range(cycles + SETTLE_CYCLES + AVERAGE_CYCLES)]
    fb_rises = []
    for index, offset in enumerate(OFFSETS):
        for k in range(SETTLE_CYCLES + AVERAGE_CYCLES):
            fb_rises.append(ref_rises[index * (SETTLE_CYCLES + AVERAGE_CYCLES) + k] + offset)

    # fb stops for the last cycles, so up stays high
    stop = ref_rises[-1] + REF_PERIOD
    body = circuit(c, ref_rises, fb_rises, stop, hold=True)
    work = Path(c.workdir)
    ngspice.run(deck(c, "pump charge against offset", body, stop,
                     ["i(vhold)", "v(idle)"], "charge.txt"), "charge", work)
    data = ngspice.read_wrdata(work / "charge.txt")
    t, current = data["time"], data["i(vhold)"]

    charges = []
    for index in range(len(OFFSETS)):
        first = index * (SETTLE_CYCLES + AVERAGE_CYCLES) + SETTLE_CYCLES
        start = ref_rises[first] - 0.25 * REF_PERIOD
        charges.append(measure.charge_per_cycle(t, current, start, REF_PERIOD, AVERAGE_CYCLES))

    held = cycles + SETTLE_CYCLES
    start = ref_rises[held] - 0.25 * REF_PERIOD
    icp = measure.charge_per_cycle(t, current, start, REF_PERIOD, AVERAGE_CYCLES - 1) / REF_PERIOD
    return np.array(charges), icp


def ripple_run(c, offset):
    """Control voltage ripple with the filter free, at the offset of zero net charge."""
    cycles = SETTLE_CYCLES + RIPPLE_CYCLES
    ref_rises = [FIRST_EDGE + k * REF_PERIOD for k in range(cycles)]
    fb_rises = [t + offset for t in ref_rises]
    stop = ref_rises[-1] + REF_PERIOD - 0.25 * REF_PERIOD
    body = circuit(c, ref_rises, fb_rises, stop, hold=False)
    initial = ".ic v(out)=%g v(mid)=%g" % (vcal(c), vcal(c))
    work = Path(c.workdir)
    probes = ["v(out)", "i(vbias)", "i(vcp)"]
    ngspice.run(deck(c, "pump ripple", body, stop, probes, "ripple.txt", initial), "ripple", work)
    data = ngspice.read_wrdata(work / "ripple.txt")
    t = data["time"]
    ripple = measure.fundamental(t, data["v(out)"], 1.0 / REF_PERIOD, RIPPLE_CYCLES)

    start = t[-1] - RIPPLE_CYCLES * REF_PERIOD
    powers = {}
    for name in ("vbias", "vcp"):
        drawn = -measure.charge_per_cycle(t, data["i(%s)" % name], start, REF_PERIOD, RIPPLE_CYCLES)
        powers[name] = drawn / REF_PERIOD * c.vdd
    return ripple, powers


def run():
    c = ngspice.corner()
    offsets = np.array(OFFSETS)
    charges, icp = charge_run(c)
    if icp <= 0:
        raise measure.MeasureError("held up gives no current into out")
    zero = measure.zero_crossing(offsets, charges)
    up = offsets > 0
    slope_up = measure.line_slope(offsets[up], charges[up])
    slope_down = measure.line_slope(offsets[~up], charges[~up])

    ripple, powers = ripple_run(c, zero)
    band = vco.preset_band(c, TARGET)
    lock = vco.lock_voltage(c, band, TARGET)
    kvco = vco.gain(c, band, lock)
    figures = {
        "static_error_ps": abs(zero) * 1e12,
        "zero_offset_ps": zero * 1e12,
        "slope_up_pct": 100.0 * slope_up / icp,
        "slope_down_pct": 100.0 * slope_down / icp,
        "icp_ua": icp * 1e6,
        "ripple_mv": ripple * 1e3,
        "kvco_mhz_per_v": kvco / 1e6,
        "spur_dbc": measure.spur_dbc(ripple, kvco, 1.0 / REF_PERIOD),
        "power_bias_uw": powers["vbias"] * 1e6,
        "power_cp_uw": powers["vcp"] * 1e6,
    }
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run())
