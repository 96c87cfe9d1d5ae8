import math
import re
from pathlib import Path

import numpy as np

BAND = (10e3, 25e6)
BOLTZMANN = 1.380649e-23


class BudgetError(ValueError):
    pass


# simulator output

def read_noise(path):
    """Spectra of a wrdata file written from a noise plot with wr_singlescale and wr_vecnames.

    Returns the frequency and a dictionary of output noise densities (V/sqrt(Hz)) by vector name.
    """
    path = Path(path)
    if not path.is_file():
        raise BudgetError("missing noise output %s" % path)
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].split():
        raise BudgetError("empty noise output %s" % path)
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BudgetError("%s line %d: not a row of numbers" % (path, number))
        if len(values) != len(names):
            raise BudgetError("%s line %d: %d values for %d names" % (path, number, len(values), len(names)))
        rows.append(values)
    if len(rows) < 2:
        raise BudgetError("%s holds fewer than two frequencies" % path)
    data = np.array(rows)
    if np.any(np.isinf(data)) or np.any(data < 0):
        raise BudgetError("%s holds negative or infinite values" % path)
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, data[:, index])
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise BudgetError("%s lacks frequency or onoise_spectrum" % path)
    if not (np.all(np.isfinite(columns["frequency"])) and np.all(np.isfinite(columns["onoise_spectrum"]))):
        raise BudgetError("%s: frequency or onoise_spectrum is not a number" % path)
    frequency = columns.pop("frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BudgetError("%s: frequency does not increase" % path)
    return frequency, columns


def components_of(columns, total):
    return [name for name in columns if name != total and name.startswith(total)
            and name[len(total)] in "._" and not set("._") & set(name[len(total) + 1:])]


def device_densities(columns, clipped=None):
    """Flicker and white power densities of each device in a noise plot.

    A device is a vector onoise_NAME for which onoise_NAME_1overf exists (ngspice writes a
    dot in place of either underscore for transistors in a subcircuit). White is the sum
    of its other components. A component that is not a number is a negative density that
    the model produced (a fully-on device's thermal noise can come out negative), so it is
    taken as zero and the device's name is added to clipped. The totals of the devices must
    add up to onoise_spectrum, to catch a plot that lost some of its vectors.
    """
    devices = {}
    totals = 0.0
    for name, total in columns.items():
        if not name.startswith(("onoise_", "onoise.")) or name == "onoise_spectrum":
            continue
        flicker = columns.get(name + "_1overf", columns.get(name + ".1overf"))
        if flicker is None:
            continue
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
            raise BudgetError("noise of %s is not a number" % name)
        parts = [columns[part] for part in components_of(columns, name) if not part.endswith("1overf")]
        if any(not np.all(np.isfinite(part)) for part in parts) and clipped is not None:
            clipped.append(name[len("onoise_"):])
        white = sum(np.where(np.isfinite(part), part, 0.0) ** 2 for part in parts) if parts else 0.0
        if not parts:
            white = np.maximum(total ** 2 - flicker ** 2, 0.0)
        devices[name[len("onoise_"):]] = (white * np.ones_like(total), flicker ** 2)
        totals = totals + total ** 2
    if not devices:
        raise BudgetError("no device noise in the plot")
    summed = totals
    spectrum = columns["onoise_spectrum"] ** 2
    if not np.allclose(summed, spectrum, rtol=1e-3, atol=1e-60):
        raise BudgetError("device noise does not add up to onoise_spectrum")
    return devices


# impulse sensitivity

def isf_from_edges(reference, kicked, kicks, charges, period, node_rises, settle=2.0):
    """Phase sensitivity (rad/C) at each kick, from output edges of a kicked and an unkicked copy.

    The copies share a time grid. The phase shift of a kick is the step in the edge-time
    difference between the edges before it and those from settle periods after it up to
    the next kick. A later edge is a phase delay, so it counts negative. The phase of a
    kick is its time after the last rising edge of the kicked node, in periods.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), kicks.shape)
    node_rises = np.asarray(node_rises, dtype=float)
    if reference.shape != kicked.shape or reference.size < 4:
        raise BudgetError("kicked and unkicked runs have %d and %d edges"
                          % (reference.size, kicked.size))
    if not period > 0 or kicks.size == 0 or np.any(np.diff(kicks) <= settle * period):
        raise BudgetError("kicks must be more than %g periods apart" % settle)
    if np.any(charges == 0):
        raise BudgetError("a kick has no charge")
    shift = kicked - reference
    if np.any(np.abs(shift) > period / 4):
        raise BudgetError("edges of the two runs do not pair up")
    bounds = np.concatenate([[kicks[0] - (kicks[1] - kicks[0]) if kicks.size > 1 else 0.0], kicks,
                             [np.inf]])
    phases, sensitivity = [], []
    for k, when in enumerate(kicks):
        before = shift[(reference > bounds[k] + settle * period) & (reference < when)]
        after = shift[(reference > when + settle * period) & (reference < bounds[k + 2])]
        if before.size == 0 or after.size == 0:
            raise BudgetError("kick %d at %.4g s has no settled edges on one side" % (k, when))
        last = node_rises[node_rises <= when]
        if last.size == 0:
            raise BudgetError("kick %d comes before the first rising edge of the node" % k)
        phases.append(((when - last[-1]) / period) % 1.0)
        delta_phase = -2 * math.pi * (after.mean() - before.mean()) / period
        sensitivity.append(delta_phase / charges[k])
    return np.array(phases), np.array(sensitivity)


def periodic_interp(x, phases, values):
    """Values of a function of phase (periods) at x, linear between samples, periodic."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 3:
        raise BudgetError("need at least three samples of a periodic function")
    return np.interp(np.mod(x, 1.0), phases, values, period=1.0)


def periodic_mean(phases, values):
    """Mean over one period of samples at any phases, by the trapezoidal rule on the circle."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.shape != values.shape:
        raise BudgetError("need at least three samples of a periodic function")
    order = np.argsort(phases)
    x = np.concatenate([phases[order], [phases[order][0] + 1.0]])
    y = np.concatenate([values[order], [values[order][0]]])
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def isf_figures(phases, sensitivity, q_max):
    """Gamma_rms and Gamma_dc with Gamma(x) = q_max * dphi/dq."""
    gamma = q_max * np.asarray(sensitivity, dtype=float)
    return (math.sqrt(periodic_mean(phases, gamma ** 2)), periodic_mean(phases, gamma))


# phase noise

def white_phase_noise(f, gamma_rms, density, q_max):
    """L(f) of a white current of one-sided density (A^2/Hz) into a node of ISF Gamma_rms."""
    f = np.asarray(f, dtype=float)
    return gamma_rms ** 2 * density / (8 * math.pi ** 2 * f ** 2 * q_max ** 2)


def flicker_phase_noise(f, gamma_dc, density, q_max):
    """L(f) of a slow current of one-sided density (A^2/Hz at f), upconverted by Gamma_dc."""
    f = np.asarray(f, dtype=float)
    return gamma_dc ** 2 * np.asarray(density, dtype=float) / (8 * math.pi ** 2 * f ** 2 * q_max ** 2)


def device_phase_noise(f, sensitivity, white, flicker):
    """L(f) of one device from its node-current noise at evenly spread states of the cycle.

    sensitivity is dphi/dq (rad/C) of the device's node at each state; white and flicker are
    one-sided densities (A^2/Hz) with a row for each state and a column for each frequency.
    The white part is weighted by the ISF squared and the flicker part by the ISF's mean, each
    with the device's own density at that state. The device's current must enter one node
    with one sign over the whole cycle, which holds for a device of a stage with its output
    node forced.
    """
    f = np.asarray(f, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)[:, None]
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != (sensitivity.shape[0], f.size) or flicker.shape != white.shape:
        raise BudgetError("noise densities must have one row a state and one column a frequency")
    white_term = np.mean(sensitivity ** 2 * white, axis=0)
    flicker_term = np.mean(sensitivity * np.sqrt(flicker), axis=0) ** 2
    return (white_term + flicker_term) / (8 * math.pi ** 2 * f ** 2)


def frequency_noise_phase_noise(f, density):
    """L(f) from a one-sided frequency noise density (Hz^2/Hz)."""
    f = np.asarray(f, dtype=float)
    return np.asarray(density, dtype=float) / (2 * f ** 2)


def resistor_phase_noise(loop, f, temperature):
    """L(f) at the output from the thermal noise of the filter resistor, loop closed."""
    density = 4 * BOLTZMANN * (temperature + 273.15) * loop.resistance
    return np.abs(loop.resistor_transfer(f)) ** 2 * density / 2


def pump_phase_noise(loop, f, white, flicker, duty):
    """Output L(f) from the pump's noise current while both sides are on for a fraction duty of each cycle.

    White noise is gated, so its mean power scales with duty. Flicker noise is slow against the
    reference, so its gated mean scales with duty and its power with duty squared. The noise
    current is referred to the detector as a phase error of 2 pi i / Icp.
    """
    if not 0 < duty < 1:
        raise BudgetError("duty must lie between 0 and 1, not %r" % duty)
    density = duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)
    referred = (2 * math.pi / loop.current) ** 2 * density
    return np.abs(loop.reference_transfer(f)) ** 2 * referred / 2


def closed_loop(loop, f, oscillator):
    """Output L(f) of a free-running oscillator L(f), shaped by the loop's high-pass."""
    return np.abs(loop.oscillator_transfer(f)) ** 2 * np.asarray(oscillator, dtype=float)


def integrated_jitter(f, phase_noise, carrier, band=BAND):
    """RMS jitter (s) of L(f) integrated over the band, exact for power laws between points."""
    f = np.asarray(f, dtype=float)
    level = np.asarray(phase_noise, dtype=float)
    if f.shape != level.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise BudgetError("phase noise needs increasing frequencies, one level each")
    if not (np.all(np.isfinite(level)) and np.all(level > 0)):
        raise BudgetError("phase noise must be positive and finite")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise BudgetError("phase noise from %.3g to %.3g Hz does not cover %.3g to %.3g Hz"
                          % (f[0], f[-1], low, high))
    grid = np.concatenate([[low], f[(f > low) & (f < high)], [high]])
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(level)))
    total = 0.0
    for f1, f2, l1, l2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(l2 / l1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += l1 * f1 * math.log(f2 / f1)
        else:
            total += l1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * carrier)


def dbc(level):
    return 10 * np.log10(level)


# source names

GROUPS = (
    ("ring inverters", re.compile(r"\.xring\.x(up|down)\d")),
    ("ring headers and footers", re.compile(r"\.xring\.x(head_fixed|head_tune|foot_fixed|foot_tune|run)\d")),
    ("ring hold devices", re.compile(r"\.xring\.xhold\d")),
    ("bank switches", re.compile(r"\.xbank\d")),
    ("buffer", re.compile(r"\.xbuffer\.")),
    ("V-I converter", re.compile(r"\.xvtoi\.")),
    ("bias", re.compile(r"\.xbias")),
)


def group_of(device):
    for name, pattern in GROUPS:
        if pattern.search(device):
            return name
    return "other"


def short_name(device):
    """Instance path of a device without the simulator's prefix and the kit's model name."""
    parts = device.split(".")
    if len(parts) > 2 and parts[-1].startswith(("msky130", "rsky130", "xsky130")):
        parts = parts[:-1]
    return ".".join(parts[1:]) if parts[0] in ("m", "r", "x", "c") else ".".join(parts)
