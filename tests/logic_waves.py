import numpy as np

VDD = 1.8
EDGE = 20e-12


def wave(t, pulses):
    """Logic wave high over each (start, end) pulse, with 20 ps edges."""
    points = [(0.0, 0.0)]
    for start, end in pulses:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD), (end - EDGE / 2, VDD), (end + EDGE / 2, 0.0)]
    points.append((t[-1] + 1.0, 0.0))
    x, y = zip(*points)
    return np.interp(t, x, y)
