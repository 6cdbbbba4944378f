"""Writes the datasheet's generated tables (doc/characteristics.rst and doc/trim_table.rst) from the
last `signoff run` of signoff/filter.toml and of each integrator's configuration in build/signoff, and from
the procedure's calibration. Run it with `make tables` after `make check`."""

import csv
import datetime
import json
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder import trim  # noqa: E402

FILTER = ROOT / "build/signoff/filter"
INTEGRATORS = ["integ1", "integ2", "integ3"]
TRANSISTORS = "transistors, integrators extracted"

# parameter, rows of the run pooled into it, unit, digits, source
CHARACTERISTICS = [
    ("Trimmed -1 dB frequency", ["edge", "edge_mismatch"], "kHz", 4, TRANSISTORS),
    ("Least gain, DC to 18 kHz", ["passband_min"], "dB", 3, TRANSISTORS),
    ("Greatest gain, DC to 18 kHz", ["passband_max"], "dB", 3, TRANSISTORS),
    ("Gain at 120 kHz", ["stopband"], "dB", 3, TRANSISTORS),
    ("Output noise, 100 Hz to 100 kHz (from .noise)", ["noise"], "uVrms", 3, TRANSISTORS),
    ("HD3, 2 kHz, 200 mVpp differential", ["hd3"], "dBc", 3, TRANSISTORS),
    ("Supply rejection at 1 kHz", ["psrr_1k"], "dB", 3, TRANSISTORS),
    ("Supply rejection at 100 kHz", ["psrr_100k"], "dB", 3, TRANSISTORS),
    ("Supply current, test mode off", ["supply_current"], "uA", 3, TRANSISTORS),
    ("Bias and common mode ready after a 100 us ramp", ["startup"], "us", 3, TRANSISTORS),
    ("Common-mode loop phase margin", ["cmfb_margin"], "deg", 3, TRANSISTORS),
    ("Node gain at V2", ["node_gain_v2"], "dB", 3, TRANSISTORS),
    ("Node gain at V3", ["node_gain_v3"], "dB", 3, TRANSISTORS),
    ("Node gain at V4", ["node_gain_v4"], "dB", 3, TRANSISTORS),
    ("Node gain at 20 kHz, V2, codes 0 and 15", ["node_band_v2_code0", "node_band_v2_code15"], "dB", 3, TRANSISTORS),
    ("Node gain at 20 kHz, V3, codes 0 and 15", ["node_band_v3_code0", "node_band_v3_code15"], "dB", 3, TRANSISTORS),
    ("Node gain at 20 kHz, V4, codes 0 and 15", ["node_band_v4_code0", "node_band_v4_code15"], "dB", 3, TRANSISTORS),
    ("Self-test start after test_en", ["osc_start", "osc_start_mismatch"], "ms", 3, TRANSISTORS),
    ("Count-predicted against trimmed edge", ["count_error", "count_error_mismatch"], "%", 3, TRANSISTORS),
    ("Self-test negative-conductance ratio M", ["selftest_m", "selftest_m_mismatch"], "", 3, TRANSISTORS),
    ("Count moved by the input during self-test", ["selftest_input"], "%", 3, TRANSISTORS),
    ("Model -1 dB frequency", ["model_edge"], "kHz", 4, "model, from block simulations"),
    ("Model against transistors, -1 dB frequency", ["model_agreement"], "%", 3, "model and transistors"),
    ("Model output noise", ["model_noise"], "uVrms", 3, "model, from block simulations"),
]

COUNTER = [
    ("Counter bench failures", "logic_bench", "", "RTL in Icarus"),
    ("Counter outputs unknown after reset", "logic_reset", "", "RTL and gates in Icarus"),
    ("Counter routing and DRC violations", "route_violations", "", "routed counter"),
    ("Counter setup slack, slow corner, 5 % derate", "setup_slack", "ns", "routed counter"),
    ("Counter hold slack, fast corner, 5 % derate", "hold_slack", "ns", "routed counter"),
]


def values(folder):
    path = folder / "spec/values.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make check first")
    rows = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                rows.setdefault(row["row"], []).append((row["where"], float(row["value"])))
            except (TypeError, ValueError):
                raise SystemExit(f"{path}: row {row.get('row')} at {row.get('where')} has no number") from None
    return rows


def run_name(folder):
    report = json.loads((folder / "report.json").read_text())
    stamp = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    return (f"``signoff run signoff/{report['name']}.toml`` (signoff {report['version']}) in ``make check``, "
            f"verdict {report['verdict']}, finished {stamp:%Y-%m-%d %H:%M} UTC")


def table(title, columns, rows, widths=None):
    text = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for row in [columns] + rows:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(text) + "\n"


def number(value, digits):
    return f"{value:.{digits}g}"


def characteristics():
    found = values(FILTER)
    rows = []
    for label, names, unit, digits, source in CHARACTERISTICS:
        pooled = [(where, value) for name in names for where, value in found.get(name, [])]
        if not pooled:
            rows.append([label, "", "not in this run", "", unit, "", source])
            continue
        typical = [value for where, value in pooled if where == "tt"]
        samples = sum(" sample " in where for where, _ in pooled)
        corners = sorted({where.split(" sample ")[0] for where, _ in pooled})
        over = ", ".join(corners) + (f"; {samples} mismatch samples" if samples else "")
        rows.append([label, number(min(value for _, value in pooled), digits),
                     number(typical[0], digits) if typical else "", number(max(value for _, value in pooled), digits),
                     unit, over, source])
    for label, name, unit, source in COUNTER:
        found_values = found.get(name, [])
        rows.append([label, "", number(found_values[0][1], 4) if found_values else "not in this run", "", unit,
                     "one run", source])
    for cell in INTEGRATORS:
        phase = values(ROOT / "build/signoff" / cell).get(f"{cell}_phase", [])
        if not phase:
            raise SystemExit(f"the last run of signoff/{cell}.toml has no row {cell}_phase")
        rows.append([f"{cell} phase at 20 kHz from -90 deg", number(min(v for _, v in phase), 3),
                     number(next((v for w, v in phase if w == "tt"), float("nan")), 3),
                     number(max(v for _, v in phase), 3), "deg", ", ".join(w for w, _ in phase), f"extracted {cell}"])
    page = ["..", "   generated by doc/tables.py from the run named below; edit the generator, not this file", "",
            f"The figures below come from one run of each configuration: {run_name(FILTER)}; "
            + "; ".join(run_name(ROOT / "build/signoff" / cell) for cell in INTEGRATORS) + ". Typical is the tt corner without mismatch, and minimum and maximum are taken "
            "over every corner and fixed-seed mismatch sample that the row lists.", "",
            table("Electrical characteristics", ["Parameter", "Min", "Typ", "Max", "Unit", "Over", "Source"], rows,
                  [30, 8, 8, 8, 6, 22, 18]), "",
            "The count error below is signed, from the predicted and simulated edges that bench trimmed printed in "
            "the same run. At tt the nominal figure is a residual of the calibration, which was fitted at that "
            "corner on the same netlist; the mean over a corner's samples is the error's systematic part there, "
            "and their sigma the spread that mismatch adds.", "",
            count_error_table(FILTER / "spec/trimmed")]
    (ROOT / "doc/characteristics.rst").write_text("\n".join(page))


def count_errors(folder):
    """The signed count error, predicted less simulated -1 dB frequency in percent, of every run of bench
    trimmed in a run folder: {corner: (nominal, [samples])}."""
    found = {}
    logs = sorted(Path(folder).glob("*/command.log"))
    if not logs:
        raise SystemExit(f"{folder} holds no run of bench trimmed")
    for log in logs:
        printed = dict(re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(errors="replace"), re.M))
        try:
            predicted, simulated = float(printed["predicted_khz"]), float(printed["f1db_khz"])
        except (KeyError, ValueError):
            raise SystemExit(f"{log} gives no predicted and simulated edge") from None
        if not simulated > 0 or not predicted > 0:
            raise SystemExit(f"{log} gives an edge that is not above zero")
        corner, _, sample = log.parent.name.partition("_sample_")
        nominal, samples = found.setdefault(corner, [None, []])
        error = (predicted - simulated) / simulated * 100
        if sample:
            samples.append(error)
        else:
            found[corner][0] = error
    return {corner: (nominal, samples) for corner, (nominal, samples) in found.items()}


def count_error_table(folder):
    rows = []
    for corner, (nominal, samples) in count_errors(folder).items():
        if nominal is None or len(samples) < 2:
            raise SystemExit(f"{folder}: {corner} lacks its nominal run or two mismatch samples")
        rows.append([corner, f"{nominal:+.3f}", str(len(samples)), f"{statistics.mean(samples):+.3f}",
                     f"{statistics.stdev(samples):.3f}", f"{min(samples):+.3f} to {max(samples):+.3f}"])
    return table("Count error, predicted less simulated -1 dB frequency (%)",
                 ["Corner", "Nominal", "Samples", "Mean over the samples", "Sigma over the samples", "Range"], rows)


# (label, names printed by bench model, digits); several names share one cell
MODEL_FIGURES = [
    ("code", ["code"], 0),
    ("-1 dB frequency, model and transistors (kHz)", ["f1db_khz", "transistor_f1db_khz"], 5),
    ("model against transistors (%)", ["f1db_error_pct"], 2),
    ("gain at 120 kHz, model and transistors (dB)", ["stopband_db", "transistor_stopband_db"], 4),
    ("noise, model and transistors (uVrms)", ["noise_uvrms", "transistor_noise_uvrms"], 4),
    ("gain error, model (dB)", ["gain_error_db"], 2),
    ("node gain V2, V3, V4 (dB)", ["node_gain_v2_db", "node_gain_v3_db", "node_gain_v4_db"], 3),
    ("C of V2, V3, V4 (pF)", ["c_v2_pf", "c_v3_pf", "c_v4_pf"], 4),
    ("gm of a lone unit, of integ2's V2 unit (nA/V)", ["unit_gm_na", "gm_integ2_v2_na"], 4),
    ("sigma_gm, units on one bias (%)", ["gm_sigma_pct"], 2),
    ("units on biases of their own, sigma_common (%)", ["separate_bias_gm_sigma_pct", "common_gm_sigma_pct"], 2),
    ("sigma_Ck of V2, V3, V4 (%)", ["c_sigma_v2_pct", "c_sigma_v3_pct", "c_sigma_v4_pct"], 2),
    ("sigma of the edge at a fixed code (%)", ["edge_sigma_pct"], 2),
    ("sigma of the count error (%)", ["count_error_sigma_pct"], 2),
]
CORNERS = ["tt", "ss_cold", "ff_hot"]


def printed(log):
    """Every 'name = number' line of a command's log."""
    found = {}
    for name, word in re.findall(r"^(\w+) = (\S+)\s*$", Path(log).read_text(errors="replace"), re.M):
        try:
            found[name] = float(word)
        except ValueError:
            raise SystemExit(f"{log}: {name} = {word} is no number") from None
    return found


def model_table(folder=FILTER / "spec/model"):
    runs = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "command.log"
        if not log.exists():
            raise SystemExit(f"{log} is missing: run make check first")
        runs[corner] = printed(log)
    rows = []
    for label, names, digits in MODEL_FIGURES:
        row = [label]
        for corner in CORNERS:
            missing = [name for name in names if name not in runs[corner]]
            if missing:
                raise SystemExit(f"bench model printed no {', '.join(missing)} at {corner}")
            row.append(", ".join(f"{runs[corner][name]:.0f}" if digits == 0 else number(runs[corner][name], digits)
                                 for name in names))
        rows.append(row)
    page = ["..", "   generated by doc/tables.py from the run named below; edit the generator, not this file", "",
            f"From bench model in {run_name(FILTER)}, at each corner's nominal netlist.", "",
            table("model and transistors, trimmed", ["Figure"] + CORNERS, rows)]
    (ROOT / "doc/model_figures.rst").write_text("\n".join(page))


def trim_table():
    found = trim.calibration()
    arrays = [trim.array_capacitance(ROOT / f"spice/cap_c{node}.spice", code) for node in (1, 2, 3) for code in range(16)]
    capacitances = [trim.capacitance(code, 1, found["parasitic_farad"]) for code in range(16)]
    edges = trim.predicted_edges(found["f_osc_hz"], found["k"], capacitances)
    simulated = {int(code): edge for code, edge in found["edges_hz"].items()}
    rows = []
    for code in range(16):
        rows.append([str(code), f"{arrays[code] * 1e12:.4f}", f"{arrays[16 + code] * 1e12:.4f}",
                     f"{arrays[32 + code] * 1e12:.4f}", f"{edges[code] / 1e3:.3f}",
                     f"{simulated[code] / 1e3:.3f}" if code in simulated else ""])
    page = ["..", "   generated by doc/tables.py from the netlisted arrays and ladder/calibration.json; edit the "
            "generator, not this file", "",
            f"The arrays' capacitances are read from their netlists by the procedure's own code law, without the "
            f"node parasitics. The predicted edge is the procedure's K f_osc C(8) / C(k) at the calibration's "
            f"typical count of {found['count']} ({found['f_osc_hz'] / 1e3:.4f} kHz at a 1 MHz tester clock), "
            f"with K = {found['k']} and a fixed node capacitance of {found['parasitic_farad'] * 1e15:.0f} fF. The "
            f"simulated edges are those of the calibration run ({found['generator']}; "
            f"{found['corner']}; transistors, the three integrators extracted).", "",
            table("Trim codes at typical", ["Code", "C1 array (pF)", "C2 array (pF)", "C3 array (pF)",
                                            "Predicted edge (kHz)", "Simulated edge (kHz)"], rows)]
    (ROOT / "doc/trim_table.rst").write_text("\n".join(page))


if __name__ == "__main__":
    characteristics()
    model_table()
    trim_table()
