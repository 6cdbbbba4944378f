"""Pieces that the command benches share: the filter in its test fixture, the counter, and the runs."""

import hashlib
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from ladder import spice, trim, wiring

ROOT = spice.ROOT
LEVELS = ["spice/orchard_ladder.spice"]
# the drawn integrators, each with the cells that its schematic holds
DRAWN = {"integ1": {"gm_unit", "cmfb", "cap_c1"}, "integ2": {"gm_unit", "cmfb", "cap_c2"},
         "integ3": {"gm_unit", "cmfb", "cap_c3"}}
COUNTER = ROOT / "build/rtl/osc_counter_cosim.vvp"
COUNT_BITS = trim.COUNT_BITS
CLOCK_HZ = 1e6
ENABLE_S = 60e-6
TEST_STOP_S = 4e-3
STEP_S = 0.2e-6
# the integrators must come extracted and the calibration must match the netlist, except in runs
# outside sign-off that take the schematic on purpose
SCHEMATIC_RUN = False
GROWTH_START_S = 600e-6
GROWTH_NUDGE_S = 610e-6
GROWTH_STOP_S = 2.1e-3
SOURCE_OHM = "10k"
PIN_OHM = "1k"
# osc_out's load: the D pin of sky130_fd_sc_hd__dfrtp_1, to which yosys maps the counter's synchroniser
# (2.0 fF in the kit's tt Liberty, 2.1 fF in its ff_100C_1v95), and a 300 um route to the digital core at
# 0.172 fF/um, the stock flow's estimate for signal wires on met1 (52 fF)
OSC_LOAD = "54f"
# each output's load to ground, as the specification gives it
LOAD = "2p"


def folder(name):
    path = Path(os.environ["SIGNOFF_DIR"]) / name if "SIGNOFF_DIR" in os.environ else ROOT / "build/work/benches" / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def head(title):
    """Title, the corner's models, the cells as signoff netlisted them, and the levels above them."""
    cells = spice.signoff_netlist()
    if not SCHEMATIC_RUN:
        extracted_integrators(netlist_texts()[0])
    levels = "".join(f'.include "{ROOT / level}"\n' for level in LEVELS)
    return f"* {title}\n{spice.signoff_header()}{cells}{levels}"


def netlist_texts():
    """signoff's netlist of the cells, then the levels above them."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise spice.SimulationError("SIGNOFF_NETLIST is not set: run this bench through signoff")
    return [Path(path).read_text()] + [(ROOT / level).read_text() for level in LEVELS]


def netlist_fingerprint():
    """SHA-256 of the simulated netlist (signoff's cells and the levels), comments and spacing left out."""
    digest = hashlib.sha256()
    for text in netlist_texts():
        for line in text.lower().split("\n"):
            line = " ".join(line.split("$")[0].split())
            if line and not line.startswith("*"):
                digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def netlist_description():
    cells = re.findall(r"^\.subckt\s+(\S+)", netlist_texts()[0], re.M | re.I)
    return "cells " + " ".join(cells) + " from signoff's netlist; levels " + " ".join(LEVELS)


def check_calibration():
    """The procedure's calibration must come from the netlist that is simulated now."""
    found = json.loads((ROOT / "ladder/calibration.json").read_text())
    if found.get("netlist_sha256") != netlist_fingerprint():
        raise spice.SimulationError("ladder/calibration.json was fitted on another netlist: run make calibrate")


def extracted_integrators(netlist):
    """Every drawn integrator must come as its extraction: one flat subcircuit holding the wiring
    capacitance."""
    for cell, children in DRAWN.items():
        found = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
        if not found:
            raise spice.SimulationError(f"the netlist holds no {cell}: its layout must be listed and extracted")
        lines = [line.split() for line in found[1].lower().split("\n")[1:] if line.strip() and not line.startswith("*")]
        if any(words[0].startswith("x") and children & set(words) for words in lines):
            raise spice.SimulationError(f"{cell} is its schematic, not its extracted layout")
        if not any(words[0].startswith("c") for words in lines):
            raise spice.SimulationError(f"{cell} holds no wiring capacitance: it is not an extraction")


def output_load():
    """Each output's load to ground: 2 pF, or the bench's cload (signoff sim ... --at cload=1.5p)."""
    word = os.environ.get("SIGNOFF_CLOAD", LOAD)
    try:
        farad = wiring.spice_number(word)
    except wiring.WiringError:
        raise spice.SimulationError(f"the output load {word!r} is not a capacitance") from None
    if not 0 < farad <= 100e-12:
        raise spice.SimulationError(f"the output load {word!r} lies outside 0 to 100 pF")
    return word


def fixture(code, test_enable_s=None, vdd_ac="", input_ac=True, input_wave=""):
    """The filter driven from 10 kohm around its own vcm, each output loaded with 2 pF (output_load),
    osc_out with the counter's input and its route, and the trim and test_en pins driven through
    1 kohm with 10 ns edges."""
    vdd = supply()
    load = output_load()
    lines = [f"vsupply vdd 0 dc {{vdd}} {vdd_ac}",
             "xdut inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out vdd 0 orchard_ladder",
             "* driving stage around vcm, which it only senses",
             "ecommon common 0 vcm 0 1",
             f"vinp sourcep common dc 0 {'ac 0.5' if input_ac else ''} {input_wave.format(sign='')}",
             f"vinn sourcen common dc 0 {'ac 0.5 180' if input_ac else ''} {input_wave.format(sign='-')}",
             f"rinp sourcep inp {SOURCE_OHM}", f"rinn sourcen inn {SOURCE_OHM}",
             f"cloadp outp 0 {load}", f"cloadn outn 0 {load}", f"cosc osc_out 0 {OSC_LOAD}"]
    for bit in range(4):
        level = vdd if code >> bit & 1 else 0.0
        lines += [f"vtrim{bit} trim{bit} 0 dc {level} pwl(0 0 1u 0 {1e-6 + 10e-9:.9g} {level})",
                  f"rtrim{bit} trim{bit} t{bit} {PIN_OHM}"]
    if test_enable_s is None:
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
    bits = " ".join(f"c{k}" for k in range(COUNT_BITS - 1, -1, -1))
    analog = " ".join(f"a{k}" for k in range(COUNT_BITS - 1, -1, -1))
    weights = "+".join(f"{1 << k}*v(a{k})" for k in range(COUNT_BITS))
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
    if not SCHEMATIC_RUN:
        check_calibration()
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
    result |= trim.code_from_count(run["count"], CLOCK_HZ, trim.BAND_20K, COUNT_BITS)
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
save vsupply#branch outp outn
tran 1u 300u
meas tran idle_current avg i(vsupply) from=200u to=300u
let difference = v(outp) - v(outn)
meas tran output_offset avg difference from=200u to=300u
echo idd_a = $&idle_current
echo offset_v = $&output_offset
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
    frequency, response = spice.read_complex_table(where / "response.txt")
    found = {"frequency": frequency, "response": response}
    if not supply_ripple:
        noise_frequency, density = spice.read_table(where / "noise.txt", 1)
        idle = spice.values(text, ["idd_a", "offset_v"])
        found |= {"noise_frequency": np.array(noise_frequency), "noise": np.array(density),
                  "idd": -idle["idd_a"], "offset": idle["offset_v"]}
    return found


def trimmed_edge(code, name):
    """The -1 dB frequency of the filter trimmed to a code, test mode off."""
    from ladder import measure
    run = response(code, name)
    return measure.edge(run["frequency"], 20 * np.log10(np.abs(run["response"])))


def edited_header(path, edits):
    """A copy of signoff's header for this corner and sample at path, with each (pattern, line) edit made
    on exactly one line."""
    original = Path(spice.signoff_header().split('"')[1])
    text = original.read_text()
    for pattern, line in edits:
        text, count = re.subn(pattern, line, text, flags=re.M | re.I)
        if count != 1:
            raise spice.SimulationError(f"{original}: {pattern!r} matches {count} lines, not one")
    path = Path(path)
    if path.resolve() == original.resolve():
        raise spice.SimulationError(f"{path}: an edited header must not replace signoff's own")
    path.write_text(text)
    return path


def loss_replica():
    """A copy of the test-mode loss as netlisted in the top level, its switches on, biased at vcm, with an
    AC source across it for its conductance."""
    text = (ROOT / "spice/orchard_ladder.spice").read_text()
    found = re.search(r"^\* test-mode loss\n(.*?)\n\n", text, re.M | re.S)
    if not found:
        raise spice.SimulationError("spice/orchard_ladder.spice holds no test-mode loss")
    names = {"v2p": "replica_p", "v2n": "replica_n", "test_en": "vdd", "test_enb": "0", "vdd": "vdd", "vss": "0"}
    lines = []
    for line in found[1].split("\n"):
        if line.startswith("*") or not line.strip():
            continue
        words = line.split()
        model = next(k for k, word in enumerate(words) if word.startswith("sky130_") or word == "tgate")
        nodes = [names.get(node, f"replica_{node}") for node in words[1:model]]
        lines.append(" ".join([f"{words[0]}_replica"] + nodes + words[model:]))
    if not any("res_high_po" in line for line in lines):
        raise spice.SimulationError("the test-mode loss holds no resistor")
    return ("* replica of the test-mode loss\n" + "\n".join(lines)
            + "\nereplica_n replica_n 0 vcm 0 1\nvreplica replica_p replica_n dc 0 ac 1\n")


def growth_run(name="growth"):
    """M, negres's conductance over the test-mode loss, from the loop's growth at the test code:
    sigma = (M - 1) G / (2 C1). G is the conductance of a replica of the loss in the same run, and C1
    the netlisted array alone, without the node's parasitics. A loop that decays gives M below 1, and a
    dead negres about 0.

    Test mode starts from the normal-mode operating point, which always converges, while a switched
    resistor damps V2 through 20 pF (20 us). The damping carries no DC current, so the loop settles at
    its own test-mode equilibrium by the time the record starts. It is then nudged differentially by
    opposite 50 mV steps from 1 kohm through 10 fF into each side of V2, about 0.2 mV across C1. The
    capacitors stay in place from the start, so the nudge leaves the equilibrium where it was.
    """
    from ladder import measure, trim
    where = folder(name)
    deck = (head(f"self-test growth at code {trim.TEST_CODE}")
            + fixture(trim.TEST_CODE, 20e-6, input_ac=False)
            + loss_replica() + f"""* damping of the bench, off before the record starts
sdamp xdut.xcore.v2p damp_middle damp_control 0 damper
cdamp damp_middle xdut.xcore.v2n 20p
vdamp damp_control 0 pwl(0 1 {GROWTH_START_S:.9g} 1 {GROWTH_START_S + 100e-9:.9g} 0)
.model damper sw vt=0.5 vh=0.1 ron=1meg roff=1e15
* differential nudge of the bench
vnudgep nudge_drivep 0 dc 0 pwl(0 0 {GROWTH_NUDGE_S:.9g} 0 {GROWTH_NUDGE_S + 10e-9:.9g} 0.05)
vnudgen nudge_driven 0 dc 0 pwl(0 0 {GROWTH_NUDGE_S:.9g} 0 {GROWTH_NUDGE_S + 10e-9:.9g} -0.05)
rnudgep nudge_drivep nudgep {PIN_OHM}
rnudgen nudge_driven nudgen {PIN_OHM}
cnudgep nudgep xdut.xcore.v2p 10f
cnudgen nudgen xdut.xcore.v2n 10f
.option vntol=1e-12 abstol=1e-16
.control
save v(xdut.xcore.v2p) v(xdut.xcore.v2n) v(xdut.xcore.v3p) v(xdut.xcore.v3n) vreplica#branch
* the replica's conductance from ac. read from the transient, its 1.5 na came out several times too
* large, because the solver's voltage tolerance spans a current that large in the switch at its end.
ac lin 1 1 1
let loss_s = -real(vreplica#branch)
echo loss_s = $&loss_s
tran 0.1u {GROWTH_STOP_S:.9g} {GROWTH_START_S:.9g} 0.1u
wrdata growth.txt v(xdut.xcore.v2p)-v(xdut.xcore.v2n) v(xdut.xcore.v3p)-v(xdut.xcore.v3n)
.endc
.end
""")
    text = spice.run(deck, where, "growth")
    loss = spice.values(text, ["loss_s"])["loss_s"]
    if not loss > 0:
        raise spice.SimulationError(f"the replica of the loss reads {loss:g} S")
    time, v2, v3 = spice.read_table(where / "growth.txt", 2)
    arrays = [trim.array_capacitance(ROOT / f"spice/cap_c{node}.spice", trim.TEST_CODE) for node in (1, 2)]
    try:
        sigma, _ = measure.growth_rate(time, v2, v3, arrays[1] / arrays[0])
    except measure.MeasureError as no_growth:
        try:
            sigma, _ = measure.decay_rate(time, v2, v3, arrays[1] / arrays[0])
        except measure.MeasureError:
            raise no_growth from None
    return measure.negative_conductance_ratio(sigma, arrays[0], loss)
