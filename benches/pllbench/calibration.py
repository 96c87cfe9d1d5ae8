import argparse
import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "pllbench"

from pllbench import plan  # noqa: E402

SEARCH_RTL = plan.ROOT / "rtl" / "pll_ctrl_search.sv"
CAL_GAIN_RTL = (SEARCH_RTL, plan.ROOT / "rtl" / "pll_ctrl_gain.sv")
SLIP_CYCLES = 128

# Weights of the counts at vedge_hi and vedge_lo. The weighted sum is twice the difference on a
# straight curve, and it reads a band that locks below vcal, where the ring's curve is steeper, higher.
WEIGHTS = (3, 1)

# Weighted secant over the slope at the lock voltage. With the codes' steps, constants from 474 to
# 513 hold g within 0.9 to 1.4 on the extracted ring's fits at tt, slow, fast and the slow-cold and
# fast-hot crossings, and 0.775 gives their geometric centre.
SECANT_FACTOR = 0.775

# vdd that the tap difference is taken at
NOMINAL_VDD = 1.8

# pll_ctrl_gain's CAL_GAIN, read from the RTL by the tests
CAL_GAIN = 493

# taps of the first count, of which pll_ctrl_search uses vedge_lo
LOW_TAPS = {"vedge_lo": plan.VEDGE_LO, "vcal": plan.VCAL}


class CalibrationError(ValueError):
    pass


def cal_gain(secant_factor=SECANT_FACTOR, low_tap=plan.VEDGE_LO, high_tap=plan.VEDGE_HI, target=plan.TARGET_G,
             weights=WEIGHTS):
    """Weighted slip count times pump code that gives the target loop gain, on a curve through vcal."""
    span_v = (weights[0] * (high_tap - plan.VCAL) + weights[1] * (plan.VCAL - low_tap)) * NOMINAL_VDD
    current = target * plan.REFERENCE_GAIN / plan.PLAN_RESISTANCE * SLIP_CYCLES * span_v * secant_factor / plan.REFERENCE
    return current / plan.CODE_STEP


def icp_code(slips, gain=CAL_GAIN):
    """Pump code and range failure for a weighted slip count, as pll_ctrl_gain computes them."""
    if not isinstance(slips, int):
        raise CalibrationError("slip count must be an integer, not %r" % (slips,))
    above = sum(1 for k in range(1, plan.CODES + 2) if slips * (2 * k - 1) < 2 * gain)
    return min(max(above, 1), plan.CODES), above in (0, plan.CODES + 1)


def rtl_parameter(name, paths):
    """An integer parameter's default as the RTL sets it; the files that set it must agree."""
    values = set()
    for path in paths:
        match = re.search(r"\b(?:parameter|localparam)\s+int\s+%s\s*=\s*(\d+)" % name, Path(path).read_text())
        if not match:
            raise CalibrationError("no %s parameter in %s" % (name, path))
        values.add(int(match.group(1)))
    if len(values) != 1:
        raise CalibrationError("%s differs between %s" % (name, ", ".join(str(path) for path in paths)))
    return values.pop()


def rtl_cal_gain(paths=CAL_GAIN_RTL):
    """CAL_GAIN as the RTL sets it."""
    return rtl_parameter("CAL_GAIN", paths)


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


def segment(fits, band, v):
    """Grid index of the curve segment that holds v, the end segments extended, and the curve."""
    grid = fits["osc_grid_v"]
    index = 0
    while index < len(grid) - 2 and v > grid[index + 1]:
        index += 1
    return index, grid, fits["osc_band_%d_hz" % band]


def frequency(fits, band, v):
    """Band frequency at v, piecewise linear with the end segments extended, as the model reads it."""
    index, grid, curve = segment(fits, band, v)
    return max(curve[index] + gain(fits, band, v) * (v - grid[index]), 0.0)


def gain(fits, band, v):
    index, grid, curve = segment(fits, band, v)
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


def nearest_band(fits, ratio, period=1 / plan.REFERENCE):
    vcal = plan.VCAL * fits["vdd_v"][0]
    target = ratio / period
    return min(range(plan.BANDS), key=lambda band: abs(math.log(frequency(fits, band, vcal) / target)))


# band search

# pll_ctrl_search's race and its neighbour weights, read from the RTL by the tests
RACE_CYCLES = 38
SLIP_FIRST = 4
HALF_PERIOD_PS = 10000
WAKE_LATENCY_PS = 1300
RESET_PULSE_PS = 200
NO_HIT = None


def race(fits, band, ratio, period=1 / plan.REFERENCE, clock_tree=0.0):
    """Count of the first race sample with up or dn high, and whether up was high there (a slow band).

    A race with no high sample gives NO_HIT, a close band.
    """
    f = frequency(fits, band, plan.VCAL * fits["vdd_v"][0])
    if not f > 0:
        raise CalibrationError("band %d does not run at vcal" % band)
    samples = detector_samples(ratio / f, period, fits["wake_latency_s"][0], fits["pfd_reset_s"][0], clock_tree,
                               RACE_CYCLES - SLIP_FIRST)
    for m, (up, dn) in enumerate(samples):
        if up or dn:
            return m + SLIP_FIRST, up
    return NO_HIT, False


def slow_is_nearer(fast_first, slow_first):
    """Whether the slow neighbour has the smaller error, each error being its own phase threshold over
    the comparisons before its first high sample, as pll_ctrl_search weighs them."""
    if fast_first is NO_HIT:
        return False
    if slow_first is NO_HIT:
        return True
    fast_weight = (HALF_PERIOD_PS + WAKE_LATENCY_PS) // 100
    slow_weight = (HALF_PERIOD_PS - WAKE_LATENCY_PS - RESET_PULSE_PS) // 100
    fast_span = 2 * fast_first - 7 if fast_first > 3 else 1
    slow_span = 2 * slow_first - 9 if slow_first > 4 else 1
    return slow_weight * fast_span < fast_weight * slow_span


def searched_band(fits, ratio, period=1 / plan.REFERENCE, clock_tree=0.0):
    """Band that pll_ctrl's search chooses: five trial bits from band 16, then the nearer neighbour.

    A slow band clears its trial bit, a fast or close one keeps it. An end code is chosen whatever its
    race at the window edge gives, which only sets cal_fail.
    """
    prefix, band = 0, 16
    kept_first = cleared_first = NO_HIT
    kept_any = cleared_any = False
    for bit in range(4, -1, -1):
        first, slow = race(fits, band, ratio, period, clock_tree)
        if slow:
            cleared_any, cleared_first = True, first
        else:
            kept_any, kept_first, prefix = True, first, band
        if bit:
            band = prefix | (1 << (bit - 1))
    if not cleared_any:
        return 31
    if not kept_any:
        first, slow = race(fits, 0, ratio, period, clock_tree)
        return 1 if not slow and slow_is_nearer(first, cleared_first) else 0
    return prefix + 1 if slow_is_nearer(kept_first, cleared_first) else prefix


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


def slip_count(f_hz, ratio, fits, period=1 / plan.REFERENCE, clock_tree=0.0, cycles=SLIP_CYCLES):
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


def expected(fits, band, ratio, period=1 / plan.REFERENCE, clock_tree=0.0, gain_constant=CAL_GAIN, low_tap=plan.VEDGE_LO,
             weights=WEIGHTS):
    """Slip counts at the low tap and vedge_hi, their difference and weighted sum, the pump code and the
    range failure."""
    vdd = fits["vdd_v"][0]
    at_low = slip_count(frequency(fits, band, low_tap * vdd), ratio, fits, period, clock_tree)
    at_edge = slip_count(frequency(fits, band, plan.VEDGE_HI * vdd), ratio, fits, period, clock_tree)
    weighted = weights[0] * at_edge - weights[1] * at_low
    code, fail = icp_code(weighted, gain_constant)
    return {"slips_low": at_low, "slips_edge": at_edge, "slips": at_edge - at_low, "weighted": weighted,
            "code": code, "fail": fail}


def loop_gain(fits, band, ratio, code, period=1 / plan.REFERENCE):
    """g of the ratio on the band's curve at its lock voltage, with the code's mean current."""
    target = ratio / period
    vlock = lock_voltage(fits, band, target)
    current = 0.5 * (fits["icp_up_a"][code] + fits["icp_down_a"][code])
    return current * fits["filter_r_ohm"][0] * gain(fits, band, vlock) / ratio / plan.REFERENCE_GAIN


def gain_table(paths, gain_constant=CAL_GAIN, low_tap=plan.VEDGE_LO, weights=WEIGHTS):
    rows = []
    for path in paths:
        fits = read_fits(path)
        for ratio in plan.RATIOS:
            band = searched_band(fits, ratio)
            result = expected(fits, band, ratio, gain_constant=gain_constant, low_tap=low_tap, weights=weights)
            rows.append({"fits": Path(path).name, "ratio": ratio, "band": band,
                         "nearest": nearest_band(fits, ratio),
                         "g": loop_gain(fits, band, ratio, result["code"]), **result})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump codes of the gain calibration and their loop gain")
    parser.add_argument("fits", nargs="+", type=Path)
    parser.add_argument("--gain", type=int, default=CAL_GAIN, help="CAL_GAIN to try")
    parser.add_argument("--low-tap", choices=sorted(LOW_TAPS), default="vedge_lo",
                        help="tap of the first count (vcal was the rule of 79c6ad9)")
    parser.add_argument("--weights", type=int, nargs=2, default=WEIGHTS, metavar=("HIGH", "LOW"),
                        help="weights of the counts at vedge_hi and the low tap (1 1 was the rule of 5bef2a1)")
    args = parser.parse_args(argv)
    try:
        rows = gain_table(args.fits, args.gain, LOW_TAPS[args.low_tap], tuple(args.weights))
    except (OSError, CalibrationError) as error:
        print("calibration: %s" % error, file=sys.stderr)
        return 1
    print("fits ratio band nearest slips_low slips_edge slips weighted code fail g")
    for row in rows:
        print("%s %d %d %d %d %d %d %d %d %d %.3f" % (row["fits"], row["ratio"], row["band"], row["nearest"],
                                                      row["slips_low"], row["slips_edge"], row["slips"],
                                                      row["weighted"], row["code"], row["fail"], row["g"]))
    spread = [row["g"] for row in rows]
    print("g from %.3f to %.3f" % (min(spread), max(spread)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
