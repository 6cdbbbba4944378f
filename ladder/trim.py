"""Test procedure: the count of the self-test oscillation turned into a trim code."""

import json
import math
import numbers
import re
from pathlib import Path

from . import prototype

ROOT = Path(__file__).resolve().parent.parent
CALIBRATION = ROOT / "ladder/calibration.json"
TEST_CODE = 8
# width of osc_counter's count and timer
COUNT_BITS = 18
# The edge drifts by DRIFT_COLD at -40 C and DRIFT_HOT at 85 C from a 27 C trim (the model at tt, code 6, in the
# drift record). The trim aims that much off 20 kHz that the two ends lie equally far either side of it.
DRIFT_COLD, DRIFT_HOT = 0.0258, -0.0318
TARGET_HZ = 2 * prototype.EDGE_HZ / (2 + DRIFT_COLD + DRIFT_HOT)

# bands selected by band_5k
BAND_20K, BAND_5K = "20k", "5k"
BAND_EDGE_HZ = {BAND_20K: prototype.EDGE_HZ, BAND_5K: prototype.EDGE_HZ / 4}
BAND_WINDOW_HZ = {BAND_20K: (10e3, 26e3), BAND_5K: (2.5e3, 6.5e3)}
# The 5 kHz band aims at a quarter of the 20 kHz target. Its drift is taken as the 20 kHz band's until the band is
# built and its drift simulated, because its banks would be the same MIM capacitors.
BAND_TARGET_HZ = {band: TARGET_HZ * edge / prototype.EDGE_HZ for band, edge in BAND_EDGE_HZ.items()}
# the 5 kHz band's own k and parasitic_farad in calibration.json
BAND_5K_KEY = "band_5k"
MIM_DENSITY = 2.0e-15
MIM_EDGE_UM = 0.15
# nfet_01v8 drain junction at 0 V (cjs, cjsws of the kit's model), and gate overlap
JUNCTION_AREA = 0.83e-15
JUNCTION_PERIMETER = 0.1e-15
OVERLAP_PER_UM = 0.25e-15


class TrimError(ValueError):
    pass


def _number(value, name):
    """A finite real above zero."""
    if isinstance(value, (bool, str)) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise TrimError(f"{name} must be a finite number above zero, not {value!r}")
    return float(value)


def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= 15:
        raise TrimError(f"code {code!r} is not a whole number from 0 to 15")
    return int(code)


def array_capacitance(path, code):
    """Differential capacitance of a netlisted trim array at a code: the fixed part, the branches that are
    switched in, and the branches that are off, in series with their open switch."""
    code = _code(code)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"no trim array to read: {error}") from None
    mims, switches = [], {}
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if len(words) < 3 or not words[0].lower().startswith("x"):
            continue
        settings = dict(re.findall(r"(\w+)=([-+.\deE]+)", " ".join(words)))
        try:
            if "sky130_fd_pr__cap_mim_m3_1" in words:
                area = (float(settings["w"]) + MIM_EDGE_UM) * (float(settings["l"]) + MIM_EDGE_UM)
                mims.append((words[1], words[2], _number(MIM_DENSITY * area, f"{words[0]}'s capacitance")))
            elif "sky130_fd_pr__nfet_01v8" in words:
                junction = (JUNCTION_AREA * float(settings["ad"]) + JUNCTION_PERIMETER * float(settings["pd"])
                            + OVERLAP_PER_UM * float(settings["w"]))
                switches[words[1]] = (words[2], _number(junction, f"{words[0]}'s junction"))
        except (KeyError, ValueError) as error:
            raise TrimError(f"{path}: {words[0]} lacks a size or has a bad one ({error})") from None
    fixed = sum(c for top, bottom, c in mims if {top, bottom} == {"p", "n"})
    branch = {}
    for top, bottom, c in mims:
        if {top, bottom} != {"p", "n"}:
            if not {top, bottom} & {"p", "n"}:
                raise TrimError(f"{path}: a capacitor between {top} and {bottom} touches neither p nor n")
            side, plate = (top, bottom) if top in ("p", "n") else (bottom, top)
            branch[side, plate] = branch.get((side, plate), 0.0) + c
    if not branch:
        raise TrimError(f"{path} holds no trim array")
    grounded = {"p": 0.0, "n": 0.0}
    for (side, plate), c in branch.items():
        if plate not in switches:
            raise TrimError(f"{path}: the branch plate {plate} has no switch")
        gate, junction = switches[plate]
        if not re.fullmatch(r"t[0-3]", gate):
            raise TrimError(f"{path}: the switch on {plate} is driven from {gate}, not a trim bit")
        on = code >> int(gate[1]) & 1
        grounded[side] += c if on else c * junction / (c + junction)

    # the two grounded sides act in series across the pair
    return fixed + grounded["p"] * grounded["n"] / (grounded["p"] + grounded["n"])


def capacitance(code, node=1, parasitic=None):
    """C(k) of the procedure: the netlisted array of one node plus its fixed node capacitance."""
    if parasitic is None:
        parasitic = calibration()["parasitic_farad"]
    if parasitic != 0:
        _number(parasitic, "the parasitic capacitance")
    return array_capacitance(ROOT / f"spice/cap_c{node}.spice", code) + parasitic


def _band(band):
    if not isinstance(band, str) or band not in BAND_EDGE_HZ:
        raise TrimError(f"band {band!r} is neither {BAND_20K!r} nor {BAND_5K!r}")
    return band


def _width(width):
    if isinstance(width, bool) or not isinstance(width, numbers.Integral) or not 1 <= width <= 64:
        raise TrimError(f"a counter width of {width!r} bits is not a whole number from 1 to 64")
    return int(width)


def saturated(width=COUNT_BITS):
    """The count after a timeout, all ones at the counter's width."""
    return (1 << _width(width)) - 1


def calibration(band=BAND_20K):
    """The band's K (k) and fixed node capacitance (parasitic_farad). The 20 kHz band's are the file's own
    top-level entries, and the 5 kHz band's sit under band_5k."""
    band = _band(band)
    if not CALIBRATION.exists():
        raise TrimError(f"{CALIBRATION} is missing: run make calibrate")
    try:
        found = json.loads(CALIBRATION.read_text())
    except json.JSONDecodeError as error:
        raise TrimError(f"{CALIBRATION}: {error}") from None
    if not isinstance(found, dict):
        raise TrimError(f"{CALIBRATION} is not a table")
    if band == BAND_5K:
        found = found.get(BAND_5K_KEY)
        if not isinstance(found, dict):
            raise TrimError(f"{CALIBRATION} holds no K or parasitic for the 5 kHz band, which is fitted on "
                            f"its own self-test: the procedure gives no code in that band")
    if not {"k", "parasitic_farad"} <= set(found):
        raise TrimError(f"{CALIBRATION} lacks k or parasitic_farad for the {band} band")
    return found


def _count(count, width):
    """A count that ended in done before the timeout."""
    if not isinstance(count, numbers.Integral) or isinstance(count, bool):
        raise TrimError(f"the count {count!r} is not an integer")
    if count <= 0:
        raise TrimError(f"a count of {count}: the counter saw no oscillation")
    if count >= saturated(width):
        raise TrimError(f"a saturated count ({count} at {width} bits): the measurement timed out")
    return int(count)


def oscillation_frequency(count, clock_hz, periods=16, band=BAND_20K, width=COUNT_BITS):
    band = _band(band)
    count = _count(count, width)
    clock_hz = _number(clock_hz, "the tester clock")
    if not isinstance(periods, numbers.Integral) or isinstance(periods, bool) or periods < 1:
        raise TrimError(f"the count window of {periods!r} periods is not a whole number above zero")
    frequency = periods * clock_hz / count
    lowest, highest = BAND_WINDOW_HZ[band]
    if not lowest <= frequency <= highest:
        raise TrimError(f"f_osc = {frequency / 1e3:.4g} kHz is outside {lowest / 1e3:g} to {highest / 1e3:g} kHz "
                        f"of the {band} band")
    return frequency


def predicted_edges(f_osc, k, capacitances, test_code=TEST_CODE):
    """The -1 dB frequency at each code, K f_osc C(test_code) / C(k)."""
    f_osc, k = _number(f_osc, "f_osc"), _number(k, "K")
    test_code = _code(test_code)
    try:
        capacitances = [_number(c, "C(k)") for c in capacitances]
    except TypeError:
        raise TrimError("C(k) must be a sequence of sixteen numbers") from None
    if len(capacitances) != 16:
        raise TrimError(f"C(k) needs sixteen values, not {len(capacitances)}")
    if any(higher <= lower for lower, higher in zip(capacitances, capacitances[1:])):
        raise TrimError("C(k) must rise with the code")
    return [k * f_osc * capacitances[test_code] / c for c in capacitances]


def choose(f_osc, k, capacitances, target_hz=TARGET_HZ, test_code=TEST_CODE):
    """The code whose predicted -1 dB frequency is nearest the target, and that prediction."""
    target_hz = _number(target_hz, "the target")
    edges = predicted_edges(f_osc, k, capacitances, test_code)
    code = min(range(16), key=lambda code: abs(edges[code] - target_hz))
    return code, edges[code]


def code_for_count(count, clock_hz, k, capacitances, band=BAND_20K, width=COUNT_BITS):
    """The code from a count, with K and C(k) given."""
    f_osc = oscillation_frequency(count, clock_hz, band=band, width=width)
    code, predicted = choose(f_osc, k, capacitances, BAND_TARGET_HZ[band])
    return {"code": code, "f_osc_hz": f_osc, "predicted_hz": predicted}


def code_from_count(count, clock_hz, band=BAND_20K, width=COUNT_BITS, node=1):
    """The code from a count, with the band's K and C(k) from the calibration."""
    found = calibration(band)
    capacitances = [capacitance(code, node, found["parasitic_farad"]) for code in range(16)]
    return code_for_count(count, clock_hz, found["k"], capacitances, band, width)


class RatioError(TrimError):
    """A die rejected by the band ratio check, with the ratio that rejected it."""

    def __init__(self, message, ratio):
        super().__init__(message)
        self.ratio = ratio


def band_ratio(count_5k, count_20k, window, width=COUNT_BITS):
    """The 5 kHz band's count over the 20 kHz band's, both at the same clock. A ratio outside window
    (lowest, highest) raises RatioError, because an open bank section or a stuck band_5k moves it."""
    count_5k, count_20k = _count(count_5k, width), _count(count_20k, width)
    try:
        lowest, highest = window
    except (TypeError, ValueError):
        raise TrimError(f"the ratio window {window!r} is not a pair of numbers") from None
    lowest, highest = _number(lowest, "the ratio window's low end"), _number(highest, "the ratio window's high end")
    if lowest >= highest:
        raise TrimError(f"the ratio window {lowest:g} to {highest:g} is empty")
    ratio = count_5k / count_20k
    if not lowest <= ratio <= highest:
        raise RatioError(f"the band ratio {ratio:.4f} is outside {lowest:g} to {highest:g}: the die is rejected", ratio)
    return ratio


def main(arguments=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="trim code from the self-test count")
    parser.add_argument("count", type=int, help="the self-test count in the band given")
    parser.add_argument("--clock", type=float, default=1e6, help="tester clock in Hz")
    parser.add_argument("--band", choices=[BAND_20K, BAND_5K], default=BAND_20K)
    parser.add_argument("--width", type=int, default=COUNT_BITS, help="the counter's width in bits")
    parser.add_argument("--count-5k", type=int, help="the 5 kHz band's count at the same clock, for the ratio check")
    parser.add_argument("--window", type=float, nargs=2, metavar=("LOWEST", "HIGHEST"),
                        help="the accepted band ratio")
    args = parser.parse_args(arguments)
    if (args.count_5k is None) != (args.window is None):
        parser.error("--count-5k and --window go together")
    if args.count_5k is not None and args.band != BAND_20K:
        parser.error("the ratio check takes the 20 kHz band's count")
    try:
        if args.count_5k is not None:
            try:
                ratio = band_ratio(args.count_5k, args.count, args.window, args.width)
            except RatioError as error:
                print(f"ratio = {error.ratio:.4f}")
                raise
            print(f"ratio = {ratio:.4f}")
        result = code_from_count(args.count, args.clock, args.band, args.width)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result['code']}")
    print(f"f_osc_khz = {result['f_osc_hz'] / 1e3:.4f}")
    print(f"predicted_khz = {result['predicted_hz'] / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
