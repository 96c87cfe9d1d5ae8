import numpy as np
import pytest

from pllbench import loop, measure, ngspice, plan

DECK = """* settling stand-ins alone
.include %(header)s
.include %(cells)s
.include %(dir)s/pll_osc.spice
.include %(dir)s/pll_div2.spice
.include %(dir)s/pll_counter.spice
.param osc_v0=0.9 osc_f0=1.2e9 osc_k1=6e8 osc_k2=0 fb_start=%(start)g
%(options)s
vsup vdd 0 1.8
vctrl vctrl 0 %(vctrl)g
vsel0 sel0 0 0
vsel1 sel1 0 %(sel1)g
vrun run_src 0 pwl(0 0 10n 0 10.1n 1.8)
xrunbuf run_src 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xosc vctrl 0 0 run 0 0 0 0 0 clk_out vdd 0 pll_osc
xdiv2 clk_out run div_q div_qb vdd 0 pll_div2
xcounter div_q run sel0 sel1 fb vdd 0 pll_counter
%(control)s
tran 10p 200n 0 %(tmax)g
wrdata stand_in.txt v(fb) v(run)
.endc
.end
"""


def fb_edges(tmp_path, vctrl=0.9, sel1=1.8, start=-0.05):
    header = tmp_path / "tt.spice"
    ngspice.write_header("tt", header)
    deck = DECK % {"header": header, "cells": ngspice.kit_cells(), "dir": loop.STAND_IN_DIR, "start": start, "vctrl": vctrl,
                   "sel1": sel1, "control": ngspice.CONTROL_HEAD,
                   "options": loop.SETTLING_OPTIONS, "tmax": loop.SETTLING_TMAX}
    ngspice.run(deck, "stand_in", tmp_path)
    data = ngspice.read_wrdata(tmp_path / "stand_in.txt")
    run = measure.edges(data["time"], data["v(run)"], 0.9, "rise")
    return run[0], measure.edges(data["time"], data["v(fb)"], 0.9, "rise")


def test_feedback_at_the_fitted_frequency_over_n(tmp_path):
    run, fb = fb_edges(tmp_path)
    assert np.diff(fb) == pytest.approx(20e-9, abs=5e-12)
    # 1.05 feedback cycles from run to the first edge, plus the buffer
    assert fb[0] - run == pytest.approx(21e-9, abs=0.2e-9)


def test_feedback_follows_vctrl_and_ratio(tmp_path):
    _, fb = fb_edges(tmp_path, vctrl=1.0)
    assert np.diff(fb) == pytest.approx(24 / 1.26e9, abs=5e-12)
    _, fb = fb_edges(tmp_path, sel1=0.0)
    assert np.diff(fb) == pytest.approx(16 / 1.2e9, abs=5e-12)


def test_start_phase_moves_the_first_edge(tmp_path):
    run, early = fb_edges(tmp_path, start=0.0)
    run, late = fb_edges(tmp_path, start=-0.1)
    assert late[0] - early[0] == pytest.approx(2e-9, abs=20e-12)


def fake_core(monkeypatch, vlock, gain, curve=0.0):
    """A core whose clk_out runs at 1.2 GHz at vlock, with gain in Hz/V and a curvature."""
    runs = []

    def probe(c, includes, band, code, v, workdir, name, **options):
        runs.append(v)
        dv = v - vlock
        return {"vctrl": v, "freq": plan.TARGET + gain * dv + curve * dv * dv, "latency": 1.5e-9}
    monkeypatch.setattr(loop, "probe", probe)
    return runs


def test_core_lock_takes_a_short_first_step_without_a_second_probe(monkeypatch):
    runs = fake_core(monkeypatch, 0.95, 7e8)
    core = loop.core_lock(None, "", 5, 6, 0.94, 6.5e8, "work")
    assert runs == [0.94]
    # the bench's slope is 7 % low, so the step overshoots by 7 % of 10 mV
    assert core["vlock"] == pytest.approx(0.94 + 0.01 * 7e8 / 6.5e8, abs=1e-9)
    assert core["v_probe"] == 0.94 and core["f_probe"] == pytest.approx(1.2e9 - 7e6)


def test_core_lock_probes_again_after_a_long_first_step(monkeypatch):
    runs = fake_core(monkeypatch, 0.97, 7e8, curve=-2e9)
    core = loop.core_lock(None, "", 5, 6, 0.94, 7e8, "work")
    assert len(runs) >= 2
    assert core["vlock"] == pytest.approx(0.97, abs=1e-4)
    runs = fake_core(monkeypatch, 0.97, 7e8)
    loop.core_lock(None, "", 5, 6, 0.94, 7e8, "work", first=0.0)
    assert len(runs) == 2


def test_core_lock_fails_when_the_probes_do_not_converge(monkeypatch):
    fake_core(monkeypatch, 0.95, 7e8)
    with pytest.raises(loop.ngspice.SimulationError):
        loop.core_lock(None, "", 5, 6, 0.80, 7e8, "work", runs=1)
