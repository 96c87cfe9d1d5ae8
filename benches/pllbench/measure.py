import math

import numpy as np

from pllbench import plan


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


def wake_latency(ref, fb, shift):
    """Delay from the first reference edge, taken back by shift, to the first feedback edge.

    ref holds the reference edges after the wake edge, every one delayed by shift,
    and the first feedback edge must come ahead of the first of them.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("need a reference and a feedback edge")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb)) and math.isfinite(shift)):
        raise MeasureError("non-finite edge time or shift")
    if shift <= 0:
        raise MeasureError("shift must be positive")
    if fb[0] >= ref[0]:
        raise MeasureError("first feedback edge does not lead the shifted reference edge")
    latency = float(fb[0] - (ref[0] - shift))
    if latency <= 0:
        raise MeasureError("first feedback edge leads the unshifted reference edge")
    return latency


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


def band_figures(bands, low=plan.RANGE[0], high=plan.RANGE[1]):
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


def charge_per_cycle(t, i, start, period, cycles):
    """Integral of i over whole cycles from start, divided by the cycle count."""
    t, i = _check_wave(t, i)
    if period <= 0 or cycles < 1:
        raise MeasureError("period and cycle count must be positive")
    stop = start + cycles * period
    if start < t[0] or stop > t[-1]:
        raise MeasureError("cycles %.4g to %.4g s lie outside the waveform" % (start, stop))
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    iw = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / cycles)


def line_slope(x, y):
    """Least-squares slope of y against x; two distinct x values or more."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or np.unique(x).size < 2:
        raise MeasureError("need matching arrays with two distinct x values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite point")
    return float(np.polyfit(x, y, 1)[0])


def sampled_bits(t, v, times, level, margin=0.1):
    """Logic value of v at each sample time, 1 above level and 0 below.

    A sample closer to level than margin times level is undecided and fails,
    as does a sample time outside the waveform.
    """
    t, v = _check_wave(t, v)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise MeasureError("need one or more finite sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("sample time outside the waveform")
    values = np.interp(times, t, v)
    if np.any(np.abs(values - level) < margin * abs(level)):
        raise MeasureError("sample too close to the threshold to decide")
    return (values > level).astype(int)


def span_pct(freqs):
    """Tuning span of one band over the window: highest over lowest frequency, less one, in percent."""
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 1 or f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("band curve missing or not positive")
    return float(100.0 * (f.max() / f.min() - 1.0))


def band_steps_pct(freqs):
    """Step from each band to the next slower one at one control voltage, in percent of the slower.

    freqs runs from band 0 (fastest) up; a band that is not slower than the one
    before it is an error, because the search relies on a monotonic bank.
    """
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 1 or f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("band frequencies missing or not positive")
    steps = 100.0 * (f[:-1] / f[1:] - 1.0)
    if np.any(steps <= 0):
        raise MeasureError("band %d is not slower than band %d" % (int(np.argmin(steps)) + 1, int(np.argmin(steps))))
    return steps


def transition_times(t, v, low, high, direction="rise"):
    """Durations of each full transition between low and high (10 to 90 % when given those levels)."""
    t, v = _check_wave(t, v)
    if not low < high:
        raise MeasureError("low level must lie below high level")
    if direction == "rise":
        starts, ends = edges(t, v, low, "rise"), edges(t, v, high, "rise")
    elif direction == "fall":
        starts, ends = edges(t, v, high, "fall"), edges(t, v, low, "fall")
    else:
        raise MeasureError("direction must be rise or fall")
    times = []
    for start in starts:
        later = ends[ends >= start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise MeasureError("no complete %s transition between %g and %g" % (direction, low, high))
    return np.asarray(times)


def spread_pct(values):
    """Largest deviation of any value from the mean of all, in percent of the mean."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise MeasureError("need two or more positive finite values")
    return float(100.0 * np.max(np.abs(v / v.mean() - 1.0)))


def final_value(t, y, window, flatness_pct):
    """Mean of y over the last window seconds, which must lie within flatness_pct of it."""
    t, y = _check_wave(t, y)
    if window <= 0 or t[-1] - t[0] < window:
        raise MeasureError("waveform shorter than the final window")
    tail = y[t >= t[-1] - window]
    mean = float(tail.mean())
    if mean == 0 or np.max(np.abs(tail / mean - 1.0)) * 100.0 > flatness_pct:
        raise MeasureError("not settled over the final %.3g s" % window)
    return mean


def error_at_pct(t, y, when, final):
    """Magnitude of y at time when, relative to final, in percent."""
    t, y = _check_wave(t, y)
    if not t[0] <= when <= t[-1]:
        raise MeasureError("time %.4g s lies outside the waveform" % when)
    if final == 0 or not np.isfinite(final):
        raise MeasureError("final value must be finite and non-zero")
    return float(100.0 * abs(np.interp(when, t, y) / final - 1.0))


def settle_time(t, y, final, tolerance_pct, start):
    """Time after start from which y stays within tolerance_pct of final to the end."""
    t, y = _check_wave(t, y)
    if final == 0 or tolerance_pct <= 0:
        raise MeasureError("final value and tolerance must be non-zero")
    if not t[0] <= start < t[-1]:
        raise MeasureError("start lies outside the waveform")
    outside = np.nonzero((np.abs(y / final - 1.0) * 100.0 > tolerance_pct) & (t >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("never settles within %g %%" % tolerance_pct)
    return float(t[last + 1] - start)


def centre_error_pct(fastest, slowest, low=plan.RANGE[0], high=plan.RANGE[1]):
    """Geometric middle of the bank at one voltage against that of low to high, in percent."""
    values = np.array([fastest, slowest, low, high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or fastest <= slowest:
        raise MeasureError("need positive frequencies with the fastest band above the slowest")
    return float(100.0 * (np.sqrt(fastest * slowest / (low * high)) - 1.0))

def tuning_fit(voltages, freqs):
    """Quadratic fit of a band's frequency around the middle one of three or more points.

    Returns (v0, f0, k1, k2) with f = f0 + k1*(v - v0) + k2*(v - v0)**2. The band
    must tune upward at v0, because the loop's sign of correction relies on it.
    """
    v = np.asarray(voltages, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if v.ndim != 1 or v.shape != f.shape or np.unique(v).size < 3:
        raise MeasureError("need matching arrays with three distinct voltages")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))) or np.any(f <= 0):
        raise MeasureError("tuning points missing or not positive")
    order = np.argsort(v)
    v, f = v[order], f[order]
    v0 = float(v[v.size // 2])
    k2, k1, f0 = np.polyfit(v - v0, f, 2)
    if k1 <= 0:
        raise MeasureError("band does not tune upward at %.3f V" % v0)
    return v0, float(f0), float(k1), float(k2)


def tuning_frequency(fit, v):
    v0, f0, k1, k2 = fit
    d = np.asarray(v, dtype=float) - v0
    return f0 + k1 * d + k2 * d * d


def tuning_voltage(fit, target, span):
    """Control voltage at which the fit gives target, within span of the fit's centre."""
    v0, f0, k1, k2 = fit
    if target <= 0 or span <= 0:
        raise MeasureError("target and span must be positive")
    if abs(k2) < 1e-12 * abs(k1):
        roots = [(target - f0) / k1]
    else:
        disc = k1 * k1 + 4 * k2 * (target - f0)
        if disc < 0:
            raise MeasureError("fit never reaches %.4g Hz" % target)
        roots = [(-k1 + s * math.sqrt(disc)) / (2 * k2) for s in (1, -1)]
    d = min(roots, key=abs)
    if abs(d) > span:
        raise MeasureError("fit reaches %.4g Hz %.0f mV from its centre, outside %.0f mV"
                           % (target, d * 1e3, span * 1e3))
    return v0 + d


def latency_at(latency, freq, target, ratio):
    """Wake latency moved from a run at freq to one at target: the first fb edge takes ratio periods."""
    if not (math.isfinite(latency) and freq > 0 and target > 0 and ratio > 0):
        raise MeasureError("latency, frequencies and ratio must be finite and positive")
    return latency + ratio / target - ratio / freq


def late_samples(t, waves, ref, delay, vdd):
    """Late as the logic reads it in each reference cycle: any synchronised flag high.

    waves holds the synchronised flags (late, up, dn), each read delay after
    each reference edge, after the falling edge that clocks the synchronisers.
    """
    if not waves:
        raise MeasureError("no synchronised flags")
    ref = np.asarray(ref, dtype=float)
    if ref.ndim != 1 or ref.size == 0 or not np.all(np.isfinite(ref)):
        raise MeasureError("no reference edges")
    flags = [sampled_bits(t, v, ref + delay, vdd / 2) for v in waves]
    return np.bitwise_or.reduce(flags).astype(int)


def lock_from_samples(samples):
    """Consecutive cycles at the end with late read low."""
    s = np.asarray(samples)
    if s.ndim != 1 or s.size == 0 or not np.all((s == 0) | (s == 1)):
        raise MeasureError("late samples must be a list of 0 and 1")
    high = np.nonzero(s == 1)[0]
    return int(s.size) if high.size == 0 else int(s.size - 1 - high[-1])


def counts_per_cycle(fb, clk):
    """clk_out rising edges inside each feedback period, from one fb rise to the next."""
    fb = np.asarray(fb, dtype=float)
    clk = np.asarray(clk, dtype=float)
    if fb.ndim != 1 or clk.ndim != 1 or fb.size < 2:
        raise MeasureError("need two feedback edges or more")
    if not (np.all(np.isfinite(fb)) and np.all(np.isfinite(clk))):
        raise MeasureError("non-finite edge time")
    if np.any(np.diff(fb) <= 0) or np.any(np.diff(clk) <= 0):
        raise MeasureError("edge times do not increase")
    if clk.size == 0 or clk[0] > fb[0] or clk[-1] < fb[-1]:
        raise MeasureError("clk_out edges do not cover the feedback edges")
    return np.diff(np.searchsorted(clk, fb, side="right"))


def correction_ok(lead_move, lag_move, gain):
    """1 when vctrl moves to slow the oscillator for a leading fb and to speed it for a lagging one."""
    if not all(math.isfinite(x) for x in (lead_move, lag_move, gain)) or gain == 0:
        raise MeasureError("moves and gain must be finite, gain not zero")
    return int(lead_move * gain < 0 and lag_move * gain > 0)


def model_error_pct(model, transistor, step, cycles=40):
    """Largest difference of two phase-error runs over the first cycles after the step, in percent of it."""
    a = np.asarray(model, dtype=float)
    b = np.asarray(transistor, dtype=float)
    if step == 0 or not math.isfinite(step):
        raise MeasureError("step must be finite and not zero")
    if a.ndim != 1 or b.ndim != 1 or min(a.size, b.size) < cycles:
        raise MeasureError("both runs need %d cycles" % cycles)
    a, b = a[:cycles], b[:cycles]
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("a cycle in the first %d has no feedback edge" % cycles)
    return float(100.0 * np.max(np.abs(a - b)) / abs(step))


def fit_filter(admittances, frequencies):
    """R, C1, C2 of R in series with C1, shunted by C2, from admittances at low, middle, high f."""
    (y_low, y_mid, y_high), (f_low, f_mid, f_high) = admittances, frequencies
    total = y_low.imag / (2 * math.pi * f_low)
    c2 = y_high.imag / (2 * math.pi * f_high)
    for _ in range(50):
        branch = 1 / (y_mid - 2j * math.pi * f_mid * c2)
        resistance = branch.real
        c1 = -1 / (2 * math.pi * f_mid * branch.imag)
        c2 = total - c1
    if not (resistance > 0 and c1 > 0 and c2 > 0):
        raise MeasureError("filter fit failed: R %.4g, C1 %.4g, C2 %.4g" % (resistance, c1, c2))
    return resistance, c1, c2
