import math

import pytest

from ladder import measure

GM = 630e-9
OMEGA_C = 2 * math.pi * 20e3 * 4e-12


def test_node_gain_is_gm_over_the_real_part():
    assert measure.node_gain_db(GM, complex(1e-9, OMEGA_C)) == pytest.approx(20 * math.log10(630), rel=1e-9)
    assert measure.node_gain_db(GM, complex(2e-9, OMEGA_C)) == pytest.approx(20 * math.log10(315), rel=1e-9)


def test_node_gain_reads_the_magnitude_of_a_crossed_unit():
    assert measure.node_gain_db(-GM * 1j, complex(1e-9, OMEGA_C)) == pytest.approx(20 * math.log10(630), rel=1e-9)


def test_node_gain_ignores_the_capacitance():
    low = measure.node_gain_db(GM, complex(1e-9, OMEGA_C))
    assert measure.node_gain_db(GM, complex(1e-9, 4 * OMEGA_C)) == pytest.approx(low, rel=1e-12)


def test_gm_and_admittance_swapped_read_far_below():
    assert measure.node_gain_db(complex(1e-9, OMEGA_C), GM) < 0


@pytest.mark.parametrize("gm, admittance", [(GM, complex(-1e-9, OMEGA_C)), (GM, complex(0, OMEGA_C)), (0, 1e-9),
                                            (GM, complex(math.nan, 0)), (math.inf, 1e-9), ("x", 1e-9), (None, 1e-9)])
def test_garbled_node_gain_fails(gm, admittance):
    with pytest.raises(measure.MeasureError):
        measure.node_gain_db(gm, admittance)
