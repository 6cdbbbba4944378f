"""Pieces that the command benches share: the filter in its test fixture, the counter, and the runs."""

import os
import sys
from pathlib import Path

import numpy as np

from ladder import spice

ROOT = spice.ROOT
LEVELS = ["spice/integ1.spice", "spice/integ2.spice", "spice/integ3.spice", "spice/orchard_ladder.spice"]
COUNTER = ROOT / "build/rtl/osc_counter_cosim.vvp"
CLOCK_HZ = 1e6
ENABLE_S = 60e-6
TEST_STOP_S = 4e-3
STEP_S = 0.2e-6
SOURCE_OHM = "10k"
PIN_OHM = "1k"


def folder(name):
    path = Path(os.environ["SIGNOFF_DIR"]) / name if "SIGNOFF_DIR" in os.environ else ROOT / "build/work/benches" / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def head(title):
    """Title, the corner's models, the cells as signoff netlisted them, and the levels above them.

    Outside signoff (the calibration at typical) the leaf files are included directly.
    """
    levels = "".join(f'.include "{ROOT / level}"\n' for level in LEVELS)
    if "SIGNOFF_NETLIST" in os.environ:
        cells = spice.signoff_netlist()
    else:
        levels_names = {Path(level).stem for level in LEVELS}
        cells = "".join(f'.include "{path}"\n' for path in sorted((ROOT / "spice").glob("*.spice")) if path.stem not in levels_names)
    return f"* {title}\n{spice.signoff_header()}{cells}{levels}"


def fixture(code, test_enable_s=None, vdd_ac="", input_ac=True, input_wave=""):
    """The filter driven from 10 kohm around its own vcm, each output loaded with 2 pF, and the trim and
    test_en pins driven through 1 kohm with 10 ns edges."""
    vdd = supply()
    lines = [f"vsupply vdd 0 dc {{vdd}} {vdd_ac}",
             "xdut inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out vdd 0 orchard_ladder",
             "* driving stage around vcm, which it only senses",
             "ecommon common 0 vcm 0 1",
             f"vinp sourcep common dc 0 {'ac 0.5' if input_ac else ''} {input_wave.format(sign='')}",
             f"vinn sourcen common dc 0 {'ac 0.5 180' if input_ac else ''} {input_wave.format(sign='-')}",
             f"rinp sourcep inp {SOURCE_OHM}", f"rinn sourcen inn {SOURCE_OHM}",
             "cloadp outp 0 2p", "cloadn outn 0 2p"]
    for bit in range(4):
        level = vdd if code >> bit & 1 else 0.0
        lines += [f"vtrim{bit} trim{bit} 0 dc {level} pwl(0 0 1u 0 {1e-6 + 10e-9:.9g} {level})",
                  f"rtrim{bit} trim{bit} t{bit} {PIN_OHM}"]
    if test_enable_s == "nudge":
        # test mode from the operating point, nudged by a 1 mv step through the kick capacitor
        lines.append(f"vtest testdrive 0 dc {{vdd}} pwl(0 {vdd} 20u {vdd} 20.01u {vdd + 1e-3})")
    elif test_enable_s is None:
        lines.append("vtest testdrive 0 dc 0")
    else:
        lines.append(f"vtest testdrive 0 dc 0 pwl(0 0 {test_enable_s} 0 {test_enable_s + 10e-9:.9g} {vdd})")
    lines.append(f"rtest testdrive test_en {PIN_OHM}")
    return "\n".join(lines) + "\n"


def counter():
    """The digital core's counter on osc_out, run by Icarus inside ngspice, started by test_en."""
    if not COUNTER.exists():
        raise spice.SimulationError(f"{COUNTER} is missing: run make counter")
    threshold = supply() / 2
    bits = " ".join(f"c{k}" for k in range(15, -1, -1))
    analog = " ".join(f"a{k}" for k in range(15, -1, -1))
    weights = "+".join(f"{1 << k}*v(a{k})" for k in range(16))
    return f"""* counter in the digital core
aosc [osc_out] [osc] core_input
astart [test_en] [start] core_input
.model core_input adc_bridge in_low={threshold} in_high={threshold}
aclock 0 clk tester_clock
.model tester_clock d_osc cntl_array=[-1 1] freq_array=[{CLOCK_HZ:g} {CLOCK_HZ:g}]
vreset resetdrive 0 pwl(0 0 2u 0 2.01u 1)
areset [resetdrive] [rst_n] reset_input
.model reset_input adc_bridge in_low=0.5 in_high=0.5
acounter [osc start rst_n clk] [done {bits}] osc_counter
.model osc_counter d_cosim simulation="ivlng" sim_args=["./counter.vvp"]
adone [done] [done_a] to_analog
acount [{bits}] [{analog}] to_analog
.model to_analog dac_bridge out_low=0 out_high=1
bcount count 0 v={weights}
"""


def link_counter(run_folder):
    # ngspice lowers the case of a path in sim_args, so the model is linked into the run folder
    place = Path(run_folder) / "counter.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(COUNTER)


def test_mode(name, input_wave=""):
    """Self-test at the test code: the count, and V3 and osc_out around it."""
    from ladder import trim
    where = folder(name)
    link_counter(where)
    deck = (head(f"self-test at code {trim.TEST_CODE}") + fixture(trim.TEST_CODE, ENABLE_S, input_ac=False, input_wave=input_wave) + counter()
            + f"""
.control
save v(xdut.xcore.v3p) v(xdut.xcore.v3n) v(osc_out) v(test_en) done_a count
stop when v(done_a) > 0.5
tran {STEP_S} {TEST_STOP_S} 0 {STEP_S}
let last = length(time) - 1
let count_final = floor(v(count)[last] + 0.5)
let done_final = v(done_a)[last]
echo count_final = $&count_final
echo done_final = $&done_final
wrdata oscillation.txt v(xdut.xcore.v3p)-v(xdut.xcore.v3n) v(osc_out)
.endc
.end
""")
    text = spice.run(deck, where, "test_mode", benign=spice.short_reversal(STEP_S))
    found = spice.values(text, ["count_final", "done_final"])
    time, v3, osc = spice.read_table(where / "oscillation.txt", 2)
    return {"count": int(round(found["count_final"])) if found["done_final"] > 0.5 else None,
            "time": np.array(time), "v3": np.array(v3), "osc": np.array(osc)}


def trimmed_code(name="test_mode"):
    """The code that the test procedure picks from the self-test, with everything the bench reports of it."""
    from ladder import measure, trim
    run = test_mode(name)
    result = {"count": run["count"]}
    try:
        started = measure.oscillation(run["time"], run["v3"], run["osc"], ENABLE_S, supply() / 2)
    except measure.MeasureError as error:
        started = None
        print(f"oscillation: {error}", file=sys.stderr)
    result["oscillation"] = started
    if run["count"] is None:
        raise spice.SimulationError("the counter never raised done")
    if started:
        # the counter and the waveform's own edges must agree, whatever the shim reported
        result["count_slip"] = run["count"] - started["count_window_s"] * CLOCK_HZ
        if abs(result["count_slip"]) > 2:
            raise spice.SimulationError(f"the count {run['count']} disagrees with the edges of osc_out "
                                        f"({started['count_window_s'] * CLOCK_HZ:.1f} cycles)")
    result |= trim.code_from_count(run["count"], CLOCK_HZ)
    return result


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def response(code, name, supply_ripple=False):
    """AC response, output noise and idle supply current of the filter trimmed to a code, test mode off.
    With supply_ripple the AC source is on the supply, and only the response is run."""
    where = folder(name)
    if supply_ripple:
        analyses = ""
    else:
        analyses = """noise v(outp,outn) vinp dec 20 10 200k
setplot noise1
wrdata noise.txt onoise_spectrum
destroy all
"""
    idle = "" if supply_ripple else """destroy all
save vsupply#branch
tran 1u 300u
meas tran idle_current avg i(vsupply) from=200u to=300u
echo idd_a = $&idle_current
"""
    deck = (head(f"trimmed filter at code {code}") + fixture(code, None, "ac 1" if supply_ripple else "", not supply_ripple)
            + f"""
.control
{analyses}save outp outn
ac dec 40 10 1meg
wrdata response.txt v(outp)-v(outn)
{idle}.endc
.end
""")
    text = spice.run(deck, where, "response")
    frequency, real, imaginary = _complex_table(where / "response.txt")
    found = {"frequency": frequency, "response": real + 1j * imaginary}
    if not supply_ripple:
        noise_frequency, density = spice.read_table(where / "noise.txt", 1)
        found |= {"noise_frequency": np.array(noise_frequency), "noise": np.array(density),
                  "idd": -spice.values(text, ["idd_a"])["idd_a"]}
    return found


def _complex_table(path):
    """wrdata of one complex vector: frequency, real and imaginary part a row."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows or any(len(row) != 3 for row in rows):
        raise spice.SimulationError(f"{path}: expected frequency, real and imaginary parts")
    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1], table[:, 2]


def growth_run(name="growth"):
    """The negative-conductance ratio M, from the loop's growth after a tiny nudge at the test code."""
    from ladder import measure, trim
    where = folder(name)
    deck = (head(f"self-test growth at code {trim.TEST_CODE}") + fixture(trim.TEST_CODE, "nudge", input_ac=False)
            + """.option vntol=1e-12 abstol=1e-16
.control
save v(xdut.xcore.v2p) v(xdut.xcore.v2n) v(xdut.xcore.v3p) v(xdut.xcore.v3n)
tran 0.1u 600u 20u 0.1u
wrdata growth.txt v(xdut.xcore.v2p)-v(xdut.xcore.v2n) v(xdut.xcore.v3p)-v(xdut.xcore.v3n)
.endc
.end
""")
    spice.run(deck, where, "growth")
    time, v2, v3 = spice.read_table(where / "growth.txt", 2)
    arrays = [trim.array_capacitance(ROOT / f"spice/cap_c{node}.spice", trim.TEST_CODE) for node in (1, 2)]
    return measure.growth(time, v2, v3, arrays[1] / arrays[0])
