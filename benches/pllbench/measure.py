import math

import numpy as np


class MeasureError(ValueError):
    pass


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be 1-d arrays of one length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, v


def edges(t, v, level, direction="rise"):
    """Interpolated times at which v crosses level in the given direction."""
    t, v = _check_wave(t, v)
    if direction not in ("rise", "fall"):
        raise MeasureError("direction must be rise or fall")
    above = v >= level
    if direction == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    span = v1 - v0
    frac = np.where(span != 0, (level - v0) / np.where(span != 0, span, 1.0), 0.0)
    return t0 + frac * (t1 - t0)


def frequency(times, skip=0):
    """Mean frequency of a run of edge times, after dropping the first skip."""
    times = np.asarray(times, dtype=float)[skip:]
    if times.size < 2:
        raise MeasureError("need at least two edges for a frequency")
    return (times.size - 1) / (times[-1] - times[0])


def phase_errors(ref, fb, period):
    """Phase error of each reference edge: the nearest feedback edge minus it.

    Positive means the feedback edge lags. A reference edge with no feedback
    edge within half a period gets NaN, which counts as out of lock.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size == 0:
        raise MeasureError("no reference edges")
    if period <= 0:
        raise MeasureError("period must be positive")
    errors = np.full(ref.size, np.nan)
    if fb.size == 0:
        return errors
    pos = np.searchsorted(fb, ref)
    for k, r in enumerate(ref):
        best = None
        for j in (pos[k] - 1, pos[k]):
            if 0 <= j < fb.size:
                d = fb[j] - r
                if best is None or abs(d) < abs(best):
                    best = d
        if best is not None and abs(best) < period / 2:
            errors[k] = best
    return errors


def window_mean(errors, first, last):
    """Mean of cycles first to last, counted from 1, both included."""
    errors = np.asarray(errors, dtype=float)
    if first < 1 or last < first or last > errors.size:
        raise MeasureError("cycles %d to %d lie outside %d cycles" % (first, last, errors.size))
    part = errors[first - 1:last]
    if not np.all(np.isfinite(part)):
        raise MeasureError("a cycle in %d to %d has no feedback edge" % (first, last))
    return float(part.mean())


def settle_cycles(errors, final, tolerance):
    """Cycles until the error stays within tolerance of final, or inf."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no cycles")
    inside = np.isfinite(errors) & (np.abs(errors - final) <= tolerance)
    if not inside[-1]:
        return math.inf
    outside = np.nonzero(~inside)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def lock_cycles(errors, limit):
    """Consecutive cycles at the end with an error under limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no cycles")
    inside = np.isfinite(errors) & (np.abs(errors) < limit)
    outside = np.nonzero(~inside)[0]
    return int(errors.size) if outside.size == 0 else int(errors.size - 1 - outside[-1])


def zero_crossing(x, y):
    """x at which y, linear between points, crosses zero; exactly one crossing allowed."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("need matching arrays of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite point")
    order = np.argsort(x)
    x, y = x[order], y[order]
    sign = np.sign(y)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    zeros = np.nonzero(sign == 0)[0]
    if changes.size + zeros.size != 1:
        raise MeasureError("expected one zero crossing, found %d" % (changes.size + zeros.size))
    if zeros.size:
        return float(x[zeros[0]])
    i = changes[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def fundamental(t, v, freq, periods):
    """Amplitude of the component at freq over the last whole periods, trend removed."""
    t, v = _check_wave(t, v)
    if freq <= 0 or periods < 1:
        raise MeasureError("frequency and period count must be positive")
    start = t[-1] - periods / freq
    if start < t[0]:
        raise MeasureError("waveform shorter than %d periods" % periods)
    grid = np.linspace(start, t[-1], 64 * periods, endpoint=False)
    w = np.interp(grid, t, v)
    phase = 2 * np.pi * freq * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)])
    coef = np.linalg.lstsq(basis, w, rcond=None)[0]
    return float(math.hypot(coef[2], coef[3]))


def spur_dbc(ripple_amplitude, kvco, fref):
    """Reference sideband of an FM tone: ripple of the control voltage times the gain."""
    if kvco <= 0 or fref <= 0:
        raise MeasureError("gain and reference must be positive")
    if ripple_amplitude <= 0:
        raise MeasureError("no ripple to judge")
    return 20 * math.log10(kvco * ripple_amplitude / (2 * fref))


def band_figures(bands, low=0.8e9, high=1.2e9):
    """f_low, f_high and the smallest overlap of adjacent bands reaching into low..high.

    bands holds one array of frequencies over the control window per band. The
    overlap of two bands adjacent in frequency is the top of the lower band less
    the bottom of the upper one, in percent of the bottom of the upper one.
    """
    if len(bands) < 2:
        raise MeasureError("need two bands or more")
    spans = []
    for f in bands:
        f = np.asarray(f, dtype=float)
        if f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise MeasureError("band curve missing or not positive")
        spans.append((float(f.min()), float(f.max())))
    f_low = min(s[0] for s in spans)
    f_high = max(s[1] for s in spans)
    spans.sort()
    overlaps = []
    for (lo_a, hi_a), (lo_b, hi_b) in zip(spans, spans[1:]):
        if hi_a < low or lo_a > high or hi_b < low or lo_b > high:
            continue
        overlaps.append(100.0 * (hi_a - lo_b) / lo_b)
    if not overlaps:
        raise MeasureError("no adjacent bands reach into the range")
    return f_low, f_high, min(overlaps)


def report(figures):
    """Print figures as name = value lines for signoff."""
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
