"""Known answers for the figures that the outside-CI records compute from the benches' output."""

import math

import pytest

from crossings import record

RULES = {"passband_min": {"min": -1.0}, "passband_max": {"max": 0.5}, "stopband": {"max": -38.0},
         "edge": {"min": 19.0, "max": 21.0}}
GOOD = {"passband_min_db": -0.4, "passband_max_db": 0.01, "stopband_db": -45.0, "f1db_khz": 20.0}


def test_mask_met_on_a_good_response():
    assert record.mask_met(GOOD, RULES) == "met"


@pytest.mark.parametrize("figure, value, missed", [("passband_min_db", -1.01, "passband_min"),
                                                   ("passband_max_db", 0.51, "passband_max"),
                                                   ("stopband_db", -37.9, "stopband"),
                                                   ("f1db_khz", 18.99, "edge"), ("f1db_khz", 21.01, "edge")])
def test_mask_names_each_miss(figure, value, missed):
    assert record.mask_met(GOOD | {figure: value}, RULES) == f"missed: {missed}"


def test_mask_needs_every_figure():
    with pytest.raises(KeyError):
        record.mask_met({name: value for name, value in GOOD.items() if name != "stopband_db"}, RULES)


def test_mask_reads_the_project_limits():
    rows = record.limits()
    assert rows["passband_min"]["min"] == -1.0 and rows["stopband"]["max"] == -38
    assert (rows["edge"]["min"], rows["edge"]["max"]) == (19.0, 21.0)


@pytest.mark.parametrize("points, largest", [
    ([(200, -60.0), (400, -48.0), (600, -37.0), (800, -30.0)], 600),
    ([(800, -30.0), (600, -37.0), (400, -48.0), (200, -60.0)], 600),       # in any order
    ([(200, -60.0), (400, -30.0), (600, -40.0)], 200),                      # a miss stops the range
    ([(200, -35.0), (400, -40.0)], None),
    ([(200, -60.0), (400, -50.0)], 400),
    ([(200, -60.0), (400, math.nan)], 200),
])
def test_largest_level_within_the_limit(points, largest):
    assert record.largest_within(points, -36.0) == largest


@pytest.mark.parametrize("folder, name, value", [("tt_cload_1.5p", "cload", "1.5p"),
                                                 ("ss_85c_1v62_high_mvpp_600", "mvpp", "600")])
def test_swept_parameter_from_the_folder(folder, name, value):
    assert record.parameter(folder, name) == value


@pytest.mark.parametrize("folder", ["tt", "tt_cload_", "tt_mvpp_600"])
def test_folder_without_the_parameter_fails(folder):
    with pytest.raises(SystemExit):
        record.parameter(folder, "cload")


@pytest.mark.parametrize("folder, seed", [("tt_sample_20007", 20007), ("ss_85c_1v62_high_sample_3", 3)])
def test_sample_seed(folder, seed):
    assert record.sample_seed(folder) == seed


@pytest.mark.parametrize("folder", ["tt", "tt_sample_", "tt_sample_7x"])
def test_no_sample_seed(folder):
    with pytest.raises(SystemExit):
        record.sample_seed(folder)


def test_spread_by_hand():
    # mean 2, deviations -1, 0, 1: sigma with n - 1 is 1
    assert record.spread([3.0, 1.0, 2.0]) == (2.0, 1.0, 1.0, 3.0)
