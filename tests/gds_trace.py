"""Read a drawn block back from its GDS: nets, devices in their rows, metal cover and via cuts."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "m3_label": (70, 5),
    "capm": (89, 44), "via3": (70, 44), "m4": (71, 20),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {"licon": ("diff", "tap", "poly"), "mcon": ("li",), "via": ("m1",), "via2": ("m2",), "via3": ("m3", "capm")}
UPPER = {"licon": "li", "mcon": "m1", "via": "m2", "via2": "m3", "via3": "m4"}
KINDS = {"pfet": "pfet", "nfet": "nfet", "res": "res", "cap_mim": "cap"}
BUCKET = 5000


class TraceError(Exception):
    pass


@dataclass
class Row:
    kind: str                     # "mos" or "res"
    bottom: int
    labels: list = field(default_factory=list)
    boxes: list = field(default_factory=list)


@dataclass
class Via:
    layer: str
    net: str
    cuts: int
    where: tuple


def read_schematic(path):
    """Devices of the one subcircuit: name, kind and nets in SPICE order, ports."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    ports, devices = None, []
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            ports = tokens[2:]
        elif tokens[0][0] in "xX":
            model = next(k for k, token in enumerate(tokens) if token.startswith("sky130_fd_pr__"))
            kind = next((kind for key, kind in KINDS.items() if key in tokens[model]), None)
            if kind is None:
                raise TraceError(f"{path}: no device kind for {tokens[model]}")
            devices.append((tokens[0][1:], kind, tokens[1:model]))
    if ports is None or not devices:
        raise TraceError(f"{path}: no subcircuit with devices")
    return ports, devices


class Trace:
    metals = METALS

    def __init__(self, gds, schematic):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()
        self.flat = {name: db.Region(self.top.begin_shapes_rec(self.layout.layer(*spec)))
                     for name, spec in LAYERS.items() if name != "m3_label"}
        self._connect()
        self._devices()
        self._name(*read_schematic(schematic))
        self._rows()
        self._vias()

    # nets

    def _connect(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layer = {name: l2n.make_layer(self.layout.layer(*LAYERS[name]), name)
                 for name in ("diff", "tap", "poly", "polyres", "licon", "li", "mcon", "m1", "via", "m2", "via2", "m3",
                              "via3", "capm", "m4")}
        sd = layer["diff"] - layer["poly"]
        wire = layer["poly"] - layer["polyres"]
        l2n.register(sd, "sd")
        l2n.register(wire, "poly_wire")
        labels = l2n.make_text_layer(self.layout.layer(*LAYERS["m3_label"]), "m3_label")
        for lower in (sd, layer["tap"], wire):
            l2n.connect(lower)
            l2n.connect(lower, layer["licon"])
        chain = ["licon", "li", "mcon", "m1", "via", "m2", "via2", "m3"]
        for name in chain:
            l2n.connect(layer[name])
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(layer[lower], layer[upper])
        l2n.connect(layer["m3"], labels)

        # A via3 cut over capm lands on the MIM's top plate, not on the third metal under it.
        on_plate, on_m3 = layer["via3"] & layer["capm"], layer["via3"] - layer["capm"]
        l2n.register(on_plate, "via3_plate")
        l2n.register(on_m3, "via3_m3")
        for name in ("capm", "m4"):
            l2n.connect(layer[name])
        for cut, lower in ((on_m3, layer["m3"]), (on_plate, layer["capm"])):
            l2n.connect(cut)
            l2n.connect(lower, cut)
            l2n.connect(cut, layer["m4"])
        l2n.extract_netlist()
        self.l2n, self.probe_layers = l2n, dict(layer, sd=sd, poly_wire=wire)

    def net_at(self, layer, x, y):
        net = self.l2n.probe_net(self.probe_layers[layer], db.Point(x, y))
        if net is None:
            raise TraceError(f"nothing on {layer} at ({x}, {y})")
        return net.expanded_name()

    # devices

    def _devices(self):
        gates = (self.flat["diff"] & self.flat["poly"]).merged()
        pmos = {polygon.bbox() for polygon in gates.inside(self.flat["nwell"]).each()}
        self.fingers = []
        for polygon in gates.each():
            box = polygon.bbox()
            y = box.center().y
            nets = (self.net_at("poly_wire", box.center().x, y),
                    self.net_at("sd", box.left - 50, y), self.net_at("sd", box.right + 50, y))
            self.fingers.append(dict(kind="pfet" if box in pmos else "nfet", box=box, gate=nets[0], ends=nets[1:],
                                     dummy=len(set(nets)) == 1, device=None))
        self.strips = []
        for polygon in self.flat["polyres"].merged().each():
            box = polygon.bbox()
            x = box.center().x
            ends = (self.net_at("poly_wire", x, box.bottom - 100), self.net_at("poly_wire", x, box.top + 100))
            self.strips.append(dict(kind="res", box=box, ends=ends, dummy=ends[0] == ends[1], device=None))
        if not self.fingers or not self.strips:
            raise TraceError("no transistor or no resistor found")

        # MIM: top plate first, then the third metal under it
        self.caps = []
        for polygon in self.flat["capm"].merged().each():
            box = polygon.bbox()
            x, y = box.center().x, box.center().y
            self.caps.append(dict(kind="cap", box=box, ends=(self.net_at("capm", x, y), self.net_at("m3", x, y)),
                                  device=None))

    def _chains(self):
        """Series strips joined through a net that nothing else touches become one resistor."""
        ends, terminals = {}, set()
        for finger in self.fingers:
            terminals |= {finger["gate"], *finger["ends"]}
        for cap in self.caps:
            terminals |= set(cap["ends"])
        for strip in self.strips:
            if not strip["dummy"]:
                for net in strip["ends"]:
                    ends[net] = ends.get(net, 0) + 1

        def inner(net):
            return ends[net] == 2 and net not in terminals and net.startswith("$")

        chains = []
        for strip in (s for s in self.strips if not s["dummy"]):
            chain = dict(kind="res", strips=[strip], nets=set(strip["ends"]), device=None)
            for other in [c for c in chains if any(inner(n) and n in c["nets"] for n in strip["ends"])]:
                chains.remove(other)
                chain["strips"] += other["strips"]
                chain["nets"] |= other["nets"]
            chains.append(chain)
        for chain in chains:
            outer = [n for s in chain["strips"] for n in s["ends"] if not inner(n)]
            if len(outer) != 2:
                raise TraceError(f"resistor chain with ends {outer}")
            chain["ends"] = tuple(outer)
        return chains

    def _name(self, ports, devices):
        """Give every layout net its schematic name, device by device, from the labelled ports."""
        names = {n for f in self.fingers for n in (f["gate"], *f["ends"])}
        names |= {n for s in self.strips + self.caps for n in s["ends"]}
        missing = [port for port in ports if port not in names]
        if missing:
            raise TraceError(f"ports without a label: {missing}")
        mapping = {port: port for port in ports}
        items = [f for f in self.fingers if not f["dummy"]] + self._chains() + self.caps

        def bind(pairs):
            new = {}
            taken = set(mapping.values())
            for schematic, layout in pairs:
                known = mapping.get(schematic, new.get(schematic))
                if known is not None:
                    if known != layout:
                        return None
                elif layout in taken or layout in new.values():
                    return None
                else:
                    new[schematic] = layout
            return new

        pending = list(devices)
        while pending:
            progress = False
            for device in list(pending):
                name, kind, nets = device
                if kind == "cap":
                    (top, bottom), options = nets[:2], lambda i: [[(top, i["ends"][0]), (bottom, i["ends"][1])]]
                elif kind == "res":
                    (a, b), options = nets[:2], lambda i: [[(a, i["ends"][0]), (b, i["ends"][1])],
                                                          [(a, i["ends"][1]), (b, i["ends"][0])]]
                else:
                    (drain, gate, source), options = nets[:3], lambda i: [
                        [(gate, i["gate"]), (drain, i["ends"][0]), (source, i["ends"][1])],
                        [(gate, i["gate"]), (drain, i["ends"][1]), (source, i["ends"][0])]]
                found, bindings = [], set()
                for item in items:
                    if item["kind"] != kind or item["device"] is not None:
                        continue
                    results = [bind(option) for option in options(item)]
                    results = {frozenset(r.items()) for r in results if r is not None}
                    if results:
                        found.append(item)
                        bindings |= results
                if found and len(bindings) == 1:
                    mapping.update(dict(bindings.pop()))
                    for item in found:
                        item["device"] = name
                    pending.remove(device)
                    progress = True
            if not progress:
                raise TraceError(f"devices not found in the layout: {[d[0] for d in pending]}")
        left = [item for item in items if item["device"] is None]
        if left:
            raise TraceError(f"{len(left)} layout devices match no schematic device")
        self.nets = {layout: schematic for schematic, layout in mapping.items()}
        for item in items:
            for strip in item.get("strips", []):
                strip["device"] = item["device"]

    # rows, cover and cuts

    def _rows(self):
        """Fingers in rows by their diffusion band, strips by their array (rpm) and body band."""
        rows = {}
        for finger in self.fingers:
            box = finger["box"]
            rows.setdefault(("mos", box.bottom, box.top), []).append(finger)
        arrays = list(self.flat["rpm"].merged().each())
        for strip in self.strips:
            box = strip["box"]
            array = next((k for k, p in enumerate(arrays) if p.bbox().contains(box.center())), None)
            if array is None:
                raise TraceError(f"resistor body at {box} lies in no rpm array")
            rows.setdefault(("res", box.bottom, box.top, array), []).append(strip)
        self.rows = []
        for key in sorted(rows, key=lambda k: (k[1], k[3] if len(k) > 3 else 0)):
            members = sorted(rows[key], key=lambda m: m["box"].left)
            self.rows.append(Row(kind=key[0], bottom=key[1],
                                 labels=["dummy" if m["dummy"] else m["device"] for m in members],
                                 boxes=[m["box"] for m in members]))

    def cover(self, row):
        """Share of each device's gate or body area in the row under each metal."""
        result = {}
        for label in dict.fromkeys(row.labels):
            if label == "dummy":
                continue
            region = db.Region()
            for box, other in zip(row.boxes, row.labels):
                if other == label:
                    region.insert(box)
            area = region.area()
            result[label] = {metal: (self.flat[metal] & region).area() / area for metal in METALS}
        return result

    def mim_clashes(self):
        """Gates, resistor bodies and diffusion that lie under a MIM."""
        under = {"gate": self.flat["diff"] & self.flat["poly"], "resistor body": self.flat["polyres"],
                 "diffusion": self.flat["diff"]}
        return [f"{what} under the MIM at {cap['box']}" for cap in self.caps for what, region in under.items()
                if not (region & db.Region(cap["box"])).is_empty()]

    def _vias(self):
        """A via is the cuts inside one overlap of the metal below and the metal above."""
        self.vias = []
        for cut, lowers in CUTS.items():
            lower = db.Region()
            for name in lowers:
                lower += self.flat[name]
            sites = list((lower & self.flat[UPPER[cut]]).merged().each())
            grid = {}
            for index, polygon in enumerate(sites):
                box = polygon.bbox()
                for gx in range(box.left // BUCKET, box.right // BUCKET + 1):
                    for gy in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                        grid.setdefault((gx, gy), []).append(index)
            counts, found = [0] * len(sites), [None] * len(sites)
            for polygon in self.flat[cut].each():
                centre = polygon.bbox().center()
                for index in grid.get((centre.x // BUCKET, centre.y // BUCKET), []):
                    if sites[index].inside(centre):
                        counts[index] += 1
                        found[index] = found[index] or centre
                        break
                else:
                    raise TraceError(f"{cut} cut at {centre} lies outside its metals")
            for count, centre in zip(counts, found):
                if count:
                    net = self.net_at(UPPER[cut], centre.x, centre.y)
                    self.vias.append(Via(cut, self.nets.get(net, net), count, (centre.x, centre.y)))
