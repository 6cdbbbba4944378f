import math

import pytest

from ladder import prototype


def test_order_from_the_mask():
    assert prototype.order() == 3


def test_ladder_normalised_to_the_one_db_edge():
    values = prototype.ladder_values(3)
    assert values[0] == pytest.approx(0.798355, abs=2e-6)
    assert values[1] == pytest.approx(1.59671, abs=2e-5)
    assert values[2] == pytest.approx(0.798355, abs=2e-6)


def test_time_constants():
    design = prototype.design()
    assert design.tau[0] == pytest.approx(6.353e-6, rel=2e-4, abs=0)
    assert design.tau[1] == pytest.approx(12.706e-6, rel=2e-4, abs=0)
    assert design.tau[2] == pytest.approx(design.tau[0], rel=1e-12, abs=0)


def test_design_values():
    design = prototype.design()
    assert design.gm == pytest.approx(629.6e-9, rel=1e-4, abs=0)
    assert design.c1 == pytest.approx(4.0e-12, rel=1e-12, abs=0)
    assert design.c2 == pytest.approx(8.0e-12, rel=1e-12, abs=0)
    assert design.c3 == pytest.approx(4.0e-12, rel=1e-12, abs=0)
    assert design.c3_less_load == pytest.approx(3.0e-12, rel=1e-12, abs=0)
    assert design.capacitance(1, 0) == pytest.approx(0.70 * 4e-12, rel=1e-12, abs=0)
    assert design.capacitance(2, 0) == pytest.approx(0.70 * 8e-12, rel=1e-12, abs=0)
    assert design.capacitance(2, 8) == pytest.approx((0.70 + 8 * 0.048) * 8e-12, rel=1e-12, abs=0)
    assert design.capacitance(3, 0) == pytest.approx(0.70 * 4e-12, rel=1e-12, abs=0)
    assert design.capacitance(3, 15) == pytest.approx(1.42 * 4e-12, rel=1e-12, abs=0)


def test_prototype_meets_its_mask():
    assert prototype.magnitude_db(20e3, 3) == pytest.approx(-1.0, abs=1e-9)
    assert prototype.magnitude_db(120e3, 3) == pytest.approx(-10 * math.log10(1 + (10 ** 0.1 - 1) * 6 ** 6), abs=1e-9)
    assert prototype.magnitude_db(120e3, 3) < -38
    assert prototype.pole_radius(3) == pytest.approx(1 / 0.798355 * 1.0, rel=1e-5, abs=0)
    assert prototype.epsilon() == pytest.approx(math.sqrt(10 ** 0.1 - 1), rel=1e-12, abs=0)


def test_order_rises_with_a_steeper_mask():
    assert prototype.order(stopband_db=45.0) == 4
    assert prototype.order(stopband_hz=60e3) == 5


@pytest.mark.parametrize("stopband_db, expected", [(12.40, 3), (12.50, 4)])
def test_order_either_side_of_a_whole_number(stopband_db, expected):
    # at twice the edge a third order holds 10 log10(1 + 64 (10^0.1 - 1)) = 12.448 dB
    assert 10 * math.log10(1 + 64 * (10 ** 0.1 - 1)) == pytest.approx(12.448, abs=1e-3)
    assert prototype.order(stopband_db=stopband_db, stopband_hz=40e3) == expected


def test_order_follows_the_passband_ripple():
    # with 3 dB at the edge a second order holds 10 log10(1 + 16 (10^0.3 - 1)) = 12.285 dB at twice the edge
    assert prototype.order(passband_db=3.0, stopband_db=12.2, stopband_hz=40e3) == 2
    assert prototype.order(passband_db=3.0, stopband_db=12.4, stopband_hz=40e3) == 3


def test_design_carries_its_order_and_ladder():
    design = prototype.design()
    assert design.n == 3
    assert design.values == pytest.approx(tuple(prototype.ladder_values(3)), rel=1e-12, abs=0)
    assert prototype.TRIM_BITS == 4


def test_trim_steps_of_each_node():
    design = prototype.design()
    assert design.c_lsb == pytest.approx((0.048 * 4e-12, 0.048 * 8e-12, 0.048 * 4e-12), rel=1e-12, abs=0)
    assert design.c_fixed == pytest.approx((0.70 * 4e-12, 0.70 * 8e-12, 0.70 * 4e-12 - 1e-12), rel=1e-12, abs=0)
    assert design.capacitance(1, 15) == pytest.approx(1.42 * 4e-12, rel=1e-12, abs=0)
    assert design.capacitance(2, 15) == pytest.approx(1.42 * 8e-12, rel=1e-12, abs=0)
    assert design.capacitance(3, 1) == pytest.approx(0.748 * 4e-12, rel=1e-12, abs=0)
