#!/usr/bin/env python3
"""Draw rebar_bolo_bias (the two bolometer sources and their replica) from the sky130A layers with klayout.db."""


from sky130_draw import finger as finger_size
from sky130_draw import (CLEAR, RES_GAP, RES_HEAD, RING, STRAP, STRAP_GAP, TRACK, TRACK_PITCH, TRACK_SPACE, TRUNK,
                         TRUNK_SPACE, Drawing, check_matching, dummy, guard_ring, island, island_width, mos_row, nm,
                         main, row_depth, row_height, row_tracks, row_width, snap, strip, tap_strip)

# Device sizes in um: w is the whole device's width, split into units of equal fingers.
SIZES = {
    "M3": dict(w=500, l=2.5, units=4, fingers=5),
    "M5": dict(w=500, l=2.5, units=4, fingers=5),
    "M1": dict(w=250, l=2.5, units=2, fingers=5),
    "M4": dict(w=480, l=0.5, units=4, fingers=6),
    "M6": dict(w=480, l=0.5, units=4, fingers=6),
    "M2": dict(w=240, l=0.5, units=2, fingers=6),
}
RESISTOR = dict(w=2.85, l=311, segments=4)

# gate, source, drain; every well is tied to its device's source
NETS = {
    "M3": ("ibolo", "sact", "dact"),
    "M5": ("ibolo", "sblind", "dblind"),
    "M1": ("ibolo", "srep", "drep"),
    "M4": ("ibolo", "dact", "act"),
    "M6": ("ibolo", "dblind", "blind"),
    "M2": ("ibolo", "drep", "ibolo"),
}

# Each unit has a well of its own, tapped on both sides and tied to its source. A well shared by the
# units of one body would need them side by side, which puts the two sources at different
# distances from the centre. Here A and B swap places from row to row and the replica holds the
# middle column, so all three centroids meet, and the even pitch gives every unit the same
# surroundings.
ARRAYS = {
    "sources": (dict(A="M3", B="M5", R="M1"), ["ABRBA", "BARAB"]),
    "cascodes": (dict(A="M4", B="M6", R="M2"), ["ABRBA", "BARAB"]),
}

# Resistor columns of the lower row from the left, with each lower segment's bottom end. The upper
# row is the lower one reversed. R3 and R4 are mirror images, and the replica's pair R1, R2 meet
# at the bottom through rep1.
COLUMNS = ["R3", "R1", "R2", "R3", "R4", "R2", "R1", "R4"]
BOTTOM = ["sact", "vdd", "srep", "vdd", "vdd", "rep1", "rep1", "sblind"]

TAP = 500
TAP_GAP = 425       # diffusion to well tap, where the two implants abut
WELL_MARGIN = TAP_GAP + TAP + 250
WELL_GAP = 2 * WELL_MARGIN + 1400
CHANNEL_GAP = 1000

WIDE_NETS = {"vdd", "vss"}
TRUNK_WIDTH = {"vdd": 3000, "vss": 3000}

# Trunks between the transistors and the resistors, from the transistors outward. ibolo runs
# between act and blind so that both couple to it alike, and again on the far side of the
# transistors at the same distance, so every gate line is fed from both ends.
CHANNEL = ["dact", "act", "ibolo", "blind", "dblind", "drep", "srep", "sact", "sblind", "vss", "vdd"]
PORTS = ["vdd", "vss", "ibolo", "act", "blind"]


def finger(name):
    return finger_size(name, SIZES[name])


def end_dummy(net, w, l):
    # A lone short gate leaves room for only one contact on its bar, so short dummies get two.
    if l >= 1000:
        return dummy(net, w, l)
    return dict(w=w, l=l, gates=[net] * 2, sds=[net] * 3, units=["dummy"] * 2, dummy=True)


def unit_rows(array):
    """Each row's islands and the body of each island, the right half mirrored."""
    devices, patterns = ARRAYS[array]
    for letter, name in devices.items():
        count = sum(pattern.count(letter) for pattern in patterns)
        assert count == SIZES[name]["units"], f"{array}: {name} has {count} units, not {SIZES[name]['units']}"
    rows = []
    for pattern in patterns:
        items, bodies = [], []
        for position, letter in enumerate(pattern):
            name = devices[letter]
            gate, source, drain = NETS[name]
            w, l = finger(name)
            flip = 2 * position > len(pattern) - 1
            items.append(island(gate, source, drain, w, l, SIZES[name]["fingers"], name, flip=flip))
            bodies.append(source)
        # The end dummies are tied to the body of the unit beside them, so that no supply
        # track has to run through the rows.
        w, l = finger(devices["A"])
        items = [end_dummy(bodies[0], w, l)] + items + [end_dummy(bodies[-1], w, l)]
        bodies = [bodies[0]] + bodies + [bodies[-1]]
        rows.append((array, items, bodies))
    return rows


def wells(d, cx, y0, items, bodies):
    """A well around each island with a tap on either side, joined to the body's track."""
    tracks = {net: y0 + y for net, y in row_tracks(d, items).items()}
    x = snap(cx - row_width(items, WELL_GAP) // 2)
    for item, body in zip(items, bodies):
        width, top = island_width(item), y0 + item["w"]
        for left in (x - TAP_GAP - TAP, x + width + TAP_GAP):
            tap_strip(d, left, y0, left + TAP, top, well=True)
            d.via1(left + TAP // 2, tracks[body], d.track_width(body))
        d.rect("nwell", x - WELL_MARGIN, y0 - 300, x + width + WELL_MARGIN, top + 300)
        x += width + WELL_GAP


def mos_height(d, rows):
    return 2 * RING + CLEAR + sum(CLEAR + row_height(d, items) for _, items, _ in rows) + (len(rows) - 1) * (CLEAR + RING)


def mos_rows(d, cx, y, width, rows):
    """Rows stacked in one substrate ring, with a substrate tap strip between rows."""
    x0, x1 = cx - width // 2, cx + width // 2
    cursor = y + RING
    for index, (array, items, bodies) in enumerate(rows):
        if index:
            tap_strip(d, x0 + RING, cursor + CLEAR, x1 - RING, cursor + CLEAR + RING, well=False)
            cursor += CLEAR + RING
        y0 = cursor + CLEAR + row_depth(d, items)
        mos_row(d, cx, y0, items, "psdm", array, gap=WELL_GAP)
        wells(d, cx, y0, items, bodies)
        cursor += CLEAR + row_height(d, items)
    top = cursor + CLEAR + RING
    guard_ring(d, x0, y, x1, top, "vss", well=False)
    return top


# Resistors

def resistor_width():
    return (len(COLUMNS) + 2) * (nm(RESISTOR["w"]) + RES_GAP) - RES_GAP + 2 * (STRAP_GAP + STRAP)


def resistors(d, cx, y, width):
    """Four segments to a resistor in two rows, the upper row the lower one reversed, in one ring.
    Segments are joined straight up where a resistor holds the same column in both rows and by
    jumpers between the rows elsewhere. Each resistor's two upper segments are joined above."""
    w, length = nm(RESISTOR["w"]), nm(RESISTOR["l"]) // RESISTOR["segments"]
    assert length * RESISTOR["segments"] == nm(RESISTOR["l"]) and RESISTOR["segments"] == 4
    pitch = w + RES_GAP
    upper_order = COLUMNS[::-1]
    names = sorted(set(COLUMNS))
    x0, x1 = cx - width // 2, cx + width // 2
    left = snap(cx - resistor_width() // 2) + STRAP + STRAP_GAP
    right = left + (len(COLUMNS) + 2) * pitch - RES_GAP

    def centre(column):
        return left + column * pitch + w // 2

    # signal tracks below the array
    nets = list(dict.fromkeys(net for net in BOTTOM if net != "rep1"))
    cursor, track_y = y + RING + CLEAR, {}
    for net in nets:
        track_y[net] = cursor + d.track_width(net) // 2
        cursor += d.track_width(net) + TRACK_SPACE
    rows = [cursor + 600 + RES_HEAD]

    # joins between the rows
    lower = {name: [c for c, unit in enumerate(COLUMNS, start=1) if unit == name] for name in names}
    upper = {name: [c for c, unit in enumerate(upper_order, start=1) if unit == name] for name in names}
    jumpers = [(name, a, b) for name in names for a, b in zip(lower[name], upper[name])]
    crossing = [jumper for jumper in jumpers if jumper[1] != jumper[2]]
    gap = 1200 + (len(crossing) - 1) * TRACK_PITCH
    rows.append(rows[0] + length + 2 * RES_HEAD + gap)

    for row, order in enumerate([COLUMNS, upper_order]):
        for column, unit in enumerate(["dummy"] + order + ["dummy"]):
            x = left + column * pitch
            strip(d, x, rows[row], w, length)
            d.unit("resistors", unit, x, rows[row], x + w, rows[row] + length)
    lower_end, upper_end = rows[0] - RES_HEAD, rows[1] + length + RES_HEAD
    d.rect("rpm", left - 500, lower_end - 200, right + 500, upper_end + 200)
    d.rect("psdm", left - 110, lower_end - 110, right + 110, upper_end + 110)
    d.rect("npc", left - 95, lower_end - 95, right + 95, upper_end + 95)

    # Legs of a crossing jumper add up to the gap whatever its track, so mirrored jumpers are
    # equally long.
    wire = {name: 0 for name in names}
    top_lower, bottom_upper = rows[0] + length + RES_HEAD, rows[1] - RES_HEAD
    for name, a, b in jumpers:
        if a == b:
            d.rect("m1", centre(a) - 200, top_lower - 200, centre(a) + 200, bottom_upper + 200)
            wire[name] += bottom_upper - top_lower
            continue
        k = crossing.index((name, a, b))
        offset = -snap(w // 4) if a < b else snap(w // 4)
        xa, xb, ty = centre(a) + offset, centre(b) + offset, top_lower + 600 + k * TRACK_PITCH
        d.rect("m1", xa - 200, top_lower - 200, xa + 200, ty + TRACK // 2 + 50)
        d.rect("m1", xb - 200, ty - TRACK // 2 - 50, xb + 200, bottom_upper + 200)
        d.rect("m2", min(xa, xb) - 200, ty - TRACK // 2, max(xa, xb) + 200, ty + TRACK // 2)
        d.via1(xa, ty, TRACK)
        d.via1(xb, ty, TRACK)
        wire[name] += bottom_upper - top_lower + abs(xb - xa)

    # upper segments joined above the array, sharing a track where the spans do not meet
    levels = []
    for _, low, high, name in sorted((max(c) - min(c), min(c), max(c), name) for name, c in upper.items()):
        level = next((k for k, taken in enumerate(levels) if all(high < a or low > b for a, b in taken)), None)
        if level is None:
            levels.append([])
            level = len(levels) - 1
        levels[level].append((low, high))
        ty = upper_end + 600 + level * TRACK_PITCH
        for column in (low, high):
            d.rect("m1", centre(column) - 200, upper_end - 200, centre(column) + 200, ty + TRACK // 2 + 50)
            d.via1(centre(column), ty, TRACK)
        d.rect("m2", centre(low) - 200, ty - TRACK // 2, centre(high) + 200, ty + TRACK // 2)
        wire[name] += 2 * (ty - upper_end) + centre(high) - centre(low)
    assert wire["R3"] == wire["R4"], f"R3 wiring {wire['R3']} nm, R4 {wire['R4']} nm"

    # bottom ends to their tracks
    for column, net in enumerate(BOTTOM, start=1):
        if net in track_y:
            ty = track_y[net]
            d.rect("m1", centre(column) - 200, ty - d.track_width(net) // 2 - 50, centre(column) + 200, lower_end + 200)
            d.via1(centre(column), ty, d.track_width(net))
    for net, ty in track_y.items():
        d.track(net, ty)

    # rep1 joins its two ends at the heads, with a label on third metal for probing
    ends = [column for column, net in enumerate(BOTTOM, start=1) if net == "rep1"]
    assert len(ends) == 2 and ends[1] == ends[0] + 1, "rep1 joins two neighbouring columns"
    d.rect("m1", centre(ends[0]) - w // 2, lower_end, centre(ends[1]) + w // 2, lower_end + 1200)
    px, py = (centre(ends[0]) + centre(ends[1])) // 2, lower_end + 600
    d.cuts("via", px - 245, py - 245, px + 245, py + 245, 150, 170)
    d.rect("m2", px - 500, py - 500, px + 500, py + 500)
    d.cuts("via2", px - 335, py - 335, px + 335, py + 335, 200, 200)
    d.rect("m3", px - 500, py - 500, px + 500, py + 500)
    d.label("m3_label", "rep1", px, py)

    # dummy heads to the vss straps beside the array
    for row in rows:
        for low, high in ((row - RES_HEAD, row), (row + length, row + length + RES_HEAD)):
            d.rect("m1", left - STRAP_GAP - STRAP, low, left + 200, high)
            d.rect("m1", right - 200, low, right + STRAP_GAP + STRAP, high)

    top = upper_end + 600 + (len(levels) - 1) * TRACK_PITCH + TRACK // 2 + CLEAR + RING
    for strap_x in (left - STRAP_GAP - STRAP, right + STRAP_GAP):
        d.rect("m1", strap_x, y, strap_x + STRAP, top)
    guard_ring(d, x0, y, x1, top, "vss", well=False)
    return top, rows[0]


def build():
    rows = unit_rows("cascodes") + unit_rows("sources")
    content = max(row_width(items, WELL_GAP) for _, items, _ in rows) + 2 * WELL_MARGIN
    mos_ring = snap(content + 2 * (RING + CLEAR)) // 10 * 10
    res_ring = snap(resistor_width() + 2 * (RING + CLEAR)) // 10 * 10

    # columns from the left: ibolo's outer trunk, the transistors, the channel, the resistors
    offsets, cursor = {}, CHANNEL_GAP
    for net in CHANNEL:
        width = TRUNK_WIDTH.get(net, TRUNK)
        offsets[net] = cursor + width // 2
        cursor += width + TRUNK_SPACE
    mos_x0 = CHANNEL_GAP + TRUNK // 2 + offsets["ibolo"]
    mos_x1 = mos_x0 + mos_ring
    trunks = {net: [mos_x1 + offset] for net, offset in offsets.items()}
    trunks["ibolo"].append(mos_x0 - offsets["ibolo"])
    res_x0 = mos_x1 + cursor - TRUNK_SPACE + CHANNEL_GAP
    width = res_x0 + res_ring + CHANNEL_GAP

    d = Drawing("rebar_bolo_bias", (res_x0, res_x0 + res_ring), trunks, wide=WIDE_NETS, trunk_widths=TRUNK_WIDTH)
    res_top, body = resistors(d, res_x0 + res_ring // 2, 0, res_ring)

    # The transistors start level with the resistor bodies, clear of the resistors' signal tracks,
    # since both sides' tracks reach into the channel.
    d.inner = (mos_x0, mos_x1)
    assert body + mos_height(d, rows) < res_top - 2 * RING, "transistor ring overlaps the resistors' top tracks"
    mos_top = mos_rows(d, (mos_x0 + mos_x1) // 2, body, mos_ring, rows)
    check_matching(d)

    edge = max(res_top, mos_top) + 2000
    d.trunks_up(PORTS, edge)
    d.rect("boundary", 0, -2000, width, edge)
    return d


if __name__ == "__main__":
    main(build, __doc__)
