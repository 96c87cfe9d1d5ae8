import math
from dataclasses import dataclass, replace

import numpy as np

REFERENCE = 50e6

# loop gain at g = 1
REFERENCE_GAIN = 100e-6 * 7.0e3 * 450e6 / 24


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop with R in series with C1, shunted by C2, and a sampling delay of half a period.

    current is the pump current (A), gain the oscillator gain (Hz/V), ratio the feedback divide ratio.
    The idle node's capacitor is held by its amplifier and carries no loop current, so it is left out.
    """
    current: float
    resistance: float
    c1: float
    c2: float
    gain: float
    ratio: float
    reference: float = REFERENCE

    def __post_init__(self):
        for name in ("current", "resistance", "c1", "c2", "gain", "ratio", "reference"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError("%s must be positive and finite, not %r" % (name, value))

    @property
    def delay(self):
        return 0.5 / self.reference

    def loop_gain(self):
        return self.current * self.resistance * self.gain / self.ratio / REFERENCE_GAIN

    def zero(self):
        return 1.0 / (2 * math.pi * self.resistance * self.c1)

    def pole(self):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return 1.0 / (2 * math.pi * self.resistance * series)

    def impedance(self, s):
        """Filter impedance seen by the pump."""
        s = np.asarray(s, dtype=complex)
        branch = self.resistance + 1.0 / (s * self.c1)
        return 1.0 / (s * self.c2 + 1.0 / branch)

    def open_loop(self, f):
        """G(s) = Icp/(2 pi) Z(s) 2 pi K/(N s) exp(-s T/2) at frequency f (Hz)."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        detector = self.current / (2 * math.pi)
        oscillator = 2 * math.pi * self.gain / s
        return detector * self.impedance(s) * oscillator / self.ratio * np.exp(-s * self.delay)

    def open_loop_phase(self, f):
        """Phase of G in degrees, unwrapped: two integrators, the zero, the pole and the delay."""
        f = np.asarray(f, dtype=float)
        return (-180.0 + np.degrees(np.arctan(f / self.zero()) - np.arctan(f / self.pole()))
                - 360.0 * f * self.delay)

    def crossover(self):
        """Frequency at which |G| falls through 1, by bisection on a log scale."""
        low, high = 1.0, 1e3 * self.reference
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise ValueError("no unity-gain crossing between %g and %g Hz" % (low, high))
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
            if high / low < 1 + 1e-12:
                break
        return math.sqrt(low * high)

    def phase_margin(self):
        return 180.0 + float(self.open_loop_phase(self.crossover()))

    # closed-loop transfers to the output phase

    def reference_transfer(self, f):
        """Output phase per reference phase, N G/(1+G)."""
        g = self.open_loop(f)
        return self.ratio * g / (1 + g)

    def oscillator_transfer(self, f):
        """Output phase per free-running oscillator phase, 1/(1+G)."""
        return 1.0 / (1 + self.open_loop(f))

    def resistor_transfer(self, f):
        """Output phase (rad) per volt of noise in series with the filter resistor."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        divider = (1.0 / (s * self.c2)) / (self.resistance + 1.0 / (s * self.c1) + 1.0 / (s * self.c2))
        return 2 * math.pi * self.gain / s * divider * self.oscillator_transfer(f)


PLAN = Loop(current=100e-6, resistance=7.0e3, c1=57e-12, c2=1.9e-12, gain=450e6, ratio=24)


def with_gain(loop, g):
    """The same loop with its pump current set for loop gain g."""
    return replace(loop, current=loop.current * g / loop.loop_gain())
