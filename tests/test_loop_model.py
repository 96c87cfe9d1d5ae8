from pathlib import Path

import pytest

from pllbench import loop, ngspice


def fake_model(monkeypatch, band, code, model_errors):
    asked = {}

    def step_response(path, workdir, error_ns, band, code):
        asked.update(error_ns=error_ns, band=band, code=code)
        return {"band": result_band, "icp_code": result_code, "static_error_ps": 20.0,
                "settle_cycles": 30}, model_errors

    result_band, result_code = band, code
    monkeypatch.setattr(loop.run_model, "step_response", step_response)
    return asked


@pytest.mark.parametrize("error, error_ns", [(-2e-9, 2.0), (2e-9, -2.0)])
def test_model_agreement_steps_the_same_sign_band_and_code(monkeypatch, tmp_path, error, error_ns):
    errors = [error + 10e-12 * k for k in range(100)]
    model_errors = [e * 1e12 for e in errors] + [0.0] * 200
    model_errors[7] += 50.0
    asked = fake_model(monkeypatch, 12, 6, model_errors)
    agreement, result = loop.model_agreement(tmp_path / "fits.txt", 12, 6, error, errors, tmp_path / "lead")
    assert asked == {"error_ns": pytest.approx(error_ns), "band": 12, "code": 6}
    assert agreement == pytest.approx(2.5)
    row = (tmp_path / "lead" / "model_errors.csv").read_text().splitlines()[8]
    assert row == "8,%.3f" % (error * 1e12 + 70.0 + 50.0)


def test_worse_sign_in_both_orders():
    first = {"lead": {"settle_cycles": 30, "lock_cycles": 96}, "lag": {"settle_cycles": 34, "lock_cycles": 90}}
    second = {"lag": first["lag"], "lead": first["lead"]}
    for results in (first, second):
        assert loop.worse(results, "settle_cycles") == (34, "lag")
        assert loop.worse(results, "lock_cycles", min) == (90, "lag")
    results = {"lead": {"settle_cycles": float("inf")}, "lag": {"settle_cycles": 34}}
    assert loop.worse(results, "settle_cycles") == (float("inf"), "lead")


def fake_logic(monkeypatch, figures):
    monkeypatch.setattr(loop.run_model, "compile_bench", lambda *args, **kwargs: Path("tb_relock.vvp"))
    ran = []

    def run(binary, fits, plusargs):
        ran.append(plusargs)
        return dict(figures), {}
    monkeypatch.setattr(loop.run_model, "run", run)
    return ran


def test_logic_choice_reads_the_cold_start_at_24(monkeypatch, tmp_path):
    ran = fake_logic(monkeypatch, {"cold_lock_n24": 1, "band_n16": 14, "band_n24": 5, "icp_code_n24": 7})
    assert loop.logic_choice(tmp_path / "fits.txt", tmp_path) == (5, 7)
    assert ran == [["+case=cold", "+ratio=2"]]


@pytest.mark.parametrize("figures, message", [
    ({"cold_lock_n24": 1, "band_n24": 5}, "icp_code_n24"),
    ({"cold_lock_n24": 1, "icp_code_n24": 7}, "band_n24"),
    ({"cold_lock_n24": 0, "band_n24": 5, "icp_code_n24": 7}, "did not lock"),
])
def test_logic_choice_fails_without_a_locked_choice(monkeypatch, tmp_path, figures, message):
    fake_logic(monkeypatch, figures)
    with pytest.raises(ngspice.SimulationError, match=message):
        loop.logic_choice(tmp_path / "fits.txt", tmp_path)
