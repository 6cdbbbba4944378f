"""Self-test with a quiet input and with a DC and in-band input: the count must not move."""

import sys

from benches import common
from ladder import spice

# 60 mV differential DC and 10 mV peak near the oscillation, around vcm
DISTURBED = "sin({sign}0.03 {sign}0.005 16k)"


def main():
    try:
        quiet = common.test_mode("quiet")["count"]
        disturbed = common.test_mode("disturbed", DISTURBED)["count"]
    except spice.SimulationError as error:
        print(f"selftest_input: {error}", file=sys.stderr)
        return 1
    if quiet is None or disturbed is None:
        print("selftest_input: the counter never raised done", file=sys.stderr)
        return 1
    common.say("count_quiet", quiet)
    common.say("count_disturbed", disturbed)
    common.say("count_shift_pct", abs(disturbed - quiet) / quiet * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
