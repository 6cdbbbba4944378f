"""Self-test and trim, then the peaks of V2, V3 and V4 and the saturation margin of every transconductor
and cmfb device for a 200 mVpp differential sine at the frequency where V2 peaks."""

import re
import sys

import numpy as np

from benches import common
from ladder import spice

FREQUENCY_HZ = 25.8e3
# differential peak, half of it on each side
AMPLITUDE_V = 0.1
PERIODS = 16
LAST_PERIODS = 4
STEP_S = 0.2e-6
BLOCKS = {"gm_unit", "cmfb"}
NODES = {"v2": ("xdut.xcore.v2p", "xdut.xcore.v2n"), "v3": ("xdut.xcore.v3p", "xdut.xcore.v3n"),
         "v4": ("outp", "outn")}


class NetlistError(ValueError):
    pass


def subcircuits(texts):
    """{name: [(instance, subcircuit or model)]} of every .subckt in the texts."""
    found = {}
    current = None
    for text in texts:
        lines = re.sub(r"\n\+", " ", text).split("\n")
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = found.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                target = [word for word in words[1:] if "=" not in word][-1].lower()
                current.append((keyword, target))
    return found


def devices(cells, top="ladder_core", path="xdut.xcore", inside=False):
    """(instance path, kit model) of every kit transistor inside a gm_unit or cmfb below top."""
    for instance, target in cells.get(top, []):
        where = f"{path}.{instance}"
        if target in cells:
            yield from devices(cells, target, where, inside or target in BLOCKS)
        elif inside and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", target):
            yield where, target
        elif inside and not target.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{where} is a {target}, neither a kit device nor a subcircuit")


def probe(path, model):
    return f"@m.{path}.m{model}"


def node_figures(time, traces, stop):
    """Differential peak of each state over the last periods, and the extremes of its two sides over the run."""
    figures = {}
    last = time >= stop - LAST_PERIODS / FREQUENCY_HZ
    for name, (positive, negative) in traces.items():
        difference = positive - negative
        figures[f"{name}_peak_mv"] = np.max(np.abs(difference[last])) * 1e3
        figures[f"{name}_over_input"] = np.max(np.abs(difference[last])) / AMPLITUDE_V
        figures[f"{name}_lowest_v"] = min(np.min(positive), np.min(negative))
        figures[f"{name}_highest_v"] = max(np.max(positive), np.max(negative))
    return figures


def main():
    try:
        found = devices(subcircuits(common.netlist_texts()))
        found = list(found)
        if not found:
            raise NetlistError("no transistor found inside a gm_unit or cmfb")
        # the schematic, so that every device keeps its name; the calibration was fitted on the
        # extracted integ2, and the code may differ by one from a trim of this netlist
        common.SCHEMATIC_RUN = True
        code = common.trimmed_code()["code"]
        where = common.folder("peak")
        stop = PERIODS / FREQUENCY_HZ
        wave = f"sin(0 {{sign}}{AMPLITUDE_V / 2:g} {FREQUENCY_HZ:g})"
        probes = " ".join(f"{probe(path, model)}[vds] {probe(path, model)}[vdsat]" for path, model in found)
        nodes = " ".join(f"v({node})" for pair in NODES.values() for node in pair)
        margins = "\n".join(f"let margin{k} = vecmin(abs({probe(path, model)}[vds]) - abs({probe(path, model)}[vdsat]))\n"
                            f"echo margin{k} = $&margin{k}" for k, (path, model) in enumerate(found))
        deck = (common.head(f"peak states at {FREQUENCY_HZ / 1e3:g} khz, code {code}")
                + common.fixture(code, None, input_ac=False, input_wave=wave)
                + f"""
.control
save {nodes} {probes}
tran {STEP_S} {stop:.6g} 0 {STEP_S}
wrdata states.txt {nodes}
{margins}
.endc
.end
""")
        text = spice.run(deck, where, "peak")
        values = spice.values(text, [f"margin{k}" for k in range(len(found))])
        time, *columns = spice.read_table(where / "states.txt", 2 * len(NODES))
        time = np.array(time)
        if time[-1] < 0.999 * stop or not all(np.all(np.isfinite(column)) for column in columns):
            raise spice.SimulationError("the transient stopped early or is not finite")
        traces = {name: (np.array(columns[2 * k]), np.array(columns[2 * k + 1])) for k, name in enumerate(NODES)}
        figures = node_figures(time, traces, stop)
    except (spice.SimulationError, NetlistError, OSError, ValueError) as error:
        print(f"peak: {error}", file=sys.stderr)
        return 1

    common.say("code", code)
    for name, value in figures.items():
        common.say(name, value)
    least = min(range(len(found)), key=lambda k: values[f"margin{k}"])
    common.say("saturation_margin_mv", values[f"margin{least}"] * 1e3)
    print(f"least saturation margin at {found[least][0]}")
    for k, (path, model) in enumerate(found):
        name = path.removeprefix("xdut.xcore.").replace(".", "_")
        common.say(f"margin_{name}_mv", values[f"margin{k}"] * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
