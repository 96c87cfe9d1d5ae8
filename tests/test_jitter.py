import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import jitter as budget  # noqa: E402
import loop_equations as le  # noqa: E402

from pllbench import jitter as runner, measure, ngspice  # noqa: E402

CASES = Path(__file__).parent / "cases"
STATES = np.arange(16) / 16
OFFSETS = np.array([1e4, 1e5, 1e6, 1e7])


# phase noise of a known source through a known ISF

def test_white_source_through_known_isf():
    level = budget.white_phase_noise(1e6, 0.5, (10e-12) ** 2, 200e-15)
    assert budget.dbc(level) == pytest.approx(-111.02, abs=0.02)


def test_cyclostationary_form_matches_hajimiri_form():
    q_max = 200e-15
    gamma = 0.6 * np.cos(2 * math.pi * STATES) + 0.2
    white = np.full((16, OFFSETS.size), 1e-22)
    level = budget.device_phase_noise(OFFSETS, gamma / q_max, white, np.zeros_like(white))
    expected = budget.white_phase_noise(OFFSETS, math.sqrt(0.18 + 0.04), 1e-22, q_max)
    assert np.allclose(level, expected, rtol=1e-9)


def test_flicker_upconverts_through_the_isf_mean_only():
    q_max = 200e-15
    flicker = np.tile(1e-17 / OFFSETS, (16, 1))
    odd = budget.device_phase_noise(OFFSETS, 0.6 * np.cos(2 * math.pi * STATES) / q_max,
                                    np.zeros_like(flicker), flicker)
    offset = budget.device_phase_noise(OFFSETS, np.full(16, -0.2) / q_max, np.zeros_like(flicker), flicker)
    assert np.all(odd < 1e-12 * offset)
    assert np.allclose(offset, budget.flicker_phase_noise(OFFSETS, 0.2, 1e-17 / OFFSETS, q_max))
    assert offset[0] / offset[1] == pytest.approx(1000)


def test_noise_only_where_the_isf_is_large_counts():
    gamma = np.where(STATES < 0.5, 1.0, 0.0)
    first = np.where(STATES < 0.5, 1.0, 0.0)[:, None] * np.ones((16, OFFSETS.size))
    second = np.where(STATES < 0.5, 0.0, 1.0)[:, None] * np.ones((16, OFFSETS.size))
    zero = np.zeros_like(first)
    assert np.all(budget.device_phase_noise(OFFSETS, gamma, second, zero) == 0)
    assert np.all(budget.device_phase_noise(OFFSETS, gamma, first, zero) > 0)


def test_frequency_noise_form():
    assert budget.frequency_noise_phase_noise(1e6, 2e12) == pytest.approx(1.0)


def test_device_noise_needs_a_row_for_every_state():
    with pytest.raises(budget.BudgetError):
        budget.device_phase_noise(OFFSETS, np.ones(16), np.ones((15, 4)), np.ones((15, 4)))


# integration

def test_integrated_jitter_of_a_known_phase_noise():
    f = np.logspace(4, math.log10(25e6), 61)
    level = 1e-9 * (1e6 / f) ** 2
    expected = math.sqrt(2 * 1e3 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 1.2e9)
    assert budget.integrated_jitter(f, level, 1.2e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(59.30e-12, rel=1e-3)


def test_integrated_jitter_of_a_flat_phase_noise_on_a_wide_grid():
    f = np.array([1e3, 1e9])
    expected = math.sqrt(2 * 1e-12 * (25e6 - 1e4)) / (2 * math.pi * 1e9)
    assert budget.integrated_jitter(f, np.full(2, 1e-12), 1e9) == pytest.approx(expected, rel=1e-9)


def test_integrated_jitter_needs_the_whole_band():
    f = np.logspace(5, 7, 21)
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(f, 1e-9 * (1e6 / f) ** 2, 1.2e9)
    f = np.logspace(4, 8, 21)
    bad = 1e-9 * (1e6 / f) ** 2
    bad[3] = np.nan
    with pytest.raises(budget.BudgetError):
        budget.integrated_jitter(f, bad, 1.2e9)


def test_loop_shaping_of_the_planned_ring():
    f = np.logspace(4, math.log10(25e6), 121)
    ring = 1e-9 * (1e6 / f) ** 2
    low = le.with_gain(le.PLAN, 0.9)
    # the design review's 6.3 ps for a ring of -90 dBc/Hz at 1 MHz with g at 0.9
    jitter = budget.integrated_jitter(f, budget.closed_loop(low, f, ring), 1.2e9)
    assert jitter == pytest.approx(6.33e-12, rel=0.01)
    high = le.with_gain(le.PLAN, 1.4)
    assert budget.integrated_jitter(f, budget.closed_loop(high, f, ring), 1.2e9) < 6.0e-12


def test_resistor_noise_level():
    f = np.array([1e6])
    level = budget.resistor_phase_noise(le.PLAN, f, 27.0)
    density = 4 * 1.380649e-23 * 300.15 * 7.0e3
    assert level[0] == pytest.approx(abs(le.PLAN.resistor_transfer(1e6)) ** 2 * density / 2)
    assert 1e-14 < level[0] < 1e-9


# impulse sensitivity from edges

def edges_with_shifts(period, count, kicks, shifts):
    reference = (np.arange(count) + 0.3) * period
    kicked = reference.copy()
    for when, shift in zip(kicks, shifts):
        kicked[reference > when] += shift
    return reference, kicked


@pytest.mark.parametrize("shifts", [(1e-13, -2e-13, 4e-13), (-4e-13, 2e-13, -1e-13)])
def test_isf_from_edges_reads_delay_as_negative_phase(shifts):
    period = 1e-9
    kicks = np.array([5.25, 10.5, 15.75]) * period
    reference, kicked = edges_with_shifts(period, 22, kicks, shifts)
    node = np.arange(22) * period
    phases, sensitivity = budget.isf_from_edges(reference, kicked, kicks, 2e-15, period, node)
    assert np.allclose(phases, [0.25, 0.5, 0.75])
    expected = -2 * math.pi * np.array(shifts) / period / 2e-15
    assert np.allclose(sensitivity, expected, rtol=1e-6)


def test_isf_from_edges_rejects_unpaired_edges():
    period = 1e-9
    reference = np.arange(20) * period
    with pytest.raises(budget.BudgetError):
        budget.isf_from_edges(reference, reference[:-1], [5e-9], 2e-15, period, reference)
    kicked = reference + 0.3 * period
    with pytest.raises(budget.BudgetError):
        budget.isf_from_edges(reference, kicked, [5e-9, 10e-9], 2e-15, period, reference)


def test_isf_figures_and_periodic_mean():
    phases = np.sort(np.random.default_rng(1).uniform(0, 1, 200))
    gamma = 0.5 * np.sin(2 * math.pi * phases) + 0.1
    rms, dc = budget.isf_figures(phases, gamma / 1e-13, 1e-13)
    assert dc == pytest.approx(0.1, abs=0.005)
    assert rms == pytest.approx(math.sqrt(0.125 + 0.01), rel=0.02)
    assert budget.periodic_interp(1.25, [0.0, 0.25, 0.5], [0.0, 1.0, 2.0]) == pytest.approx(1.0)


# simulator output

@pytest.mark.parametrize("case", ["noise_good.txt", "noise_dotted.txt"])
def test_read_noise_and_device_split(case):
    frequency, columns = budget.read_noise(CASES / case)
    assert np.allclose(frequency, [1e4, 1e5])
    devices = budget.device_densities(columns)
    white, flicker = devices["m.xosc.xring.xup0.msky130_fd_pr__pfet_01v8"]
    assert np.allclose(flicker, [16e-24, 1.6e-24], rtol=1e-6)
    assert np.allclose(white, [9e-24, 8.4e-24], rtol=1e-6)
    name = "m.xosc.xvtoi.xfix.msky130_fd_pr__nfet_01v8"
    assert budget.group_of(name) == "V-I converter"
    assert budget.short_name(name) == "xosc.xvtoi.xfix"


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short.txt", "noise_no_total.txt",
                                  "noise_absent.txt"])
def test_read_noise_rejects_bad_files(name):
    with pytest.raises(budget.BudgetError):
        budget.read_noise(CASES / name)


def test_device_split_rejects_a_plot_that_lost_devices():
    frequency, columns = budget.read_noise(CASES / "noise_partial.txt")
    with pytest.raises(budget.BudgetError):
        budget.device_densities(columns)


# filter values from its admittance

def test_filter_fit_recovers_the_planned_values():
    frequencies = (1e3, 4e5, 1e9)
    admittances = [complex(1 / le.PLAN.impedance(2j * math.pi * f)) for f in frequencies]
    resistance, c1, c2 = measure.fit_filter(admittances, frequencies)
    assert resistance == pytest.approx(7.0e3, rel=1e-4)
    assert c1 == pytest.approx(57e-12, rel=1e-4)
    assert c2 == pytest.approx(1.9e-12, rel=1e-3)


def test_filter_fit_rejects_a_negative_value():
    frequencies = (1e3, 4e5, 1e9)
    admittances = [-complex(1 / le.PLAN.impedance(2j * math.pi * f)) for f in frequencies]
    with pytest.raises(measure.MeasureError):
        measure.fit_filter(admittances, frequencies)


# bench-side helpers

def pulses_of(source):
    values = [float(x) for x in source.split("pwl(")[1].split(")")[0].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_kick_pulses_carry_the_stated_charge():
    times = runner.kick_times(10e-9, 1e-9)
    t, i = pulses_of(runner.kick_source(times))
    assert np.trapezoid(i, t) == pytest.approx(runner.KICKS * runner.KICK_CHARGE, rel=1e-9)
    assert "ikick 0 xosc_kick.p0" in runner.kick_source(times)


def test_kicks_step_evenly_through_the_cycle():
    phases = np.sort(np.mod((runner.kick_times(10e-9, 1e-9) - 10e-9) / 1e-9 + 1e-9, 1.0))
    assert np.allclose(np.diff(phases), 1.0 / runner.KICKS, atol=1e-6)
    assert np.all(np.diff(runner.kick_times(10e-9, 1e-9)) > runner.KICK_SPACING * 1e-9)


def test_fewer_kicks_step_evenly_through_the_cycle():
    times = runner.kick_times(10e-9, 1e-9, 20, 4)
    phases = np.sort(np.mod((times - 10e-9) / 1e-9 + 1e-9, 1.0))
    assert times.size == 20
    assert np.allclose(np.diff(phases), 1.0 / 20, atol=1e-6)
    assert np.all(np.diff(times) > 4e-9) and np.all(np.diff(times) < 5e-9)


def ring_waves(delays, period=1e-9, vdd=1.8):
    t = np.linspace(0, 40 * period, 40 * 400 + 1)
    data = {"time": t}
    for node, delay in zip(("p0", "p1", "p2"), delays):
        data["v(xosc_ref.%s)" % node] = 0.5 * vdd * (1 - np.cos(2 * math.pi * (t - delay * period) / period))
    return data


@pytest.mark.parametrize("delays", [(0.0, 2 / 3, 1 / 3), (0.0, 1 / 3, 2 / 3)])
def test_node_offsets_in_both_orders(delays):
    corner = ngspice.Corner("tt", 1.8, Path("header"), Path("netlist"), Path("."))
    offsets = runner.node_offsets(corner, ring_waves(delays), 1e-9)
    assert offsets == pytest.approx(list(delays), abs=1e-3)


def test_cycle_states_follow_the_waveforms():
    corner = ngspice.Corner("tt", 1.8, Path("header"), Path("netlist"), Path("."))
    phases, states = runner.cycle_states(corner, ring_waves((0.0, 2 / 3, 1 / 3)), 1e-9)
    assert len(states) == runner.STATES
    assert states[0][0] == pytest.approx(0.9, abs=0.01)
    quarter = runner.STATES // 4
    assert states[quarter][0] == pytest.approx(1.8, abs=0.01)
    assert states[3 * quarter][0] == pytest.approx(0.0, abs=0.01)


def test_mean_over_a_ramp():
    t = np.linspace(0, 1, 101)
    assert runner.mean_over(t, 2 * t, 0.5, 1.0) == pytest.approx(1.5)


RING_DEVICE = "m.xosc_noise.xring.xup0.msky130_fd_pr__pfet_01v8"
BIAS_DEVICE = "m.xbias_noise.xdiode_n.msky130_fd_pr__nfet_01v8"


def plot_of(freq, densities):
    columns = {}
    for device, (white, flicker) in densities.items():
        columns["onoise_" + device] = np.sqrt(white + flicker) * np.ones_like(freq)
        columns["onoise_" + device + "_1overf"] = np.sqrt(flicker) * np.ones_like(freq)
    columns["onoise_spectrum"] = np.sqrt(sum(w + fl for w, fl in densities.values())) * np.ones_like(freq)
    return freq, columns


def synthetic_spectra(states):
    freq = np.logspace(4, 8, 41)
    spectra = {}
    for s in range(states):
        spectra[(s, "sense0")] = plot_of(freq, {RING_DEVICE: (1e-22, 0.0), BIAS_DEVICE: (1e-20, 0.0)})
        for output in ("sense1", "sense2"):
            spectra[(s, output)] = plot_of(freq, {RING_DEVICE: (0.0, 0.0), BIAS_DEVICE: (1e-20, 0.0)})
        spectra[(s, "ftail")] = plot_of(freq, {RING_DEVICE: (1e6, 0.0), BIAS_DEVICE: (2e12, 0.0)})
    return spectra


def test_ring_devices_weight_each_node_by_its_isf():
    phases = np.arange(48) / 48
    gamma = (0.6 * np.cos(2 * math.pi * phases) + 0.2) / 200e-15
    states = [[0.0, 0.0, 0.0]] * 16
    ring = runner.ring_devices(synthetic_spectra(16), states, [0.0, 2 / 3, 1 / 3], phases, gamma, OFFSETS)
    assert list(ring) == [RING_DEVICE]
    expected = budget.white_phase_noise(OFFSETS, math.sqrt(0.18 + 0.04), 1e-22, 200e-15)
    assert np.allclose(ring[RING_DEVICE], expected, rtol=1e-6)


def test_tail_devices_take_the_frequency_noise_of_bias_devices_only():
    tail = runner.tail_devices(synthetic_spectra(16), [[0.0, 0.0, 0.0]] * 16, OFFSETS)
    assert list(tail) == [BIAS_DEVICE]
    assert np.allclose(tail[BIAS_DEVICE], 2e12 / (2 * OFFSETS ** 2))


def test_pump_noise_in_band():
    level = budget.pump_phase_noise(le.PLAN, np.array([1e3]), np.array([4e-23]), np.array([0.0]), 0.015)
    expected = 24 ** 2 * (2 * math.pi / 100e-6) ** 2 * 0.015 * 4e-23 / 2
    assert level[0] == pytest.approx(expected, rel=1e-3)
    flicker = budget.pump_phase_noise(le.PLAN, np.array([1e3]), np.array([0.0]), np.array([4e-23]), 0.015)
    assert flicker[0] == pytest.approx(0.015 * expected, rel=1e-3)
    with pytest.raises(budget.BudgetError):
        budget.pump_phase_noise(le.PLAN, np.array([1e3]), np.array([4e-23]), np.array([0.0]), 1.5)


def test_device_with_a_negative_thermal_component_is_clipped_and_named():
    frequency, columns = budget.read_noise(CASES / "noise_nan_component.txt")
    clipped = []
    devices = budget.device_densities(columns, clipped)
    white, flicker = devices["m.xosc.xring.xrun2.msky130_fd_pr__nfet_01v8"]
    assert np.allclose(white, 1e-24)
    assert np.allclose(flicker, [16e-24, 1.6e-24], rtol=1e-6)
    assert clipped == ["m.xosc.xring.xrun2.msky130_fd_pr__nfet_01v8"]


def test_device_total_that_is_not_a_number_fails():
    frequency, columns = budget.read_noise(CASES / "noise_nan_total.txt")
    with pytest.raises(budget.BudgetError):
        budget.device_densities(columns)


@pytest.mark.parametrize("device, group", [
    ("m.xosc.xring.xhead_fixed0.msky130_fd_pr__pfet_01v8_lvt", "ring headers and footers"),
    ("m.xosc.xring.xfoot_tune2.msky130_fd_pr__nfet_01v8", "ring headers and footers"),
    ("m.xosc.xring.xrun1.msky130_fd_pr__nfet_01v8", "ring headers and footers"),
    ("m.xosc.xring.xhold0.msky130_fd_pr__pfet_01v8", "ring hold devices"),
    ("m.xosc.xvtoi.xnfix_diode.msky130_fd_pr__nfet_01v8", "V-I converter"),
    ("m.xosc.xvtoi.xpfix_sink.msky130_fd_pr__nfet_01v8", "V-I converter"),
])
def test_groups_of_the_split_tail(device, group):
    assert budget.group_of(device) == group


# gate lines of the split tail

def test_copy_takes_run_from_the_given_source():
    assert "xrunbuf_a runsrc 0 0 logic logic run_a " in runner.copy_circuit("a", 0.9)
    assert "xrunbuf_b runhigh 0 0 logic logic run_b " in runner.copy_circuit("b", 0.9, "runhigh")


def test_each_nudge_goes_into_its_own_line():
    currents = {"ntail": 2e-6, "ptail": 1.5e-6, "nfix": 1e-8, "pfix": 1.8e-7}
    text = runner.nudge_circuit(currents)
    for line, current in currents.items():
        found = re.search(r"^inudge_%s 0 xosc_%s\.%s dc (\S+)$" % (line, line, line), text, re.M)
        assert float(found.group(1)) == pytest.approx(current, rel=1e-6)
    assert re.search(r"^inudge_node 0 xosc_node\.p0 dc 1e-06$", text, re.M)


def test_each_probe_goes_into_its_own_line():
    text = runner.line_probes()
    for line in runner.LINES:
        assert re.search(r"^iprobe_%s 0 xosc_%s\.%s dc 0 ac 1$" % (line, line, line), text, re.M)


def test_nudges_are_sized_for_five_millivolts_up_to_two_microamps():
    currents = runner.nudge_currents({"ntail": 1.7e3, "ptail": 2.5e3, "nfix": 5e5, "pfix": 2.8e4})
    assert currents["ntail"] == pytest.approx(2e-6)
    assert currents["ptail"] == pytest.approx(2e-6)
    assert currents["nfix"] == pytest.approx(1e-8)
    assert currents["pfix"] == pytest.approx(5e-3 / 2.8e4)


@pytest.mark.parametrize("bad", [0.0, -1e3, float("nan"), float("inf"), None])
def test_nudge_sizing_rejects_a_missing_or_garbled_resistance(bad):
    resistances = {"ntail": 1.7e3, "ptail": 2.5e3, "nfix": 5e5, "pfix": bad}
    if bad is None:
        del resistances["pfix"]
    with pytest.raises(ngspice.SimulationError, match="pfix"):
        runner.nudge_currents(resistances)


def test_nudge_moves_put_the_nudged_copy_in_rows():
    volts = {("base", line): 1.0 for line in runner.LINES}
    for row, nudged in enumerate(runner.LINES):
        for column, line in enumerate(runner.LINES):
            volts[(nudged, line)] = 1.0 + 1e-3 * (10 * row + column + 1)
    moves = runner.nudge_moves(volts)
    assert moves[0, 1] == pytest.approx(2e-3)
    assert moves[1, 0] == pytest.approx(11e-3)
    assert moves[3, 2] == pytest.approx(33e-3)


# moves as the split tail gives them: ntail pulls ptail down through xpref, pfix pulls nfix down
SPLIT_MOVES = np.array([[3.5e-3, -5.0e-3, 0.0, 0.0],
                        [0.0, 5.4e-3, 0.0, 0.0],
                        [0.0, 0.0, 4.0e-3, 0.0],
                        [0.0, 0.0, -3.0e-3, 4.9e-3]])
SPLIT_K = np.array([1.1e9, -0.8e9, 2.6e9, -1.9e9])


def test_line_sensitivities_recover_known_gains():
    k = runner.line_sensitivities(SPLIT_MOVES, SPLIT_MOVES @ SPLIT_K)
    assert [k[line] for line in runner.LINES] == pytest.approx(list(SPLIT_K), rel=1e-9)


def test_line_sensitivities_reject_a_singular_matrix():
    # the pfix row is the sum of the ntail and nfix rows, with every own move in range
    moves = SPLIT_MOVES.copy()
    moves[0, 3] = 2.0e-3
    moves[2, 3] = 2.0e-3
    moves[3] = moves[0] + moves[2]
    with pytest.raises(ngspice.SimulationError, match="do not separate"):
        runner.line_sensitivities(moves, moves @ SPLIT_K)


def test_line_sensitivities_reject_lines_moved_together():
    moves = SPLIT_MOVES.copy()
    moves[2] = [0.0, 0.0, 4.0e-3, 4.0e-3]
    moves[3] = [0.0, 0.0, 4.9e-3, 4.91e-3]
    with pytest.raises(ngspice.SimulationError, match="do not separate"):
        runner.line_sensitivities(moves, moves @ SPLIT_K)


@pytest.mark.parametrize("row, move", [(2, 0.5e-3), (3, 25e-3), (0, -0.2e-3)])
def test_line_sensitivities_reject_an_own_move_out_of_range(row, move):
    moves = SPLIT_MOVES.copy()
    moves[row, row] = move
    with pytest.raises(ngspice.SimulationError, match="outside 1 to 20 mV"):
        runner.line_sensitivities(moves, moves @ SPLIT_K)


def test_a_falling_own_move_counts_by_its_size():
    moves = SPLIT_MOVES.copy()
    moves[1, 1] = -5.4e-3
    k = runner.line_sensitivities(moves, moves @ SPLIT_K)
    assert k["ptail"] == pytest.approx(SPLIT_K[1], rel=1e-9)


def test_line_sensitivities_reject_garbled_input():
    with pytest.raises(ngspice.SimulationError):
        runner.line_sensitivities(SPLIT_MOVES[:2, :2], SPLIT_K[:2])
    bad = SPLIT_MOVES.copy()
    bad[1, 2] = np.nan
    with pytest.raises(ngspice.SimulationError):
        runner.line_sensitivities(bad, SPLIT_K)


def test_noise_copy_weights_all_four_lines():
    sens = {"k_ntail": 1.1e9, "k_ptail": -0.8e9, "k_nfix": 2.6e9, "k_pfix": -1.9e9}
    text = runner.noise_circuit(0.9, sens)
    assert "xrunbuf_noise runhigh 0 0 logic logic run_noise " in text
    assert re.search(r"^vrunhigh runhigh 0 dc \{vdd\}$", text, re.M)
    sources = re.findall(r"^eline_(\w+) (\S+) (\S+) xosc_noise\.(\w+) 0 (\S+)$", text, re.M)
    assert [s[0] for s in sources] == list(runner.LINES)
    for line, plus, minus, node, gain in sources:
        assert node == line
        assert float(gain) == pytest.approx(sens["k_" + line], rel=1e-6)
    # one series chain from ground to ftail
    assert sources[0][2] == "0" and sources[-1][1] == "ftail"
    assert all(sources[n][1] == sources[n + 1][2] for n in range(3))


def test_budget_takes_band_and_code_together(tmp_path):
    c = ngspice.Corner("tt", 1.8, None, None, tmp_path)
    with pytest.raises(ngspice.SimulationError, match="both"):
        runner.estimate(c, 27, tmp_path, start=(5, 0.9))
    with pytest.raises(ngspice.SimulationError, match="both"):
        runner.estimate(c, 27, tmp_path, code=7)


def test_budget_alone_runs_the_logic_choice(monkeypatch, tmp_path):
    class Started(Exception):
        pass

    def lock_point(c, workdir, start):
        raise Started(start)

    monkeypatch.setattr(runner.vco, "logic_choice", lambda c: runner.vco.Choice(6, 8, 40, False))
    monkeypatch.setattr(runner.vco, "lock_voltage", lambda c, band, target: 0.8 + 0.01 * band)
    monkeypatch.setattr(runner, "lock_point", lock_point)
    with pytest.raises(Started) as started:
        runner.estimate(ngspice.Corner("tt", 1.8, None, None, tmp_path), 27, tmp_path)
    assert started.value.args[0] == pytest.approx((6, 0.86))
