import json
import shutil
from pathlib import Path

import pytest

from pllbench import results

CASES = Path(__file__).parent / "cases" / "results"


@pytest.fixture
def groups(monkeypatch):
    monkeypatch.setattr(results, "GROUPS", [("Test", [
        ("range_high", "Highest frequency"), ("static_error_mismatch", "Mismatch"),
        ("pfd_reset_cold", "Reset pulse, cold"), ("jitter", "Jitter"), ("relock_rate_stretch", "Relock")])])


def rows_of(folder):
    return {row["row"]: row for _, row in results.build([folder], [CASES / "limits.toml"]) if row}


def test_table_of_the_case(groups):
    rows = rows_of(CASES)
    assert rows["range_high"]["cells"] == ["1.738", "1.427", "2.169"]
    assert rows["range_high"]["source"] == "extracted ring"
    assert rows["range_high"]["mark"] == "met"
    assert rows["range_high"]["limit"] == "at least 1.2 GHz"
    # the worst of the samples stands in the tt column
    assert rows["static_error_mismatch"]["cells"] == ["36.5", "", ""]
    # a crossing folds into its corner's column and keeps its report status
    assert rows["pfd_reset_cold"]["cells"] == ["", "306.9", ""]
    assert rows["pfd_reset_cold"]["mark"] == "missed"
    assert rows["pfd_reset_cold"]["limit"] == "150 to 300 ps"
    assert rows["jitter"]["mark"] == "estimate"
    # the stretch figure is judged on every corner, and slow misses it
    assert rows["relock_rate_stretch"]["mark"] == "missed, stretch"


@pytest.mark.parametrize("values, limit, expected", [
    ([1.0, 3.0, 2.0], {"max": 5}, 3.0),
    ([3.0, 1.0, 2.0], {"max": 5}, 3.0),
    ([1.0, 3.0, 2.0], {"min": 0}, 1.0),
    ([3.0, 1.0, 2.0], {"min": 0}, 1.0),
    ([170.0, 290.0], {"min": 150, "max": 300}, 290.0),
    ([290.0, 170.0], {"min": 150, "max": 300}, 290.0),
    ([210.0, 155.0], {"min": 150, "max": 300}, 155.0),
])
def test_worst_in_both_orders(values, limit, expected):
    assert results.worst(values, limit) == expected


def test_stretch_met_only_at_every_corner():
    limit = {"max": 1, "stretch": True}
    assert results.mark("x", None, limit, {"tt": 0.9, "slow": 0.95}) == "met, stretch"
    assert results.mark("x", None, limit, {"tt": 0.9, "slow": 1.01}) == "missed, stretch"


def test_row_missing_from_the_report_fails(groups, tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    report = json.loads((tmp_path / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "jitter"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(results.ResultsError, match="jitter"):
        rows_of(tmp_path)


def test_garbled_value_fails(groups, tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    text = (tmp_path / "spec" / "values.csv").read_text().replace("1.42656", "1.4x")
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(results.ResultsError, match="1.4x"):
        rows_of(tmp_path)


def test_missing_values_file_fails(groups, tmp_path):
    shutil.copy(CASES / "report.json", tmp_path)
    with pytest.raises(OSError):
        rows_of(tmp_path)


def test_row_in_no_group_fails(monkeypatch):
    monkeypatch.setattr(results, "GROUPS", [("Test", [("range_high", "Highest frequency")])])
    with pytest.raises(results.ResultsError, match="rows in no group"):
        rows_of(CASES)


def test_splice_needs_one_table():
    table = "START\nnew\nEND"
    assert results.splice("a\nSTART\nold\nEND\nb", "START", "END", table) == "a\nSTART\nnew\nEND\nb"
    with pytest.raises(results.ResultsError):
        results.splice("a\nb", "START", "END", table)
    with pytest.raises(results.ResultsError):
        results.splice("START\nEND\nSTART\nEND", "START", "END", table)
