"""Self-test and trim, the model's block simulations at that code, the model's figures, and the
transistors' trimmed -1 dB frequency against the model's.

With --code the self-test is left out and the blocks are simulated at that code, for records at other
temperatures from one trim. --response then adds the transistors' response at that code.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import common, model_decks
from ladder import measure, model, spice, trim

STOPBAND_HZ = 120e3
NOISE_FIT_HZ = (100.0, 200e3)


def _phase_deg(frequency, gm, at_hz=model.PHASE_HZ):
    """Excess phase at at_hz, against the sign that gm has at the lowest frequency."""
    return float(np.interp(at_hz, frequency, np.degrees(np.angle(gm * np.sign(gm[0].real)))))


def _noise(path):
    frequency, density = spice.read_table(path, 1)
    return np.array(frequency), np.array(density) ** 2


def noise_share(noise, units):
    """A unit's input-referred density when every unit on a node takes an equal share of the node's
    noise current."""
    return np.asarray(noise) / sum(unit["count"] * unit["gm_s"] ** 2 for unit in units)


def fit_noise(frequency, density, band=NOISE_FIT_HZ):
    """(thermal, flicker) of density = thermal + flicker / f, fitted in relative error over the band."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3 or not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise model.ModelError("the noise spectrum does not cover its fit's band with finite densities")
    weights = 1 / density[inside]
    terms = np.stack([weights, weights / frequency[inside]], axis=1)
    (thermal, flicker), *_ = np.linalg.lstsq(terms, np.ones(inside.sum()), rcond=None)
    return float(thermal), float(flicker)


def node_blocks(code, units):
    """Each node's admittance and noise current, the gm and phase of each unit that drives it, and the
    transfer and noise of each path from a state (or the input) to a pair."""
    nodes = []
    for state in (model_decks.INPUT,) + tuple(model_decks.STATES.values()):
        deck, ports, paths = model_decks.node_deck(state, code)
        where = common.folder(f"model_node_{state}")
        spice.run(deck, where, "node")
        for name, _, _ in paths:
            unit = next(unit for unit in units if unit["name"] == name)
            frequency, path = spice.read_complex_table(where / f"path_{name}.txt")
            noise_frequency, noise = _noise(where / f"path_noise_{name}.txt")
            unit |= {"path_frequency_hz": frequency.tolist(), "path_real": path.real.tolist(),
                     "path_imaginary": path.imag.tolist(), "path_noise_frequency_hz": noise_frequency.tolist(),
                     "path_noise_v2_per_hz": noise.tolist()}
        if state == model_decks.INPUT:
            continue

        frequency, admittance = spice.read_complex_table(where / "admittance.txt")
        noise_frequency, noise = _noise(where / "noise.txt")
        nodes.append({"name": state, "frequency_hz": frequency.tolist(),
                      "conductance_s": admittance.real.tolist(),
                      "capacitance_f": (admittance.imag / (2 * np.pi * frequency)).tolist(),
                      "noise_frequency_hz": noise_frequency.tolist(), "noise_a2_per_hz": noise.tolist()})
        driving = [unit for unit in units if unit["node"] == state]
        if sorted(unit["port"] for unit in driving) != sorted(ports):
            raise spice.SimulationError(f"the deck of {state} drives {ports}, not the units' pairs")
        for unit in driving:
            frequency, current = spice.read_complex_table(where / f"gm_{unit['port']}.txt")
            if np.sign(current[0].real) != unit["crossed"]:
                raise spice.SimulationError(f"{unit['name']} reads {'plus' if unit['crossed'] < 0 else 'minus'} "
                                            "in its deck, against its netlist")
            unit["gm_s"] = abs(float(current[0].real)) / unit["count"]
            unit["phase_deg"] = _phase_deg(frequency, current)
        share = noise_share(noise, driving)
        for unit in driving:
            unit["noise_frequency_hz"] = noise_frequency.tolist()
            unit["noise_v2_per_hz"] = share.tolist()

    # a pair that reads its state through other parts must have had its path measured
    direct = model_decks.state_nets()
    for unit in units:
        net = model_decks.integrators()[unit["cell"]][1][unit["port"]]
        if net not in direct.get(unit["reads"], ()) and "path_real" not in unit:
            raise spice.SimulationError(f"{unit['name']} reaches {unit['reads']} through parts whose path no deck took")
    return nodes


def lone_unit():
    """gm, phase, output conductance and capacitance, input capacitance and input-referred noise of
    one schematic unit, with a thermal and a flicker term fitted to its noise."""
    where = common.folder("model_unit")
    spice.run(model_decks.unit_deck(), where, "unit")
    frequency, gm = spice.read_complex_table(where / "gm.txt")
    _, output = spice.read_complex_table(where / "output.txt")
    _, input_admittance = spice.read_complex_table(where / "input.txt")
    noise_frequency, noise = _noise(where / "noise.txt")
    gm_low = abs(float(gm[0].real))
    referred = noise / gm_low ** 2
    thermal, flicker = fit_noise(noise_frequency, referred)
    at = np.argmin(abs(frequency - model.PHASE_HZ))
    return {"gm_s": gm_low, "phase_deg": _phase_deg(frequency, gm),
            "output_conductance_s": float(output[0].real),
            "output_capacitance_f": float(output[at].imag / (2 * np.pi * frequency[at])),
            "input_capacitance_f": float(input_admittance[at].imag / (2 * np.pi * frequency[at])),
            "thermal_v2_per_hz": float(thermal), "flicker_v2": float(flicker),
            "noise_frequency_hz": noise_frequency.tolist(), "noise_v2_per_hz": referred.tolist()}


def arrays(codes):
    where = common.folder("model_arrays")
    deck, names = model_decks.array_deck(codes)
    found = spice.values(spice.run(deck, where, "arrays"), [f"{name}_farad" for name in names])
    return {name: found[f"{name}_farad"] for name in names}


def mismatch():
    """Relative sigma of gm over separate units under mismatch, and the units' gm."""
    where = common.folder("model_mismatch")
    count = model_decks.MISMATCH_UNITS
    found = spice.values(spice.run(model_decks.mismatch_deck(where, count), where, "mismatch"),
                         [f"unit{k}_gm" for k in range(count)])
    gm = np.array([found[f"unit{k}_gm"] for k in range(count)])
    if np.any(gm <= 0):
        raise spice.SimulationError("a unit under mismatch has no gm")
    return float(np.std(gm, ddof=1) / np.mean(gm)), gm.tolist()


def bias_mismatch(batches=model_decks.BIAS_BATCHES, count=model_decks.BIAS_BATCH):
    """Relative sigma of gm over units that each have a bias block of their own, under mismatch. The
    biases are run in small decks, because a deck of sixty takes seven times as long as six of ten."""
    gm = []
    for batch in range(batches):
        where = common.folder(f"model_bias_mismatch_{batch}")
        seed = model_decks.MISMATCH_SEED + 1 + batch
        found = spice.values(spice.run(model_decks.bias_mismatch_deck(where, count, seed), where, "bias_mismatch"),
                             [f"unit{k}_gm" for k in range(count)])
        gm += [found[f"unit{k}_gm"] for k in range(count)]
    gm = np.array(gm)
    if np.any(gm <= 0):
        raise spice.SimulationError("a unit with its own bias has no gm under mismatch")
    return float(np.std(gm, ddof=1) / np.mean(gm))


def common_sigma(separate, shared):
    """The spread that every unit on one bias shares, from the spread of units on biases of their own and
    of units on one bias: the two add in power."""
    separate, shared = model._finite(separate, "the separate spread"), model._finite(shared, "the shared spread")
    if separate <= shared:
        raise model.ModelError(f"units on separate biases spread by {separate:.3g}, no more than on one bias "
                               f"({shared:.3g}), so the decks resolve no shared part")
    return math.sqrt(separate ** 2 - shared ** 2)


def array_mismatch(code, copies=model_decks.ARRAY_COPIES):
    """Sigma in farads of each node's trim array at a code, over separate copies under mismatch."""
    where = common.folder("model_array_mismatch")
    deck, names = model_decks.array_deck([code], copies)
    deck = deck.replace(spice.signoff_header(), model_decks.mismatch_header(where, model_decks.ARRAY_SEED))
    found = spice.values(spice.run(deck, where, "array_mismatch"), [f"{name}_farad" for name in names])
    spread = {}
    for node, state in zip((1, 2, 3), model.STATES):
        values = np.array([found[f"c{node}_{code}_{copy}_farad"] for copy in range(copies)])
        if np.any(values <= 0):
            raise spice.SimulationError(f"a copy of cap_c{node} has no capacitance under mismatch")
        spread[state] = float(np.std(values, ddof=1))
    return spread


def blocks(code):
    """Every block parameter of the model at a code, as bench model writes it."""
    units = model_decks.units()
    parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": os.environ.get("SIGNOFF_TEMP", ""),
                  "vdd": common.supply(), "code": code}
    parameters["nodes"] = node_blocks(code, units)
    parameters["units"] = units
    parameters["lone_unit"] = lone_unit()
    parameters["arrays_f"] = arrays(sorted({code, trim.TEST_CODE}))
    parameters["gm_sigma"], parameters["mismatch_gm_s"] = mismatch()
    parameters["separate_bias_gm_sigma"] = bias_mismatch()
    parameters["common_gm_sigma"] = common_sigma(parameters["separate_bias_gm_sigma"], parameters["gm_sigma"])
    parameters["array_sigma_f"] = array_mismatch(code)
    parameters["mismatch"] = {"units": model_decks.MISMATCH_UNITS, "seed": model_decks.MISMATCH_SEED,
                              "separate_biases": model_decks.BIAS_BATCHES * model_decks.BIAS_BATCH,
                              "array_copies": model_decks.ARRAY_COPIES}
    return parameters


def figures(parameters, ladder):
    """The model's own figures and the block figures behind them."""
    found = {}
    for unit in parameters["units"]:
        name = unit["name"].replace(".", "_")
        found[f"gm_{name}_na"] = unit["gm_s"] * 1e9
        found[f"phase_{name}_deg"] = unit["phase_deg"]
        if "path_real" in unit:
            path = np.array(unit["path_real"]) + 1j * np.array(unit["path_imaginary"])
            found[f"path_{name}_deg"] = _phase_deg(np.array(unit["path_frequency_hz"]), path)
    code = parameters["code"]
    for node in parameters["nodes"]:
        name = node["name"].lower()
        at = int(np.argmin(abs(np.array(node["frequency_hz"]) - model.PHASE_HZ)))
        driving = [unit["gm_s"] for unit in parameters["units"] if unit["node"] == node["name"]]
        found[f"c_{name}_pf"] = node["capacitance_f"][at] * 1e12
        found[f"g_{name}_ns"] = node["conductance_s"][0] * 1e9
        found[f"node_gain_{name}_db"] = 20 * math.log10(np.mean(driving) / node["conductance_s"][0])
    for cell in (1, 2, 3):
        found[f"c{cell}_array_pf"] = parameters["arrays_f"][f"c{cell}_{code}"] * 1e12
    unit = parameters["lone_unit"]
    found |= {"unit_gm_na": unit["gm_s"] * 1e9, "unit_phase_deg": unit["phase_deg"],
              "unit_gain_db": 20 * math.log10(unit["gm_s"] / unit["output_conductance_s"]),
              "unit_input_ff": unit["input_capacitance_f"] * 1e15,
              "unit_thermal_nv": math.sqrt(unit["thermal_v2_per_hz"]) * 1e9,
              "unit_flicker_1k_nv": math.sqrt(unit["flicker_v2"] / 1e3) * 1e9,
              "gm_sigma_pct": parameters["gm_sigma"] * 100}

    noise_frequency = np.array(parameters["nodes"][0]["noise_frequency_hz"])
    capacitance_sigma = {}
    for node in parameters["nodes"]:
        at = int(np.argmin(abs(np.array(node["frequency_hz"]) - model.PHASE_HZ)))
        capacitance_sigma[node["name"]] = parameters["array_sigma_f"][node["name"]] / node["capacitance_f"][at]
        found[f"c_sigma_{node['name'].lower()}_pct"] = capacitance_sigma[node["name"]] * 100
    found["separate_bias_gm_sigma_pct"] = parameters["separate_bias_gm_sigma"] * 100
    found["common_gm_sigma_pct"] = parameters["common_gm_sigma"] * 100
    edge_sigma, count_sigma = ladder.mismatch(parameters["gm_sigma"], parameters["common_gm_sigma"], capacitance_sigma)
    found |= {"f1db_khz": ladder.swept_edge() / 1e3, "gain_error_db": ladder.gain_error_db(),
              "stopband_db": float(ladder.gain_db([STOPBAND_HZ])[0]),
              "noise_uvrms": ladder.integrated_noise(noise_frequency) * 1e6,
              "edge_sigma_pct": edge_sigma * 100, "count_error_sigma_pct": count_sigma * 100}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--code", type=int, help="simulate the blocks at this code, with no self-test")
    parser.add_argument("--response", action="store_true", help="with --code, the transistors' response too")
    args = parser.parse_args(argv)
    if args.code is not None and not 0 <= args.code <= 15:
        parser.error("the code runs from 0 to 15")
    if args.response and args.code is None:
        parser.error("--response goes with --code")

    try:
        if args.code is None:
            found = common.trimmed_code("model_test_mode")
            code = found["code"]
            common.say("count", found["count"])
            common.say("code", code)
            common.say("predicted_khz", found["predicted_hz"] / 1e3)
        else:
            code = args.code
            common.say("code", code)

        parameters = blocks(code)
        path = Path(common.folder(".")) / "model_parameters.json"
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        ladder = model.from_parameters(parameters)
        for name, value in figures(parameters, ladder).items():
            common.say(name, value)

        if args.code is None or args.response:
            run = common.response(code, "model_response")
            frequency, gain = run["frequency"], 20 * np.log10(np.abs(run["response"]))
            edge = measure.edge(frequency, gain)
            common.say("transistor_f1db_khz", edge / 1e3)
            common.say("transistor_stopband_db", measure.gain_at(frequency, gain, STOPBAND_HZ))
            common.say("transistor_noise_uvrms", measure.integrated_noise(run["noise_frequency"], run["noise"]) * 1e6)
            common.say("f1db_error_pct", abs(ladder.swept_edge(frequency) - edge) / edge * 100)
    except (spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
