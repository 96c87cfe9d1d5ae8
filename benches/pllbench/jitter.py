import argparse
import csv
import json
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "pllbench"

from pllbench import measure, ngspice, plan, swaps, vco  # noqa: E402

sys.path.insert(0, str(ngspice.project_root() / "model"))

import jitter as budget  # noqa: E402
import loop_equations  # noqa: E402

SETTLE_CYCLES = 10
STEPS_PER_CYCLE = 400
KICKS = 48
KICK_SPACING = 5
KICK_CHARGE = 3e-15
KICK_WIDTH = 10e-12
KICK_OPTIONS = "option reltol=1e-4\n"
NODE_CURRENT = 1e-6
STATES = 16
NUDGE_CURRENT = 2e-6
NUDGE_TARGET = 5e-3
NUDGE_MOVE = (1e-3, 20e-3)
NUDGE_CONDITION = 1e3
LINES = ("ntail", "ptail", "nfix", "pfix")
NUDGE_VOLTAGE = 10e-3
SENSITIVITY_CYCLES = 40
NOISE_SWEEP = "dec 10 1e4 1e8"
TUNE_RUNS = 4
# both pump sides are on for the detector's reset pulse, taken at the 300 ps top of its row
PUMP_ON = 300e-12
USABLE_GAIN = (plan.USABLE_G[0], plan.TARGET_G, plan.USABLE_G[1])


def copy_circuit(name, vctrl, run_source="runsrc"):
    """One oscillator group with its own bias, its divider and the output load."""
    return """
* copy {n}, with its own run buffer, because ring ripple on a shared run net slows every copy
xrunbuf_{n} {r} 0 0 logic logic run_{n} sky130_fd_sc_hd__buf_2
cwire_run_{n} run_{n} 0 20f $ the wire load that pll_core gives run until drawn
vctrl_{n} ctrl_{n} 0 dc {v:.6f}
xbias_{n} vdd 0 vdd nbias_{n} pbias_{n} vcal_{n} taplo_{n} taphi_{n} edgelo_{n} edgehi_{n} pll_bias
cwire_nbias_{n} nbias_{n} 0 20f $ the wire load that pll_core gives nbias until drawn
xosc_{n} ctrl_{n} nbias_{n} 0 run_{n} band0 band1 band2 band3 band4 clk_{n} vdd 0 pll_osc
xdiv_{n} clk_{n} run_{n} q_{n} qb_{n} vdd 0 pll_div2
cload_{n} clk_{n} 0 200f
""".format(n=name, v=vctrl, r=run_source)


def common_circuit(c, band):
    bits = "\n".join("vband%d band%d 0 dc %g" % (k, k, c.vdd if band >> k & 1 else 0.0)
                     for k in range(plan.BAND_BITS))
    return """
* supplies and band
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
%s

* run edge, buffered in each copy
vrunsrc runsrc 0 pulse(0 {vdd} %g 50p 50p 1 2)
""" % (bits, vco.RUN_EDGE)


def deck(c, band, title, circuits, control):
    return "\n".join(["* " + title, ngspice.includes(c, analog=["pll_osc"]), common_circuit(c, band)]
                     + circuits + [ngspice.CONTROL_HEAD, control, "quit", ".endc", ".end", ""])


def transient(period, cycles, outputs, name, steps=STEPS_PER_CYCLE):
    step = period / steps
    stop = vco.RUN_EDGE + (SETTLE_CYCLES + cycles) * period
    return "option method=trap\ntran %g %g 0 %g\nwrdata %s.txt %s" % (step, stop, step, name, outputs)


def rises(c, data, node):
    return measure.edges(data["time"], data["v(%s)" % node], 0.5 * c.vdd, "rise")


def settled(edges, period):
    return edges[edges > vco.RUN_EDGE + SETTLE_CYCLES * period]


# lock point on the deck's own bias

def frequency_at(c, band, vctrl, workdir, name, steps=100, options=""):
    period = 1 / plan.TARGET
    text = deck(c, band, "oscillator frequency", [copy_circuit("a", vctrl)],
                options + transient(period, 24, "v(clk_a)", name, steps=steps))
    ngspice.run(text, name, workdir)
    data = ngspice.read_wrdata(Path(workdir) / (name + ".txt"))
    edges = settled(rises(c, data, "clk_a"), period)
    if edges.size < 16:
        raise ngspice.SimulationError("%s: %d clk_out edges, the ring did not run" % (name, edges.size))
    return measure.frequency(edges)


def lock_point(c, workdir, start):
    """Control voltage at which a band runs at 1.2 GHz with pll_bias, from start, a band and a voltage near it."""
    band, v0 = start
    f0 = frequency_at(c, band, v0, workdir, "tune0")
    v1 = v0 + (0.02 if f0 < plan.TARGET else -0.02)
    f1 = frequency_at(c, band, v1, workdir, "tune1")
    for run in range(2, TUNE_RUNS + 2):
        v2 = v1 + (plan.TARGET - f1) * (v1 - v0) / (f1 - f0)
        v0, f0 = v1, f1
        v1, f1 = v2, frequency_at(c, band, v2, workdir, "tune%d" % run)
        if abs(f1 / plan.TARGET - 1) < 1e-3:
            return band, v1, f1
    raise ngspice.SimulationError("band %d: 1.2 GHz not reached within 0.1 %% in %d runs"
                                  % (band, TUNE_RUNS + 2))


# sensitivities to the gate lines and to vctrl

def mean_over(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def line_probes():
    lines = ["* unit AC current into each copy's own line"]
    lines += ["iprobe_%s 0 xosc_%s.%s dc 0 ac 1" % (line, line, line) for line in LINES]
    return "\n".join(lines) + "\n"


def line_resistances(c, band, vlock, workdir):
    """Small-signal resistance of each gate line at the transient's starting point, from a 1 Hz AC run."""
    circuits = [copy_circuit(line, vlock) for line in LINES] + [line_probes()]
    control = ["option sparse", "ac lin 1 1 1"]
    for line in LINES:
        control += ["let z_%s = real(v(xosc_%s.%s))" % (line, line, line), "print z_%s" % line]
    log = ngspice.run(deck(c, band, "gate line resistance", circuits, "\n".join(control)), "lines", workdir)
    found = ngspice.measures(log, ["z_" + line for line in LINES])
    return {line: found["z_" + line] for line in LINES}


def nudge_currents(resistances):
    """Nudge of each line, sized from its own resistance to move it by about 5 mV, at most 2 uA."""
    currents = {}
    for line in LINES:
        resistance = resistances.get(line)
        if resistance is None or not (math.isfinite(resistance) and resistance > 0):
            raise ngspice.SimulationError("gate line %s has no usable resistance (%r)" % (line, resistance))
        currents[line] = min(NUDGE_CURRENT, NUDGE_TARGET / resistance)
    return currents


def nudge_circuit(currents):
    lines = ["* small steady currents into each gate line of its own copy and into p0"]
    lines += ["inudge_%s 0 xosc_%s.%s dc %.6e" % (line, line, line, currents[line]) for line in LINES]
    lines.append("inudge_node 0 xosc_node.p0 dc %g" % NODE_CURRENT)
    return "\n".join(lines) + "\n"


def nudge_moves(volts):
    """Move of every line (columns) under each line's nudge (rows), from the mean line voltages."""
    return np.array([[volts[(nudged, line)] - volts[("base", line)] for line in LINES] for nudged in LINES])


def line_sensitivities(moves, shifts):
    """Frequency per volt on each gate line, solved from the nudged copies.

    A nudge moves other lines too (ntail drives ptail through xpref), so the lines are separated
    by a solve. Each nudge must move its own line by 1 to 20 mV, and the nudges must not move the
    lines together.
    """
    moves = np.asarray(moves, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if moves.shape != (len(LINES), len(LINES)) or shifts.shape != (len(LINES),):
        raise ngspice.SimulationError("nudge moves of shape %s and shifts of shape %s"
                                      % (moves.shape, shifts.shape))
    if not (np.all(np.isfinite(moves)) and np.all(np.isfinite(shifts))):
        raise ngspice.SimulationError("nudge moves or shifts are not finite")
    own = np.abs(np.diag(moves))
    for line, move in zip(LINES, own):
        if not NUDGE_MOVE[0] <= move <= NUDGE_MOVE[1]:
            raise ngspice.SimulationError("the %s nudge moved %s by %.3g mV, outside %g to %g mV"
                                          % (line, line, 1e3 * move, 1e3 * NUDGE_MOVE[0], 1e3 * NUDGE_MOVE[1]))
    condition = np.linalg.cond(moves / own[:, None])
    if not condition < NUDGE_CONDITION:
        raise ngspice.SimulationError("the nudges do not separate the gate lines (condition %.3g)" % condition)
    return dict(zip(LINES, (float(k) for k in np.linalg.solve(moves, shifts))))


def sensitivities(c, band, vlock, frequency, workdir, cycles=SENSITIVITY_CYCLES):
    period = 1 / frequency
    copies = {"base": vlock}
    copies.update((line, vlock) for line in LINES)
    copies.update({"node": vlock, "low": vlock - NUDGE_VOLTAGE, "high": vlock + NUDGE_VOLTAGE})
    currents = nudge_currents(line_resistances(c, band, vlock, workdir))
    circuits = [copy_circuit(name, v) for name, v in copies.items()] + [nudge_circuit(currents)]
    watched = ("base",) + LINES
    outputs = " ".join(["v(clk_%s)" % name for name in copies]
                       + ["v(xosc_%s.%s)" % (name, line) for name in watched for line in LINES])
    ngspice.run(deck(c, band, "gate line and control sensitivity", circuits,
                     transient(period, cycles, outputs, "sensitivity", steps=200)),
                "sensitivity", workdir)
    data = ngspice.read_wrdata(Path(workdir) / "sensitivity.txt")

    freq = {name: measure.frequency(settled(rises(c, data, "clk_" + name), period)) for name in copies}
    start = vco.RUN_EDGE + SETTLE_CYCLES * period
    volts = {(name, line): mean_over(data["time"], data["v(xosc_%s.%s)" % (name, line)], start, data["time"][-1])
             for name in watched for line in LINES}
    moves = nudge_moves(volts)
    k = line_sensitivities(moves, [freq[line] - freq["base"] for line in LINES])
    result = {"k_" + line: k[line] for line in LINES}
    result.update({line + "_v": volts[("base", line)] for line in LINES})
    result.update({line + "_move_v": float(moves[n, n]) for n, line in enumerate(LINES)})
    result.update({line + "_nudge_a": currents[line] for line in LINES})
    result.update({
        "gain": (freq["high"] - freq["low"]) / (2 * NUDGE_VOLTAGE),
        "node_mean_isf": 2 * math.pi * (freq["node"] - freq["base"]) / NODE_CURRENT,
        "frequency": freq["base"],
    })
    return result


# impulse sensitivity from charge kicks

def kick_times(start, period, kicks=KICKS, spacing=KICK_SPACING):
    spacing = (spacing + 1.0 / kicks) * period
    return start + np.arange(kicks) * spacing


def kick_source(times, charge=KICK_CHARGE):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += ["%.6e 0" % (t - KICK_WIDTH / 2), "%.6e %.6e" % (t, peak), "%.6e 0" % (t + KICK_WIDTH / 2)]
    return "* charge kicks into p0 of the kicked copy\nikick 0 xosc_kick.p0 pwl(%s)\n" % " ".join(points)


def impulse_sensitivity(c, band, vlock, workdir, charge=KICK_CHARGE, kicks=KICKS, spacing=KICK_SPACING):
    # the kicks step through the cycle only if the period comes from the same time step and tolerance
    period = 1 / frequency_at(c, band, vlock, workdir, "period", STEPS_PER_CYCLE, KICK_OPTIONS)
    start = vco.RUN_EDGE + (SETTLE_CYCLES + 3) * period
    times = kick_times(start, period, kicks, spacing)
    cycles = int(math.ceil((times[-1] - vco.RUN_EDGE) / period)) + spacing - SETTLE_CYCLES
    circuits = [copy_circuit("ref", vlock), copy_circuit("kick", vlock), kick_source(times, charge)]
    outputs = "v(clk_ref) v(clk_kick) v(xosc_kick.p0) v(xosc_ref.p0) v(xosc_ref.p1) v(xosc_ref.p2)"
    ngspice.run(deck(c, band, "ring impulse sensitivity", circuits,
                     KICK_OPTIONS + transient(period, cycles, outputs, "kicks")),
                "kicks", workdir)
    data = ngspice.read_wrdata(Path(workdir) / "kicks.txt")

    reference = settled(rises(c, data, "clk_ref"), period)
    kicked = settled(rises(c, data, "clk_kick"), period)
    count = min(reference.size, kicked.size)
    period = float(np.mean(np.diff(reference)))
    phases, sensitivity = budget.isf_from_edges(reference[:count], kicked[:count], times, charge,
                                                period, rises(c, data, "xosc_kick.p0"))
    return data, phases, sensitivity, period


def node_offsets(c, data, period):
    """Delay of p1 and p2 after p0, in periods, from their rising edges."""
    p0 = settled(rises(c, data, "xosc_ref.p0"), period)
    offsets = [0.0]
    for node in ("p1", "p2"):
        edges = settled(rises(c, data, "xosc_ref." + node), period)
        delays = [((e - p0[p0 <= e][-1]) / period) % 1.0 for e in edges[-10:]]
        offsets.append(float(np.median(delays)))
    return offsets


def cycle_states(c, data, period):
    """Ring node voltages at evenly spread phases of the last full cycle of the unkicked copy."""
    p0 = settled(rises(c, data, "xosc_ref.p0"), period)
    origin = p0[-2]
    phases = np.arange(STATES) / STATES
    t = data["time"]
    states = [[float(np.interp(origin + x * period, t, data["v(xosc_ref.%s)" % node]))
               for node in ("p0", "p1", "p2")] for x in phases]
    return phases, states


# device noise at the cycle's bias points

def noise_control(states, outputs, name):
    # the spectra are the plot before the integrated noise that each analysis leaves current
    lines = ["option sparse"]
    for s, volts in enumerate(states):
        lines += ["alter vforce%d dc=%.6f" % (k, v) for k, v in enumerate(volts)]
        for output in outputs:
            lines += ["noise v(%s) vnin %s 1" % (output, NOISE_SWEEP), "setplot previous",
                      "wrdata %s_%d_%s.txt all" % (name, s, output)]
        lines += ["ac lin 1 1e8 1e8", "let cnode%d = -imag(i(vforce0))/(2*pi*1e8)" % s, "print cnode%d" % s]
    return "\n".join(lines)


def noise_circuit(vlock, sens):
    """The noise copy, run high from DC as in operation, with its ring nodes forced."""
    chain = ["ftail_%s" % line for line in LINES[:-1]] + ["ftail"]
    sources = ["eline_%s %s %s xosc_noise.%s 0 %.6e" % (line, chain[n], chain[n - 1] if n else "0", line,
                                                          sens["k_" + line])
               for n, line in enumerate(LINES)]
    return copy_circuit("noise", vlock, "runhigh") + """
* run high at the operating point, as in operation
vrunhigh runhigh 0 dc {vdd}

* ring nodes forced to a state of the cycle, their currents sensed
vforce0 xosc_noise.p0 0 dc 0 ac 1
vforce1 xosc_noise.p1 0 dc 0
vforce2 xosc_noise.p2 0 dc 0
hsense0 sense0 0 vforce0 1
hsense1 sense1 0 vforce1 1
hsense2 sense2 0 vforce2 1

* frequency deviation from the four gate lines, in Hz
%s

* input of the noise analysis, not connected to the circuit
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
""" % "\n".join(sources)


def noise_states(c, band, vlock, states, sens, workdir):
    outputs = ("sense0", "sense1", "sense2", "ftail")
    text = ngspice.run(deck(c, band, "device noise at the cycle's bias points", [noise_circuit(vlock, sens)],
                            noise_control(states, outputs, "noise")), "noise", workdir)
    if "Using SPARSE" not in text or "KLU" in text.replace("Compiled with KLU", ""):
        raise ngspice.SimulationError("noise deck did not run on the sparse solver")
    capacitance = ngspice.measures(text, ["cnode%d" % s for s in range(len(states))])
    spectra = {}
    for s in range(len(states)):
        for output in outputs:
            spectra[(s, output)] = budget.read_noise(Path(workdir) / ("noise_%d_%s.txt" % (s, output)))
    return spectra, [capacitance["cnode%d" % s] for s in range(len(states))]


# pump noise with both sides on

def pump_noise(c, vlock, code, workdir):
    """Output current noise of the pump with up and dn both high and its output held at the lock voltage."""
    bits = "\n".join("vicp%d icp%d 0 dc %g" % (k, k, c.vdd if code >> k & 1 else 0.0) for k in range(4))
    circuit = """
* supply and static controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 dc 0
vsel0 vsel0 0 dc 0
vsel1 vsel1 0 dc 0
vup up 0 dc {vdd}
vupb upb 0 dc 0
vdn dn 0 dc {vdd}
vdnb dnb 0 dc 0
%s

* pump group with its output held
xbias vdd 0 en nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias
xcp up upb dn dnb en icp0 icp1 icp2 icp3 nbias pbias idle out vdd 0 pll_cp
xamp out vcal vedge_lo vedge_hi vsel0 vsel1 preset nbias idle out mid vdd 0 pll_cp_amp
xfilter out mid idle 0 pll_filter
vforce out 0 dc %.6f
hsense sense 0 vforce 1

* input of the noise analysis, not connected to the circuit
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
""" % (bits, vlock)
    control = "\n".join(["option sparse",
                         "op", "let both = i(vforce)", "print both",
                         "alter vdn dc=0", "alter vdnb dc=%g" % c.vdd, "op", "let source = i(vforce)",
                         "print source", "alter vdn dc=%g" % c.vdd, "alter vdnb dc=0",
                         "noise v(sense) vnin %s 1" % NOISE_SWEEP, "setplot previous", "wrdata pump.txt all"])
    text = "\n".join(["* pump noise", ngspice.includes(c), circuit, ngspice.CONTROL_HEAD, control,
                      "quit", ".endc", ".end", ""])
    log = ngspice.run(text, "pump", workdir)
    currents = ngspice.measures(log, ["both", "source"])
    # the pump current follows vdd/R over corners, so only a gross error is caught here
    expected = code * plan.CODE_STEP
    if not 0.6 < abs(currents["source"]) / expected < 1.6 or abs(currents["both"]) > 0.1 * expected:
        raise ngspice.SimulationError("pump not on as set: %.3g A with up alone, %.3g A with both, code %d"
                                      % (currents["source"], currents["both"], code))
    freq, columns = budget.read_noise(Path(workdir) / "pump.txt")
    devices = budget.device_densities(columns)
    white = sum(w for w, fl in devices.values())
    flicker = sum(fl for w, fl in devices.values())
    return freq, white, flicker, abs(currents["source"])


# filter at the corner

def filter_values(c, workdir):
    """R, C1 and C2 of pll_filter at this corner, from its admittance at a low and a high frequency."""
    low, middle, high = 1e3, 4e5, 1e9
    text = "\n".join([
        "* loop filter admittance", ".include %s" % c.header,
        ".include %s" % (ngspice.project_root() / "analog" / "pll_filter.spice"),
        "vdrive drive 0 dc 0.9 ac 1", "xfilter drive mid idle 0 pll_filter", "vidle idle 0 dc 0.9",
        ngspice.CONTROL_HEAD, "option sparse"]
        + ["ac lin 1 %g %g\nlet y%d = -i(vdrive)\nprint real(y%d) imag(y%d)" % (f, f, k, k, k)
           for k, f in enumerate((low, middle, high))]
        + ["quit", ".endc", ".end", ""])
    log = ngspice.run(text, "filter", workdir)
    values = []
    for k in range(3):
        found = [line for line in log.splitlines() if line.strip().startswith("real(y%d)" % k)
                 or line.strip().startswith("imag(y%d)" % k)]
        if len(found) != 2:
            raise ngspice.SimulationError("filter admittance %d missing from the log" % k)
        values.append(complex(float(found[0].split("=")[1]), float(found[1].split("=")[1])))
    return measure.fit_filter(values, (low, middle, high))


# budget

def ring_devices(spectra, states, offsets, phases, sensitivity, f, clipped=None):
    """Free-running L(f) of every device that feeds a ring node, by its node's ISF."""
    per_device = {}
    nodes = ("sense0", "sense1", "sense2")
    for n, output in enumerate(nodes):
        gamma = budget.periodic_interp(np.arange(len(states)) / len(states) - offsets[n], phases, sensitivity)
        white, flicker = {}, {}
        for s in range(len(states)):
            freq, columns = spectra[(s, output)]
            for device, (w, fl) in budget.device_densities(columns, clipped).items():
                if budget.group_of(device) in ("V-I converter", "bias"):
                    continue
                white.setdefault(device, [None] * len(states))[s] = np.interp(f, freq, w)
                flicker.setdefault(device, [None] * len(states))[s] = np.interp(f, freq, fl)
        for device in white:
            if any(row is None for row in white[device]):
                raise budget.BudgetError("%s is missing from some states" % device)
            level = budget.device_phase_noise(f, gamma, np.array(white[device]), np.array(flicker[device]))
            per_device[device] = per_device.get(device, 0.0) + level
    return per_device


def tail_devices(spectra, states, f, clipped=None):
    """Free-running L(f) of the bias and V-I devices, from the frequency noise they put on the tail gates."""
    per_device = {}
    for s in range(len(states)):
        freq, columns = spectra[(s, "ftail")]
        for device, (w, fl) in budget.device_densities(columns, clipped).items():
            if budget.group_of(device) not in ("V-I converter", "bias"):
                continue
            density = np.interp(f, freq, w + fl) / len(states)
            per_device[device] = per_device.get(device, 0.0) + density
    return {device: budget.frequency_noise_phase_noise(f, density) for device, density in per_device.items()}


def offsets_grid():
    decades = np.log10(budget.BAND)
    return np.logspace(decades[0], decades[1], 121)


def run_budget(corner_name, workdir, temperature, kick_charge=KICK_CHARGE):
    """The budget outside sign-off, on a header and netlist of its own."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / ("%s.spice" % corner_name)
    ngspice.write_header(corner_name, header)
    netlist = swaps.write_netlist(workdir / "blocks.spice", set(swaps.BLOCKS))
    c = ngspice.Corner(corner_name, ngspice.CORNERS[corner_name][3], header, netlist, workdir)
    return estimate(c, temperature, workdir, kick_charge)


def estimate(c, temperature, workdir, kick_charge=KICK_CHARGE, kicks=KICKS, spacing=KICK_SPACING,
             cycles=SENSITIVITY_CYCLES, start=None, code=None):
    """The budget at corner c, as a command bench with the header and netlist it was handed.

    kicks and spacing set the charge kicks of the ISF, cycles the length of the sensitivity run.
    start, a band and a voltage near its lock point, and code, the pump code that the logic runs
    that band at, come from the logic's run where there is one; without them the band search and
    gain calibration are run on this ring.
    """
    workdir = Path(workdir)
    if (start is None) != (code is None):
        raise ngspice.SimulationError("the budget needs both the band and the pump code, or neither")
    if start is None:
        choice = vco.logic_choice(c)
        start, code = (choice.band, vco.lock_voltage(c, choice.band, plan.TARGET)), choice.code
    band, vlock, f_lock = lock_point(c, workdir / "tune", start)
    sens = sensitivities(c, band, vlock, f_lock, workdir / "sensitivity", cycles)
    data, phases, sensitivity, period = impulse_sensitivity(c, band, vlock, workdir / "kicks", kick_charge, kicks,
                                                              spacing)
    offsets = node_offsets(c, data, period)
    state_phases, states = cycle_states(c, data, period)
    spectra, capacitance = noise_states(c, band, vlock, states, sens, workdir / "noise")
    resistance, c1, c2 = filter_values(c, workdir / "filter")

    f = offsets_grid()
    clipped = []
    ring = ring_devices(spectra, states, offsets, phases, sensitivity, f, clipped)
    tail = tail_devices(spectra, states, f, clipped)
    sources = dict(ring)
    sources.update(tail)
    oscillator = sum(sources.values())

    pump_freq, pump_white, pump_flicker, pump_current = pump_noise(c, vlock, code, workdir / "pump")
    loop_model = loop_equations.Loop(current=pump_current, resistance=resistance, c1=c1, c2=c2,
                                     gain=sens["gain"], ratio=plan.RATIO)

    def loop_sources(model):
        resistor = budget.resistor_phase_noise(model, f, temperature)
        pump = budget.pump_phase_noise(model, f, np.interp(f, pump_freq, pump_white),
                                       np.interp(f, pump_freq, pump_flicker), PUMP_ON / plan.REF_PERIOD)
        return resistor, pump

    resistor, pump = loop_sources(loop_model)
    output = budget.closed_loop(loop_model, f, oscillator) + resistor + pump
    carrier = 1 / period
    jitter = budget.integrated_jitter(f, output, carrier)

    q_max = float(np.mean(capacitance)) * c.vdd
    gamma_rms, gamma_dc = budget.isf_figures(phases, sensitivity, q_max)
    groups = {}
    for device, level in sources.items():
        groups[budget.group_of(device)] = groups.get(budget.group_of(device), 0.0) + level

    def share(level, model=loop_model):
        return budget.integrated_jitter(f, budget.closed_loop(model, f, np.maximum(level, 1e-300)), carrier)

    shares = {name: share(level) for name, level in groups.items()}
    device_shares = {device: share(level) for device, level in sources.items()}
    by_gain = {}
    for g in USABLE_GAIN:
        model = loop_equations.with_gain(loop_model, g)
        level = budget.closed_loop(model, f, oscillator) + sum(loop_sources(model))
        by_gain["%.2f" % g] = budget.integrated_jitter(f, level, carrier) * 1e12
    ring_only = sum(level for device, level in sources.items() if device in ring)
    without_bias = oscillator - sum(level for device, level in sources.items()
                                    if budget.group_of(device) == "bias")

    def at_mhz(level):
        return float(budget.dbc(max(float(np.interp(1e6, f, level)), 1e-300)))

    def name_of(device):
        return budget.short_name(device).replace("_noise", "")

    result = {
        "corner": c.name,
        "band": band,
        "vlock_v": vlock,
        "carrier_hz": carrier,
        "kick_charge_c": kick_charge,
        "kicks": kicks,
        "kick_spacing_periods": spacing,
        "sensitivity_cycles": cycles,
        "node_capacitance_f": float(np.mean(capacitance)),
        "q_max_c": q_max,
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "node_offsets": offsets,
        "k_ntail_hz_per_v": sens["k_ntail"],
        "k_ptail_hz_per_v": sens["k_ptail"],
        "k_nfix_hz_per_v": sens["k_nfix"],
        "k_pfix_hz_per_v": sens["k_pfix"],
        "line_voltages_v": {line: sens[line + "_v"] for line in LINES},
        "nudge_currents_a": {line: sens[line + "_nudge_a"] for line in LINES},
        "nudge_moves_v": {line: sens[line + "_move_v"] for line in LINES},
        "gain_hz_per_v": sens["gain"],
        "icp_code": code,
        "resistance_ohm": resistance,
        "c1_f": c1,
        "c2_f": c2,
        "loop_gain": loop_model.loop_gain(),
        "crossover_hz": loop_model.crossover(),
        "phase_margin_deg": loop_model.phase_margin(),
        "isf_mean_from_kicks_rad_per_c": budget.periodic_mean(phases, sensitivity),
        "isf_mean_from_node_current_rad_per_c": sens["node_mean_isf"],
        "ring_phase_noise_1mhz_dbc": at_mhz(oscillator),
        "ring_devices_phase_noise_1mhz_dbc": at_mhz(ring_only),
        "group_phase_noise_1mhz_dbc": {name: at_mhz(level) for name, level in groups.items()},
        "jitter_ps": jitter * 1e12,
        "negative_thermal_noise_devices": sorted(set(name_of(device) for device in clipped)),
        "jitter_without_bias_ps": budget.integrated_jitter(
            f, budget.closed_loop(loop_model, f, without_bias) + resistor + pump, carrier) * 1e12,
        "resistor_jitter_ps": budget.integrated_jitter(f, resistor, carrier) * 1e12,
        "pump_current_a": pump_current,
        "pump_jitter_ps": budget.integrated_jitter(f, pump, carrier) * 1e12,
        "jitter_by_loop_gain_ps": by_gain,
        "group_jitter_ps": {name: value * 1e12 for name, value in shares.items()},
        "largest_devices_ps": {name_of(d): device_shares[d] * 1e12
                               for d in sorted(device_shares, key=device_shares.get, reverse=True)[:8]},
    }
    with open(workdir / "isf.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["phase", "gamma"])
        for x, g in sorted(zip(phases, sensitivity * q_max)):
            out.writerow(["%.4f" % x, "%.5f" % g])
    with open(workdir / "phase_noise.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        names = sorted(groups)
        out.writerow(["offset_hz", "free_running_dbc", "output_dbc", "filter_resistor_dbc", "pump_dbc"]
                     + names)
        for k, offset in enumerate(f):
            levels = [oscillator[k], output[k], resistor[k], pump[k]] + [groups[n][k] for n in names]
            out.writerow(["%.6g" % offset] + ["%.2f" % budget.dbc(max(level, 1e-300)) for level in levels])
    (workdir / "budget.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def plot(workdir, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(Path(workdir) / "phase_noise.csv") as handle:
        rows = list(csv.reader(handle))
    names, values = rows[0], np.array([[float(x) for x in row] for row in rows[1:]])
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    middle = int(np.argmin(np.abs(values[:, 0] - 1e6)))
    colours = iter(["C0", "C1", "C2", "C4", "C5", "C6", "C8", "C9", "C7"])
    for index, name in enumerate(names[1:], 1):
        label = name.replace("_dbc", "").replace("_", " ")
        # sources far under the total only crowd the plot
        if label not in ("free running", "output") and values[middle, index] < values[middle, 1] - 60:
            continue
        colour, width, line = {"free running": ("k", 1.5, "--"), "output": ("C3", 2.0, "-")}.get(
            label, (next(colours), 1.0, "-"))
        axes.semilogx(values[:, 0], values[:, index], color=colour, linewidth=width, linestyle=line,
                      label=label)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_ylim(bottom=max(values[:, 1:].min() - 5, -170))
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    parser = argparse.ArgumentParser(description="random jitter estimate of the oscillator group at 1.2 GHz")
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", default=None, help="run folder")
    parser.add_argument("--plot", default=None, help="phase noise plot to write")
    parser.add_argument("--kick-fc", type=float, default=KICK_CHARGE * 1e15, help="charge of each kick in fC")
    parser.add_argument("--run", default="make jitter", help="command named in the plot title")
    args = parser.parse_args(argv)
    workdir = Path(args.dir) if args.dir else ngspice.project_root() / "build" / "jitter" / args.corner
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = run_budget(args.corner, workdir, ngspice.CORNERS[args.corner][4], args.kick_fc * 1e-15)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(json.dumps(result, indent=2))
    if args.plot:
        title = "estimate, extracted ring, %s, %.2f GHz, %s" % (args.corner, result["carrier_hz"] / 1e9,
                                                                   args.run)
        plot(workdir, args.plot, title)
    print("estimate on the extracted ring and banks, not a simulated random jitter; cpu %.0f s, %.0f s, run folder %s"
          % (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, time.time() - started,
             workdir), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
