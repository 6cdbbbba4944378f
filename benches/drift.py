"""Cutoff drift from a single 27 C trim: self-test and response at 27 C, then the response at the
corner's own temperature with the same code."""

import os
import sys

import numpy as np

from benches import common
from ladder import spice

TRIM_CELSIUS = 27.0


def header_at(celsius):
    """signoff's header for this corner with only its temperature changed."""
    return str(common.edited_header(common.folder("trim_header") / "trim_header.spice", [(r"^\.temp\s+\S+\s*$", f".temp {celsius:g}")]))


def main():
    if "SIGNOFF_HEADER" not in os.environ:
        print("drift: run through signoff (make drift)", file=sys.stderr)
        return 1
    corner_header = os.environ["SIGNOFF_HEADER"]
    celsius = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(celsius):
        print("drift: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1
    try:
        os.environ["SIGNOFF_HEADER"] = header_at(TRIM_CELSIUS)
        found = common.trimmed_code("trim_test_mode")
        trimmed = common.trimmed_edge(found["code"], "trim_response")
        os.environ["SIGNOFF_HEADER"] = corner_header
        edge = common.trimmed_edge(found["code"], "corner_response")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
