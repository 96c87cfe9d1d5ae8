import math
from pathlib import Path

import numpy as np
import pytest

from pllbench import drift, ngspice
from pllbench.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).resolve().parents[1]
TOP = "xosc vctrl nbias bias_start run band0 band1 band2 band3 band4 out vddcore 0 pll_osc\n"
F_FINAL = 1.2e9
RUN = 0.2e-9


def step_rises(step, tau, stop=3e-6, offset=0.5):
    """Rises of a ring at F_FINAL (1 + step exp(-t/tau)) after run, by Newton steps on its cycle count."""
    count = np.arange(offset, F_FINAL * (stop + step * tau * (1 - math.exp(-stop / tau))))
    t = count / F_FINAL
    for _ in range(8):
        cycles = F_FINAL * (t + step * tau * (1 - np.exp(-t / tau)))
        t -= (cycles - count) / (F_FINAL * (1 + step * np.exp(-t / tau)))
    return RUN + t


def exact_phase(step, tau, rises, span):
    first = rises[0] - RUN
    last = rises[rises <= RUN + span][-1] - RUN
    return step * tau * (math.exp(-first / tau) - math.exp(-last / tau))


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_step_of_either_sign(step):
    tau = 100e-9
    rises = step_rises(step, tau)
    final = drift.final_frequency(rises, RUN + 3e-6, drift.FINAL_SPAN)
    assert final == pytest.approx(F_FINAL, rel=1e-9)

    # the first window at or after 0.2 us carries the largest error, and it starts within a window of 0.2 us
    error = drift.frequency_error_pct(rises, RUN, drift.SETTLE, final)
    window = drift.WINDOW_PERIODS / F_FINAL
    assert 100 * abs(step) * math.exp(-(drift.SETTLE + 2 * window) / tau) < error
    assert error < 100 * abs(step) * math.exp(-drift.SETTLE / tau)

    phase = drift.phase_integral(rises, RUN, drift.PHASE_SPAN, final)
    assert phase == pytest.approx(exact_phase(step, tau, rises, drift.PHASE_SPAN), rel=1e-6)
    assert math.copysign(1, phase) == math.copysign(1, step)
    assert abs(phase) == pytest.approx(abs(step) * tau, rel=0.01)


def test_figures_add_the_line_bound():
    rises = step_rises(-0.01, 50e-9)
    figures = drift.figures_of(rises, RUN, RUN + 3e-6, [(20.0, 10e-6), (12.0, -5e-6)])
    bound = 20.0 * 10e-6 + 12.0 * 5e-6
    assert figures["line_bound_pct"] == pytest.approx(100 * bound)
    assert figures["freq_error_pct"] == pytest.approx(figures["simulated_error_pct"] + 100 * bound)
    assert figures["simulated_phase_ns"] < 0
    assert figures["phase_integral_ns"] == pytest.approx(-figures["simulated_phase_ns"] + 1e9 * bound * 2e-6)
    assert figures["phase_integral_ns"] == pytest.approx(0.5 + 0.52, rel=0.01)
    assert figures["f_final_ghz"] == pytest.approx(1.2, rel=1e-9)


def test_steady_ring_has_no_drift():
    rises = RUN + (np.arange(3600) + 0.3) / F_FINAL
    figures = drift.figures_of(rises, RUN, RUN + 3e-6, [(15.0, 0.0)])
    assert figures["freq_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["phase_integral_ns"] == pytest.approx(0.0, abs=1e-9)


def test_window_frequencies_of_a_known_train():
    rises = np.concatenate([np.arange(9) * 1e-9, 8e-9 + np.arange(1, 9) * 0.5e-9])
    start, stop, freq = drift.window_frequencies(rises, 4)
    assert list(freq) == pytest.approx([1e9, 1e9, 2e9, 2e9])
    assert start[2] == pytest.approx(8e-9)
    assert stop[-1] == pytest.approx(12e-9)


def test_a_missed_edge_shows_as_a_large_error():
    rises = RUN + (np.arange(3600) + 0.3) / F_FINAL
    error = drift.frequency_error_pct(np.delete(rises, 1000), RUN, drift.SETTLE, F_FINAL)
    # the window that lost the edge holds five periods where four are counted
    assert error == pytest.approx(20.0)


def test_garbled_or_short_rises_fail():
    rises = step_rises(0.01, 100e-9)
    with pytest.raises(MeasureError):
        drift.window_frequencies(rises[::-1])
    broken = rises.copy()
    broken[50] = float("nan")
    with pytest.raises(MeasureError):
        drift.frequency_error_pct(broken, RUN, drift.SETTLE, F_FINAL)
    with pytest.raises(MeasureError):
        drift.window_frequencies(rises[:4])
    # a ring that stops before the end of the run has no final frequency
    with pytest.raises(MeasureError):
        drift.final_frequency(rises[rises < RUN + 2.5e-6], RUN + 3e-6, drift.FINAL_SPAN)
    # nor a phase over 2 us when it stops at 1 us
    with pytest.raises(MeasureError):
        drift.phase_integral(rises[rises < RUN + 1e-6], RUN, drift.PHASE_SPAN, F_FINAL)
    with pytest.raises(MeasureError):
        drift.frequency_error_pct(rises[rises < RUN + 0.1e-6], RUN, drift.SETTLE, F_FINAL)
    with pytest.raises(MeasureError):
        drift.phase_integral(rises, RUN, drift.PHASE_SPAN, 0.0)


def test_line_bound_known_and_bad_terms():
    assert drift.line_bound([(20.0, 1e-4), (10.0, -2e-4)]) == pytest.approx(4e-3)
    assert drift.line_bound([(10.0, -2e-4), (20.0, 1e-4)]) == pytest.approx(4e-3)
    for terms in ([], [(float("nan"), 1e-4)], [(20.0, float("inf"))], [(-20.0, 1e-4)], [(0.0, 1e-4)]):
        with pytest.raises(MeasureError):
            drift.line_bound(terms)


SINGLE_LINES = [("nbias_filtered", "nbias", "xfix")]
SPLIT_LINES = SINGLE_LINES + [("nfix", "nfix_ref", "xnfix_diode"), ("pfix", "pfix_ref", "xpfix_diode")]


def probes_of(case, lines):
    cells = drift.subcircuits([(CASES / case).read_text()])
    return drift.line_probes(cells, drift.top_elements(TOP), lines)


def test_one_line_resolves_through_the_ports():
    (probe,) = probes_of("drift_vtoi_single.spice", SINGLE_LINES)
    assert probe["line"] == "v(xosc.xvtoi.nbias_filtered)"
    assert probe["reference"] == "v(nbias)"
    assert probe["gm"] == "@m.xosc.xvtoi.xfix.msky130_fd_pr__nfet_01v8[gm]"
    assert probe["id"] == "@m.xosc.xvtoi.xfix.msky130_fd_pr__nfet_01v8[id]"


def test_lines_behind_ports_on_a_netlist_with_three():
    probes = probes_of("drift_vtoi_split.spice", SPLIT_LINES)
    assert [p["line"] for p in probes] == ["v(xosc.xvtoi.nbias_filtered)", "v(xosc.nfix)", "v(xosc.pfix)"]
    assert [p["reference"] for p in probes] == ["v(nbias)", "v(xosc.xvtoi.nfix_ref)", "v(xosc.xvtoi.pfix_ref)"]
    assert probes[2]["gm"] == "@m.xosc.xvtoi.xpfix_diode.msky130_fd_pr__pfet_01v8_lvt[gm]"


def test_lines_missing_from_the_netlist_fail():
    with pytest.raises(ngspice.SimulationError, match="nfix"):
        probes_of("drift_vtoi_single.spice", SPLIT_LINES)


def test_project_netlist_holds_the_lines():
    texts = [(PROJECT / "analog" / name).read_text() for name in ("pll_vtoi.spice", "pll_osc.spice")]
    probes = drift.line_probes(drift.subcircuits(texts), drift.top_elements(TOP), drift.LINES)
    assert [p["label"] for p in probes] == ["nbias_filtered"]


def test_missing_device_or_wrong_gate_fails():
    cells = drift.subcircuits([(CASES / "drift_vtoi_single.spice").read_text()])
    top = drift.top_elements(TOP)
    with pytest.raises(ngspice.SimulationError, match="xgone"):
        drift.line_probes(cells, top, [("nbias_filtered", "nbias", "xgone")])
    with pytest.raises(ngspice.SimulationError, match="gate"):
        drift.line_probes(cells, top, [("nbias_filtered", "nbias", "xcopy")])
    with pytest.raises(ngspice.SimulationError, match="xosc"):
        drift.line_probes(cells, drift.top_elements("xother a b pll_osc\n"), SINGLE_LINES)


def test_line_terms_read_the_end_of_the_run():
    (probe,) = probes_of("drift_vtoi_single.spice", SINGLE_LINES)
    t = np.linspace(0.0, 100e-9, 101)
    # 20 uV of leakage offset in standby, then a kick that leaves the line 10 mV over its reference
    reference = np.where(t > 50e-9, 0.6, 0.7)
    data = {"time": t, probe["line"]: np.where(t > 0, 0.61, 0.70002), probe["reference"]: reference,
            probe["gm"]: 2e-4 + 0.0 * t, probe["id"]: 1e-5 + 0.0 * t}
    ((label, gm_over_id, residual, offset),) = drift.line_terms(data, [probe], 20e-9)
    assert label == "nbias_filtered"
    assert gm_over_id == pytest.approx(20.0)
    assert offset == pytest.approx(20e-6)
    assert residual == pytest.approx(0.01 - 20e-6)

    # a line kicked below its reference gives a negative residual, and a pfet's negative current counts
    data[probe["line"]] = np.where(t > 0, 0.59, 0.7)
    data[probe["id"]] = -1e-5 + 0.0 * t
    ((_, gm_over_id, residual, offset),) = drift.line_terms(data, [probe], 20e-9)
    assert (gm_over_id, offset) == (pytest.approx(20.0), pytest.approx(0.0))
    assert residual == pytest.approx(-0.01)
    with pytest.raises(ngspice.SimulationError):
        drift.line_terms({k: v for k, v in data.items() if k != probe["gm"]}, [probe], 20e-9)
    with pytest.raises(MeasureError):
        drift.line_terms(dict(data, **{probe["id"]: 0.0 * t}), [probe], 20e-9)


def test_fast_corner_takes_the_finer_step():
    assert drift.steps_per_cycle("fast") == 100
    assert drift.steps_per_cycle("tt") == drift.steps_per_cycle("slow") == 50


def test_line_terms_average_a_ringing_reference():
    (probe,) = probes_of("drift_vtoi_single.spice", SINGLE_LINES)
    t = np.linspace(0.0, 3e-6, 30001)
    # 40 uV of ringing at 37 MHz on the reference, and the line 5 uV above it on average
    reference = 0.7 + 40e-6 * np.sin(2 * np.pi * 37e6 * t) * (t > 0)
    data = {"time": t, probe["line"]: 0.7 + 5e-6 * (t > 0), probe["reference"]: reference,
            probe["gm"]: 2e-4 + 0.0 * t, probe["id"]: 1e-5 + 0.0 * t}
    ((_, _, residual, _),) = drift.line_terms(data, [probe])
    assert residual == pytest.approx(5e-6, abs=1e-6)
    with pytest.raises(MeasureError):
        drift.line_terms({k: v[t < 0.4e-6] for k, v in data.items()}, [probe])
