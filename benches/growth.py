"""M of the self-test loop from its growth, the shortest run that shows a dead or weak negres."""

import sys

from benches import common
from ladder import measure, spice


def main():
    try:
        ratio = common.growth_run()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"growth: {error}", file=sys.stderr)
        return 1
    common.say("negres_m", ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main())
