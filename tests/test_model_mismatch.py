import math
from dataclasses import replace

import pytest

from benches import model as bench
from benches import model_decks
from ladder import model, prototype

from tests.test_model import WIRING, ladder, near

COUNTS = {name: count for name, _, _, _, count in WIRING}


def test_a_spread_every_unit_shares_moves_the_edge_one_for_one():
    edge_sigma, count_sigma = ladder().mismatch(0.0, 0.003)
    assert edge_sigma == near(0.003, 1e-4)
    assert count_sigma == pytest.approx(0.0, abs=1e-6)


def test_shared_and_own_spreads_add_in_power():
    own, _ = ladder().mismatch(0.002)
    both, count_both = ladder().mismatch(0.002, 0.003)
    assert both == near(math.hypot(own, 0.003), 1e-4)
    assert count_both == near(ladder().mismatch(0.002)[1], 1e-4)


def test_scaling_a_node_moves_only_that_node():
    base = ladder()
    scaled = base.scaled_node("V3", 1.1)
    capacitance = {node.name: node.capacitance for node in scaled.nodes}
    assert capacitance["V3"] == near(1.1 * prototype.design().c2, 1e-12)
    assert capacitance["V2"] == near(prototype.design().c1, 1e-12)
    assert capacitance["V4"] == near(prototype.design().c3, 1e-12)
    table = model.Table((1.0, 1e6), (2e-12, 3e-12))
    tabled = replace(base, nodes=(model.Node("V2", table),) + base.nodes[1:]).scaled_node("V2", 0.5)
    assert tabled.nodes[0].capacitance.values == pytest.approx((1e-12, 1.5e-12), rel=1e-12, abs=0)
    with pytest.raises(model.ModelError):
        base.scaled_node("V5", 1.1)
    with pytest.raises(model.ModelError):
        base.scaled_node("V2", -1.0)


def test_capacitance_sensitivities_of_the_ideal_ladder():
    found = ladder().capacitance_sensitivity()
    # every capacitance scaled together scales the edge inversely
    assert sum(found.values()) == near(-1.0, 1e-6)
    # C1 and C3 are mirror images in the doubly terminated ladder
    assert found["V2"] == near(found["V4"], 1e-4)
    assert found["V3"] != near(found["V2"], 0.01)


def test_a_spread_of_one_capacitance_follows_its_sensitivity():
    sensitivity = ladder().capacitance_sensitivity()
    for node, other in (("V2", "V3"), ("V3", "V2")):
        edge_sigma, count_sigma = ladder().mismatch(0.0, 0.0, {node: 0.004})
        assert edge_sigma == near(0.004 * abs(sensitivity[node]), 1e-6)
        # the count follows C1 and C2 by a half each
        assert count_sigma == near(0.004 * abs(-0.5 - sensitivity[node]), 1e-6)
        assert ladder().mismatch(0.0, 0.0, {other: 0.004})[0] != near(edge_sigma, 0.01)
    _, count_sigma = ladder().mismatch(0.0, 0.0, {"V4": 0.004})
    assert count_sigma == near(0.004 * abs(sensitivity["V4"]), 1e-6)


@pytest.mark.parametrize("arguments", [(0.002, -0.001), (0.002, math.nan), (0.002, 0.0, {"V5": 0.001}),
                                       (0.002, 0.0, {"V2": -0.001}), (0.002, "0.001")])
def test_garbled_spreads_fail(arguments):
    with pytest.raises(model.ModelError):
        ladder().mismatch(*arguments)


def test_the_shared_part_comes_from_the_difference_in_power():
    assert bench.common_sigma(0.005, 0.003) == near(0.004, 1e-12)
    assert bench.common_sigma(0.0075, 0.0018) == near(math.sqrt(0.0075 ** 2 - 0.0018 ** 2), 1e-12)


@pytest.mark.parametrize("separate, shared", [(0.003, 0.005), (0.003, 0.003), (-0.005, 0.003), (math.nan, 0.003)])
def test_a_shared_part_that_the_decks_do_not_resolve_fails(separate, shared):
    with pytest.raises(model.ModelError):
        bench.common_sigma(separate, shared)


@pytest.fixture
def bare_decks(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(model_decks.common, "head", lambda title: f"* {title}\n{model_decks.spice.signoff_header()}")
    return tmp_path


def test_each_unit_takes_its_own_bias(bare_decks):
    deck = model_decks.bias_mismatch_deck(bare_decks, 3, 17)
    header = (bare_decks / "mismatch_header.spice").read_text()
    assert f'.include "{bare_decks / "mismatch_header.spice"}"' in deck
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=17" in header
    for k in range(3):
        assert f"xbias{k} nbias{k} ncas{k} pcas{k} vcm{k} vdd 0 bias" in deck
        assert f"xunit{k} drive{k}p drive{k}n unit{k}_p unit{k}_n unit{k}_gate nbias{k} ncas{k} pcas{k} vdd 0 gm_unit" in deck
        assert f"xunit{k}_cm hold{k} hold{k} vcm{k} unit{k}_gate nbias{k} vdd 0 cmfb" in deck
        assert f"echo unit{k}_gm" in deck
    assert " nbias " not in deck and "xbias3" not in deck


def test_array_copies_are_separate_instances(bare_decks):
    deck, names = model_decks.array_deck([6], copies=2)
    assert names == ["c1_6_0", "c1_6_1", "c2_6_0", "c2_6_1", "c3_6_0", "c3_6_1"]
    assert "xc2_6_1 c2_6_1_p c2_6_1_n c2_6_1_t0 c2_6_1_t1 c2_6_1_t2 c2_6_1_t3 0 cap_c2" in deck
    single, names = model_decks.array_deck([0, 15])
    assert names == ["c1_0", "c1_15", "c2_0", "c2_15", "c3_0", "c3_15"]
