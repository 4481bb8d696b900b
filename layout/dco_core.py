#-------------------------------------------------------------------------------
# dco_core.py  Draws the DCO core layout on sky130A
#-------------------------------------------------------------------------------
import os
import sys

import gdstk

GRID = 0.005

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "m1":      (68, 20),
    "via1":    (68, 44),
    "m2":      (69, 20),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
    "hvtp":    (78, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# pitches and gaps
SD     = 0.29     # source or drain strip between gates
TRACK  = 0.50     # m2 track pitch
SPINE  = 0.70     # m3 riser pitch
GAP    = 1.00     # between devices of a row

#-------------------------------------------------------------------------------
# shapes
#-------------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                             (snap(max(x1, x2)), snap(max(y1, y2))),
                             layer=number, datatype=kind))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, x, y, text):
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def via1(cell, x, y):
    box(cell, "via1", x, y, 0.15, 0.15)
    box(cell, "m1", x, y, 0.32, 0.32)
    box(cell, "m2", x, y, 0.32, 0.30)


def via2(cell, x, y):
    box(cell, "via2", x, y, 0.20, 0.20)
    box(cell, "m2", x, y, 0.38, 0.30)
    box(cell, "m3", x, y, 0.34, 0.34)


def via3(cell, x, y):
    box(cell, "via3", x, y, 0.20, 0.20)
    box(cell, "m3", x, y, 0.40, 0.40)
    box(cell, "m4", x, y, 0.40, 0.40)


def stack(cell, x, y, top):
    """m1 up to m2, m3 or m4 at one point"""
    via1(cell, x, y)
    if top >= 3:
        via2(cell, x, y)
    if top >= 4:
        via3(cell, x, y)


def column(y1, y2, size, pitch, enclosure):
    """centres of a column of cuts between y1 and y2"""
    room = y2 - y1 - 2 * enclosure
    count = max(1, int((room - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch
    start = (y1 + y2) / 2 - span / 2
    return [start + i * pitch for i in range(count)]


def contacts(cell, x, y1, y2, metal=True):
    """licon, li and mcon strip over a diffusion or tap from y1 to y2"""
    for y in column(y1, y2, 0.17, 0.34, 0.06):
        box(cell, "licon", x, y, 0.17, 0.17)
    low, high = y1 - 0.02, y2 + 0.02
    if high - low < 0.40:
        middle = (low + high) / 2
        low, high = middle - 0.20, middle + 0.20
    rect(cell, "li", x - 0.085, low, x + 0.085, high)
    if not metal:
        return low, high
    cuts = column(low, high, 0.17, 0.36, 0.0)
    for y in cuts:
        box(cell, "mcon", x, y, 0.17, 0.17)
    return cuts[0] - 0.145, cuts[-1] + 0.145

#-------------------------------------------------------------------------------
# transistor row
#-------------------------------------------------------------------------------
def mos(cell, x, y, kind, w, l, count, source_y, drain_y, gate_y, tapped=False, vias=None):
    """fingers of one device; sources drop to their track, drains and the gate rise to theirs"""
    width = count * l + (count + 1) * SD
    rect(cell, "diff", x, y, x + width, y + w)
    rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)

    # gates and their bar
    bar = y + w + 0.30
    centres = [x + SD + i * (l + SD) + l / 2 for i in range(count)]
    for centre in centres:
        rect(cell, "poly", centre - l / 2, y - 0.13, centre + l / 2, bar + 0.35)
    pad = x - 0.60
    right = max(centres[-1] + l / 2, centres[-1] + 0.17)
    rect(cell, "poly", pad - 0.16, bar, right, bar + 0.35)
    for centre in [pad] + centres:
        box(cell, "licon", centre, bar + 0.175, 0.17, 0.17)
    rect(cell, "npc", pad - 0.185, bar - 0.01, right + 0.02, bar + 0.36)
    rect(cell, "li", pad - 0.165, bar + 0.05, right, bar + 0.30)
    box(cell, "mcon", pad, bar + 0.175, 0.17, 0.17)
    rect(cell, "m1", pad - 0.115, min(bar + 0.03, gate_y), pad + 0.115, max(gate_y, bar + 0.32))
    via1(cell, pad, gate_y)
    landed = [(pad, gate_y)]

    # source and drain strips
    for j in range(count + 1):
        centre = x + j * (l + SD) + SD / 2
        low, high = contacts(cell, centre, y, y + w)
        if j % 2 == 0:
            rect(cell, "m1", centre - 0.115, min(source_y, low), centre + 0.115, max(high, source_y))
            if not tapped:
                via1(cell, centre, source_y)
                landed.append((centre, source_y))
        else:
            rect(cell, "m1", centre - 0.115, min(low, drain_y), centre + 0.115, max(high, drain_y))
            via1(cell, centre, drain_y)
            landed.append((centre, drain_y))
    if vias is not None:
        vias.extend(landed)
    return x + width


def tap_strip(cell, kind, x1, x2, y):
    """substrate or well tap centred on y, joined up to m2"""
    rect(cell, "tap", x1, y - 0.205, x2, y + 0.205)
    rect(cell, "psdm" if kind == "n" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    centres = column(x1, x2, 0.17, 0.34, 0.12)
    for x in centres:
        box(cell, "licon", x, y, 0.17, 0.17)
    rect(cell, "li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
    for x in column(x1 + 0.04, x2 - 0.04, 0.17, 0.36, 0.0):
        box(cell, "mcon", x, y, 0.17, 0.17)
    rect(cell, "m1", x1 + 0.01, y - 0.16, x2 - 0.01, y + 0.16)
    for x in column(x1 + 0.04, x2 - 0.04, 0.15, 2.0, 0.1):
        via1(cell, x, y)
    rect(cell, "m2", x1 + 0.01, y - 0.15, x2 - 0.01, y + 0.15)


class Series:
    """two devices on one diffusion, the node between them contacted only when named"""

    def __init__(self, l, source, first, middle, second, drain):
        self.l, self.source, self.middle, self.drain = l, source, middle, drain
        self.first, self.second = first, second

    def nets(self):
        """source, first gate, middle, second gate and drain, in drawing order"""
        return [self.source, self.first[0], self.middle or self.source, self.second[0], self.drain]

    def owners(self, tap):
        """the net of each via that series() lands"""
        owners = [self.first[0], self.second[0]] + ([] if self.source == tap else [self.source])
        return owners + ([self.middle] if self.middle else []) + [self.drain]


def series(cell, x, y, kind, device, heights, tap, vias):
    """a Series: pads out to the left and right, strips down or up to their tracks"""
    l = device.l
    source_y, first_y, middle_y, second_y, drain_y = heights
    first_w, second_w = device.first[1], device.second[1]
    middle = 0.34
    width = 2 * SD + middle + 2 * l
    tall, short = max(first_w, second_w), min(first_w, second_w)

    # diffusion, stepped in the middle strip 0.25 from the wider gate
    first_right = x + SD + l
    second_left = first_right + middle
    step = first_right + 0.25 if first_w > second_w else second_left - 0.25
    rect(cell, "diff", x, y, step, y + first_w)
    rect(cell, "diff", step, y, x + width, y + second_w)
    rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + tall + 0.125)

    # gates, each on its own bar out to its pad
    bar = y + tall + 0.30
    landed = []
    for centre, pad, gate_y, side in ((first_right - l / 2, x - 0.60, first_y, -1),
                                      (second_left + l / 2, x + width + 0.60, second_y, 1)):
        rect(cell, "poly", centre - l / 2, y - 0.13, centre + l / 2, bar + 0.35)
        rect(cell, "poly", pad + 0.16 * side, bar, centre - l / 2 * side, bar + 0.35)
        box(cell, "licon", pad, bar + 0.175, 0.17, 0.17)
        rect(cell, "npc", pad + 0.185 * side, bar - 0.01, centre - l / 2 * side, bar + 0.36)
        box(cell, "li", pad, bar + 0.175, 0.33, 0.25)
        box(cell, "mcon", pad, bar + 0.175, 0.17, 0.17)
        rect(cell, "m1", pad - 0.115, min(bar + 0.03, gate_y), pad + 0.115, max(gate_y, bar + 0.32))
        via1(cell, pad, gate_y)
        landed.append((pad, gate_y))

    # end strips, and the middle one when it is named
    strips = [(x + SD / 2, first_w, source_y, device.source != tap)]
    if device.middle:
        strips.append(((first_right + second_left) / 2, short, middle_y, True))
    strips.append((x + width - SD / 2, second_w, drain_y, True))
    for centre, w, track, via in strips:
        low, high = contacts(cell, centre, y, y + w)
        rect(cell, "m1", centre - 0.115, min(track, low), centre + 0.115, max(high, track))
        if via:
            via1(cell, centre, track)
            landed.append((centre, track))
    vias.extend(landed)
    return x + width + 1.0


class Row:
    """devices of one kind side by side over m2 tracks, with a tap strip below"""

    def __init__(self, cell, x, y, kind, w, devices, below, above, flavour="", tap="vss", starts=None,
                 down=False):
        self.cell = cell
        self.tracks = {}
        self.bottom = y
        # layout of the row, bottom up
        # A tuple in below or above puts its nets on one track, which only
        # nets whose vias lie apart may share.
        tap_y = y + 0.40
        first = tap_y + 0.60
        for k, entry in enumerate(reversed(below)):
            for net in shared(entry):
                self.tracks.setdefault(net, []).append(first + k * TRACK)
        diff_y = first + len(below) * TRACK + 0.40
        above_y = diff_y + w + 1.00
        for k, entry in enumerate(above):
            for net in shared(entry):
                self.tracks.setdefault(net, []).append(above_y + k * TRACK)
        self.top = above_y + len(above) * TRACK
        self.tap = tap
        self.tracks.setdefault(tap, []).append(tap_y)

        # devices
        cursor = x + 1.0
        vias = []
        for index, device in enumerate(devices):
            if starts and starts[index] is not None:
                cursor = max(cursor, x + starts[index])
            if isinstance(device, Series):
                landed, owners = [], device.owners(tap)
                heights = [self.tracks[net][0] if net != tap else tap_y for net in device.nets()]
                cursor = series(cell, cursor, diff_y, kind, device, heights, tap, landed) + GAP
                vias.extend((via_x, via_y, owner) for (via_x, via_y), owner in zip(landed, owners))
                continue
            l, count, source, gate, drain, *own = device
            source_y = self.tracks[source][0] if source != tap else tap_y
            # down turns drains and gates to the tracks below, as sources are
            drain_y, gate_y = (self.tracks[drain][0], self.tracks[gate][0]) if down else \
                (self.track(drain, above_y), self.track(gate, above_y))
            landed = []
            cursor = mos(cell, cursor, diff_y, kind, own[0] if own else w, l, count, source_y,
                         drain_y, gate_y, tapped=source == tap, vias=landed) + GAP
            owners = [gate] + [drain if j % 2 else source for j in range(count + 1) if j % 2 or source != tap]
            vias.extend((via_x, via_y, owner) for (via_x, via_y), owner in zip(landed, owners))
        self.left, self.right = x, cursor
        tap_strip(cell, kind, x + 0.3, cursor - 0.3, tap_y)
        # where each track's vias lie
        self.ends = {}
        for net, heights in self.tracks.items():
            for height in heights:
                ends = [via_x for via_x, via_y, owner in vias if abs(via_y - height) < 1e-6 and owner == net]
                if height == tap_y:
                    rect(cell, "m2", x + 0.3, height - 0.15, cursor - 0.3, height + 0.15)
                elif net and ends:
                    self.ends[(net, height)] = (min(ends) - 0.16, max(ends) + 0.16)
        if flavour:
            rect(cell, flavour, x + 0.5, diff_y - 0.30, cursor - 0.5, diff_y + w + 0.30)
        if kind == "p":
            rect(cell, "nwell", x, y, cursor, self.top)

    def track(self, net, start):
        return [t for t in self.tracks[net] if t >= start][0]


def shared(entry):
    return (entry,) if isinstance(entry, str) else entry


def riser(cell, x, heights, reach=()):
    """m3 line joining m2 tracks at heights heights"""
    every = list(heights) + list(reach)
    low, high = min(every) - 0.17, max(every) + 0.17
    if high - low < 1.0:
        low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
    rect(cell, "m3", x - 0.17, low, x + 0.17, high)
    for y in heights:
        via2(cell, x, y)

#-------------------------------------------------------------------------------
# capacitor, resistor and inverter
#-------------------------------------------------------------------------------
def mim(cell, x, y, w, l, drop=1.0, rise=1.0, down=False):
    """MIM with its bottom plate out to a via2 below and its top plate out on m4 above"""
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    middle = x + w / 2
    rect(cell, "m3", middle - 0.3, y - drop - 0.3, middle + 0.3, y)
    via2(cell, middle, y - drop)
    # top plate on m4 stripes
    # Stripes rather than a sheet of m4 keep the top plate's wire over the
    # bottom plate small.
    for across in column(x, x + w, 0.2, 2.0, 0.3):
        rect(cell, "m4", across - 0.25, y + 0.1, across + 0.25, y + l - 0.1)
        for along in column(y, y + l, 0.2, 2.0, 0.3):
            box(cell, "via3", across, along, 0.2, 0.2)
    if down:
        first = column(x, x + w, 0.2, 2.0, 0.3)[0]
        rect(cell, "m4", x + 0.1, y + 0.1, x + w - 0.1, y + 0.6)
        rect(cell, "m4", first - 0.3, y - rise - 0.3, first + 0.3, y + 0.1)
        return (middle, y - drop), (first, y - rise)
    rect(cell, "m4", x + 0.1, y + l - 0.6, x + w - 0.1, y + l - 0.1)
    rect(cell, "m4", middle - 0.3, y + l - 0.1, middle + 0.3, y + l + rise + 0.3)
    return (middle, y - drop), (middle, y + l + rise)


def resistor(cell, x, y, length):
    """res_high_po_0p35 body of the given length from (x, y) upward, ends on m1"""
    w, end = 0.35, 2.16
    rect(cell, "poly", x, y - end, x + w, y + length + end)
    rect(cell, "polyres", x, y, x + w, y + length)
    for layer in ("rpm", "psdm", "npc"):
        rect(cell, layer, x + w / 2 - 0.64, y - end - 0.3, x + w / 2 + 0.64, y + length + end + 0.3)
    ends = []
    for y1, y2 in ((y - end, y - 0.0), (y + length, y + length + end)):
        middle = (y1 + y2) / 2
        box(cell, "licon", x + w / 2, middle, 0.19, 2.0)
        box(cell, "li", x + w / 2, middle, 0.35, 2.16)
        for along in column(middle - 1.08, middle + 1.08, 0.17, 0.36, 0.0):
            box(cell, "mcon", x + w / 2, along, 0.17, 0.17)
        box(cell, "m1", x + w / 2, middle, 0.32, 2.16)
        ends.append((x + w / 2, middle))
    return ends

#-------------------------------------------------------------------------------
# part frame
#-------------------------------------------------------------------------------
class Part:
    """rows of one part joined by m3 risers at its left edge or on spines of their own"""

    def __init__(self, name, nets, spines=None, risers=None, edge=None):
        self.cell = gdstk.Cell(name)
        self.nets = nets
        self.spines = spines or {}
        self.rows = []
        self.below = {net: [] for net in nets}
        self.above = {net: [] for net in nets}
        self.reach = {net: [] for net in nets}
        # nets whose riser stands at the given x among the devices, joining every track
        self.risers = dict(risers or {})
        self.edge = edge or [net for net in nets if net not in self.spines and net not in self.risers]
        self.left = -1.0 - len(self.edge) * SPINE
        self.top = 0.0
        self.spans = {}

    def x(self, net):
        if net in self.spines:
            return self.spines[net]
        if net in self.risers:
            return self.risers[net]
        return self.left + 0.6 + self.edge.index(net) * SPINE

    def row(self, *args, gap=0.0, **options):
        row = Row(self.cell, 0.0, self.top + gap, *args, **options)
        self.rows.append(row)
        self.top = row.top
        return row

    def join(self, net, x, y, layer):
        """a wire on m2 or m4 from (x, y) to the riser of net"""
        spine = self.x(net)
        if layer == "m2":
            rect(self.cell, "m2", spine, y - 0.15, x, y + 0.15)
            self.below[net].append(y)
        else:
            rect(self.cell, "m4", spine - 0.2, y - 0.2, x + 0.3, y + 0.2)
            self.above[net].append(y)

    def finish(self, labels, ports):
        self.ports = ports

        # A net on one track of one row that is no port needs no riser: its
        # track runs from its first via to its last.
        count = {net: sum(len(row.tracks.get(net, [])) for row in self.rows) for net in self.nets}
        local = {net for net in filter(None, self.nets)
                 if count[net] == 1 and net not in ports and not self.below[net] and not self.above[net]
                 and net not in self.spines}

        # A net with a spine of its own joins only the tracks that it uses,
        # each from its spine to its farthest via.
        used = {net: [] for net in self.spines}
        for row in self.rows:
            for net, heights in row.tracks.items():
                for y in heights:
                    if net in self.spines:
                        if (net, y) in row.ends and net != row.tap:
                            first, last = row.ends[(net, y)]
                            spine = self.spines[net]
                            rect(self.cell, "m2", min(first, spine - 0.3), y - 0.15, max(last, spine + 0.3), y + 0.15)
                            used[net].append(y)
                        continue
                    if not net or (net, y) not in row.ends:
                        if net and net not in local:
                            rect(self.cell, "m2", self.x(net) - 0.3, y - 0.15, row.left + 0.3, y + 0.15)
                        continue
                    first, last = row.ends[(net, y)]
                    start = first if net in local else self.x(net) - 0.3
                    if net in self.risers:
                        start, last = min(first, self.x(net) - 0.19), max(last, self.x(net) + 0.19)
                    rect(self.cell, "m2", start, y - 0.15, last, y + 0.15)
        for net in filter(None, self.nets):
            if net in local:
                continue
            if net in self.spines:
                heights = used[net] + self.below[net]
            else:
                heights = [y for row in self.rows for y in row.tracks.get(net, [])] + self.below[net]
            tops = self.above[net]
            if not heights and not tops:
                continue
            spine = self.x(net)
            riser(self.cell, spine, heights, tops + self.reach[net])
            self.spans[net] = min(heights + tops)
            for y in tops:
                via3(self.cell, spine, y)
            if labels and net in ports:
                label(self.cell, "m3", spine, (min(heights + tops) + max(heights + tops)) / 2, net)
        return self.cell

#-------------------------------------------------------------------------------
# capacitor field
#-------------------------------------------------------------------------------
def capacitors(part, specs, x=2.0, spacing=2.0):
    """MIMs side by side with their tops aligned, each plate out to its riser"""
    tallest = max(l for w, l, top, bottom in specs)
    base = part.top + 1.0 + 0.5 * len(specs)
    y_top = base + 1.0 + tallest
    for j, (w, l, top, bottom) in enumerate(specs):
        line = base - 0.5 * j
        rise = 1.0 + 0.8 * j
        low, high = mim(part.cell, x, y_top - l, w, l, drop=y_top - l - line, rise=rise)
        part.join(bottom, low[0], low[1], "m2")
        part.join(top, high[0], high[1], "m4")
        x += w + spacing
    part.top = y_top + 1.0 + 0.8 * len(specs) + 1.0


#-------------------------------------------------------------------------------
# ring and band bank
#-------------------------------------------------------------------------------
BITS = (4, 3, 2, 1, 0)
NODES = ("n1", "n2", "n3")

# Blank names leave a free track or riser between the ring nodes, which keeps
# the coupling from one phase to the next low.
SPACED = ["n1", "", "", "n2", "", "", "n3"]
STRIP = {4: 50.25, 3: 25.05, 2: 12.45, 1: 6.15, 0: 3.0}


# slices and stages
# Each ring node has a slice of its own in the capacitor field, with its
# fixed load and its five strips side by side, and its stage sits under the
# field, so that a node's wires stay within its stage and its slice.
STAGE   = 21.0                 # stage pitch, each node's spine under its own slice
SLICE   = 38.75                # slice pitch in the capacitor field
FIELD_X = 36.0                 # first slice, right of the vn capacitor
RING_X  = 57.5                 # first stage
PLATE_X = {4: 0.0, 3: 5.0, 2: 10.0, 1: 15.0, 0: 20.0}
FIXED_X = 25.0
LOAD    = {"n1": 10.2, "n2": 10.2, "n3": 10.07}


def ring_bank(labels):
    plates = [f"{node}b{k}" for node in NODES for k in BITS]
    band = [f"band{k}" for k in BITS]
    on = [f"on{k}" for k in BITS]
    sink = [f"i{k}" for k in BITS]
    stage = {node: RING_X + j * STAGE for j, node in enumerate(NODES)}
    slice_x = {node: FIELD_X + j * SLICE for j, node in enumerate(NODES)}
    spines = {node: stage[node] + 14.8 for node in NODES}
    spines["s1"] = stage["n1"] + 4.6
    for node in NODES:
        for k in BITS:
            spines[f"{node}b{k}"] = slice_x[node] + PLATE_X[k] + 1.5
    part = Part("dco_ring_bank", ["vss", "vdd", "vdco", "en", "ngate", "vn", "s1"] + SPACED
                + band + on + sink + plates, spines=spines)

    # ring sink
    part.row("n", 2.5, [(0.5, 80, "vss", "ngate", "vn")], [], ["vn", "ngate"])

    # band current
    current = [(0.5, 2 ** k, "vss", "ngate", f"i{k}", 5) for k in BITS]
    current += [(0.15, 2 ** k, f"i{k}", f"band{k}", "vn", 2) for k in BITS]
    part.row("n", 5, current, sink, sink + ["ngate", "vn"] + band, gap=1.0)

    # bit drivers, plate switches and holds, each slice under its plates
    drivers = [(0.15, 1, "vdd", f"band{k}", f"on{k}") for k in BITS]
    part.row("p", 1.0, drivers, [], on + band, flavour="hvtp", tap="vdd", gap=1.0)
    switches = [(0.15, 1, "vss", f"band{k}", f"on{k}", 0.65) for k in BITS]
    starts = [None] * len(switches)
    for node in NODES:
        for k in BITS:
            switches.append((0.15, 2 ** k, "vss", f"on{k}", f"{node}b{k}", 1.5))
            starts.append(slice_x[node] + PLATE_X[k] + (1.0 if k == 4 else 3.0))
    part.row("n", 1.5, switches, [], on + band + plates, starts=starts)
    holds, starts = [], []
    for node in NODES:
        for k in BITS:
            holds.append((0.5, 1, "vdco", f"on{k}", f"{node}b{k}"))
            starts.append(slice_x[node] + PLATE_X[k] + 1.5 + 0.7)
    part.row("p", 0.42, holds, ["vdco"], on + plates, tap="vdd", gap=1.0, starts=starts)

    # ring enable and stages
    part.row("n", 10, [(0.15, 10, "vn", "en", "s1")], ["vn"], ["s1", "en"], starts=[stage["n1"]])
    stages = [(0.3, 24, "s1", "n3", "n1"), (0.3, 24, "vn", "n1", "n2"), (0.3, 24, "vn", "n2", "n3")]
    part.row("n", 5, stages, ["vn", "s1"], SPACED, flavour="lvtn", starts=list(stage.values()))
    stages = [(0.35, 20, "vdco", "n3", "n1"), (0.35, 20, "vdco", "n1", "n2"), (0.35, 20, "vdco", "n2", "n3")]
    part.row("p", 5, stages, [], SPACED, flavour="lvtn", tap="vdco", starts=list(stage.values()))
    part.row("p", 1, [(0.15, 1, "vdco", "en", "n1")], [], ["n1", "en"], tap="vdco", starts=[stage["n1"]])

    # capacitor field
    # Bottoms are aligned and every top plate leaves downward to its node's
    # m4 line, which meets the node's spine under the field. Plate spines
    # rise straight into their strips.
    base = part.top + 6.0
    vss_line = base - 1.4
    node_line = {node: base - 2.0 for node in NODES}
    for node in NODES:
        left = slice_x[node]
        stubs = []
        for k in BITS:
            x = left + PLATE_X[k]
            _, top = mim(part.cell, x, base, 3.0, STRIP[k], drop=0.6, rise=base - node_line[node], down=True)
            stubs.append(top[0])
            part.reach[f"{node}b{k}"].append(base)
        size = LOAD[node]
        _, top = mim(part.cell, left + FIXED_X, base, size, size, drop=1.4, rise=base - node_line[node], down=True)
        stubs.append(top[0])
        every = stubs + [spines[node]]
        y = node_line[node]
        rect(part.cell, "m4", min(every) - 0.3, y - 0.2, max(every) + 0.3, y + 0.2)
        part.above[node].append(y)
    part.join("vss", slice_x["n3"] + FIXED_X + LOAD["n3"] / 2, vss_line, "m2")

    # vn decoupling, left of the slices
    low, high = mim(part.cell, 2.0, base, 31.5, 31.5, drop=0.6, rise=1.0)
    part.join("vdco", low[0], low[1], "m2")
    part.join("vn", high[0], high[1], "m4")
    part.top = base + STRIP[4] + 2.0
    part.jumpers = {node: base - 3.0 - j for j, node in enumerate(NODES)}
    part.finish(labels, ["vss", "vdd", "vdco", "en", "ngate", "vn", "n1", "n2", "n3"] + band)
    return part


#-------------------------------------------------------------------------------
# mirror and filter
#-------------------------------------------------------------------------------
def mirror(labels):
    part = Part("dco_mirror", ["vss", "vdco", "iref", "ngate", "pgate", "uref"])
    part.row("n", 2.5, [(0.5, 1, "vss", "iref", "iref"), (0.5, 1, "vss", "ngate", "pgate")], [],
             ["iref", "ngate", "pgate"])
    gate = [part.row("n", 10, [(10, 20, "vss", "ngate", "vss")], [], ["vss", "ngate"]) for _ in range(16)]
    part.row("p", 2, [(4, 20, "vdco", "pgate", "uref"), (0.5, 20, "uref", "vss", "pgate")], ["uref"],
             ["uref", "pgate", "vss"], tap="vdco", gap=1.0)

    # filter MIM over the gate capacitor
    # Its bottom plate drops onto a vss track and its top plate onto an ngate
    # track of the row below it, so the MIM needs no wires of its own.
    below = gate[1]
    x, y, size = 8.0, below.top + 0.5, 70.6
    (low_x, low_y), (high_x, high_y) = mim(part.cell, x, y, size, size, drop=y - below.tracks["vss"][-1], rise=0.0)
    reach = x + size + 2.5
    last = column(x, x + size, 0.2, 2.0, 0.3)[-1]
    rect(part.cell, "m4", last - 0.25, y + 1.0, reach + 0.2, y + 1.6)
    track = below.tracks["ngate"][-1]
    rect(part.cell, "m2", below.left + 0.3, track - 0.15, reach + 0.3, track + 0.15)
    rect(part.cell, "m4", reach - 0.2, track, reach + 0.2, y + 1.6)
    via3(part.cell, reach, track)
    via2(part.cell, reach, track)
    box(part.cell, "m3", reach, track, 0.6, 0.6)

    # gate resistor
    y = part.top + 4.0
    low, high = resistor(part.cell, 2.0, y, 21.0)
    for (x, y_end), net in ((low, "iref"), (high, "ngate")):
        via1(part.cell, x, y_end)
        part.join(net, x, y_end, "m2")

    capacitors(part, [(20.0, 20.0, "pgate", "vdco")], x=6.0)
    part.finish(labels, ["vdco", "vss", "iref", "ngate", "pgate"])
    return part


#-------------------------------------------------------------------------------
# fine DAC
#-------------------------------------------------------------------------------
DRIVER = {
    # bit: a, x, y, z, steer and dump widths, NMOS then PMOS
    7: ((0.84, 6, 4, 4, 16, 32), (1.68, 12, 8, 8, 32, 4)),
    6: ((0.42, 3, 2, 2, 8, 16), (0.84, 6, 4, 4, 16, 2)),
    5: ((0.42, 1.5, 1, 1, 4, 8), (0.42, 3, 2, 2, 8, 1)),
    4: ((0.42, 0.75, 0.5, 0.5, 2, 4), (0.42, 1.5, 1, 1, 4, 0.5)),
    3: ((0.42, 0.42, 0.42, 0.42, 1, 2), (0.42, 0.75, 0.5, 0.5, 2, 0.42)),
    2: ((0.42, 0.42, 0.42, 0.42, 0.5, 1), (0.42, 0.42, 0.42, 0.42, 1, 0.42)),
    1: ((0.42, 0.42, 0.42, 0.42, 0.42, 0.5), (0.42, 0.42, 0.42, 0.42, 0.5, 0.42)),
    0: ((0.42, 0.42, 0.42, 0.42, 0.42, 0.42), (0.42, 0.42, 0.42, 0.42, 0.42, 0.42)),
}


def fingers(w):
    """fingers of at most 4 um for a wide driver"""
    count = max(1, -int(-w // 4))
    return count, w / count


def width(l, count):
    return count * l + (count + 1) * SD


# unit array
# Every row holds its units between two dummies and, left of them, the
# steering and dump switches of those units, so that a unit node runs only
# along its own row to a spine beside the switches.
UNIT_ROWS = [[7], [7], [7], [7], [6], [6], [5], [4, 3, 2, 1, 0]]
UNIT_X    = 70.0               # first dummy of every row
SWITCH_TO = 63.0               # where the switches of every row end

# Each bit's drivers and its six spines take one block of the driver rows.
# The steering and dump spines stay left of the unit spines.
BLOCK = {7: 1.0, 6: 18.9, 5: 33.8, 4: 47.3, 3: 60.4, 2: 73.4, 1: 86.5, 0: 99.6}


def fine_dac(labels):
    bits = range(7, -1, -1)
    local = [f"{name}{k}" for k in bits for name in ("a", "x", "y", "z", "steer", "dump", "u")]
    spines = {f"u{k}": UNIT_X - 1.0 - 0.7 * (7 - k) for k in bits}
    for k in bits:
        for j, name in enumerate(("steer", "dump", "a", "x", "y", "z")):
            spines[f"{name}{k}"] = BLOCK[k] + 0.3 + 0.7 * j
    # pgate drops between two rails, away from the code lines, whose edges
    # would kick every unit's gate at once.
    part = Part("dco_fine_dac", ["vn", "vss", "pgate", "vdco", "vdd"] + [f"fine{k}" for k in bits] + local,
                spines=spines)

    # bit drivers, all bits side by side in one NMOS and one PMOS row
    gates = ("fine{}", "a{}", "x{}", None, "y{}", "z{}")
    outs = ("a{}", "x{}", "y{}", "z{}", "steer{}", "dump{}")
    lanes = [tuple(name.format(k) for k in bits) for name in outs]
    rows = {}
    for kind, side, rail, other in (("n", 0, "vss", "vdd"), ("p", 1, "vdd", "vss")):
        devices, starts = [], []
        for k in bits:
            for j, (gate, out, w) in enumerate(zip(gates, outs, DRIVER[k][side])):
                count, each = fingers(w)
                source = f"x{k}" if gate is None else rail
                devices.append((0.15, count, source, gate.format(k) if gate else other, out.format(k), each))
                starts.append(BLOCK[k] if j == 0 else None)
        rows[kind] = part.row(kind, 4, devices, [lanes[1]], lanes + [f"fine{k}" for k in bits] + [other],
                              tap=rail, starts=starts)

    # switches and units, row by row
    dummy = (4, 1, "vdco", "vdco", "vdco")
    first = True
    for row in UNIT_ROWS:
        count = {k: min(2 ** k, 32) for k in row}
        switches = []
        for k in row:
            switches.append((0.5, count[k], f"u{k}", f"steer{k}", "vn"))
            switches.append((0.5, count[k], f"u{k}", f"dump{k}", "vss"))
        span = sum(width(0.5, d[1]) + GAP for d in switches)
        units = [dummy] + [(4, count[k], "vdco", "pgate", f"u{k}") for k in row] + [dummy]
        starts = [SWITCH_TO - span + 1.0] + [None] * (len(switches) - 1) + [UNIT_X] + [None] * (len(units) - 1)
        gates = [f"{side}{k}" for k in row for side in ("steer", "dump")]
        part.row("p", 2, switches + units, [f"u{k}" for k in row],
                 [f"u{k}" for k in row] + ["vn", "vss"] + gates + ["", "vdco", "pgate"],
                 tap="vdco", gap=3.0 if first else 0.0, starts=starts)
        first = False
    part.finish(labels, ["vdd", "vdco", "vss", "vn", "pgate"] + [f"fine{k}" for k in bits])
    return part


#-------------------------------------------------------------------------------
# level shifter
#-------------------------------------------------------------------------------
def level_shifter(labels):
    part = Part("dco_level_shifter", ["vss", "vdd", "vdco"] + SPACED + ["", "a1", "a2", "a3", "b", "out"])
    ring_side = [(0.15, 1, "vss", "n1", "a1"), (0.15, 1, "vss", "n2", "a2"), (0.15, 1, "vss", "n3", "a3")]
    vdd_side = [(0.15, 2, "vss", "a1", "b", 0.65), (0.15, 4, "vss", "b", "out", 0.65)]
    part.row("n", 1, ring_side + vdd_side, [], ["a1", "a2", "a3", "b", "out", ""] + SPACED)
    ring_side = [(0.15, 1, "vdco", "n1", "a1"), (0.15, 1, "vdco", "n2", "a2"), (0.15, 1, "vdco", "n3", "a3")]
    part.row("p", 8, ring_side, [], ["a1", "a2", "a3", ""] + SPACED, tap="vdco")
    vdd_side = [(0.15, 2, "vdd", "a1", "b"), (0.15, 4, "vdd", "b", "out")]
    part.row("p", 1, vdd_side, [], ["b", "out", "a1"], flavour="hvtp", tap="vdd", gap=2.0)
    part.finish(labels, ["vdd", "vdco", "vss", "n1", "n2", "n3", "out"])
    return part


#-------------------------------------------------------------------------------
# prescaler
#-------------------------------------------------------------------------------
def via_spans(kind, w, devices, nets, tap, down):
    """x span of each net's vias in a trial row with one track a net"""
    row = Row(gdstk.Cell("trial"), 0.0, 0.0, kind, w, devices, nets if down else [], [] if down else nets,
              tap=tap, down=down)
    return {net: span for (net, height), span in row.ends.items()}


def riser_places(spans, nets):
    """x of each net's riser, where its tracks in every row meet, SPINE apart"""
    places = {}
    for net in nets:
        low = max(span[net][0] for span in spans)
        high = min(span[net][1] for span in spans)
        middle = (low + high) / 2
        trials = sorted((snap(middle + 0.05 * k) for k in range(-200, 201)), key=lambda x: abs(x - middle))
        places[net] = next(x for x in trials if all(abs(x - other) >= SPINE for other in places.values()))
    return places


def packed(spans, places, ports, outer=()):
    """tracks of one row, nets whose spans lie apart sharing one, the first nearest the devices"""
    intervals = []
    for net, (first, last) in spans.items():
        if net in places:
            first, last = min(first, places[net] - 0.19), max(last, places[net] + 0.19)
        if net in ports:
            first = -100.0
        intervals.append((first, last, net))
    tracks = []
    for first, last, net in sorted(intervals):
        for track in tracks:
            if track[0] + 0.30 <= first:
                track[0] = last
                track[1].append(net)
                break
        else:
            tracks.append([last, [net]])
    tracks.sort(key=lambda track: any(net in outer for net in track[1]))
    return [tuple(nets) for end, nets in tracks]


def prescaler(labels):
    nets = ["vss", "vdd", "in", "mod", "out", "inb", "ck", "g1", "g2", "g3", "g4", "g5", "g4b",
            "n1", "n2", "n3", "n4", "n5", "s3", "p1", "p2", "p3", "p4", "p5"]
    ports = ["vdd", "vss", "in", "mod", "out"]
    spines = ["in", "vss", "mod", "vdd", "out"]
    near = ["ck", "inb", "g1", "g2", "g3", "g4", "g5", "g4b"]

    # The ring is folded (stages 1, 5, 2, 4, 3), so that no stage's output
    # runs past more than one other stage. Each stage's NMOS and PMOS stand
    # in one column, the PMOS row's tracks face the NMOS row's, and each
    # node rises on m3 at its devices. A stage's clocked device shares one
    # diffusion with its input device, so the node between them has neither
    # contact nor wire. p2 alone is contacted, for xmc.
    footers = [
        (0.15, 1, "vss", "in",  "inb", 1.26),
        (0.15, 1, "vss", "inb", "ck",  2.10),
        Series(0.15, "vss", ("g5", 0.84), None, ("ck", 1.26), "g1"),
        Series(0.15, "vss", ("g4", 0.84), None, ("ck", 1.26), "g5"),
        Series(0.15, "vss", ("g1", 0.84), None, ("ck", 1.26), "g2"),
        Series(0.15, "vss", ("g3", 0.84), None, ("ck", 1.26), "g4"),
        (0.15, 1, "vss", "g4",  "g4b", 0.42),
        (0.15, 1, "vss", "g4b", "out", 1.26),
        Series(0.15, "vss", ("g2", 1.68), None, ("g2", 1.68), "n3"),
        (0.15, 1, "n3",  "ck",  "g3",  1.68),
    ]
    headers = [
        (0.15, 1, "vdd", "in",  "inb", 1.26),
        (0.15, 1, "vdd", "inb", "ck",  4.20),
        Series(0.15, "vdd", ("g5", 1.26), None, ("ck", 1.68), "g1"),
        Series(0.15, "vdd", ("g4", 1.26), None, ("ck", 1.68), "g5"),
        Series(0.15, "vdd", ("g1", 2.10), "p2", ("ck", 1.68), "g2"),
        (0.15, 1, "p2",  "mod", "g2",  3.36),
        Series(0.15, "vdd", ("g3", 1.26), None, ("ck", 1.68), "g4"),
        (0.15, 1, "vdd", "g4",  "g4b", 0.84),
        (0.15, 1, "vdd", "g4b", "out", 2.52),
        Series(0.15, "vdd", ("g2", 1.26), None, ("ck", 1.68), "g3"),
    ]

    # tracks and risers from a trial of each row
    # mod takes the PMOS row's track beside the tap, away from ck's, and its
    # spine stands between the rails', away from in and out, because the
    # edges coupled onto it moved mod 0.28 V off its rail.
    lower = via_spans("n", 2.1, footers, [net for net in nets if net != "vss"], "vss", False)
    upper = via_spans("p", 4.2, headers, [net for net in nets if net != "vdd"], "vdd", True)
    places = riser_places([lower, upper], near)
    part = Part("prescaler45", nets, risers=places, edge=spines)
    part.row("n", 2.1, footers, [], packed(lower, places, ports))
    part.row("p", 4.2, headers, packed(upper, places, ports, outer=["mod"]), [], tap="vdd", gap=1.0, down=True)
    part.finish(labels, ports)
    return part


#-------------------------------------------------------------------------------
# guard ring and top cell
#-------------------------------------------------------------------------------
def guard(cell, x1, y1, x2, y2):
    """substrate tap ring on m1 around a box"""
    for left, low, right, high in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        rect(cell, "tap", left - 0.205, low - 0.205, right + 0.205, high + 0.205)
        rect(cell, "psdm", left - 0.33, low - 0.33, right + 0.33, high + 0.33)
        rect(cell, "li", left - 0.085, low - 0.085, right + 0.085, high + 0.085)
        rect(cell, "m1", left - 0.145, low - 0.145, right + 0.145, high + 0.145)
        if low == high:
            cuts = [(x, low) for x in column(left, right, 0.17, 0.5, 0.4)]
        else:
            cuts = [(left, y) for y in column(low, high, 0.17, 0.5, 0.4)]
        for x, y in cuts:
            box(cell, "licon", x, y, 0.17, 0.17)
            box(cell, "mcon", x, y, 0.17, 0.17)


PORTS = ["vdd", "vdco", "vss", "en", "iref_dco", "band4", "band3", "band2", "band1", "band0",
         "fine7", "fine6", "fine5", "fine4", "fine3", "fine2", "fine1", "fine0", "dco", "psc_in", "mod", "psc_out"]
INNER = ["ngate", "pgate", "vn"]
GUTTER = 12.0                  # room for the DAC's port drops between the mirror and the ring


def top():
    cell = gdstk.Cell("dco_core")
    parts = [
        (mirror(False),        {"iref": "iref_dco"}),
        (ring_bank(False),     {}),
        (fine_dac(False),      {}),
        (level_shifter(False), {"out": "dco"}),
        (prescaler(False),     {"in": "psc_in", "out": "psc_out"}),
    ]
    lines = PORTS + INNER
    line_y = {net: -2.0 - 0.5 * j for j, net in enumerate(lines)}
    reach = {net: [] for net in lines}
    placed = {}
    x = 0.0
    for part, rename in parts:
        (left, bottom), (right, high) = part.cell.bounding_box()
        origin, lift = x - left + 3.0, 0.0
        if part.cell.name == "dco_ring_bank":
            origin += GUTTER
        if part.cell.name == "dco_level_shifter":
            lift = placed["dco_ring_bank"][0].jumpers["n3"] - 1.5 - high

        # The DAC sits over the ring bank, its port spines in the gutter
        # left of the ring's guard ring.
        if part.cell.name == "dco_fine_dac":
            ring, ring_x, _ = placed["dco_ring_bank"]
            (ring_left, _), (_, ring_high) = ring.cell.bounding_box()
            origin, lift = ring_x + ring_left - 2.0, ring_high + 6.0 - bottom
        cell.add(gdstk.Reference(part.cell, (origin, lift)))
        placed[part.cell.name] = (part, origin, lift)
        if part.cell.name in ("dco_ring_bank", "dco_mirror"):
            guard(cell, origin + left - 1.5, -0.8, origin + right + 1.5, high + 1.5)
            spine = origin + part.x("vss")
            via1(cell, spine, -0.8)
            via2(cell, spine, -0.8)
        for net in part.ports:
            if net in NODES:
                continue
            low, name = part.spans[net] + lift, rename.get(net, net)
            spine = origin + part.x(net)
            rect(cell, "m3", spine - 0.17, line_y[name] - 0.17, spine + 0.17, low)
            via2(cell, spine, line_y[name])
            reach[name].append(spine)
        if part.cell.name != "dco_fine_dac":
            x = origin + right + 3.0

    # ring nodes to the level shifter on m4, over the ring bank's right side
    ring, ring_x, ring_y = placed["dco_ring_bank"]
    shifter, shifter_x, shifter_y = placed["dco_level_shifter"]
    for node in NODES:
        y = ring_y + ring.jumpers[node]
        start, end = ring_x + ring.x(node), shifter_x + shifter.x(node)
        rect(cell, "m4", start - 0.2, y - 0.2, end + 0.2, y + 0.2)
        rect(cell, "m3", end - 0.17, shifter_y + shifter.spans[node], end + 0.17, y)
        via3(cell, start, y)
        via3(cell, end, y)

    # channel below the parts
    for net in lines:
        if not reach[net]:
            continue
        y = line_y[net]
        start = min(reach[net]) - 0.4
        rect(cell, "m2", start, y - 0.15, max(reach[net]) + 0.4, y + 0.15)
        if net in PORTS:
            label(cell, "m2", start + 0.2, y, net)
    return cell


#-------------------------------------------------------------------------------
# output
#-------------------------------------------------------------------------------
def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    os.makedirs(os.path.join(folder, "parts"), exist_ok=True)
    for draw in (ring_bank, mirror, fine_dac, level_shifter, prescaler):
        cell = draw(True).cell
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(os.path.join(folder, "parts", cell.name + ".gds"))
    cell = top()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(os.path.join(folder, "dco_core.gds"))
    (left, bottom), (right, high) = cell.bounding_box()
    print(f"dco_core {right - left:.1f} x {high - bottom:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
