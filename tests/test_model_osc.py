import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
FITS = CASES / "fits_tt.txt"

# tb_osc runs band 6 at a bias level of 1 with a 100 ps step and prints 40 ring edges
STEP, BAND, EDGES = 100e-12, 6, 40
START_V = 0.91
SAMPLE = 0.02e-12


def fits_row(name):
    for line in FITS.read_text().splitlines():
        if line.startswith(name + " = "):
            return np.array([float(x) for x in line.split(" = ", 1)[1].split()])
    raise AssertionError("%s is not in %s" % (name, FITS))


R, C1, C2 = (fits_row(n)[0] for n in ("filter_r_ohm", "filter_c1_f", "filter_c2_f"))
GRID = fits_row("osc_grid_v")
CURVE = fits_row("osc_band_%d_hz" % BAND)


def edges(tmp_path, plusargs):
    binary = run_model.compile_bench(CASES / "tb_osc.sv", tmp_path / "tb_osc.vvp")
    figures, _ = run_model.run(binary, FITS, plusargs)
    return np.array([figures["edge_%d_ps" % k] * 1e-12 for k in range(1, EDGES + 1)])


def filter_states(x, current, spans):
    """Both filter nodes at each span after the start at a constant current, from the state matrix."""
    a = np.array([[-1 / (R * C2), 1 / (R * C2)], [1 / (R * C1), -1 / (R * C1)]])
    b = np.array([current / C2, 0.0])
    values, vectors = np.linalg.eig(a)
    inverse = np.linalg.inv(vectors)
    grow = np.exp(np.outer(spans, values))
    integral = np.stack([spans if abs(v) < 1e3 else np.expm1(v * spans) / v for v in values], axis=1)
    return ((grow * (inverse @ x)) @ vectors.T + (integral * (inverse @ b)) @ vectors.T).real


def exact_edges(current, at, width, count=EDGES):
    """Crossings of each half cycle from the rise of run, by a fine integral of the exact vctrl."""
    x = np.array([START_V, START_V])
    before = np.arange(0.0, at, SAMPLE)
    during = np.arange(0.0, width, SAMPLE)
    end = filter_states(x, current, np.array([width]))[0]
    after = np.arange(0.0, count * 0.6 / CURVE.min(), SAMPLE)
    times = np.concatenate([before, at + during, at + width + after])
    vctrl = np.concatenate([np.full(len(before), START_V), filter_states(x, current, during)[:, 0],
                            filter_states(end, 0.0, after)[:, 0]])
    assert GRID[0] < vctrl.min() and vctrl.max() < GRID[-1]
    frequency = np.interp(vctrl, GRID, CURVE)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(times))])
    targets = 0.5 * np.arange(1, count + 1)
    assert phase[-1] > targets[-1]
    return np.interp(targets, phase, times)


def test_constant_frequency_edges(tmp_path):
    got = edges(tmp_path, [])
    half = 0.5 / np.interp(START_V, GRID, CURVE)
    expected = half * np.arange(1, EDGES + 1) + STEP
    assert np.max(np.abs(got - expected)) < 2e-15


def test_segment_change_mid_step_keeps_the_edges(tmp_path):
    got = edges(tmp_path, ["+restart_at_ps=1250"])
    half = 0.5 / np.interp(START_V, GRID, CURVE)
    assert np.max(np.abs(got - (half * np.arange(1, EDGES + 1) + STEP))) < 2e-15


# a pulse from a step's start (up) and one from its middle (down), both shorter than the step
@pytest.mark.parametrize("current, at, width", [(185e-6, 1000e-12, 50e-12), (-185e-6, 1030e-12, 60e-12)])
def test_pump_pulse_phase_exact(tmp_path, current, at, width):
    got = edges(tmp_path, ["+pulse_a=%g" % current, "+pulse_at_ps=%g" % (at * 1e12),
                           "+pulse_ps=%g" % (width * 1e12)])
    expected = exact_edges(current, at, width) + STEP
    unmoved = 0.5 * EDGES / np.interp(START_V, GRID, CURVE) + STEP
    assert abs(expected[-1] - unmoved) > 10e-12
    assert np.max(np.abs(got - expected)) < 5e-15


def test_two_edges_in_one_step_fail(tmp_path):
    with pytest.raises(run_model.ModelError, match="ring step too long"):
        edges(tmp_path, ["+bias_level=4.5"])
