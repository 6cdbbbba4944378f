"""Self-test, trim, then supply ripple to the differential output, for one mismatch sample."""

import sys

import numpy as np

from benches import common
from ladder import measure, spice


def main():
    try:
        code = common.trimmed_code()["code"]
        run = common.response(code, "psrr", supply_ripple=True)
        frequency, gain = run["frequency"], 20 * np.log10(np.abs(run["response"]))
        found = {name: measure.rejection_db(1.0, 10 ** (measure.gain_at(frequency, gain, at) / 20))
                 for name, at in (("psrr_1k_db", 1e3), ("psrr_100k_db", 100e3))}
    except (spice.SimulationError, ValueError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    common.say("code", code)
    for name, value in found.items():
        common.say(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
