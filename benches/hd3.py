"""Self-test, trim, then the third harmonic of a 2 kHz, 200 mVpp differential input."""

import argparse
import os
import sys

import numpy as np

from benches import common
from ladder import measure, spice

FREQUENCY_HZ = 2e3
PERIODS = 8
SETTLE_S = 1.5e-3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mvpp", type=float, default=None,
                        help="differential input, mV peak to peak: 200, or the bench's mvpp (signoff sim ... --at mvpp=400)")
    args = parser.parse_args(argv)
    if args.mvpp is None:
        try:
            args.mvpp = float(os.environ.get("SIGNOFF_MVPP", "200"))
        except ValueError:
            parser.error(f"mvpp {os.environ['SIGNOFF_MVPP']!r} is no number")
    if not 0 < args.mvpp <= 1000:
        parser.error("the input runs from above 0 to 1000 mVpp")
    try:
        code = common.trimmed_code()["code"]
        where = common.folder("hd3")
        stop = SETTLE_S + PERIODS / FREQUENCY_HZ
        # each side swings a quarter of the differential peak to peak
        wave = f"sin(0 {{sign}}{args.mvpp / 4e3:.6g} {FREQUENCY_HZ:g})"
        deck = (common.head(f"third harmonic at code {code}") + common.fixture(code, None, input_ac=False, input_wave=wave)
                + f"""
.control
save outp outn
tran 0.5u {stop:.6g} 0 0.5u
wrdata distortion.txt v(outp)-v(outn)
.endc
.end
""")
        spice.run(deck, where, "hd3")
        time, output = spice.read_table(where / "distortion.txt", 1)
        third = measure.hd3_dbc(np.array(time), np.array(output), FREQUENCY_HZ, PERIODS)
        fundamental = measure.harmonics(np.array(time), np.array(output), FREQUENCY_HZ, PERIODS, orders=(1,))[1]
    except (spice.SimulationError, ValueError) as error:
        print(f"hd3: {error}", file=sys.stderr)
        return 1
    common.say("code", code)
    common.say("hd3_dbc", third)
    common.say("fundamental_mv", fundamental * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
