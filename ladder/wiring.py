"""Capacitance across each drawn integrator's outputs, its extraction against its schematic target, at 20 kHz
and typical. The target is the schematic with its array's fixed part before the wiring was taken out of it.

    python3 -m ladder.wiring [NODE ...]      after signoff extract, as make wiring runs it
"""

import math
import re
import sys

from . import caparray, spice

ROOT = spice.ROOT
CODES = (0, 8, 15)
FREQUENCY_HZ = 20e3
SUPPLY_V = spice.CORNERS["tt"][2]
# nets that the deck gives every integrator; every other port is an input, held at vcm
SHARED = {"vcm", "vdd", "nbias", "ncas", "pcas", "t0", "t1", "t2", "t3"}
LEAVES = ["bias", "gm_unit", "cmfb"]


class WiringError(RuntimeError):
    pass


def ports(netlist, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", netlist, re.M | re.I)
    if not found:
        raise WiringError(f"no subcircuit {name}")
    return found[1].split()


def net(port, label):
    if port in SHARED:
        return port
    if port == "vss":
        return "0"
    if port in ("outp", "outn", "cmo"):
        return f"{label}_{port}"
    # the common-mode loop is closed as in the filter
    if port == "pgate":
        return f"{label}_cmo"
    return "common"


def deck(netlist, subcircuits, header, codes=CODES):
    """Each subcircuit (label: name) driven by 1 A at 20 kHz from outn into outp, with every code in turn
    set on the trim pins, printing LABEL_CODE, the capacitance across its outputs in farad."""
    lines = ["* capacitance across the integrators' outputs", header, netlist,
             "vsupply vdd 0 dc {vdd}", "xbias nbias ncas pcas vcm vdd 0 bias", "ecommon common 0 vcm 0 1"]
    lines += [f"vtrim{bit} t{bit} 0 dc 0" for bit in range(4)]
    for label, name in subcircuits.items():
        lines += [f"x{label} {' '.join(net(port, label) for port in ports(netlist, name))} {name}",
                  f"i{label} {label}_outn {label}_outp dc 0 ac 1"]
    lines.append(".control")
    for code in codes:
        lines += [f"alter vtrim{bit} dc = {SUPPLY_V if code >> bit & 1 else 0}" for bit in range(4)]
        lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
        for label in subcircuits:
            lines += [f"let {label}_{code} = imag(1 / (v({label}_outp) - v({label}_outn))) / {2 * math.pi * FREQUENCY_HZ:.9g}",
                      f"print {label}_{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, netlist, subcircuits, header, codes=CODES):
    """{label: {code: farad}} across the outputs of each subcircuit."""
    text = spice.run(deck(netlist, subcircuits, header, codes), folder, "wiring", minutes=10)
    names = [f"{label}_{code}" for label in subcircuits for code in codes]
    found = spice.values(text, names)
    return {label: {code: found[f"{label}_{code}".lower()] for code in codes} for label in subcircuits}


def extracted_wiring(netlist, name):
    """Farad of the extraction's own capacitors: across outp and outn, from each to vss, and each in all."""
    body = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise WiringError(f"no subcircuit {name}")
    totals = {"across": 0.0, "outp_vss": 0.0, "outn_vss": 0.0, "outp": 0.0, "outn": 0.0}
    for line in body[1].split("\n"):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        ends, farad = {words[1], words[2]}, spice_number(words[3])
        if ends == {"outp", "outn"}:
            totals["across"] += farad
            continue
        for side in ("outp", "outn"):
            if side in ends:
                totals[side] += farad
                totals[f"{side}_vss"] += farad * (ends == {side, "vss"})
    return totals


def spice_number(word):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.lower())
    if not found:
        raise WiringError(f"{word} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(found[1]) * scale[found[2]]


def node_netlist(node):
    """The leaves, the schematic integN on its target array, and the extraction as integN_extracted."""
    cell = f"integ{node}"
    extraction = ROOT / "build/extracted" / f"{cell}.spice"
    if not extraction.exists():
        raise WiringError(f"{extraction} is missing: run signoff extract signoff/{cell}.toml")
    extracted = re.sub(rf"^(\.subckt\s+|\.ends\s+){cell}\b", rf"\g<1>{cell}_extracted", extraction.read_text(),
                       flags=re.M | re.I)
    target = caparray.netlist(node, caparray.TYPICAL_SCALE)
    leaves = [(ROOT / "spice" / f"{name}.spice").read_text() for name in LEAVES + [cell]]
    return "\n".join(leaves + [target, extracted])


def main(nodes):
    for node in nodes:
        cell = f"integ{node}"
        netlist = node_netlist(node)
        found = measure(ROOT / "build/wiring" / cell, netlist, {"schematic": cell, "extracted": f"{cell}_extracted"},
                        spice.corner_header("tt"))
        wiring = extracted_wiring(netlist, f"{cell}_extracted")
        added = {code: found["extracted"][code] - found["schematic"][code] for code in CODES}
        for code in CODES:
            print(f"{cell} code {code}: schematic {found['schematic'][code] * 1e15:.1f} fF, extracted "
                  f"{found['extracted'][code] * 1e15:.1f} fF, extraction less schematic {added[code] * 1e15:+.1f} fF "
                  f"({added[code] / found['schematic'][code] * 100:+.3f} %)")
        print(f"{cell} wiring capacitors: {wiring['across'] * 1e15:.1f} fF across the pair, "
              f"{wiring['outp_vss'] * 1e15:.1f} and {wiring['outn_vss'] * 1e15:.1f} fF from outp and outn to vss, "
              f"{wiring['outp'] * 1e15:.1f} and {wiring['outn'] * 1e15:.1f} fF on outp and outn to other nets")
        print(f"{cell} WIRING_FARAD for the next arrays: "
              f"{(caparray.WIRING_FARAD[node] + added[8]) * 1e15:.1f}e-15 (now {caparray.WIRING_FARAD[node] * 1e15:.1f}e-15)")


if __name__ == "__main__":
    main([int(word) for word in sys.argv[1:]] or [1, 2, 3])
