"""Sets the procedure's K and the fixed node capacitance by simulation at typical (writes ladder/calibration.json)."""

import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import common
from ladder import measure, trim

CODES = (0, 4, 8, 12, 15)


def edge_at(code):
    run = common.response(code, f"calibrate_{code}")
    return measure.edge(run["frequency"], 20 * np.log10(np.abs(run["response"])))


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
    run = common.test_mode("calibrate_test_mode")
    if run["count"] is None:
        raise SystemExit("calibrate: the counter never raised done")
    f_osc = trim.oscillation_frequency(run["count"], common.CLOCK_HZ)
    with ThreadPoolExecutor(jobs) as pool:
        edges = dict(zip(CODES, pool.map(edge_at, CODES)))
    k, parasitic, error = fit(f_osc, edges)
    found = {"k": round(k, 5), "parasitic_farad": parasitic, "count": run["count"], "f_osc_hz": f_osc,
             "edges_hz": {str(code): edge for code, edge in edges.items()}, "largest_error": error,
             "corner": "tt, 27 C, 1.80 V, schematic",
             "generator": "python3 -m ladder.calibrate (make calibrate)"}
    trim.CALIBRATION.write_text(json.dumps(found, indent=2) + "\n")
    print(f"k = {k:.5f}")
    print(f"parasitic_ff = {parasitic * 1e15:.1f}")
    print(f"largest_error_pct = {error * 100:.3f}")


if __name__ == "__main__":
    main()
