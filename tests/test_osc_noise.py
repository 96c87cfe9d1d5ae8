"""The tail noise deck (benches/osc_noise.sp) on stand-in lines whose noise is known.

The real deck, pll_osc and benches/run_deck.sh run unchanged in a copy of the tree whose other
blocks are the stand-ins of tests/cases, at tt. The ring and bank stand-ins take the place of the
extracted netlists that the deck reads.
"""
import math
import re
import shutil

import pytest

from test_cp_match import CASES, ROOT, run_check

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
RATIOS = {"nfix": 7, "ntail": 3, "pfix": 7, "ptail": 3}
LINES = ("nfix", "ntail", "pfix", "ptail")
CURRENTS = {"nfix": 120e-6, "ntail": 60e-6, "pfix": 100e-6, "ptail": 40e-6}
RESISTORS = {"nfix": 100e3, "ntail": 50e3, "pfix": 20e3, "ptail": 10e3}


def tree(tmp_path, resistors=RESISTORS, correlated=False, drop=None):
    (tmp_path / "benches").mkdir()
    (tmp_path / "analog").mkdir()
    shutil.copy(ROOT / "benches" / "run_deck.sh", tmp_path / "benches")
    shutil.copy(ROOT / "benches" / "osc_noise.sp", tmp_path / "benches")
    shutil.copy(ROOT / "analog" / "pll_osc.spice", tmp_path / "analog")
    (tmp_path / "benches" / "pllbench").symlink_to(ROOT / "benches" / "pllbench")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "kitcells").symlink_to(ROOT / "build" / "kitcells")
    others = (CASES / "osc_noise_others.spice").read_text()
    for block in re.findall(r"^\.subckt (\w+)", others, re.M):
        text = re.search(r"^\.subckt %s .*?^\.ends\n" % block, others, re.M | re.S).group(0)
        folder = "build/extracted" if block in ("pll_ring", "pll_bank") else "analog"
        (tmp_path / folder / (block + ".spice")).write_text(text)
    text = (CASES / "osc_noise_vtoi.spice").read_text()
    for line in LINES:
        text = text.replace("{i_%s}" % line, repr(CURRENTS[line])).replace("{r_%s}" % line, repr(resistors[line]))
    if correlated:
        # pfix rides on nfix, so the two carry one noise
        text = text.replace("vpfix pfix_dc vss 0.85\nrpfix pfix_dc pfix %r\n" % resistors["pfix"],
                            "vpfix pfix nfix -0.15\n")
    if drop:
        text = re.sub(r"^%s .*\n" % drop, "", text, flags=re.M)
    (tmp_path / "analog" / "pll_vtoi.spice").write_text(text)
    return tmp_path


def run(root):
    return run_check(root, "osc_noise")


def figures(printed):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


def weights(got):
    n_total = sum(RATIOS[line] * got["id_" + line] for line in ("nfix", "ntail"))
    p_total = sum(RATIOS[line] * got["id_" + line] for line in ("pfix", "ptail"))
    return {line: (0.5 if line[0] == "n" else -0.5) * RATIOS[line] * got["gm_" + line]
            / (n_total if line[0] == "n" else p_total) for line in LINES}


def decibels(power):
    return 10 * math.log10(power)


def test_known_line_noise(tmp_path):
    code, printed, log = run(tree(tmp_path))
    assert code == 0, log[-2000:]
    got = figures(printed)
    for line in LINES:
        # each diode reads its own set current
        assert got["id_" + line] == pytest.approx(CURRENTS[line], rel=1e-4), line
    want = weights(got)
    for line in LINES:
        assert got["w_" + line] == pytest.approx(want[line], rel=1e-5), line
        alone = want[line] ** 2 * 4 * BOLTZMANN * KELVIN * RESISTORS[line]
        assert got[line + "_1m_db"] == pytest.approx(decibels(alone), abs=0.02), line
    total = sum(want[line] ** 2 * 4 * BOLTZMANN * KELVIN * RESISTORS[line] for line in LINES)
    assert got["relative_1m_db"] == pytest.approx(decibels(total), abs=0.02)
    assert got["relative_100k_db"] == pytest.approx(decibels(total), abs=0.02)
    assert got["pass_12ps"] == (1.0 if decibels(total) <= -137 else 0.0)
    assert got["pass_3ps"] == (1.0 if decibels(total) <= -149 else 0.0)
    # bias start quarters the ntail line's noise in the stand-in
    start = total - 0.75 * want["ntail"] ** 2 * 4 * BOLTZMANN * KELVIN * RESISTORS["ntail"]
    assert got["start_1m_db"] == pytest.approx(decibels(start), abs=0.02)


def test_common_noise_on_both_sides_cancels(tmp_path):
    code, printed, log = run(tree(tmp_path, correlated=True))
    assert code == 0, log[-2000:]
    got = figures(printed)
    want = weights(got)
    density = 4 * BOLTZMANN * KELVIN
    # a pmos weight of the wrong sign would add the two instead
    total = ((want["nfix"] + want["pfix"]) ** 2 * density * RESISTORS["nfix"]
             + want["ntail"] ** 2 * density * RESISTORS["ntail"]
             + want["ptail"] ** 2 * density * RESISTORS["ptail"])
    assert got["relative_1m_db"] == pytest.approx(decibels(total), abs=0.02)
    assert abs(want["nfix"] + want["pfix"]) < 0.8 * abs(want["nfix"])


@pytest.mark.parametrize("scale, pass_12ps, pass_3ps", [(0.02, 1.0, 1.0), (1.0, 1.0, 0.0), (20.0, 0.0, 0.0)])
def test_pass_flags_follow_the_limits(tmp_path, scale, pass_12ps, pass_3ps):
    resistors = {line: scale * value for line, value in RESISTORS.items()}
    code, printed, log = run(tree(tmp_path, resistors))
    assert code == 0, log[-2000:]
    got = figures(printed)
    assert (got["pass_12ps"], got["pass_3ps"]) == (pass_12ps, pass_3ps), got["relative_1m_db"]


@pytest.mark.parametrize("device", ["xpdiode", "xnfix_diode"])
def test_missing_line_diode_fails(tmp_path, device):
    code, printed, log = run(tree(tmp_path, drop=device))
    assert code != 0
    assert "relative_1m_db" not in figures(printed)
