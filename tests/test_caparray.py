"""Known answers for the typed capacitor arrays: their fixed parts less the drawn wiring, and the committed files."""

import re

import pytest

from ladder import caparray, prototype, trim


@pytest.mark.parametrize("node", [1, 2, 3])
def test_committed_arrays_are_the_generated_ones(node):
    assert (caparray.FOLDER / f"cap_c{node}.spice").read_text() == caparray.netlist(node)


@pytest.mark.parametrize("node", [1, 2, 3])
def test_fixed_part_gives_up_the_wiring(node, tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(caparray.netlist(node))
    target = tmp_path / "target.spice"
    target.write_text(caparray.netlist(node, caparray.TYPICAL_SCALE))
    # the halves are squares on a 5 nm grid, so each misses its value by up to half a fF
    taken = trim.array_capacitance(target, 8) - trim.array_capacitance(path, 8)
    assert taken == pytest.approx(caparray.WIRING_FARAD[node], abs=1.2e-15)


def test_scale_follows_the_wiring():
    fixed = prototype.design().c_fixed[0]
    assert caparray.FIXED_SCALE[1] * fixed == pytest.approx(caparray.TYPICAL_SCALE * fixed - caparray.WIRING_FARAD[1])


# hand figures: a unit is 2 x 0.048 x 4 pF = 384 fF, so its side is sqrt(384 / 2) - 0.15 = 13.706 um,
# 13.705 on the 5 nm grid. each fixed half is half of 0.986 times the design's fixed part (2800, 5600
# and 1800 fF) less the drawn wiring (110.4, 186.7 and 102.8 fF): (2760.8 - 110.4) / 2 = 1325.2 fF,
# whose side is sqrt(1325.2 / 2) - 0.15 = 25.591 um.
UNIT_SIDE = 13.705
FIXED_HALF_FF = {1: 1325.2, 2: 2667.4, 3: 836.0}
FIXED_SIDE = {1: 25.59, 2: 36.37, 3: 20.295}
UNITS_PER_BIT = {1: [1, 2, 4, 8], 2: [2, 4, 8, 16], 3: [1, 2, 4, 8]}
SWITCH = {"w": "0.42", "l": "0.18", "nf": "1", "ad": "0.1218", "as": "0.1218", "pd": "1.42", "ps": "1.42"}


def instances(text):
    """{name: (nets, model, settings)} of the x lines of a netlist."""
    found = {}
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        model = next(k for k, word in enumerate(words) if word.startswith("sky130_"))
        settings = dict(word.split("=") for word in words[model + 1:])
        found[words[0]] = (words[1:model], words[model], settings)
    return found


@pytest.fixture(params=[1, 2, 3])
def node(request):
    return request.param


def test_unit_side_from_the_mim_density_and_edge():
    assert caparray.UNIT_FARAD == pytest.approx(384e-15, rel=1e-12, abs=0)
    assert caparray.square_side(caparray.UNIT_FARAD) == UNIT_SIDE
    # a square whose widened side is exactly 10.15 um holds 206.045 fF
    assert caparray.square_side(2e-15 * 10.15 ** 2) == 10.0
    assert caparray.square_side(2e-15 * 5.15 ** 2) == 5.0


def test_sides_land_on_the_grid():
    for farad in (100e-15, 384e-15, 1.2345e-12, 2.6656e-12):
        side = caparray.square_side(farad)
        assert round(side / caparray.GRID_UM) * caparray.GRID_UM == pytest.approx(side, rel=1e-12, abs=0)
        area = caparray.MIM_DENSITY * (side + caparray.MIM_EDGE_UM) ** 2
        step = caparray.MIM_DENSITY * 2 * (side + caparray.MIM_EDGE_UM) * caparray.GRID_UM / 2
        assert abs(area - farad) <= step * 1.001


def test_fixed_halves_turned_opposite_ways(node):
    parts = instances(caparray.netlist(node))
    assert parts["xcfixp"][:2] == (["p", "n"], "sky130_fd_pr__cap_mim_m3_1")
    assert parts["xcfixn"][:2] == (["n", "p"], "sky130_fd_pr__cap_mim_m3_1")
    for name in ("xcfixp", "xcfixn"):
        assert parts[name][2] == {"w": str(FIXED_SIDE[node]), "l": str(FIXED_SIDE[node])}
    assert f"$ {FIXED_HALF_FF[node]:.1f} ff" in caparray.netlist(node)


def test_fixed_half_is_the_scaled_design_value(node):
    # (w + 0.15)^2 x 2 fF/um2 comes within half a grid step of the hand figure
    side = FIXED_SIDE[node] + caparray.MIM_EDGE_UM
    assert caparray.MIM_DENSITY * side ** 2 == pytest.approx(FIXED_HALF_FF[node] * 1e-15, rel=4e-4, abs=0)


def test_units_per_bit(node):
    parts = instances(caparray.netlist(node))
    for side in ("p", "n"):
        counts = [len([name for name in parts if re.fullmatch(rf"xc{bit}{side}\d+", name)]) for bit in range(4)]
        assert counts == UNITS_PER_BIT[node]
    assert len(parts) == 2 + 4 * sum(UNITS_PER_BIT[node])


def test_each_unit_has_its_own_switch_on_its_top_plate(node):
    parts = instances(caparray.netlist(node))
    plates = []
    for bit, count in enumerate(UNITS_PER_BIT[node]):
        for side in ("p", "n"):
            for k in range(count):
                plate = f"b{bit}{side}{k}"
                plates.append(plate)
                assert parts[f"xc{bit}{side}{k}"] == ([plate, side], "sky130_fd_pr__cap_mim_m3_1",
                                                     {"w": str(UNIT_SIDE), "l": str(UNIT_SIDE)})
                assert parts[f"xs{bit}{side}{k}"] == ([plate, f"t{bit}", "vss", "vss"], "sky130_fd_pr__nfet_01v8", SWITCH)
    # no plate is shared, and nothing else touches a plate
    nets = [net for nets, _, _ in parts.values() for net in nets]
    assert all(nets.count(plate) == 2 for plate in plates)


def test_switch_size_and_junctions():
    line = caparray.switch("s", "plate", "t2", 0.42)
    assert line.startswith("xs plate t2 vss vss sky130_fd_pr__nfet_01v8 ")
    assert instances(line)["xs"][2] == SWITCH
    # a contacted diffusion 0.29 um long: 0.29 w of area and 2 (w + 0.29) of perimeter
    assert instances(caparray.switch("s", "a", "t0", 1.0))["xs"][2] | {"l": "x"} == {
        "w": "1.0", "l": "x", "nf": "1", "ad": "0.29", "as": "0.29", "pd": "2.58", "ps": "2.58"}


def test_subcircuit_ports(node):
    text = caparray.netlist(node)
    assert text.split("\n")[1] == f".subckt cap_c{node} p n t0 t1 t2 t3 vss"
    assert text.rstrip("\n").split("\n")[-1] == f".ends cap_c{node}"

