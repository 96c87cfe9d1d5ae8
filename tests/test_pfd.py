from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import pfd, plan
from pllbench.measure import MeasureError

from logic_waves import VDD, wave

FIRST = 2e-9


def detector(offsets, up_widths, dn_widths, up_delay=50e-12, dn_delay=50e-12):
    """Waves of a stand-in detector: a wake edge, then one comparison per offset (fb lagging when positive)."""
    rises = [FIRST + k * plan.REF_PERIOD for k in range(len(offsets) + 1)]
    t = np.arange(0.0, rises[-1] + plan.REF_PERIOD, 2e-12)
    ref = wave(t, [(r, r + plan.REF_PERIOD / 2) for r in rises])
    fb_edges = [r + o for r, o in zip(rises[1:], offsets)]
    fb = wave(t, [(f, f + plan.REF_PERIOD / 2) for f in fb_edges])
    up = wave(t, [(r + up_delay, r + up_delay + w) for r, w in zip(rises[1:], up_widths)])
    dn = wave(t, [(f + dn_delay, f + dn_delay + w) for f, w in zip(fb_edges, dn_widths)])
    return t, ref, fb, up, dn


# pulses

def test_pulses_widths_of_each_comparison():
    offsets = (50e-12, -50e-12, 0.0)
    waves = detector(offsets, (260e-12, 190e-12, 140e-12), (210e-12, 240e-12, 280e-12))
    widths = pfd.pulses(*waves, VDD / 2, 3)
    assert [w[0] for w in widths] == pytest.approx([260e-12, 190e-12, 140e-12], abs=3e-12)
    assert [w[1] for w in widths] == pytest.approx([210e-12, 240e-12, 280e-12], abs=3e-12)


def test_pulses_skew_sign():
    waves = detector((0.0,), (200e-12,), (200e-12,), up_delay=80e-12, dn_delay=50e-12)
    assert pfd.pulses(*waves, VDD / 2, 1)[0][2] == pytest.approx(30e-12, abs=3e-12)
    waves = detector((0.0,), (200e-12,), (200e-12,), up_delay=50e-12, dn_delay=80e-12)
    assert pfd.pulses(*waves, VDD / 2, 1)[0][2] == pytest.approx(-30e-12, abs=3e-12)


def test_pulses_give_zero_width_for_a_pulse_that_stays_low():
    t, ref, fb, up, dn = detector((0.0, 0.0), (200e-12, 200e-12), (200e-12, 200e-12))
    start = FIRST + plan.REF_PERIOD
    one_dn = wave(t, [(start + 50e-12, start + 250e-12)])
    runt = np.maximum(one_dn, 0.35 * wave(t, [(start + plan.REF_PERIOD + 50e-12, start + plan.REF_PERIOD + 250e-12)]))
    widths = pfd.pulses(t, ref, fb, up, runt, VDD / 2, 2)
    assert widths[0][:2] == pytest.approx((200e-12, 200e-12), abs=3e-12)
    assert widths[1][:2] == pytest.approx((200e-12, 0.0), abs=3e-12)
    assert np.isnan(widths[1][2])
    widths = pfd.pulses(t, ref, fb, np.zeros_like(t), dn, VDD / 2, 2)
    assert [w[0] for w in widths] == [0.0, 0.0]


def test_pulses_fail_on_a_second_pulse_or_one_left_high():
    t, ref, fb, up, dn = detector((0.0,), (200e-12,), (200e-12,))
    start = FIRST + plan.REF_PERIOD
    glitch = np.maximum(up, wave(t, [(start + 1e-9, start + 1.2e-9)]))
    with pytest.raises(MeasureError):
        pfd.pulses(t, ref, fb, glitch, dn, VDD / 2, 1)
    stuck = wave(t, [(start + 50e-12, start + plan.REF_PERIOD / 2)])
    with pytest.raises(MeasureError):
        pfd.pulses(t, ref, fb, up, stuck, VDD / 2, 1)
    early = wave(t, [(start - 100e-12, start + 200e-12)])
    with pytest.raises(MeasureError):
        pfd.pulses(t, ref, fb, early, dn, VDD / 2, 1)


def test_pulses_fail_on_wrong_edges_or_garbled_wave():
    t, ref, fb, up, dn = detector((0.0, 0.0), (200e-12, 200e-12), (200e-12, 200e-12))
    with pytest.raises(MeasureError):
        pfd.pulses(t, ref, fb, up, dn, VDD / 2, 3)
    far = detector((0.0, 6e-9), (200e-12, 200e-12), (200e-12, 200e-12))
    with pytest.raises(MeasureError):
        pfd.pulses(*far, VDD / 2, 2)
    garbled = dn.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        pfd.pulses(t, ref, fb, up, garbled, VDD / 2, 2)
    with pytest.raises(MeasureError):
        pfd.pulses(t, ref, fb, up, dn[:-3], VDD / 2, 2)


# figures

def test_figures_narrower_and_wider_in_both_orders():
    offsets = (50e-12, -50e-12, 0.0)
    found = pfd.figures([(260e-12, 210e-12, 0.0), (190e-12, 240e-12, 0.0), (140e-12, 280e-12, 5e-12)], offsets)
    assert found["reset_ps"] == pytest.approx(140)
    assert found["reset_wide_ps"] == pytest.approx(280)
    assert found["skew_ps"] == pytest.approx(5)
    found = pfd.figures([(260e-12, 210e-12, 0.0), (190e-12, 240e-12, 0.0), (280e-12, 140e-12, -5e-12)], offsets)
    assert found["reset_ps"] == pytest.approx(140)
    assert found["reset_wide_ps"] == pytest.approx(280)
    assert found["skew_ps"] == pytest.approx(-5)


def test_figures_net_pulse_signs():
    offsets = (50e-12, -50e-12, 0.0)
    found = pfd.figures([(260e-12, 210e-12, 0.0), (190e-12, 240e-12, 0.0), (200e-12, 200e-12, 0.0)], offsets)
    assert found["net_lag_ps"] == pytest.approx(50)
    assert found["net_lead_ps"] == pytest.approx(50)
    # a detector with its up and dn swapped pumps the wrong way
    found = pfd.figures([(210e-12, 260e-12, 0.0), (240e-12, 190e-12, 0.0), (200e-12, 200e-12, 0.0)], offsets)
    assert found["net_lag_ps"] == pytest.approx(-50)
    assert found["net_lead_ps"] == pytest.approx(-50)


def test_figures_of_a_dead_zone():
    found = pfd.figures([(120e-12, 0.0, np.nan), (0.0, 110e-12, np.nan), (0.0, 45e-12, np.nan)])
    assert found["reset_ps"] == 0
    assert found["reset_wide_ps"] == pytest.approx(45)
    assert "skew_ps" not in found
    assert found["net_lag_ps"] == pytest.approx(120)
    assert found["net_lead_ps"] == pytest.approx(110)


def test_figures_fail_without_zero_offset_or_with_a_count_mismatch():
    with pytest.raises(MeasureError):
        pfd.figures([(260e-12, 210e-12, 0.0), (190e-12, 240e-12, 0.0)], (50e-12, -50e-12))
    with pytest.raises(MeasureError):
        pfd.figures([(200e-12, 200e-12, 0.0)], pfd.OFFSETS)


# whole bench on a stand-in detector

def test_bench_prints_the_row_figures(monkeypatch, capsys):
    def simulate(c, offsets, name):
        waves = detector(offsets, (250e-12, 190e-12, 205e-12), (200e-12, 240e-12, 215e-12))
        return pfd.pulses(*waves, c.vdd / 2, len(offsets))

    monkeypatch.setattr(pfd, "corner", lambda: SimpleNamespace(vdd=VDD))
    monkeypatch.setattr(pfd, "simulate", simulate)
    assert pfd.run() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    assert set(figures) == {"reset_ps", "reset_wide_ps", "skew_ps", "net_lag_ps", "net_lead_ps"}
    assert figures["reset_ps"] == pytest.approx(205, abs=3)
    assert figures["reset_wide_ps"] == pytest.approx(215, abs=3)
    assert figures["net_lag_ps"] == pytest.approx(50, abs=3)
    assert figures["net_lead_ps"] == pytest.approx(50, abs=3)
