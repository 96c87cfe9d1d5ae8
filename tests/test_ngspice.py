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


def header_lines(tmp_path, monkeypatch, name):
    """The header's lines, with the kit's path cut from its includes."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / "header.spice"
    ngspice.write_header(name, path)
    kit = str(tmp_path / "sky130A/libs.tech/combined") + "/"
    return [line.replace(kit, "") for line in path.read_text().splitlines()]


def test_header_swaps_passives_against_transistors(tmp_path, monkeypatch):
    lines = header_lines(tmp_path, monkeypatch, "fast_passives_high")
    text = "\n".join(lines)
    assert "parameters_fet_ff.spice" in text and "corners/ff.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert "low" not in text and "_ss" not in text
    assert ".temp -40" in lines and ".param vdd=1.89" in lines

    text = "\n".join(header_lines(tmp_path, monkeypatch, "slow_passives_low"))
    assert "parameters_fet_ss.spice" in text and "rescap/res_low__cap_low.spice" in text
    assert "high" not in text and "_ff" not in text


def test_header_of_supply_and_temperature_crossings(tmp_path, monkeypatch):
    lines = header_lines(tmp_path, monkeypatch, "fast_hot")
    assert ".temp 125" in lines and ".param vdd=1.71" in lines
    assert any("parameters_fet_ff" in line for line in lines)
    lines = header_lines(tmp_path, monkeypatch, "slow_cold")
    assert ".temp -40" in lines and ".param vdd=1.71" in lines
    assert any("res_high__cap_high.spice" in line for line in lines)


def test_corner_headers_unchanged_by_crossings(tmp_path, monkeypatch):
    text = "\n".join(header_lines(tmp_path, monkeypatch, "slow"))
    assert "parameters_fet_ss" in text and "res_high__cap_high.spice" in text and ".temp 125" in text
    text = "\n".join(header_lines(tmp_path, monkeypatch, "tt"))
    assert "res_typical__cap_typical.spice" in text and "parameters_res_nom" in text


def test_header_of_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_header("nokit_cold", tmp_path / "header.spice")
    assert not (tmp_path / "header.spice").exists()


def test_kit_init_written_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    env = ngspice.spice_environment(tmp_path / "init")
    assert env["SPICE_USERINIT_DIR"] == str(tmp_path / "init")
    lines = (tmp_path / "init" / ".spiceinit").read_text().split("\n")
    assert "set ngbehavior=hsa" in lines
    assert "set num_threads=1" in lines


def test_kit_init_left_to_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "signoff"))
    env = ngspice.spice_environment(tmp_path / "init")
    assert env["SPICE_USERINIT_DIR"] == str(tmp_path / "signoff")
    assert not (tmp_path / "init").exists()
