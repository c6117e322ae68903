# ---------------------------------------------------------------------------
# test_deck.py    whole-macro deck writer
# ---------------------------------------------------------------------------

import pathlib

import pytest

from abecam import deck, plan

ROOT = pathlib.Path(__file__).resolve().parent.parent


def times(points):
    return [float(token[:-1]) for token in points.split()[0::2] if token.endswith("n")]


def test_pwl_changes_at_launch_time():
    points = deck.pwl([0, 1, 1, 0])
    assert points.split()[:2] == ["0.000n", "0"]
    assert times(points) == [0.0, 6.25, 6.3, 16.25, 16.3]
    assert points.split()[5] == "{vdd}"


def test_clock_rises_mid_cycle_and_falls_at_its_end():
    points = deck.clock_pwl(2)
    assert times(points) == [2.5, 2.55, 5.0, 5.05, 7.5, 7.55, 10.0, 10.05]
    values = points.split()[1::2]
    assert values[:5] == ["0", "0", "{vdd}", "{vdd}", "0"]


def test_match_read_late_in_next_precharge():
    rise, read = deck.search_times(3)
    assert rise == pytest.approx(17.5)
    assert read == pytest.approx(22.3)


def test_lookup_deck_writes_every_word_once():
    text = deck.render(plan.lookup())
    assert text.count("abecam\n") == 1
    assert len([line for line in text.splitlines() if line.startswith(".meas tran match_s")]) == 64
    assert text.splitlines()[0].startswith("abecam lookup")


def test_whole_macro_decks_use_klu():
    for name in sorted(plan.PLANS):
        assert ".option klu" in deck.render(plan.get(name)).splitlines()


def test_energy_deck_counts_sixteen_searches():
    text = deck.render(plan.energy())
    assert "search_energy_pj param='-supply_charge*vdd/16*1e12'" in text
    assert "from=10.000n to=90.000n" in text


@pytest.mark.parametrize("name", sorted(plan.PLANS))
def test_committed_decks_are_current(name):
    committed = (ROOT / "benches" / f"{name}.sp").read_text()
    assert committed == deck.render(plan.get(name))


def test_unknown_plan_fails():
    with pytest.raises(KeyError):
        plan.get("nokit")


def test_constant_input_is_a_dc_source():
    assert deck.input_pin("DIN2", [0, 0, 0]) == ["VDIN2 PDIN2 VSS 0", "RDIN2 PDIN2 DIN2 50"]
    assert deck.input_pin("WE", [1, 1])[0] == "VWE PWE VSS {vdd}"
    assert deck.input_pin("WE", [1, 0])[0].startswith("VWE PWE VSS PWL(0.000n {vdd} 6.250n")
