# woodwind-biquad core from the kit's PCells; sizes come from cells/*.spice, every wire is drawn here
import itertools
import math
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out", os.path.join(ROOT, "build/gds/core.gds"))
# -rd top=ota (or ota_dual, opamp) writes that cell alone, labelled, to check it by itself
TOP = globals().get("top", "core")

SPECS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
         "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "MIM": (36, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# pitches and clearances (um)
GRID = 0.005
PITCH = 0.6
TRACK = 0.24
TRUNK = 0.3
STUB = 0.2
GAP = 1.1
TIE_GAP = 2.45
GROUP_GAP = 1.0
ROW_SPACE = 1.0
TALL = 16.0
MIM_SPACE = 1.2
WELL_MARGIN = 1.0

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


# schematic

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"can't read the value '{text}'")
    return float(match[1]) * SCALE[match[2] or ""]


def subcircuit(name):
    """Ports and {instance: (nets, model, parameters)} of .subckt NAME in cells/NAME.spice."""
    lines = []
    with open(os.path.join(ROOT, "cells", name + ".spice")) as file:
        for raw in file:
            line = raw.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    ports, elements, inside = None, {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            elements[words[0]] = (plain[:-1], plain[-1], values)
        elif inside and not head.startswith(("c", ".")):
            # Estimated wire loads (C lines) are skipped; any other element must be drawn.
            raise ValueError(f"cells/{name}.spice: no drawing for {words[0]}")
    if ports is None:
        raise ValueError(f"cells/{name}.spice holds no .subckt {name}")
    return ports, elements


def spread(devices):
    """Lists of fingers, one list a device, spread evenly and mirrored about the centre, with a dummy at each end."""
    total = sum(len(parts) for parts in devices)
    slots = []
    for index, parts in enumerate(devices):
        for count, part in enumerate(parts):
            position = (count + 0.5) * total / len(parts)
            slots.append((position, index if position < total / 2 else -index, part))
    ordered = [part for *_, part in sorted(slots, key=lambda slot: slot[:2])]
    return dummies(ordered)


def dummies(ordered):
    rail = {"nmos": "vss", "pmos": "vdd"}[ordered[0].kind]
    ends = [Finger(part.kind, part.width, part.length, rail, rail, rail) for part in (ordered[0], ordered[-1])]
    return [ends[0], *ordered, ends[1]]


def snap(value):
    return round(value / GRID) * GRID


class Finger:
    def __init__(self, kind, width, length, drain, gate, source):
        self.kind, self.width, self.length = kind, snap(width), snap(length)
        self.drain, self.gate, self.source = drain, gate, source

    def master(self):
        return pcell(self.kind, w=f"{self.width:.3f}u", l=f"{self.length:.3f}u", ng="1")


class Resistor:
    def __init__(self, width, length, ends):
        self.width, self.length, self.ends = snap(width), snap(length), ends

    def master(self):
        return pcell("rppd", w=f"{self.width:.3f}u", l=f"{self.length:.3f}u")


class Schematic:
    """One cell's .subckt; check() fails on any instance that was not drawn."""

    def __init__(self, name):
        self.name = name
        self.ports, self.elements = subcircuit(name)
        self.used = set()

    def element(self, name):
        self.used.add(name)
        return self.elements[name]

    def size(self, name, key):
        return number(self.element(name)[2][key]) * 1e6

    def fingers(self, name):
        (drain, gate, source, bulk), model, values = self.element(name)
        kind = "pmos" if "pmos" in model else "nmos"
        if bulk != {"nmos": "vss", "pmos": "vdd"}[kind]:
            raise ValueError(f"{self.name} {name}: bulk {bulk}, but every well and the substrate sit on a rail")
        count = int(number(values.get("ng", "1")))
        width, length = self.size(name, "w") / count, self.size(name, "l")
        return [Finger(kind, width, length, drain, gate, source) for _ in range(count)]

    def group(self, names):
        """Fingers of matched devices spread evenly, mirrored about the centre, with a dummy at each end."""
        return spread([self.fingers(name) for name in names])

    def check(self):
        missing = sorted(set(self.elements) - self.used)
        if missing:
            raise ValueError(f"{self.name}: no drawing for {', '.join(missing)}")


class Merged(Schematic):
    """Instances of one cell drawn as one block: elements PREFIX.NAME whose nets are the core's, or PREFIX.NET
    inside the instance."""

    def __init__(self, name, cell, instances):
        inner = Schematic(cell)
        self.name, self.elements, self.used = name, {}, set()
        for prefix, pins in instances:
            for element, (nets, model, values) in inner.elements.items():
                mapped = [pins.get(net, f"{prefix}.{net}") for net in nets]
                self.elements[f"{prefix}.{element}"] = (mapped, model, values)
        self.ports = unique(net for _, pins in instances for net in pins.values())


# geometry

def dbu(value):
    return int(round(value / GRID)) * int(round(GRID / layout.dbu))


def rect(cell, name, left, bottom, right, top):
    box = pya.Box(dbu(min(left, right)), dbu(min(bottom, top)), dbu(max(left, right)), dbu(max(bottom, top)))
    cell.shapes(layout.layer(*SPECS[name])).insert(box)


def hwire(cell, name, left, right, y, width):
    rect(cell, name, left, y - width / 2, right, y + width / 2)


def vwire(cell, name, x, bottom, top, width):
    rect(cell, name, x - width / 2, bottom, x + width / 2, top)


pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", parameters)
    return pcells[key]


def place(cell, master, x, y, rotation=0):
    trans = pya.Trans(rotation, False, dbu(x), dbu(y))
    cell.insert(pya.CellInstArray(master.cell_index(), trans))
    return trans


def boxes(master, name, trans=pya.Trans()):
    """One layer of a placed PCell as um boxes, merged first because the PCells draw some shapes twice."""
    region = pya.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == SPECS[name]:
            region += pya.Region(master.begin_shapes_rec(index))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().transformed(trans).each()]


def via(cell, x, y, bottom, top):
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
    # The stack's inner Metal2 to Metal4 squares are under the minimum area (Mn.d), so pad them.
    if bottom in METALS:
        for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if name in ("Metal2", "Metal3", "Metal4"):
                rect(cell, name, x - 0.19, y - 0.2, x + 0.19, y + 0.2)


def outline(part):
    """Active of a finger, or the whole resistor, as placed: turned a quarter, drain on top."""
    if isinstance(part, Finger):
        return boxes(part.master(), "Activ", pya.Trans(1, False, 0, 0))[0]
    return part.master().dbbox().transformed(pya.DTrans(1, False, 0, 0))


def unique(items):
    return list(dict.fromkeys(items))


def net_of(key):
    """A spine's trunk key: a net, or NET:N for one more trunk of a rail that shields its neighbours."""
    return key.split(":")[0]


def trunks_of(trunks, net):
    return [x for key, x in trunks.items() if net_of(key) == net]


def separate(nets, signals, quiet, rail):
    """Orders a band of tracks so that a signal track lies only next to quiet tracks, with spare rail
    tracks where the band's own rail is not enough, moving as few tracks as it can."""
    def cost(order):
        loud = sum(1 for first, second in zip(order, order[1:])
                   if (first in signals and second not in quiet) or (second in signals and first not in quiet))
        moved = sum(abs(order.index(net) - index) for index, net in enumerate(nets))
        return loud, moved

    best = list(nets)
    for spare in range(3 if rail else 1):
        if len(nets) + spare > 8:
            break
        best = min(unique(itertools.permutations([*nets, *[rail] * spare])), key=cost)
        if cost(best)[0] == 0:
            break
    return list(best)


# rows

class Row:
    """Fingers side by side: source tracks in the band below, drain and gate tracks in the band above."""

    def __init__(self, kind, parts, signals=(), quiet=()):
        self.kind, self.parts = kind, parts
        self.rail = {"nmos": "vss", "pmos": "vdd"}.get(kind)
        devices = [part for part in parts if part]
        self.below = unique(part.source for part in devices if isinstance(part, Finger) and part.source != self.rail)
        self.above = unique(net for part in devices
                            for net in ((part.drain, part.gate) if isinstance(part, Finger) else part.ends))
        self.above = separate(self.above, signals, [*quiet, self.rail], self.rail)
        self.height = max(outline(part).height() for part in devices)
        # A tie strip under a tall NMOS row leaves its upper part beyond the 20 um of LU.b,
        # so such rows get a tie column between fingers.
        self.tall = kind == "nmos" and self.height > TALL
        self.gap = TIE_GAP if self.tall else GAP
        self.tie_length = {"nmos": 0.78, "pmos": 1.0}.get(kind, 0)
        lowest = 0.7 + (len(self.below) - 1) * PITCH if self.below else 0.2
        self.tie_top = lowest + 0.57
        self.depth = self.tie_top + self.tie_length + 0.35 if self.rail else lowest + 0.4
        self.rise = 0.7 + (len(self.above) - 1) * PITCH + 0.42 if self.above else 0.3
        widths = [outline(part).width() + self.gap if part else GROUP_GAP for part in parts]
        self.width = 0.8 + sum(widths) - self.gap + 0.5

    def bands(self):
        return [("below", self.below + ([self.rail] if self.rail else [])), ("above", self.above)]

    def draw(self, cell, x0, y0, top=None):
        """Places the row with the fingers' bottom at y0 and returns its terminals [(net, x, y, band)]."""
        self.x0, self.y0 = x0, y0
        self.top = max(top or 0, y0 + self.height)
        self.tracks = {("below", net): y0 - 0.7 - index * PITCH for index, net in enumerate(self.below)}
        self.shields = []
        for index, net in enumerate(self.above):
            if ("above", net) in self.tracks:
                self.shields.append(self.top + 0.7 + index * PITCH)
            else:
                self.tracks[("above", net)] = self.top + 0.7 + index * PITCH
        terminals, cursor = [], x0 + 0.8
        for index, part in enumerate(self.parts):
            if part is None:
                cursor += GROUP_GAP
                continue
            if self.tall and index > 0:
                tie = cursor - self.gap + 0.5
                place(cell, pcell("ptap1", w="0.78u", l=f"{self.height:.3f}u"), tie, y0)
                rect(cell, "Metal1", tie + 0.16, y0 - self.tie_top - 0.3, tie + 0.62, y0 + 0.2)
            terminals += self.put(cell, part, cursor, y0)
            cursor += outline(part).width() + self.gap
        self.x1 = cursor - self.gap + 0.5

        # tie strip and well
        if self.rail:
            bottom = y0 - self.tie_top - self.tie_length
            name = {"vss": "ptap1", "vdd": "ntap1"}[self.rail]
            place(cell, pcell(name, w=f"{self.x1 - x0:.3f}u", l=f"{self.tie_length:.3f}u"), x0, bottom)
            self.tracks[("below", self.rail)] = bottom + self.tie_length / 2
        # The well reaches 1 um past every PMOS active, to keep the well-proximity shift off the gates.
        if self.kind == "pmos":
            rect(cell, "NWell", x0 - 0.3, y0 - self.tie_top - self.tie_length - 0.24, self.x1 + WELL_MARGIN - 0.5,
                 y0 + self.height + WELL_MARGIN)
        return terminals

    def put(self, cell, part, x, y):
        master = part.master()
        body = outline(part)
        trans = place(cell, master, x - body.left, y - body.bottom, 1)
        if isinstance(part, Resistor):
            pads = sorted(boxes(master, "Metal1", trans), key=lambda box: box.left)
            return [(net, pad.center().x, pad.center().y, "above") for net, pad in zip(part.ends, pads)]
        active = boxes(master, "Activ", trans)[0]
        source, drain = sorted(boxes(master, "Metal1", trans), key=lambda box: box.bottom)
        gate = boxes(master, "GatPoly", trans)[0]

        # gate contact left of the finger
        x, y = active.left - 0.45, snap(gate.center().y)
        rect(cell, "GatPoly", active.left - 0.6, y - 0.15, active.left - 0.1, y + 0.15)
        via(cell, x, y, "GatPoly", "Metal1")
        rect(cell, "Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        return [(part.source, source.center().x, source.center().y, "below"),
                (part.drain, drain.center().x, drain.center().y, "above"),
                (part.gate, x, y, "above")]


def connect(cell, row, terminals, trunks):
    """Stubs to the tracks, tracks and tie strip to their trunks; returns [(trunk, y)] where trunks are met."""
    spans = {}
    for net, x, y, band in terminals:
        track = row.tracks[(band, net)]
        via(cell, x, y, "Metal1", "Metal2")
        vwire(cell, "Metal2", x, min(y, track) - 0.1, max(y, track) + 0.1, STUB)
        if band == "below" and net == row.rail:
            via(cell, x, track, "Metal1", "Metal2")
        else:
            via(cell, x, track, "Metal2", "Metal3")
            spans.setdefault((band, net), []).append(x)
    for (band, net), xs in spans.items():
        reach = xs + trunks_of(trunks, net)
        hwire(cell, "Metal3", min(reach) - 0.2, max(reach) + 0.2, row.tracks[(band, net)], TRACK)
        for x in trunks_of(trunks, net):
            via(cell, x, row.tracks[(band, net)], "Metal3", "Metal4")

    # spare rail tracks, as wide as the band they shield
    rails = trunks_of(trunks, row.rail)
    if row.shields:
        reach = [x for (band, _), xs in spans.items() if band == "above" for x in xs] + rails
        for y in row.shields:
            hwire(cell, "Metal3", min(reach) - 0.2, max(reach) + 0.2, y, TRACK)
            for x in rails:
                via(cell, x, y, "Metal3", "Metal4")
    if rails:
        y = row.tracks[("below", row.rail)]
        hwire(cell, "Metal1", min(row.x0, *rails), max(row.x1, *rails), y, 0.6)
        for x in rails:
            via(cell, x, y, "Metal1", "Metal4")
    keys = lambda net: [key for key in trunks if net_of(key) == net]
    return [(key, row.tracks[(band, net)]) for band, net in row.tracks for key in keys(net)] + \
           [(key, y) for y in row.shields for key in keys(row.rail)]


class Block:
    """Rows in a left column, a spine of Metal4 trunks, and rows in an optional right column.

    With a right column the left column is one row whose bands lie under and over the whole right
    column, so that tracks coming into the spine from the two sides never share a height."""

    def __init__(self, name, ports, left, right=(), extra=(), order=(), indent=0.0):
        self.cell = layout.create_cell(name)
        self.ports = ports
        rows = [*left, *right]
        seen = {}
        for row in rows:
            for band, nets in row.bands():
                for net in nets:
                    seen.setdefault(net, set()).add((id(row), band))
        needs = [net for net in ports if net in seen] + \
                [net for net in seen if net not in ports and (len(seen[net]) > 1 or net in extra)]
        needs = [key for key in order if net_of(key) in needs] + [net for net in needs if net not in order]
        spine = indent + max(row.width for row in left) + 0.6
        self.trunks = {net: spine + index * PITCH for index, net in enumerate(needs)}

        joins = []
        if right:
            (row,) = left
            y = row.depth + ROW_SPACE
            for other in right:
                terminals = other.draw(self.cell, spine + len(needs) * PITCH + 0.6, y + other.depth)
                joins += connect(self.cell, other, terminals, self.trunks)
                y = other.top + other.rise + ROW_SPACE
            joins += connect(self.cell, row, row.draw(self.cell, indent, row.depth, top=y - 0.7), self.trunks)
        else:
            y = 0
            for row in left:
                joins += connect(self.cell, row, row.draw(self.cell, indent, y + row.depth), self.trunks)
                y = row.top + row.rise + ROW_SPACE
        self.spans = {key: [min(y for name, y in joins if name == key) - 0.15,
                            max(y for name, y in joins if name == key) + 0.15] for key in self.trunks}
        self.top = max(row.top + row.rise for row in rows)
        self.width = max(row.x1 for row in rows) + 0.3
        self.bottom = self.rows_bottom = 0
        self.devices = (min(row.y0 for row in rows), max(row.y0 + row.height for row in rows))
        self.plate = None

    def finish(self):
        """Draws the trunks; a port's trunk runs up to the top edge, where the core meets it."""
        for net, (low, high) in self.spans.items():
            vwire(self.cell, "Metal4", self.trunks[net], low, self.top if net in self.ports else high, TRUNK)
        return self

    def label(self):
        for net in self.ports:
            text = pya.Text(net, pya.Trans(dbu(self.trunks[net]), dbu(self.top - 0.2)))
            self.cell.shapes(layout.layer(50, 25)).insert(text)


# cells

# Each spine keeps a rail between two signal trunks, and between a signal and a bias trunk. The inputs that
# carry vcm or vcm_ref have vss on both sides, so that no supply ripple couples into them.
SPINES = {"opamp": ["ibias", "vdd", "tail", "vss", "inp", "vss:2", "inn", "vss:3", "out", "vss:4"],
          "ota": ["ibias", "vss", "out", "vdd", "inn", "vss:2", "inp", "vss:3"],
          "ota_dual": ["ibias", "vss", "outb", "vdd", "outa", "vss:2", "inp", "vss:3", "inn", "vss:4"]}
QUIET = ["vdd", "vss", "ibias", "tail"]
# In an OTA's rows only a rail may lie beside a signal track: its bias track is no shield.
RAILS = ["vdd", "vss"]


def ota(name):
    schematic = Schematic(name)
    signals = [net for net in schematic.ports if net not in QUIET]
    quiet = RAILS
    if name == "ota":
        loads = [schematic.group(["XMPA", "XMPAO"]), schematic.group(["XMPB", "XMPBO"])]
        mirror = schematic.group(["XMNCO", "XMNC"])
    else:
        loads = [schematic.group(["XMPAA", "XMPA", "XMPAB"]), schematic.group(["XMPB", "XMPBO"])]
        mirror = schematic.group(["XMNCA", "XMNC", "XMNCB"])
    pair = Row("nmos", schematic.group(["XM1", "XM2"]), signals, quiet)
    right = [Row("nmos", [*schematic.group(["XMT", "XMB"]), None, *mirror], signals, quiet),
             Row("pmos", loads[0], signals, quiet), Row("pmos", loads[1], signals, quiet)]
    schematic.check()
    return Block(name, schematic.ports, [pair], right, order=SPINES[name], indent=MIM_CLEAR + 0.6).finish()


def twin(name, instances, quiet_ports=("vdd", "vss", "ibias")):
    """Two `ota` instances whose tail ratio sets a figure (gma and gmb, Q), as one block: the four pair devices
    side by side in one row, the two tails common-centroid over two rows, each with its diode at the centre,
    and the mirrors of each beside its twin's."""
    schematic = Merged(name, "ota", instances)
    (a, pins), (b, _) = instances
    signals = [net for _, pins in instances for port, net in pins.items() if port not in quiet_ports]
    signals = unique(signals)
    quiet = RAILS
    fingers = lambda prefix, device: schematic.fingers(f"{prefix}.{device}")
    pair = Row("nmos", dummies([*fingers(a, "XM1"), *fingers(b, "XM1"), *fingers(b, "XM2"), *fingers(a, "XM2")]),
               signals, quiet)
    tails = {prefix: fingers(prefix, "XMT") for prefix in (a, b)}
    half = len(tails[a]) // 2
    right = [Row("nmos", spread([tails[a][:half], tails[b][:half], fingers(a, "XMB")]), signals, quiet),
             Row("nmos", spread([tails[b][half:], tails[a][half:], fingers(b, "XMB")]), signals, quiet),
             Row("nmos", [*spread([fingers(a, "XMNCO"), fingers(a, "XMNC")]), None,
                          *spread([fingers(b, "XMNC"), fingers(b, "XMNCO")])], signals, quiet)]
    for load, copy in (("XMPA", "XMPAO"), ("XMPB", "XMPBO")):
        right.append(Row("pmos", [*spread([fingers(a, load), fingers(a, copy)]), None,
                                  *spread([fingers(b, copy), fingers(b, load)])], signals, quiet))
    schematic.check()
    ib = [pins["ibias"] for _, pins in instances]
    out = unique(pins["out"] for _, pins in instances)
    order = [ib[0], "vdd", ib[1], "vss"]
    for index, net in enumerate(unique([*out, pins["inn"], pins["inp"]])):
        order += [net, f"vss:{index + 2}"]
    return Block(name, schematic.ports, [pair], right, order=order, indent=MIM_CLEAR + 0.6).finish()


def opamp():
    schematic = Schematic("opamp")
    # The Miller cap is split into equal units (MIM.g bounds one device's area), repeated as XCC1, XCC2, ...
    units = sorted(name for name in schematic.elements if re.fullmatch(r"XCC\d+", name))
    shapes = {(tuple(schematic.element(name)[0]), schematic.size(name, "w"), schematic.size(name, "l")) for name in units}
    if len(shapes) != 1:
        raise ValueError("opamp: the Miller cap must be one or more equal units XCC1, XCC2, ... on the same plates")
    (top_plate, bottom_plate), *_ = schematic.element(units[0])
    (end, other, body), *_ = schematic.element("XRZ")
    if body != "vss":
        raise ValueError(f"opamp XRZ: body {body}, but the resistor sits on the substrate")
    resistor = Resistor(schematic.size("XRZ", "w"), schematic.size("XRZ", "l"), (end, other))
    signals = [net for net in schematic.ports if net not in QUIET]
    quiet = [net for net in schematic.ports if net in QUIET]
    rows = [Row("nmos", schematic.group(["XM1", "XM2"]), signals, quiet),
            Row("nmos", schematic.group(["XM7", "XMB"]), signals, quiet),
            Row("pmos", [*schematic.group(["XM3", "XM4"]), None, *schematic.fingers("XM6")], signals, quiet),
            Row("rppd", [resistor])]
    unit = pcell("cmim", w=f"{snap(schematic.size(units[0], 'w')):.3f}u", l=f"{snap(schematic.size(units[0], 'l')):.3f}u")
    count = len(units)
    schematic.check()
    # The rows stand in from the plate's left edge, which lies at the cell's edge, by the plate clearance.
    block = Block("opamp", schematic.ports, rows, extra=[top_plate], order=SPINES["opamp"], indent=MIM_CLEAR + 0.6)
    cell = block.cell

    # Miller cap over the rows, its units under one Metal5 sheet and one TopMetal1 sheet
    mim = boxes(unit, "MIM")[0]
    across = math.ceil(math.sqrt(count))
    down = math.ceil(count / across)
    wide = across * (mim.width() + MIM_SPACE) - MIM_SPACE
    # The sheets must reach over the spine, where both plates meet their trunks.
    left = 0.6
    if left + wide < max(block.trunks.values()) + 2.0:
        raise ValueError("opamp: the Miller plate does not reach over the spine")
    high = max(block.top + 0.4, block.devices[1] + MIM_CLEAR - 0.6)
    for index in range(count):
        x = left + index % across * (mim.width() + MIM_SPACE)
        y = high - index // across * (mim.height() + MIM_SPACE)
        place(cell, unit, x - mim.left, y - mim.top)
    span = pya.DBox(left, high - down * (mim.height() + MIM_SPACE) + MIM_SPACE, left + wide, high)
    plate = span.enlarged(0.6, 0.6)
    block.plate = plate
    rect(cell, "Metal5", plate.left, plate.bottom, plate.right, plate.top)
    rect(cell, "TopMetal1", span.left + 0.17, span.bottom + 0.17, span.right - 0.17, span.top - 0.17)

    # bottom plate down to its trunk, top plate through a TopMetal1 tab past the Metal5 edge
    via(cell, block.trunks[bottom_plate], block.top - 0.3, "Metal4", "Metal5")
    # The tab comes down over the middle of the nearest unit, because TopMetal1 off the MIM keeps 0.6 um from it (MIM.e), and its strip keeps 1.64 um off the sheet (TM1.b).
    x, y = block.trunks[top_plate], plate.top + 1.8
    centres = [left + column * (mim.width() + MIM_SPACE) + mim.width() / 2 for column in range(across)]
    tab = snap(min((centre + offset for centre in centres for offset in (-10, 0, 10)), key=lambda point: abs(point - x)))
    via(cell, x, y, "Metal4", "TopMetal1")
    rect(cell, "TopMetal1", min(x, tab) - 0.82, y - 0.82, max(x, tab) + 0.82, y + 0.82)
    rect(cell, "TopMetal1", tab - 0.82, plate.top - 1.5, tab + 0.82, y + 0.82)
    block.spans[top_plate][1] = y
    block.bottom = plate.bottom
    block.width = max(block.width, plate.right)
    block.top = y + 0.82
    return block.finish()


# core

# Each output OTA sits under its op-amp, next to the OTA that sets its gain; gmb sits under gma.
# gma and gmb are drawn as one block, because their tail ratio sets Q.
COLUMNS = [["xint1.xop", "xint1.xgm", "xgmr"], ["xint2.xop", "xint2.xgm", "xgma+xgmb"]]
TWINS = {"xgma+xgmb": ("ota_twin", ["xgma", "xgmb"])}
# Each Miller plate covers its own op-amp and the output OTA under it whole, and nothing else: no plate
# edge may cross a matched group, and the OTAs of each ratio pair must see the same cover.
PAIRS = [("xint1.xop", "xint2.xop"), ("xint1.xgm", "xint2.xgm"), ("xgmr", "xgma+xgmb")]
MIM_CLEAR = 2.0
# The summing nodes carry the signal as a voltage, so they run in a gutter of their own between
# the columns with a vss trunk on each side. Every other signal track or trunk has a rail beside it.
SUMMING = ["iin", "bp_node"]
SIGNALS = ["iin", "bp_node", "lp", "bp", "vcm", "vcm_ref"]
MIDDLE_PITCH = 1.2


def leaves():
    """The core's ports, and its drawn instances as {name: (cell, {port: net})}."""
    ports, elements = subcircuit("core")
    found = {}
    for name, (nets, model, _) in elements.items():
        if model == "integrator":
            inner_ports, inner = subcircuit("integrator")
            outer = dict(zip(inner_ports, nets))
            for part, (part_nets, part_model, _) in inner.items():
                part_ports = subcircuit(part_model)[0]
                found[f"{name}.{part}"] = (part_model, dict(zip(part_ports, [outer.get(net, f"{name}.{net}")
                                                                          for net in part_nets])))
        else:
            found[name] = (model, dict(zip(subcircuit(model)[0], nets)))
    merged = {}
    for name, (master, parts) in TWINS.items():
        sources = [(part.lstrip("x"), found.pop(part)[1]) for part in parts]
        nets = unique(net for _, pins in sources for net in pins.values())
        found[name] = (master, {net: net for net in nets})
        merged[master] = sources
    placed = sorted(name for column in COLUMNS for name in column)
    if placed != sorted(found):
        raise ValueError(f"core: instances {sorted(found)}, placed {placed}")
    return ports, found, merged


def cover(cell, placed):
    """Checks that every placed instance's active area lies wholly under a Miller plate or wholly outside,
    and that both of each pair in PAIRS see the same."""
    plates = pya.Region()
    for _, block, origin in placed:
        if block.plate:
            plates.insert(pya.Box(*(dbu(v) for v in (block.plate.left + origin.x, block.plate.bottom + origin.y,
                                                      block.plate.right + origin.x, block.plate.top + origin.y))))
    shares = {}
    for name, block, origin in placed:
        active = pya.Region(block.cell.begin_shapes_rec(layout.layer(*SPECS["Activ"]))).merged()
        active.transform(pya.Trans(dbu(origin.x), dbu(origin.y)))
        inside = (active & plates.sized(-dbu(MIM_CLEAR))).area() / active.area()
        near = (active & plates.sized(dbu(MIM_CLEAR))).area() / active.area()
        if inside < 1 - 1e-9 and near > 1e-9:
            raise ValueError(f"core: a Miller plate edge lies across or within {MIM_CLEAR} um of {name} "
                             f"({inside:.1%} covered)")
        shares[name] = int(inside > 0.5)
    for first, second in PAIRS:
        if shares[first] != shares[second]:
            raise ValueError(f"core: {first} and {second} see different plate cover")
    return shares


def shielded(nets):
    """The nets with vss on both sides of each one."""
    order = []
    for net in nets:
        order += ["vss", net]
    return order + ["vss"] if nets else []


def label(cell, net, x, y, name):
    cell.shapes(layout.layer(SPECS[name][0], 25)).insert(pya.Text(net, pya.Trans(dbu(x), dbu(y))))


def core(blocks):
    """Two columns of instances with a channel over each instance for its pins, a gutter of trunks
    outside each column, the summing nodes in a gutter between the columns, and a channel under both
    that joins the rails and references. A port with one pin leaves at the side of its column."""
    ports, instances, _ = leaves()
    cell = layout.create_cell("core")
    width = max(block.width for block in blocks.values())

    # where each net runs
    nets = {name: unique(pins[port] for port in blocks[master].ports) for name, (master, pins) in instances.items()}
    uses = {}
    for column in COLUMNS:
        for name in column:
            for net in nets[name]:
                uses[net] = uses.get(net, 0) + 1

    def route(net):
        if net in SUMMING:
            return "middle"
        return "edge" if net in ports and uses[net] == 1 else "gutter"

    def signal(net):
        return net in SIGNALS or net not in ports

    # gutters, each listed from its column outward
    outer = []
    for column in COLUMNS:
        found = unique(net for name in column for net in nets[name] if route(net) == "gutter")
        order = shielded([net for net in found if signal(net)])
        outer.append(order + [net for net in found if net not in order])
    lefts = [0.5 + len(outer[0]) * PITCH + 0.8]
    named = {lefts[0] - 1.4 - index * PITCH: net for index, net in enumerate(outer[0])}
    centre = {lefts[0] + width + 0.8 + index * MIDDLE_PITCH: net
              for index, net in enumerate(shielded(SUMMING))}
    named.update(centre)
    lefts.append(max(centre) + 1.4)
    named.update({lefts[1] + width + 0.8 + index * PITCH: net for index, net in enumerate(outer[1])})
    sides = [{x: net for x, net in named.items() if x < lefts[0]}, {x: net for x, net in named.items() if x > lefts[1]}]
    edges = [0.2, max(named) + 0.3]
    reach = {x: [] for x in named}

    def joins(side, net):
        if net == "vss":
            return [x for x, name in sides[side].items() if name == net] + [(min, max)[side](centre)]
        return [x for x, name in (centre if route(net) == "middle" else sides[side]).items() if name == net]

    def channel(names):
        """Tracks from the top down: bias ports, then each signal after a rail, the summing nodes nearest
        the pins, and vss last, over the gate tracks at the top of the instance."""
        quiet = [net for net in names if net not in ("vdd", "vss") and not signal(net)]
        loud = [net for net in names if signal(net) and route(net) != "middle"] + \
               [net for net in names if route(net) == "middle"]
        order = quiet + (["vdd"] if "vdd" in names else []) + (shielded(loud) or ["vss"])
        # A summing node keeps a free level on each side, to cut its capacitance to the shields.
        spaced = []
        for net in order:
            spaced += [None, net, None] if route(net) == "middle" else [net]
        return spaced

    # columns, top down
    ends, placed = [], []
    for side, column in enumerate(COLUMNS):
        y = lowest = 0
        plate_floor = None
        for name in column:
            master, pins = instances[name]
            block = blocks[master]
            order = channel(nets[name])
            top = y - 0.5
            # Summing-node tracks of the left column sit on even levels and those of the right column on
            # odd ones, because both enter the middle gutter and would short where a level met.
            first = [index for index, net in enumerate(order) if net and route(net) == "middle"][:1]
            if first:
                level = top - first[0] * PITCH - side * PITCH
                top = snap(2 * PITCH * math.floor(level / (2 * PITCH) + 1e-6) + (first[0] + side) * PITCH)
            # An instance that would reach past the plate's lower edge moves below it, by whole level pairs.
            floor = snap(top - (len(order) - 1) * PITCH) - 0.6
            low, high = [floor - block.top + edge for edge in block.devices]
            if plate_floor is not None and low < plate_floor + MIM_CLEAR and high > plate_floor - MIM_CLEAR:
                top -= 2 * PITCH * math.ceil((high - plate_floor + MIM_CLEAR) / (2 * PITCH) - 1e-6)
            levels = [snap(top - index * PITCH) for index in range(len(order))]
            tracks = {}
            for net, level in zip(order, levels):
                if net:
                    tracks.setdefault(net, level)
            floor = levels[-1] - 0.6
            origin = pya.DVector(lefts[side], floor - block.top)
            placed.append((name, block, origin))
            if block.plate:
                plate_floor = origin.y + block.plate.bottom
            cell.insert(pya.CellInstArray(block.cell.cell_index(), pya.Trans(dbu(origin.x), dbu(origin.y))))
            xs = {}
            for port in block.ports:
                x, net = origin.x + block.trunks[port], pins[port]
                vwire(cell, "Metal4", x, floor - 0.1, tracks[net] + 0.15, TRUNK)
                via(cell, x, tracks[net], "Metal3", "Metal4")
                xs.setdefault(net, []).append(x)
            for net, level in zip(order, levels):
                if not net:
                    continue
                if level != tracks[net]:
                    via(cell, xs[net][0], level, "Metal3", "Metal4")
                ends_at = [] if route(net) == "edge" else joins(side, net)
                span = xs[net] + ends_at + ([edges[side]] if route(net) == "edge" else [])
                hwire(cell, "Metal3", min(span) - 0.2, max(span) + 0.2, level, TRACK)
                for x in ends_at:
                    via(cell, x, level, "Metal3", "Metal4")
                    reach[x].append(level)
                if route(net) == "edge":
                    label(cell, net, edges[side], level, "Metal3")
            y = origin.y + block.rows_bottom - 0.8
            lowest = min(lowest, y, origin.y + block.bottom - 0.8)
        ends.append(lowest)

    # bottom channel, where the rails and references of the two columns join
    found = unique(net for net in outer[0] if net in outer[1])
    order = shielded([net for net in found if signal(net)])
    for index, net in enumerate(order + [net for net in found if net not in order]):
        level = min(ends) - 0.5 - index * PITCH
        xs = [x for x, name in named.items() if name == net]
        hwire(cell, "Metal3", min(xs) - 0.2, max(xs) + 0.2, level, TRACK)
        for x in xs:
            via(cell, x, level, "Metal3", "Metal4")
            reach[x].append(level)
        if net in ports:
            label(cell, net, (min(xs) + max(xs)) / 2, level, "Metal3")
    cover(cell, placed)

    # trunks, the middle vss trunks and a summing port up to the top edge
    for x, levels in reach.items():
        net = named[x]
        top = 0.0 if x in centre and net in ports else max(levels) + 0.15
        vwire(cell, "Metal4", x, min(levels) - 0.15, top, TRUNK)
        if top == 0.0 and net != "vss":
            label(cell, net, x, top - 0.2, "Metal4")
    return cell


blocks = {"opamp": opamp(), "ota_dual": ota("ota_dual"), "ota": ota("ota")}
blocks.update({master: twin(master, sources) for master, sources in leaves()[2].items()})
if TOP == "core":
    top = core(blocks)
    box = top.dbbox()
    print(f"core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
else:
    blocks[TOP].label()
    top = blocks[TOP].cell
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(OUT, options)
