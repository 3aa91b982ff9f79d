#!/usr/bin/env python3
"""Draw rebar_gain_core (input pair and composite loads) from the sky130A layers with klayout.db."""

import argparse
import os
from pathlib import Path

import klayout.db as db

# Device sizes, one side, in um: w is the whole device's width, split into units of equal fingers.
# Each resistor is two equal straight segments, one in each row of its array.
SIZES = {
    "MD": dict(w=400, l=2, units=4, fingers=4),
    "M2": dict(w=10, l=4, units=2, fingers=1),
    "M3": dict(w=80, l=4, units=2, fingers=2),
    "M4": dict(w=80, l=4, units=2, fingers=2),
    "M5": dict(w=96, l=2, units=2, fingers=2),
    "M1": dict(w=96, l=2, units=2, fingers=2),
    "R3": dict(w=2, l=40, segments=2),
    "R4": dict(w=2, l=40, segments=2),
    "R5": dict(w=4, l=110, segments=2),
    "R1": dict(w=4, l=110, segments=2),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "m3_label": (70, 5), "m3_pin": (70, 16),
    "boundary": (235, 4),
}

# Geometry in nm, on the 5 nm grid
GRID = 5
SD = 500            # source/drain strip between gates
ISLAND_GAP = 600
ENDCAP = 150
BAR_GAP = 150       # diffusion to gate bar
BAR_H = 470
TRACK = 600         # two via cuts across
WIDE_TRACK = 1300   # four via cuts across
TRACK_SPACE = 300
TRACK_PITCH = TRACK + TRACK_SPACE
TRUNK = 800         # two via2 cuts across
TRUNK_SPACE = 400
CHANNEL_GAP = 1000  # ring to the first trunk
RING = 500
CLEAR = 1000        # ring to devices
BLOCK_GAP = 2500
RES_GAP = 1000
RES_HEAD = 2080     # poly beyond the resistor body: 2 um contact slot and its surround
SLOT = (190, 2000, 520)
ARRAY_GAP = 1000
STRAP = 500         # vss strap beside a resistor array
STRAP_GAP = 1000    # strap to the dummy strip

WIDE_NETS = {"tail", "foldn", "foldp", "vdd", "vss"}
TRUNK_WIDTH = {"tail": 1600, "foldn": 1600, "foldp": 1600, "vdd": 3000, "vss": 3000}

# Side n's trunks from the ring outward. Side p's channel on the right is its mirror image, and the
# shared nets run in both channels so that neither side's wiring is longer.
CHANNEL = ["inp", "foldn", "tail", "lsn", "m3n", "m5n", "gn", "s3n", "s4n", "s5n", "s1n", "lsr",
           "vss", "vdd"]
PAIRS = [("inp", "inn"), ("foldn", "foldp"), ("lsn", "lsp"), ("m3n", "m3p"), ("m5n", "m5p"),
         ("gn", "gp"), ("s3n", "s3p"), ("s4n", "s4p"), ("s5n", "s5p"), ("s1n", "s1p")]
OTHER_SIDE = {**dict(PAIRS), **{p: n for n, p in PAIRS}}
PORTS = ["vdd", "vss", "inp", "inn", "tail", "foldn", "foldp", "gn", "gp", "lsn", "lsp", "lsr"]


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def snap(value):
    return int(value) // 5 * 5


def track_width(net):
    return WIDE_TRACK if net in WIDE_NETS else TRACK


def trunk_width(net):
    return TRUNK_WIDTH.get(net, TRUNK)


class Drawing:
    def __init__(self, inner, trunks):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("rebar_gain_core")
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.inner = inner
        self.trunks = trunks
        self.tracks = []
        self.units = []
        self.jumpers = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        assert all(v % GRID == 0 for v in (box.left, box.bottom, box.right, box.top)), (layer, box)
        self.cell.shapes(self.layer[layer]).insert(box)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit in the box, centred in it."""
        spans = []
        for low, high in ((x0, x1), (y0, y1)):
            count = (high - low + space) // (size + space)
            assert count >= 1, (layer, low, high)
            start = snap(low + (high - low - count * size - (count - 1) * space) // 2)
            spans.append([start + k * (size + space) for k in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y, width):
        """A column of first-level cuts across a track of the given width."""
        self.cuts("via", x - 75, y - width // 2 + 65, x + 75, y + width // 2 - 65, 150, 170)

    def track(self, net, y, width=None):
        """A second-metal track across the ring, out to the net's trunks in the channels."""
        width = width or track_width(net)
        ends = [x + sign * (trunk_width(net) // 2 + 200) for x in self.trunks.get(net, []) for sign in (-1, 1)]
        x0, x1 = min([self.inner[0]] + ends), max([self.inner[1]] + ends)
        self.rect("m2", x0, y - width // 2, x1, y + width // 2)
        self.tracks.append((net, y, width))

    def unit(self, array, name, x0, y0, x1, y1):
        self.units.append((array, name, db.Box(x0, y0, x1, y1)))


# MOS finger rows

def island(gate, source, drain, w, l, fingers, unit, flip=False):
    sds = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return dict(w=w, l=l, gates=[gate] * fingers, sds=sds[::-1] if flip else sds, units=[unit] * fingers)


def dummy(net, w, l):
    return dict(w=w, l=l, gates=[net], sds=[net, net], units=["dummy"], dummy=True)


def island_width(item):
    return len(item["gates"]) * item["l"] + (len(item["gates"]) + 1) * SD


def row_width(islands):
    return sum(map(island_width, islands)) + ISLAND_GAP * (len(islands) - 1)


def unique(nets):
    return list(dict.fromkeys(nets))


def row_tracks(islands):
    """Track centres from the diffusion bottom: over the narrowest finger while they fit, then below."""
    nets = unique([net for item in islands if not item.get("dummy") for net in item["sds"] + item["gates"]])
    limit = min(item["w"] for item in islands) - 400
    tracks, over, below = {}, 400, -700
    for net in nets:
        width = track_width(net)
        if below == -700 and over + width <= limit:
            tracks[net] = over + width // 2
            over += width + TRACK_SPACE
        else:
            tracks[net] = below - width // 2
            below -= width + TRACK_SPACE
    return tracks


def row_depth(islands):
    lowest = min([0] + [y - track_width(net) // 2 for net, y in row_tracks(islands).items()])
    return max(500, -lowest - 600)


def row_height(islands):
    return row_depth(islands) + max(item["w"] for item in islands) + BAR_GAP + BAR_H + 300


def mos_row(d, cx, y0, islands, implant, array):
    """Islands side by side with their diffusion bottom at y0. Returns the dummies' outer strips."""
    assert islands[0].get("dummy") and islands[-1].get("dummy"), f"{array}: a row must end in dummies"
    track_y = {net: y0 + y for net, y in row_tracks(islands).items()}

    straps, stubs, outer = [], [], []
    x = snap(cx - row_width(islands) // 2)
    for index, item in enumerate(islands):
        l, top = item["l"], y0 + item["w"]
        width = island_width(item)
        d.rect("diff", x, y0, x + width, top)
        d.rect(implant, x - ISLAND_GAP // 2, y0 - 125, x + width + ISLAND_GAP // 2, top + 125)

        # source and drain strips
        centres = [x + k * (l + SD) + SD // 2 for k in range(len(item["sds"]))]
        for centre, net in zip(centres, item["sds"]):
            d.cuts("licon", centre - 85, y0 + 100, centre + 85, top - 100, 170, 170)
            d.rect("li", centre - 85, y0 + 20, centre + 85, top - 20)
            d.cuts("mcon", centre - 85, y0 + 120, centre + 85, top - 120, 170, 190)
            d.rect("m1", centre - 130, y0, centre + 130, top)
            straps.append((net, centre))

        # gates, tied in bars of equal nets above the diffusion
        gate_x = [x + SD + k * (l + SD) for k in range(len(item["gates"]))]
        for gx, unit in zip(gate_x, item["units"]):
            d.rect("poly", gx, y0 - ENDCAP, gx + l, top + BAR_GAP + BAR_H)
            d.unit(array, unit, gx, y0, gx + l, top)
        first = 0
        for k in range(1, len(gate_x) + 1):
            if k < len(gate_x) and item["gates"][k] == item["gates"][first]:
                continue
            x0, x1 = gate_x[first], gate_x[k - 1] + l
            d.rect("poly", x0, top + BAR_GAP, x1, top + BAR_GAP + BAR_H)
            d.rect("npc", x0, top + 200, x1, top + 570)
            d.cuts("licon", x0 + 100, top + 300, x1 - 100, top + 470, 170, 170)
            d.rect("li", x0 + 20, top + 220, x1 - 20, top + 550)
            d.cuts("mcon", x0 + 80, top + 300, x1 - 80, top + 470, 170, 190)
            d.rect("m1", x0 + 20, top + 240, x1 - 20, top + 530)
            if not item.get("dummy"):
                stubs += [(item["gates"][first], snap(gx + l // 2), top + 530) for gx in gate_x[first:k]]
            first = k

        # dummies: gate, source and drain on the supply, so LVS drops them
        if item.get("dummy"):
            d.rect("m1", centres[0] - 130, y0, centres[-1] + 130, top + 530)
            outer.append(centres[0] if index == 0 else centres[-1])
        x += width + ISLAND_GAP
    row_x0 = snap(cx - row_width(islands) // 2)
    d.rect("lvtn", row_x0 - 300, y0 - 400, row_x0 + row_width(islands) + 300,
           y0 + max(item["w"] for item in islands) + BAR_GAP + BAR_H + 250)

    # Every gate gets a stub over its whole length, whichever track it lands on, so that every
    # finger of the row carries the same first-metal cover.
    for net, y in track_y.items():
        width = track_width(net)
        d.track(net, y)
        for strap_net, centre in straps:
            if strap_net == net:
                if y < y0:
                    d.rect("m1", centre - 130, y - width // 2 - 50, centre + 130, y0)
                d.via1(centre, y, width)
        for stub_net, centre, high in stubs:
            if stub_net == net:
                d.rect("m1", centre - 130, min(y - width // 2 - 50, y0), centre + 130, high)
                d.via1(centre, y, width)
    return outer


# Guard rings

def tap_strip(d, x0, y0, x1, y1, well):
    d.rect("tap", x0, y0, x1, y1)
    d.rect("li", x0, y0, x1, y1)
    d.rect("m1", x0, y0, x1, y1)
    d.rect("nsdm" if well else "psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    vertical = y1 - y0 > x1 - x0
    d.cuts("licon", x0 + 165, y0 + 165 + 170 * vertical, x1 - 165, y1 - 165 - 170 * vertical, 170, 170)
    d.cuts("mcon", x0 + 165, y0 + 165 + 190 * vertical, x1 - 165, y1 - 165 - 190 * vertical, 170, 190)


def guard_ring(d, x0, y0, x1, y1, net, well):
    """Tap ring with its contacts to first metal, and a second-metal track over its top and bottom."""
    tap_strip(d, x0, y0, x1, y0 + RING, well)
    tap_strip(d, x0, y1 - RING, x1, y1, well)
    tap_strip(d, x0, y0 + RING, x0 + RING, y1 - RING, well)
    tap_strip(d, x1 - RING, y0 + RING, x1, y1 - RING, well)
    for y in (y0 + RING // 2, y1 - RING // 2):
        d.track(net, y, RING)
        d.cuts("via", x0 + 300, y - 75, x1 - 300, y + 75, 150, 170)
    if well:
        d.rect("nwell", x0 - 300, y0 - 300, x1 + 300, y1 + 300)


def mos_block(d, cx, y, width, rows, supply, well):
    """Rows stacked from the bottom in one guard ring, with a tap strip between rows so that every
    diffusion lies within 15 um of a tap (LU.2, LU.3); each row's dummies reach down to the tap below."""
    x0, x1 = cx - width // 2, cx + width // 2
    cursor = y + RING
    for index, (array, islands) in enumerate(rows):
        if index:
            tap_strip(d, x0 + RING, cursor + CLEAR, x1 - RING, cursor + CLEAR + RING, well)
            cursor += CLEAR + RING
        below = cursor - RING // 2
        y0 = cursor + CLEAR + row_depth(islands)
        for centre in mos_row(d, cx, y0, islands, "psdm" if well else "nsdm", array):
            d.rect("m1", centre - 130, below, centre + 130, y0)
        cursor += CLEAR + row_height(islands)
    top = cursor + CLEAR + RING
    guard_ring(d, x0, y, x1, top, supply, well)
    return top


# Poly resistors

def resistor_size(name):
    size = SIZES[name[:2]]
    assert size["segments"] == 2, f"{name}: the array has one segment of each resistor in each of its two rows"
    w, length = nm(size["w"]), nm(size["l"]) // 2
    assert length * 2 == nm(size["l"]), f"{name}: segments are off the 5 nm grid"
    return w, length


def strip(d, left, y, w, length):
    """One poly segment with its body from y up, contact slots and a first-metal pad at each head."""
    d.rect("poly", left, y - RES_HEAD, left + w, y + length + RES_HEAD)
    d.rect("polyres", left, y, left + w, y + length)
    for head_low, head_high in ((y - RES_HEAD, y + 80), (y + length - 80, y + length + RES_HEAD)):
        d.rect("li", left, head_low, left + w, head_high)
        d.rect("m1", left, head_low, left + w, head_high)
        d.cuts("mcon", left + 100, head_low + 100, left + w - 100, head_high - 100, 170, 190)

    # 0.19 by 2 um slots, as the kit's resistors have (licon.1b, licon.1c)
    count = (w - 160 + SLOT[2]) // (SLOT[0] + SLOT[2])
    first = snap(left + (w - count * SLOT[0] - (count - 1) * SLOT[2]) // 2)
    for slot in range(first, first + count * (SLOT[0] + SLOT[2]), SLOT[0] + SLOT[2]):
        d.rect("licon", slot, y - 2000, slot + SLOT[0], y)
        d.rect("licon", slot, y + length, slot + SLOT[0], y + length + 2000)


def array_width(names):
    w, _ = resistor_size(names[0])
    return (len(names) + 2) * (w + RES_GAP) - RES_GAP


def array_footprint(names):
    return array_width(names) + 2 * (STRAP_GAP + STRAP)


def jumper_gap(names):
    return 1200 + (len(names) - 1) * TRACK_PITCH


def resistor_array(d, array, x, y, names, supply, terminal_y):
    """Two rows of strips from x, the lower row's bodies from y up. The upper row is the lower one
    reversed, so each resistor's two segments sit diagonally about the array's centre, and each
    series jumper of side n is the mirror image of its side-p twin. Returns the array's top."""
    w, length = resistor_size(names[0])
    assert all(resistor_size(name) == (w, length) for name in names), f"{array}: strips differ"
    pitch = w + RES_GAP
    columns = len(names) + 2
    right = x + array_width(names)
    rows = [y, y + length + 2 * RES_HEAD + jumper_gap(names)]
    for row, order in enumerate([names, names[::-1]]):
        for column, unit in enumerate(["dummy"] + order + ["dummy"]):
            left = x + column * pitch
            strip(d, left, rows[row], w, length)
            d.unit(array, unit, left, rows[row], left + w, rows[row] + length)
    lower, upper = rows[0] - RES_HEAD, rows[1] + length + RES_HEAD
    d.rect("rpm", x - 500, lower - 200, right + 500, upper + 200)
    d.rect("psdm", x - 110, lower - 110, right + 110, upper + 110)
    d.rect("npc", x - 95, lower - 95, right + 95, upper + 95)

    def centre(column):
        return x + column * pitch + w // 2

    # Series jumpers in the gap between the rows. A jumper's first-metal legs add up to the gap
    # whatever its track, so a resistor and its mirror image get jumpers of equal length.
    top_lower, bottom_upper = rows[0] + length + RES_HEAD, rows[1] - RES_HEAD
    for k, name in enumerate(names):
        low_column, high_column = names.index(name) + 1, len(names) - names.index(name)
        offset = -(w // 4) if low_column < high_column else w // 4
        xa, xb = centre(low_column) + offset, centre(high_column) + offset
        ty = top_lower + 600 + k * TRACK_PITCH
        d.rect("m1", xa - 200, top_lower - 200, xa + 200, ty + TRACK // 2 + 50)
        d.rect("m1", xb - 200, ty - TRACK // 2 - 50, xb + 200, bottom_upper + 200)
        d.rect("m2", min(xa, xb) - 200, ty - TRACK // 2, max(xa, xb) + 200, ty + TRACK // 2)
        d.via1(xa, ty, TRACK)
        d.via1(xb, ty, TRACK)
        d.jumpers[name] = (bottom_upper - top_lower + 2 * (TRACK // 2 + 250)) + abs(xb - xa) + 400

    # signal ends at the bottom, on the tracks below the array
    for column, name in enumerate(names, start=1):
        net = f"s{name[1:]}"
        ty = terminal_y[net]
        d.rect("m1", centre(column) - 200, ty - TRACK // 2 - 50, centre(column) + 200, lower + 200)
        d.via1(centre(column), ty, TRACK)

    # dummy heads to the vss straps beside the array
    for row in rows:
        for low, high in ((row - RES_HEAD, row), (row + length, row + length + RES_HEAD)):
            d.rect("m1", x - STRAP_GAP - STRAP, low, x + 200, high)
            d.rect("m1", right - 200, low, right + STRAP_GAP + STRAP, high)

    # supply ends at the top, joined by a bar
    if supply == "vss":
        d.rect("m1", x - STRAP_GAP - STRAP, upper - 400, right + STRAP_GAP + STRAP, upper)
        return upper
    ty = upper + 300 + WIDE_TRACK // 2
    x0, x1 = x + pitch, right - pitch
    d.rect("m1", x0, upper - 400, x1, ty + WIDE_TRACK // 2 + 100)
    d.track(supply, ty)
    d.cuts("via", x0 + 100, ty - WIDE_TRACK // 2 + 65, x1 - 100, ty + WIDE_TRACK // 2 - 65, 150, 170)
    return ty + WIDE_TRACK // 2


def resistor_block(d, cx, y, width, arrays):
    """The arrays side by side in one ring, bottoms aligned, signal tracks below them and a vss
    strap on each side of each array."""
    nets = [f"s{name[1:]}" for _, names, _ in arrays for name in names]
    body = y + RING + CLEAR + len(nets) * TRACK_PITCH + 600 + RES_HEAD
    terminal_y = {net: body - RES_HEAD - 600 - TRACK // 2 - k * TRACK_PITCH for k, net in enumerate(nets)}
    x0, x1 = cx - width // 2, cx + width // 2
    x = snap(cx - resistor_block_width(arrays) // 2)
    tops, straps = [], []
    for array, names, supply in arrays:
        left = x + STRAP + STRAP_GAP
        tops.append(resistor_array(d, array, left, body, names, supply, terminal_y))
        straps += [x, left + array_width(names) + STRAP_GAP]
        x += array_footprint(names) + ARRAY_GAP
    top = max(tops) + CLEAR + RING
    for strap_x in straps:
        d.rect("m1", strap_x, y, strap_x + STRAP, top)
    for net, ty in terminal_y.items():
        d.track(net, ty)
    guard_ring(d, x0, y, x1, top, "vss", well=False)
    return top


def resistor_block_width(arrays):
    return sum(array_footprint(names) for _, names, _ in arrays) + ARRAY_GAP * (len(arrays) - 1)


# The core

def finger(name):
    size = SIZES[name]
    count = size["units"] * size["fingers"]
    w = nm(size["w"]) // count
    assert w * count == nm(size["w"]) and w % 10 == 0, f"{name}: finger width off the grid"
    assert w <= 26000, f"{name}: fingers over 26 um leave diffusion beyond 15 um of a tap (LU.2, LU.3)"
    return w, nm(size["l"])


def pair_rows():
    w, l = finger("MD")
    units, fingers = SIZES["MD"]["units"], SIZES["MD"]["fingers"]
    assert units % 2 == 0 and fingers % 2 == 0, "MD needs an even number of units and of fingers"
    side = {"A": ("inp", "foldn", "MDn"), "B": ("inn", "foldp", "MDp")}
    rows = []
    for row in range(2):
        pattern = "".join("AB" if (group + row) % 2 else "BA" for group in range(units // 2))
        gates, sds, names = [], ["tail"], []
        for unit in pattern:
            gate, drain, name = side[unit]
            gates += [gate] * fingers
            sds += [drain if k % 2 == 0 else "tail" for k in range(fingers)]
            names += [name] * fingers
        main = dict(w=w, l=l, gates=gates, sds=sds, units=names)
        rows.append(("MD", [dummy("vdd", w, l), main, dummy("vdd", w, l)]))
    return rows


def interleaved(first, second, nets, supply, rows):
    """Units of four devices, first and second on both sides, in groups mirrored from row to row."""
    sizes = {name: finger(name) for name in (first, second)}
    fingers = {name: SIZES[name]["fingers"] for name in (first, second)}
    units = SIZES[first]["units"]
    assert SIZES[second]["units"] == units
    per_row = units // rows
    assert per_row * rows == units, f"{first}/{second}: units do not split over {rows} rows"
    devices = [(first, "n"), (second, "n"), (first, "p"), (second, "p")]
    result = []
    for row in range(rows):
        items = []
        for group in range(per_row):
            placed = devices if (group + row) % 2 == 0 else devices[::-1]
            for name, side in placed:
                gate, source, drain = nets[name, side]
                items.append(island(gate, source, drain, *sizes[name], fingers[name], name + side))
        w, l = sizes[first]
        result.append((f"{first}/{second}", [dummy(supply, w, l)] + items + [dummy(supply, w, l)]))
    return result


def m2_row():
    """M2n, M2p and the replica, then the same mirrored, so that all three share one centroid and
    the replica sees what both sides see."""
    w, l = finger("M2")
    assert SIZES["M2"]["units"] == 2 and SIZES["M2"]["fingers"] == 1
    devices = [("lsn", "m3n", "M2n"), ("lsp", "m3p", "M2p"), ("lsr", "lsr", "M2r")]
    items = [island(gate, "vdd", drain, w, l, 1, name) for gate, drain, name in devices]
    items += [island(gate, "vdd", drain, w, l, 1, name, flip=True) for gate, drain, name in devices[::-1]]
    return ("M2", [dummy("vdd", w, l)] + items + [dummy("vdd", w, l)])


def check_matching(d):
    """Each matched device's area-weighted centroid lies at its array's centre, every row of an
    array ends in dummies, and every side-n jumper is as long as its side-p twin."""
    arrays = {}
    for array, unit, box in d.units:
        arrays.setdefault(array, []).append((unit, box))
    for array, items in arrays.items():
        matched = [(unit, box) for unit, box in items if unit != "dummy"]
        frame = db.Box()
        for _, box in matched:
            frame += box
        centre = frame.center()
        for name in unique(unit for unit, _ in matched):
            boxes = [box for unit, box in matched if unit == name]
            area = sum(box.area() for box in boxes)
            x = sum(box.area() * box.center().x for box in boxes) / area
            y = sum(box.area() * box.center().y for box in boxes) / area
            assert abs(x - centre.x) <= GRID and abs(y - centre.y) <= GRID, \
                f"{array}: {name} centroid at ({x:.0f}, {y:.0f}), array centre at ({centre.x}, {centre.y})"
        rows = {}
        for unit, box in items:
            rows.setdefault((box.bottom, box.top), []).append((box.left, unit))
        for key, row in rows.items():
            row.sort()
            assert row[0][1] == "dummy" and row[-1][1] == "dummy", f"{array}: row at y = {key[0]} lacks end dummies"
    for name, length in d.jumpers.items():
        if name.endswith("n"):
            twin = d.jumpers[name[:-1] + "p"]
            assert length == twin, f"{name} jumper {length} nm, {name[:-1]}p {twin} nm"


def channel_width():
    trunks = sum(trunk_width(net) for net in CHANNEL) + TRUNK_SPACE * (len(CHANNEL) - 1)
    return snap(CHANNEL_GAP + trunks + 1000) // 10 * 10


def build():
    nets = {}
    for side in "np":
        nets["M3", side] = (f"m3{side}", f"s3{side}", f"m3{side}")
        nets["M4", side] = (f"m3{side}", f"s4{side}", f"m5{side}")
        nets["M5", side] = (f"m5{side}", f"s5{side}", f"m5{side}")
        nets["M1", side] = (f"m5{side}", f"s1{side}", f"g{side}")
    nmos = interleaved("M3", "M4", nets, "vss", rows=2)
    pmos = interleaved("M5", "M1", nets, "vdd", rows=1) + [m2_row()]
    pair = pair_rows()
    arrays = []
    for first, second, supply in (("R5", "R1", "vdd"), ("R3", "R4", "vss")):
        names = [first + "n", second + "n", second + "p", first + "p"]
        arrays.append((f"{first}/{second}", names, supply))

    content = max([row_width(row) for _, row in nmos + pmos + pair] + [resistor_block_width(arrays)])
    ring = snap(content + 2 * (RING + CLEAR) + 1000) // 10 * 10
    channel = channel_width()
    width = ring + 2 * channel
    cx = width // 2

    # trunk columns: side n's channel outward from the ring's left edge, side p's its mirror
    trunks = {}
    cursor = channel - CHANNEL_GAP
    for net in CHANNEL:
        x = cursor - trunk_width(net) // 2
        trunks.setdefault(net, []).append(x)
        trunks.setdefault(OTHER_SIDE.get(net, net), []).append(width - x)
        cursor -= trunk_width(net) + TRUNK_SPACE

    d = Drawing((channel + RING + 300, channel + ring - RING - 300), trunks)
    y = 0
    y = mos_block(d, cx, y, ring, nmos, "vss", well=False) + BLOCK_GAP
    y = resistor_block(d, cx, y, ring, arrays) + BLOCK_GAP
    y = mos_block(d, cx, y, ring, pmos, "vdd", well=True) + BLOCK_GAP
    top = mos_block(d, cx, y, ring, pair, "vdd", well=True)
    check_matching(d)

    # vertical third-metal trunks in the channels, ports out at the top edge
    edge, floor = top + 2000, -2000
    for net, columns in trunks.items():
        hits = [(ty, width) for track_net, ty, width in d.tracks if track_net == net]
        assert hits, f"no track for {net}"
        half = trunk_width(net) // 2
        low = min(ty - width // 2 for ty, width in hits) - 200
        high = edge if net in PORTS else max(ty + width // 2 for ty, width in hits) + 200
        for x in columns:
            d.rect("m3", x - half, low, x + half, high)
            for ty, width in hits:
                d.cuts("via2", x - half + 65, ty - width // 2 + 60, x + half - 65, ty + width // 2 - 60, 200, 200)
            if net in PORTS:
                d.rect("m3_pin", x - half, high - 800, x + half, high)
                d.cell.shapes(d.layer["m3_label"]).insert(db.Text(net, db.Trans(db.Point(x, high - 400))))
    d.rect("boundary", 0, floor, width, edge)
    return d


def save_png(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(kit))
    shown = {LAYERS[name] for name in ("nwell", "diff", "tap", "poly", "polyres", "m1", "m2", "m3")}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = 1200
    view.save_image(str(png), int(height * box.width() / box.height()), height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--png", type=Path)
    args = parser.parse_args()
    d = build()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(args.gds))
    if args.png:
        args.png.parent.mkdir(parents=True, exist_ok=True)
        save_png(args.gds, args.png)


if __name__ == "__main__":
    main()
