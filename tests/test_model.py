import json
import math
from dataclasses import replace

import numpy as np
import pytest

from benches import model as bench
from benches import model_decks
from ladder import measure, model, prototype

DESIGN = prototype.design()
GM = DESIGN.gm
BAND = np.logspace(2, 5, 3001)
# (name, node, reads, sign, count) as the README's state equations give them
WIRING = [("in", "V2", "input", 1, 2), ("term1", "V2", "V2", -1, 1), ("feed", "V2", "V3", -1, 1),
          ("from2", "V3", "V2", 1, 1), ("from4", "V3", "V4", -1, 1),
          ("from3", "V4", "V3", 1, 1), ("term3", "V4", "V4", -1, 1)]


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def ladder(gm=GM, losses=(0.0, 0.0, 0.0), scale=1.0, noise=None, phase_deg=0.0):
    """The leapfrog of the design values, each node's conductance a share of gm."""
    capacitances = (DESIGN.c1, DESIGN.c2, DESIGN.c3)
    nodes = tuple(model.Node(name, c * scale, loss * gm) for name, c, loss in zip(model.STATES, capacitances, losses))
    noise = noise or {}
    units = tuple(model.Unit(name, node, reads, sign, gm, phase_deg, count, noise.get(name, model.Noise()),
                             loop=name in ("feed", "from2"))
                  for name, node, reads, sign, count in WIRING)
    return model.Ladder(nodes, units)


def butterworth_power(frequency):
    return 1 / (1 + prototype.epsilon() ** 2 * (frequency / prototype.EDGE_HZ) ** 6)


def cramer_transfer(frequency, node):
    """V4 over a current into one node of the ideal ladder, by Cramer's rule on the written-out matrix."""
    s = 2j * np.pi * frequency
    a = np.array([[s * DESIGN.c1 + GM, GM + 0 * s, 0 * s],
                  [-GM + 0 * s, s * DESIGN.c2, GM + 0 * s],
                  [0 * s, -GM + 0 * s, s * DESIGN.c3 + GM]])
    determinant = (a[0, 0] * (a[1, 1] * a[2, 2] - a[1, 2] * a[2, 1]) - a[0, 1] * (a[1, 0] * a[2, 2] - a[1, 2] * a[2, 0])
                   + a[0, 2] * (a[1, 0] * a[2, 1] - a[1, 1] * a[2, 0]))
    cofactor = {"V2": a[1, 0] * a[2, 1] - a[1, 1] * a[2, 0], "V3": -(a[0, 0] * a[2, 1] - a[0, 1] * a[2, 0]),
                "V4": a[0, 0] * a[1, 1] - a[0, 1] * a[1, 0]}[node]
    return cofactor / determinant


# cutoff and gain

def test_ideal_units_give_the_prototype_edge():
    assert ladder().edge() == near(prototype.EDGE_HZ, 1e-8)


def test_ideal_units_give_the_butterworth_response():
    frequency = np.array([1e3, 10e3, 20e3, 50e3, 120e3])
    assert np.abs(ladder().response(frequency)) ** 2 == pytest.approx(butterworth_power(frequency), rel=1e-9)


def test_infinite_node_gain_gives_no_gain_error():
    assert abs(ladder().gain_error_db()) < 1e-9


def test_finite_node_gain_in_both_orders():
    # DC: V4 [(1 + e2)(1 + e3 (1 + e4)) + (1 + e4)] = 2 Vin, so V2 and V3 are not interchangeable
    def exact(e2, e3, e4):
        return 20 * math.log10(2 / ((1 + e2) * (1 + e3 * (1 + e4)) + (1 + e4)))
    for losses in ((0.04, 0.02, 0.01), (0.02, 0.04, 0.01)):
        assert ladder(losses=losses).gain_error_db(1e-3) == near(exact(*losses), 1e-6)
    assert exact(0.04, 0.02, 0.01) != pytest.approx(exact(0.02, 0.04, 0.01), rel=1e-6)


def test_halving_every_gm_halves_the_edge():
    assert ladder(gm=GM / 2).edge() == near(prototype.EDGE_HZ / 2, 1e-8)
    assert ladder(gm=GM / 2, losses=(0.01, 0.02, 0.03)).edge() == near(ladder(losses=(0.01, 0.02, 0.03)).edge() / 2, 1e-8)


def test_a_wrong_sign_breaks_the_response():
    units = tuple(replace(unit, sign=1) if unit.name == "from4" else unit for unit in ladder().units)
    assert replace(ladder(), units=units).edge() != near(prototype.EDGE_HZ, 0.05)


def test_swept_edge_reads_like_the_benches():
    assert ladder().swept_edge() == near(measure.edge(model.GRID, ladder().gain_db(model.GRID)), 1e-12)
    assert ladder().swept_edge() == near(prototype.EDGE_HZ, 3e-3)


def test_design_review_r1():
    # node losses 0.04, 0.02, 0.02 and every capacitor scaled together until the edge is 20.0 kHz
    losses, scale = (0.04, 0.02, 0.02), 1.0
    for _ in range(6):
        scale *= ladder(losses=losses, scale=scale).edge() / prototype.EDGE_HZ
    trimmed = ladder(losses=losses, scale=scale)
    assert trimmed.edge() == near(prototype.EDGE_HZ, 1e-6)
    assert trimmed.gain_db([120e3])[0] == pytest.approx(-37.93, abs=0.01)
    assert ladder().gain_db([120e3])[0] == pytest.approx(prototype.magnitude_db(120e3, 3), abs=1e-9)


# excess phase

def test_excess_phase_grows_with_frequency():
    unit = model.Unit("u", "V2", "V3", -1, 1e-6, phase_deg=-0.1)
    assert np.degrees(np.angle(unit.transconductance([model.PHASE_HZ, 2 * model.PHASE_HZ]))) == pytest.approx([-0.1, -0.2], rel=1e-9)


def test_lagging_units_peak_and_leading_units_droop():
    lagging, leading = ladder(phase_deg=-1.0), ladder(phase_deg=1.0)
    assert lagging.gain_db([18e3])[0] > ladder().gain_db([18e3])[0] > leading.gain_db([18e3])[0]
    assert lagging.edge() > ladder().edge() > leading.edge()


# noise

@pytest.mark.parametrize("name, node", [("term1", "V2"), ("feed", "V2"), ("from2", "V3"), ("from3", "V4"), ("term3", "V4")])
def test_one_units_noise_gives_its_own_transfer_integral(name, node):
    density = 1e-14
    alone = ladder(noise={name: model.Noise(thermal=density)})
    expected = math.sqrt(np.trapezoid(density * np.abs(GM * cramer_transfer(BAND, node)) ** 2, BAND))
    assert alone.integrated_noise(BAND) == near(expected, 1e-6)


def test_a_unit_on_v2_carries_half_the_response():
    density = 1e-14
    alone = ladder(noise={"term1": model.Noise(thermal=density)})
    expected = math.sqrt(np.trapezoid(density * butterworth_power(BAND) / 4, BAND))
    assert alone.integrated_noise(BAND) == near(expected, 1e-6)


def test_the_input_pair_counts_its_two_units():
    one = ladder(noise={"term1": model.Noise(thermal=1e-14)}).integrated_noise(BAND)
    pair = ladder(noise={"in": model.Noise(thermal=1e-14)}).integrated_noise(BAND)
    assert pair == near(one * math.sqrt(2), 1e-9)


def test_noise_adds_in_power_with_flicker_and_paths():
    flicker = model.Noise(flicker=1e-11)
    assert flicker.density([100.0, 1e3]) == pytest.approx([1e-13, 1e-14], rel=1e-12)
    source = model.Table((1.0, 1e7), (2e-16, 2e-16))
    with_source = tuple(replace(unit, path_noise=source) if unit.name == "in" else unit for unit in ladder().units)
    parts = [ladder(noise={"term1": model.Noise(thermal=1e-14)}), ladder(noise={"term3": flicker}),
             replace(ladder(), units=with_source)]
    both = ladder(noise={"term1": model.Noise(thermal=1e-14), "term3": flicker})
    both = replace(both, units=tuple(replace(unit, path_noise=source) if unit.name == "in" else unit for unit in both.units))
    total = math.sqrt(sum(part.integrated_noise(BAND) ** 2 for part in parts))
    assert both.integrated_noise(BAND) == near(total, 1e-9)
    # the source's noise reaches both input units at once, so it passes as the input does
    assert parts[2].integrated_noise(BAND) == near(math.sqrt(np.trapezoid(2e-16 * butterworth_power(BAND), BAND)), 1e-6)


def test_a_paths_lag_acts_as_the_units_own():
    frequency = np.array([1.0, 20e3, 1e7])
    lag = model.Transfer(tuple(frequency), tuple(np.cos(np.radians(-0.5) * frequency / 20e3)),
                         tuple(np.sin(np.radians(-0.5) * frequency / 20e3)))
    through_path = tuple(replace(unit, path=lag) if unit.name == "term1" else unit for unit in ladder().units)
    own_phase = tuple(replace(unit, phase_deg=-0.5) if unit.name == "term1" else unit for unit in ladder().units)
    grid = np.array([5e3, 20e3, 120e3])
    assert replace(ladder(), units=through_path).response([20e3]) == pytest.approx(
        replace(ladder(), units=own_phase).response([20e3]), rel=1e-9)
    assert replace(ladder(), units=through_path).edge() > ladder().edge()
    assert np.all(np.abs(replace(ladder(), units=through_path).response(grid)) > 0)


def test_transfers_interpolate_both_parts_and_refuse_garbage():
    transfer = model.Transfer((10.0, 1000.0), (1.0, -1.0), (0.0, -2.0))
    assert transfer([100.0])[0] == pytest.approx(0.0 - 1.0j, rel=1e-12)
    with pytest.raises(model.ModelError):
        transfer([1e4])
    with pytest.raises(model.ModelError):
        model.Transfer((10.0, 1000.0), (1.0, float("nan")), (0.0, 0.0))
    with pytest.raises(model.ModelError):
        model.Transfer((10.0, 1000.0), (1.0,), (0.0, 0.0))


# mismatch

def test_edge_sensitivities_of_the_ideal_ladder():
    found, edge = ladder().edge_sensitivity()
    counts = {name: count for name, _, _, _, count in WIRING}
    assert sum(counts[name] * value for name, value in found.items()) == near(1.0, 1e-6)
    # the input pair only scales the gain, and |H|^2 = k^2 / (1 + e^2 x^6) crosses -1 dB at
    # d ln x / d ln k = 10^0.1 / (3 (10^0.1 - 1)), shared by its two units
    assert found["in"] == near(10 ** 0.1 / (3 * (10 ** 0.1 - 1)) / 2, 1e-5)
    assert edge == near(prototype.EDGE_HZ, 1e-8)


def test_the_loop_follows_its_two_units_by_a_half_each():
    loop = ladder().loop_sensitivity()
    assert loop == {"in": 0.0, "term1": 0.0, "feed": 0.5, "from2": 0.5, "from4": 0.0, "from3": 0.0, "term3": 0.0}


def test_mismatch_sigmas_follow_the_sensitivities():
    found, _ = ladder().edge_sensitivity()
    counts = {name: count for name, _, _, _, count in WIRING}
    loop = ladder().loop_sensitivity()
    edge_sigma, count_sigma = ladder().mismatch(0.002)
    assert edge_sigma == near(0.002 * math.sqrt(sum(counts[n] * found[n] ** 2 for n in found)), 1e-9)
    assert count_sigma == near(0.002 * math.sqrt(sum(counts[n] * (loop[n] - found[n]) ** 2 for n in found)), 1e-9)
    assert ladder().mismatch(0.004) == pytest.approx((2 * edge_sigma, 2 * count_sigma), rel=1e-9)
    assert edge_sigma != near(count_sigma, 0.01)


def test_a_loop_of_other_than_two_units_fails():
    units = tuple(replace(unit, loop=unit.name == "feed") for unit in ladder().units)
    with pytest.raises(model.ModelError):
        replace(ladder(), units=units).loop_sensitivity()
    units = tuple(replace(unit, loop=unit.name in ("term1", "term3")) for unit in ladder().units)
    with pytest.raises(model.ModelError):
        replace(ladder(), units=units).loop_sensitivity()


# tables and garbled parameters

def test_tables_interpolate_in_log_frequency():
    table = model.Table((10.0, 1000.0), (1.0, 3.0))
    assert table([100.0])[0] == near(2.0, 1e-12)
    with pytest.raises(model.ModelError):
        table([5.0])
    with pytest.raises(model.ModelError):
        table([2000.0])


@pytest.mark.parametrize("frequency, values", [((10.0, 1.0), (1.0, 1.0)), ((10.0, 100.0), (1.0, float("nan"))),
                                               ((10.0, 100.0), (1.0, -1.0)), ((10.0, 100.0), (1.0,)), ((10.0,), (1.0,))])
def test_garbled_tables_fail(frequency, values):
    with pytest.raises(model.ModelError):
        model.Table(frequency, values)


@pytest.mark.parametrize("change", [dict(gm=float("nan")), dict(gm=-1e-6), dict(gm="1e-6"), dict(sign=0), dict(sign=True),
                                    dict(node="V5"), dict(reads="V1"), dict(count=0), dict(phase_deg=float("inf"))])
def test_garbled_units_fail(change):
    settings = dict(name="u", node="V2", reads="V3", sign=-1, gm=1e-6) | change
    with pytest.raises(model.ModelError):
        model.Unit(**settings)


def test_garbled_nodes_and_ladders_fail():
    with pytest.raises(model.ModelError):
        model.Node("V2", 0.0)
    with pytest.raises(model.ModelError):
        model.Node("V2", 1e-12, -1e-9)
    with pytest.raises(model.ModelError):
        model.Node("V1", 1e-12)
    nodes, units = ladder().nodes, ladder().units
    with pytest.raises(model.ModelError):
        model.Ladder(nodes[:2], units)
    with pytest.raises(model.ModelError):
        model.Ladder(nodes, tuple(unit for unit in units if unit.reads != "input"))
    with pytest.raises(model.ModelError):
        model.Ladder(nodes, units + units[:1])
    with pytest.raises(model.ModelError):
        ladder().response([0.0])


def parameters():
    """The ideal ladder as bench model writes its block parameters."""
    frequency = [1.0, 1e7]
    nodes = [{"name": name, "frequency_hz": frequency, "capacitance_f": [c, c], "conductance_s": [0.0, 0.0]}
             for name, c in zip(model.STATES, (DESIGN.c1, DESIGN.c2, DESIGN.c3))]
    units = [{"name": name, "node": node, "reads": reads, "sign": sign, "count": count, "gm_s": GM, "phase_deg": 0.0,
              "loop": name in ("feed", "from2"), "noise_frequency_hz": frequency, "noise_v2_per_hz": [1e-14, 1e-14]}
             for name, node, reads, sign, count in WIRING]
    units[0] |= {"path_frequency_hz": frequency, "path_real": [1.0, 1.0], "path_imaginary": [0.0, 0.0],
                 "path_noise_frequency_hz": frequency, "path_noise_v2_per_hz": [0.0, 0.0]}
    return {"nodes": nodes, "units": units}


def test_block_parameters_read_back(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters()))
    read = model.load(path)
    assert read.edge() == near(prototype.EDGE_HZ, 1e-8)
    white = ladder(noise={name: model.Noise(thermal=1e-14) for name, *_ in WIRING})
    assert read.integrated_noise(BAND) == near(white.integrated_noise(BAND), 1e-9)


@pytest.mark.parametrize("garble", ["no_units", "no_gm", "short_table", "no_path_noise", "no_file", "not_json"])
def test_garbled_block_parameters_fail(tmp_path, garble):
    found = parameters()
    if garble == "no_units":
        del found["units"]
    elif garble == "no_gm":
        del found["units"][3]["gm_s"]
    elif garble == "short_table":
        found["nodes"][1]["capacitance_f"] = [1e-12]
    elif garble == "no_path_noise":
        del found["units"][0]["path_noise_v2_per_hz"]
    path = tmp_path / "model_parameters.json"
    if garble == "not_json":
        path.write_text("{nodes")
    elif garble != "no_file":
        path.write_text(json.dumps(found))
    with pytest.raises(model.ModelError):
        model.load(path)


# the bench's reading of its blocks

def test_phase_against_the_units_own_sign():
    frequency = np.array([10.0, 10e3, 20e3, 40e3])
    lagging = -1e-6 * np.exp(-1j * np.radians(0.03) * frequency / 20e3)
    assert bench._phase_deg(frequency, lagging) == near(-0.03, 1e-9)
    assert bench._phase_deg(frequency, -lagging) == near(-0.03, 1e-9)
    assert bench._phase_deg(frequency, np.conj(lagging)) == near(0.03, 1e-9)


def test_noise_fit_recovers_thermal_and_flicker():
    frequency = np.logspace(1, math.log10(2e5), 81)
    thermal, flicker = bench.fit_noise(frequency, 7e-14 + 1.2e-10 / frequency)
    assert (thermal, flicker) == (near(7e-14, 1e-9), near(1.2e-10, 1e-9))
    with pytest.raises(model.ModelError):
        bench.fit_noise(frequency, np.full(81, np.nan))
    with pytest.raises(model.ModelError):
        bench.fit_noise(frequency[:2], np.ones(2))


def test_noise_share_of_a_node():
    units = [{"count": 2, "gm_s": 1e-6}, {"count": 1, "gm_s": 2e-6}]
    assert bench.noise_share([6e-24], units)[0] == near(1e-12, 1e-12)


# the netlist as the decks read it

def test_units_of_the_netlist_follow_the_state_equations():
    found = {unit["name"]: (unit["node"], unit["reads"], unit["sign"], unit["count"]) for unit in model_decks.units()}
    assert found == {"integ1.in": ("V2", "input", 1, 2), "integ1.term": ("V2", "V2", -1, 1),
                     "integ1.v3": ("V2", "V3", -1, 1), "integ2.v2": ("V3", "V2", 1, 1),
                     "integ2.v4": ("V3", "V4", -1, 1), "integ3.v3": ("V4", "V3", 1, 1),
                     "integ3.term": ("V4", "V4", -1, 1)}


def test_the_self_test_loop_is_the_tau_2tau_pair():
    assert {unit["name"] for unit in model_decks.units() if unit["loop"]} == {"integ1.v3", "integ2.v2"}


def test_each_node_deck_takes_the_top_levels_parts_on_it():
    names = {state: {part[0] for part in model_decks._loads(state)[0]} for state in ("V2", "V3", "V4")}
    assert {"xneg", "xkick", "xkickbuffer", "xgterm1", "xgterm4", "xloss1", "xloss12", "xglossp", "xglossn",
            "cwire2p", "cwire2n"} <= names["V2"]
    assert names["V3"] == {"xcmp", "cwire3p", "cwire3n"}
    assert names["V4"] == {"xgfeed1", "xgfeed2", "xgfeed3", "xgfeed4", "cwire4p", "cwire4n"}
    assert not names["V2"] & names["V4"]


def test_plain_parts_take_no_model_name():
    assert model_decks._line("cwire2p", ["v2p", "vss"], "c", ["16f"]) == "cwire2p v2p 0 16f"
    assert model_decks._line("rload", ["a", "b"], "r", ["10k"]) == "rload a b 10k"
    assert model_decks._line("xneg", ["v2p", "v2n", "vss"], "negres", []) == "xneg v2p v2n 0 negres"


def test_a_wrongly_wired_unit_fails(monkeypatch):
    cell_ports, parts = model_decks.schematic("integ2")
    parts = [(name, ["v4p", "v2n"] + nets[2:], cell, settings) if name == "xfrom4" else (name, nets, cell, settings)
             for name, nets, cell, settings in parts]
    real = model_decks.schematic
    monkeypatch.setattr(model_decks, "schematic", lambda cell: (cell_ports, parts) if cell == "integ2" else real(cell))
    with pytest.raises(model_decks.NetlistError):
        model_decks.units()


@pytest.fixture
def bare_head(monkeypatch):
    monkeypatch.setattr(model_decks.common, "head", lambda title: f"* {title}\n")


def test_node_decks_take_each_path_to_a_pair(bare_head):
    found = {state: model_decks.node_deck(state, 6) for state in ("input", "V2", "V3", "V4")}
    assert found["input"][2] == [("integ1.in", "in1p", "in1n")]
    assert found["V2"][1:] == (["inp", "termp", "v3p"], [("integ1.term", "term2p", "term2n")])
    assert found["V3"][1:] == (["v2p", "v4p"], [])
    assert found["V4"][1:] == (["v3p", "termp"], [("integ2.v4", "feed4p", "feed4n")])
    v2, v4 = found["V2"][0], found["V4"][0]
    assert "xi1_node drive_inp drive_inn drive_termp drive_termn drive_v3p drive_v3n v2p v2n" in v2
    assert "xi1_reads hold hold term2p term2n hold hold xi1_reads_outp" in v2
    assert "xkick v2p kick" in v2 and "cload" not in v2
    assert "cloadp outp 0 2p" in v4 and "xi3_reads hold hold outp outn" in v4
    assert "rinp sourcep inp 10k" in found["input"][0]


def test_mismatch_header_switches_mismatch_on_with_its_own_seed(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    model_decks.mismatch_header(tmp_path, seed=11)
    text = (tmp_path / "mismatch_header.spice").read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=11 reltol=1e-4" in text and "MC_MM_SWITCH=0" not in text
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.temp 27\n")
    with pytest.raises(model_decks.spice.SimulationError):
        model_decks.mismatch_header(tmp_path)


# unequal units and nodes, in every order

UNEQUAL_GM = {"in": 1.10, "term1": 0.90, "feed": 1.20, "from2": 0.80, "from4": 1.05, "from3": 0.95, "term3": 1.15}
UNEQUAL_C = {"V2": 3.7e-12, "V3": 8.6e-12, "V4": 4.3e-12}
UNEQUAL_G = {"V2": 0.03, "V3": 0.0, "V4": 0.01}
# each unit's own density, none alike, two with flicker
UNEQUAL_NOISE = {"in": (3e-15, 0.0), "term1": (5e-15, 0.0), "feed": (7e-15, 2e-11), "from2": (11e-15, 0.0),
                 "from4": (13e-15, 0.0), "from3": (17e-15, 5e-12), "term3": (19e-15, 0.0)}
ORDERS = [(0, 1, 2), (0, 2, 1), (1, 0, 2), (1, 2, 0), (2, 0, 1), (2, 1, 0)]


def unequal(order=(0, 1, 2), reverse=False, gm=None, conductance=None, noisy=False):
    gm = gm or UNEQUAL_GM
    conductance = UNEQUAL_G if conductance is None else conductance
    nodes = [model.Node(name, UNEQUAL_C[name], conductance[name] * GM) for name in model.STATES]
    units = [model.Unit(name, node, reads, sign, gm[name] * GM, 0.0, count,
                        model.Noise(*UNEQUAL_NOISE[name]) if noisy else model.Noise(), loop=name in ("feed", "from2"))
             for name, node, reads, sign, count in WIRING]
    return model.Ladder(tuple(nodes[k] for k in order), tuple(units[::-1] if reverse else units))


def hand_matrix(frequency, gm=None, conductance=None):
    """The state equations written out entry by entry, and the input's drive."""
    gm = {name: value * GM for name, value in (gm or UNEQUAL_GM).items()}
    conductance = UNEQUAL_G if conductance is None else conductance
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y2, y3, y4 = (conductance[name] * GM + s * UNEQUAL_C[name] for name in model.STATES)
    zero = 0 * s
    matrix = np.moveaxis(np.array([[y2 + gm["term1"], zero + gm["feed"], zero],
                                   [zero - gm["from2"], y3, zero + gm["from4"]],
                                   [zero, zero - gm["from3"], y4 + gm["term3"]]]), -1, 0)
    drive = np.moveaxis(np.array([zero + 2 * gm["in"], zero, zero]), -1, 0)
    return matrix, drive


def hand_response(frequency, **settings):
    matrix, drive = hand_matrix(frequency, **settings)
    return np.linalg.solve(matrix, drive[..., None])[:, 2, 0]


def hand_transimpedance(frequency, node, **settings):
    matrix, _ = hand_matrix(frequency, **settings)
    current = np.zeros((len(frequency), 3, 1), dtype=complex)
    current[:, model.STATES.index(node), 0] = 1.0
    return np.linalg.solve(matrix, current)[:, 2, 0]


def test_dc_gain_of_unequal_units_by_hand():
    # V3 has no loss: V4 / Vin = 2 g_in / ((G2 + g_t1) g_43 / g_12 + g_f (G4 + g_t3) / g_34), in units of GM
    #   (0.93 x 1.05 / 0.80 + 1.20 x 1.16 / 0.95) = 2.685888, so 2.2 / 2.685888 = 0.819096
    # and with the V3 units traded (g_12 = 1.05, g_43 = 0.80), 2.2 / 2.173835 = 1.012035
    traded = UNEQUAL_GM | {"from2": 1.05, "from4": 0.80}
    for order in ORDERS:
        assert unequal(order).response([1e-3])[0].real == near(0.819096, 2e-6)
        assert unequal(order, gm=traded).response([1e-3])[0].real == near(1.012035, 2e-6)


def test_dc_transimpedance_of_each_node_by_hand():
    g = UNEQUAL_GM
    v2 = 1 / ((0.03 + g["term1"]) * g["from4"] / g["from2"] + g["feed"] * (0.01 + g["term3"]) / g["from3"])
    v3 = 1 / (g["from4"] + g["from2"] * g["feed"] * (0.01 + g["term3"]) / (g["from3"] * (0.03 + g["term1"])))
    v4 = 1 / ((0.01 + g["term3"]) + g["from3"] * g["from4"] * (0.03 + g["term1"]) / (g["from2"] * g["feed"]))
    for order in ORDERS:
        found = unequal(order, reverse=order[0] == 2).transimpedance([1e-3])
        assert {name: found[name][0].real * GM for name in model.STATES} == {
            "V2": near(v2, 2e-6), "V3": near(v3, 2e-6), "V4": near(v4, 2e-6)}
    assert len({round(v2, 4), round(v3, 4), round(v4, 4)}) == 3


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_response_against_the_written_out_equations(order, reverse):
    frequency = np.array([100.0, 5e3, 18e3, 20e3, 31e3, 120e3])
    conductance = {"V2": 0.03, "V3": 0.02, "V4": 0.01}
    ladder_ = unequal(order, reverse, conductance=conductance)
    assert ladder_.response(frequency) == pytest.approx(hand_response(frequency, conductance=conductance), rel=1e-9)
    found = ladder_.transimpedance(frequency)
    for node in model.STATES:
        assert found[node] == pytest.approx(hand_transimpedance(frequency, node, conductance=conductance), rel=1e-9)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("reverse", [False, True])
def test_each_units_noise_through_its_own_node(order, reverse):
    frequency = np.array([100.0, 1e3, 20e3, 100e3])
    found = unequal(order, reverse, noisy=True).unit_noise(frequency)
    assert set(found) == set(UNEQUAL_GM)
    for name, node, _, _, count in WIRING:
        thermal, flicker = UNEQUAL_NOISE[name]
        density = thermal + flicker / frequency
        expected = np.abs(UNEQUAL_GM[name] * GM * hand_transimpedance(frequency, node)) ** 2 * count * density
        assert found[name] == pytest.approx(expected, rel=1e-9, abs=0)


def test_noise_integral_of_a_density_that_is_not_flat():
    # every unit noisy, two with flicker: the power is summed per unit and integrated by the trapezoid rule
    power = sum(np.abs(UNEQUAL_GM[name] * GM * hand_transimpedance(BAND, node)) ** 2 * count
                * (UNEQUAL_NOISE[name][0] + UNEQUAL_NOISE[name][1] / BAND)
                for name, node, _, _, count in WIRING)
    assert power[0] / power[-1] > 10
    for order in (ORDERS[0], ORDERS[5]):
        ladder_ = unequal(order, order != ORDERS[0], noisy=True)
        assert ladder_.output_noise(BAND) == pytest.approx(np.sqrt(power), rel=1e-9, abs=0)
        assert ladder_.integrated_noise(BAND) == near(math.sqrt(np.trapezoid(power, BAND)), 1e-9)
        inside = (BAND >= 1e3) & (BAND <= 1e4)
        assert ladder_.integrated_noise(BAND, 1e3, 1e4) == near(
            math.sqrt(np.trapezoid(power[inside], BAND[inside])), 1e-6)


def test_shared_path_noise_counts_the_pair_twice_over():
    # two units on one pair: their own noise adds in power (2 S), the path's noise in amplitude (4 P)
    own, shared = 3e-15, 5e-16
    table = model.Table((1.0, 1e7), (shared, shared))
    units = tuple(replace(unit, noise=model.Noise(thermal=own), path_noise=table) if unit.name == "in" else unit
                  for unit in unequal().units)
    frequency = np.array([1e3, 20e3])
    found = replace(unequal(), units=units).unit_noise(frequency)["in"]
    expected = np.abs(UNEQUAL_GM["in"] * GM * hand_transimpedance(frequency, "V2")) ** 2 * (2 * own + 4 * shared)
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_unequal_edge_sensitivities_add_to_one():
    # with no node loss every time constant follows gm, so scaling every unit scales the edge exactly.
    # the input pair is raised to keep the DC gain above -1 dB.
    lossless = {name: 0.0 for name in model.STATES}
    gm = UNEQUAL_GM | {"in": 1.40}
    found, edge = unequal(gm=gm, conductance=lossless).edge_sensitivity()
    counts = {name: count for name, _, _, _, count in WIRING}
    assert sum(counts[name] * value for name, value in found.items()) == near(1.0, 1e-6)
    assert len({round(value, 3) for value in found.values()}) == len(found)
    backwards, _ = unequal((2, 1, 0), True, gm=gm, conductance=lossless).edge_sensitivity()
    assert backwards == {name: near(value, 1e-9) for name, value in found.items()}
    assert unequal((2, 1, 0), True, gm=gm, conductance=lossless).edge() == near(edge, 1e-12)


def test_loop_sensitivity_shares_the_half_among_a_pairs_units():
    units = tuple(replace(unit, count=2) if unit.name == "from2" else unit for unit in ladder().units)
    assert replace(ladder(), units=units).loop_sensitivity() == {
        "in": 0.0, "term1": 0.0, "feed": 0.5, "from2": 0.25, "from4": 0.0, "from3": 0.0, "term3": 0.0}


@pytest.mark.parametrize("pair", [("feed", "from4"), ("from2", "from3"), ("feed", "term1"), ("in", "from2")])
def test_a_loop_that_is_no_ring_fails(pair):
    units = tuple(replace(unit, loop=unit.name in pair) for unit in ladder().units)
    with pytest.raises(model.ModelError):
        replace(ladder(), units=units).loop_sensitivity()


def test_scaled_changes_one_unit_only():
    scaled = unequal().scaled("from4", 2.0)
    assert {unit.name: unit.gm / GM for unit in scaled.units} == pytest.approx(UNEQUAL_GM | {"from4": 2.10}, rel=1e-12)
    with pytest.raises(model.ModelError):
        unequal().scaled("nokit", 2.0)


def test_edge_at_another_level():
    expected = prototype.EDGE_HZ * ((10 ** 0.3 - 1) / (10 ** 0.1 - 1)) ** (1 / 6)
    assert ladder().edge(level_db=-3.0) == near(expected, 1e-9)
    assert ladder().swept_edge(level_db=-3.0) == near(expected, 3e-3)
    with pytest.raises(model.ModelError):
        ladder(gm=GM / 4).edge(low=1e4)
    with pytest.raises(model.ModelError):
        ladder().edge(high=1e4)


def test_gain_error_of_a_lossy_ladder_at_its_lowest_frequency():
    # near DC the lossy ladder's gain is 20 log10(2.2 / 2.685888) = -1.7334 dB, and 10 Hz is the default
    assert unequal().gain_error_db(1e-3) == pytest.approx(20 * math.log10(0.819096), abs=2e-5)
    assert unequal().gain_error_db() == pytest.approx(20 * math.log10(abs(hand_response([10.0])[0])), abs=1e-9)
    assert unequal().gain_error_db(20e3) == pytest.approx(20 * math.log10(abs(hand_response([20e3])[0])), abs=1e-9)


def test_node_tables_follow_frequency():
    capacitance = model.Table((10.0, 1e5), (1e-12, 3e-12))
    conductance = model.Table((10.0, 1e5), (1e-9, 5e-9))
    node = model.Node("V3", capacitance, conductance)
    assert node.admittance([1e3])[0] == pytest.approx(3e-9 + 2j * np.pi * 1e3 * 2e-12, rel=1e-12)
    assert model.Node("V4", 2e-12).admittance([1e3])[0] == pytest.approx(2j * np.pi * 1e3 * 2e-12, rel=1e-12)


def test_noise_terms_and_tables():
    assert model.Noise(1e-14, 1e-11).density([100.0, 1e4]) == pytest.approx([1.1e-13, 1.1e-14], rel=1e-12, abs=0)
    table = model.Noise(table=model.Table((100.0, 1e4), (4e-14, 1e-14)))
    assert table.density([100.0, 1e3, 1e4]) == pytest.approx([4e-14, 2.5e-14, 1e-14], rel=1e-12, abs=0)
    for settings in (dict(thermal=1e-14), dict(flicker=1e-11)):
        with pytest.raises(model.ModelError):
            model.Noise(table=model.Table((100.0, 1e4), (1e-14, 1e-14)), **settings)
    for settings in (dict(thermal=-1e-14), dict(flicker=math.nan)):
        with pytest.raises(model.ModelError):
            model.Noise(**settings)


def test_sweep_of_the_model_is_the_benches_ac_sweep():
    # ac dec 40 10 1meg: 40 points a decade from 10 Hz to 1 MHz
    assert model_decks.SWEEP == "dec 40 10 1meg"
    assert model.GRID == pytest.approx(10 ** (1 + np.arange(201) / 40), rel=1e-12, abs=0)


def test_defaults_of_a_unit_and_a_node():
    unit = model.Unit("u", "V2", "V3", -1, 1e-6)
    assert (unit.phase_deg, unit.count, unit.loop, unit.path, unit.path_noise) == (0.0, 1, False, None, None)
    assert unit.transconductance([20e3])[0] == 1e-6
    assert model.Node("V2", 1e-12).conductance == 0.0


def test_a_ladder_that_drives_no_output_fails():
    units = tuple(unit for unit in ladder().units if unit.node != "V4")
    with pytest.raises(model.ModelError):
        model.Ladder(ladder().nodes, units)


def test_edge_at_the_ends_of_its_search():
    # 15 Hz lies inside the default search from 10 Hz, and 1.5 MHz beyond its end
    assert ladder(gm=GM * 15 / 20e3).edge() == near(15.0, 1e-8)
    with pytest.raises(model.ModelError):
        ladder(gm=GM * 75).edge()
    assert ladder(gm=GM * 75).edge(high=2e6) == near(1.5e6, 1e-8)
    # an edge in the first step of the search grid is bracketed from its first point
    assert ladder().edge(low=19.99e3) == near(prototype.EDGE_HZ, 1e-8)


def test_tables_take_their_end_points_and_refuse_beyond():
    table = model.Table((10.0, 1000.0), (1.0, 3.0))
    assert table([10.0, 1000.0]).tolist() == [1.0, 3.0]
    assert table([10.0 * (1 - 1e-10)])[0] == near(1.0, 1e-9)
    for frequency in ([100.0, 2000.0], [5.0, 100.0], [10.0 * (1 - 1e-8)], [1000.0 * (1 + 1e-8)]):
        with pytest.raises(model.ModelError):
            table(frequency)


@pytest.mark.parametrize("frequency", [(0.0, 10.0), (-1.0, 10.0), (10.0, 100.0, 50.0), (10.0, 10.0, 100.0)])
def test_table_frequencies_must_rise_from_above_zero(frequency):
    with pytest.raises(model.ModelError):
        model.Table(frequency, (1.0,) * len(frequency))


def test_table_frequencies_may_lie_close():
    assert model.Table((10.0, 10.5), (1.0, 2.0))([10.5])[0] == 2.0


@pytest.mark.parametrize("frequency", [[10.0, 0.0], [10.0, -5.0], [10.0, math.nan], [10.0, math.inf]])
def test_response_at_a_garbled_frequency_fails(frequency):
    with pytest.raises(model.ModelError):
        ladder().response(frequency)


# the bench's figures from its block parameters

def bench_parameters():
    """Hand block parameters: each node's 20 kHz point is the third of four, and its gain is round."""
    frequency = [10.0, 15e3, 20.5e3, 1e6]
    noise_frequency = list(np.logspace(1, math.log10(2e5), 41))
    nodes = [{"name": "V2", "frequency_hz": frequency, "capacitance_f": [9e-12, 8e-12, 4.1e-12, 1e-12],
              "conductance_s": [0.65e-9, 1e-9, 2e-9, 3e-9], "noise_frequency_hz": noise_frequency},
             {"name": "V3", "frequency_hz": frequency, "capacitance_f": [9e-12, 8e-12, 8.2e-12, 1e-12],
              "conductance_s": [0.3e-9, 1e-9, 2e-9, 3e-9]},
             {"name": "V4", "frequency_hz": frequency, "capacitance_f": [9e-12, 8e-12, 5.3e-12, 1e-12],
              "conductance_s": [6.5e-9, 1e-9, 2e-9, 3e-9]}]
    lag = np.exp(-1j * np.radians(0.5) * np.array([10.0, 20e3, 40e3]) / 20e3)
    units = [{"name": "integ1.in", "node": "V2", "gm_s": 700e-9, "phase_deg": -0.02,
              "path_frequency_hz": [10.0, 20e3, 40e3], "path_real": lag.real.tolist(), "path_imaginary": lag.imag.tolist()},
             {"name": "integ1.term", "node": "V2", "gm_s": 600e-9, "phase_deg": 0.01},
             {"name": "integ1.v3", "node": "V2", "gm_s": 650e-9, "phase_deg": 0.0},
             {"name": "integ2.v2", "node": "V3", "gm_s": 500e-9, "phase_deg": 0.0},
             {"name": "integ2.v4", "node": "V3", "gm_s": 700e-9, "phase_deg": 0.0},
             {"name": "integ3.v3", "node": "V4", "gm_s": 640e-9, "phase_deg": 0.0},
             {"name": "integ3.term", "node": "V4", "gm_s": 660e-9, "phase_deg": 0.0}]
    lone = {"gm_s": 630e-9, "phase_deg": -0.03, "output_conductance_s": 630e-12, "input_capacitance_f": 12.5e-15,
            "thermal_v2_per_hz": 4e-14, "flicker_v2": 9e-11}
    arrays = {"c1_6": 3.1e-12, "c2_6": 6.2e-12, "c3_6": 2.3e-12, "c1_8": 3.3e-12, "c2_8": 6.6e-12, "c3_8": 2.5e-12}
    return {"code": 6, "nodes": nodes, "units": units, "lone_unit": lone, "arrays_f": arrays, "gm_sigma": 0.0033,
            "array_sigma_f": {"V2": 4.1e-15, "V3": 16.4e-15, "V4": 10.6e-15},
            "separate_bias_gm_sigma": 0.0075, "common_gm_sigma": 0.0073}


@pytest.mark.parametrize("reverse", [False, True])
def test_bench_figures_by_hand(reverse):
    parameters = bench_parameters()
    if reverse:
        parameters["units"] = parameters["units"][::-1]
    noisy = ladder(noise={"term1": model.Noise(thermal=1e-14)})
    found = bench.figures(parameters, noisy)
    expected = {"gm_integ1_in_na": 700.0, "gm_integ2_v4_na": 700.0, "phase_integ1_term_deg": 0.01,
                "path_integ1_in_deg": -0.5,
                "c_v2_pf": 4.1, "c_v3_pf": 8.2, "c_v4_pf": 5.3, "g_v2_ns": 0.65, "g_v3_ns": 0.3, "g_v4_ns": 6.5,
                # mean gm over the node's conductance at its lowest frequency: 650 / 0.65, 600 / 0.3, 650 / 6.5
                "node_gain_v2_db": 60.0, "node_gain_v3_db": 20 * math.log10(2000), "node_gain_v4_db": 40.0,
                "c1_array_pf": 3.1, "c2_array_pf": 6.2, "c3_array_pf": 2.3,
                "unit_gm_na": 630.0, "unit_phase_deg": -0.03, "unit_gain_db": 60.0, "unit_input_ff": 12.5,
                "unit_thermal_nv": 200.0, "unit_flicker_1k_nv": 300.0, "gm_sigma_pct": 0.33,
                # each array's sigma over its node's capacitance at 20 kHz: 4.1 / 4100, 16.4 / 8200, 10.6 / 5300
                "c_sigma_v2_pct": 0.1, "c_sigma_v3_pct": 0.2, "c_sigma_v4_pct": 0.2,
                "separate_bias_gm_sigma_pct": 0.75, "common_gm_sigma_pct": 0.73,
                "stopband_db": prototype.magnitude_db(120e3, 3)}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name
    assert "path_integ1_term_deg" not in found
    assert found["f1db_khz"] == near(20.0, 3e-3)
    assert found["gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    grid = np.array(parameters["nodes"][0]["noise_frequency_hz"])
    assert found["noise_uvrms"] == near(noisy.integrated_noise(grid) * 1e6, 1e-12)
    edge_sigma, count_sigma = noisy.mismatch(0.0033, 0.0073, {"V2": 0.001, "V3": 0.002, "V4": 0.002})
    assert (found["edge_sigma_pct"], found["count_error_sigma_pct"]) == (near(edge_sigma * 100, 1e-9),
                                                                         near(count_sigma * 100, 1e-9))


def test_noise_table_is_squared(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e+01  3.0e-07 \n 1.0e+02  2.0e-08 \n")
    frequency, power = bench._noise(path)
    assert frequency.tolist() == [10.0, 100.0]
    assert power == pytest.approx([9e-14, 4e-16], rel=1e-12, abs=0)


def test_noise_fit_keeps_to_its_band():
    # the density outside 100 Hz to 200 kHz is far off the two terms and must not pull the fit
    frequency = np.logspace(0, 7, 141)
    density = 7e-14 + 1.2e-10 / frequency
    density = np.where((frequency < 100) | (frequency > 2e5), 50 * density, density)
    assert bench.fit_noise(frequency, density) == (near(7e-14, 1e-9), near(1.2e-10, 1e-9))
    three = np.array([100.0, 1e4, 2e5])
    assert bench.fit_noise(three, 7e-14 + 1.2e-10 / three) == (near(7e-14, 1e-9), near(1.2e-10, 1e-9))


@pytest.mark.parametrize("damage", [0.0, -1e-14, math.nan])
def test_noise_fit_refuses_one_bad_point(damage):
    frequency = np.logspace(2, math.log10(2e5), 21)
    density = 7e-14 + 1.2e-10 / frequency
    density[10] = damage
    with pytest.raises(model.ModelError):
        bench.fit_noise(frequency, density)
