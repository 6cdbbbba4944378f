"""Known answers for the typed capacitor arrays: their fixed parts less the drawn wiring, and the committed files."""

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
