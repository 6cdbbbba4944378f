"""The procedure's K and fixed node capacitance, fitted to the simulated edges at typical.

Run through signoff (make calibrate), so that the fit sees the netlist that the acceptance benches
simulate. It writes calibration.json into its run folder, and make calibrate copies it to ladder/.
"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import common
from ladder import spice, trim

CODES = (0, 4, 8, 12, 15)


def edge_at(code):
    return common.trimmed_edge(code, f"calibrate_{code}")


def fit(f_osc, edges):
    """K and the parasitic capacitance that best predict the simulated edges from the count: for each
    parasitic on a 1 fF grid K is fitted by least squares, and the parasitic with the smallest worst
    error is kept."""
    arrays = np.array([trim.array_capacitance(trim.ROOT / "spice/cap_c1.spice", code) for code in range(16)])
    best = None
    for parasitic in np.linspace(-0.2e-12, 1.0e-12, 1201):
        capacitances = arrays + parasitic
        shape = np.array([f_osc * capacitances[trim.TEST_CODE] / capacitances[code] for code in edges])
        simulated = np.array(list(edges.values()))
        k = float(np.sum(shape * simulated) / np.sum(shape * shape))
        error = float(np.max(np.abs(k * shape / simulated - 1)))
        if best is None or error < best[2]:
            best = (k, float(parasitic), error)
    return best


def main(jobs=5):
    if "SIGNOFF_NETLIST" not in os.environ or os.environ.get("SIGNOFF_CORNER") != "tt":
        print("calibrate: run through signoff at tt (make calibrate)", file=sys.stderr)
        return 1
    try:
        run = common.test_mode("calibrate_test_mode")
        if run["count"] is None:
            raise spice.SimulationError("the counter never raised done")
        f_osc = trim.oscillation_frequency(run["count"], common.CLOCK_HZ, band=trim.BAND_20K,
                                           width=common.COUNT_BITS)
        with ThreadPoolExecutor(jobs) as pool:
            edges = dict(zip(CODES, pool.map(edge_at, CODES)))
    except (spice.SimulationError, ValueError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    k, parasitic, error = fit(f_osc, edges)
    found = {"k": round(k, 5), "parasitic_farad": parasitic, "count": run["count"], "f_osc_hz": f_osc,
             "edges_hz": {str(code): edge for code, edge in edges.items()}, "largest_error": error,
             "corner": "tt, 27 C, 1.80 V", "netlist": common.netlist_description(),
             "netlist_sha256": common.netlist_fingerprint(),
             "generator": "python3 -m benches.calibrate, through signoff (make calibrate)"}
    (common.folder(".") / "calibration.json").write_text(json.dumps(found, indent=2) + "\n")
    common.say("k", k)
    common.say("parasitic_ff", parasitic * 1e15)
    common.say("largest_error_pct", error * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
