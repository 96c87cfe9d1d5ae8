import math
import re
import sys
from pathlib import Path

import numpy as np

from pllbench import loop, measure, ngspice, plan, vco

RUN_SPAN = 2.5e-6
SETTLE = 0.2e-6
PHASE_SPAN = 2e-6
FINAL_SPAN = 0.5e-6
WINDOW_PERIODS = 4

# time step
# at ff and -40 c the sharper edges leave the trapezoidal step's phase error wandering by 0.005 % over
# hundreds of ns at 50 steps a period (0.07 and 0.12 ns of phase from two runs of one deck), where
# 100 steps hold it within 0.0002 %; tt and slow stay within 0.0001 % at 50
STEPS_PER_CYCLE = 50
CORNER_STEPS = {"fast": 100}

# instances from the bench down to pll_vtoi
HIERARCHY = ("xosc", "xvtoi")

# filtered lines of pll_vtoi: the line, the reference side of its resistor, and the device whose
# gm/Id turns the line's residual into current
LINES = (
    ("nbias_filtered", "nbias", "xpfix_sink"),
)


def _check_rises(rises):
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise measure.MeasureError("rises must be a 1-d array of finite times")
    if np.any(np.diff(rises) <= 0):
        raise measure.MeasureError("rises must increase")
    return rises


def window_frequencies(rises, periods=WINDOW_PERIODS):
    """Start, end and mean frequency of each run of whole periods, one after another."""
    rises = _check_rises(rises)
    if periods < 1 or rises.size < periods + 1:
        raise measure.MeasureError("need more than %d rises for a window" % periods)
    first = np.arange(0, rises.size - periods, periods)
    start, stop = rises[first], rises[first + periods]
    return start, stop, periods / (stop - start)


def final_frequency(rises, stop, span):
    """Mean frequency over the last span before stop; the rises must cover it."""
    rises = _check_rises(rises)
    inside = rises[(rises >= stop - span) & (rises <= stop)]
    if inside.size < 3:
        raise measure.MeasureError("fewer than three rises in the final %.3g s" % span)
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    if inside[0] - (stop - span) > 2 * period or stop - inside[-1] > 2 * period:
        raise measure.MeasureError("the rises stop short of the final window")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def frequency_error_pct(rises, run, settle, final, periods=WINDOW_PERIODS):
    """Largest |f/final - 1| in percent over the windows that start settle or later after run."""
    if not (final > 0 and math.isfinite(final)):
        raise measure.MeasureError("final frequency must be finite and positive")
    start, _, freq = window_frequencies(rises, periods)
    late = start >= run + settle
    if not late.any():
        raise measure.MeasureError("no window starts %.3g s after run" % settle)
    return float(100.0 * np.max(np.abs(freq[late] / final - 1.0)))


def phase_integral(rises, run, span, final):
    """Integral of f/final - 1 from the first rise after run to the last rise within span of run, in s.

    Over whole periods the integral is the count of periods over final, less the time they took.
    """
    if not (final > 0 and math.isfinite(final)):
        raise measure.MeasureError("final frequency must be finite and positive")
    rises = _check_rises(rises)
    after = rises[rises > run]
    if after.size < 2:
        raise measure.MeasureError("fewer than two rises after run")
    inside = after[after <= run + span]
    period = 1.0 / final
    if inside.size < 2 or run + span - inside[-1] > 2 * period:
        raise measure.MeasureError("the rises do not reach %.3g s after run" % span)
    return float((inside.size - 1) / final - (inside[-1] - inside[0]))


def line_bound(terms):
    """Relative frequency error still to come: the sum of gm/Id times |residual| over the lines."""
    terms = list(terms)
    if not terms:
        raise measure.MeasureError("no filtered lines to bound")
    total = 0.0
    for gm_over_id, residual in terms:
        if not (math.isfinite(gm_over_id) and math.isfinite(residual)) or gm_over_id <= 0:
            raise measure.MeasureError("gm/Id %r and residual %r must be finite, gm/Id positive"
                                       % (gm_over_id, residual))
        total += gm_over_id * abs(residual)
    return total


def figures_of(rises, run, stop, terms):
    """Drift figures from the clk_out rises and the filtered lines' (gm/Id, residual) at the end."""
    final = final_frequency(rises, stop, FINAL_SPAN)
    bound = line_bound(terms)
    error = frequency_error_pct(rises, run, SETTLE, final)
    phase = phase_integral(rises, run, PHASE_SPAN, final)
    early = phase_integral(rises, run, SETTLE, final)
    return {
        "freq_error_pct": error + 100.0 * bound,
        "phase_integral_ns": 1e9 * (abs(phase) + bound * PHASE_SPAN),
        "line_bound_pct": 100.0 * bound,
        "simulated_error_pct": error,
        "simulated_phase_ns": 1e9 * phase,
        "phase_first_200ns_ns": 1e9 * early,
        "f_final_ghz": 1e-9 * final,
    }


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _element(line):
    """Name, nets and model or cell of an x line, without its parameters."""
    tokens = [t for t in line.split() if "=" not in t]
    return tokens[0], tokens[1:-1], tokens[-1]


def subcircuits(texts):
    """Ports and x elements of every subcircuit defined in the netlist texts, by lower-case name."""
    cells = {}
    for text in texts:
        current = None
        for line in _logical_lines(text):
            if line.startswith(".subckt"):
                tokens = [t for t in line.split() if "=" not in t]
                if len(tokens) < 2:
                    raise ngspice.SimulationError("unreadable subcircuit line: %s" % line)
                if tokens[1] in cells:
                    raise ngspice.SimulationError("subcircuit %s is defined twice" % tokens[1])
                current = {"ports": tokens[2:], "elements": []}
                cells[tokens[1]] = current
            elif line.startswith(".ends"):
                current = None
            elif current is not None and line.startswith("x"):
                current["elements"].append(_element(line))
    return cells


def top_elements(text):
    """x elements of a deck outside every subcircuit."""
    return [_element(line) for line in _logical_lines(re.sub(r"(?ims)^\s*\.subckt.*?^\s*\.ends.*?$", "", text))
            if line.startswith("x")]


def hierarchy(cells, top, chain=HIERARCHY):
    """(instance, cell, nets) for each instance of the chain, from the bench down."""
    levels, elements = [], top
    for name in chain:
        found = [e for e in elements if e[0] == name]
        if len(found) != 1:
            raise ngspice.SimulationError("instance %s not found once in the netlist" % name)
        _, nets, cell = found[0]
        if cell not in cells:
            raise ngspice.SimulationError("%s: subcircuit %s is not defined" % (name, cell))
        if len(nets) != len(cells[cell]["ports"]):
            raise ngspice.SimulationError("%s: %d nets for the %d ports of %s"
                                          % (name, len(nets), len(cells[cell]["ports"]), cell))
        levels.append((name, cell, nets))
        elements = cells[cell]["elements"]
    return levels


def node_name(cells, levels, local):
    """ngspice name of a net of the last cell of levels, taken up through every port it is on."""
    cell = cells[levels[-1][1]]
    known = set(cell["ports"]).union(*(set(nets) for _, nets, _ in cell["elements"]))
    if local not in known:
        raise ngspice.SimulationError("no net %s in %s" % (local, levels[-1][1]))
    depth, name = len(levels), local
    while depth and name in cells[levels[depth - 1][1]]["ports"]:
        _, cell_name, nets = levels[depth - 1]
        name = nets[cells[cell_name]["ports"].index(name)]
        depth -= 1
    return ".".join([level[0] for level in levels[:depth]] + [name])


def device_vector(cells, levels, device, gate_nets, quantity):
    """ngspice vector of quantity (gm, id) of a kit transistor of the last cell, whose gate must be on gate_nets."""
    found = [e for e in cells[levels[-1][1]]["elements"] if e[0] == device]
    if len(found) != 1:
        raise ngspice.SimulationError("no device %s in %s" % (device, levels[-1][1]))
    _, nets, model = found[0]
    if not re.match(r"sky130_fd_pr__[np]fet_", model) or len(nets) != 4:
        raise ngspice.SimulationError("%s is not a kit transistor" % device)
    if nets[1] not in gate_nets:
        raise ngspice.SimulationError("%s has its gate on %s, not on %s" % (device, nets[1], " or ".join(gate_nets)))
    path = ".".join([level[0] for level in levels] + [device])
    return "@m.%s.m%s[%s]" % (path, model, quantity)


def line_probes(cells, top, rows):
    """For each (line, reference, device): the vectors of line, reference, gm and id."""
    levels = hierarchy(cells, top)
    probes = []
    for line, reference, device in rows:
        probes.append({
            "label": line,
            "line": "v(%s)" % node_name(cells, levels, line),
            "reference": "v(%s)" % node_name(cells, levels, reference),
            "gm": device_vector(cells, levels, device, (line, reference), "gm"),
            "id": device_vector(cells, levels, device, (line, reference), "id"),
        })
    return probes


def line_terms(data, probes, window=FINAL_SPAN):
    """(label, gm/Id, residual, offset) of each line, in V, over the last window of the run.

    The window is long because nbias, the reference side, still rings by tens of uV from the
    ring's start, with a period of tens of ns.

    The offset is the line less its reference at the operating point, taken with run low. Junction
    leakage into a line flows through its resistor and holds this offset in standby and in run alike
    (24 uV on nbias_filtered at slow), so the residual still to decay is the change since then.
    """
    t = data["time"]
    if t[-1] - t[0] < window:
        raise measure.MeasureError("run shorter than the end window")
    end = t >= t[-1] - window
    terms = []
    for probe in probes:
        missing = [probe[k] for k in ("line", "reference", "gm", "id") if probe[k] not in data]
        if missing:
            raise ngspice.SimulationError("the run holds no %s" % ", ".join(missing))
        current = float(np.mean(data[probe["id"]][end]))
        if current == 0 or not math.isfinite(current):
            raise measure.MeasureError("%s: no drain current" % probe["label"])
        difference = data[probe["line"]] - data[probe["reference"]]
        offset = float(difference[0])
        residual = float(np.mean(difference[end])) - offset
        terms.append((probe["label"], abs(float(np.mean(data[probe["gm"]][end])) / current), residual, offset))
    return terms


def netlist_texts(includes, c):
    """Texts of the project's netlists that an include block reads, without models and kit cells."""
    skip = {Path(c.header).resolve(), ngspice.kit_cells().resolve()}
    paths = [Path(p) for p in re.findall(r"^\.include\s+(\S+)", includes, re.M)]
    return [p.read_text(errors="replace") for p in paths if p.resolve() not in skip]


def circuit(c, vlock):
    """The vco bench's circuit with vctrl on the loop filter, charged to vlock as in standby."""
    control = "xfilter vctrl mid 0 0 pll_filter\n.ic v(vctrl)=%.5f v(mid)=%.5f" % (vlock, vlock)
    return vco.bench_circuit(c, control)


def steps_per_cycle(corner):
    return CORNER_STEPS.get(corner, STEPS_PER_CYCLE)


def wake_deck(c, includes, band, vlock, probes):
    step = 1 / plan.TARGET / steps_per_cycle(c.name)
    stop = vco.RUN_EDGE + RUN_SPAN
    vectors = ["v(out)", "v(run)", "v(vctrl)"]
    for probe in probes:
        vectors += [probe[k] for k in ("line", "reference", "gm", "id")]
    saved = [v[2:-1] if v.startswith("v(") else v for v in vectors]
    bits = ["alter vband%d dc=%g" % (k, c.vdd if band >> k & 1 else 0.0) for k in range(plan.BAND_BITS)]
    control = [ngspice.CONTROL_HEAD, "option method=trap"] + bits + [
        "save " + " ".join(saved), "tran %g %g 0 %g" % (step, stop, step),
        "wrdata wake.txt " + " ".join(vectors), "quit", ".endc"]
    return "\n".join(["* oscillator group wake after a long standby", includes, circuit(c, vlock)]
                     + control + [".end", ""])


def wake_run(c, band, vlock, workdir, lines=LINES):
    """Figures of one wake: run rises after an operating point taken with run low."""
    workdir = Path(workdir)
    includes = ngspice.includes(c, analog=["pll_osc"])
    cells = subcircuits(netlist_texts(includes, c))
    probes = line_probes(cells, top_elements(circuit(c, vlock)), lines)

    text, vstart = loop.run_from(lambda v: wake_deck(c, includes, band, v, probes), vlock, "wake", workdir)
    data = ngspice.read_wrdata(workdir / "wake.txt")
    loop.check_preset(data, vstart, "wake")
    t = data["time"]
    run = measure.edges(t, data["v(run)"], c.vdd / 2, "rise")
    if run.size != 1:
        raise ngspice.SimulationError("wake run: %d run edges, not one" % run.size)
    rises = measure.edges(t, data["v(out)"], c.vdd / 2, "rise")
    terms = line_terms(data, probes)
    figures = figures_of(rises, run[0], t[-1], [(g, r) for _, g, r, _ in terms])
    for label, gm_over_id, residual, offset in terms:
        figures["%s_residual_uv" % label] = 1e6 * residual
        figures["%s_offset_uv" % label] = 1e6 * offset
        figures["%s_gm_over_id" % label] = gm_over_id
    figures["vctrl_start_v"] = vstart
    return figures


def run():
    c = ngspice.corner()
    work = Path(c.workdir)

    before = loop.cpu_seconds()
    band = vco.preset_band(c, plan.TARGET)
    vlock = vco.lock_voltage(c, band, plan.TARGET)
    cpu_preset = loop.cpu_seconds() - before

    before = loop.cpu_seconds()
    figures = wake_run(c, band, vlock, work / "wake")
    cpu_wake = loop.cpu_seconds() - before

    figures.update({"band": band, "vlock_v": vlock, "steps_per_cycle": steps_per_cycle(c.name),
                    "cpu_preset_s": cpu_preset, "cpu_wake_s": cpu_wake, "cpu_s": cpu_preset + cpu_wake})
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run())
