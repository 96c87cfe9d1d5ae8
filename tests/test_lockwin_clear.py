"""The lock window clear deck (benches/lockwin_clear.sp) on stand-in cells with a known clear need.

The real deck and benches/run_deck.sh run unchanged in a copy of the tree whose kit cells and
pll_lockwin are the stand-ins of tests/cases, at tt.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def tree(tmp_path, need, clear, settable=True, window=True):
    (tmp_path / "benches").mkdir()
    (tmp_path / "analog").mkdir()
    (tmp_path / "build" / "kitcells").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "run_deck.sh", tmp_path / "benches")
    shutil.copy(ROOT / "benches" / "lockwin_clear.sp", tmp_path / "benches")
    (tmp_path / "benches" / "pllbench").symlink_to(ROOT / "benches" / "pllbench")
    cells = (CASES / "lockwin_clear_cells.spice").read_text().replace("{need}", need)
    cells = cells.replace(" {set}", "" if settable else " && 0")
    (tmp_path / "build" / "kitcells" / "sky130_fd_sc_hd.spice").write_text(cells)
    if window:
        text = (CASES / "lockwin_clear_window.spice").read_text().replace("{clear}", clear)
        (tmp_path / "analog" / "pll_lockwin.spice").write_text(text)
    return tmp_path


def run(root):
    result = subprocess.run(["bash", str(root / "benches" / "run_deck.sh"), "benches/lockwin_clear.sp", "tt"],
                            cwd=root, capture_output=True, text=True)
    log = root / "build" / "checks" / "lockwin_clear-tt" / "run.log"
    return result.returncode, log.read_text() if log.is_file() else ""


def figure(log, name):
    match = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % name, log, re.M)
    assert match, name
    return float(match.group(1))


def test_known_need_and_margin(tmp_path):
    code, log = run(tree(tmp_path, "300p", "500p"))
    assert code == 0, log[-2000:]
    # the first swept clear at or over the 300 ps need, measured at the reset pin
    assert 300 <= figure(log, "need_ps") <= 340
    # 500 ps flat and two 10 ps edges, crossed at half the supply
    assert figure(log, "window_clear_ps") == pytest.approx(510, abs=2)
    assert figure(log, "margin") == pytest.approx(figure(log, "window_clear_ps") / figure(log, "need_ps"), rel=1e-6)
    assert figure(log, "pass_margin") == 1


def test_short_clear_fails(tmp_path):
    # 1.2 times the need: the deck prints its figures and exits 1
    code, log = run(tree(tmp_path, "400p", "500p"))
    assert code != 0
    assert figure(log, "pass_margin") == 0


def test_flop_that_never_clears_fails(tmp_path):
    code, log = run(tree(tmp_path, "2n", "5n"))
    assert code != 0
    assert "no swept clear resets the flag copy" in log


def test_flop_that_is_never_set_fails(tmp_path):
    code, log = run(tree(tmp_path, "300p", "500p", settable=False))
    assert code != 0
    assert "the flag copy was not set" in log


def test_missing_window_fails(tmp_path):
    code, log = run(tree(tmp_path, "300p", "500p", window=False))
    assert code != 0
    assert not re.search(r"^margin\s*=", log, re.M)
