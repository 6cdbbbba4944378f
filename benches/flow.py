"""The counter through the stock OpenROAD flow (flow/run.sh), then its violations and corner slacks read
from the flow's own reports."""

import json
import math
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
DESIGN = "sky130hd/osc_counter/base"
SETUP_CORNER = "slow"
HOLD_CORNER = "fast"
DERATES = {"early": 0.95, "late": 1.05}
DERATED_DELAYS = ("cell_delay", "net_delay")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
# standard cells of the routed block, taps included and fill left out
CELL_METRIC = "finish__design__instance__count__stdcell"
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def count(value, name, path):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {name} is {value!r}, not a count")
    return value


def metrics(path, names):
    """Counts from one of the flow's metrics files."""
    try:
        table = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise ReportError(f"{path}: not a table of metrics")
    missing = [name for name in names if name not in table]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return [count(table[name], name, path) for name in names]


def route_violations(path):
    """Routing DRC errors and antenna-violating nets after the last detailed route."""
    return sum(metrics(path, ROUTE_METRICS))


def drc_violations(path):
    """Markers in KLayout's DRC report database."""
    try:
        database = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a DRC report database with an items section")
    if any(child.tag != "item" for child in items):
        raise ReportError(f"{path}: the items section holds something other than items")
    return len(items)


def path_slacks(text, path="report"):
    """(path type, corner, slack in ns) for every path of an OpenSTA report_checks report."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise ReportError(f"{path}: text before the first path")
    paths = []
    for block in blocks[1:]:
        start = block.splitlines()[0]
        fields = dict(re.findall(r"^(Path Type|Corner): (\S+)\s*$", block, flags=re.MULTILINE))
        slacks = [line for line in block.splitlines() if "slack" in line]
        if set(fields) != {"Path Type", "Corner"} or len(slacks) != 1:
            raise ReportError(f"{path}: the path from '{start}' lacks its type, corner or one slack line")
        match = SLACK_LINE.match(slacks[0])
        try:
            slack = float(match.group(1)) if match else math.nan
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack) or (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{path}: unreadable slack line '{slacks[0].strip()}'")
        paths.append((fields["Path Type"], fields["Corner"], slack))
    return paths


def corner_slacks(path):
    """Worst setup slack at the slow corner and worst hold slack at the fast corner, in ns."""
    worst = {("max", SETUP_CORNER): [], ("min", HOLD_CORNER): []}
    for kind, corner, slack in path_slacks(read_text(path), path):
        if (kind, corner) not in worst:
            raise ReportError(f"{path}: a {kind} path at corner {corner}, which the report should not hold")
        worst[kind, corner].append(slack)
    for (kind, corner), slacks in worst.items():
        if not slacks:
            raise ReportError(f"{path}: no {kind} path at corner {corner}")
    return min(worst["max", SETUP_CORNER]), min(worst["min", HOLD_CORNER])


def check_derates(path):
    """The SDC that the final report timed must derate cells and nets by 5 %, early and late."""
    derates = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        edges = flags & set(DERATES)
        delays = flags & set(DERATED_DELAYS) or set(DERATED_DELAYS)
        if len(edges) != 1 or len(values) != 1 or flags - edges - set(DERATED_DELAYS):
            raise ReportError(f"{path}:{number}: a derate that is not a plain early or late one: {line.strip()}")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"{path}:{number}: unreadable derate: {line.strip()}") from None
        edge = edges.pop()
        for delay in delays:
            derates[edge, delay] = value
    for edge, value in DERATES.items():
        for delay in DERATED_DELAYS:
            found = derates.get((edge, delay))
            if found is None or not math.isclose(found, value, abs_tol=1e-6):
                raise ReportError(f"{path}: the {edge} {delay.replace('_', ' ')} derate is {found}, not {value}")


def figures(work=WORK):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN
    check_derates(results / "6_1_fill.sdc")
    setup, hold = corner_slacks(reports / "6_corners.rpt")
    return {
        "violations": route_violations(logs / "5_2_route.json") + drc_violations(reports / "6_drc.lyrdb"),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "cells": metrics(logs / "6_report.json", [CELL_METRIC])[0],
    }


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "run.log"
    with log.open("w") as stream:
        run = subprocess.run([str(ROOT / "flow/run.sh")], stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: flow/run.sh exited with {run.returncode}, log in {log}", file=sys.stderr)
        return 1
    try:
        results = figures()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
