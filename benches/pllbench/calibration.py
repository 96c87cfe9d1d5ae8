import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import loop_equations  # noqa: E402

CAL_GAIN_RTL = (ROOT / "rtl" / "pll_ctrl_search.sv", ROOT / "rtl" / "pll_ctrl_gain.sv")
REFERENCE = loop_equations.REFERENCE
RATIOS = (16, 20, 24)
SLIP_CYCLES = 128
CODES = 15
CODE_STEP_A = 12.5e-6
TARGET_GAIN = 1.15
USABLE_GAIN = (0.9, 1.4)

# taps of vdd
VCAL = 0.5
VEDGE_HI = 0.7
VEDGE_LO = 0.3

# Ratio of the tap secant to the slope at the lock voltage. The fits of tests/cases are straight
# lines, where the two are equal.
SECANT_FACTOR = 1.0

# vdd that the tap difference is taken at, and the filter's resistor
NOMINAL_VDD = 1.8
FILTER_R = 7.0e3

# pll_ctrl_gain's CAL_GAIN, read from the RTL by the tests
CAL_GAIN = 159


class CalibrationError(ValueError):
    pass


def cal_gain(secant_factor=SECANT_FACTOR, low_tap=VCAL, high_tap=VEDGE_HI, target=TARGET_GAIN):
    """Slip count difference times pump code that gives the target loop gain."""
    span_v = (high_tap - low_tap) * NOMINAL_VDD
    current = target * loop_equations.REFERENCE_GAIN / FILTER_R * SLIP_CYCLES * span_v * secant_factor / REFERENCE
    return current / CODE_STEP_A


def icp_code(slips, gain=CAL_GAIN):
    """Pump code and range failure for a slip count difference, as pll_ctrl_gain computes them."""
    if not isinstance(slips, int):
        raise CalibrationError("slip count must be an integer, not %r" % (slips,))
    above = sum(1 for k in range(1, CODES + 2) if slips * (2 * k - 1) < 2 * gain)
    return min(max(above, 1), CODES), above in (0, CODES + 1)


def rtl_cal_gain(paths=CAL_GAIN_RTL):
    """CAL_GAIN as the RTL sets it; the files that set it must agree."""
    values = set()
    for path in paths:
        match = re.search(r"parameter\s+int\s+CAL_GAIN\s*=\s*(\d+)", Path(path).read_text())
        if not match:
            raise CalibrationError("no CAL_GAIN parameter in %s" % path)
        values.add(int(match.group(1)))
    if len(values) != 1:
        raise CalibrationError("CAL_GAIN differs between %s" % ", ".join(str(path) for path in paths))
    return values.pop()


# fits

def read_fits(path):
    """Names and values of a fits file; a line without '=' or a bad number fails."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise CalibrationError("%s line %d has no '='" % (path, number))
        name, text = (part.strip() for part in line.split("=", 1))
        try:
            numbers = [float(token) for token in text.split()]
        except ValueError as error:
            raise CalibrationError("%s line %d: %s" % (path, number, error)) from error
        if not numbers or name in values:
            raise CalibrationError("%s line %d: %s empty or repeated" % (path, number, name))
        values[name] = numbers
    for name in ("vdd_v", "wake_latency_s", "pfd_reset_s", "filter_r_ohm", "icp_up_a", "icp_down_a",
                 "osc_grid_v", "osc_band_0_hz", "osc_band_31_hz"):
        if name not in values:
            raise CalibrationError("%s lacks %s" % (path, name))
    return values


def frequency(fits, band, v):
    """Band frequency at v, piecewise linear with the end segments extended, as the model reads it."""
    grid = fits["osc_grid_v"]
    curve = fits["osc_band_%d_hz" % band]
    index = 0
    while index < len(grid) - 2 and v > grid[index + 1]:
        index += 1
    f = curve[index] + (curve[index + 1] - curve[index]) * (v - grid[index]) / (grid[index + 1] - grid[index])
    return max(f, 0.0)


def gain(fits, band, v):
    grid = fits["osc_grid_v"]
    curve = fits["osc_band_%d_hz" % band]
    index = 0
    while index < len(grid) - 2 and v > grid[index + 1]:
        index += 1
    return (curve[index + 1] - curve[index]) / (grid[index + 1] - grid[index])


def lock_voltage(fits, band, target):
    low, high = fits["osc_grid_v"][0] - 1.0, fits["osc_grid_v"][-1] + 1.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if frequency(fits, band, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def nearest_band(fits, ratio, period=1 / REFERENCE):
    vcal = VCAL * fits["vdd_v"][0]
    target = ratio / period
    return min(range(32), key=lambda band: abs(math.log(frequency(fits, band, vcal) / target)))


# slip count

def detector_samples(fb_period, period, latency, reset, clock_tree, cycles):
    """up and dn at each falling edge after the wake, from the detector's edges.

    run rises just after a reference edge at time 0, so the first reference edge seen is at one
    period, and fb edge j comes at j fb periods plus the wake latency. An edge that comes while the
    detector resets is lost, as in the detector.
    """
    if not (fb_period > 0 and period > 0 and latency >= 0 and reset > 0 and clock_tree >= 0):
        raise CalibrationError("periods, latency, reset pulse and clock tree must be positive")
    stop = (cycles + 1) * period
    edges = [(k * period, 0) for k in range(1, cycles + 2)]
    j = 1
    while j * fb_period + latency < stop:
        edges.append((j * fb_period + latency, 1))
        j += 1
    edges.sort()
    up = dn = False
    clear_at = None
    samples = []
    next_edge = 0
    for m in range(cycles):
        sample_at = (m + 0.5) * period + clock_tree
        while next_edge < len(edges) and edges[next_edge][0] <= sample_at:
            at, kind = edges[next_edge]
            next_edge += 1
            if clear_at is not None and at >= clear_at:
                up = dn = False
                clear_at = None
            if clear_at is None:
                if kind == 0:
                    up = True
                else:
                    dn = True
                if up and dn:
                    clear_at = at + reset
        if clear_at is not None and sample_at >= clear_at:
            up = dn = False
            clear_at = None
        samples.append((up, dn))
    return samples


def slip_count(f_hz, ratio, fits, period=1 / REFERENCE, clock_tree=0.0, cycles=SLIP_CYCLES):
    """Samples turning to dn alone less samples turning to up alone, as pll_ctrl_search counts them.

    Both are high at a sample only inside the reset pulse, and such a sample counts as neither.
    """
    if not f_hz > 0:
        raise CalibrationError("the band does not run at %r Hz" % f_hz)
    samples = detector_samples(ratio / f_hz, period, fits["wake_latency_s"][0], fits["pfd_reset_s"][0],
                               clock_tree, cycles)
    count = 0
    last = (False, False)
    for up, dn in samples:
        state = (up and not dn, dn and not up)
        count += int(state[1] and not last[1]) - int(state[0] and not last[0])
        last = state
    return count


def expected(fits, band, ratio, period=1 / REFERENCE, clock_tree=0.0, gain_constant=CAL_GAIN):
    """Slip counts at vcal and vedge_hi, their difference, the pump code and the range failure."""
    vdd = fits["vdd_v"][0]
    at_vcal = slip_count(frequency(fits, band, VCAL * vdd), ratio, fits, period, clock_tree)
    at_edge = slip_count(frequency(fits, band, VEDGE_HI * vdd), ratio, fits, period, clock_tree)
    code, fail = icp_code(at_edge - at_vcal, gain_constant)
    return {"slips_vcal": at_vcal, "slips_edge": at_edge, "slips": at_edge - at_vcal, "code": code, "fail": fail}


def loop_gain(fits, band, ratio, code, period=1 / REFERENCE):
    """g of the ratio on the band's curve at its lock voltage, with the code's mean current."""
    target = ratio / period
    vlock = lock_voltage(fits, band, target)
    current = 0.5 * (fits["icp_up_a"][code] + fits["icp_down_a"][code])
    return current * fits["filter_r_ohm"][0] * gain(fits, band, vlock) / ratio / loop_equations.REFERENCE_GAIN


def gain_table(paths, gain_constant=CAL_GAIN):
    rows = []
    for path in paths:
        fits = read_fits(path)
        for ratio in RATIOS:
            band = nearest_band(fits, ratio)
            result = expected(fits, band, ratio, gain_constant=gain_constant)
            rows.append({"fits": Path(path).name, "ratio": ratio, "band": band,
                         "g": loop_gain(fits, band, ratio, result["code"]), **result})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump codes of the gain calibration and their loop gain")
    parser.add_argument("fits", nargs="+", type=Path)
    parser.add_argument("--gain", type=int, default=CAL_GAIN, help="CAL_GAIN to try")
    args = parser.parse_args(argv)
    try:
        rows = gain_table(args.fits, args.gain)
    except (OSError, CalibrationError) as error:
        print("calibration: %s" % error, file=sys.stderr)
        return 1
    print("fits ratio band slips_vcal slips_edge slips code fail g")
    for row in rows:
        print("%s %d %d %d %d %d %d %d %.3f" % (row["fits"], row["ratio"], row["band"], row["slips_vcal"],
                                                row["slips_edge"], row["slips"], row["code"], row["fail"],
                                                row["g"]))
    spread = [row["g"] for row in rows]
    print("g from %.3f to %.3f" % (min(spread), max(spread)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
