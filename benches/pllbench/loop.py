import argparse
import csv
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "pllbench"

from pllbench import measure, ngspice, vco  # noqa: E402

BLOCKS = (
    "pll_bias", "pll_pfd", "pll_lockwin", "pll_cp", "pll_cp_amp", "pll_filter", "pll_vtoi",
    "pll_ring", "pll_bank", "pll_div2", "pll_counter", "pll_buffer", "pll_vmon",
)

CORNERS = {
    "tt": ("tt", "nom", "typical", 1.8, 27),
    "slow": ("ss", "high", "high", 1.71, 125),
    "fast": ("ff", "low", "low", 1.89, -40),
}

REF_PERIOD = 20e-9
TARGET = 1.2e9
RATIO = 24
CYCLES = 100
STEP_ERROR = 2e-9
STEP_TOLERANCE = 50e-12
PROBE_SHIFT = REF_PERIOD / 2
WAKE_EDGE = 3
TMAX = 16e-12


def write_header(name, path):
    """Model header of a corner, the same as the one signoff hands to a bench."""
    process, level, rescap, vdd, temp = CORNERS[name]
    if not os.environ.get("PDK_ROOT"):
        raise ngspice.SimulationError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    lines = ["* %s" % name, ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = ["continuous/parameters_fet_%s.spice" % process,
             "continuous/parameters_res_%s.spice" % level,
             "continuous/parameters_cap_%s.spice" % level]
    files += ["continuous/models_%s.spice" % part
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += ["corners/%s.spice" % process, "corners/%s/specialized_cells.spice" % process,
              "rescap/res_%s__cap_%s.spice" % (rescap, rescap),
              "rescap/res_%s__cap_%s__lin.spice" % (rescap, rescap)]
    lines += [".include %s" % (kit / f) for f in files]
    lines += [".option seed=1", ".temp %g" % temp, ".param vdd=%g" % vdd]
    Path(path).write_text("\n".join(lines) + "\n")


def block_file(name, transistor):
    root = ngspice.project_root()
    if name in transistor:
        return root / "analog" / (name + ".spice")
    return root / "model" / "behavioural" / (name + ".spice")


def write_netlist(path, transistor):
    """One netlist of every block, each from analog/ or from the behavioural models."""
    unknown = set(transistor) - set(BLOCKS)
    if unknown:
        raise ngspice.SimulationError("no such block: " + ", ".join(sorted(unknown)))
    parts = []
    for name in BLOCKS:
        source = block_file(name, transistor)
        if not source.is_file():
            raise ngspice.SimulationError("block file missing: %s" % source)
        parts.append(source.read_text().rstrip() + "\n")
    Path(path).write_text("\n".join(parts))
    return Path(path)


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def logic_sources(vdd, levels):
    """Static logic inputs from their own supply."""
    return "\n".join("v%s %s 0 %g" % (name, name, vdd * level) for name, level in levels.items())


def icp_code(band, path=None):
    path = Path(path) if path else ngspice.project_root() / "model" / "icp_table.csv"
    if not path.is_file():
        raise ngspice.SimulationError("missing %s" % path)
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    table = {}
    for row in rows[1:]:
        table[int(row[0])] = int(row[-1])
    if band not in table or not 1 <= table[band] <= 15:
        raise ngspice.SimulationError("icp table has no valid code for band %d" % band)
    return table[band]


def reference_wave(vdd, wake, step=STEP_ERROR):
    """PWL reference: edges every period, those after the wake edge shifted by the step."""
    edge, points, stop = 100e-12, [(0.0, 0.0)], wake + (CYCLES + 1) * REF_PERIOD
    k = 0
    while True:
        t = (k + 0.5) * REF_PERIOD
        if t > wake + 1e-12:
            t += step
        if t > stop:
            break
        points += [(t, 0.0), (t + edge, vdd), (t + REF_PERIOD / 2, vdd),
                   (t + REF_PERIOD / 2 + edge, 0.0)]
        k += 1
    return " ".join("%.6g %.6g" % p for p in points)


def loop_deck(includes, vdd, band, vlock, code, wake, stop, outputs, pump=1, step=STEP_ERROR):
    levels = {"bias_en": 1, "bias_start": 0, "cp_en": pump, "preset": 0, "vsel0": 0, "vsel1": 0,
              "sel0": 0, "sel1": 1}
    levels.update({"band%d" % k: b for k, b in enumerate(bits(band, 5))})
    levels.update({"icp%d" % k: b for k, b in enumerate(bits(code, 4))})
    return """* closed loop, N = %d, 2 ns reference step
%s
.options method=trap
vsup vdd 0 {vdd}
vlog logic 0 {vdd}
%s

* reference and wake request through kit buffers
vref ref_src 0 pwl(%s)
xrefbuf ref_src 0 0 logic logic ref_clk sky130_fd_sc_hd__clkbuf_4
vreq req_src 0 pwl(0 0 %g 0 %g {vdd})
xreqbuf req_src 0 0 logic logic run_req sky130_fd_sc_hd__buf_2

xcore ref_clk run_req bias_en bias_start cp_en preset vsel0 vsel1 icp0 icp1 icp2 icp3
+ band0 band1 band2 band3 band4 sel0 sel1 clk_out fb up dn late vhi vlo vctrl vdd 0 pll_core
cload clk_out 0 200f
.ic v(vctrl)=%.5f v(xcore.mid)=%.5f
%s
tran %g %g 0 %g
%s
.endc
.end
""" % (RATIO, includes, logic_sources(vdd, levels), reference_wave(vdd, wake, step),
       wake - 0.75 * REF_PERIOD, wake - 0.75 * REF_PERIOD + 200e-12, vlock, vlock,
       ngspice.CONTROL_HEAD, TMAX, stop, TMAX, outputs)


def check_preset(data, vctrl, name):
    """The run must start with the filter at its preset; a transient start drops .ic."""
    start = data["v(vctrl)"][0]
    if abs(start - vctrl) > 5e-3:
        raise ngspice.SimulationError("%s: vctrl starts at %.4f V, not the preset %.4f V"
                                      % (name, start, vctrl))


def core_frequency(c, includes, band, code, vctrl, workdir, name):
    """clk_out frequency of the whole core with the pump off and the filter at vctrl."""
    wake = (WAKE_EDGE - 0.5) * REF_PERIOD
    outputs = "wrdata %s.txt v(clk_out) v(vctrl)" % name
    deck = loop_deck(includes, c.vdd, band, vctrl, code, wake, wake + 3 * REF_PERIOD,
                     outputs, pump=0).replace("\ntran ", "\nsave clk_out vctrl\ntran ", 1)
    ngspice.run(deck, name, workdir)
    data = ngspice.read_wrdata(Path(workdir) / (name + ".txt"))
    check_preset(data, vctrl, name)
    rises = measure.edges(data["time"], data["v(clk_out)"], c.vdd / 2, "rise")
    rises = rises[rises > wake + 15e-9]
    if rises.size < 20:
        raise ngspice.SimulationError("%s: %d clk_out edges with the pump off" % (name, rises.size))
    return measure.frequency(rises)


def core_lock_voltage(c, includes, band, code, start, workdir, steps=6, tolerance=2e-3):
    """Refine a lock voltage by secant steps on the whole core, its own bias and loads included.

    The oscillator bench biases the V-I converter from an ideal 10 uA, so its lock voltage
    can miss the core's by more than the 13 mV that settling allows.
    """
    v0, f0 = start, core_frequency(c, includes, band, code, start, workdir, "tune0")
    v1 = v0 + (0.02 if f0 < TARGET else -0.02)
    f1 = core_frequency(c, includes, band, code, v1, workdir, "tune1")
    for step in range(2, steps):
        if f1 == f0:
            break
        v2 = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        if abs(v2 - v1) < tolerance:
            return v2
        v0, f0 = v1, f1
        v1, f1 = v2, core_frequency(c, includes, band, code, v2, workdir, "tune%d" % step)
    raise ngspice.SimulationError("core lock voltage of band %d not found in %d runs" % (band, steps))


def wake_latency(c, includes, band, vlock, code, workdir, name="latency"):
    """Delay from the reference edge after the wake edge to the first fb edge, in the loop deck.

    The reference is moved half a period late, so that no reference edge reaches the detector,
    window or comparators before the first fb edge and the run matches the loop run up to it.
    """
    workdir = Path(workdir)
    wake = (WAKE_EDGE - 0.5) * REF_PERIOD
    stop = wake + REF_PERIOD + PROBE_SHIFT + 2e-9
    outputs = "wrdata %s_waves.txt v(ref_clk) v(fb) v(vctrl)" % name
    deck = loop_deck(includes, c.vdd, band, vlock, code, wake, stop, outputs, step=PROBE_SHIFT)
    deck = deck.replace("\ntran ", "\nsave ref_clk fb vctrl\ntran ", 1)
    ngspice.run(deck, name, workdir)

    data = ngspice.read_wrdata(workdir / ("%s_waves.txt" % name))
    check_preset(data, vlock, name)
    t = data["time"]
    ref = measure.edges(t, data["v(ref_clk)"], c.vdd / 2, "rise")
    fb = measure.edges(t, data["v(fb)"], c.vdd / 2, "rise")
    return measure.wake_latency(ref[ref > wake + REF_PERIOD / 2], fb[fb > wake], PROBE_SHIFT)


def closed_loop(c, includes, band, vlock, code, workdir, name="loop", step=STEP_ERROR):
    """Run the loop from the preset band and lock voltage, and measure its response.

    step delays every reference edge after the wake edge.
    """
    workdir = Path(workdir)
    wake = (WAKE_EDGE - 0.5) * REF_PERIOD
    stop = wake + CYCLES * REF_PERIOD + step + 8e-9
    window = (wake + 90 * REF_PERIOD + step, wake + 100 * REF_PERIOD + step)
    outputs = "meas tran supply_current avg i(vsup) from=%g to=%g\n" % window
    outputs += "wrdata loop_waves.txt v(ref_clk) v(fb) v(vctrl)"
    deck = loop_deck(includes, c.vdd, band, vlock, code, wake, stop, outputs, step=step)
    deck = deck.replace("\ntran ", "\nsave ref_clk fb vctrl vsup#branch\ntran ", 1)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = ngspice.run(deck, name, workdir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    current = ngspice.measures(text, ["supply_current"])["supply_current"]

    data = ngspice.read_wrdata(workdir / "loop_waves.txt")
    check_preset(data, vlock, name)
    t = data["time"]
    ref = measure.edges(t, data["v(ref_clk)"], c.vdd / 2, "rise")
    fb = measure.edges(t, data["v(fb)"], c.vdd / 2, "rise")
    ref = ref[ref > wake + REF_PERIOD / 2][:CYCLES]
    if ref.size != CYCLES:
        raise ngspice.SimulationError("%s: %d reference edges after the wake" % (name, ref.size))
    errors = measure.phase_errors(ref, fb, REF_PERIOD)

    with open(workdir / ("%s_errors.csv" % name), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cycle", "ref_time_ns", "error_ps"])
        for k, (r, e) in enumerate(zip(ref, errors), 1):
            out.writerow([k, "%.4f" % (r * 1e9), "" if not np.isfinite(e) else "%.2f" % (e * 1e12)])
    grid = np.arange(0.0, t[-1], 1e-9)
    with open(workdir / ("%s_vctrl.csv" % name), "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["time_ns", "vctrl_v"])
        for g, v in zip(grid, np.interp(grid, t, data["v(vctrl)"])):
            out.writerow(["%.1f" % (g * 1e9), "%.5f" % v])

    final = measure.window_mean(errors, 91, 100)
    return {
        "errors": errors,
        "final": final,
        "lock_cycles": measure.lock_cycles(errors, 1e-9),
        "settle_cycles": measure.settle_cycles(errors, final, 100e-12),
        "static_error_ps": abs(final) * 1e12,
        "power_mw": -current * c.vdd * 1e3,
        "first_error_ps": errors[0] * 1e12,
        "cpu_s": cpu,
    }


def check_step(result, error):
    """The loop must start from the phase step asked for."""
    first = result["first_error_ps"] * 1e-12
    if not np.isfinite(first) or abs(first + error) > STEP_TOLERANCE:
        raise ngspice.SimulationError("first phase error %.1f ps, not %.1f ps"
                                      % (result["first_error_ps"], -error * 1e12))


def step_response(c, includes, band, vlock, code, workdir, error=STEP_ERROR):
    """Closed loop with the reference moved by the wake latency plus the error asked for."""
    latency = wake_latency(c, includes, band, vlock, code, workdir)
    result = closed_loop(c, includes, band, vlock, code, workdir, step=error + latency)
    check_step(result, error)
    result["wake_latency_ps"] = latency * 1e12
    return result


def figures_of(result, band, vlock, code, vlock_oscillator):
    figures = {
        "lock_cycles": result["lock_cycles"],
        "settle_cycles": result["settle_cycles"],
        "static_error_ps": result["static_error_ps"],
        "power_mw": result["power_mw"],
        "band": band,
        "vlock_v": vlock,
        "vlock_oscillator_v": vlock_oscillator,
        "icp_code": code,
        "first_error_ps": result["first_error_ps"],
        "wake_latency_ps": result["wake_latency_ps"],
    }
    return figures


def report_loop(result, figures):
    """Print the figures; a loop that never settled fails rather than print a guess."""
    settled = np.isfinite(figures["settle_cycles"])
    measure.report({k: v for k, v in figures.items() if k != "settle_cycles" or settled})
    print("loop cpu time %.0f s" % result["cpu_s"], file=sys.stderr)
    if not settled:
        print("phase error did not settle within 100 ps in %d cycles" % CYCLES, file=sys.stderr)
        return 1
    return 0


def run():
    c = ngspice.corner()
    band = vco.preset_band(c, TARGET)
    start = vco.lock_voltage(c, band, TARGET)
    code = icp_code(band)
    includes = ngspice.includes(c, analog=["pll_osc", "pll_core"])
    vlock = core_lock_voltage(c, includes, band, code, start, Path(c.workdir) / "tune")
    result = step_response(c, includes, band, vlock, code, c.workdir)
    return report_loop(result, figures_of(result, band, vlock, code, start))


def swap_run(transistor, corner_name, workdir, table=None, error=STEP_ERROR):
    """Loop from any mix of behavioural and transistor blocks, outside sign-off."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / ("%s.spice" % corner_name)
    write_header(corner_name, header)
    netlist = write_netlist(workdir / "blocks.spice", transistor)
    c = ngspice.Corner(corner_name, CORNERS[corner_name][3], header, netlist, workdir)
    includes = ngspice.includes(c, analog=["pll_osc", "pll_core"])

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    band = vco.preset_band(c, TARGET)
    start = vco.lock_voltage(c, band, TARGET)
    code = icp_code(band, table)
    vlock = core_lock_voltage(c, includes, band, code, start, workdir / "tune")
    result = step_response(c, includes, band, vlock, code, workdir, error)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = figures_of(result, band, vlock, code, start)
    figures["cpu_loop_s"] = result["cpu_s"]
    figures["cpu_total_s"] = end.ru_utime - before.ru_utime + end.ru_stime - before.ru_stime
    return report_loop(result, figures)


def main(argv):
    parser = argparse.ArgumentParser(description="closed loop from behavioural and transistor blocks")
    parser.add_argument("--blocks", default="", help="blocks taken from analog/, or 'all'")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--dir", default=None, help="run folder")
    parser.add_argument("--error-ns", type=float, default=STEP_ERROR * 1e9,
                        help="phase error at the first feedback edge, fb leading")
    parser.add_argument("--icp-table", default=None, help="pump code table, model/icp_table.csv by default")
    args = parser.parse_args(argv)
    names = args.blocks.split()
    transistor = set(BLOCKS) if names == ["all"] else set(names)
    if not transistor:
        label = "behavioural"
    elif transistor == set(BLOCKS):
        label = "transistor"
    else:
        label = "swap_" + "_".join(sorted(n.replace("pll_", "") for n in transistor))
    workdir = args.dir or ngspice.project_root() / "build" / "loop" / ("%s_%s" % (label, args.corner))
    started = time.time()
    status = swap_run(transistor, args.corner, workdir, args.icp_table, args.error_ns * 1e-9)
    print("run folder %s, %.0f s" % (workdir, time.time() - started), file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
