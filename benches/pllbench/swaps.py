import argparse
import dataclasses
import sys
import time
import tomllib
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "pllbench"

from pllbench import loop, measure, ngspice, plan, vco  # noqa: E402

sys.path.insert(0, str(ngspice.project_root() / "model"))

import run_model  # noqa: E402

BLOCKS = (
    "pll_bias", "pll_pfd", "pll_lockwin", "pll_cp", "pll_cp_amp", "pll_filter", "pll_vtoi",
    "pll_ring", "pll_bank", "pll_div2", "pll_counter", "pll_buffer", "pll_vmon",
)
RESULT = "loop_result.txt"
LIMITS = "signoff/pll.limits.toml"


def block_file(name, transistor):
    if name in transistor:
        return ngspice.block_netlist(name)
    return ngspice.project_root() / "benches" / "behavioural" / (name + ".spice")


def write_netlist(path, transistor, leave_out=()):
    """One netlist of every block, each from analog/ or from the behavioural stand-ins."""
    unknown = set(transistor) - set(BLOCKS)
    if unknown:
        raise ngspice.SimulationError("no such block: " + ", ".join(sorted(unknown)))
    parts = []
    for name in BLOCKS:
        if name in leave_out:
            continue
        source = block_file(name, transistor)
        if not source.is_file():
            raise ngspice.SimulationError("block file missing: %s" % source)
        parts.append(source.read_text().rstrip() + "\n")
    Path(path).write_text("\n".join(parts))
    return Path(path)


def prepare(transistor, corner_name, workdir, table=None):
    """Corner, includes and the fits of the loop's band, for a loop run outside sign-off.

    The band and pump code are those of pll_ctrl's search and gain calibration on this run's
    oscillator, or with a table, the band nearest 1.2 GHz at vcal and its code there.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / RESULT).unlink(missing_ok=True)
    header = workdir / ("%s.spice" % corner_name)
    ngspice.write_header(corner_name, header)
    netlist = write_netlist(workdir / "blocks.spice", transistor)
    c = ngspice.Corner(corner_name, ngspice.CORNERS[corner_name][3], header, netlist, workdir)
    includes = ngspice.includes(c, analog=["pll_osc", "pll_core"])
    if table:
        band = vco.preset_band(c, plan.TARGET)
        code = plan.icp_code(band, table)
    else:
        choice = vco.logic_choice(c)
        band, code = choice.band, choice.code
    start = vco.lock_voltage(c, band, plan.TARGET)
    fit = loop.oscillator_fit(c, band, start)
    core = loop.core_lock(c, includes, band, code, start, fit[2], workdir / "core")
    return c, includes, band, start, fit, code, core


def limit_misses(figures, corner_name, path=None):
    """Sign-off rows of the loop bench that these figures miss at this corner, as text."""
    path = Path(path) if path else ngspice.project_root() / LIMITS
    if not path.is_file():
        raise ngspice.SimulationError("missing %s" % path)
    rows = tomllib.loads(path.read_text()).get("spec", [])
    misses = []
    for row in rows:
        bench, _, name = row.get("figure", "").partition(".")
        if bench != "loop" or name not in figures:
            continue
        if "corners" in row and corner_name not in row["corners"]:
            continue
        value = figures[name]
        if "min" in row and not value >= row["min"]:
            misses.append("%s: %s = %g under %g" % (row["name"], name, value, row["min"]))
        if "max" in row and not value <= row["max"]:
            misses.append("%s: %s = %g over %g" % (row["name"], name, value, row["max"]))
    return misses


def finish(workdir, corner_name, figures):
    status = loop.report(figures)
    for miss in limit_misses(figures, corner_name):
        print("limit missed, %s" % miss, file=sys.stderr)
        status = 1
    lines = ["%s = %.6g" % item for item in figures.items()]
    lines.append("status = %s" % ("pass" if status == 0 else "fail"))
    (Path(workdir) / RESULT).write_text("\n".join(lines) + "\n")
    return status


def swap_run(transistor, corner_name, workdir, table=None, error=loop.STEP_ERROR):
    """The whole loop of 100 cycles from any mix of behavioural and transistor blocks."""
    workdir = Path(workdir)
    before = loop.cpu_seconds()
    c, includes, band, start, fit, code, core = prepare(transistor, corner_name, workdir, table)
    result = loop.step_run(c, includes, band, core["vlock"], code, error + core["latency"], workdir, "loop")
    loop.check_first(result, -error)
    return finish(workdir, corner_name, {
        "lock_cycles": result["lock_cycles"],
        "settle_cycles": result["settle_cycles"],
        "static_error_ps": result["static_error_ps"],
        "power_mw": result["power_mw"],
        "band": band,
        "icp_code": code,
        "vlock_v": core["vlock"],
        "vlock_oscillator_v": start,
        "wake_latency_ps": core["latency"] * 1e12,
        "first_error_ps": result["first_error_ps"],
        "cpu_loop_s": result["cpu_s"],
        "cpu_total_s": loop.cpu_seconds() - before,
    })


def settling_record(corner_name, workdir):
    """The settling run on rate stand-ins, fitted as the sign-off loop bench would fit it."""
    workdir = Path(workdir)
    before = loop.cpu_seconds()
    c, includes, band, start, fit, code, core = prepare(set(BLOCKS), corner_name, workdir)

    # the stand-ins must be the only pll_div2 and pll_counter the settling deck sees
    netlist = write_netlist(workdir / "blocks_settling.spice", set(BLOCKS), leave_out=loop.STAND_INS)
    c = dataclasses.replace(c, netlist=netlist)
    result, stand_in = loop.settling_run(c, band, code, fit, core, workdir)
    return finish(workdir, corner_name, {
        "lock_cycles": result["lock_cycles"],
        "settle_cycles": result["settle_cycles"],
        "static_error_ps": result["static_error_ps"],
        "band": band,
        "icp_code": code,
        "vlock_v": core["vlock"],
        "vlock_stand_in_v": stand_in["vlock"],
        "fit_v0": stand_in["fit"][0],
        "fit_f0": stand_in["fit"][1],
        "fit_k1": stand_in["fit"][2],
        "fit_k2": stand_in["fit"][3],
        "first_error_ps": result["first_error_ps"],
        "cpu_total_s": loop.cpu_seconds() - before,
    })


def main(argv):
    parser = argparse.ArgumentParser(description="closed loop from behavioural and transistor blocks")
    parser.add_argument("--blocks", default="", help="blocks taken from analog/, or 'all'")
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--dir", default=None, help="run folder")
    parser.add_argument("--error-ns", type=float, default=loop.STEP_ERROR * 1e9,
                        help="phase error at the first feedback edge, fb leading")
    parser.add_argument("--icp-table", default=None,
                        help="pump code table, in place of the search and gain calibration on this oscillator")
    parser.add_argument("--settling", action="store_true", help="the settling run on rate stand-ins instead")
    args = parser.parse_args(argv)
    names = args.blocks.split()
    transistor = set(BLOCKS) if names == ["all"] else set(names)
    if not transistor:
        label = "behavioural"
    elif transistor == set(BLOCKS):
        label = "transistor"
    else:
        label = "swap_" + "_".join(sorted(n.replace("pll_", "") for n in transistor))
    if args.settling:
        label = "settling"
    workdir = args.dir or ngspice.project_root() / "build" / "loop" / ("%s_%s" % (label, args.corner))
    started = time.time()
    try:
        if args.settling:
            status = settling_record(args.corner, workdir)
        else:
            status = swap_run(transistor, args.corner, workdir, args.icp_table, args.error_ns * 1e-9)
    except (ngspice.SimulationError, measure.MeasureError, run_model.ModelError) as failure:
        print("loop failed: %s" % failure, file=sys.stderr)
        status = 1
    print("run folder %s, %.0f s" % (workdir, time.time() - started), file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
