# Deck tests for the model bench

import pytest

from conftest import ROOT
from etavolt import model_decks

INDUCTORS = {"xle1": 0.5e-9, "xlc1": 0.4145e-9, "xle2": 0.9e-9}


@pytest.fixture(scope="module")
def schematics():
    return {stage: (ROOT / "design" / f"{stage}.sp").read_text() for stage in ("cb_stage", "ef_stage")}


def test_sweep_points_move_one_condition_each():
    points = model_decks.sweep_points(6, 1.2, 1.2, 27.0)
    assert points["code_15"] == (15, 1.2, 1.2, 27.0)
    assert points["temp_0"] == (6, 1.2, 1.2, -20.0)
    assert points["vdd_down120"] == pytest.approx((6, 1.08, 1.2, 27.0))
    assert points["vdd_up60"] == pytest.approx((6, 1.26, 1.2, 27.0))
    assert points["vcc_down60"] == pytest.approx((6, 1.2, 1.14, 27.0))
    assert len(points) == 16


def test_every_sweep_point_prints_both_currents(schematics):
    deck = model_decks.blocks_deck("h.spice", "n.spice", "s.spice", INDUCTORS, 6, schematics)
    for name in model_decks.bias_names():
        assert f'echo "{name} = $&const.' in deck, name
    assert deck.count("\nop\n") == 2 + len(model_decks.sweep_points(6, 1.2, 1.2, 27.0))


def test_blocks_take_the_corner_supplies_by_default(schematics):
    deck = model_decks.blocks_deck("h.spice", "n.spice", "s.spice", INDUCTORS, 6, schematics)
    assert "vdd vdd 0 {vdd}\nvcc vcc 0 {vcc}\n" in deck
    assert "v(pbias)={vdd-0.39}" in deck


def test_blocks_take_the_fit_supply_when_given(schematics):
    deck = model_decks.blocks_deck("h.spice", "n.spice", "s.spice", INDUCTORS, 6, schematics, (1.2, 1.2))
    assert "vdd vdd 0 1.2\nvcc vcc 0 1.2\n" in deck
    assert "v(pbias)=0.81" in deck and "v(iref_ef)=1.07" in deck
    assert "{vdd" not in deck


def test_whole_lna_starts_its_supplies_before_the_search():
    deck = model_decks.lna_deck("h.spice", "n.spice")
    start = deck.index("start_supplies.sp")
    assert start < deck.index("trim_search.sp") < deck.index("sp lin 1 2.8e+10 2.8e+10")
    assert ".nodeset" not in deck


def test_code_levels_follow_the_bits():
    assert model_decks.code_levels(6, "1.2").splitlines() == [
        "alter vtrim3 dc = 0", "alter vtrim2 dc = 1.2", "alter vtrim1 dc = 1.2", "alter vtrim0 dc = 0"]
