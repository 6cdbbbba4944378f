import re
import shutil
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases"
CORNERS = (CASES / "flow_corners.rpt").read_text()


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def paths(text):
    return ["Startpoint: " + block for block in text.split("Startpoint: ")[1:]]


def corners(tmp_path, text):
    return flow.corner_slacks(write(tmp_path, "corners.rpt", text))


# routing and drc

def test_route_violations_add_drc_errors_and_antenna_nets():
    assert flow.route_violations(CASES / "flow_route.json") == 3


def test_route_metric_missing(tmp_path):
    text = (CASES / "flow_route.json").read_text()
    text = text.replace('  "detailedroute__antenna__violating__nets": 1,\n', "")
    with pytest.raises(flow.ReportError, match="violating__nets"):
        flow.route_violations(write(tmp_path, "route.json", text))


@pytest.mark.parametrize("value", ['"2"', "-1", "2.5", "true", "null"])
def test_route_metric_not_a_count(tmp_path, value):
    text = (CASES / "flow_route.json").read_text().replace('"detailedroute__route__drc_errors": 2', f'"detailedroute__route__drc_errors": {value}')
    with pytest.raises(flow.ReportError, match="not a count"):
        flow.route_violations(write(tmp_path, "route.json", text))


def test_route_metrics_garbled(tmp_path):
    text = (CASES / "flow_route.json").read_text()[:-20]
    with pytest.raises(flow.ReportError):
        flow.route_violations(write(tmp_path, "route.json", text))


def test_route_metrics_missing(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.route_violations(tmp_path / "5_2_route.json")


def test_drc_items_are_counted():
    assert flow.drc_violations(CASES / "flow_drc.lyrdb") == 3


def test_clean_drc_is_zero(tmp_path):
    text = re.sub(r"<items>.*</items>", "<items>\n </items>", (CASES / "flow_drc.lyrdb").read_text(), flags=re.DOTALL)
    assert flow.drc_violations(write(tmp_path, "drc.lyrdb", text)) == 0


def test_drc_without_items_section(tmp_path):
    text = re.sub(r"<items>.*</items>", "", (CASES / "flow_drc.lyrdb").read_text(), flags=re.DOTALL)
    with pytest.raises(flow.ReportError, match="items section"):
        flow.drc_violations(write(tmp_path, "drc.lyrdb", text))


def test_drc_garbled(tmp_path):
    text = (CASES / "flow_drc.lyrdb").read_text().replace("</item>", "</itme>", 1)
    with pytest.raises(flow.ReportError):
        flow.drc_violations(write(tmp_path, "drc.lyrdb", text))


def test_drc_missing(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.drc_violations(tmp_path / "6_drc.lyrdb")


# slack

def test_worst_setup_at_slow_and_hold_at_fast(tmp_path):
    assert corners(tmp_path, CORNERS) == (pytest.approx(4.38, abs=1e-9), pytest.approx(0.15, abs=1e-9))


def test_worst_slack_in_either_order(tmp_path):
    reverse = "".join(reversed(paths(CORNERS)))
    assert corners(tmp_path, reverse) == (pytest.approx(4.38, abs=1e-9), pytest.approx(0.15, abs=1e-9))


def test_negative_slack_reads_negative(tmp_path):
    text = CORNERS.replace("0.1500   slack (MET)", "-0.1200   slack (VIOLATED)")
    text = text.replace("38.6000   slack (MET)", "-2.5000   slack (VIOLATED)")
    assert corners(tmp_path, text) == (pytest.approx(-2.5, abs=1e-9), pytest.approx(-0.12, abs=1e-9))


@pytest.mark.parametrize("line", ["4.38.00   slack (MET)", "nan   slack (MET)", "4.3800   slack (VIOLATED)",
                                  "-4.3800   slack (MET)", "4.3800   slack", "slack (MET)"])
def test_garbled_slack_line(tmp_path, line):
    text = CORNERS.replace("4.3800   slack (MET)", line)
    with pytest.raises(flow.ReportError):
        corners(tmp_path, text)


def test_path_without_corner(tmp_path):
    text = CORNERS.replace("Corner: fast\n", "", 1)
    with pytest.raises(flow.ReportError, match="type, corner or one slack"):
        corners(tmp_path, text)


def test_hold_section_missing(tmp_path):
    text = "".join(paths(CORNERS)[:2])
    with pytest.raises(flow.ReportError, match="no min path at corner fast"):
        corners(tmp_path, text)


def test_setup_section_missing(tmp_path):
    text = "".join(paths(CORNERS)[2:])
    with pytest.raises(flow.ReportError, match="no max path at corner slow"):
        corners(tmp_path, text)


def test_path_at_the_wrong_corner(tmp_path):
    text = CORNERS.replace("Path Type: min\nCorner: fast", "Path Type: min\nCorner: slow", 1)
    with pytest.raises(flow.ReportError, match="should not hold"):
        corners(tmp_path, text)


def test_text_before_the_paths(tmp_path):
    with pytest.raises(flow.ReportError, match="before the first path"):
        corners(tmp_path, "Error: no scene named slow\n" + CORNERS)


def test_empty_or_missing_report(tmp_path):
    with pytest.raises(flow.ReportError):
        corners(tmp_path, "")
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(tmp_path / "6_corners.rpt")


# derates

def test_plain_derates_cover_cells_and_nets():
    flow.check_derates(CASES / "flow_final.sdc")


def test_derates_by_delay_type(tmp_path):
    text = (CASES / "flow_final.sdc").read_text().replace(
        "set_timing_derate -early 0.9500\n",
        "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.95\n")
    flow.check_derates(write(tmp_path, "final.sdc", text))


@pytest.mark.parametrize("old, new", [
    ("-late 1.0500", "-late 1.0000"),
    ("-early 0.9500", "-early 1.0500"),
    ("-late 1.0500", "-late -cell_delay 1.0500"),
    ("set_timing_derate -late 1.0500\n", ""),
    ("-late 1.0500\n", "-late 1.0500\nset_timing_derate -late -net_delay 1.0\n"),
])
def test_derate_not_five_percent(tmp_path, old, new):
    text = (CASES / "flow_final.sdc").read_text().replace(old, new)
    with pytest.raises(flow.ReportError, match="derate is"):
        flow.check_derates(write(tmp_path, "final.sdc", text))


@pytest.mark.parametrize("new", ["-late 1,05", "-late -clock 1.0500", "1.0500", "-early -late 1.0500"])
def test_derate_unreadable(tmp_path, new):
    text = (CASES / "flow_final.sdc").read_text().replace("-late 1.0500", new)
    with pytest.raises(flow.ReportError):
        flow.check_derates(write(tmp_path, "final.sdc", text))


def test_derates_missing(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.check_derates(tmp_path / "6_1_fill.sdc")


# whole run

def tree(tmp_path):
    logs = tmp_path / "logs" / flow.DESIGN
    reports = tmp_path / "reports" / flow.DESIGN
    results = tmp_path / "results" / flow.DESIGN
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_final.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_final.sdc", results / "6_1_fill.sdc")
    return reports


def test_figures_of_a_run(tmp_path):
    tree(tmp_path)
    assert flow.figures(tmp_path) == {"violations": 6, "setup_slack_ns": pytest.approx(4.38, abs=1e-9),
                                      "hold_slack_ns": pytest.approx(0.15, abs=1e-9), "cells": 324}


@pytest.mark.parametrize("report", ["6_drc.lyrdb", "6_corners.rpt"])
def test_run_without_a_report(tmp_path, report):
    (tree(tmp_path) / report).unlink()
    with pytest.raises(flow.ReportError, match=report):
        flow.figures(tmp_path)
