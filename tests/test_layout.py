"""Known answers for the integrators' layout script: its common-centroid orders, its trim maps and the
pfet widths it draws."""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("integrator", ROOT / "layout/integrator.py")
integrator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(integrator)
SPLIT_ORDERS = [integrator.PAIR_ORDER, integrator.CASCODE_ORDER, integrator.RESISTOR_ORDER]


def centroids(places):
    found = {}
    for index, place in enumerate(places):
        found.setdefault(place, []).append(index)
    return {place: sum(indices) / len(indices) for place, indices in found.items() if place[0] is not None}


# orders

def test_abba_over_two_units():
    assert integrator.interleave("ABBA", 2) == [(0, "A"), (1, "A"), (0, "B"), (1, "B"), (1, "B"), (0, "B"), (1, "A"), (0, "A")]


def test_dummies_stand_once():
    places = integrator.interleave("-AB-", 4)
    assert [index for index, place in enumerate(places) if place[0] is None] == [0, 9]


@pytest.mark.parametrize("order", SPLIT_ORDERS)
@pytest.mark.parametrize("units", [1, 2, 4])
def test_every_device_of_every_unit_on_the_row_centre(order, units):
    places = integrator.interleave(order, units)
    centre = (len(places) - 1) / 2
    found = centroids(places)
    assert len(found) == 2 * units
    assert all(value == pytest.approx(centre) for value in found.values())


@pytest.mark.parametrize("units", [1, 2, 4])
def test_whole_devices_mirror_their_other_side(units):
    places = integrator.interleave(integrator.SIDE_ORDER, units)
    assert all(places[-1 - index] == (unit, "B") for index, (unit, letter) in enumerate(places) if letter == "A")


def test_abbb_leaves_the_centre():
    places = integrator.interleave("ABBB", 2)
    assert centroids(places)[0, "A"] != pytest.approx((len(places) - 1) / 2)


# trim maps

@pytest.mark.parametrize("total, lsb", [(15, 1), (30, 2)])
def test_maps_are_matched(total, lsb):
    rows = integrator.cap_map_rows(integrator.CAP_MAPS[total], lsb, 4)
    assert sum(letter != "." for row in rows for letter in row) == 2 * total


def swapped(text, one, other):
    rows = [line.split() for line in text.strip().splitlines()]
    (r1, c1), (r2, c2) = one, other
    rows[r1][c1], rows[r2][c2] = rows[r2][c2], rows[r1][c1]
    return "\n".join(" ".join(row) for row in rows)


def test_unit_count_off():
    text = integrator.CAP_MAPS[15].replace("D", "C", 1)
    with pytest.raises(ValueError, match="stands 7 times for 8"):
        integrator.cap_map_rows(text, 1, 4)


def test_lsb_units_side_by_side_but_not_mirrored():
    # A and a side by side in the second row from the bottom, where B stood
    text = swapped(swapped(integrator.CAP_MAPS[15], (1, 4), (2, 3)), (2, 4), (2, 3))
    with pytest.raises(ValueError, match="half a turn"):
        integrator.cap_map_rows(text, 1, 4)


def test_symmetric_but_unbalanced_edge():
    # a mirrored pair of edge D units exchanged with the mirrored pair of B units inside
    text = integrator.CAP_MAPS[15]
    text = swapped(swapped(text, (3, 1), (2, 3)), (0, 7), (1, 5))
    with pytest.raises(ValueError, match="on the edge"):
        integrator.cap_map_rows(text, 1, 4)


def test_wrong_letter():
    with pytest.raises(ValueError, match="holds E"):
        integrator.cap_map_rows(integrator.CAP_MAPS[15].replace(".", "E", 1), 1, 4)


# drawn cells

@pytest.fixture(scope="module", params=["integ1", "integ2", "integ3"])
def drawn(request, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / f"{request.param}.gds"
    integrator.draw(request.param, path)
    return request.param, gdstk.read_gds(str(path)).top_level()[0]


def test_every_port_labelled(drawn):
    name, cell = drawn
    ports, _, _ = integrator.netlist(name)
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) == (70, 5)}
    assert labels == set(ports)


def test_pfets_keep_their_schematic_widths(drawn):
    # a pfet's diffusion is as tall as its channel is wide, and every diffusion in the well but the ties is a pfet
    _, cell = drawn
    well = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (64, 20)]
    heights = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (65, 20):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if any(a[0] <= x0 and a[1] <= y0 and x1 <= b[0] and y1 <= b[1] for a, b in well):
                heights.add(round(y1 - y0, 3))
    assert heights == {1.25, 2.0}
