import pytest

from pllbench import ngspice

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_read_wrdata_columns():
    data = ngspice.read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    assert data["v(ref)"][1] == pytest.approx(1.8)
    assert data["v(fb)"][1] == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_nan.txt", "wrdata_absent.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises((ngspice.SimulationError, ValueError)):
        ngspice.read_wrdata(CASES / name)


def test_measures_reads_named_values():
    text = (CASES / "ngspice_log.txt").read_text()
    values = ngspice.measures(text, ["tdelay", "period"])
    assert values["tdelay"] == pytest.approx(4.1234e-10)
    assert values["period"] == pytest.approx(8.333e-10)
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures(text, ["tperiod"])


def test_corner_needs_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner()


def test_run_fails_on_ngspice_error(tmp_path):
    deck = "broken deck\nx1 a b nosuchcell\n.control\nset num_threads=1\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, "broken", tmp_path)


def test_log_error_forgives_a_singular_matrix_that_stepping_recovers():
    recovered = (CASES / "ngspice_op_recovered.txt").read_text()
    assert ngspice.log_error(recovered) is None
    transient = (CASES / "ngspice_op_recovered_by_transient.txt").read_text()
    assert ngspice.log_error(transient) is None


@pytest.mark.parametrize("name", ["ngspice_op_failed.txt", "ngspice_singular_in_transient.txt"])
def test_log_error_keeps_a_singular_matrix_that_is_not_recovered(name):
    problem = ngspice.log_error((CASES / name).read_text())
    assert problem is not None and "singular matrix" in problem


def test_log_error_reports_other_errors_after_a_recovered_one():
    text = (CASES / "ngspice_op_recovered.txt").read_text() + "\nError: no such vector v(out)\n"
    assert "no such vector" in ngspice.log_error(text)
