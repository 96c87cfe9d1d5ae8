import argparse
import sys
from pathlib import Path

from pllbench import ngspice, vco

# band 0 is the fastest band, and vctrl at vdd the end of the V-I converter's range
BAND = 0
GUESS = 0.3e-9

# make ring-top CORNER=NAME on b852849, extracted ring with 200 fF on clk_out
MEASURED_GHZ = {
    "tt": 1.7795,
    "slow": 1.4472,
    "fast": 2.2404,
    "slow_cold": 1.4143,
    "fast_hot": 1.9268,
    "fast_passives_high": 1.9653,
    "slow_passives_low": 1.5906,
}


def corner_of(name, workdir):
    """Corner with its own header and the drawn ring's extraction, outside sign-off."""
    process, level, rescap, vdd, temp = ngspice.corner_settings(name)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / ("%s.spice" % name)
    ngspice.write_header(name, header)
    netlist = ngspice.project_root() / "build" / "extracted" / "pll_ring.spice"
    if not netlist.is_file():
        raise ngspice.SimulationError("extracted netlist missing: %s (make layout)" % netlist)
    return ngspice.Corner(name, vdd, header, netlist, workdir)


def top_frequency(c):
    """Frequency in Hz of band 0 with vctrl at vdd."""
    result = vco.simulate(c, [(BAND, c.vdd, GUESS)], "top", Path(c.workdir) / "top", details=True)
    return result[0]["freq"]


def write_params(name, path):
    """The ring's measured top at corner or crossing name, as a parameter line for the check decks."""
    if name not in MEASURED_GHZ:
        raise ngspice.SimulationError("no measured ring top at %s (make ring-top CORNER=%s)" % (name, name))
    Path(path).write_text("* %s\n.param ring_top=%.4fg\n" % (name, MEASURED_GHZ[name]))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--dir", default="build/ring_top")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    if not folder.is_absolute():
        folder = ngspice.project_root() / folder
    c = corner_of(args.corner, folder / args.corner)
    print("ring_top_ghz = %.4f" % (top_frequency(c) * 1e-9))
    return 0


if __name__ == "__main__":
    sys.exit(main())
