"""Runs benches through signoff outside CI and writes every figure they print to a page in doc/."""

import argparse
import datetime
import json
import math
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/filter.toml"
BENCHES = ["nodes", "node_band", "cmfb", "startup", "trimmed"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def crossings():
    """(name, description) of the corners that the crossings configuration adds to the sign-off's own."""
    corners = tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"{CONFIG} lists no corner")
    return [(corner["name"], f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:.2f} V, "
             f"res {corner['res']}, cap {corner['cap']}") for corner in corners]


def log_values(folder, name):
    """Every value printed under a name in the logs of one run, in order."""
    found = []
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.exists():
            continue
        for match in re.finditer(rf"^\s*{name}\s*=\s*(.+?)\s*$", path.read_text(errors="replace"), re.M):
            words = match[1].split()
            found.append(f"{float(words[0]):.5g}" if NUMBER.match(words[0]) else match[1])
    return found


def netlists(bench, out=None):
    """Which netlist signoff gave each cell in the last run of a bench, from the files it wrote."""
    kinds = {}
    for path in sorted((ROOT / (out or f"build/signoff/crossings.sim.{bench}") / "netlists").glob("*.spice")):
        parts = path.name.split(".")
        # signoff names a cell's netlist CELL.schematic.spice, and its extraction CELL.spice
        cell, kind = parts[0], parts[1] if len(parts) > 2 else "extracted"
        kinds.setdefault(kind, []).append(cell)
    if not kinds:
        return "signoff wrote no netlist for this bench."
    return " ".join(f"Cells simulated from the {kind} netlist: {', '.join(cells)}." for kind, cells in kinds.items()) + \
        " The integrators and the top level are the files in spice/."


def run(bench, corner, options=(), config=CONFIG, out=None):
    command = ["signoff", "sim", config, bench, "--corner", corner, *options]
    if "--samples" not in options:
        command += ["--samples", "0"]
    if "-j" not in options:
        command += ["-j", "1"]
    name = tomllib.loads((ROOT / config).read_text()).get("name", Path(config).stem)
    out = out or f"build/signoff/{name}.sim.{bench}"
    command += ["--out", out]
    started = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    result = {"command": shlex.join(command), "code": done.returncode, "seconds": time.monotonic() - started,
              "figures": {}, "notes": []}
    lines = (done.stdout + done.stderr).split("\n")
    head = f"{bench} {corner}: "
    summary = next((line[len(head):] for line in lines if line.startswith(head)), None)
    folder = ROOT / out / "spec" / bench / corner
    if summary is None:
        result["notes"].append("signoff printed no result: " + " ".join(line for line in lines if line)[:300])
    elif not re.match(r"\w+=", summary):
        result["notes"].append(summary.split("; see ")[0])
    else:
        for name in re.findall(r"(?:^|, )(\w+)=", summary):
            result["figures"][name] = log_values(folder, name) or [re.search(rf"\b{name}=([^,]*)", summary)[1]]
    for log in ("post.log", "command.log"):
        if (folder / log).exists():
            result["notes"] += re.findall(r"^\w+: .*$", (folder / log).read_text(errors="replace"), re.M)
    unmeasured = []
    for line in lines:
        match = re.match(r"row (\w+), (missed|not measured)[^:]*: (.*)", line)
        if match and match[2] == "missed":
            result["notes"].append(f"row {match[1]} missed: {match[3].split('; see ')[0]}")
        elif match:
            unmeasured.append(match[1])
    if unmeasured:
        result["notes"].append("rows not measured: " + ", ".join(unmeasured))
    result["notes"] = list(dict.fromkeys(result["notes"]))
    return result


def design_measured():
    """The sentence that names the design a record measures: the checkout's commit, and whether the design's
    folders held changes not yet committed when the runs started."""
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "ladder", "layout", "rtl"],
                             cwd=ROOT, capture_output=True, text=True)
    if head.returncode or changed.returncode:
        raise SystemExit(f"record: the checkout's commit can't be read: {(head.stderr + changed.stderr).strip()}")
    uncommitted = " with changes not yet committed in spice/, benches/, ladder/, layout/ or rtl/" if changed.stdout.strip() else ""
    return f"The runs measured the design of commit {head.stdout.strip()}{uncommitted}."


def with_design(page, design):
    """The page with the design sentence as its own paragraph after the title (or the generated-file comment)."""
    first_blank = page.index("", 1)
    return page[:first_blank + 1] + [design, ""] + page[first_blank + 1:]


def table(title, columns, rows):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [columns] + rows:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(text) + "\n"


def status(result):
    text = f"exit {result['code']}, {result['seconds']:.0f} s"
    return text + "".join(f". {problem}" for problem in result["notes"])


def record_crossings():
    benches = BENCHES
    places = crossings()
    started = datetime.datetime.now(datetime.timezone.utc)
    design = design_measured()
    results = {}
    for bench in benches:
        for corner, _ in places:
            result = run(bench, corner)
            results[bench, corner] = result
            print(f"{bench} {corner}: {status(result)}", flush=True)

    names = [corner for corner, _ in places]
    page = ["Crossings", "=========", "",
            "This page is generated by crossings/record.py (``make crossings``), so edit the generator and not the",
            "page. Each bench below was run once at each crossing through signoff, outside CI, with the command",
            "``signoff sim crossings/filter.toml BENCH --corner CROSSING --samples 0 -j 1`` from the project's root.",
            f"The runs started at {started:%Y-%m-%d %H:%M} UTC. The benches are the shortest that exercise each block:",
            "nodes (the transconductors and the bias), node_band (each node's gain at 20 kHz, codes 0 and 15),",
            "cmfb (the common-mode loops), startup (the bias start-up) and",
            "trimmed (the self-test with negres, the comparator and the counter, then the trimmed response). The",
            "figures are as the benches printed them, and a bench that fails is recorded with what signoff said.",
            "signoff sim also judges edge_tt, which the specification holds at tt alone, at the crossing it is",
            "given, so a miss of edge_tt below is no miss of a row that applies there.", "",
            table("crossings", ["Crossing", "Process, temperature, supply, passives"], [list(place) for place in places]), ""]
    for bench in benches:
        page += [bench, "-" * len(bench), ""]
        page += [netlists(bench), ""]
        figures = list(dict.fromkeys(name for corner in names for name in results[bench, corner]["figures"]))
        rows = [[f"``{name}``"] + [", ".join(results[bench, corner]["figures"].get(name, ["(not printed)"]))
                                   for corner in names] for name in figures]
        rows.append(["status"] + [status(results[bench, corner]) for corner in names])
        page += [table(bench, ["Figure"] + names, rows), ""]
    (ROOT / "doc/crossings.rst").write_text("\n".join(with_design(page, design)))
    # a row that signoff judges missed is recorded on the page; a run with no figures is a failure
    return 1 if any(not result["figures"] for result in results.values()) else 0


def record_peak():
    corner = "ss_cold"
    started = datetime.datetime.now(datetime.timezone.utc)
    design = design_measured()
    result = run("peak", corner, ["--schematic"])
    print(f"peak {corner}: {status(result)}", flush=True)
    figures = {name: values[-1] for name, values in result["figures"].items()}
    folder = ROOT / f"build/signoff/crossings.sim.peak/spec/peak/{corner}"
    least = ""
    if (folder / "command.log").exists():
        least = next((line for line in (folder / "command.log").read_text().split("\n")
                      if line.startswith("least saturation margin at ")), "")

    page = ["Peak states", "===========", "",
            "This page is generated by crossings/record.py (``make peak``), so edit the generator and not the page.",
            f"It records one run of ``{result['command']}`` from the project's root, started at",
            f"{started:%Y-%m-%d %H:%M} UTC. The bench runs the self-test and trim at ss_cold, then drives the filter",
            "with a 25.8 kHz sine of 200 mVpp differential from the 10 kohm sources into the 2 pF loads, for 16",
            "periods. The run takes the schematic (``--schematic``) because an extracted netlist renumbers the",
            "devices whose saturation margins it reads. The common-mode headroom window at this corner is 0.93 to",
            "1.19 V.", ""]
    if result["code"] or not figures:
        page += ["The run failed: " + status(result), ""]
    page += [netlists("peak"), ""]
    states = [[state.upper(), figures.get(f"{state}_peak_mv", "-"), figures.get(f"{state}_over_input", "-"),
               figures.get(f"{state}_lowest_v", "-"), figures.get(f"{state}_highest_v", "-")] for state in ("v2", "v3", "v4")]
    page += [f"Trim code from the self-test: {figures.get('code', '-')}.", "",
             table("states", ["State", "Differential peak over the last 4 periods (mV)", "Over the input peak",
                              "Lowest side over the run (V)", "Highest side over the run (V)"], states), ""]
    margins = [[name.removeprefix("margin_").removesuffix("_mv"), value] for name, value in figures.items()
               if name.startswith("margin_")]
    page += ["The saturation margin is the least vds - vdsat of each device over the run, with the device named",
             "by its instance path below the ladder core (levels joined by underscores).",
             f"The least is {figures.get('saturation_margin_mv', '-')} mV"
             + (f", {least.removeprefix('least saturation margin ')}." if least else "."), "",
             table("saturation margins", ["Device", "Least vds - vdsat (mV)"], margins)]
    (ROOT / "doc/peak.rst").write_text("\n".join(with_design(page, design)))
    return 0 if figures and not result["code"] else 1


DRIFT_CONFIG = "characterise/drift.toml"
DRIFT_CORNERS = ["tt", "ss_cold", "ff_hot"]
MODEL_CELSIUS = [-40, -20, 0, 27, 50, 85]
CHECK_CELSIUS = [-40, 85]


def sweep(bench, corner, options, config, out, jobs=1):
    """One signoff sim over a corner's temperature sweep or samples: the command, its exit code and the
    figures of every run folder it left."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(jobs), "--out", out, *options]
    started = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs = {}
    for folder in sorted((ROOT / out / "spec" / bench).glob("*")):
        log = folder / "command.log"
        if log.exists():
            found = re.findall(r"^(\w+) = ([-+.\deE]+)\s*$", log.read_text(errors="replace"), re.M)
            runs[folder.name] = {name: float(value) for name, value in found}
    if done.returncode or not runs:
        print(f"{shlex.join(command)}: exit {done.returncode}\n" + (done.stdout + done.stderr)[-2000:], file=sys.stderr)
    return {"command": shlex.join(command), "code": done.returncode, "runs": runs,
            "seconds": time.monotonic() - started}


def celsius(folder):
    return float(re.search(r"_temp_([-+.\d]+)$", folder)[1])


def record_drift():
    started = datetime.datetime.now(datetime.timezone.utc)
    design = design_measured()
    record = {"model": {}, "transistors": {}, "codes": {}, "commands": []}
    rows, failed = [], False
    for corner in DRIFT_CORNERS:
        temperatures = ",".join(f"{t:g}" for t in CHECK_CELSIUS)
        checked = sweep("drift", corner, ["--samples", "0", "--at", f"temp={temperatures}"], DRIFT_CONFIG,
                        f"build/signoff/drift_{corner}", len(CHECK_CELSIUS))
        record["commands"].append(checked["command"])
        points = sorted((celsius(name), run) for name, run in checked["runs"].items() if "f1db_khz" in run)
        codes = {int(run["code"]) for _, run in points}
        if checked["code"] or len(points) != len(CHECK_CELSIUS) or len(codes) != 1:
            failed = True
            print(f"drift {corner}: the transistors' runs failed or picked different codes", file=sys.stderr)
            continue
        code = codes.pop()
        trimmed = points[0][1]["f1db_27c_khz"]
        record["codes"][corner] = code
        record["transistors"][corner] = {"celsius": [t for t, _ in points], "f1db_khz": [run["f1db_khz"] for _, run in points],
                                         "f1db_27c_khz": trimmed, "drift_pct": [run["drift_pct"] for _, run in points]}

        temperatures = ",".join(f"{t:g}" for t in MODEL_CELSIUS)
        modelled = sweep("model_at_code", corner, ["--samples", "0", "--at", f"temp={temperatures}", "-D", f"code={code}"],
                         DRIFT_CONFIG, f"build/signoff/drift_model_{corner}", 3)
        record["commands"].append(modelled["command"])
        curve = sorted((celsius(name), run["f1db_khz"]) for name, run in modelled["runs"].items() if "f1db_khz" in run)
        at_trim = dict(curve).get(27.0)
        if modelled["code"] or len(curve) != len(MODEL_CELSIUS) or at_trim is None:
            failed = True
            print(f"drift {corner}: the model's runs failed", file=sys.stderr)
            continue
        record["model"][corner] = {"celsius": [t for t, _ in curve], "f1db_khz": [edge for _, edge in curve],
                                   "drift_pct": [(edge / at_trim - 1) * 100 for _, edge in curve]}
        for (t, run) in points:
            model_edge = dict(curve).get(t)
            rows.append([corner, str(code), f"{t:g}", f"{trimmed:.3f}", f"{run['f1db_khz']:.3f}", f"{run['drift_pct']:+.2f}",
                         f"{model_edge:.3f}" if model_edge else "-",
                         f"{(model_edge / at_trim - 1) * 100:+.2f}" if model_edge else "-"])

    extremes, failed_extremes = drift_of_extremes(record)
    failed |= failed_extremes
    folder = ROOT / "build/drift"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "drift.json").write_text(json.dumps(record, indent=1) + "\n")
    curves = [[corner, str(record["codes"].get(corner, "-"))] +
              [f"{edge:.3f} ({change:+.2f} %)" for edge, change in zip(curve["f1db_khz"], curve["drift_pct"])]
              for corner, curve in record["model"].items()]
    page = ["..", "   generated by crossings/record.py (make drift); edit the generator, not this file", "",
            f"The runs below started at {started:%Y-%m-%d %H:%M} UTC, outside CI. At each process corner (with its own",
            "supply and passives) the self-test picked the code at 27 C, and that code was kept at every",
            "temperature. The transistors' figures come from bench drift (the self-test and response at 27 C, then",
            "the response at the run's temperature), and the model's from bench model_at_code at the same code.",
            "Both simulate the three integrators as extracted and every other block as its schematic. The commands were:", ""]
    page += [f"- ``{command}``" for command in record["commands"]] + [""]
    page += [table("Model, trimmed -1 dB frequency in kHz and its drift from 27 C",
                   ["Corner", "Code"] + [f"{t:g} C" for t in MODEL_CELSIUS], curves), "",
             table("Transistors against the model at the ends of the range",
                   ["Corner", "Code", "Temperature (C)", "Transistors at 27 C (kHz)", "Transistors (kHz)",
                    "Transistors' drift (%)", "Model (kHz)", "Model's drift (%)"], rows)]
    page += ["", *extremes]
    if failed:
        page += ["", "Some runs failed; the tables hold only those that gave figures."]
    (ROOT / "doc/drift.rst").write_text("\n".join(with_design(page, design)) + "\n")
    return 1 if failed else 0


def limits():
    """The specification's rows by name, from the project's copy of the locked limits."""
    found = tomllib.loads((ROOT / "signoff/filter.limits.toml").read_text())
    return {row["name"]: row for row in found.get("spec", [])}


def mask_met(run, rows):
    """Whether a response meets the mask's rows (passband, stopband, edge), and which it misses."""
    missed = []
    for name, figure in (("passband_min", "passband_min_db"), ("passband_max", "passband_max_db"),
                         ("stopband", "stopband_db"), ("edge", "f1db_khz")):
        row = rows[name]
        value = run[figure]
        if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            missed.append(name)
    return "met" if not missed else "missed: " + ", ".join(missed)


def drift_of_extremes(record):
    """The trimmed samples of make mismatch with the lowest and the highest edge, each trimmed at 27 C and
    followed to the ends of the range on the transistors, and over the range by the model's drift at its
    code. Returns the page's lines and whether a run failed."""
    path = ROOT / "build/drift/mismatch.json"
    if not path.exists():
        print(f"drift: {path} is missing: run make mismatch first", file=sys.stderr)
        return ["The samples of ``make mismatch`` were not followed: its record was missing."], True
    samples = json.loads(path.read_text())["samples"]
    ordered = sorted(samples.items(), key=lambda item: item[1]["f1db_khz"])
    chosen = {"lowest": ordered[0], "highest": ordered[-1]}
    rows, lines, failed, rules = [], [], False, limits()
    for which, (name, sample) in chosen.items():
        temperatures = ",".join(f"{t:g}" for t in CHECK_CELSIUS)
        checked = sweep("drift", "tt", ["--samples", "0", "--at", f"temp={temperatures}", "-D", f"seed={sample['seed']}"],
                        DRIFT_CONFIG, f"build/signoff/drift_{which}", len(CHECK_CELSIUS))
        record["commands"].append(checked["command"])
        points = sorted((celsius(folder), run) for folder, run in checked["runs"].items() if "f1db_khz" in run)
        if checked["code"] or len(points) != len(CHECK_CELSIUS) or {int(run["code"]) for _, run in points} != {sample["code"]}:
            failed = True
            print(f"drift: the {which} sample's runs failed or picked another code", file=sys.stderr)
            continue
        code = sample["code"]
        if code != record["codes"].get("tt"):
            modelled = sweep("model_at_code", "tt", ["--samples", "0", "--at", f"temp={','.join(f'{t:g}' for t in MODEL_CELSIUS)}",
                                                     "-D", f"code={code}"], DRIFT_CONFIG, f"build/signoff/drift_model_{which}", 3)
            record["commands"].append(modelled["command"])
            curve = sorted((celsius(folder), run["f1db_khz"]) for folder, run in modelled["runs"].items() if "f1db_khz" in run)
            if modelled["code"] or len(curve) != len(MODEL_CELSIUS):
                failed = True
                print(f"drift: the model's runs at code {code} failed", file=sys.stderr)
                continue
            at_trim = dict(curve)[27.0]
            drift = [edge / at_trim - 1 for _, edge in curve]
        elif "tt" in record["model"]:
            drift = [change / 100 for change in record["model"]["tt"]["drift_pct"]]
        else:
            failed = True
            continue
        trimmed = points[0][1]["f1db_27c_khz"]
        record.setdefault("extremes", {})[which] = {"folder": name, "seed": sample["seed"], "code": code,
                                                    "f1db_27c_khz": trimmed,
                                                    "model_f1db_khz": [trimmed * (1 + d) for d in drift],
                                                    "transistors": {f"{t:g}": run for t, run in points}}
        projected = [f"{trimmed * (1 + d):.3f}" for d in drift]
        lines.append([f"{which} ({name}, seed {sample['seed']})", str(code), f"{trimmed:.3f}"] + projected)
        for t, run in points:
            rows.append([which, f"{t:g}", f"{run['f1db_khz']:.3f}", f"{run['drift_pct']:+.2f}",
                         f"{run['passband_min_db']:.3f}", f"{run['passband_max_db']:.3f}", f"{run['stopband_db']:.2f}",
                         mask_met(run, rules)])
    page = ["The trimmed samples of ``make mismatch`` with the lowest and the highest edge at tt were each followed",
            "over temperature from a single trim at 27 C: bench drift reran the sample by its seed at -40 and 85 C",
            "(the self-test and trim at 27 C, then the response at the run's temperature), and the model's drift at",
            "the sample's code, from the nominal blocks at tt, carried its 27 C edge over the whole range. The",
            "mask is the specification's: passband_min, passband_max, stopband and edge.", "",
            table("Trimmed samples over temperature, -1 dB frequency in kHz (model's drift on the sample's edge)",
                  ["Sample", "Code", "27 C (transistors)"] + [f"{t:g} C (model)" for t in MODEL_CELSIUS], lines), "",
            table("Trimmed samples at the ends of the range, transistors",
                  ["Sample", "Temperature (C)", "-1 dB frequency (kHz)", "Drift from 27 C (%)", "Least passband gain (dB)",
                   "Greatest passband gain (dB)", "Gain at 120 kHz (dB)", "Mask"], rows)]
    return page, failed


RANGE_CORNERS = ["tt", "ss_cold", "ff_hot"]
RANGE_LOADS = ["1.5p", "2p", "2.5p"]
HD3_CROSSING = "ss_85c_1v62_high"
HD3_LEVELS_MVPP = [200, 400, 600, 800, 1000]


def parameter(folder, name):
    """The value of a swept parameter from the run folder that signoff named for it (tt_cload_1.5p)."""
    found = re.search(rf"_{name}_([^_]+)$", folder)
    if not found:
        raise SystemExit(f"{folder} names no {name}")
    return found[1]


def largest_within(points, limit):
    """The largest level below which every level's figure is at most limit, from (level, figure) pairs;
    None when the least level already exceeds it."""
    largest = None
    for level, figure in sorted(points):
        if not math.isfinite(figure) or figure > limit:
            break
        largest = level
    return largest


def record_range():
    """The trimmed bench with lighter and heavier loads at three corners, and HD3 against the input level
    at the crossing where the cascodes' margins are least."""
    started = datetime.datetime.now(datetime.timezone.utc)
    design = design_measured()
    rules = limits()
    loaded = sweep("trimmed", ",".join(RANGE_CORNERS), ["--samples", "0", "--at", f"cload={','.join(RANGE_LOADS)}"],
                   "signoff/filter.toml", "build/signoff/range_load", 6)
    rows, failed, met = [], False, {}
    for corner in RANGE_CORNERS:
        for load in RANGE_LOADS:
            run = loaded["runs"].get(f"{corner}_cload_{load}")
            if not run or "f1db_khz" not in run:
                failed = True
                rows.append([corner, load, "no figures", "-", "-", "-", "-", "-", "-"])
                continue
            verdict = mask_met(run, rules)
            met.setdefault(load, []).append(verdict == "met")
            rows.append([corner, load, str(int(run["code"])), f"{run['f1db_khz']:.3f}", f"{run['passband_min_db']:.3f}",
                         f"{run['passband_max_db']:.3f}", f"{run['stopband_db']:.2f}", f"{run['count_error_pct']:.3f}",
                         verdict])
    held = [load for load in RANGE_LOADS if len(met.get(load, [])) == len(RANGE_CORNERS) and all(met[load])]

    levels = sweep("hd3", HD3_CROSSING, ["--samples", "0", "--at", f"mvpp={','.join(map(str, HD3_LEVELS_MVPP))}"],
                   CONFIG, "build/signoff/range_hd3", 5)
    limit = rules["hd3"]["max"]
    found = sorted((float(parameter(folder, "mvpp")), run) for folder, run in levels["runs"].items() if "hd3_dbc" in run)
    failed |= len(found) != len(HD3_LEVELS_MVPP)
    distortion = [[f"{level:g}", f"{run['hd3_dbc']:.1f}", f"{run['fundamental_mv']:.1f}",
                   "met" if run["hd3_dbc"] <= limit else "missed"] for level, run in found]
    largest = largest_within([(level, run["hd3_dbc"]) for level, run in found], limit)
    first_miss = min((level for level, run in found if run["hd3_dbc"] > limit), default=None)

    page = ["Load and input range", "====================", "",
            "This page is generated by crossings/record.py (``make range``), so edit the generator and not the",
            f"page. The runs started at {started:%Y-%m-%d %H:%M} UTC, outside CI, with all three integrators",
            "extracted and every other block its schematic. The commands were:", "",
            f"- ``{loaded['command']}`` (exit {loaded['code']})", f"- ``{levels['command']}`` (exit {levels['code']})", "",
            "signoff sim exits 1 when it judges a row missed at any point of its sweep; the tables show where.",
            "",
            "Bench trimmed ran the self-test, picked the code and took the trimmed response with each output",
            "loaded by the given capacitance to ground in place of the specification's 2 pF. The mask is the",
            "specification's rows passband_min, passband_max, stopband and edge at that corner.", "",
            table("Trimmed response against the output load", ["Corner", "Load a side", "Code", "-1 dB frequency (kHz)",
                                                                "Least passband gain (dB)", "Greatest passband gain (dB)",
                                                                "Gain at 120 kHz (dB)", "Count error (%)", "Mask"], rows), "",
            ("The mask holds at all three corners with every load tried: " + ", ".join(held) + " a side."
             if held == RANGE_LOADS else
             "The mask holds at all three corners with these loads: " + (", ".join(held) or "none") + "."), "",
            f"Bench hd3 ran the self-test and trim at {HD3_CROSSING}, then drove a 2 kHz differential sine of the",
            "given level from the 10 kohm sources into the 2 pF loads. The specification's limit is "
            f"{limit:g} dBc (at 200 mVpp, typical).", "",
            table(f"HD3 against the input level at {HD3_CROSSING}", ["Input (mVpp differential)", "HD3 (dBc)",
                                                                    "Fundamental at the output (mV peak)",
                                                                    f"At most {limit:g} dBc"], distortion), ""]
    if largest is None:
        page.append(f"HD3 exceeds {limit:g} dBc at every level tried.")
    elif first_miss is None:
        page.append(f"HD3 stays at most {limit:g} dBc up to the largest level tried, {largest:g} mVpp; the input range is at "
                    "least that.")
    else:
        page.append(f"HD3 stays at most {limit:g} dBc up to {largest:g} mVpp, and exceeds it at {first_miss:g} mVpp.")
    (ROOT / "doc/range.rst").write_text("\n".join(with_design(page, design)) + "\n")
    if failed:
        print("range: a run failed", file=sys.stderr)
    return 1 if failed else 0


MISMATCH_SAMPLES = 30
MISMATCH_SEED = 2
# the model's sigma agrees with the transistors' when it lies within this fraction of theirs
AGREEMENT = 0.20


def spread(values):
    """Mean, sigma (n - 1) and range of a list of numbers."""
    values = np.asarray(values, dtype=float)
    return values.mean(), values.std(ddof=1), values.min(), values.max()


def record_mismatch():
    """The count error, the trimmed edge and the output offset over mismatch samples on the transistors,
    the edge at a fixed code over the same samples, and the model's sigmas at the same corner."""
    started = datetime.datetime.now(datetime.timezone.utc)
    design = design_measured()
    corner = "tt"
    modelled = sweep("model", corner, ["--samples", "0"], "signoff/filter.toml", "build/signoff/mismatch_model", 1)
    drawn = sweep("trimmed", corner, ["--samples", str(MISMATCH_SAMPLES), "--seed", str(MISMATCH_SEED)],
                  "signoff/filter.toml", "build/signoff/mismatch_trimmed", 6)
    samples = {name: run for name, run in drawn["runs"].items() if "sample" in name and "f1db_khz" in run}
    if modelled["code"] or drawn["code"] or len(samples) != MISMATCH_SAMPLES or corner not in modelled["runs"]:
        print("mismatch: a run failed", file=sys.stderr)
        return 1
    model = modelled["runs"][corner]
    code = int(model["code"])
    fixed = sweep("edge_at_code", corner, ["--samples", str(MISMATCH_SAMPLES), "--seed", str(MISMATCH_SEED),
                                           "-D", f"code={code}"], DRIFT_CONFIG, "build/signoff/mismatch_at_code", 6)
    at_code = {name: run["f1db_khz"] for name, run in fixed["runs"].items() if "sample" in name and "f1db_khz" in run}
    if fixed["code"] or len(at_code) != MISMATCH_SAMPLES:
        print("mismatch: a run at a fixed code failed", file=sys.stderr)
        return 1
    errors = [(run["predicted_khz"] - run["f1db_khz"]) / run["f1db_khz"] * 100 for run in samples.values()]
    edges = [run["f1db_khz"] for run in samples.values()]
    offsets = [run["offset_mv"] for run in samples.values()]
    codes = sorted({int(run["code"]) for run in samples.values()})
    error_mean, error_sigma, error_low, error_high = spread(errors)
    edge_mean, edge_sigma, edge_low, edge_high = spread(edges)
    offset_mean, offset_sigma, offset_low, offset_high = spread(offsets)
    fixed_mean, fixed_sigma, fixed_low, fixed_high = spread(list(at_code.values()))
    fixed_sigma_pct = fixed_sigma / fixed_mean * 100

    def agreement(model_sigma, sigma):
        ratio = model_sigma / sigma - 1
        return f"{ratio * 100:+.0f} % ({'within' if abs(ratio) <= AGREEMENT else 'outside'} {AGREEMENT * 100:.0f} %)"

    rows = [["count error, predicted less simulated (%)", f"{error_mean:+.3f}", f"{error_sigma:.3f}",
             f"{error_low:+.3f} to {error_high:+.3f}", f"{model['count_error_sigma_pct']:.3f}",
             agreement(model["count_error_sigma_pct"], error_sigma)],
            [f"-1 dB frequency at code {code}, no self-test (kHz)", f"{fixed_mean:.3f}", f"{fixed_sigma_pct:.3f} %",
             f"{fixed_low:.3f} to {fixed_high:.3f}", f"{model['edge_sigma_pct']:.3f} %",
             agreement(model["edge_sigma_pct"], fixed_sigma_pct)],
            ["trimmed -1 dB frequency (kHz)", f"{edge_mean:.3f}", f"{edge_sigma / edge_mean * 100:.3f} %",
             f"{edge_low:.3f} to {edge_high:.3f}", "-", "-"],
            ["output offset, differential (mV)", f"{offset_mean:+.2f}", f"{offset_sigma:.2f}",
             f"{offset_low:+.2f} to {offset_high:+.2f}", "-", "-"]]
    page = ["Mismatch", "========", "",
            "This page is generated by crossings/record.py (``make mismatch``), so edit the generator and not the",
            f"page. The runs started at {started:%Y-%m-%d %H:%M} UTC, outside CI, at tt, with all three integrators",
            f"extracted and every other block its schematic. The transistors ran bench trimmed over {len(samples)}",
            f"fixed-seed mismatch samples drawn with seed {MISMATCH_SEED}, which are not the samples of the",
            "sign-off's own mismatch rows. Each sample picked its own code by the self-test",
            f"(codes {', '.join(map(str, codes))}). Bench edge_at_code ran the same samples at code {code}, the",
            "nominal code at tt, with no self-test. The model's sigmas come from bench model at the nominal corner:",
            f"the spread of a unit's gm over separate instances ({model.get('gm_sigma_pct', float('nan')):.3f} %),",
            f"the spread that the units share through their bias ({model.get('common_gm_sigma_pct', float('nan')):.3f} %),",
            "and each capacitor array's own spread "
            f"({model.get('c_sigma_v2_pct', float('nan')):.3f}, {model.get('c_sigma_v3_pct', float('nan')):.3f} and "
            f"{model.get('c_sigma_v4_pct', float('nan')):.3f} % of V2, V3 and V4), with the model's sensitivities.",
            "The commands were:", "",
            f"- ``{modelled['command']}``", f"- ``{drawn['command']}``", f"- ``{fixed['command']}``", "",
            table("mismatch at tt", ["Figure", "Mean over the samples", "Sigma over the samples", "Range",
                                     "Model's sigma", "Model against the samples"], rows), "",
            "The count error's mean is its systematic part at tt, which the calibration fitted at this corner and",
            "netlist, so it is a fit residual; its sigma is the spread that mismatch adds. The model's edge sigma",
            f"is at a fixed code, and is compared with the edge at code {code} over the same samples. With",
            f"{len(samples)} samples a sigma is known to about {100 / math.sqrt(2 * (len(samples) - 1)):.0f} % (one",
            "standard error), so the agreement is a check of the model's sources at that resolution, not a proof",
            "that it holds every one. The trimmed edge's spread holds the count error and the code's steps as",
            "well, which the model does not predict as one figure.", ""]
    (ROOT / "doc/mismatch.rst").write_text("\n".join(with_design(page, design)))
    (ROOT / "build/drift").mkdir(parents=True, exist_ok=True)
    record = {"samples": {name: {"seed": sample_seed(name), "code": int(run["code"]), "f1db_khz": run["f1db_khz"],
                                 "count_error_pct": error, "offset_mv": run["offset_mv"]}
                          for (name, run), error in zip(samples.items(), errors)},
              "at_code": {"code": code, "f1db_khz": at_code}, "model": model}
    (ROOT / "build/drift/mismatch.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


def sample_seed(folder):
    """The seed of a mismatch sample from the folder that signoff named for it (tt_sample_20007)."""
    found = re.fullmatch(r"\w+?_sample_(\d+)", folder)
    if not found:
        raise SystemExit(f"{folder} is not a sample's folder")
    return int(found[1])


CROSSING_SAMPLES = 5
CROSSING_BENCHES = ["growth", "trimmed"]
# the figures that the summary takes from each run
SUMMARY = {"growth": ["negres_m"], "trimmed": ["code", "count_error_pct", "osc_start_ms"]}


def runs_of(out, bench):
    """Every 'name = value' line that each run folder's command printed, by folder, numbers as floats."""
    runs = {}
    for folder in sorted((ROOT / out / "spec" / bench).glob("*")):
        log = folder / "command.log"
        if log.exists():
            found = re.findall(r"^(\w+) = (.+?)\s*$", log.read_text(errors="replace"), re.M)
            runs[folder.name] = {name: float(value) if NUMBER.match(value) else value.split(" (")[0]
                                 for name, value in found}
    return runs


def shown(value):
    return f"{value:.5g}" if isinstance(value, float) else value


def record_crossings_mismatch(jobs):
    places = crossings()
    names = [corner for corner, _ in places]
    started = datetime.datetime.now(datetime.timezone.utc)
    design = design_measured()
    results, failed = {}, False
    for bench in CROSSING_BENCHES:
        out = f"build/signoff/crossings_mismatch.{bench}"
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(names), "--samples", str(CROSSING_SAMPLES),
                   "-j", str(jobs), "--out", out]
        begun = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        lines = (done.stdout + done.stderr).split("\n")
        runs = runs_of(out, bench)
        expected = [f"{corner}{suffix}" for corner in names
                    for suffix in [""] + [f"_sample_{k}" for k in range(1, CROSSING_SAMPLES + 1)]]
        missing = [run for run in expected if run not in runs or not runs[run]]
        problems = [line.split("; see ")[0] for line in lines if re.match(rf"{bench} \S+: (?!\w+=)", line)]
        rows = [line.split("; see ")[0] for line in lines if line.startswith("row ")]
        failed |= bool(missing or problems)
        results[bench] = {"command": shlex.join(command), "code": done.returncode, "runs": runs, "missing": missing,
                          "problems": problems, "rows": rows, "out": out, "seconds": time.monotonic() - begun}
        print(f"{bench}: exit {done.returncode}, {len(expected) - len(missing)} of {len(expected)} runs gave "
              f"figures, {time.monotonic() - begun:.0f} s", flush=True)
        for line in problems + rows:
            print(f"  {line}", flush=True)

    page = ["Crossings under mismatch", "========================", "",
            "This page is generated by crossings/record.py (``make crossings-mismatch``), so edit the generator",
            f"and not the page. The runs started at {started:%Y-%m-%d %H:%M} UTC, outside CI. Each bench ran at",
            f"the four crossings, nominal and over fixed-seed mismatch samples 1 to {CROSSING_SAMPLES}, with these",
            "commands from the project's root:", ""]
    page += [f"- ``{result['command']}``" for result in results.values()] + [""]
    page += ["Bench growth prints M, negres's conductance over the test-mode loss, from the self-test loop's",
             "growth. Bench trimmed runs the self-test, picks the code, and prints the trimmed filter's figures",
             "with the count error, the predicted against the simulated -1 dB frequency. It prints",
             "osc_start_ms as none when the envelope falls across the count or M is below 1.5. The figures are",
             "as the benches printed them, and signoff's verdicts on the rows follow each bench. signoff sim",
             "also judges rows that the specification holds at tt alone, such as edge_tt, at the crossings.", "",
             table("crossings", ["Crossing", "Process, temperature, supply, passives"], [list(place) for place in places]), ""]

    summary = []
    for corner in names:
        row = [corner]
        for bench in CROSSING_BENCHES:
            runs = results[bench]["runs"]
            for figure in SUMMARY[bench]:
                nominal = runs.get(corner, {}).get(figure, "-")
                values = [runs.get(f"{corner}_sample_{k}", {}).get(figure) for k in range(1, CROSSING_SAMPLES + 1)]
                numbers = [value for value in values if isinstance(value, float)]
                spread = f"{min(numbers):.4g} to {max(numbers):.4g}" if numbers else "-"
                others = len(values) - len(numbers)
                row.append(f"{shown(nominal)}; {spread}" + (f" ({others} without a number)" if others else ""))
        summary.append(row)
    columns = ["Crossing"] + [f"``{figure}``" for bench in CROSSING_BENCHES for figure in SUMMARY[bench]]
    page += ["Each cell of the summary gives the nominal figure, then the range over the samples.", "",
             table("summary, nominal; over the samples", columns, summary), ""]

    for bench, result in results.items():
        page += [bench, "-" * len(bench), "", netlists(bench, result["out"]), "",
                 f"signoff sim exited {result['code']} after {result['seconds']:.0f} s."]
        if result["missing"]:
            page += ["These runs gave no figures: " + ", ".join(result["missing"]) + "."]
        page += [""]
        if result["problems"] or result["rows"]:
            page += ["::", ""] + [f"   {line}" for line in result["problems"] + result["rows"]] + [""]
        for corner in names:
            folders = [corner] + [f"{corner}_sample_{k}" for k in range(1, CROSSING_SAMPLES + 1)]
            figures = list(dict.fromkeys(name for folder in folders for name in result["runs"].get(folder, {})))
            rows = [[f"``{name}``"] + [shown(result["runs"].get(folder, {}).get(name, "-")) for folder in folders]
                    for name in figures]
            page += [table(f"{bench} at {corner}", ["Figure", "nominal"] + [f"sample {k}" for k in
                                                                           range(1, CROSSING_SAMPLES + 1)], rows), ""]
    (ROOT / "doc/crossings_mismatch.rst").write_text("\n".join(with_design(page, design)))
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("job", choices=["crossings", "crossings-mismatch", "peak", "drift", "mismatch", "range"])
    parser.add_argument("--jobs", type=int, default=4, help="parallel runs of signoff sim (crossings-mismatch)")
    arguments = parser.parse_args()
    if arguments.job == "crossings-mismatch":
        return record_crossings_mismatch(arguments.jobs)
    return {"crossings": record_crossings, "peak": record_peak, "drift": record_drift,
            "mismatch": record_mismatch, "range": record_range}[arguments.job]()


if __name__ == "__main__":
    sys.exit(main())
