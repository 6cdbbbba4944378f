"""integ2 drawn with gdstk for SKY130: its two gm_unit, the cmfb and cap_c2, each device sized from its netlist."""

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

# input pair: ABBA in one row puts both devices on one centroid in x and in y, and the dummies at the
# row's ends and between the units give every finger the same neighbours
PAIR_ORDER = "ABBA"
# nmos cascodes: the same pattern, since a gradient across them is an offset too. The pmos cascodes and
# the loads stay whole, side by side: their halves fall in another width bin of the models, and such
# loads no longer mirror the cmfb's whole diodes (output common mode 0.1 V high in the integrator bench,
# extracted, at tt).
CASCODE_ORDER = "ABBA"

# trim array, top row first: a capital is a p-side unit, a small letter an n-side one, A to D bits 0 to 3,
# a dot a dummy. Every group is point-symmetric about the centre, and p and n units of a bit sit side by side.
CAP_MAP = """
. D d c C d D .
d C D b B d c D
D c d A a D C d
C d D B b d D c
c D d b B D d C
d C D a A d c D
D c d B b D C d
. D d C c d D .
"""

# degeneration: four segments a resistor, interleaved, with a dummy at each end of the unit's array
RESISTOR_ORDER = "-ABABBABA-"
# Each joint adds a head, whose resistance is about 0.75 um of body, and the model adds 0.247 um of
# length to every segment, so the body is drawn 1.0 um shorter a joint and the unit keeps its gm.
# LVS allows it: 532 um drawn for 535 um is within its 1 %.
JOINT_UM = 1.0

PITCH = 0.6          # routing tracks
SPINE_PITCH = 1.0
DEVICE_GAP = 0.4
SEGMENT_PITCH = 0.83
# Each unit's top plate floats when its switch is off, and goes down to the switch through a met3 island
# in the gap left of the plate. The island stands 1.2 um from the bottom plates on both sides (capm.2b_a),
# which sets the gap between the columns' bottom plates.
COLUMN_GAP = 2.8
# The bottom plates of a side reach met4 stripes through met3 tabs, one stripe a gap between rows, p and n
# in turn. A tab's end keeps 1.2 um from the other plates (capm.2b_a). The stripes are in met4 rather than
# met3 because they cross the gate lines, and each fF they couple there is added to C2 at every code.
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


def read_subcircuits(*names):
    found = {}
    for name in names:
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
    return found


def netlist():
    """The ports of integ2, and its devices by hierarchical name (xfrom2.xpair1) on flat nets (xfrom2.drain1)."""
    found = read_subcircuits("integ2", "gm_unit", "cmfb", "cap_c2")
    flat = {}

    def walk(name, prefix, nets):
        for instance, nodes, model, values in found[name]["parts"]:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in found:
                walk(model, f"{prefix}{instance}.", dict(zip(found[model]["ports"], mapped)))
            else:
                flat[prefix + instance] = Device(model, mapped, float(values["w"]), float(values.get("l", 0)))

    walk("integ2", "", {port: port for port in found["integ2"]["ports"]})
    return found["integ2"]["ports"], flat


@dataclass
class Track:
    net: str
    layer: str
    y: float
    low: float
    high: float
    width: float = 0.0


class Drawing:
    def __init__(self, name, ports, devices):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.ports, self.devices = ports, devices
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

    def matched(self, unit, first, second, order):
        names = {"A": f"{unit}.{first}", "B": f"{unit}.{second}"}
        return [self.finger(names[letter], 2) for letter in order]

    def side_by_side(self, first, second, supply):
        """Both units' pairs of whole devices, each pair between dummies."""
        spare = self.dummy(f"xfrom2.{first}", 1, supply)
        return [spare, self.finger(f"xfrom2.{first}"), self.finger(f"xfrom2.{second}"), spare,
                self.finger(f"xfrom4.{first}"), self.finger(f"xfrom4.{second}"), spare]

    # resistors

    def resistors(self, bottom):
        """Both units' degeneration as straight res_high_po segments, one band, joined in metal at both ends.
        Returns the band's top."""
        segments = []
        for unit in ("xfrom2", "xfrom4"):
            first, second = self.device(f"{unit}.xdegen1"), self.device(f"{unit}.xdegen2")
            segments.append((unit, first, second))
        width, length = segments[0][1].w, segments[0][1].l
        pieces = RESISTOR_ORDER.count("A")
        body = snap((length - JOINT_UM * (pieces - 1)) / pieces)
        left_end, right_end = 6.0, 6.0 + body
        count = len(RESISTOR_ORDER) * len(segments)
        ring = (left_end - 4.6, bottom, right_end + 4.6, bottom + 1.6 + SEGMENT_PITCH * (count - 1) + width + 1.6)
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

        # series joints and terminals, segment by segment of each unit's pattern
        for number, (unit, first, second) in enumerate(segments):
            base = number * len(RESISTOR_ORDER)
            places = {letter: [base + k for k, other in enumerate(RESISTOR_ORDER) if other == letter] for letter in "AB-"}
            for dummy in places["-"]:
                (xl, y), (xr, _) = heads[dummy, -1], heads[dummy, 1]
                self.box("met1", xl - 0.145, y - 0.145, xr + 0.145, y + 0.145)
                self.via1(xl, y)
                self.tracks.append(Track("vss", "met2", y, xl - 0.16, xl + 0.16))
            for letter, device, metal in (("A", first, "met1"), ("B", second, "met2")):
                chain = places[letter]
                start, finish = device.nets[0], device.nets[1]
                self.terminal(heads[chain[0], -1], start)
                # the chain starts and ends on the left, so its joints alternate right, left, right
                for k, (one, other) in enumerate(zip(chain, chain[1:])):
                    side = 1 if k % 2 == 0 else -1
                    offset = (0.9 if metal == "met1" else 1.9) * side
                    self.joint(heads[one, side], heads[other, side], offset, metal)
                self.terminal(heads[chain[-1], -1], finish)
        return ring[3]

    def terminal(self, head, net):
        x, y = head
        self.via1(x, y)
        self.tracks.append(Track(net, "met2", y, x - 0.16, x + 0.16))

    def joint(self, one, other, offset, metal):
        (x, y_one), (_, y_other) = one, other
        far = x + offset
        half = 0.145 if metal == "met1" else 0.15
        reach = 0.2 if metal == "met2" else half
        for y in (y_one, y_other):
            self.box(metal, min(x, far) - (half if far < x else reach), y - half, max(x, far) + (reach if far < x else half), y + half)
            if metal == "met2":
                self.via1(x, y)
        self.box(metal, far - half, y_one - half, far + half, y_other + half)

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
        return (left - 0.32, bottom + 0.22), (x, bottom)

    def trim_array(self, bottom):
        """cap_c2's units from CAP_MAP. Each unit's switch sits in the gap left of its plate, under a met3
        island that its top plate reaches in met4, so an off unit floats only its top plate and that short
        path. The bottom plates reach stripes in the gaps between rows, p and n in turn, each shared by the
        rows on both sides of it. The gap below a row carries that row's gate lines and vss, well away from
        the islands. Returns the array's top."""
        rows = [line.split() for line in CAP_MAP.strip().splitlines()][::-1]
        groups, switches = {}, {}
        for name, device in self.devices.items():
            found = re.fullmatch(r"xcap\.xc(\d)([pn])\d+", name)
            if found:
                groups.setdefault((int(found[1]), found[2]), []).append(name)
            elif name.startswith("xcap.") and "nfet" in device.model:
                switches.setdefault(device.nets[0], []).append(name)
        side = snap(self.devices[groups[0, "p"][0]].w)
        height = snap(side + 0.28)
        letters = {(bit, kind): (chr(65 + bit) if kind == "p" else chr(97 + bit)) for bit, kind in groups}
        for key, names in groups.items():
            if sum(line.count(letters[key]) for line in rows) != len(names):
                raise SystemExit(f"CAP_MAP holds {letters[key]} a different number of times from the {len(names)} units of bit {key[0]}, side {key[1]}")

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
                    # a dummy with both plates on vss, joined through a via3 beside its top plate
                    outward = -1 if c == 0 else 1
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
        """The cmfb's feedforward capacitors and the fixed halves of cap_c2, turned opposite ways. Each is
        reached by two met4 strips, on its top plate's left end and on its bottom plate's, in lanes chosen
        so that a strip crosses as little of another plate as it can."""
        names = ["xcmfb.xfeedp", "xcmfb.xfeedn", "xcap.xcfixp", "xcap.xcfixn"]
        lanes = iter([1.2, 3.3, 5.4, 7.5, 11.0, 15.0, 19.0, 23.0])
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


def draw(path):
    ports, devices = netlist()
    d = Drawing("integ2", ports, devices)
    a, b = "xfrom2", "xfrom4"

    # degeneration
    y = d.resistors(0.0) + 1.0

    # tails, the units' interleaved
    spare = d.dummy(f"{a}.xtail1")
    y, _ = d.row(y, [spare, d.finger(f"{a}.xtail1"), d.finger(f"{b}.xtail1"), d.finger(f"{b}.xtail2"),
                     d.finger(f"{a}.xtail2"), spare], "n")

    # input pairs and nmos cascodes
    for first, second, order in (("xpair1", "xpair2", PAIR_ORDER), ("xncas1", "xncas2", CASCODE_ORDER)):
        spare = d.dummy(f"{a}.{first}", 2)
        y, _ = d.row(y, [spare, *d.matched(a, first, second, order), spare, *d.matched(b, first, second, order), spare],
                     "n", lvt=True)

    # pmos cascodes, loads and the cmfb's diodes, in one well
    well = y + 0.7
    y, width = d.row(well + 0.3, d.side_by_side("xpcas1", "xpcas2", "vdd"), "p")
    y, other = d.row(y, [*d.side_by_side("xload1", "xload2", "vdd"), d.finger("xcmfb.xdiode1"), d.finger("xcmfb.xdiode2"),
                         d.dummy("xcmfb.xdiode1", 1, "vdd")], "p")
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
    draw(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/integ2.gds")
