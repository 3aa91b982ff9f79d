#!/usr/bin/env python3
"""Draw rebar_gain_core (input pair and composite loads) from the sky130A layers with klayout.db."""


from sky130_draw import finger as finger_size
from sky130_draw import (CLEAR, RING, TRUNK, TRUNK_SPACE, Drawing, ResistorArray, check_matching, dummy, island, main,
                         mos_block, nm, patterned, resistor_block, resistor_block_width, row_width, snap)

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

CHANNEL_GAP = 1000  # ring to the first trunk
BLOCK_GAP = 2500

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


def trunk_width(net):
    return TRUNK_WIDTH.get(net, TRUNK)


# The core

def finger(name):
    return finger_size(name, SIZES[name])


def pair_rows():
    w, l = finger("MD")
    units, fingers = SIZES["MD"]["units"], SIZES["MD"]["fingers"]
    assert units % 2 == 0 and fingers % 2 == 0, "MD needs an even number of units and of fingers"
    side = {"A": ("inp", "foldn", "MDn"), "B": ("inn", "foldp", "MDp")}
    rows = []
    for row in range(2):
        pattern = "".join("AB" if (group + row) % 2 else "BA" for group in range(units // 2))
        pair = patterned(pattern, side, fingers, "tail", w, l)
        rows.append(("MD", [dummy("vdd", w, l), pair, dummy("vdd", w, l)]))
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
        size = SIZES[first]
        assert size == SIZES[second] and size["segments"] == 2, \
            f"{first}/{second}: the array has one segment of each resistor in each of its two rows"
        terminals = {name: f"s{name[1:]}" for name in names}
        arrays.append(ResistorArray(f"{first}/{second}", names, supply, size["w"], size["l"], terminals))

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

    d = Drawing("rebar_gain_core", (channel + RING + 300, channel + ring - RING - 300), trunks,
                wide=WIDE_NETS, trunk_widths=TRUNK_WIDTH)
    y = 0
    y = mos_block(d, cx, y, ring, nmos, "vss", well=False) + BLOCK_GAP
    y = resistor_block(d, cx, y, ring, arrays) + BLOCK_GAP
    y = mos_block(d, cx, y, ring, pmos, "vdd", well=True) + BLOCK_GAP
    top = mos_block(d, cx, y, ring, pair, "vdd", well=True)
    check_matching(d)

    # vertical third-metal trunks in the channels, ports out at the top edge
    edge, floor = top + 2000, -2000
    d.trunks_up(PORTS, edge)
    d.rect("boundary", 0, floor, width, edge)
    return d


if __name__ == "__main__":
    main(build, __doc__)
