"""Draws the datasheet's curves (doc/*.png) from the run folders that signoff and make drift leave in
build/. Run it with `make datasheet` after `make check` and `make drift`."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder import spice  # noqa: E402

RUN = ROOT / "build/signoff/filter/spec/trimmed"
DRIFT = ROOT / "build/drift/drift.json"
CORNERS = {"tt": "tt, 27 C, 1.80 V", "ss_cold": "ss, -40 C, 1.62 V", "ff_hot": "ff, 85 C, 1.98 V"}
PROCESSES = {"tt": "tt, 1.80 V", "ss_cold": "ss, 1.62 V, passives high", "ff_hot": "ff, 1.98 V, passives low"}
SIZE = (6.4, 3.6)
DPI = 90
GENERATOR = "doc/plots.py"


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name, source):
    # the png's text chunks name this script and the run it was drawn from
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / name, dpi=DPI,
                metadata={"Software": GENERATOR, "Source": str(Path(source).relative_to(ROOT))})
    plt.close(fig)


def response():
    fig, axes = figure()
    for corner, label in CORNERS.items():
        frequency, gain = spice.read_complex_table(RUN / corner / "trimmed_response/response.txt")
        axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)

    # mask
    axes.plot([10, 18e3], [0.5, 0.5], "k--", linewidth=1)
    axes.plot([10, 18e3, 18e3], [-1.0, -1.0, -60], "k--", linewidth=1)
    axes.plot([120e3, 120e3, 1e6], [10, -38, -38], "k--", linewidth=1)
    axes.set_xlim(1e3, 1e6)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(loc="lower left", fontsize=8)
    inset = axes.inset_axes([0.52, 0.55, 0.44, 0.38])
    for corner in CORNERS:
        frequency, gain = spice.read_complex_table(RUN / corner / "trimmed_response/response.txt")
        inset.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    inset.plot([1e3, 18e3], [-1, -1], "k--", linewidth=1)
    inset.set_xlim(1e3, 30e3)
    inset.set_ylim(-2, 0.5)
    inset.grid(True, which="both", alpha=0.3)
    inset.tick_params(labelsize=7)
    save(fig, "response.png", RUN)


def noise():
    fig, axes = figure()
    for corner, label in CORNERS.items():
        frequency, density = spice.read_table(RUN / corner / "trimmed_response/noise.txt", 1)
        axes.loglog(frequency, np.array(density) * 1e9, label=label)
    axes.axvspan(100, 100e3, color="0.9", zorder=0)
    axes.set_xlim(10, 200e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz, differential)")
    axes.legend(loc="lower left", fontsize=8)
    save(fig, "noise.png", RUN)


def selftest():
    time, v3, osc = spice.read_table(RUN / "tt/test_mode/oscillation.txt", 2)
    time, v3, osc = np.array(time) * 1e3, np.array(v3) * 1e3, np.array(osc)
    fig, axes = figure()
    axes.plot(time, v3, linewidth=0.8, label="V3, differential (mV)")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("V3 (mV)")
    right = axes.twinx()
    right.plot(time, osc, color="tab:red", linewidth=0.6, label="osc_out (V)")
    right.set_ylabel("osc_out (V)")
    right.set_ylim(-0.2, 6)
    axes.set_ylim(-1.05 * np.max(np.abs(v3)), 1.6 * np.max(np.abs(v3)))
    axes.set_xlim(0, time[-1])
    save(fig, "selftest.png", RUN / "tt/test_mode")


def drift():
    """The trimmed edge over temperature after one 27 C trim: each process corner at its code, and the
    lowest and highest trimmed samples of make mismatch, with the edge row's limits."""
    record = json.loads(DRIFT.read_text())
    fig, axes = figure()
    for process, curve in record["model"].items():
        axes.plot(curve["celsius"], curve["f1db_khz"], marker=".", label=f"{PROCESSES[process]}, model")
    for process, points in record["transistors"].items():
        axes.plot(points["celsius"], points["f1db_khz"], "kx", markersize=8)
    for which, sample in record.get("extremes", {}).items():
        axes.plot(record["model"]["tt"]["celsius"], sample["model_f1db_khz"], linestyle="--", marker=".",
                  label=f"tt, {which} trimmed sample, model")
        axes.plot([float(t) for t in sample["transistors"]], [run["f1db_khz"] for run in sample["transistors"].values()],
                  "kx", markersize=8)
    axes.plot([], [], "kx", label="transistors")
    for limit in (19.0, 21.0):
        axes.axhline(limit, color="r", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trimmed -1 dB frequency (kHz)")
    axes.legend(fontsize=7)
    save(fig, "drift.png", DRIFT)


def main():
    missing = [path for path in [RUN / corner for corner in CORNERS] + [DRIFT] if not path.exists()]
    if missing:
        raise SystemExit("missing runs: " + ", ".join(str(path) for path in missing))
    response()
    noise()
    selftest()
    drift()


if __name__ == "__main__":
    main()
