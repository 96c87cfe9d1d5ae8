from pathlib import Path

import pytest

from pllbench import fits, loop, ngspice


def fake_model(monkeypatch, band, code, model_errors):
    asked = {}

    def measure_fits(c, workdir, shape_bands=fits.SHAPE_BANDS):
        asked["shape_bands"] = shape_bands
        path = Path(workdir) / "fits.txt"
        path.write_text("# a test\n")
        return path, {}, [], {}, {"cpu": {"oscillator": 60.0, "blocks": 55.0}}

    def step_response(path, workdir):
        return {"band": band, "icp_code": code, "static_error_ps": 20.0}, model_errors

    monkeypatch.setattr(fits, "measure_fits", measure_fits)
    monkeypatch.setattr(loop.run_model, "step_response", step_response)
    return asked


def test_model_agreement_sweeps_the_shapes_of_the_preset_band(monkeypatch, tmp_path):
    errors = [-2e-9 + 10e-12 * k for k in range(100)]
    model_errors = [e * 1e12 for e in errors] + [0.0] * 200
    model_errors[7] += 50.0
    asked = fake_model(monkeypatch, 12, 6, model_errors)
    agreement, result, cpu = loop.model_agreement(None, 12, 6, errors, tmp_path)
    assert asked == {"shape_bands": (0, 8, 14, 31)}
    assert agreement == pytest.approx(2.5)
    assert cpu == {"oscillator": 60.0, "blocks": 55.0}
    assert (tmp_path / "model_errors.csv").read_text().splitlines()[8] == "8,-1880.000"


@pytest.mark.parametrize("band, code", [(13, 6), (12, 7)])
def test_model_agreement_refuses_another_band_or_code(monkeypatch, tmp_path, band, code):
    errors = [-2e-9] * 100
    fake_model(monkeypatch, band, code, [-2000.0] * 100)
    with pytest.raises(ngspice.SimulationError, match="the model steps"):
        loop.model_agreement(None, 12, 6, errors, tmp_path)
