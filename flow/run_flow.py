#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
RESET_BENCH = ROOT / "benches" / "logic" / "pll_ctrl_reset_tb.sv"
STAGES = "logs/sky130hd/pll_ctrl/base", "reports/sky130hd/pll_ctrl/base", "results/sky130hd/pll_ctrl/base"
CORNERS = ("slow", "fast")

sys.path.insert(0, str(ROOT / "benches" / "logic"))

import run_logic  # noqa: E402

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(\d+(?:\.\d+)?)$")

TIMING_TCL = """\
read_liberty {lib}
read_db {odb}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc -no_timestamp {written_sdc}
"""


class FlowError(RuntimeError):
    pass


def route_violations(log_text, drc_report=None):
    """Violations after the detailed router's last iteration; the DRC report must agree when given."""
    counts = [int(match.group(1)) for match in map(VIOLATIONS.search, log_text.splitlines()) if match]
    if not counts:
        raise FlowError("route log has no violation count of the detailed router")
    if drc_report is not None:
        listed = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
        if listed != counts[-1]:
            raise FlowError(f"route log ends on {counts[-1]} violations, the DRC report lists {listed}")
    return counts[-1]


def worst_slacks(report):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack; each must appear once."""
    found = {}
    for line in report.splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            if line.strip().startswith("worst slack"):
                raise FlowError(f"garbled slack line {line.strip()!r}")
            continue
        side, value = match.groups()
        if side in found:
            raise FlowError(f"two worst {side} slacks in one report")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"slack {value!r} is not a number") from None
        if found[side] != found[side] or abs(found[side]) == float("inf"):
            raise FlowError(f"slack {value!r} is not finite, so nothing is timed")
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise FlowError("no worst slack for " + " and ".join(missing))
    return found["max"], found["min"]


def setup_problems(report):
    """Lines of check_setup's report; an unclocked register or an unconstrained endpoint must not pass."""
    problems = []
    for line in report.splitlines():
        if re.match(r"^(Warning|Error): There (is|are) \d+", line.strip()):
            problems.append(line.strip())
    return problems


def derate_pct(sdc_text):
    """Smallest early and late derate in percent over cell and net delays, from an SDC that OpenSTA
    wrote; a line that names no delay kind covers both."""
    factors = {}
    for line in sdc_text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line)
        if not match or "[" in line:
            raise FlowError(f"derate line not understood: {line!r}")
        options = match.group(1).split()
        factor = float(match.group(2))
        sides = [side for side in ("-early", "-late") if side in options]
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in options]
        if "-cell_check" in options and not kinds:
            continue
        if len(sides) != 1:
            raise FlowError(f"derate line without one of -early and -late: {line!r}")
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            key = sides[0], kind
            weaker = max if sides[0] == "-early" else min
            factors[key] = weaker(factors.get(key, factor), factor)
    missing = [f"{side} {kind}" for side in ("-early", "-late") for kind in ("-cell_delay", "-net_delay")
               if (side, kind) not in factors]
    if missing:
        raise FlowError("no derate for " + ", ".join(missing))
    margins = [(1 - factor) * 100 if side == "-early" else (factor - 1) * 100
               for (side, _), factor in factors.items()]
    return round(min(margins), 3)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} not found on PATH")
    return path


def flow_makefile():
    makefile = Path(os.environ.get("FLOW_HOME", "")) / "Makefile"
    if not os.environ.get("FLOW_HOME") or not makefile.is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    return makefile


def flow_make(work, targets, log=None):
    command = [tool("make"), "-f", str(flow_makefile()), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + targets
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if log is not None:
        log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(targets) or 'flow'} failed (exit {done.returncode}):\n"
                        f"{(done.stdout + done.stderr)[-3000:]}")
    return done.stdout


def flow_variable(work, name):
    text = flow_make(work, [f"print-{name}"])
    match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
    if not match or not match.group(1).strip():
        raise FlowError(f"the flow's configuration gives no {name}")
    return match.group(1).split()


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text()


def time_corner(work, corner):
    results = work / STAGES[2]
    libs = flow_variable(work, f"{corner.upper()}_LIB_FILES")
    if len(libs) != 1:
        raise FlowError(f"{corner} corner has {len(libs)} Liberty files, expected one")
    timing = work / "timing"
    timing.mkdir(exist_ok=True)
    for name in ("6_final.odb", "6_final.spef"):
        need(results / name)
    script = timing / f"{corner}.tcl"
    written_sdc = timing / f"{corner}.sdc"
    script.write_text(TIMING_TCL.format(lib=libs[0], odb=results / "6_final.odb", spef=results / "6_final.spef",
                                        sdc=SDC, written_sdc=written_sdc))
    done = subprocess.run([tool("openroad"), "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                          cwd=timing, capture_output=True, text=True)
    report = done.stdout + done.stderr
    (timing / f"{corner}.log").write_text(report)
    if done.returncode != 0 or re.search(r"^\[ERROR", report, re.MULTILINE):
        raise FlowError(f"timing at {corner} failed (exit {done.returncode}):\n{report[-3000:]}")
    problems = setup_problems(report)
    if problems:
        raise FlowError(f"timing at {corner}: " + "; ".join(problems))
    setup, hold = worst_slacks(report)
    return setup, hold, derate_pct(read_file(written_sdc))


def gate_reset(work):
    """Reset test of the RTL bench on the routed netlist with the kit's functional cell models."""
    netlist = need(work / STAGES[2] / "6_final.v")
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist, RESET_BENCH]
    for source in sources:
        need(source)
    image = work / "gate_reset_tb.vvp"
    # Only the flops carry UNIT_DELAY. At 10 ps the reset still reaches every output well inside
    # the 0.1 ns after rst_n falls at which the bench first looks.
    command = [tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01", "-s", "pll_ctrl_reset_tb",
               "-o", str(image)] + [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"iverilog failed on the netlist:\n{(done.stdout + done.stderr)[-3000:]}")
    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (work / "gate_reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"gate-level reset test exited with {done.returncode}:\n{done.stdout[-2000:]}")
    try:
        return run_logic.parse_reset(done.stdout)
    except run_logic.BenchError as error:
        raise FlowError(f"gate-level {error}") from error


def measure(work):
    logs, reports, _ = (work / stage for stage in STAGES)
    figures = {"route_violations": route_violations(read_file(logs / "5_2_route.log"),
                                                    read_file(reports / "5_route_drc.rpt"))}
    derates = []
    for corner in CORNERS:
        setup, hold, derate = time_corner(work, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        derates.append(derate)
    figures["derate_pct"] = min(derates)
    figures["gate_reset_unknowns"] = gate_reset(work)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="pll_ctrl through the stock OpenROAD flow, timed at slow and fast")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--time-only", action="store_true",
                        help="measure the routed database already in the work folder without running the flow")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    try:
        if not args.time_only:
            flow_makefile()
            # start clean, so that make never takes a stage from an earlier run
            if work.exists():
                shutil.rmtree(work)
            work.mkdir(parents=True)
            flow_make(work, [], log=work / "flow.log")
        figures = measure(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
