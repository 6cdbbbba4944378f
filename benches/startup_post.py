"""Start-up from a supply ramp: the bias current, vcm and every output common mode must reach their
designed values, and ready_us is the time after the end of the ramp at which all of them have settled."""

import os
import sys
from pathlib import Path

import numpy as np

from ladder import spice

# whole filter at typical, test mode off
BUDGET_A = 7.3e-6
# i0 of the constant-gm bias follows absolute temperature over the poly resistance, so the current moves
# with the corner (0.80 and 1.26 times typical at ss_cold and ff_hot in the schematic startup runs).
# half to twice the budget holds every corner with margin, and a bias that never started draws only leakage.
CURRENT_WINDOW_A = (0.5 * BUDGET_A, 2.0 * BUDGET_A)
# headroom of the nmos stack at ss, -40 c and 1.62 v
VCM_WINDOW_V = (0.93, 1.19)
# the cmfb pairs (gm/id 13) correct about 3 % of i0 between a unit's loads and its tail sinks per 10 mv
OFFSET_LIMIT_V = 10e-3
CURRENT_BAND = 0.02
VOLTAGE_BAND = 5e-3
# the ramp ends where the supply comes within 0.1 % of its final value
RAMP_DONE = 0.999
# the run must go on long enough after the ramp to show settling within the row's 100 us
RECORD_AFTER_RAMP_S = 200e-6
COLUMNS = ("supply", "current", "vcm", "v4", "v2", "v3")


class StartupError(ValueError):
    pass


def settled_after(time, signal, band):
    """The first time from which the signal stays within band of its final value."""
    outside = np.nonzero(np.abs(signal - signal[-1]) > band)[0]
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])


def ramp_end(time, supply):
    if not supply[-1] > 0 or supply[0] > 0.5 * supply[-1]:
        raise StartupError(f"the supply does not ramp up ({supply[0]:.4g} V to {supply[-1]:.4g} V)")
    return float(time[np.nonzero(supply >= RAMP_DONE * supply[-1])[0][0]])


def judge(time, supply, current, vcm, modes):
    """Figures of one run and the designed values it missed. modes maps each output common mode's name to its
    trace. Input that can't be judged raises StartupError."""
    arrays = [np.asarray(trace, dtype=float) for trace in (time, supply, current, vcm, *modes.values())]
    time, supply, current, vcm, *traces = arrays
    if len(time) < 3 or any(len(trace) != len(time) for trace in arrays):
        raise StartupError("the traces are empty or of unequal length")
    if not all(np.all(np.isfinite(trace)) for trace in arrays):
        raise StartupError("a trace is not finite")
    if np.any(np.diff(time) <= 0):
        raise StartupError("time does not increase")
    end = ramp_end(time, supply)
    if time[-1] - end < RECORD_AFTER_RAMP_S:
        raise StartupError(f"the run ends {(time[-1] - end) * 1e6:.4g} us after the ramp")

    results = {"final_current_ua": current[-1] * 1e6, "final_vcm": vcm[-1]}
    offsets = {name: trace[-1] - vcm[-1] for name, trace in zip(modes, traces)}
    worst = max(offsets, key=lambda name: abs(offsets[name]))
    results["common_mode_offset_mv"] = offsets[worst] * 1e3

    misses = []
    low, high = CURRENT_WINDOW_A
    if not low <= current[-1] <= high:
        misses.append(f"the supply current ends at {current[-1] * 1e6:.4g} uA, outside {low * 1e6:.4g} to "
                      f"{high * 1e6:.4g} uA")
    low, high = VCM_WINDOW_V
    if not low <= vcm[-1] <= high:
        misses.append(f"vcm ends at {vcm[-1]:.4g} V, outside {low} to {high} V")
    misses += [f"the {name} common mode ends {offset * 1e3:.3g} mV from vcm"
               for name, offset in offsets.items() if abs(offset) > OFFSET_LIMIT_V]

    # a start that misses its designed values is given the whole record after the ramp (at least 200 us),
    # which fails the 100 us row. a run with no figure would count as an error, which a planted fault can't catch.
    if misses:
        results["ready_us"] = (time[-1] - end) * 1e6
    else:
        times = [settled_after(time, current, CURRENT_BAND * current[-1])]
        times += [settled_after(time, trace, VOLTAGE_BAND) for trace in (vcm, *traces)]
        results["ready_us"] = max(0.0, max(times) - end) * 1e6
    return results, misses


def read(path):
    try:
        columns = spice.read_table(path, len(COLUMNS))
    except (OSError, ValueError, spice.SimulationError) as error:
        raise StartupError(f"{path}: {error}") from None
    time, supply, current, vcm, *modes = columns
    return time, supply, current, vcm, dict(zip(COLUMNS[3:], modes))


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    try:
        results, misses = judge(*read(path))
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"startup: {miss}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
