"""Block decks of the model: each node with everything on it, a lone unit, the arrays, and units under
mismatch. Each deck's parts are read from the netlists, so the decks follow the circuit."""

import re
from pathlib import Path

from benches import common
from ladder import spice

# the integrator that drives each state, and the state that each integrator drives
STATES = {"integ1": "V2", "integ2": "V3", "integ3": "V4"}
CONTROL = {"vdd", "vss", "vcm", "nbias", "ncas", "pcas", "test_en", "test_enb", "t0", "t1", "t2", "t3"}
LOOP_PORTS = {"cmo", "pgate"}
OUTPUTS = ("outp", "outn")
SWEEP = "dec 40 10 1meg"
NOISE_SWEEP = "dec 20 10 200k"
INPUT = "input"
# the fixture's lines that drive the input
SOURCE = ("ecommon", "vinp", "vinn", "rinp", "rinn")
MISMATCH_SEED = 11
MISMATCH_UNITS = 100
# separate biases in decks of BIAS_BATCH, seeds from MISMATCH_SEED + 1, and the arrays' copies
BIAS_BATCHES = 6
BIAS_BATCH = 10
ARRAY_COPIES = 20
ARRAY_SEED = 31


class NetlistError(spice.SimulationError):
    pass


def elements(text, name):
    """(ports, [(instance, nets, model, settings)]) of one subcircuit in a netlist's text."""
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise NetlistError(f"no subcircuit {name}")
    parts = []
    for line in found[2].split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() == "x":
            settings = next((k for k, word in enumerate(words) if "=" in word), len(words))
            parts.append((words[0], words[1:settings - 1], words[settings - 1], words[settings:]))
        elif words[0][0].lower() in "cr":
            parts.append((words[0], words[1:3], words[0][0].lower(), words[3:]))
        else:
            raise NetlistError(f"{name}: can't read {line.strip()!r}")
    return found[1].split(), parts


def top():
    return elements((common.ROOT / "spice/orchard_ladder.spice").read_text(), "ladder_core")


def schematic(cell):
    return elements((common.ROOT / f"spice/{cell}.spice").read_text(), cell)


def input_ports(ports):
    """The differential input pairs of an integrator, in port order: (p, n) of every port that is not an
    output, a control or a common-mode loop port."""
    inputs = [port for port in ports if port not in CONTROL | LOOP_PORTS and port not in OUTPUTS]
    if len(inputs) % 2:
        raise NetlistError(f"the inputs {inputs} do not pair up")
    return list(zip(inputs[::2], inputs[1::2]))


def integrators():
    """{cell: (instance, {port: net})} of the integrators in the top level."""
    found = {}
    for instance, nets, model, _ in top()[1]:
        if model in STATES:
            ports = schematic(model)[0]
            if len(ports) != len(nets):
                raise NetlistError(f"{instance} has {len(nets)} nets for the {len(ports)} ports of {model}")
            found[model] = (instance, dict(zip(ports, nets)))
    if set(found) != set(STATES):
        raise NetlistError(f"the top level holds the integrators {sorted(found)}, not {sorted(STATES)}")
    return found


def state_nets():
    """{state: (p, n)}, from the outputs of the integrators."""
    return {STATES[cell]: (ports["outp"], ports["outn"]) for cell, (_, ports) in integrators().items()}


def source(net, test_mode=False):
    """(state or 'input', sign) that a net carries, through the gates that are on in that mode. In test
    mode a net may reach vcm instead, and then gives ('vcm', 0)."""
    enable = "test_en" if test_mode else "test_enb"
    gates = [nets for _, nets, model, _ in top()[1] if model == "tgate" and nets[2] == enable]
    states = {net: (state, sign) for state, pair in state_nets().items() for net, sign in zip(pair, (1, -1))}
    pins = dict(zip(top()[0][:2], (1, -1)))
    seen, reach = {net}, [net]
    while reach:
        here = reach.pop()
        if here in states:
            return states[here]
        if here in pins:
            return INPUT, pins[here]
        if here == "vcm" and test_mode:
            return "vcm", 0
        for a, b, *_ in gates:
            for near, far in ((a, b), (b, a)):
                if near == here and far not in seen:
                    seen.add(far)
                    reach.append(far)
    raise NetlistError(f"{net} reaches no state and no input pin in {'test' if test_mode else 'normal'} mode")


def units():
    """Every input pair of an integrator: the state it reads in normal mode (with its sign), how many
    units share it and their own sign (crossed units read minus), and whether it is one of the two
    units of the self-test's tau, 2 tau loop."""
    found = []
    for cell, (_, ports) in integrators().items():
        cell_ports, parts = schematic(cell)
        for p, n in input_ports(cell_ports):
            crossed = [+1 if nets[:2] == [p, n] else -1 for _, nets, model, _ in parts
                       if model == "gm_unit" and set(nets[:2]) == {p, n}]
            if not crossed or len(set(crossed)) > 1:
                raise NetlistError(f"{cell}: the units on {p}, {n} are missing or not all one way round")
            state, sign = source(ports[p])
            if source(ports[n]) != (state, -sign):
                raise NetlistError(f"{cell}: {p} and {n} do not carry the two sides of one state")
            found.append({"name": f"{cell}.{p[:-1] if p.endswith('p') else p}", "cell": cell, "port": p,
                          "node": STATES[cell], "reads": state, "sign": sign * crossed[0], "crossed": crossed[0],
                          "count": len(crossed), "live": source(ports[p], test_mode=True)[0] != "vcm"})
    for unit in found:
        unit["loop"] = unit["live"] and unit["reads"] != unit["node"] and any(
            other["live"] and other["node"] == unit["reads"] and other["reads"] == unit["node"] for other in found)
    return found


def _loads(state):
    """The top level's parts on a state (or on the input pins), other than its integrators: those that
    touch its nets, and through them every net short of a control net or another state."""
    nets = state_nets() | {INPUT: tuple(top()[0][:2])}
    others = {net for name, pair in nets.items() if name not in (state, INPUT) for net in pair}
    reached, parts = set(nets[state]), []
    grown = True
    while grown:
        grown = False
        for part in top()[1]:
            instance, part_nets, model, _ = part
            if model in STATES or part in parts or not reached & set(part_nets):
                continue
            parts.append(part)
            for net in part_nets:
                if net not in CONTROL | others | reached:
                    reached.add(net)
                    grown = True
    return parts, reached, others


def _line(instance, nets, model, settings):
    """A part as a netlist line. A plain capacitor or resistor carries no model name."""
    kind = [] if model in ("c", "r") else [model]
    return " ".join([instance] + ["0" if net == "vss" else net for net in nets] + kind + settings)


def _controls(code):
    """Supply, bias, test_en low, the trim code and the hold level, driven as in the filter's fixture."""
    vdd = common.supply()
    lines = ["vsupply vdd 0 dc {vdd}"]
    for instance, nets, model, settings in top()[1]:
        if model not in STATES and nets and set(nets) <= CONTROL:
            lines.append(_line(instance, nets, model, settings))
    lines += ["vtest testdrive 0 dc 0", f"rtest testdrive test_en {common.PIN_OHM}"]
    for bit in range(4):
        lines += [f"vtrim{bit} trim{bit} 0 dc {vdd if code >> bit & 1 else 0.0}",
                  f"rtrim{bit} trim{bit} t{bit} {common.PIN_OHM}"]
    return lines + ["* held nets sit at vcm", "ehold hold 0 vcm 0 1"]


def unit_name(cell, port):
    return f"{cell}.{port[:-1] if port.endswith('p') else port}"


def node_deck(state, code, sweep=SWEEP, noise=True):
    """One state node at a code, or the input: the node's integrator with every input on a source of its
    own, the top level's parts on the node, and the inputs of every integrator that reads the node,
    those integrators' outputs held. The node is held at vcm, or driven differentially for its
    admittance. The input is driven as in the fixture. Where a reading pair reaches the node through
    other parts (the gates that test_en switches), the deck takes that path's transfer and its noise at
    the pair. sweep is the AC sweep, and noise=False leaves the noise runs out. Returns the deck, the
    node's driven pairs and the paths as (unit, p, n)."""
    found = integrators()
    p, n = (state_nets() | {INPUT: tuple(top()[0][:2])})[state]
    parts, reached, others = _loads(state)
    lines = _controls(code)

    drives = []
    if state != INPUT:
        cell = next(name for name, node in STATES.items() if node == state)
        instance, ports = found[cell]
        names = schematic(cell)[0]
        drives = input_ports(names)
        mapped = {port: f"drive_{port}" for pair in drives for port in pair}
        mapped |= {"outp": p, "outn": n, "cmo": f"{instance}_cmo", "pgate": f"{instance}_cmo"}
        lines.append(f"* {cell} driving {state}")
        lines.append(_line(f"{instance}_node", [mapped.get(port, ports[port]) for port in names], cell, []))
        for a, b in drives:
            lines += [f"vdrive_{a} drive_{a} hold dc 0 ac 0", f"vdrive_{b} drive_{b} hold dc 0 ac 0 180"]

    lines.append(f"* inputs that read {state}, their outputs held")
    paths = []
    for reader, (reader_instance, reader_ports) in found.items():
        reader_names = schematic(reader)[0]
        pairs = [(a, b) for a, b in input_ports(reader_names) if reader_ports[a] in reached]
        if not pairs:
            continue
        paths += [(unit_name(reader, a), reader_ports[a], reader_ports[b]) for a, b in pairs
                  if {reader_ports[a], reader_ports[b]} != {p, n}]
        name = f"{reader_instance}_reads"
        nets = []
        for port in reader_names:
            net = reader_ports[port]
            if port in OUTPUTS:
                net = f"{name}_{port}"
            elif port in LOOP_PORTS:
                net = f"{name}_cmo"
            elif port not in CONTROL and net not in reached:
                net = "hold"
            nets.append(net)
        lines += [_line(name, nets, reader, []),
                  f"vheld_{name}_p {name}_outp hold dc 0", f"vheld_{name}_n {name}_outn hold dc 0"]

    lines.append(f"* the top level's parts on {state}")
    for instance, part_nets, model, settings in parts:
        lines.append(_line(instance, ["hold" if net in others else net for net in part_nets], model, settings))
    fixture = common.fixture(code).split("\n")
    if state == "V4":
        lines.append("* the fixture's loads")
        lines += [line.replace("outp", p).replace("outn", n) for line in fixture if line.startswith("cload")]

    if state == INPUT:
        lines.append("* the fixture's source")
        lines += [line.replace("ac 0.5", "ac 0") for line in fixture if line.split()[:1] and line.split()[0] in SOURCE]
        node_sources = ("vinp", "vinn")
    else:
        lines += [f"vnodep {p} hold dc 0 ac 0", f"vnoden {n} hold dc 0 ac 0 180",
                  "* (ip - in) / 2 as a voltage, for .noise",
                  "hsensep sensep 0 vnodep 0.5", "hsensen sensen 0 vnoden 0.5"]
        node_sources = ("vnodep", "vnoden")

    saved = " ".join([f"{source}#branch" for source in node_sources] + [f"v({net})" for _, a, b in paths for net in (a, b)])
    control = [f"save {saved}"] + [f"alter {source} acmag = 0.5" for source in node_sources] + [f"ac {sweep}"]
    if state != INPUT:
        control += ["let admittance = -(vnodep#branch - vnoden#branch) / 2", "wrdata admittance.txt admittance"]
    for unit, a, b in paths:
        control += [f"let path = v({a}) - v({b})", f"wrdata path_{unit}.txt path"]
    control += ["destroy all"] + [f"alter {source} acmag = 0" for source in node_sources]
    for a, b in drives:
        control += [f"alter vdrive_{a} acmag = 0.5", f"alter vdrive_{b} acmag = 0.5", f"ac {sweep}",
                    "let gm = (vnodep#branch - vnoden#branch) / 2", f"wrdata gm_{a}.txt gm", "destroy all",
                    f"alter vdrive_{a} acmag = 0", f"alter vdrive_{b} acmag = 0"]

    # the node held, for the noise current into it and the noise that each path brings to its pair
    if noise:
        probe = f"vdrive_{drives[0][0]}" if drives else node_sources[0]
        control += ["save all", f"alter {probe} acmag = 0.5"]
        outputs = ([("noise.txt", "v(sensep, sensen)")] if drives else []) + [
            (f"path_noise_{unit}.txt", f"v({a}, {b})") for unit, a, b in paths]
        for name, output in outputs:
            control += [f"noise {output} {probe} {NOISE_SWEEP}", "setplot noise1", f"wrdata {name} onoise_spectrum",
                        "destroy all"]
    title = f"model block: {'the input' if state == INPUT else f'node {state}'} at code {code}"
    return (common.head(title) + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"), \
        [a for a, _ in drives], paths


def _unit(name, inputs, outputs, bias=""):
    """A gm_unit whose outputs reach their held nets through ammeters, with a cmfb of its own for its
    load gates, as in its integrator. bias names the bias block whose nets it takes (nbias{bias} ...)."""
    return [f"x{name} {inputs[0]} {inputs[1]} {name}_p {name}_n {name}_gate nbias{bias} ncas{bias} pcas{bias} vdd 0 gm_unit",
            f"vsense_{name}_p {name}_p {outputs[0]} dc 0", f"vsense_{name}_n {name}_n {outputs[1]} dc 0",
            f"x{name}_cm {outputs[0]} {outputs[1]} vcm{bias} {name}_gate nbias{bias} vdd 0 cmfb"]


def unit_deck():
    """A lone unit: Gm, output and input admittance, and the noise current into its held outputs."""
    lines = _controls(0) + _unit("unit", ("drivep", "driven"), ("heldp", "heldn")) + [
        "vdrivep drivep hold dc 0 ac 0", "vdriven driven hold dc 0 ac 0 180",
        "vheldp heldp hold dc 0 ac 0", "vheldn heldn hold dc 0 ac 0 180",
        "hsensep sensep 0 vsense_unit_p 0.5", "hsensen sensen 0 vsense_unit_n 0.5"]
    current = "(vsense_unit_p#branch - vsense_unit_n#branch) / 2"
    control = ["save vsense_unit_p#branch vsense_unit_n#branch vdrivep#branch vdriven#branch",
               "alter vdrivep acmag = 0.5", "alter vdriven acmag = 0.5", f"ac {SWEEP}",
               f"let gm = {current}", "wrdata gm.txt gm",
               "let input = -(vdrivep#branch - vdriven#branch) / 2", "wrdata input.txt input", "destroy all",
               "alter vdrivep acmag = 0", "alter vdriven acmag = 0",
               "alter vheldp acmag = 0.5", "alter vheldn acmag = 0.5", f"ac {SWEEP}",
               f"let output = -{current}", "wrdata output.txt output", "destroy all",
               "alter vheldp acmag = 0", "alter vheldn acmag = 0",
               "alter vdrivep acmag = 0.5", "alter vdriven acmag = 0.5",
               "save all", f"noise v(sensep, sensen) vdrivep {NOISE_SWEEP}", "setplot noise1",
               "wrdata noise.txt onoise_spectrum"]
    return (common.head("model block: a lone gm_unit") + "\n".join(lines)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def array_deck(codes, copies=1):
    """Each schematic trim array alone at each code, driven differentially about vcm through its own
    trim pins, in separate copies where copies is above 1."""
    vdd = common.supply()
    lines = _controls(0)
    names = []
    for node in (1, 2, 3):
        for code in codes:
            for copy in range(copies):
                name = f"c{node}_{code}" + (f"_{copy}" if copies > 1 else "")
                names.append(name)
                lines.append(f"x{name} {name}_p {name}_n {' '.join(f'{name}_t{bit}' for bit in range(4))} 0 cap_c{node}")
                for bit in range(4):
                    lines += [f"v{name}_trim{bit} {name}_trim{bit} 0 dc {vdd if code >> bit & 1 else 0.0}",
                              f"r{name}_trim{bit} {name}_trim{bit} {name}_t{bit} {common.PIN_OHM}"]
                lines += [f"v{name}_p {name}_p hold dc 0 ac 0.5", f"v{name}_n {name}_n hold dc 0 ac 0.5 180"]
    control = ["save " + " ".join(f"v{name}_p#branch v{name}_n#branch" for name in names), "ac lin 1 20k 20k"]
    for name in names:
        control += [f"let y_{name} = -(v{name}_p#branch - v{name}_n#branch) / 2",
                    f"let farad_{name} = imag(y_{name}) / (2 * pi * 20e3)", f"echo {name}_farad = $&farad_{name}"]
    return (common.head("model block: the trim arrays") + "\n".join(lines)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"), names


def mismatch_header(folder, seed=MISMATCH_SEED):
    """The corner's header with mismatch switched on and a fixed seed, for the mismatch deck alone."""
    path = common.edited_header(Path(folder) / "mismatch_header.spice", [(r"^\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$", ".param MC_MM_SWITCH=1"),
                                         (r"^(\.option\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}")])
    return f'.include "{path}"\n'


def _gm_control(count):
    """Each unit's gm at 1 kHz, from the currents into its held outputs, printed as unitK_gm."""
    control = ["save " + " ".join(f"vsense_unit{k}_p#branch vsense_unit{k}_n#branch" for k in range(count)),
               "ac lin 1 1k 1k"]
    for k in range(count):
        control += [f"let gm{k} = real((vsense_unit{k}_p#branch - vsense_unit{k}_n#branch) / 2)",
                    f"echo unit{k}_gm = $&gm{k}"]
    return control


def mismatch_deck(folder, count=MISMATCH_UNITS):
    """Separate instances of the unit under mismatch, each with its own cmfb, all driven from one input."""
    lines = _controls(0) + ["vdrivep drivep hold dc 0 ac 0.5", "vdriven driven hold dc 0 ac 0.5 180"]
    for k in range(count):
        lines += _unit(f"unit{k}", ("drivep", "driven"), ("hold", "hold"))
    control = _gm_control(count)
    head = common.head("model block: separate units under mismatch")
    head = head.replace(spice.signoff_header(), mismatch_header(folder))
    return head + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def bias_mismatch_deck(folder, count, seed):
    """Separate bias blocks under mismatch, each with one unit and its cmfb, so each unit's gm spreads by
    its own mismatch and by its bias's."""
    vdd = common.supply()
    bias = next((nets, settings) for _, nets, model, settings in top()[1] if model == "bias")
    lines = [f"vsupply vdd 0 dc {vdd}", "vtest testdrive 0 dc 0"]
    for k in range(count):
        nets = {net: f"{net}{k}" for net in bias[0] if net not in ("vdd", "vss")}
        lines.append(_line(f"xbias{k}", [nets.get(net, net) for net in bias[0]], "bias", bias[1]))
        lines += [f"ehold{k} hold{k} 0 vcm{k} 0 1",
                  f"vdrive{k}p drive{k}p hold{k} dc 0 ac 0.5", f"vdrive{k}n drive{k}n hold{k} dc 0 ac 0.5 180"]
        lines += _unit(f"unit{k}", (f"drive{k}p", f"drive{k}n"), (f"hold{k}", f"hold{k}"), bias=str(k))
    control = _gm_control(count)
    head = common.head("model block: separate biases under mismatch, one unit each")
    head = head.replace(spice.signoff_header(), mismatch_header(folder, seed))
    return head + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
