from pathlib import Path

import pytest

from pllbench import calibration, ngspice, plan, vco
from pllbench.calibration import CalibrationError

CASES = Path(__file__).resolve().parent / "cases"
CORNER_FITS = ("fits_b93bd50_tt.txt", "fits_b93bd50_slow.txt", "fits_b93bd50_fast.txt")


def fake_ring(monkeypatch, fits, scale=1.0):
    """Ring runs that read the frequencies off a fits file, and a record of each run's points."""
    runs = []

    def simulate(c, points, name, workdir, power=False, details=False):
        runs.append([(band, round(v, 6)) for band, v, period in points])
        return [scale * calibration.frequency(fits, band, v) for band, v, period in points]

    monkeypatch.setattr(vco, "simulate", simulate)
    return runs


def corner(tmp_path, vdd=1.8):
    return ngspice.Corner("tt", vdd, None, None, tmp_path)


@pytest.mark.parametrize("name", CORNER_FITS)
def test_choice_is_the_calibration_on_the_fits(monkeypatch, tmp_path, name):
    fits = calibration.read_fits(CASES / name)
    runs = fake_ring(monkeypatch, fits)
    choice = vco.logic_choice(corner(tmp_path, fits["vdd_v"][0]))
    band = calibration.searched_band(fits, plan.RATIO)
    found = calibration.expected(fits, band, plan.RATIO)
    assert choice == (band, found["code"], found["slips"], found["fail"])

    # one run a raced band at vcal, then one run of the chosen band at both edges
    vdd = fits["vdd_v"][0]
    raced = runs[:-1]
    assert all(len(points) == 1 and points[0][1] == round(plan.VCAL * vdd, 6) for points in raced)
    assert len(raced) == len(set(points[0][0] for points in raced)) <= 7
    assert runs[-1] == [(band, round(plan.VEDGE_LO * vdd, 6)), (band, round(plan.VEDGE_HI * vdd, 6))]


def test_known_choice_at_tt(monkeypatch, tmp_path):
    fits = calibration.read_fits(CASES / "fits_b93bd50_tt.txt")
    fake_ring(monkeypatch, fits)
    assert vco.logic_choice(corner(tmp_path)) == (5, 7, 43, False)
    assert vco.logic_choice(corner(tmp_path), 16)[:2] == (14, 6)


def test_a_faster_ring_picks_a_slower_band(monkeypatch, tmp_path):
    fits = calibration.read_fits(CASES / "fits_b93bd50_tt.txt")
    fake_ring(monkeypatch, fits, scale=1.1)
    assert vco.logic_choice(corner(tmp_path)).band > 5


@pytest.mark.parametrize("name", CORNER_FITS)
def test_choice_holds_over_latency_and_reset(name):
    fits = calibration.read_fits(CASES / name)
    for ratio in plan.RATIOS:
        results = set()
        for latency in (1.0e-9, 1.3e-9, 2.2e-9):
            for reset in (150e-12, 200e-12, 300e-12):
                fits["wake_latency_s"], fits["pfd_reset_s"] = [latency], [reset]
                band = calibration.searched_band(fits, ratio)
                results.add((band, calibration.expected(fits, band, ratio)["code"]))
        assert len(results) == 1, (name, ratio, results)


def test_a_ring_that_does_not_run_fails(monkeypatch, tmp_path):
    fits = calibration.read_fits(CASES / "fits_b93bd50_tt.txt")
    fake_ring(monkeypatch, fits, scale=0.0)
    with pytest.raises(CalibrationError):
        vco.logic_choice(corner(tmp_path))


def test_raced_curves_refuse_other_names(tmp_path):
    curves = vco.RacedCurves(corner(tmp_path), plan.TARGET, tmp_path)
    assert curves["osc_grid_v"] == pytest.approx([0.54, 0.9, 1.26])
    with pytest.raises(KeyError):
        curves["osc_band_x_hz"]
