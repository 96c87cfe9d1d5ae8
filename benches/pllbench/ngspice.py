import os
import re
import subprocess
import tempfile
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


KIT_PREFIX = "sky130_fd_sc_hd__"


def kit_cells():
    """The kit cells that the blocks and benches use, extracted from the kit's layouts (make cells)."""
    path = project_root() / "build" / "kitcells" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError("kit cell extraction missing: %s (make cells)" % path)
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


FINGER_AREAS = ("ad", "as", "pd", "ps")


def merge_fingers(text):
    """A netlist whose drawn cells have the parallel fingers of each kit transistor as one instance.

    Magic extracts every finger as its own device, which makes the drawn ring about ten times
    as many devices as its schematic. Fingers with the same gate, bulk, model, W and L and the
    same pair of drain and source nets are one device with m set and their junction areas and
    perimeters averaged per net, so their sums are kept.
    """
    groups, out, cell = {}, [], None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower() if len(words) > 1 else None
        elif words and words[0].lower() == ".ends":
            cell = None
        if (cell not in DRAWN or len(words) < 6 or not words[0][0] in "xX"
                or not words[5].startswith("sky130_fd_pr__")):
            out.append(line)
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "m" in values or "mult" in values or any("=" not in word for word in words[6:]):
            raise SimulationError("finger merge: unexpected instance line: %s" % line)
        key = (cell, tuple(sorted(words[1:4:2])), words[2], words[4], words[5],
               tuple(sorted((k, v) for k, v in values.items() if k not in FINGER_AREAS)))
        if key not in groups:
            groups[key] = (words, [])
            out.append(key)
        if words[1] != groups[key][0][1]:
            for drain, source in (("ad", "as"), ("pd", "ps")):
                if drain in values and source in values:
                    values[drain], values[source] = values[source], values[drain]
        groups[key][1].append(values)
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        words, fingers = groups[item]
        values = dict(fingers[0])
        for name in FINGER_AREAS:
            if name in values:
                values[name] = "%.6g" % (sum(float(f[name]) for f in fingers) / len(fingers))
        parts = words[:6] + ["%s=%s" % (k, v) for k, v in values.items()]
        if len(fingers) > 1:
            parts.append("m=%d" % len(fingers))
        lines.append(" ".join(parts))
    return "\n".join(lines)


MERGED_MARK = "* parallel fingers merged from"


def merged_copy(path, folder):
    """The netlist at path with its fingers merged, written into folder.

    Benches run side by side and share build/extracted/merged, so the copy is written
    to a file of its own and renamed into place: a deck that includes it reads the old
    whole file or the new whole file, never one cut off halfway (a run of 7936677 read
    a half-written copy and failed).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / (Path(path).stem + ".merged.spice")
    text = "%s %s\n%s" % (MERGED_MARK, path, merge_fingers(Path(path).read_text()))
    if target.is_file() and target.read_text() == text:
        return target
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=target.name + ".", suffix=".part")
    try:
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return target


def block_netlist(name):
    """Netlist file of one leaf block: the extraction of a drawn block, fingers merged, else its schematic."""
    root = project_root()
    if name in DRAWN:
        path = root / "build" / "extracted" / (name + ".spice")
        if not path.is_file():
            raise SimulationError("extracted netlist missing: %s (make layout)" % path)
        return merged_copy(path, root / "build" / "extracted" / "merged")
    return root / "analog" / (name + ".spice")


def includes(c, analog=(), stand_ins=(), stand_in_dir=None):
    """Include lines for a deck: models, kit cells, the handed-over cells, the other blocks.

    The handed-over netlist carries the kit's plain netlist of every kit cell that the cell uses.
    ngspice keeps the first definition of a subcircuit and ignores a later one, so the extracted
    kit cells come ahead of it and are the ones simulated.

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
    netlist = c.netlist
    # a netlist written outside sign-off already holds the merged copies of the drawn blocks
    if defined_cells(netlist) & set(DRAWN) and MERGED_MARK not in netlist.read_text():
        netlist = merged_copy(netlist, c.workdir / "merged")
    have = defined_cells(c.netlist)
    plain = set(name for name in have if name.startswith(KIT_PREFIX)) - defined_cells(kit_cells())
    if plain:
        raise SimulationError("kit cells with no extraction (make cells): " + ", ".join(sorted(plain)))
    lines = [".include %s" % c.header, ".include %s" % kit_cells(), ".include %s" % netlist]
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
