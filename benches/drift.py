"""Cutoff drift from a single 27 C trim: self-test and response at 27 C, then the response at the
corner's own temperature with the same code.

With --seed the run takes that mismatch sample (mismatch on, signoff's seed replaced), so a sample of
another record can be followed over temperature. With --code there is no self-test: the response at
that code alone, at the run's own temperature and sample, for the edge's spread at a fixed code.
"""

import argparse
import os
import sys

import numpy as np

from benches import common
from ladder import measure, spice

TRIM_CELSIUS = 27.0
STOPBAND_HZ = 120e3


def header_at(celsius, seed=0):
    """signoff's header for this corner with its temperature changed, and with seed a mismatch sample."""
    edits = [(r"^\.temp\s+\S+\s*$", f".temp {celsius:g}")]
    if seed:
        edits += [(r"^\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$", ".param MC_MM_SWITCH=1"),
                  (r"^(\.option\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}")]
    return str(common.edited_header(common.folder("trim_header") / f"trim_header_{celsius:g}.spice", edits))


def mask_figures(code, name):
    """The -1 dB frequency, the least and greatest passband gain and the gain at 120 kHz of the response
    at a code."""
    run = common.response(code, name)
    frequency, gain = run["frequency"], 20 * np.log10(np.abs(run["response"]))
    least, greatest = measure.passband(frequency, gain)
    return measure.edge(frequency, gain), least, greatest, measure.gain_at(frequency, gain, STOPBAND_HZ)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--seed", type=int, default=0, help="the mismatch sample's seed, 0 for none")
    parser.add_argument("--code", type=int, help="the response at this code alone, with no self-test")
    args = parser.parse_args(argv)
    if args.seed < 0:
        parser.error("a seed is a whole number above zero, or 0 for none")
    if args.code is not None and not 0 <= args.code <= 15:
        parser.error("the code runs from 0 to 15")
    if "SIGNOFF_HEADER" not in os.environ:
        print("drift: run through signoff (make drift)", file=sys.stderr)
        return 1
    corner_header = os.environ["SIGNOFF_HEADER"]
    celsius = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(celsius):
        print("drift: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1
    if args.code is not None:
        return at_code(args.code, celsius, args.seed, corner_header)
    try:
        os.environ["SIGNOFF_HEADER"] = header_at(TRIM_CELSIUS, args.seed)
        found = common.trimmed_code("trim_test_mode")
        trimmed = common.trimmed_edge(found["code"], "trim_response")
        os.environ["SIGNOFF_HEADER"] = header_at(celsius, args.seed) if args.seed else corner_header
        edge, least, greatest, stopband = mask_figures(found["code"], "corner_response")
    except (spice.SimulationError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    finally:
        os.environ["SIGNOFF_HEADER"] = corner_header

    common.say("trim_count", found["count"])
    common.say("code", found["code"])
    common.say("f1db_27c_khz", trimmed / 1e3)
    common.say("f1db_khz", edge / 1e3)
    common.say("drift_pct", (edge / trimmed - 1) * 100)
    common.say("passband_min_db", least)
    common.say("passband_max_db", greatest)
    common.say("stopband_db", stopband)
    return 0


def at_code(code, celsius, seed, corner_header):
    try:
        if seed:
            os.environ["SIGNOFF_HEADER"] = header_at(celsius, seed)
        edge, least, greatest, stopband = mask_figures(code, "code_response")
    except (spice.SimulationError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    finally:
        os.environ["SIGNOFF_HEADER"] = corner_header
    common.say("code", code)
    common.say("f1db_khz", edge / 1e3)
    common.say("passband_min_db", least)
    common.say("passband_max_db", greatest)
    common.say("stopband_db", stopband)
    return 0


if __name__ == "__main__":
    sys.exit(main())
