#!/usr/bin/env python3
"""Draw rebar_gain_core (input pair and composite loads) from the sky130A layers with klayout.db."""

import argparse
import os
from pathlib import Path

import klayout.db as db

# Device sizes, one side, in um: w is the whole device's width, split into units of equal fingers.
# Resistors are split into equal straight segments, an even number of them.
SIZES = {
    "MD": dict(w=400, l=2, units=4, fingers=4),
    "M2": dict(w=10, l=4, units=1, fingers=2),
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
SD = 500            # source/drain strip between gates
ISLAND_GAP = 600
ENDCAP = 150
BAR_GAP = 150       # diffusion to gate bar
BAR_H = 470
TRACK = 400
TRACK_PITCH = 900
TRUNK = 400
TRUNK_PITCH = 900
RING = 500
CLEAR = 1000        # ring to devices
BLOCK_GAP = 2500
RES_GAP = 1000
RES_HEAD = 2080     # poly beyond the resistor body: 2 um contact slot and its surround
SLOT = (190, 2000, 520)
ARRAY_GAP = 3000

# tail and lsr share the centre column. lsr stays below the pair block and leaves at the bottom
# edge, so neither single net moves off the centre line.
TRUNK_ORDER = [("tail", "lsr"), ("inp", "inn"), ("foldn", "foldp"), ("lsn", "lsp"), ("m3n", "m3p"),
               ("m5n", "m5p"), ("gn", "gp"), ("s3n", "s3p"), ("s4n", "s4p"), ("s5n", "s5p"),
               ("s1n", "s1p"), ("vdd", "vdd"), ("vss", "vss")]
PORTS = ["vdd", "vss", "inp", "inn", "tail", "foldn", "foldp", "gn", "gp", "lsn", "lsp", "lsr"]
LOWER_PORTS = ["lsr"]


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def snap(value):
    return int(value) // 5 * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("rebar_gain_core")
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.tracks = []

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        assert all(v % 5 == 0 for v in (box.left, box.bottom, box.right, box.top)), (layer, box)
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

    def via1(self, x, y):
        self.rect("via", x - 75, y - 75, x + 75, y + 75)

    def via2(self, x, y):
        self.rect("via2", x - 100, y - 100, x + 100, y + 100)

    def track(self, net, y, x0, x1):
        self.rect("m2", x0, y - TRACK // 2, x1, y + TRACK // 2)
        self.tracks.append((net, y, x0, x1))


# MOS finger rows

def island(gate, source, drain, w, l, fingers):
    sds = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return dict(w=w, l=l, gates=[gate] * fingers, sds=sds)


def dummy(net, w, l):
    return dict(w=w, l=l, gates=[net], sds=[net, net], dummy=True)


def island_width(item):
    return len(item["gates"]) * item["l"] + (len(item["gates"]) + 1) * SD


def row_width(islands):
    return sum(map(island_width, islands)) + ISLAND_GAP * (len(islands) - 1)


def unique(nets):
    return list(dict.fromkeys(nets))


def row_tracks(islands):
    """Track heights from the diffusion bottom: over the narrowest finger while they fit, then below."""
    nets = unique([net for item in islands if not item.get("dummy") for net in item["sds"] + item["gates"]])
    fit = max(0, (min(item["w"] for item in islands) - 800) // TRACK_PITCH)
    return {net: 600 + k * TRACK_PITCH if k < fit else -900 - (k - fit) * TRACK_PITCH for k, net in enumerate(nets)}


def row_depth(islands):
    return 500 - min([0] + [y + 900 for y in row_tracks(islands).values()])


def row_height(islands):
    return row_depth(islands) + max(item["w"] for item in islands) + BAR_GAP + BAR_H + 300


def mos_row(d, cx, y0, islands, implant, span):
    """Islands side by side with their diffusion bottom at y0 and every track over the diffusion.
    Returns the dummies' outer strips."""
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
        for gx in gate_x:
            d.rect("poly", gx, y0 - ENDCAP, gx + l, top + BAR_GAP + BAR_H)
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
                stubs.append((item["gates"][first], snap(x0 + l // 2), top + 530))
            first = k

        # dummies: gate, source and drain on the supply, so LVS drops them
        if item.get("dummy"):
            d.rect("m1", centres[0] - 130, y0, centres[-1] + 130, top + 530)
            outer.append(centres[0] if index == 0 else centres[-1])
        x += width + ISLAND_GAP
    row_x0 = snap(cx - row_width(islands) // 2)
    d.rect("lvtn", row_x0 - 300, y0 - 400, row_x0 + row_width(islands) + 300,
           y0 + max(item["w"] for item in islands) + BAR_GAP + BAR_H + 250)

    # gate stubs come down over their own gate, clear of the source and drain strips
    for net, y in track_y.items():
        d.track(net, y, *span)
        for strap_net, centre in straps:
            if strap_net == net:
                d.rect("m1", centre - 130, min(y - 200, y0), centre + 130, y0)
                d.via1(centre, y)
        for stub_net, centre, high in stubs:
            if stub_net == net:
                d.rect("m1", centre - 130, y - 200, centre + 130, high)
                d.via1(centre, y)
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
        d.track(net, y, x0, x1)
        d.cuts("via", x0 + 300, y - 75, x1 - 300, y + 75, 150, 600)
    if well:
        d.rect("nwell", x0 - 300, y0 - 300, x1 + 300, y1 + 300)


def mos_block(d, cx, y, width, rows, supply, well):
    """Rows stacked from the bottom in one guard ring, with a tap strip between rows so that every
    diffusion lies within 15 um of a tap (LU.2, LU.3); each row's dummies reach down to the tap below."""
    x0, x1 = cx - width // 2, cx + width // 2
    span = (x0 + RING + 300, x1 - RING - 300)
    cursor = y + RING
    for index, islands in enumerate(rows):
        if index:
            tap_strip(d, x0 + RING, cursor + CLEAR, x1 - RING, cursor + CLEAR + RING, well)
            cursor += CLEAR + RING
        below = cursor - RING // 2
        y0 = cursor + CLEAR + row_depth(islands)
        for centre in mos_row(d, cx, y0, islands, "psdm" if well else "nsdm", span):
            d.rect("m1", centre - 130, below, centre + 130, y0)
        cursor += CLEAR + row_height(islands)
    top = cursor + CLEAR + RING
    guard_ring(d, x0, y, x1, top, supply, well)
    return top


# Poly resistors

def resistor_size(name):
    size = SIZES[name[:2]]
    w, length = nm(size["w"]), nm(size["l"]) // size["segments"]
    assert length * size["segments"] == nm(size["l"]), f"{name}: segments are off the 5 nm grid"
    return w, length


def resistor_layout(names):
    """Strip order: one segment of each resistor per group, every other group mirrored."""
    segments = SIZES[names[0][:2]]["segments"]
    assert segments % 2 == 0, "resistor segments must be even"
    assert all(SIZES[name[:2]]["segments"] == segments for name in names), "interleaved resistors differ in segments"
    order = []
    for group in range(segments):
        order += names if group % 2 == 0 else names[::-1]
    return order, segments


def resistor_array(d, x, y, names, ends):
    """Strips from the left at x, bodies from y up; returns the terminals and the bottom of their pads."""
    order, segments = resistor_layout(names)
    lower, upper = y - RES_HEAD, y + resistor_body(names) + RES_HEAD
    centre = {}
    left = x
    for name in order:
        w, length = resistor_size(name)
        top = y + length + RES_HEAD
        d.rect("poly", left, lower, left + w, top)
        d.rect("polyres", left, y, left + w, y + length)
        for head_low, head_high in ((lower, y + 80), (y + length - 80, top)):
            d.rect("li", left, head_low, left + w, head_high)
            d.rect("m1", left, head_low, left + w, head_high)
            d.cuts("mcon", left + 100, head_low + 100, left + w - 100, head_high - 100, 170, 190)

        # 0.19 by 2 um slots, as the kit's resistors have (licon.1b, licon.1c)
        count = (w - 160 + SLOT[2]) // (SLOT[0] + SLOT[2])
        first = snap(left + (w - count * SLOT[0] - (count - 1) * SLOT[2]) // 2)
        for slot in range(first, first + count * (SLOT[0] + SLOT[2]), SLOT[0] + SLOT[2]):
            d.rect("licon", slot, y - 2000, slot + SLOT[0], y)
            d.rect("licon", slot, y + length, slot + SLOT[0], y + length + 2000)
        centre.setdefault(name, []).append((left + w // 2, top))
        left += w + RES_GAP
    right = left - RES_GAP
    d.rect("rpm", x - 500, lower - 200, right + 500, upper + 200)
    d.rect("psdm", x - 110, lower - 110, right + 110, upper + 110)
    d.rect("npc", x - 95, lower - 95, right + 95, upper + 95)

    # series joints alternate between the top and the bottom ends; both terminals land at the bottom
    joints = {"top": [], "bottom": []}
    terminals = []
    for name in names:
        strips = centre[name]
        for k in range(segments - 1):
            if k % 2 == 0:
                joints["top"].append((strips[k][0], strips[k + 1][0], strips[k][1]))
            else:
                joints["bottom"].append((strips[k][0], strips[k + 1][0], lower))
        terminals += [(ends[name][0], strips[0][0]), (ends[name][1], strips[-1][0])]
    for side, edge, step in (("top", upper, 1), ("bottom", lower, -1)):
        for k, (xa, xb, pad) in enumerate(joints[side]):
            ty = edge + step * (600 + k * TRACK_PITCH)
            for xc in (xa, xb):
                d.rect("m1", xc - 200, pad, xc + 200, ty + step * 200)
                d.via1(xc, ty)
            d.rect("m2", min(xa, xb) - 200, ty - TRACK // 2, max(xa, xb) + 200, ty + TRACK // 2)
    return terminals, lower


def resistor_width(names):
    order, _ = resistor_layout(names)
    return sum(resistor_size(name)[0] + RES_GAP for name in order) - RES_GAP


def resistor_body(names):
    return max(resistor_size(name)[1] for name in names)


def resistor_jumpers(names):
    _, segments = resistor_layout(names)
    return len(names) * (segments // 2 - 1), len(names) * (segments // 2)


def resistor_block(d, cx, y, width, arrays):
    """Both arrays side by side in one ring, bodies aligned at the bottom, terminal tracks below them."""
    bottom_jumpers = max(resistor_jumpers(names)[0] for names, _ in arrays)
    top_jumpers = max(resistor_jumpers(names)[1] for names, _ in arrays)
    nets = unique(net for names, ends in arrays for name in names for net in ends[name])
    body = y + RING + CLEAR + 600 + len(nets) * TRACK_PITCH + bottom_jumpers * TRACK_PITCH + 600 + RES_HEAD
    widths = [resistor_width(names) for names, _ in arrays]
    x = snap(cx - (sum(widths) + ARRAY_GAP * (len(arrays) - 1)) // 2)
    x0, x1 = cx - width // 2, cx + width // 2
    span = (x0 + RING + 300, x1 - RING - 300)
    pads = []
    for (names, ends), array_width in zip(arrays, widths):
        terminals, lower = resistor_array(d, x, body, names, ends)
        pads += [(net, xc, lower) for net, xc in terminals]
        x += array_width + ARRAY_GAP
    high = max(resistor_body(names) for names, _ in arrays)
    base = body - RES_HEAD - 600 - bottom_jumpers * TRACK_PITCH
    for k, net in enumerate(nets):
        ty = base - k * TRACK_PITCH
        d.track(net, ty, *span)
        for pad_net, xc, lower in pads:
            if pad_net == net:
                d.rect("m1", xc - 200, ty - 200, xc + 200, lower)
                d.via1(xc, ty)
    top = body + high + RES_HEAD + 600 + top_jumpers * TRACK_PITCH + CLEAR + RING
    guard_ring(d, x0, y, x1, top, "vss", well=False)
    return top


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
    side = {"A": ("inp", "foldn"), "B": ("inn", "foldp")}
    rows = []
    for row in range(2):
        pattern = "".join("AB" if (group + row) % 2 else "BA" for group in range(units // 2))
        gates, sds = [], ["tail"]
        for unit in pattern:
            gate, drain = side[unit]
            gates += [gate] * fingers
            sds += [drain if k % 2 == 0 else "tail" for k in range(fingers)]
        rows.append([dummy("vdd", w, l), dict(w=w, l=l, gates=gates, sds=sds), dummy("vdd", w, l)])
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
            for name, side in (devices if (group + row) % 2 == 0 else devices[::-1]):
                gate, source, drain = nets[name, side]
                items.append(island(gate, source, drain, *sizes[name], fingers[name]))
        w, l = sizes[first]
        result.append([dummy(supply, w, l)] + items + [dummy(supply, w, l)])
    return result


def m2_row():
    """M2n, the replica and M2p as equal islands, so that the replica sees what both sides see."""
    w, l = finger("M2")
    fingers = SIZES["M2"]["units"] * SIZES["M2"]["fingers"]
    devices = [("lsn", "m3n"), ("lsr", "lsr"), ("lsp", "m3p")]
    items = [island(gate, "vdd", drain, w, l, fingers) for gate, drain in devices]
    return [dummy("vdd", w, l)] + items + [dummy("vdd", w, l)]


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
        names = [first + "n", second + "n", first + "p", second + "p"]
        ends = {name: (f"s{name[1]}{name[2]}", supply) for name in names}
        arrays.append((names, ends))

    columns = [net for group in TRUNK_ORDER for net in group]
    trunk_band = len(columns) * TRUNK_PITCH
    content = max([row_width(row) for row in nmos + pmos + pair]
                  + [sum(resistor_width(names) for names, _ in arrays) + ARRAY_GAP, trunk_band])
    width = snap(content + 2 * (RING + CLEAR) + 1000) // 10 * 10

    d = Drawing()
    cx = width // 2
    y = 0
    y = mos_block(d, cx, y, width, nmos, "vss", well=False) + BLOCK_GAP
    y = resistor_block(d, cx, y, width, arrays) + BLOCK_GAP
    y = mos_block(d, cx, y, width, pmos, "vdd", well=True) + BLOCK_GAP
    top = mos_block(d, cx, y, width, pair, "vdd", well=True)

    # vertical third-metal trunks, symmetric about the centre line
    trunks = []
    for offset, group in enumerate(TRUNK_ORDER):
        trunks += [(group[0], cx - offset * TRUNK_PITCH), (group[1], cx + offset * TRUNK_PITCH)]
    edge, floor = top + 2000, -2000
    spans = {}
    for net, x in trunks:
        hits = [ty for track_net, ty, x0, x1 in d.tracks if track_net == net and x0 + 300 <= x <= x1 - 300]
        assert hits, f"no track for {net}"
        low, high = min(hits) - 200, max(hits) + 200
        if net in LOWER_PORTS:
            low = floor
        elif net in PORTS:
            high = edge
        for other_low, other_high in spans.get(x, []):
            assert high + 1000 < other_low or other_high + 1000 < low, f"{net} trunk runs into another at x = {x}"
        spans.setdefault(x, []).append((low, high))
        d.rect("m3", x - TRUNK // 2, low, x + TRUNK // 2, high)
        for ty in hits:
            d.via2(x, ty)
        if net in PORTS:
            pin = low if net in LOWER_PORTS else high - 800
            d.rect("m3_pin", x - TRUNK // 2, pin, x + TRUNK // 2, pin + 800)
            d.cell.shapes(d.layer["m3_label"]).insert(db.Text(net, db.Trans(db.Point(x, pin + 400))))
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
