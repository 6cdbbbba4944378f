"""Self-test, trim, then the trimmed filter's mask, noise and idle current at one corner."""

import sys

import numpy as np

from benches import common
from ladder import measure, spice

MINIMUM_M = 1.5


def main():
    try:
        found = common.trimmed_code()
        code = found["code"]
        common.say("count", found["count"])
        if "count_slip" in found:
            common.say("count_slip_cycles", found["count_slip"])
        common.say("code", code)
        common.say("f_osc_khz", found["f_osc_hz"] / 1e3)
        common.say("predicted_khz", found["predicted_hz"] / 1e3)
        oscillation = found["oscillation"]
        try:
            ratio = common.growth_run()
            common.say("negres_m", ratio)
        except ValueError as error:
            ratio = None
            print(f"negres_m = none ({error})")
        if oscillation:
            common.say("first_edge_ms", oscillation["first_edge_s"] * 1e3)
            common.say("envelope_start_mv", oscillation["envelope_start"] * 1e3)
            common.say("envelope_end_mv", oscillation["envelope_end"] * 1e3)
        if not oscillation or not oscillation["started"]:
            print("osc_start_ms = none (the envelope fell by more than 20 % across the count)")
        elif ratio is None or ratio < MINIMUM_M:
            print(f"osc_start_ms = none (the loop does not grow at the rate of M = {MINIMUM_M})")
        else:
            common.say("osc_start_ms", oscillation["start_s"] * 1e3)

        run = common.response(code, "trimmed_response")
        frequency, gain = run["frequency"], 20 * np.log10(np.abs(run["response"]))
        edge = measure.edge(frequency, gain)
        least, greatest = measure.passband(frequency, gain)
        stopband = measure.gain_at(frequency, gain, 120e3)
        noise = measure.integrated_noise(run["noise_frequency"], run["noise"])
    except (spice.SimulationError, ValueError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 1

    common.say("passband_min_db", least)
    common.say("passband_max_db", greatest)
    common.say("stopband_db", stopband)
    common.say("f1db_khz", edge / 1e3)
    common.say("count_error_pct", abs(found["predicted_hz"] - edge) / edge * 100)
    common.say("noise_uvrms", noise * 1e6)
    common.say("idd_ua", run["idd"] * 1e6)
    common.say("offset_mv", run["offset"] * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
