import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from pllbench.measure import MeasureError, sampled_bits  # noqa: E402


def square(period=2.0, high_first=False):
    t = np.linspace(0.0, 10.0, 1001)
    phase = (t % period) < period / 2
    v = np.where(phase != high_first, 0.0, 1.8)
    return t, v


def test_known_pattern():
    t, v = square()
    bits = sampled_bits(t, v, [0.5, 1.5, 2.5, 3.5], 0.9)
    assert list(bits) == [0, 1, 0, 1]


def test_inverted_and_doubled_period_differ():
    t, v = square(high_first=True)
    assert list(sampled_bits(t, v, [0.5, 1.5], 0.9)) == [1, 0]
    t, v = square(period=4.0)
    assert list(sampled_bits(t, v, [0.5, 1.5, 2.5, 3.5], 0.9)) == [0, 0, 1, 1]


def test_outside_waveform_fails():
    t, v = square()
    with pytest.raises(MeasureError):
        sampled_bits(t, v, [11.0], 0.9)


def test_undecided_sample_fails():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.9, 1.8])
    with pytest.raises(MeasureError):
        sampled_bits(t, v, [1.0], 0.9)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        sampled_bits([0.0, 1.0], [0.0], [0.5], 0.9)
    with pytest.raises(MeasureError):
        sampled_bits([0.0, 1.0], [0.0, np.nan], [0.5], 0.9)
    with pytest.raises(MeasureError):
        sampled_bits([0.0, 1.0], [0.0, 1.8], [], 0.9)
