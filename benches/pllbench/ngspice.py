import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.I | re.M),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"no such vector", re.I),
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    workdir: Path


def corner():
    """Corner settings and netlists that signoff hands to a command bench."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                           "SIGNOFF_CORNER", "SIGNOFF_VDD") if not os.environ.get(k)]
    if missing:
        raise SimulationError("environment lacks " + ", ".join(missing))
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        workdir=Path(os.environ["SIGNOFF_DIR"]),
    )


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError("kit cell netlist missing: %s" % path)
    return path


def project_root():
    return Path(__file__).resolve().parents[2]


def defined_cells(path):
    """Names of the subcircuits a netlist defines, in lower case."""
    text = Path(path).read_text(errors="replace")
    return set(name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I))


UPPER_LEVELS = ("pll_osc", "pll_core")

# leaf blocks with a layout, simulated from their extraction (make layout)
DRAWN = ("pll_ring", "pll_bank")


def block_netlist(name):
    """Netlist file of one leaf block: the extraction of a drawn block, else its schematic."""
    root = project_root()
    if name in DRAWN:
        path = root / "build" / "extracted" / (name + ".spice")
        if not path.is_file():
            raise SimulationError("extracted netlist missing: %s (make layout)" % path)
        return path
    return root / "analog" / (name + ".spice")


def includes(c, analog=(), stand_ins=(), stand_in_dir=None):
    """Include lines for a deck: models, the handed-over cells, kit cells, the other blocks.

    signoff hands over the bench's own cell (schematic or extracted). Every other
    leaf block comes from analog/, or from build/extracted/ once drawn, and the upper
    levels named in analog come last.
    A block named in stand_ins comes from stand_in_dir instead, ahead of the upper levels.
    """
    unknown = set(analog) - set(UPPER_LEVELS)
    if unknown:
        raise SimulationError("not an upper level: " + ", ".join(sorted(unknown)))
    if not c.netlist.is_file():
        raise SimulationError("netlist missing: %s" % c.netlist)
    lines = [".include %s" % c.header, ".include %s" % c.netlist, ".include %s" % kit_cells()]
    have = defined_cells(c.netlist)
    upper = set(analog) - set(stand_ins)
    for name in sorted(path.stem for path in (project_root() / "analog").glob("pll_*.spice")):
        if name in UPPER_LEVELS or name in have or name in stand_ins:
            continue
        lines.append(".include %s" % block_netlist(name))
    for name in stand_ins:
        path = Path(stand_in_dir) / (name + ".spice")
        if not path.is_file():
            raise SimulationError("stand-in missing: %s" % path)
        lines.append(".include %s" % path)
    for name in (level for level in UPPER_LEVELS if level in upper):
        lines.append(".include %s" % (project_root() / "analog" / (name + ".spice")))
    return "\n".join(lines)


CORNERS = {
    "tt": ("tt", "nom", "typical", 1.8, 27),
    "slow": ("ss", "high", "high", 1.71, 125),
    "fast": ("ff", "low", "low", 1.89, -40),
}

# crossings of the corners' ranges, run outside sign-off
CROSSINGS = {
    "slow_cold": ("ss", "high", "high", 1.71, -40),
    "fast_hot": ("ff", "low", "low", 1.71, 125),
    "fast_passives_high": ("ff", "high", "high", 1.89, -40),
    "slow_passives_low": ("ss", "low", "low", 1.71, 125),
}


def corner_settings(name):
    """Process, passive level, rescap file level, supply and temperature of a corner or crossing."""
    if name in CORNERS:
        return CORNERS[name]
    if name in CROSSINGS:
        return CROSSINGS[name]
    raise SimulationError("no corner %s" % name)


def write_header(name, path):
    """Model header of a corner or crossing, the same as the one signoff hands to a bench."""
    process, level, rescap, vdd, temp = corner_settings(name)
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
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


# the kit's start-up settings, as sign-off gives them to its own runs
KIT_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


def spice_environment(folder=None):
    """Environment for ngspice. Outside sign-off the kit's start-up file is written here first.

    Without ngbehavior=hsa ngspice does not read the kit's W and nf as the kit intends, and the
    drawn ring, whose devices have several fingers, ran about 2 % slower than under sign-off.
    """
    env = dict(os.environ)
    if env.get("SPICE_USERINIT_DIR"):
        return env
    folder = Path(folder) if folder else project_root() / "build" / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(KIT_INIT) + "\n")
    env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def run(deck, name, workdir, timeout_steps=None):
    """Run one batch deck and fail on any ngspice error."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / (name + ".sp")
    path.write_text(deck)
    log = workdir / (name + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=spice_environment(),
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exit %d, see %s" % (name, result.returncode, log))
    problem = log_error(text)
    if problem:
        raise SimulationError("%s: %s (see %s)" % (name, problem, log))
    return text


OPERATING_POINT_FOUND = re.compile(r"source stepping completed|transient op finished successfully", re.I)
RECOVERY_LINES = 5


def log_error(text):
    """The first error in an ngspice log, with its context, or None.

    A singular matrix met during source stepping is a warning of the operating-point search, which
    ngspice recovers from by the next steps. It counts only when no found operating point is reported
    within the next few lines.
    """
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if OPERATING_POINT_FOUND.search(line)]
    for pattern in ERROR_PATTERNS:
        for match in pattern.finditer(text):
            index = text.count("\n", 0, match.start())
            recovered = pattern.pattern == "singular matrix" and any(
                index < i <= index + RECOVERY_LINES for i in found)
            if not recovered:
                return text[max(0, match.start() - 80):match.end() + 120].strip()
    return None


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("missing simulation output %s" % path)
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError("empty simulation output %s" % path)
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError("garbled simulation output %s" % path)
    if not np.all(np.isfinite(data)):
        raise SimulationError("non-finite values in %s" % path)
    return {name: data[:, i] for i, name in enumerate(names)}


def measures(text, names):
    """Values of named .meas or print results from an ngspice log; each must be present."""
    values = {}
    for name in names:
        match = re.search(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), text, re.M)
        if not match:
            raise SimulationError("measure %s failed or is missing" % name)
        values[name] = float(match.group(1))
    return values


CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9"""
