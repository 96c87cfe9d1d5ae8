import pytest

from pllbench import ngspice, swaps

LIMITS = """
[[spec]]
name = "lock"
figure = "loop.lock_cycles"
min = 16

[[spec]]
name = "settling"
figure = "loop.settle_cycles"
max = 40

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14
corners = ["tt"]

[[spec]]
name = "bias_other"
figure = "bias.settle_cycles"
max = 1
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_figures_within_limits_pass(limits):
    figures = {"lock_cycles": 94, "settle_cycles": 29, "power_mw": 7.4}
    assert swaps.limit_misses(figures, "tt", limits) == []


def test_each_limit_caught(limits):
    misses = swaps.limit_misses({"lock_cycles": 12, "settle_cycles": 41}, "slow", limits)
    assert len(misses) == 2
    assert misses[0].startswith("lock:") and misses[1].startswith("settling:")


def test_corner_rows_only_at_their_corner(limits):
    assert swaps.limit_misses({"power_mw": 20.0}, "slow", limits) == []
    assert len(swaps.limit_misses({"power_mw": 20.0}, "tt", limits)) == 1


def test_unsettled_run_misses(limits):
    assert len(swaps.limit_misses({"settle_cycles": float("nan")}, "tt", limits)) == 1


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        swaps.limit_misses({"lock_cycles": 94}, "tt", tmp_path / "absent.toml")


def test_project_limits_name_the_loop_rows():
    misses = swaps.limit_misses({"settle_cycles": 47, "static_error_ps": 151.0}, "slow")
    assert [m.split(":")[0] for m in misses] == ["settling", "static_error"]


class DeckReached(Exception):
    pass


@pytest.fixture
def dry_loop(monkeypatch, tmp_path):
    """make loop's path up to its first deck, on the behavioural blocks, with the ring runs faked."""
    monkeypatch.setattr(ngspice, "DRAWN", ())
    monkeypatch.setattr(ngspice, "write_header", lambda name, path: path.write_text("* header\n"))
    monkeypatch.setattr(swaps.vco, "logic_choice", lambda c: swaps.vco.Choice(5, 7, 43, False))
    monkeypatch.setattr(swaps.vco, "preset_band", lambda c, target: 9)
    monkeypatch.setattr(swaps.vco, "lock_voltage", lambda c, band, target: 0.9)
    monkeypatch.setattr(swaps.loop, "oscillator_fit", lambda c, band, start: (0.9, 1.2e9, 6e8, 0.0))
    decks = []

    def run(text, name, workdir):
        decks.append(text)
        raise DeckReached(name)

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def logic_levels(deck):
    levels = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "v" + words[1] and words[1].startswith(("band", "icp")):
            levels[words[1]] = int(float(words[3]) > 0)
    return levels


def test_make_loop_runs_the_calibrated_code_up_to_the_deck(dry_loop, tmp_path):
    with pytest.raises(DeckReached, match="core0"):
        swaps.swap_run(set(), "tt", tmp_path)
    levels = logic_levels(dry_loop[0])
    assert [levels["band%d" % k] for k in range(5)] == [1, 0, 1, 0, 0]
    assert [levels["icp%d" % k] for k in range(4)] == [1, 1, 1, 0]


def test_a_table_run_keeps_the_table_code(dry_loop, tmp_path):
    table = ngspice.project_root() / "tests" / "cases" / "icp_table_bands.csv"
    with pytest.raises(DeckReached):
        swaps.swap_run(set(), "tt", tmp_path, table)
    levels = logic_levels(dry_loop[0])
    assert [levels["band%d" % k] for k in range(5)] == [1, 0, 0, 1, 0]
    assert [levels["icp%d" % k] for k in range(4)] == [0, 1, 1, 0]
