import sys
from pathlib import Path

import numpy as np

from pllbench import measure, ngspice, plan

START_CYCLES = 256
RESET_CYCLES = 384
RAMPS = {"fast": 100e-9, "slow": 100e-6}
TEMPERATURES = (-40, -20, 0, 27, 50, 75, 100, 125)
START_RAMP = 100e-9
START_TIME = 6e-6
START_WINDOW = 1e-6
START_FLATNESS = 0.2
SETTLE_TOLERANCE = 1.0
STARTUP_TOLERANCE = 1.0
TAIL_TIME = 300e-6
FINAL_WINDOW = 10e-6
FINAL_FLATNESS = 0.05
DIODE_CURRENT = "@m.xbias.xdiode_n.msky130_fd_pr__nfet_01v8[id]"


def bench_circuit(supply):
    """pll_bias feeding the oscillator group, which stands stopped as in reset."""
    return """
* supplies, the oscillator group's own for its tail current
vbias vddbias 0 %(supply)s
vcore vddcore 0 %(supply)s
vlogic vddlogic 0 %(supply)s

* bias, enabled with the supply
xbias vddbias 0 vddbias nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias

* bias_start through a kit buffer
vstartsrc startsrc 0 %(start)s
xstartbuf startsrc 0 0 vddlogic vddlogic bias_start sky130_fd_sc_hd__buf_2

* oscillator group stopped, vctrl at the bias's own vcal as in reset
vrun run 0 dc 0
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0
vband3 band3 0 dc 0
vband4 band4 0 dc 0
xosc vcal nbias bias_start run band0 band1 band2 band3 band4 out vddcore 0 pll_osc
cload out 0 200f
""" % supply


def _includes(c):
    return ngspice.includes(c, analog=["pll_osc"])


def temperature_deck(c, name):
    """One start-up from a supply ramp at each temperature, with the filter bypassed.

    A dc sweep of temperature solves every point by gmin or source stepping, and in one
    run at the fast corner it landed on a point 23 % low between two normal ones, so each
    temperature is taken from a real start-up instead.
    The step is held at 2 ns, because with gear at a 20 ns step an 8 MHz oscillation of the
    threshold core damped out and the start-up read as flat.
    """
    supply = "pwl(0 0 %g {vdd})" % START_RAMP
    circuit = bench_circuit(dict(supply=supply, start="pwl(0 0 %g {vdd})" % START_RAMP))
    control = [ngspice.CONTROL_HEAD, "option method=gear"]
    for index, temp in enumerate(TEMPERATURES):
        control += ["option temp=%g" % temp, "save %s" % DIODE_CURRENT,
                    "tran 2n %g 0 2n" % START_TIME,
                    "wrdata %s_%d.txt %s" % (name, index, DIODE_CURRENT), "destroy all"]
    control += ["quit", ".endc"]
    return "\n".join(["* bias over temperature", _includes(c), circuit] + control + [".end", ""])


def started_current(t, diode):
    """The diode current at the end of a start-up, which must have settled."""
    return measure.final_value(t, diode, START_WINDOW, START_FLATNESS)


def ramp_stop(ramp):
    return ramp + RESET_CYCLES * plan.REF_PERIOD + TAIL_TIME


def ramp_deck(c, ramp, name):
    release = ramp + START_CYCLES * plan.REF_PERIOD
    supply = "pwl(0 0 %g {vdd})" % ramp
    start = "pwl(0 0 %g {vdd} %g {vdd} %g 0)" % (ramp, release, release + 100e-12)
    circuit = bench_circuit(dict(supply=supply, start=start))
    step = min(ramp / 50, 20e-9)
    # gear, because trap rings step to step on the slowly settling nodes
    control = [ngspice.CONTROL_HEAD, "option method=gear",
               "save %s i(vcore) v(vddbias)" % DIODE_CURRENT,
               "tran %g %g 0 %g" % (step, ramp_stop(ramp), 50e-9),
               "wrdata %s.txt %s i(vcore) v(vddbias)" % (name, DIODE_CURRENT), "quit", ".endc"]
    return "\n".join(["* bias start-up from a supply ramp", _includes(c), circuit] + control + [".end", ""])


def column(data, name):
    for key in data:
        if key.lower() == name.lower():
            return data[key]
    raise ngspice.SimulationError("column %s missing from the simulation output" % name)


def ramp_figures(t, diode, tail, ramp):
    """Start-up after the ramp and the tail current's error at the end of reset, in ns and percent.

    Start-up is judged up to the fall of bias_start, because the bias must have settled
    while the filter is bypassed; the switch's own kick on nbias comes after it.
    """
    diode_final = measure.final_value(t, diode, FINAL_WINDOW, FINAL_FLATNESS)
    tail_final = measure.final_value(t, tail, FINAL_WINDOW, FINAL_FLATNESS)
    bypassed = t <= ramp + START_CYCLES * plan.REF_PERIOD
    startup = measure.settle_time(t[bypassed], diode[bypassed], diode_final, STARTUP_TOLERANCE, ramp)
    reset_end = ramp + RESET_CYCLES * plan.REF_PERIOD
    return startup * 1e9, measure.error_at_pct(t, tail, reset_end, tail_final)


def run():
    c = ngspice.corner()
    work = Path(c.workdir) / "bias"
    figures = {}

    ngspice.run(temperature_deck(c, "temperature"), "temperature", work)
    current = []
    for index in range(len(TEMPERATURES)):
        data = ngspice.read_wrdata(work / ("temperature_%d.txt" % index))
        current.append(started_current(data["time"], column(data, DIODE_CURRENT)))
    current = np.array(current)
    figures["current_spread_pct"] = measure.spread_pct(current)
    figures["current_min_ua"] = float(current.min()) * 1e6
    figures["current_max_ua"] = float(current.max()) * 1e6

    startups, errors = [], []
    for label, ramp in RAMPS.items():
        name = "ramp_" + label
        ngspice.run(ramp_deck(c, ramp, name), name, work)
        data = ngspice.read_wrdata(work / (name + ".txt"))
        # the supply source's current is negative while it delivers
        startup, error = ramp_figures(data["time"], column(data, DIODE_CURRENT), -column(data, "i(vcore)"), ramp)
        figures["startup_%s_ns" % label] = startup
        startups.append(startup)
        errors.append(error)
    figures["startup_ns"] = max(startups)
    figures["nbias_settle_error_pct"] = max(errors)
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run())
