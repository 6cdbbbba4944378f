"""Test procedure: the count of the self-test oscillation turned into a trim code."""

import json
import re
from pathlib import Path

from . import prototype

ROOT = Path(__file__).resolve().parent.parent
CALIBRATION = ROOT / "ladder/calibration.json"
TEST_CODE = 8
SATURATED = 0xFFFF
LOWEST_HZ, HIGHEST_HZ = 10e3, 26e3
MIM_DENSITY = 2.0e-15
MIM_EDGE_UM = 0.15
# nfet_01v8 drain junction at 0 V (cjs, cjsws of the kit's model), and gate overlap
JUNCTION_AREA = 0.83e-15
JUNCTION_PERIMETER = 0.1e-15
OVERLAP_PER_UM = 0.25e-15


class TrimError(ValueError):
    pass


def array_capacitance(path, code):
    """Differential capacitance of a netlisted trim array at a code: the fixed part, the branches that are
    switched in, and the branches that are off, in series with their open switch."""
    if not 0 <= code <= 15:
        raise TrimError(f"code {code} is outside 0 to 15")
    text = Path(path).read_text()
    mims, switches = [], {}
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if len(words) < 3 or not words[0].lower().startswith("x"):
            continue
        settings = dict(re.findall(r"(\w+)=([-+.\deE]+)", " ".join(words)))
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            area = (float(settings["w"]) + MIM_EDGE_UM) * (float(settings["l"]) + MIM_EDGE_UM)
            mims.append((words[1], words[2], MIM_DENSITY * area))
        elif "sky130_fd_pr__nfet_01v8" in words:
            junction = (JUNCTION_AREA * float(settings["ad"]) + JUNCTION_PERIMETER * float(settings["pd"])
                        + OVERLAP_PER_UM * float(settings["w"]))
            switches[words[1]] = (words[2], junction)
    if not mims or not switches:
        raise TrimError(f"{path} holds no trim array")
    fixed = sum(c for top, bottom, c in mims if {top, bottom} == {"p", "n"})
    branch = {}
    for top, bottom, c in mims:
        if {top, bottom} != {"p", "n"}:
            side, plate = (top, bottom) if top in ("p", "n") else (bottom, top)
            branch[side, plate] = branch.get((side, plate), 0.0) + c
    grounded = {"p": 0.0, "n": 0.0}
    for (side, plate), c in branch.items():
        if plate not in switches:
            raise TrimError(f"{path}: the branch plate {plate} has no switch")
        gate, junction = switches[plate]
        on = code >> int(gate.lstrip("t")) & 1
        grounded[side] += c if on else c * junction / (c + junction)

    # the two grounded sides act in series across the pair
    if grounded["p"] + grounded["n"] == 0:
        return fixed
    return fixed + grounded["p"] * grounded["n"] / (grounded["p"] + grounded["n"])


def capacitance(code, node=1, parasitic=None):
    """C(k) of the procedure: the netlisted array of one node plus its fixed node capacitance."""
    if parasitic is None:
        parasitic = calibration()["parasitic_farad"]
    return array_capacitance(ROOT / f"spice/cap_c{node}.spice", code) + parasitic


def calibration():
    if not CALIBRATION.exists():
        raise TrimError(f"{CALIBRATION} is missing: run make calibrate")
    found = json.loads(CALIBRATION.read_text())
    if not {"k", "parasitic_farad"} <= set(found):
        raise TrimError(f"{CALIBRATION} lacks k or parasitic_farad")
    return found


def oscillation_frequency(count, clock_hz, periods=16):
    if not isinstance(count, int) or isinstance(count, bool):
        raise TrimError(f"the count {count!r} is not an integer")
    if count <= 0:
        raise TrimError("a count of 0: the counter saw no oscillation")
    if count >= SATURATED:
        raise TrimError("a saturated count (16'hFFFF): the measurement timed out")
    if clock_hz <= 0:
        raise TrimError("the tester clock must be positive")
    frequency = periods * clock_hz / count
    if not LOWEST_HZ <= frequency <= HIGHEST_HZ:
        raise TrimError(f"f_osc = {frequency / 1e3:.2f} kHz is outside {LOWEST_HZ / 1e3:g} to {HIGHEST_HZ / 1e3:g} kHz")
    return frequency


def predicted_edges(f_osc, k, capacitances, test_code=TEST_CODE):
    return [k * f_osc * capacitances[test_code] / c for c in capacitances]


def choose(f_osc, k, capacitances, target_hz=prototype.EDGE_HZ, test_code=TEST_CODE):
    """The code whose predicted -1 dB frequency is nearest the target, and that prediction."""
    if len(capacitances) != 16 or min(capacitances) <= 0:
        raise TrimError("C(k) needs sixteen positive values")
    edges = predicted_edges(f_osc, k, capacitances, test_code)
    code = min(range(16), key=lambda code: abs(edges[code] - target_hz))
    return code, edges[code]


def code_from_count(count, clock_hz, node=1):
    found = calibration()
    f_osc = oscillation_frequency(count, clock_hz)
    capacitances = [capacitance(code, node, found["parasitic_farad"]) for code in range(16)]
    code, predicted = choose(f_osc, found["k"], capacitances)
    return {"code": code, "f_osc_hz": f_osc, "predicted_hz": predicted}


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="trim code from the self-test count")
    parser.add_argument("count", type=int)
    parser.add_argument("--clock", type=float, default=1e6, help="tester clock in Hz")
    args = parser.parse_args()
    result = code_from_count(args.count, args.clock)
    print(f"code = {result['code']}")
    print(f"f_osc_khz = {result['f_osc_hz'] / 1e3:.4f}")
    print(f"predicted_khz = {result['predicted_hz'] / 1e3:.4f}")
