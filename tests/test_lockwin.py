from types import SimpleNamespace

import numpy as np
import pytest

from pllbench import lockwin, plan
from pllbench.measure import MeasureError

from logic_waves import VDD, wave


def grid(stop):
    return np.arange(0.0, stop, 2e-12)


def reference(count):
    rises = [lockwin.FIRST_EDGE + k * plan.REF_PERIOD for k in range(count + 1)]
    return rises, [(r, r + plan.REF_PERIOD / 2) for r in rises]


# comparisons

def test_comparisons_errors_and_verdicts():
    offsets = (0.9e-9, -0.3e-9)
    rises, ref_pulses = reference(len(offsets))
    t = grid(rises[-1] + plan.REF_PERIOD)
    fb = [(r + o, r + o + plan.REF_PERIOD / 2) for r, o in zip(rises[1:], offsets)]
    late = [(rises[1] + 2e-9, rises[2] + 1e-9)]
    errors, verdicts = lockwin.comparisons(t, wave(t, ref_pulses), wave(t, fb), wave(t, late), VDD / 2, 2)
    assert errors == pytest.approx(offsets, abs=2e-12)
    assert list(verdicts) == [1, 0]


def test_comparisons_fail_on_a_missing_feedback_edge():
    rises, ref_pulses = reference(2)
    t = grid(rises[-1] + plan.REF_PERIOD)
    fb = [(rises[1], rises[1] + 5e-9)]
    with pytest.raises(MeasureError):
        lockwin.comparisons(t, wave(t, ref_pulses), wave(t, fb), wave(t, []), VDD / 2, 2)


def test_comparisons_fail_on_garbled_wave():
    rises, ref_pulses = reference(1)
    t = grid(rises[-1] + plan.REF_PERIOD)
    fb = wave(t, [(rises[1], rises[1] + 5e-9)])
    late = wave(t, [])
    late[100] = np.nan
    with pytest.raises(MeasureError):
        lockwin.comparisons(t, wave(t, ref_pulses), fb, late, VDD / 2, 1)
    with pytest.raises(MeasureError):
        lockwin.comparisons(t, wave(t, ref_pulses), fb[:-5], wave(t, []), VDD / 2, 1)


# clear delay of late

def clear_waves(delays, high=(True, True, True)):
    """Four reference edges after the wake edge; late is set mid-cycle and cleared after each delay."""
    rises, ref_pulses = reference(4)
    t = grid(rises[-1] + plan.REF_PERIOD)
    late = []
    for k, (delay, set_high) in enumerate(zip(delays, high), start=1):
        if set_high:
            late.append((rises[k] + 5e-9, rises[k + 1] + delay))
    return t, wave(t, ref_pulses), wave(t, late)


@pytest.mark.parametrize("delays", [(172e-12, 231e-12, 200e-12), (231e-12, 172e-12, 200e-12)])
def test_clear_delay_takes_the_latest_fall(delays):
    t, ref, late = clear_waves(delays)
    assert lockwin.clear_delay(t, ref, late, VDD / 2) == pytest.approx(231e-12, abs=2e-12)


def test_clear_delay_only_where_late_was_high():
    t, ref, late = clear_waves((400e-12, 231e-12, 231e-12), high=(False, True, True))
    assert lockwin.clear_delay(t, ref, late, VDD / 2) == pytest.approx(231e-12, abs=2e-12)


def test_clear_delay_fails_without_a_fall():
    rises, ref_pulses = reference(4)
    t = grid(rises[-1] + plan.REF_PERIOD)
    ref = wave(t, ref_pulses)
    stuck = wave(t, [(rises[1] + 5e-9, rises[3] + 200e-12)])
    with pytest.raises(MeasureError, match="not cleared"):
        lockwin.clear_delay(t, ref, stuck, VDD / 2)
    with pytest.raises(MeasureError, match="no reference edge"):
        lockwin.clear_delay(t, ref, np.zeros_like(t), VDD / 2)


def test_clear_delay_fails_on_garbled_wave():
    t, ref, late = clear_waves((231e-12, 231e-12, 231e-12))
    late[100] = np.nan
    with pytest.raises(MeasureError):
        lockwin.clear_delay(t, ref, late, VDD / 2)
    with pytest.raises(MeasureError):
        lockwin.clear_delay(t, ref, late[:-3], VDD / 2)
    rises, _ = reference(0)
    with pytest.raises(MeasureError):
        lockwin.clear_delay(t, wave(t, [(rises[0], rises[0] + 10e-9)]), late, VDD / 2)


# reset pulses

def pulse_waves(up_width, dn_width, up_delay=50e-12, dn_delay=50e-12):
    edge = 22e-9
    t = grid(30e-9)
    ref = wave(t, [(2e-9, 12e-9), (edge, 28e-9)])
    fb = wave(t, [(edge, 28e-9)])
    up = wave(t, [(2e-9 + 50e-12, 2e-9 + 300e-12), (edge + up_delay, edge + up_delay + up_width)])
    dn = wave(t, [(edge + dn_delay, edge + dn_delay + dn_width)])
    return t, ref, fb, up, dn


def test_reset_pulses_narrower_and_wider_in_both_orders():
    narrow, wide, _ = lockwin.reset_pulses(*pulse_waves(140e-12, 260e-12), VDD / 2)
    assert narrow == pytest.approx(140e-12, abs=3e-12)
    assert wide == pytest.approx(260e-12, abs=3e-12)
    narrow, wide, _ = lockwin.reset_pulses(*pulse_waves(260e-12, 140e-12), VDD / 2)
    assert narrow == pytest.approx(140e-12, abs=3e-12)
    assert wide == pytest.approx(260e-12, abs=3e-12)


def test_reset_pulses_skew_sign():
    _, _, skew = lockwin.reset_pulses(*pulse_waves(200e-12, 200e-12, up_delay=80e-12, dn_delay=50e-12), VDD / 2)
    assert skew == pytest.approx(30e-12, abs=3e-12)
    _, _, skew = lockwin.reset_pulses(*pulse_waves(200e-12, 200e-12, up_delay=50e-12, dn_delay=80e-12), VDD / 2)
    assert skew == pytest.approx(-30e-12, abs=3e-12)


def test_reset_pulses_fail_without_a_pulse():
    t, ref, fb, up, _ = pulse_waves(200e-12, 200e-12)
    with pytest.raises(MeasureError):
        lockwin.reset_pulses(t, ref, fb, up, np.zeros_like(t), VDD / 2)
    with pytest.raises(MeasureError):
        lockwin.reset_pulses(t, ref, fb, up, up[:-1], VDD / 2)


# verdicts

def test_misjudged_counts_each_rule():
    good = [(1.5e-9, 1), (1.0e-9, 1), (0.9e-9, 0), (0.3e-9, 0), (-1.5e-9, 1), (-0.9e-9, 1), (-0.39e-9, 0)]
    assert lockwin.misjudged(good) == 0
    assert lockwin.misjudged([(1.0e-9, 0), (0.3e-9, 0)]) == 1
    assert lockwin.misjudged([(-1.2e-9, 0), (-0.3e-9, 0)]) == 1
    assert lockwin.misjudged([(0.35e-9, 1), (1.5e-9, 1)]) == 1
    assert lockwin.misjudged([(-0.3e-9, 1), (-1.5e-9, 1)]) == 1
    # a case over 1 ns in lock also puts the late ones below it out of order
    assert lockwin.misjudged(good + [(-1.2e-9, 0)]) == 2


def test_misjudged_catches_a_window_out_of_order():
    chattering = [(0.5e-9, 1), (0.7e-9, 0), (1.5e-9, 1)]
    assert lockwin.misjudged(chattering) == 1
    # the other sign's verdicts do not count against this one
    assert lockwin.misjudged([(0.5e-9, 1), (-0.7e-9, 0), (1.5e-9, 1), (-1.5e-9, 1)]) == 0


def test_misjudged_fails_on_garbled_cases():
    with pytest.raises(MeasureError):
        lockwin.misjudged([])
    with pytest.raises(MeasureError):
        lockwin.misjudged([(np.nan, 1)])
    with pytest.raises(MeasureError):
        lockwin.misjudged([(0.5e-9, 2)])


# window

def stand_in_window(threshold):
    """Bisection against a stand-in detector whose window is threshold."""
    bounds = (0.35e-9, 0.9e-9)
    cases = [(0.3e-9, 0), (0.35e-9, 0), (0.9e-9, int(0.9e-9 > threshold)), (1.5e-9, 1)]
    for _ in range(lockwin.STEPS):
        middle = 0.5 * sum(bounds)
        late = int(middle > threshold)
        cases.append((middle, late))
        bounds = lockwin.narrow(bounds, middle, late)
    return lockwin.window_of(cases), bounds


def test_window_from_bisection():
    window, bounds = stand_in_window(0.615e-9)
    assert window == pytest.approx(0.615e-9, abs=5e-12)
    assert bounds[0] < 0.615e-9 < bounds[1]
    assert lockwin.window_of([(-0.5e-9, 0), (-0.7e-9, 1)]) == pytest.approx(0.6e-9)


def test_window_missing_when_not_bracketed():
    assert lockwin.window_of([(0.3e-9, 1), (1.5e-9, 1)]) is None
    assert lockwin.window_of([(0.3e-9, 0), (1.5e-9, 0)]) is None
    assert lockwin.window_of([(0.3e-9, 0), (0.5e-9, 1), (0.7e-9, 0), (1.5e-9, 1)]) is None


def test_start_bounds_and_narrow():
    offsets = (1.5e-9, 0.3e-9, 0.9e-9, 1.1e-9, 0.35e-9)
    assert lockwin.start_bounds(offsets, (1, 0, 1, 1, 0)) == pytest.approx((0.35e-9, 0.9e-9))
    assert lockwin.start_bounds([-o for o in offsets], (1, 0, 0, 1, 0)) == pytest.approx((0.9e-9, 1.1e-9))
    with pytest.raises(MeasureError):
        lockwin.start_bounds(offsets, (1, 1, 1, 1, 1))
    assert lockwin.narrow((0.4e-9, 0.8e-9), 0.6e-9, 1) == (0.4e-9, 0.6e-9)
    assert lockwin.narrow((0.4e-9, 0.8e-9), 0.6e-9, 0) == (0.6e-9, 0.8e-9)
    with pytest.raises(MeasureError):
        lockwin.narrow((0.4e-9, 0.8e-9), 0.9e-9, 0)


def test_case_labels():
    assert lockwin.case_label(1.5e-9) == "late_p1p5"
    assert lockwin.case_label(-0.3e-9) == "late_m0p3"
    assert lockwin.case_label(0.35e-9) == "late_p0p35"


# late after the clear

CLEAR = (2e-9, 0.0, 0.0, 0.0, 0.0, -2e-9, 0.0, 0.0, 0.0, 0.0)
CLEAR_ERRORS = [o + 5e-12 for o in CLEAR]


def test_late_after_clear_counts_only_comparisons_without_error():
    assert lockwin.late_after_clear(CLEAR, CLEAR_ERRORS, [1, 0, 0, 0, 0, 1, 0, 0, 0, 0]) == 0
    assert lockwin.late_after_clear(CLEAR, CLEAR_ERRORS, [1] * 10) == 8
    assert lockwin.late_after_clear(CLEAR, CLEAR_ERRORS, [1, 1, 0, 0, 0, 1, 0, 0, 0, 1]) == 2


def test_late_after_clear_needs_late_set_by_the_offsets():
    with pytest.raises(MeasureError, match="did not set late"):
        lockwin.late_after_clear(CLEAR, CLEAR_ERRORS, [1, 0, 0, 0, 0, 0, 0, 0, 0, 0])


def test_late_after_clear_refuses_an_error_on_a_clear_comparison():
    errors = list(CLEAR_ERRORS)
    errors[3] = -0.5e-9
    with pytest.raises(MeasureError, match="without offset"):
        lockwin.late_after_clear(CLEAR, errors, [1, 0, 0, 0, 0, 1, 0, 0, 0, 0])


def test_late_after_clear_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        lockwin.late_after_clear(CLEAR, CLEAR_ERRORS, [1, 0, 0, 0, 0, 1, 0, 0, 0])
    with pytest.raises(MeasureError):
        lockwin.late_after_clear(CLEAR, CLEAR_ERRORS, [1, 0, 0, 2, 0, 1, 0, 0, 0, 0])
    errors = list(CLEAR_ERRORS)
    errors[2] = float("nan")
    with pytest.raises(MeasureError):
        lockwin.late_after_clear(CLEAR, errors, [1, 0, 0, 0, 0, 1, 0, 0, 0, 0])


def test_clear_run_drives_like_the_loop_bench(monkeypatch):
    monkeypatch.setattr(lockwin, "includes", lambda c: "* includes")
    text = lockwin.deck(SimpleNamespace(vdd=VDD), lockwin.CLEAR_OFFSETS, "clear",
                        edge=lockwin.CLEAR_EDGE, buffer=lockwin.CLEAR_BUFFER)
    assert "xbref refs 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4" in text
    source = [line for line in text.splitlines() if line.startswith("vref ")][0]
    assert source.split()[6:8] == ["1.0000e-10", "1.0000e-10"]
    assert lockwin.CLEAR_OFFSETS.count(0.0) == 8 and lockwin.CLEAR_OFFSETS[0] == -lockwin.CLEAR_OFFSETS[5] == 2e-9


# whole bench on a stand-in detector

def stand_in_bench(monkeypatch, capsys, early, late):
    """Run the bench with a detector whose window is early for a leading fb and late for a lagging one."""
    waves = dict(zip(("time", "v(ref)", "v(fb)", "v(up)", "v(dn)"), pulse_waves(210e-12, 220e-12)))

    def simulate(c, offsets, name, **drive):
        errors = np.array(offsets, dtype=float) + 3e-12
        verdicts = np.array([int(e > late or -e > early) for e in errors])
        return errors, verdicts, waves

    monkeypatch.setattr(lockwin, "corner", lambda: SimpleNamespace(vdd=VDD))
    monkeypatch.setattr(lockwin, "simulate", simulate)
    status = lockwin.run()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


def test_bench_on_a_good_window(monkeypatch, capsys):
    status, figures = stand_in_bench(monkeypatch, capsys, 0.55e-9, 0.65e-9)
    assert status == 0
    assert figures["misjudged"] == 0
    assert figures["window_early_ns"] == pytest.approx(0.55, abs=0.005)
    assert figures["window_late_ns"] == pytest.approx(0.65, abs=0.005)
    assert figures["pfd_reset_ps"] == pytest.approx(210, abs=3)
    assert figures["pfd_reset_wide_ps"] == pytest.approx(220, abs=3)
    assert figures["late_after_clear"] == 0


def test_bench_fails_when_the_window_is_not_bracketed(monkeypatch, capsys):
    status, figures = stand_in_bench(monkeypatch, capsys, 0.55e-9, 0.2e-9)
    assert status == 1
    assert "window_late_ns" not in figures
    assert figures["window_early_ns"] == pytest.approx(0.55, abs=0.005)
    assert figures["misjudged"] == 2


def test_bench_counts_a_wide_window(monkeypatch, capsys):
    status, figures = stand_in_bench(monkeypatch, capsys, 1.2e-9, 0.65e-9)
    assert status == 0
    # -1.1 ns and the bisection step at -1.2 ns are in lock
    assert figures["misjudged"] == 2
    assert figures["window_early_ns"] == pytest.approx(1.2, abs=0.005)


def transient_line(text):
    lines = [line for line in text.splitlines() if line.startswith(".tran ")]
    assert len(lines) == 1
    return lines[0].split()


def option_lines(text):
    return [line for line in text.splitlines() if line.startswith(".option")]


def test_deck_transient_takes_its_largest_step(monkeypatch):
    monkeypatch.setattr(lockwin, "includes", lambda c: "* includes")
    c = SimpleNamespace(vdd=VDD)
    fields = transient_line(lockwin.deck(c, [0.0, 1e-9], "case"))
    assert len(fields) == 5 and float(fields[1]) == 5e-12 and float(fields[4]) == 100e-12
    fields = transient_line(lockwin.deck(c, [0.0, 1e-9], "case", tmax=50e-12))
    assert len(fields) == 5 and float(fields[1]) == 5e-12 and float(fields[4]) == 50e-12


def test_deck_tightens_the_tolerances_at_its_own_step_only(monkeypatch):
    monkeypatch.setattr(lockwin, "includes", lambda c: "* includes")
    c = SimpleNamespace(vdd=VDD)
    text = lockwin.deck(c, [0.0, 1e-9], "case")
    assert option_lines(text) == [".option method=trap", ".options chgtol=1e-15 trtol=1"]
    lines = text.splitlines()
    assert lines.index(".options chgtol=1e-15 trtol=1") < lines.index(" ".join(transient_line(text)))
    text = lockwin.deck(c, [0.0, 1e-9], "case", tmax=5e-12)
    assert option_lines(text) == [".option method=trap"]


def test_fits_window_deck_has_one_largest_step(monkeypatch):
    from pllbench import fits

    monkeypatch.setattr(lockwin, "includes", lambda c: "* includes")
    fields = transient_line(fits.window_deck(SimpleNamespace(vdd=VDD), [0.0, 1e-9], "case"))
    assert len(fields) == 5 and float(fields[4]) == fits.WINDOW_TMAX
