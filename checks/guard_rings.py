#!/usr/bin/env python3
import os
import re
import sys

try:
    import klayout.db as db
except ImportError as problem:
    print(f"guard_rings: the klayout Python module is missing ({problem})")
    sys.exit(1)

RULES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tiles", "rules.tcl")

# GDS layers as Magic writes them with the sky130A tech file
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABELS = {  # label and pin purposes of each conductor
    "li": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
    "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)],
    "met4": [(71, 5), (71, 16)],
}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3"]

# Each gate type wants its own ring kind and rail.
WANTS = {
    "nfet": {"kind": "p", "net": "vss"},
    "pfet": {"kind": "n", "net": "vdd"},
}


class Unchecked(Exception):
    """A file that cannot be checked; the message is the whole report line."""


# RULE VALUE

# The kit's Magic DRC deck gives 15.0 um for LU.2 (n-diffusion to p-tap) and for LU.3 (p-diffusion
# to n-tap). It grows its taps square, as the sizing below does.
def latchup_distance():
    try:
        with open(RULES) as handle:
            text = handle.read()
    except OSError as problem:
        raise Unchecked(f"guard_rings: cannot read the rule table {RULES}: {problem.strerror}")
    entries = re.findall(r"^[ \t]*latchup\.distance\b(.*)$", text, re.MULTILINE)
    if len(entries) != 1:
        raise Unchecked(f"guard_rings: the rule table {RULES} holds {len(entries)} latchup.distance entries, expected one")
    fields = entries[0].split()
    if len(fields) != 2 or not re.fullmatch(r"(0|[1-9][0-9]*)(\.[0-9]+)?", fields[0]) or float(fields[0]) <= 0:
        raise Unchecked(f"guard_rings: the latchup.distance entry of {RULES} must be a distance in um and a kit rule, "
                        f"got \"{entries[0].strip()}\"")
    return float(fields[0])


# LAYOUT

def read_top(path):
    if not os.path.isfile(path):
        raise Unchecked(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        lines = str(problem).strip().splitlines() or ["no reason given"]
        first = re.sub(r" in Layout\.read$", "", lines[0])
        raise Unchecked(f"{path}: cannot read it as a layout: {first}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise Unchecked(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def layer_index(layout, pair):
    index = layout.find_layer(*pair)
    if index is None:
        index = layout.layer(*pair)
    return index


def region(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layer_index(layout, pair))).merged()


def label_texts(layout, top):
    found = set()
    for pairs in LABELS.values():
        for pair in pairs:
            for text in db.Texts(top.begin_shapes_rec(layer_index(layout, pair))).each():
                found.add(text.string)
    return found


# CONNECTIVITY

class Nets:
    def __init__(self, layout, top):
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        made = {}
        for name in ["tap", "nsdm", "psdm", "poly", "licon", "via3", "met4", "capm"] + STACK:
            made[name] = self.netlist.make_layer(layer_index(layout, LAYERS[name]), name)
        self.taps = {"p": made["tap"] & made["psdm"], "n": made["tap"] & made["nsdm"]}
        for kind, taps in self.taps.items():
            self.netlist.register(taps, f"{kind}tap")
            self.netlist.connect(taps)
            self.netlist.connect(taps, made["licon"])
        for name in ["poly", "licon"] + STACK:
            self.netlist.connect(made[name])
        self.netlist.connect(made["poly"], made["licon"])
        self.netlist.connect(made["licon"], made["li"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.netlist.connect(made[lower], made[upper])

        # A via3 on a MIM top plate lands on the plate, not on the met3 bottom plate beneath it.
        plate_cuts = made["via3"] & made["capm"]
        metal_cuts = made["via3"] - made["capm"]
        for name, cuts in (("plate_cuts", plate_cuts), ("metal_cuts", metal_cuts)):
            self.netlist.register(cuts, name)
        for name in ("met4", "capm"):
            self.netlist.connect(made[name])
        self.netlist.connect(made["met3"], metal_cuts)
        self.netlist.connect(metal_cuts, made["met4"])
        self.netlist.connect(made["capm"], plate_cuts)
        self.netlist.connect(plate_cuts, made["met4"])
        for conductor, pairs in LABELS.items():
            for pair in pairs:
                texts = self.netlist.make_text_layer(layer_index(layout, pair), f"{conductor}_{pair[1]}")
                self.netlist.connect(made[conductor], texts)
        self.netlist.extract_netlist()

    def names(self, kind, polygon):
        """Label names of the net of a tap polygon, empty for an unlabelled net."""
        points = list(polygon.decompose_convex()[0].each_point())
        inside = db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))
        net = self.netlist.probe_net(self.taps[kind], inside)
        if net is None or not net.name:
            return []
        return net.name.split(",")


# RINGS

class Ring:
    def __init__(self, kind, polygon, hole):
        self.kind = kind
        self.polygon = polygon
        self.shape = db.Region(polygon)
        self.hole = hole
        self.labels = None

    def surrounds(self, gate):
        if not gate.bbox().inside(self.hole.bbox()):
            return False
        return (db.Region(gate) - db.Region(self.hole)).is_empty()

    def reaches(self, gate, distance):
        return (db.Region(gate) - self.shape.sized(distance)).is_empty()

    def distance(self, gate):
        """Least sizing in dbu that covers the whole gate."""
        low = 0
        high = max(self.hole.bbox().width(), self.hole.bbox().height())
        while low < high:
            middle = (low + high) // 2
            if self.reaches(gate, middle):
                high = middle
            else:
                low = middle + 1
        return low


def find_rings(taps):
    rings = []
    for kind, shapes in taps.items():
        for polygon in shapes.each():
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                rings.append(Ring(kind, polygon, hole))
    return rings


# GATE VERDICT

def judge(gate, device, rings, well, nets, limit, dbu):
    """The reason a gate fails, or None. Of several rings around a gate, the one that meets the most
    conditions speaks, and of equals the nearest."""
    wants = WANTS[device]
    kind = wants["kind"]
    around = [ring for ring in rings if ring.surrounds(gate)]
    if not around:
        return f"no closed {kind}+ tap ring around it"
    best = None
    for ring in around:
        stage = 0
        reach = None
        if ring.kind == kind:
            stage = 1
            if well is None or (ring.shape - well).is_empty():
                stage = 2
                reach = ring.distance(gate)
                if reach <= limit:
                    stage = 3
                    if ring.labels is None:
                        ring.labels = nets.names(ring.kind, ring.polygon)
                    if ring.labels == [wants["net"]]:
                        return None
        rank = (stage, -(reach if reach is not None else 0))
        if best is None or rank > best[0]:
            best = (rank, ring, reach)
    (stage, _), ring, reach = best
    if stage == 0:
        other = "an n+" if kind == "p" else "a p+"
        return f"no closed {kind}+ tap ring around it, only {other} one"
    if stage == 1:
        return f"the {kind}+ tap ring around it is not in the gate's n-well"
    if stage == 2:
        return (f"the nearest {kind}+ tap ring leaves part of the gate {reach * dbu:.3f} um from it, "
                f"over the latch-up distance of {limit * dbu:g} um")
    net = ",".join(ring.labels) if ring.labels else ""
    where = f"on net {net}" if net else "on an unlabelled net"
    return f"the {kind}+ tap ring around it is {where}, not {wants['net']}"


def check_file(path, distance):
    layout, top = read_top(path)
    dbu = layout.dbu
    limit = int(round(distance / dbu))

    shapes = {name: region(layout, top, pair) for name, pair in LAYERS.items()}
    gates = shapes["poly"] & shapes["diff"]
    if gates.is_empty():
        raise Unchecked(f"{path}: no gate (poly over diff) to check")
    nwell = shapes["nwell"]
    taps = {"p": shapes["tap"] & shapes["psdm"], "n": shapes["tap"] & shapes["nsdm"]}
    rings = find_rings(taps)

    # GATE TYPES
    found = {"nfet": [], "pfet": []}
    partial = []
    for gate in gates.each():
        alone = db.Region(gate)
        if (alone - nwell).is_empty():
            found["pfet"].append(gate)
        elif (alone & nwell).is_empty():
            found["nfet"].append(gate)
        else:
            partial.append(gate)

    labels = label_texts(layout, top)
    for device, gate_list in found.items():
        net = WANTS[device]["net"]
        if gate_list and net not in labels:
            count = f"1 {device} gate needs" if len(gate_list) == 1 else f"{len(gate_list)} {device} gates need"
            raise Unchecked(f"{path}: no {net} label, which the {WANTS[device]['kind']}+ rings of {count}")
    nets = Nets(layout, top)

    # VERDICTS
    failures = []
    for gate in partial:
        failures.append((gate, "partial", "it lies partly inside an n-well"))
    for device, gate_list in found.items():
        for gate in gate_list:
            well = None
            if device == "pfet":
                well = nwell.interacting(db.Region(gate))
            reason = judge(gate, device, rings, well, nets, limit, dbu)
            if reason:
                failures.append((gate, device, reason))

    total = len(found["nfet"]) + len(found["pfet"]) + len(partial)
    lines = []
    for gate, device, reason in sorted(failures, key=lambda item: (item[0].bbox().center().x, item[0].bbox().center().y)):
        center = gate.bbox().center()
        name = "gate" if device == "partial" else f"{device} gate"
        lines.append(f"{path}: {name} at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um: {reason}")
    if failures:
        lines.append(f"{path}: {len(failures)} of {total} gates fail")
    else:
        count = "1 gate" if total == 1 else f"{total} gates"
        lines.append(f"{path}: {count} ({len(found['nfet'])} nfet, {len(found['pfet'])} pfet), every gate inside its ring")
    return lines, not failures


def main(paths):
    if not paths:
        print("usage: guard_rings.py FILE.gds [FILE.gds ...]")
        return 2
    try:
        distance = latchup_distance()
    except Unchecked as problem:
        print(problem)
        return 1
    passed = True
    for path in paths:
        try:
            lines, good = check_file(path, distance)
        except Unchecked as problem:
            lines, good = [str(problem)], False
        except Exception as problem:
            lines, good = [f"{path}: check stopped: {type(problem).__name__}: {problem}"], False
        for line in lines:
            print(line)
        passed = passed and good
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
