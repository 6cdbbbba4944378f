"""The integrators integ1, integ2 and integ3 drawn with gdstk for SKY130, each device sized from its netlist.

    python3 layout/integrator.py CELL [GDS]
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "body": (66, 13),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44)}

# Each order is one unit's pattern, A and B its two sides. A row repeats every letter once for each unit
# (see interleave), so every unit's devices, and so every unit, share the row's centre.

# input pair and nmos cascodes: half-width fingers
PAIR_ORDER = "ABBA"
CASCODE_ORDER = "ABBA"
# tails, and the pfet loads and cascodes as whole devices. A half of a pfet falls in another width bin of
# the models (bins break at 0.55, 1.0 and 3.0 um), which moved the output common mode 0.1 V when integ2's
# loads were split, so each side of a unit is one device and the sides mirror each other about the row's
# centre, with the cmfb's diodes in the middle of the load row.
SIDE_ORDER = "AB"

# trim arrays, one map for each count of units a side, top row first: a capital is a p-side unit, a
# small letter an n-side one, A to D bits 0 to 3, a dot a dummy, each map as cap_map_rows requires
CAP_MAPS = {
    15: """
. d D c . C d D .
D d c b a B C D d
d D C B A b c d D
. D d C . c D d .
""",
    30: """
. D d c C d D .
d C D b B d c D
D c d A a D C d
C d D B b d D c
c D d b B D d C
d C D a A d c D
D c d B b D C d
. D d C c d D .
""",
}

# degeneration: four segments a resistor, with one dummy at each end of the band
RESISTOR_ORDER = "-ABABBABA-"
# Each joint adds a head, whose resistance is about 0.75 um of body, and the model adds 0.247 um of
# length to every segment, so the body is drawn 1.0 um shorter a joint and the unit keeps its gm.
# LVS allows it: 532 um drawn for 535 um is within its 1 %.
JOINT_UM = 1.0

PITCH = 0.6          # routing tracks
SPINE_PITCH = 1.0
DEVICE_GAP = 0.4
SEGMENT_PITCH = 0.83
# the met2 lanes that join a resistor's segments, outside the heads
LANE_PITCH = 0.6
# Each unit's top plate floats when its switch is off, and goes down to the switch through a met3 island
# in the gap left of the plate. The island stands 1.2 um from the bottom plates on both sides (capm.2b_a),
# which sets the gap between the columns' bottom plates.
COLUMN_GAP = 2.8
# The bottom plates of a side reach met4 stripes through met3 tabs, one stripe a gap between rows, p and n
# in turn. A tab's end keeps 1.2 um from the other plates (capm.2b_a). The stripes are in met4 rather than
# met3 because they cross the gate lines, and each fF they couple there is added to the node at every code.
STRIPE_WIDTH = 0.5
PLATE_CLEARANCE = 1.2
# outp and outn take the spines nearest the core, between vss and vdd, so that their neighbours match
PINNED = ["vss", "outp", "outn", "vdd"]


def snap(value):
    return round(value / GRID) * GRID


@dataclass
class Device:
    model: str
    nets: list
    w: float
    l: float


def interleave(pattern, count):
    """(unit, letter) for each place of a row: every letter of pattern once for each of count units, the
    units forward over the pattern's first half and backward over its second. A dash is one dummy."""
    places = []
    for k, letter in enumerate(pattern):
        if letter == "-":
            places.append((None, letter))
        else:
            units = range(count) if 2 * k < len(pattern) else reversed(range(count))
            places += [(unit, letter) for unit in units]
    return places


def cap_map_rows(text, units, bits):
    """The map's rows, bottom first, once it holds units << bit units of every bit on each side and is
    matched: turned half a turn, every bit's units of a side fall on that side's own (or, for a bit of
    one unit a side, on the other side's), dummies fall on dummies, and every bit has as many p as n
    units on the array's edge."""
    rows = [line.split() for line in text.strip().splitlines()][::-1]
    if len({len(row) for row in rows}) != 1:
        raise ValueError("trim map: its rows differ in length")
    height, width = len(rows), len(rows[0])
    places = {}
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            places.setdefault(letter, []).append((r, c))

    def turned(r, c):
        return rows[height - 1 - r][width - 1 - c]

    def on_edge(r, c):
        return r in (0, height - 1) or c in (0, width - 1)

    known = {"."} | {chr(65 + bit) for bit in range(bits)} | {chr(97 + bit) for bit in range(bits)}
    problems = [f"it holds {letter}" for letter in sorted(set(places) - known)]
    for bit in range(bits):
        count = units << bit
        sides = (chr(65 + bit), chr(97 + bit))
        for letter in sides:
            cells = places.get(letter, [])
            partner = letter if count > 1 else letter.swapcase()
            if len(cells) != count:
                problems.append(f"{letter} stands {len(cells)} times for {count} units")
            if any(turned(*cell) != partner for cell in cells):
                problems.append(f"{letter} turned half a turn does not fall on {partner}")
        edges = [sum(on_edge(*cell) for cell in places.get(letter, [])) for letter in sides]
        if edges[0] != edges[1]:
            problems.append(f"bit {bit} has {edges[0]} p and {edges[1]} n units on the edge")
    if any(turned(*cell) != "." for cell in places.get(".", [])):
        problems.append("its dummies are not symmetric")
    if problems:
        raise ValueError("trim map: " + "; ".join(problems))
    return rows


def read_subcircuits(name, found=None):
    """The subcircuit in spice/NAME.spice and, in turn, every subcircuit of spice/ that it instantiates."""
    found = {} if found is None else found
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / f"{name}.spice").read_text())
    current = None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "parts": []}
        elif key == ".ends":
            current = None
        elif current is not None:
            if key[0] != "x":
                raise SystemExit(f"spice/{name}.spice: {words[0]} is an ideal element, which can't be drawn")
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current["parts"].append((key, nodes[:-1], nodes[-1], values))
    for part in found[name]["parts"]:
        model = part[2]
        if model not in found and (ROOT / "spice" / f"{model}.spice").exists():
            read_subcircuits(model, found)
    return found


def netlist(cell):
    """The cell's ports, its gm_unit instances in netlist order, and its devices by hierarchical name
    (xfrom2.xpair1) on flat nets (xfrom2.drain1)."""
    found = read_subcircuits(cell)
    flat = {}

    def walk(name, prefix, nets):
        for instance, nodes, model, values in found[name]["parts"]:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in found:
                walk(model, f"{prefix}{instance}.", dict(zip(found[model]["ports"], mapped)))
            else:
                flat[prefix + instance] = Device(model, mapped, float(values["w"]), float(values.get("l", 0)))

    walk(cell, "", {port: port for port in found[cell]["ports"]})
    units = [instance for instance, _, model, _ in found[cell]["parts"] if model == "gm_unit"]
    return found[cell]["ports"], units, flat


@dataclass
class Track:
    net: str
    layer: str
    y: float
    low: float
    high: float
    width: float = 0.0


class Drawing:
    def __init__(self, name, ports, units, devices):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.ports, self.units, self.devices = ports, units, devices
        self.tracks, self.drawn = [], set()
        self.turn = None

    def box(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        # a quarter turn about self.turn, for the trim switches
        if self.turn is not None:
            x0, y0, x1, y1 = self.turn[0] - y0, self.turn[1] + x0, self.turn[0] - y1, self.turn[1] + x1
        (x0, x1), (y0, y1) = sorted((snap(x0), snap(x1))), sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in a rectangle."""
        step = size + space
        columns, rows = int((x1 - x0 - size) / step + 1e-6) + 1, int((y1 - y0 - size) / step + 1e-6) + 1
        left = snap((x0 + x1 - columns * step + space) / 2)
        bottom = snap((y0 + y1 - rows * step + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * step, bottom + row * step
                self.box(layer, x, y, x + size, y + size)

    def cut(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.cut("via1", x, y, 0.15)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)

    def via3(self, x, y):
        self.cut("via3", x, y, 0.2)

    def device(self, name):
        self.drawn.add(name)
        return self.devices[name]

    # transistors

    def mos(self, x0, top, w, l):
        """One finger with its gate vertical, its diffusion's top edge at top and its gate contact above.
        Returns the x of source, gate and drain, and the lowest y of the source and drain metal."""
        low = top - w
        right = x0 + l + 0.58
        gate = x0 + 0.29 + l / 2
        self.box("diff", x0, low, right, top)
        self.box("poly", gate - l / 2, low - 0.13, gate + l / 2, top + 0.155)
        half = max(l, 0.33) / 2
        self.box("poly", gate - half, top + 0.155, gate + half, top + 0.485)
        self.box("licon", gate - 0.085, top + 0.235, gate + 0.085, top + 0.405)
        self.box("npc", gate - 0.185, top + 0.135, gate + 0.185, top + 0.505)
        self.box("li", gate - 0.205, top + 0.235, gate + 0.205, top + 0.405)
        self.box("mcon", gate - 0.085, top + 0.235, gate + 0.085, top + 0.405)
        self.box("met1", gate - 0.145, top + 0.205, gate + 0.145, top + 0.435)
        count = int((w - 0.29) / 0.34 + 1e-6) + 1
        span = 0.34 * count - 0.17
        first = snap(low + (w - span) / 2)
        contacts = int((span - 0.17) / 0.36 + 1e-6) + 1
        cut_span = 0.36 * contacts - 0.19
        cut_first = snap(first + (span - cut_span) / 2)
        columns = (x0 + 0.145, right - 0.145)
        for x in columns:
            for k in range(count):
                self.box("licon", x - 0.085, first + 0.34 * k, x + 0.085, first + 0.34 * k + 0.17)
            self.box("li", x - 0.085, first - 0.08, x + 0.085, first + span + 0.08)
            for k in range(contacts):
                self.box("mcon", x - 0.085, cut_first + 0.36 * k, x + 0.085, cut_first + 0.36 * k + 0.17)
            self.box("met1", x - 0.145, cut_first - 0.06, x + 0.145, cut_first + cut_span + 0.06)
        return columns[0], gate, columns[1], cut_first - 0.06

    def channel(self, stubs, bottom):
        """Horizontal met2 tracks, one a net, from bottom up, reached by met1 stubs from (net, x, y) ends.
        Returns the channel's top."""
        nets = list(dict.fromkeys(net for net, _, _ in stubs))
        heights = {net: snap(bottom + 0.45 + PITCH * k) for k, net in enumerate(nets)}
        for net, x, end in stubs:
            y = heights[net]
            self.box("met1", x - 0.145, y - 0.16 if end > y else y + 0.16, x + 0.145, end)
            self.via1(x, y)
        for net in nets:
            xs = [x for other, x, _ in stubs if other == net]
            self.tracks.append(Track(net, "met2", heights[net], min(xs) - 0.16, max(xs) + 0.16))
        return bottom + 0.3 + PITCH * len(nets)

    def tap_strip(self, x0, x1, bottom, net, well):
        """A substrate or well tie with its met1 strap, which runs on to the net's spine."""
        self.box("tap", x0, bottom, x1, bottom + 0.41)
        self.box("nsdm" if well else "psdm", x0 - 0.125, bottom - 0.125, x1 + 0.125, bottom + 0.535)
        self.cuts("licon", x0 + 0.05, bottom + 0.12, x1 - 0.05, bottom + 0.29, 0.17, 0.17)
        self.box("li", x0, bottom + 0.04, x1, bottom + 0.37)
        self.cuts("mcon", x0 + 0.05, bottom + 0.12, x1 - 0.05, bottom + 0.29, 0.17, 0.19)
        self.box("met1", x0, bottom + 0.05, x1, bottom + 0.36)
        self.tracks.append(Track(net, "met1", bottom + 0.205, x0, x1))
        return bottom + 0.41

    def row(self, bottom, fingers, kind, lvt=False):
        """A row of fingers (name, w, l, drain, gate, source): source and drain tracks below it, gate
        tracks above it, and a tie above those. Returns the row's top and its right edge."""
        supply = "vdd" if kind == "p" else "vss"
        below = {net for *_, drain, _, source in fingers for net in (source, drain)}
        tallest = max(finger[1] for finger in fingers)
        top = snap(bottom + 0.3 + PITCH * len(below) + 0.5 + tallest)
        x, stubs_below, stubs_above = 0.0, [], []
        for name, w, l, drain, gate, source in fingers:
            left, middle, right, lowest = self.mos(x, top, w, l)
            stubs_below += [(source, left, lowest), (drain, right, lowest)]
            stubs_above.append((gate, middle, top + 0.205))
            x = snap(x + l + 0.58 + DEVICE_GAP)
        right_edge = x - DEVICE_GAP
        self.channel(stubs_below, bottom)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, -0.125, top - tallest - 0.125, right_edge + 0.125, top + 0.125)
        if lvt:
            self.box("lvtn", -0.18, top - tallest - 0.18, right_edge + 0.18, top + 0.18)
        upper = self.channel(stubs_above, top + 0.55)
        tie_top = self.tap_strip(0.0, right_edge, upper + 0.3, supply, kind == "p")
        return tie_top + 0.3, right_edge

    def finger(self, name, split=1):
        device = self.device(name)
        drain, gate, source = device.nets[:3]
        return (name, snap(device.w / split), device.l, drain, gate, source)

    def dummy(self, like, split=1, supply="vss"):
        device = self.devices[like]
        return (None, snap(device.w / split), device.l, supply, supply, supply)

    def interleaved(self, first, second, order, split=1, supply="vss", middle=()):
        """Every unit's devices first and second in order across the units, middle at the row's centre and
        a dummy at each end."""
        names = {"A": first, "B": second}
        fingers = [self.finger(f"{self.units[unit]}.{names[letter]}", split)
                   for unit, letter in interleave(order, len(self.units))]
        half = len(fingers) // 2
        spare = self.dummy(f"{self.units[0]}.{first}", split, supply)
        return [spare, *fingers[:half], *middle, *fingers[half:], spare]

    # resistors

    def resistors(self, bottom):
        """Every unit's degeneration as straight res_high_po segments in one band, RESISTOR_ORDER interleaved
        across the units. A resistor's segments are joined in series through met2 lanes outside the heads,
        alternately right and left, and its two ends leave on the left in met1. Returns the band's top."""
        places = interleave(RESISTOR_ORDER, len(self.units))
        names = {"A": "xdegen1", "B": "xdegen2"}
        resistors = {(unit, letter): self.device(f"{self.units[unit]}.{names[letter]}")
                     for unit, letter in places if unit is not None}
        sizes = {(device.w, device.l) for device in resistors.values()}
        if len(sizes) != 1:
            raise SystemExit(f"the degeneration resistors differ in size: {sorted(sizes)}")
        (width, length), = sizes
        pieces = RESISTOR_ORDER.count("A")
        body = snap((length - JOINT_UM * (pieces - 1)) / pieces)

        # joints, each side's packed into as few lanes as their spans allow
        chains = {}
        for index, place in enumerate(places):
            chains.setdefault(place, []).append(index)
        joints = {1: [], -1: []}
        for key, chain in chains.items():
            if key[0] is not None:
                for k, (one, other) in enumerate(zip(chain, chain[1:])):
                    joints[1 if k % 2 == 0 else -1].append((one, other))
        lanes = {}
        for side, spans in joints.items():
            ends = []
            for one, other in sorted(spans):
                lane = next((k for k, end in enumerate(ends) if end < one), len(ends))
                if lane == len(ends):
                    ends.append(other)
                ends[lane] = other
                lanes[one, other] = lane
            joints[side] = len(ends)
        margins = {side: max(4.6, 2.5 + LANE_PITCH * count + 0.6) for side, count in joints.items()}
        left_end = snap(1.4 + margins[-1])
        right_end = left_end + body
        count = len(places)
        ring = (left_end - margins[-1], bottom, right_end + margins[1], bottom + 1.6 + SEGMENT_PITCH * (count - 1) + width + 1.6)
        first_y = bottom + 1.6 + width / 2

        # ring, tied on its lower left corner
        x0, y0, x1, y1 = ring
        for box in ((x0, y0, x1, y0 + 0.29), (x0, y1 - 0.29, x1, y1), (x0, y0, x0 + 0.29, y1), (x1 - 0.29, y0, x1, y1)):
            self.box("tap", *box)
            self.box("li", *box)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        for x_a, y_a, x_b, y_b in ((x0 + 0.06, y0 + 0.06, x1 - 0.06, y0 + 0.23), (x0 + 0.06, y1 - 0.23, x1 - 0.06, y1 - 0.06),
                                   (x0 + 0.06, y0 + 0.4, x0 + 0.23, y1 - 0.4), (x1 - 0.23, y0 + 0.4, x1 - 0.06, y1 - 0.4)):
            self.cuts("licon", x_a, y_a, x_b, y_b, 0.17, 0.17)
        self.box("mcon", x0 + 0.06, y0 + 0.06, x0 + 0.23, y0 + 0.23)
        self.box("met1", x0, y0, x0 + 0.35, y0 + 0.35)
        self.via1(x0 + 0.175, y0 + 0.175)
        self.tracks.append(Track("vss", "met2", y0 + 0.175, x0, x0 + 0.335))

        # bodies and heads
        poly_low, poly_high = left_end - 2.08, right_end + 2.08
        heads = {}
        for index in range(count):
            y = first_y + SEGMENT_PITCH * index
            self.box("poly", poly_low, y - width / 2, poly_high, y + width / 2)
            self.box("body", left_end, y - width / 2, right_end, y + width / 2)
            self.box("npc", poly_low - 0.095, y - width / 2 - 0.095, poly_high + 0.095, y + width / 2 + 0.095)
            for end, outward in ((left_end, -1), (right_end, 1)):
                outer = end + outward * 2.0
                self.box("licon", end, y - 0.095, outer, y + 0.095)
                self.box("li", end - outward * 0.08, y - width / 2, end + outward * 2.08, y + width / 2)
                for k in range(6):
                    x = end + outward * (0.095 + 0.36 * k)
                    self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                self.box("met1", end - outward * 0.055, y - 0.145, end + outward * 2.05, y + 0.145)
                heads[index, outward] = (end + outward * 1.85, y)
        self.box("psdm", poly_low - 0.11, first_y - width / 2 - 0.11, poly_high + 0.11, y + width / 2 + 0.11)
        self.box("rpm", poly_low - 0.2, first_y - width / 2 - 0.46, poly_high + 0.2, y + width / 2 + 0.46)

        # dummies shorted and on vss, then each resistor's terminals and joints
        for key, chain in chains.items():
            if key[0] is None:
                for index in chain:
                    (xl, y), (xr, _) = heads[index, -1], heads[index, 1]
                    self.box("met1", xl - 0.145, y - 0.145, xr + 0.145, y + 0.145)
                    self.tracks.append(Track("vss", "met1", y, xl - 0.16, xl))
                continue
            start, finish = resistors[key].nets[:2]
            for index, net in ((chain[0], start), (chain[-1], finish)):
                x, y = heads[index, -1]
                self.tracks.append(Track(net, "met1", y, x - 0.16, x))
            for k, (one, other) in enumerate(zip(chain, chain[1:])):
                side = 1 if k % 2 == 0 else -1
                end = right_end if side > 0 else left_end
                self.joint(heads[one, side], heads[other, side], end + side * (2.5 + LANE_PITCH * lanes[one, other]))
        return ring[3]

    def joint(self, one, other, lane):
        """Two heads joined through met1 stubs to a met2 lane at x = lane."""
        (x, y_one), (_, y_other) = one, other
        for y in (y_one, y_other):
            self.box("met1", min(x, lane) - 0.16, y - 0.16, max(x, lane) + 0.16, y + 0.16)
            self.via1(lane, y)
        self.box("met2", lane - 0.15, y_one - 0.2, lane + 0.15, y_other + 0.2)

    # capacitors

    def mim(self, x0, y0, side, extension=0.14):
        """A cap_mim_m3_1 of side x side: its met3 bottom plate, which reaches extension beyond the top plate
        on the left for vias, and its capm top plate. Returns the top plate's box."""
        self.box("met3", x0, y0, x0 + extension + side + 0.14, y0 + side + 0.28)
        self.box("capm", x0 + extension, y0 + 0.14, x0 + extension + side, y0 + 0.14 + side)
        return (x0 + extension, y0 + 0.14, x0 + extension + side, y0 + 0.14 + side)

    def switch(self, x, y, w, l):
        """A trim switch: a finger turned a quarter, source below, drain above and gate contact on the left, with
        a substrate tie under the source. The drain's via stack ends in a via2 at (x, y). Returns the x and the
        lowest y of the gate's met1 and of the source's."""
        left, bottom = snap(x - w / 2), snap(y - l - 0.45)
        self.turn = (left, bottom)
        self.mos(0.0, 0.0, w, l)
        self.turn = None
        top = bottom + l + 0.58
        self.box("nsdm", left - 0.125, bottom - 0.15, left + w + 0.125, top + 0.125)

        # drain up to the plate
        self.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.via1(x, y)
        self.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.via2(x, y)

        # tie
        tie = bottom - 0.3
        self.box("tap", left, tie - 0.41, left + w, tie)
        self.box("psdm", left - 0.125, tie - 0.535, left + w + 0.125, bottom - 0.15)
        self.cuts("licon", left + 0.05, tie - 0.29, left + w - 0.05, tie - 0.12, 0.17, 0.17)
        self.box("li", x - 0.165, tie - 0.29, x + 0.165, bottom + 0.23)
        return (left - 0.32, bottom + 0.145 + l / 2), (x, bottom)

    def trim_array(self, bottom):
        """The trim units, placed by the map for their count a side. Each unit's switch sits in the gap left
        of its plate, under a met3 island that its top plate reaches in met4, so an off unit floats only its
        top plate and that short path. The bottom plates reach stripes in the gaps between rows, p and n in turn, each shared by the
        rows on both sides of it. The gap below a row carries that row's gate lines and vss, well away from
        the islands. Returns the array's top."""
        groups, switches = {}, {}
        for name, device in self.devices.items():
            found = re.fullmatch(r"xcap\.xc(\d)([pn])\d+", name)
            if found:
                groups.setdefault((int(found[1]), found[2]), []).append(name)
            elif name.startswith("xcap.") and "nfet" in device.model:
                switches.setdefault(device.nets[0], []).append(name)
        total = sum(len(names) for (_, kind), names in groups.items() if kind == "p")
        lsb = len(groups[0, "p"])
        if total not in CAP_MAPS or any(len(names) != lsb << bit for (bit, _), names in groups.items()):
            raise SystemExit(f"no trim map for {total} units a side in binary bits of {lsb}")
        try:
            rows = cap_map_rows(CAP_MAPS[total], lsb, len({bit for bit, _ in groups}))
        except ValueError as error:
            raise SystemExit(str(error))
        side = snap(self.devices[groups[0, "p"][0]].w)
        height = snap(side + 0.28)

        # every gap is sized for the most gate lines any row needs, and its stripe keeps clear of both rows
        lines = max(len({letter.lower() for letter in line if letter != "."}) for line in rows) + 1
        stripe_room = STRIPE_WIDTH + 2 * PLATE_CLEARANCE
        gap = snap(max(0.3 + PITCH * lines + 0.6, stripe_room + 0.2))
        pitch_x, pitch_y = snap(side + 0.28 + COLUMN_GAP), snap(height + gap)
        floors = [bottom + r * pitch_y for r in range(len(rows) + 1)]
        middles = [snap(floor + gap / 2) for floor in floors[:-1]] + [snap(floors[-1] + PLATE_CLEARANCE + STRIPE_WIDTH / 2)]
        top = snap(floors[-1] + stripe_room + 0.2)
        first_plate = 3.0
        stripes = {}
        for r, line in enumerate(rows):
            y0 = floors[r] + gap
            stubs = []
            for c, letter in enumerate(line):
                x0 = first_plate - 0.14 + c * pitch_x
                left, right = x0 + 0.14, x0 + 0.14 + side
                middle = snap((left + right) / 2)
                self.mim(x0, y0, side)
                if letter == ".":
                    # A dummy has both plates on vss, joined through a via3 beside its top plate. Its tie
                    # takes the gap on its left, free because a dummy has no switch, except at the row's
                    # right end, because the gap on its right holds the next unit's island.
                    outward = 1 if c == len(line) - 1 else -1
                    edge = x0 if outward < 0 else x0 + side + 0.28
                    self.box("met3", edge, y0, edge + outward * 1.2, y0 + height)
                    pad = y0 + height / 2
                    self.cuts("via3", middle - 1.0, pad - 0.5, middle + 1.0, pad + 0.5, 0.2, 0.2)
                    self.cuts("via3", edge + outward * 0.6 - 0.3, pad - 0.5, edge + outward * 0.6 + 0.3, pad + 0.5, 0.2, 0.2)
                    self.box("met4", middle - outward * 1.2, pad - 0.7, edge + outward * 1.05, pad + 0.7)
                    drop, tie = edge + outward * 0.6, y0 + 0.4
                    self.via2(drop, tie)
                    self.box("met2", drop - 0.2, tie - 0.2, drop + 0.2, tie + 0.2)
                    self.via1(drop, tie)
                    stubs.append(("vss", drop, tie + 0.16))
                    continue
                kind = "p" if letter.isupper() else "n"
                bit = ord(letter.lower()) - 97
                name = groups[bit, kind].pop()
                device = self.device(name)
                floating, plate = device.nets[:2]
                found = switches.get(floating, [])
                if len(found) != 1:
                    raise SystemExit(f"{name} needs exactly one switch on its top plate {floating}, found {len(found)}")
                switch = self.device(found[0])
                gate, source = switch.nets[1:3]

                # top plate to its switch: via3, met4 over the plate's edge, island, switch drain
                island = snap(x0 - COLUMN_GAP / 2)
                drain = y0 + 1.7
                contact = drain + 0.5
                (gate_x, gate_low), (source_x, source_low) = self.switch(island, drain, switch.w, switch.l)
                stubs += [(gate, gate_x, gate_low), (source, source_x, source_low)]
                self.box("met3", island - 0.2, drain - 0.2, island + 0.2, contact + 0.2)
                self.via3(island, contact)
                self.via3(left + 0.44, contact)
                self.via3(left + 0.84, contact)
                self.box("met4", island - 0.2, contact - 0.2, left + 1.05, contact + 0.2)

                # bottom plate to its side's stripe
                stripe_gap = r if (r % 2 == 0) == (kind == "p") else r + 1
                stripe = middles[stripe_gap]
                if stripe_gap == r:
                    self.box("met3", middle - 1.0, stripe - STRIPE_WIDTH / 2, middle + 1.0, y0 + 0.14)
                else:
                    self.box("met3", middle - 1.0, y0 + height - 0.14, middle + 1.0, stripe + STRIPE_WIDTH / 2)
                stripes.setdefault((plate, stripe), []).append(middle)
            # vss takes the line nearest the row below, the gate lines follow in bit order
            stubs.sort(key=lambda stub: (stub[0] != "vss", stub[0]))
            self.channel(stubs, floors[r] + 0.15)

        # stripes, over the tabs' ends
        for (net, y), xs in stripes.items():
            for x in xs:
                self.cuts("via3", x - 0.9, y - 0.1, x + 0.9, y + 0.1, 0.2, 0.2)
            self.tracks.append(Track(net, "met4", y, 0.5, max(xs) + 1.0, STRIPE_WIDTH))
        return top

    def fixed_row(self, bottom):
        """The cmfb's feedforward capacitors and the fixed halves of the array, turned opposite ways. Each is
        reached by two met4 strips, on its top plate's left end and on its bottom plate's, in lanes chosen
        so that a strip crosses as little of another plate as it can: the fixed halves' lanes lie above
        the feedforward capacitors."""
        names = ["xcmfb.xfeedp", "xcmfb.xfeedn", "xcap.xcfixp", "xcap.xcfixn"]
        step = min(4.0, (min(self.devices[name].w for name in names[2:]) - 12.0) / 3)
        lanes = iter([1.2, 3.3, 5.4, 7.5] + [11.0 + step * k for k in range(4)])
        x = 2.0
        for name in names:
            device = self.device(name)
            side = snap(device.w)
            left = self.mim(x - 1.5, bottom, side, 1.64)[0]
            top, plate = device.nets[:2]
            lane_top, lane_plate = next(lanes), next(lanes)
            if max(lane_top, lane_plate) + 0.8 > side:
                raise SystemExit(f"{name} is too small for its strips")
            self.cuts("via3", left + 0.3, bottom + lane_top - 0.1, left + 1.9, bottom + lane_top + 0.1, 0.2, 0.2)
            self.tracks.append(Track(top, "met4", bottom + lane_top, left, left + 2.0, 0.8))
            self.cuts("via3", x - 1.3, bottom + lane_plate - 0.1, x - 0.3, bottom + lane_plate + 0.1, 0.2, 0.2)
            self.tracks.append(Track(plate, "met4", bottom + lane_plate, x - 1.5, x - 0.1, 0.8))
            x = snap(x + side + 0.28 + 1.5 + 1.5)
        return bottom + max(snap(self.devices[name].w) for name in names) + 0.28

    # wiring

    def spines(self):
        """A met3 spine a net, left of everything, for each net with more than one track or a port.
        Spines whose spans don't meet share a place."""
        by_net = {}
        for track in self.tracks:
            by_net.setdefault(track.net, []).append(track)
        missing = [port for port in self.ports if port not in by_net]
        if missing:
            raise SystemExit(f"ports that reach no metal: {' '.join(missing)}")
        spans = sorted((min(t.y for t in tracks), max(t.y for t in tracks), net) for net, tracks in by_net.items()
                       if len(tracks) > 1 or net in self.ports)
        places = {net: -2.0 - SPINE_PITCH * slot for slot, net in enumerate(PINNED)}
        ends = [float("inf")] * len(PINNED)
        for low, high, net in spans:
            if net in places:
                continue
            slot = next((k for k, end in enumerate(ends) if end + 1.2 < low), len(ends))
            if slot == len(ends):
                ends.append(high)
            ends[slot] = high
            places[net] = -2.0 - SPINE_PITCH * slot
        for net, tracks in by_net.items():
            spine = places.get(net)
            if spine is not None:
                ys = [track.y for track in tracks]
                self.box("met3", spine - 0.2, min(ys) - 0.3, spine + 0.2, max(ys) + 0.3)
                if net in self.ports:
                    self.cell.add(gdstk.Label(net, (snap(spine), snap((min(ys) + max(ys)) / 2)), layer=70, texttype=5))
            for track in tracks:
                low = min(track.low, spine - 0.2) if spine is not None else track.low
                if track.layer == "met1":
                    self.box("met1", low, track.y - 0.155, track.high, track.y + 0.155)
                elif track.layer == "met2":
                    self.box("met2", low, track.y - 0.15, track.high, track.y + 0.15)
                else:
                    half = track.width / 2
                    self.box("met4", min(track.low, spine - 0.3), track.y - half, track.high, track.y + half)
                if spine is None:
                    continue
                if track.layer == "met1":
                    self.via1(spine, track.y)
                    self.box("met2", spine - 0.2, track.y - 0.2, spine + 0.2, track.y + 0.2)
                if track.layer in ("met1", "met2"):
                    self.via2(spine, track.y)
                else:
                    self.via3(spine, track.y)


def draw(cell, path):
    ports, units, devices = netlist(cell)
    d = Drawing(cell, ports, units, devices)

    # degeneration
    y = d.resistors(0.0) + 1.0

    # tails, input pairs and nmos cascodes
    y, _ = d.row(y, d.interleaved("xtail1", "xtail2", SIDE_ORDER), "n")
    y, _ = d.row(y, d.interleaved("xpair1", "xpair2", PAIR_ORDER, 2), "n", lvt=True)
    y, _ = d.row(y, d.interleaved("xncas1", "xncas2", CASCODE_ORDER, 2), "n", lvt=True)

    # pmos cascodes, loads and the cmfb's diodes, in one well
    well = y + 0.7
    y, width = d.row(well + 0.3, d.interleaved("xpcas1", "xpcas2", SIDE_ORDER, supply="vdd"), "p")
    diodes = [d.finger("xcmfb.xdiode1"), d.finger("xcmfb.xdiode2")]
    y, other = d.row(y, d.interleaved("xload1", "xload2", SIDE_ORDER, supply="vdd", middle=diodes), "p")
    d.box("nwell", -0.6, well, max(width, other) + 0.6, y)

    # cmfb
    spare = d.dummy("xcmfb.xtailp")
    y, _ = d.row(y + 1.0, [spare, d.finger("xcmfb.xtailp"), d.finger("xcmfb.xsink"), d.finger("xcmfb.xtailn"), spare,
                           d.finger("xcmfb.xshift"), d.dummy("xcmfb.xshift")], "n")
    spare = d.dummy("xcmfb.xsensep")
    y, _ = d.row(y, [spare, d.finger("xcmfb.xsensep"), d.finger("xcmfb.xrefp"), d.finger("xcmfb.xrefn"),
                     d.finger("xcmfb.xsensen"), spare], "n", lvt=True)

    # trim array, each unit with its own switch, and the fixed part
    y = d.trim_array(y + 1.0) + 2.0
    d.fixed_row(y)
    d.spines()

    left = [name for name in devices if name not in d.drawn]
    if left:
        raise SystemExit(f"devices not drawn: {' '.join(left)}")
    path.parent.mkdir(parents=True, exist_ok=True)
    d.library.write_gds(path)
    return d


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: integrator.py CELL [GDS]")
    name = sys.argv[1]
    draw(name, Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / f"build/gds/{name}.gds")
