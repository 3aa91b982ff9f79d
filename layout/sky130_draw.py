"""Drawing helpers shared by REBAR's layout scripts: finger rows, poly resistor arrays, guard rings, vias."""

import argparse
import os
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "m3_label": (70, 5), "m3_pin": (70, 16),
    "capm": (89, 44), "via3": (70, 44), "m4": (71, 20), "m4_label": (71, 5), "m4_pin": (71, 16),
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
RING = 500
CLEAR = 1000        # ring to devices
RES_GAP = 1000
RES_HEAD = 2080     # poly beyond the resistor body: 2 um contact slot and its surround
SLOT = (190, 2000, 520)
ARRAY_GAP = 1000
STRAP = 500         # vss strap beside a resistor array
STRAP_GAP = 1000    # strap to the dummy strip


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def snap(value):
    return int(value) // 5 * 5


def unique(nets):
    return list(dict.fromkeys(nets))


class Drawing:
    """One top cell. Nets in `wide` get four-cut tracks; `trunks` gives each net's third-metal
    columns, which second-metal tracks reach across `inner`."""

    def __init__(self, name, inner, trunks, wide=(), trunk_widths=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.inner = inner
        self.trunks = trunks
        self.wide = set(wide)
        self.trunk_widths = trunk_widths or {}
        self.tracks = []
        self.units = []
        self.jumpers = {}

    def track_width(self, net):
        return WIDE_TRACK if net in self.wide else TRACK

    def trunk_width(self, net):
        return self.trunk_widths.get(net, TRUNK)

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        assert all(v % GRID == 0 for v in (box.left, box.bottom, box.right, box.top)), (layer, box)
        self.cell.shapes(self.layer[layer]).insert(box)

    def label(self, layer, net, x, y):
        self.cell.shapes(self.layer[layer]).insert(db.Text(net, db.Trans(db.Point(x, y))))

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
        """A second-metal track across the block, out to the net's trunks."""
        width = width or self.track_width(net)
        ends = [x + sign * (self.trunk_width(net) // 2 + 200) for x in self.trunks.get(net, []) for sign in (-1, 1)]
        x0, x1 = min([self.inner[0]] + ends), max([self.inner[1]] + ends)
        self.rect("m2", x0, y - width // 2, x1, y + width // 2)
        self.tracks.append((net, y, width))

    def unit(self, array, name, x0, y0, x1, y1):
        self.units.append((array, name, db.Box(x0, y0, x1, y1)))

    def trunks_up(self, ports, edge, pin="m3_pin", label="m3_label"):
        """Vertical third-metal trunks over every track of their net; ports run up to the edge
        with a pin and a label there."""
        for net, columns in self.trunks.items():
            hits = [(ty, width) for track_net, ty, width in self.tracks if track_net == net]
            assert hits, f"no track for {net}"
            half = self.trunk_width(net) // 2
            low = min(ty - width // 2 for ty, width in hits) - 200
            high = edge if net in ports else max(ty + width // 2 for ty, width in hits) + 200
            for x in columns:
                self.rect("m3", x - half, low, x + half, high)
                for ty, width in hits:
                    self.cuts("via2", x - half + 65, ty - width // 2 + 60, x + half - 65, ty + width // 2 - 60, 200, 200)
                if net in ports:
                    self.rect(pin, x - half, high - 800, x + half, high)
                    self.label(label, net, x, high - 400)


# MOS finger rows

def finger(name, size):
    """Width and length of one finger in nm, from a device's whole width split over units of
    equal fingers (one unit where size has no units)."""
    count = size.get("units", 1) * size["fingers"]
    w = nm(size["w"]) // count
    assert w * count == nm(size["w"]) and w % 10 == 0, f"{name}: finger width off the grid"
    assert w <= 26000, f"{name}: fingers over 26 um leave diffusion beyond 15 um of a tap (LU.2, LU.3)"
    return w, nm(size["l"])


def patterned(pattern, wiring, fingers, common, w, l):
    """One island of units in the order of pattern, each unit's letter giving (gate, drain, name)
    in wiring, with every other strip on the common source."""
    gates, sds, names = [], [common], []
    for unit in pattern:
        gate, drain, name = wiring[unit]
        gates += [gate] * fingers
        sds += [drain if k % 2 == 0 else common for k in range(fingers)]
        names += [name] * fingers
    return dict(w=w, l=l, gates=gates, sds=sds, units=names)


def island(gate, source, drain, w, l, fingers, unit, flip=False):
    sds = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return dict(w=w, l=l, gates=[gate] * fingers, sds=sds[::-1] if flip else sds, units=[unit] * fingers)


def dummy(net, w, l):
    return dict(w=w, l=l, gates=[net], sds=[net, net], units=["dummy"], dummy=True)


def island_width(item):
    return len(item["gates"]) * item["l"] + (len(item["gates"]) + 1) * SD


def row_width(islands, gap=ISLAND_GAP):
    return sum(map(island_width, islands)) + gap * (len(islands) - 1)


def row_tracks(d, islands):
    """Track centres from the diffusion bottom: over the narrowest finger while they fit, then below."""
    nets = unique([net for item in islands if not item.get("dummy") for net in item["sds"] + item["gates"]])
    limit = min(item["w"] for item in islands) - 400
    tracks, over, below = {}, 400, -700
    for net in nets:
        width = d.track_width(net)
        if below == -700 and over + width <= limit:
            tracks[net] = over + width // 2
            over += width + TRACK_SPACE
        else:
            tracks[net] = below - width // 2
            below -= width + TRACK_SPACE
    return tracks


def row_depth(d, islands):
    lowest = min([0] + [y - d.track_width(net) // 2 for net, y in row_tracks(d, islands).items()])
    return max(500, -lowest - 600)


def row_height(d, islands):
    return row_depth(d, islands) + max(item["w"] for item in islands) + BAR_GAP + BAR_H + 300


def mos_row(d, cx, y0, islands, implant, array, lvt=True, gap=ISLAND_GAP):
    """Islands side by side with their diffusion bottom at y0, gap apart (wider to leave room for
    a well and its taps around each island). Returns the dummies' outer strips."""
    assert islands[0].get("dummy") and islands[-1].get("dummy"), f"{array}: a row must end in dummies"
    track_y = {net: y0 + y for net, y in row_tracks(d, islands).items()}

    straps, stubs, outer = [], [], []
    x = snap(cx - row_width(islands, gap) // 2)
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
        x += width + gap
    if lvt:
        row_x0 = snap(cx - row_width(islands, gap) // 2)
        d.rect("lvtn", row_x0 - 300, y0 - 400, row_x0 + row_width(islands, gap) + 300,
               y0 + max(item["w"] for item in islands) + BAR_GAP + BAR_H + 250)

    # Every gate gets a stub over its whole length, whichever track it lands on, so that every
    # finger of the row carries the same first-metal cover.
    for net, y in track_y.items():
        width = d.track_width(net)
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


def mos_block(d, cx, y, width, rows, supply, well, lvt=True):
    """Rows stacked from the bottom in one guard ring, with a tap strip between rows so that every
    diffusion lies within 15 um of a tap (LU.2, LU.3); each row's dummies reach down to the tap below."""
    x0, x1 = cx - width // 2, cx + width // 2
    cursor = y + RING
    for index, (array, islands) in enumerate(rows):
        if index:
            tap_strip(d, x0 + RING, cursor + CLEAR, x1 - RING, cursor + CLEAR + RING, well)
            cursor += CLEAR + RING
        below = cursor - RING // 2
        y0 = cursor + CLEAR + row_depth(d, islands)
        for centre in mos_row(d, cx, y0, islands, "psdm" if well else "nsdm", array, lvt):
            d.rect("m1", centre - 130, below, centre + 130, y0)
        cursor += CLEAR + row_height(d, islands)
    top = cursor + CLEAR + RING
    guard_ring(d, x0, y, x1, top, supply, well)
    return top


# Poly resistors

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


class ResistorArray:
    """Two rows of equal strips, one segment of every resistor in each row. `names` is the lower
    row's order; `terminals` gives each resistor's signal net and `supply` the net that joins the
    other ends (vss for a resistor tied there)."""

    def __init__(self, name, names, supply, w, length, terminals):
        self.name, self.names, self.supply = name, names, supply
        self.w, self.length = nm(w), nm(length) // 2
        assert self.length * 2 == nm(length), f"{name}: segments are off the 5 nm grid"
        self.terminals = terminals

    def width(self):
        return (len(self.names) + 2) * (self.w + RES_GAP) - RES_GAP

    def footprint(self):
        return self.width() + 2 * (STRAP_GAP + STRAP)

    def jumper_gap(self):
        return 1200 + (len(self.names) - 1) * TRACK_PITCH


def resistor_array(d, array, x, y, terminal_y):
    """Two rows of strips from x, the lower row's bodies from y up. The upper row is the lower one
    reversed, so each resistor's two segments sit diagonally about the array's centre, and each
    series jumper of one side is the mirror image of its twin. Returns the array's top."""
    names, w, length = array.names, array.w, array.length
    pitch = w + RES_GAP
    right = x + array.width()
    rows = [y, y + length + 2 * RES_HEAD + array.jumper_gap()]
    for row, order in enumerate([names, names[::-1]]):
        for column, unit in enumerate(["dummy"] + order + ["dummy"]):
            left = x + column * pitch
            strip(d, left, rows[row], w, length)
            d.unit(array.name, unit, left, rows[row], left + w, rows[row] + length)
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
        ty = terminal_y[array.terminals[name]]
        d.rect("m1", centre(column) - 200, ty - TRACK // 2 - 50, centre(column) + 200, lower + 200)
        d.via1(centre(column), ty, TRACK)

    # dummy heads to the vss straps beside the array
    for row in rows:
        for low, high in ((row - RES_HEAD, row), (row + length, row + length + RES_HEAD)):
            d.rect("m1", x - STRAP_GAP - STRAP, low, x + 200, high)
            d.rect("m1", right - 200, low, right + STRAP_GAP + STRAP, high)

    # supply ends at the top, joined by a bar
    if array.supply == "vss":
        d.rect("m1", x - STRAP_GAP - STRAP, upper - 400, right + STRAP_GAP + STRAP, upper)
        return upper
    ty = upper + 300 + WIDE_TRACK // 2
    x0, x1 = x + pitch, right - pitch
    d.rect("m1", x0, upper - 400, x1, ty + WIDE_TRACK // 2 + 100)
    d.track(array.supply, ty)
    d.cuts("via", x0 + 100, ty - WIDE_TRACK // 2 + 65, x1 - 100, ty + WIDE_TRACK // 2 - 65, 150, 170)
    return ty + WIDE_TRACK // 2


def resistor_block(d, cx, y, width, arrays):
    """The arrays side by side in one ring, bottoms aligned, signal tracks below them and a vss
    strap on each side of each array."""
    nets = unique(array.terminals[name] for array in arrays for name in array.names)
    body = y + RING + CLEAR + len(nets) * TRACK_PITCH + 600 + RES_HEAD
    terminal_y = {net: body - RES_HEAD - 600 - TRACK // 2 - k * TRACK_PITCH for k, net in enumerate(nets)}
    x0, x1 = cx - width // 2, cx + width // 2
    x = snap(cx - resistor_block_width(arrays) // 2)
    tops, straps = [], []
    for array in arrays:
        left = x + STRAP + STRAP_GAP
        tops.append(resistor_array(d, array, left, body, terminal_y))
        straps += [x, left + array.width() + STRAP_GAP]
        x += array.footprint() + ARRAY_GAP
    top = max(tops) + CLEAR + RING
    for strap_x in straps:
        d.rect("m1", strap_x, y, strap_x + STRAP, top)
    for net, ty in terminal_y.items():
        d.track(net, ty)
    guard_ring(d, x0, y, x1, top, "vss", well=False)
    return top


def resistor_block_width(arrays):
    return sum(array.footprint() for array in arrays) + ARRAY_GAP * (len(arrays) - 1)


# Matching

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
        if name.endswith("n") and name[:-1] + "p" in d.jumpers:
            twin = d.jumpers[name[:-1] + "p"]
            assert length == twin, f"{name} jumper {length} nm, {name[:-1]}p {twin} nm"


# Output

def main(build, description):
    """Command line of a layout script: --gds for the GDS, --png for its picture."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--png", type=Path)
    args = parser.parse_args()
    save(build(), args.gds, args.png)


def save(d, gds, png=None):
    gds.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(gds))
    if png:
        png.parent.mkdir(parents=True, exist_ok=True)
        save_png(gds, png)


def save_png(gds, png, shown=("nwell", "diff", "tap", "poly", "polyres", "m1", "m2", "m3")):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(kit))
    shown = {LAYERS[name] for name in shown}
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
