"""The pump match deck (benches/cp_match.sp) on stand-in blocks whose currents are known.

The real deck and benches/run_deck.sh run unchanged in a copy of the tree whose analog/
holds the stand-ins of tests/cases, at tt.
"""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VCAL = 0.903
GRID = np.round(np.arange(0.45, 1.2500001, 0.01), 6)



def tree(tmp_path, su, sd, m0, m1, pump=True, garble=False):
    (tmp_path / "benches").mkdir()
    (tmp_path / "analog").mkdir()
    shutil.copy(ROOT / "benches" / "run_deck.sh", tmp_path / "benches")
    shutil.copy(ROOT / "benches" / "cp_match.sp", tmp_path / "benches")
    (tmp_path / "benches" / "pllbench").symlink_to(ROOT / "benches" / "pllbench")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "kitcells").symlink_to(ROOT / "build" / "kitcells")
    values = dict(su=su, sd=sd, m0=m0, m1=m1, vcal=VCAL)
    bias = (CASES / "cp_match_bias.spice").read_text().replace("{vcal}", str(VCAL))
    (tmp_path / "analog" / "pll_bias.spice").write_text(bias)
    if pump:
        text = (CASES / "cp_match_pump.spice").read_text()
        for key, value in values.items():
            text = text.replace("{%s}" % key, repr(value))
        if garble:
            text = text.replace(".ends", "")
        (tmp_path / "analog" / "pll_cp.spice").write_text(text)
    return tmp_path


def run_check(root, deck):
    """A plain check deck through benches/run_deck.sh at tt: exit status, printed figures and its log."""
    result = subprocess.run(["bash", str(root / "benches" / "run_deck.sh"), "benches/%s.sp" % deck, "tt"],
                            cwd=root, capture_output=True, text=True)
    log = root / "build" / "checks" / ("%s-tt" % deck) / "run.log"
    return result.returncode, result.stdout, log.read_text() if log.is_file() else ""


def run(root):
    code, _, log = run_check(root, "cp_match")
    return code, log


def figures(log):
    found = {}
    for name in ("mism", "dev_near", "dev_window"):
        match = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % name, log, re.M)
        assert match, name
        found[name] = float(match.group(1))
    for code, up, down in re.findall(r"^code(\d+) up_ua = (\S+) down_ua = (\S+)", log, re.M):
        found["up%s" % code], found["down%s" % code] = float(up), float(down)
    return found


def expected(su, sd, m0, m1):
    near = np.abs(GRID - VCAL) <= 0.2
    # each current relative to its value at vcal is the same at every code
    shape = np.abs(np.concatenate([su * (GRID - VCAL), sd * (GRID - VCAL)]))
    mism = 0.0
    for code in (1, 8, 15):
        up = code * 12.5e-6 * (1 + su * (GRID - VCAL))
        down = code * 12.5e-6 * (1 + sd * (GRID - VCAL)) * (1 + m0 + m1 * code)
        mism = max(mism, 100 * np.max(np.abs(down - up)[near] / up[near]))
    return {"mism": mism, "dev_near": 100 * shape[np.concatenate([near, near])].max(),
            "dev_window": 100 * shape.max()}


def test_known_currents(tmp_path):
    # the down current falls 10 %/V, so its worst deviation lies at the low end of the
    # window (0.453 V from vcal), not the high end (0.347 V): 4.53 %, not 3.47 %
    code, log = run(tree(tmp_path, su=0.5, sd=-0.1, m0=0.03, m1=0.0))
    assert code == 0, log[-2000:]
    got = figures(log)
    want = expected(0.5, -0.1, 0.03, 0.0)
    for name, value in want.items():
        assert got[name] == pytest.approx(value, abs=0.01), name
    assert got["dev_window"] == pytest.approx(22.65, abs=0.01)  # the up current, 50 %/V at 0.453 V
    for code_ in (1, 8, 15):
        # the current at vcal, read between grid points: a swapped interpolation is off by 0.2 %
        assert got["up%d" % code_] == pytest.approx(code_ * 12.5, rel=2e-4)
        assert got["down%d" % code_] == pytest.approx(code_ * 12.5 * 1.03, rel=2e-4)


@pytest.mark.parametrize("m0, m1", [(0.01, 0.002), (0.042, -0.002)])
def test_worst_code_in_both_orders(tmp_path, m0, m1):
    # mismatch growing with the code (worst at 15) and falling with it (worst at 1), both 4 %
    code, log = run(tree(tmp_path, su=0.0, sd=0.0, m0=m0, m1=m1))
    assert code == 0, log[-2000:]
    assert figures(log)["mism"] == pytest.approx(4.0, abs=0.01)


def test_missing_block_fails(tmp_path):
    code, log = run(tree(tmp_path, su=0.0, sd=0.0, m0=0.0, m1=0.0, pump=False))
    assert code != 0
    assert not re.search(r"^mism\s*=", log, re.M)


def test_garbled_block_fails(tmp_path):
    code, log = run(tree(tmp_path, su=0.0, sd=0.0, m0=0.0, m1=0.0, garble=True))
    assert code != 0
