from pathlib import Path

import pytest

from pllbench import plot_loop

CASES = Path(__file__).parent / "cases"


def arguments(folder, out):
    return [str(CASES / folder), "--out", str(out), "--run", "test"]


def test_plot_draws_a_passed_run(tmp_path):
    out = tmp_path / "lock.png"
    assert plot_loop.main(arguments("loop_passed", out)) == 0
    assert out.stat().st_size > 0


@pytest.mark.parametrize("folder", ["loop_failed", "loop_unfinished", "loop_absent"])
def test_plot_fails_on_a_failed_or_unfinished_run(tmp_path, folder):
    out = tmp_path / "lock.png"
    assert plot_loop.main(arguments(folder, out)) == 1
    assert not out.exists()


def test_plot_fails_on_garbled_status(tmp_path):
    for name in ("loop_errors.csv", "loop_vctrl.csv"):
        (tmp_path / name).write_text((CASES / "loop_passed" / name).read_text())
    (tmp_path / "loop_result.txt").write_text("status = pass\nstatus = fail\n")
    assert plot_loop.main([str(tmp_path), "--out", str(tmp_path / "lock.png"), "--run", "test"]) == 1
