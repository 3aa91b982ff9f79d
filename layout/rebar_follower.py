#!/usr/bin/env python3
"""Draw rebar_follower (pair, mirror, tail, resistors and MIM) from the sky130A layers with klayout.db."""

from itertools import groupby

from sky130_draw import finger as finger_size
from sky130_draw import (CLEAR, ISLAND_GAP, RES_GAP, RES_HEAD, RING, SD, SLOT, TRACK, TRACK_SPACE, TRUNK,
                         TRUNK_SPACE, Drawing, check_matching, dummy, guard_ring, island, island_width, mos_block,
                         main, nm, patterned, row_depth, row_width, snap, strip)

# Device sizes in um. A resistor is `strips` parallel chains of SEGMENTS equal series strips.
SIZES = {
    "MI": dict(w=600, l=2, fingers=24),
    "MF": dict(w=600, l=2, fingers=24),
    "MPL": dict(w=180, l=1.5, fingers=8),
    "MO": dict(w=270, l=1.5, fingers=12),
    "MT": dict(w=76, l=8, fingers=8),
    "MS": dict(w=19, l=8, fingers=2),
    "MB": dict(w=8, l=8, fingers=2),
    "RT": dict(w=9.5, l=240, strips=4),
    "RS": dict(w=2.375, l=240, strips=1),
    "RB": dict(w=1, l=240, strips=1),
}
SEGMENTS = 8

# The tail, the sink and their resistors share one finger and one strip, so their 4:1 ratio is a
# count. 76, 19 and 8 um have no common finger wider than 1 um, so the bias diode and its resistor
# keep the schematic's own widths (two 4 um fingers, one 1 um strip) at the centre of their rows.
PAIR_ORDER = "ABBAABBA"            # A = MI, B = MF
MIRROR_ORDER = "OPOPOOPOPO"        # O = MO, P = MPL, two fingers a unit
TAIL_SIDE = "TTSTT"                # T = MT, S = MS, fingers left of the diode; the right side is its mirror
RESISTOR_ORDER = ["RT", "RT", "RS", "RB", "RS", "RT", "RT"]   # chains from the left, RS in two halves
TERMINAL = {"RT": "st", "RS": "ss", "RB": "sb"}

OUTER_HEAD = 2170                  # second row of contact slots beyond each head
BLOCK_GAP = 2500
CHANNEL_GAP = 1000
CAP = 50                           # MIM side, um
PLATE = 1000                       # bottom plate beyond capm
STRAP = 2000                       # fourth-metal strap from the top plate to out's trunk

WIDE_NETS = {"vdd", "vss", "tail", "st"}
TRUNK_WIDTH = {"vdd": 3000, "vss": 3000, "tail": 1600, "st": 1600}
CHANNEL = ["out", "sense", "in", "drive", "ibias", "tail", "st", "ss", "sb", "vdd", "vss"]
PORTS = ["vdd", "vss", "in", "out", "sense", "ibias"]


def finger(name):
    return finger_size(name, SIZES[name])


def strip_width(name):
    size = SIZES[name]
    w = nm(size["w"]) // size["strips"]
    assert w * size["strips"] == nm(size["w"]), f"{name}: strip width off the grid"
    return w


# MOS rows

def pair_row():
    w, l = finger("MI")
    assert finger("MF") == (w, l)
    wiring = {"A": ("in", "drive", "MI"), "B": ("sense", "sense", "MF")}
    per_unit = SIZES["MI"]["fingers"] // PAIR_ORDER.count("A")
    assert per_unit % 2 == 0 and PAIR_ORDER.count("B") * per_unit == SIZES["MF"]["fingers"]
    pair = patterned(PAIR_ORDER, wiring, per_unit, "tail", w, l)
    return "MI/MF", [dummy("vss", w, l), pair, dummy("vss", w, l)]


def mirror_row():
    w, l = finger("MO")
    assert finger("MPL") == (w, l)
    wiring = {"O": ("out", "MO"), "P": ("drive", "MPL")}
    for letter, (_, name) in wiring.items():
        assert MIRROR_ORDER.count(letter) * 2 == SIZES[name]["fingers"]
    items = [island("drive", "vdd", wiring[unit][0], w, l, 2, wiring[unit][1]) for unit in MIRROR_ORDER]
    return "MPL/MO", [dummy("vdd", w, l)] + items + [dummy("vdd", w, l)]


def tail_row():
    w, l = finger("MT")
    assert finger("MS") == (w, l)
    wiring = {"T": ("st", "tail", "MT"), "S": ("ss", "out", "MS")}
    for letter, (_, _, name) in wiring.items():
        assert TAIL_SIDE.count(letter) * 2 == SIZES[name]["fingers"]
    runs = [(letter, len(list(run))) for letter, run in groupby(TAIL_SIDE)]
    left = [island("ibias", *wiring[letter][:2], w, l, count, wiring[letter][2]) for letter, count in runs]
    right = [island("ibias", *wiring[letter][:2], w, l, count, wiring[letter][2], flip=True)
             for letter, count in runs[::-1]]
    bw, bl = finger("MB")
    diode = [dummy("vss", bw, bl), island("ibias", "sb", "ibias", bw, bl, SIZES["MB"]["fingers"], "MB"),
             dummy("vss", bw, bl)]
    return "MT/MS", [dummy("vss", w, l)] + left + diode + right + [dummy("vss", w, l)]


def tie_inner_dummies(d, cx, y, islands):
    """mos_block ties only a row's end dummies to the tap below; the diode's own dummies get the
    same first-metal tie here. The row must be the block's first."""
    below = y + RING // 2
    y0 = y + RING + CLEAR + row_depth(d, islands)
    x = snap(cx - row_width(islands) // 2)
    for index, item in enumerate(islands):
        if item.get("dummy") and 0 < index < len(islands) - 1:
            centre = x + SD // 2
            d.rect("m1", centre - 130, below, centre + 130, y0)
        x += island_width(item) + ISLAND_GAP


# Resistor array

def resistor_columns():
    """Strips from the left as (device, chain, width). RT's chains left of the centre run left to
    right and those right of it right to left; RS's two halves sit on either side of RB."""
    halves = RESISTOR_ORDER.count("RS")
    columns, chains = [], {}
    for position, name in enumerate(RESISTOR_ORDER):
        count = SEGMENTS // halves if name == "RS" else SEGMENTS
        chain = (name, 0) if name != "RT" else (name, RESISTOR_ORDER[:position].count("RT"))
        first = len(columns) + 1
        columns += [(name, chain, strip_width(name))] * count
        step = list(range(first, first + count))
        right_side = position > len(RESISTOR_ORDER) // 2 and name == "RT"
        chains.setdefault(chain, []).extend(step[::-1] if right_side else step)
    for name in TERMINAL:
        assert sum(1 for chain in chains if chain[0] == name) == SIZES[name]["strips"], f"{name}: chain count"
    width = strip_width("RT")
    assert strip_width("RS") == width
    return [("dummy", None, width)] + columns + [("dummy", None, width)], chains


def outer_slots(d, left, y, w, length):
    """Lengthen both heads of a strip by a second row of 2 um slots. A 1 um strip has room for one
    slot across, so the second row gives it two cuts at each end like the wider strips."""
    count = (w - 160 + SLOT[2]) // (SLOT[0] + SLOT[2])
    first = snap(left + (w - count * SLOT[0] - (count - 1) * SLOT[2]) // 2)
    end = y + length + RES_HEAD
    for low, high in ((y - RES_HEAD - OUTER_HEAD, y - RES_HEAD), (end, end + OUTER_HEAD)):
        d.rect("poly", left, low, left + w, high)
        d.rect("li", left, low, left + w, high)
        d.rect("m1", left, low, left + w, high)
        d.cuts("mcon", left + 100, low + 100, left + w - 100, high - 100, 170, 190)
    for slot in range(first, first + count * (SLOT[0] + SLOT[2]), SLOT[0] + SLOT[2]):
        d.rect("licon", slot, y - 2 * SLOT[1] - 170, slot + SLOT[0], y - SLOT[1] - 170)
        d.rect("licon", slot, y + length + SLOT[1] + 170, slot + SLOT[0], y + length + 2 * SLOT[1] + 170)


def resistor_block(d, x0, y):
    """The array in its own vss ring, signal tracks below it. Every chain starts at the bottom on its
    terminal's track and, with an even count of strips, ends at the bottom, tied down to the ring."""
    assert SEGMENTS % 2 == 0 and (SEGMENTS // 2) % 2 == 0, "RS's halves must meet at the bottom"
    columns, chains = resistor_columns()
    length = nm(SIZES["RT"]["l"]) // SEGMENTS
    assert length * SEGMENTS == nm(SIZES["RT"]["l"]) and all(SIZES[n]["l"] == SIZES["RT"]["l"] for n in TERMINAL)

    # tracks below the array, RS's jumper nearest to it
    track_y, cursor = {}, y + RING + CLEAR
    for net in ("sb", "ss", "st"):
        width = d.track_width(net)
        track_y[net] = cursor + width // 2
        cursor += width + TRACK_SPACE
    jumper_y = cursor + TRACK // 2
    body = cursor + TRACK + 600 + RES_HEAD + OUTER_HEAD
    lower, upper = body - RES_HEAD - OUTER_HEAD, body + length + RES_HEAD + OUTER_HEAD

    left = []
    x = x0 + RING + 3000
    for name, _, w in columns:
        left.append(x)
        x += w + RES_GAP
    x1 = x - RES_GAP + 3000 + RING
    top = upper + CLEAR + RING
    d.inner = (x0, x1)

    for (name, _, w), x in zip(columns, left):
        strip(d, x, body, w, length)
        outer_slots(d, x, body, w, length)
        d.unit("RT/RS/RB", name, x, body, x + w, body + length)
    right = left[-1] + columns[-1][2]
    d.rect("rpm", left[0] - 500, lower - 200, right + 500, upper + 200)
    d.rect("psdm", left[0] - 110, lower - 110, right + 110, upper + 110)
    d.rect("npc", left[0] - 95, lower - 95, right + 95, upper + 95)

    def centre(column):
        return snap(left[column] + columns[column][2] // 2)

    def down(column, to_y):
        d.rect("m1", centre(column) - 200, to_y, centre(column) + 200, lower + 200)

    heads = {"bottom": (lower, body + 80), "top": (body + length - 80, upper)}
    for (name, _), path in chains.items():
        for k, (a, b) in enumerate(zip(path, path[1:])):
            low, high = heads["top" if k % 2 == 0 else "bottom"]
            a, b = sorted((a, b))
            if b == a + 1:
                d.rect("m1", left[a], low, left[b] + columns[b][2], high)
                continue
            assert k % 2 == 1, f"{name}: a jumper must join bottom heads"
            for column in (a, b):
                down(column, jumper_y - TRACK // 2 - 50)
                d.via1(centre(column), jumper_y, TRACK)
            d.rect("m2", centre(a) - 200, jumper_y - TRACK // 2, centre(b) + 200, jumper_y + TRACK // 2)

        # terminal at the first strip, vss at the last one through the ring's bottom tap
        net = TERMINAL[name]
        width = d.track_width(net)
        down(path[0], track_y[net] - width // 2 - 50)
        d.via1(centre(path[0]), track_y[net], width)
        down(path[-1], y)

    # end strips tied to the ring at both heads
    for low, high in heads.values():
        d.rect("m1", x0, low, left[0] + columns[0][2], high)
        d.rect("m1", left[-1], low, x1, high)

    for net, ty in track_y.items():
        d.track(net, ty)
    guard_ring(d, x0, y, x1, top, "vss", well=False)
    return x1, top


# MIM

def mim(d, x0, foot, ring_track, out_x, strap_y):
    """capm over a third-metal plate on vss, which reaches down over the vss track at the top of the
    ring below and joins it through via2. The top plate's via3 grid and fourth metal go to out's
    trunk by a strap. Returns the plate's top."""
    side = nm(CAP)
    cx0, cy0 = x0 + PLATE, foot + 2 * PLATE + RING
    d.rect("m3", x0, foot, cx0 + side + PLATE, cy0 + side + PLATE)
    d.cuts("via2", x0 + 100, ring_track - RING // 2 + 60, cx0 + side + PLATE - 100, ring_track + RING // 2 - 60,
           200, 200)
    d.rect("capm", cx0, cy0, cx0 + side, cy0 + side)
    d.cuts("via3", cx0 + PLATE, cy0 + PLATE, cx0 + side - PLATE, cy0 + side - PLATE, 200, 1800)
    d.rect("m4", cx0 + 500, cy0 + 500, cx0 + side - 500, cy0 + side - 500)

    assert cy0 + 500 <= strap_y - STRAP // 2 and strap_y + STRAP // 2 <= cy0 + side - 500
    half = d.trunk_width("out") // 2
    d.rect("m4", out_x - half - 200, strap_y - STRAP // 2, cx0 + 500, strap_y + STRAP // 2)
    d.cuts("via3", out_x - half + 100, strap_y - STRAP // 2 + 100, out_x + half - 100, strap_y + STRAP // 2 - 100,
           200, 200)
    return cy0 + side + PLATE


def build():
    trunk_width = lambda net: TRUNK_WIDTH.get(net, TRUNK)
    trunks_across = sum(map(trunk_width, CHANNEL)) + TRUNK_SPACE * (len(CHANNEL) - 1)
    channel = snap(CHANNEL_GAP + trunks_across + 1000) // 10 * 10
    trunks, cursor = {}, channel - CHANNEL_GAP
    for net in CHANNEL:
        trunks[net] = [cursor - trunk_width(net) // 2]
        cursor -= trunk_width(net) + TRUNK_SPACE
    d = Drawing("rebar_follower", (0, 0), trunks, wide=WIDE_NETS, trunk_widths=TRUNK_WIDTH)

    def ring_width(rows):
        return snap(max(row_width(row) for _, row in rows) + 2 * (RING + CLEAR) + 1000) // 10 * 10

    # resistors at the bottom, then the tail and the pair, then the mirror with the MIM beside it
    x0 = channel
    right, y = resistor_block(d, x0, 0)

    nmos = [tail_row(), pair_row()]
    width = ring_width(nmos)
    d.inner = (x0, x0 + width)
    base = y + BLOCK_GAP
    y = mos_block(d, x0 + width // 2, base, width, nmos, "vss", well=False, lvt=False)
    tie_inner_dummies(d, x0 + width // 2, base, nmos[0][1])
    nmos_right, nmos_top = x0 + width, y
    right = max(right, nmos_right)

    # The diode's fingers are narrower than the tail's, so they and their dummies are checked as a
    # set of their own.
    diode_height = nm(SIZES["MB"]["w"]) // SIZES["MB"]["fingers"]
    d.units = [("MB" if array == "MT/MS" and box.height() == diode_height else array, name, box)
               for array, name, box in d.units]

    pmos = [mirror_row()]
    width = ring_width(pmos)
    d.inner = (x0, x0 + width)
    top = mos_block(d, x0 + width // 2, y + BLOCK_GAP, width, pmos, "vdd", well=True)

    mim_x = nmos_right - RING - 300 - 2 * PLATE - nm(CAP)
    assert mim_x > x0 + width + 2000, "no room for the MIM beside the mirror"
    strap_y = top + 1000 + STRAP // 2
    plate_top = mim(d, mim_x, nmos_top - RING, nmos_top - RING // 2, trunks["out"][0], strap_y)
    check_matching(d)

    edge, floor = max(top, plate_top, strap_y + STRAP // 2) + 2000, -2000
    d.trunks_up(PORTS, edge)
    d.rect("boundary", 0, floor, right + 2000, edge)
    return d


if __name__ == "__main__":
    main(build, __doc__)
