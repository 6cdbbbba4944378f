"""Time after the end of the supply ramp at which the bias current and every output common mode have settled."""

import os
import sys
from pathlib import Path

import numpy as np

from ladder import spice

CURRENT_BAND = 0.02
RAMP_S = 100e-6
VOLTAGE_BAND = 5e-3


def settled_after(time, signal, band):
    """The last time the signal lies outside band of its final value (0 if never)."""
    outside = np.nonzero(np.abs(signal - signal[-1]) > band)[0]
    if len(outside) == len(signal):
        raise ValueError("the signal never reaches its final value")
    return float(time[outside[-1] + 1]) if len(outside) else 0.0


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    time, current, vcm, *modes = spice.read_table(path, 5)
    time = np.array(time)
    current = np.array(current)
    if not np.all(np.isfinite(current)) or current[-1] <= 0:
        print("startup: the supply current is not finite or positive at the end", file=sys.stderr)
        return 1
    times = [settled_after(time, current, CURRENT_BAND * current[-1])]
    times += [settled_after(time, np.array(signal), VOLTAGE_BAND) for signal in (vcm, *modes)]
    print(f"ready_us = {max(0.0, max(times) - RAMP_S) * 1e6:.4g}")
    print(f"final_current_ua = {current[-1] * 1e6:.4g}")
    print(f"final_vcm = {vcm[-1]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
