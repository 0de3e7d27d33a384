import os
import sys

import klayout.db as db

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(TECH, "python"))
sys.path.append(os.path.join(TECH, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

PITCH = 0.6
WIRE = 0.3
PAD = 0.29
RESISTOR_PITCH = 1.9
CELLS = 7
# the left edge's substrate tie, more than 1 um from the n-wells, which start at x = -0.31
TIE_X = -2.2


def u(value):
    return int(round(value * 1000))


def size(value):
    return f"{value:g}u"


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
        shapes.insert(db.Box(u(min(x1, x2)), u(min(y1, y2)), u(max(x1, x2)), u(max(y1, y2))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via1(self, x, y):
        self.square("Metal1", x, y, PAD)
        self.square("Via1", x, y, 0.19)
        self.square("Metal2", x, y, PAD)

    def via2(self, x, y):
        self.square("Metal2", x, y, PAD)
        self.square("Via2", x, y, 0.19)
        self.square("Metal3", x, y, PAD)

    def label(self, layer, text, x, y):
        self.square(layer + ".pin", x, y, WIRE)
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer + ".text"]))
        shapes.insert(db.Text(text, db.Trans(db.Point(u(x), u(y)))))

    def device(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})

    def boxes(self, device, layer):
        index = self.layout.layer(*LAYERS[layer])
        found = {(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                 for b in (shape.bbox() for shape in device.each_shape(index))}
        return sorted(found)


class Row:
    """Devices left to right, every terminal wired up into the row's own channel of m2 tracks.

    A flipped row is mirrored, so its channel lies below it.
    """

    def __init__(self, canvas, flip=False, x=0.0):
        self.canvas = canvas
        self.flip = flip
        self.x = x
        self.y0 = 0.0
        self.instances = []
        self.shapes = []
        self.terminals = []
        self.height = 0.0
        self.depth = 0.51
        self.tracks = {}
        self.points = {}
        self.spanning = set()
        self.wells = []
        self.implant = []

    def Y(self, y):
        return self.y0 - y if self.flip else self.y0 + y

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, x1, y1, x2, y2))

    def mos(self, kind, w, l, ng, gate, nets):
        device = self.canvas.device(kind, w=size(w), l=size(l), ng=ng)
        self.instances.append((device, self.x, 0.0))
        finger = w / ng
        strips = self.canvas.boxes(device, "Metal1")
        fingers = self.canvas.boxes(device, "GatPoly")
        right = self.x + max(b[2] for b in self.canvas.boxes(device, "Activ"))
        for index, strip in enumerate(strips):
            self.terminals.append((self.x + (strip[0] + strip[2]) / 2, finger, nets[index % 2]))

        # gate bar under the fingers, contact beside the device
        pad = right + 0.33
        self.box("GatPoly", self.x + fingers[0][0], -0.48, pad + 0.18, -0.18)
        self.box("GatPoly", pad - 0.18, -0.51, pad + 0.18, -0.15)
        self.box("Cont", pad - 0.08, -0.41, pad + 0.08, -0.25)
        self.box("Metal1", pad - 0.13, -0.46, pad + 0.13, -0.2)
        self.terminals.append((pad, -0.46, gate))

        if kind == "pmos":
            self.wells.append((self.x, right))
            self.implant.append((self.x, right, finger))
        self.height = max(self.height, finger + 0.18)
        self.x = pad + 0.33

    def dummy(self, kind, w, l, net):
        self.mos(kind, w, l, 1, net, [net, net])

    def tap(self, kind, net):
        if kind == "ptap1":
            # as tall as the row's devices, so no part of a long finger lies far from a tie (LU.b)
            l = max(self.height - 0.18, 0.78)
            self.instances.append((self.canvas.device(kind, w="0.78u", l=size(l)), self.x, 0.0))
            self.terminals.append((self.x + 0.39, l / 2, net))
            self.x += 1.2
            self.height = max(self.height, 1.0)
        else:
            # ntap1 1 um wide (NBL.a), its buried layer kept inside the one the well generates
            y = max(self.height - 0.18, 1.0) / 2 - 0.5
            self.instances.append((self.canvas.device(kind, w="1u", l="1u"), self.x, y))
            self.terminals.append((self.x + 0.5, y + 0.6, net))
            self.wells.append((self.x, self.x + 2.0))
            self.x += 2.6

    def resistor(self, l, top):
        """rppd of width 1 hanging from y = 0; returns its x"""
        x = self.x
        self.instances.append((self.canvas.device("rppd", w="1u", l=size(l), b=0), x, -l))
        self.terminals.append((x + 0.5, 0.13, top))
        self.height = max(self.height, 0.43)
        self.depth = max(self.depth, l + 0.61)
        self.x += RESISTOR_PITCH
        return x

    def resistor_dummy(self, l, net):
        # both heads joined over the body, so the dummy is a shorted device
        x = self.resistor(l, net)
        self.box("Metal1", x + 0.35, -l - 0.3, x + 0.65, 0.3)

    def resistor_quad(self, l, tops):
        """two resistors in abba halves joined at their lower heads, a dummy at each end"""
        self.resistor_dummy(l, "VDD")
        a, b, c, d = (self.resistor(l, top) for top in tops)
        self.resistor_dummy(l, "VDD")
        self.join_bottom(b, c, l, "Metal1")
        self.join_bottom(a, d, l, "Metal2")

    def join_bottom(self, a, b, l, layer):
        y1, y2 = -l - 0.43, -l - 0.13
        if layer == "Metal1":
            self.box("Metal1", a + 0.02, y1, b + 0.98, y2)
        else:
            self.box("Metal2", a + 0.5, y1 + 0.005, b + 0.5, y2 - 0.005)
            self.shapes.append(("via1", a + 0.5, -l - 0.28))
            self.shapes.append(("via1", b + 0.5, -l - 0.28))

    def channel(self, nets, spanning=()):
        base = self.height + 0.6
        for index, net in enumerate(nets):
            if net:
                self.tracks[net] = base + 0.3 + index * PITCH
        self.spanning = set(spanning)
        self.top = base + 0.3 + len(nets) * PITCH

    def place(self, y0):
        self.y0 = y0
        mirror = db.Trans.M0 if self.flip else db.Trans.R0
        for device, x, y in self.instances:
            trans = db.Trans(mirror, db.Point(u(x), u(self.Y(y))))
            self.canvas.cell.insert(db.CellInstArray(device.cell_index(), trans))
        for shape in self.shapes:
            if shape[0] == "via1":
                self.canvas.via1(shape[1], self.Y(shape[2]))
            else:
                layer, x1, y1, x2, y2 = shape
                self.canvas.box(layer, x1, self.Y(y1), x2, self.Y(y2))

    def track_y(self, net):
        return self.Y(self.tracks[net])

    def reach(self, net, x):
        self.points.setdefault(net, []).append(x)

    def finish(self, width):
        for x, start, net in self.terminals:
            y = self.tracks[net]
            self.canvas.box("Metal1", x - 0.08, self.Y(start), x + 0.08, self.Y(y + PAD / 2))
            self.canvas.via1(x, self.Y(y))
            self.reach(net, x)
        for net, y in self.tracks.items():
            if net in self.spanning:
                x1, x2 = 0.0, width
            else:
                xs = self.points[net]
                x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            self.canvas.box("Metal2", x1, self.Y(y - WIRE / 2), x2, self.Y(y + WIRE / 2))
        if self.wells:
            x1 = min(w[0] for w in self.wells) - 0.31
            x2 = max(w[1] for w in self.wells) + 0.31
            self.canvas.box("NWell", x1, self.Y(-0.31), x2, self.Y(self.height - 0.18 + 0.31))
        if self.implant:
            # one psd over the row, so the gaps between devices do not fall under pSD.b
            x1 = min(i[0] for i in self.implant) - 0.18
            x2 = max(i[1] for i in self.implant) + 0.18
            self.canvas.box("pSD", x1, self.Y(-0.3), x2, self.Y(max(i[2] for i in self.implant) + 0.3))


def gain_rows(canvas):
    switches = Row(canvas)
    switches.dummy("pmos", 4, 0.13, "VDD")
    for load in ["LOADP", "LOADN", "LOADN", "LOADP"]:
        switches.mos("pmos", 4, 0.13, 1, "MODEB", ["VDD", load])
    switches.dummy("pmos", 4, 0.13, "VDD")
    switches.tap("ntap1", "VDD")
    switches.channel(["VDD", "MODEB", "LOADP", "LOADN"], spanning=["VDD", "MODEB"])

    # loads as u-turns of two halves, tops in one line
    loads = Row(canvas)
    long, short = 36.0, 13.5
    loads.resistor_quad(long, ["VDD", "VDD", "LOADN", "LOADP"])
    loads.resistor_quad(short, ["LOADP", "LOADN", "OUTN", "OUTP"])
    loads.channel(["VDD", "LOADP", "LOADN", "OUTP", None, "OUTN"], spanning=["VDD"])

    # input pair abba, each half one 20u finger
    pair = Row(canvas)
    pair.dummy("nmos", 20, 0.3, "VSS")
    for gate, drain in [("INP", "OUTN"), ("INN", "OUTP"), ("INN", "OUTP"), ("INP", "OUTN")]:
        pair.mos("nmos", 20, 0.3, 1, gate, ["TAIL", drain])
    pair.dummy("nmos", 20, 0.3, "VSS")
    pair.tap("ptap1", "VSS")
    pair.channel(["OUTP", None, "OUTN", "TAIL", "INP", None, "INN", "VSS"], spanning=["VSS"])

    # tail in half units, the always-on unit in the middle
    tail = Row(canvas)
    tail.dummy("nmos", 5, 1, "VSS")
    for gate in ["VBNSW"] * 3 + ["VBN"] * 2 + ["VBNSW"] * 3:
        tail.mos("nmos", 5, 1, 1, gate, ["VSS", "TAIL"])
    tail.dummy("nmos", 5, 1, "VSS")
    tail.mos("nmos", 1, 0.13, 1, "MODE", ["VBNSW", "VBN"])
    tail.mos("nmos", 1, 0.13, 1, "MODEB", ["VSS", "VBNSW"])
    tail.tap("ptap1", "VSS")
    tail.channel(["TAIL", "VSS", "VBN", "VBNSW", "MODE", "MODEB"], spanning=["VSS", "VBN", "MODE", "MODEB"])
    return [switches, loads, pair, tail]


def rectifier_rows(canvas):
    # unbalanced pairs 4:1 as a cross-coupled quad of unit fingers
    unit = {"M1": ("OUTP", "TAILA", "BIG"), "M2": ("OUTN", "TAILA", "SMALL"),
            "M3": ("OUTP", "TAILB", "SMALL"), "M4": ("OUTN", "TAILB", "BIG")}
    quad = []
    for flip, order in [(False, ["M1", "M4", "M2", "M4", "M1"]), (True, ["M4", "M1", "M3", "M1", "M4"])]:
        row = Row(canvas, flip)
        row.dummy("nmos", 1, 0.2, "VSS")
        for name in order:
            gate, source, drain = unit[name]
            row.mos("nmos", 1, 0.2, 1, gate, [source, drain])
        row.dummy("nmos", 1, 0.2, "VSS")
        row.tap("ptap1", "VSS")
        row.channel(["BIG", "SMALL", "TAILA", "TAILB", "OUTP", None, "OUTN", "VSS"], spanning=["VSS"])
        quad.append(row)

    # stacked tails, upper devices then lower devices
    # every device from 4 um fingers, the mode 1 units as three of them
    stacks = [("VBFS", 3, "STACKAS", "TAILA"), ("VBF", 1, "STACKA", "TAILA"),
              ("VBF", 1, "STACKB", "TAILB"), ("VBFS", 3, "STACKBS", "TAILB")]
    upper, lower = Row(canvas, True), Row(canvas, True)
    for row in (upper, lower):
        row.dummy("nmos", 4, 1, "VSS")
    for gate, fingers, stack, tail in stacks:
        upper.mos("nmos", 4 * fingers, 1, fingers, gate, [stack, tail])
        lower.mos("nmos", 4 * fingers, 1, fingers, gate, ["VSS", stack])
    for row in (upper, lower):
        row.dummy("nmos", 4, 1, "VSS")
    lower.mos("nmos", 0.5, 0.13, 1, "MODE", ["VBFS", "VBF"])
    lower.mos("nmos", 0.5, 0.13, 1, "MODEB", ["VSS", "VBFS"])
    upper.tap("ptap1", "VSS")
    lower.tap("ptap1", "VSS")
    upper.channel(["TAILA", "TAILB", "STACKA", "STACKB", "STACKAS", "STACKBS", "VBF", "VBFS", "VSS"],
                  spanning=["VBF", "VSS"])
    lower.channel(["STACKA", "STACKB", "STACKAS", "STACKBS", "VBF", "VBFS", "VSS", "MODE", "MODEB"],
                  spanning=["VBF", "VSS", "MODE", "MODEB"])

    mirrors = Row(canvas, True)
    mirrors.dummy("pmos", 8, 1, "VDD")
    mirrors.mos("pmos", 8, 1, 1, "BIG", ["VDD", "SMALL"])
    mirrors.mos("pmos", 32, 1, 4, "BIG", ["VDD", "BIG"])
    mirrors.mos("pmos", 8, 1, 1, "SMALL", ["VDD", "SMALL"])
    mirrors.mos("pmos", 8, 1, 1, "SMALL", ["VDD", "RSUM"])
    mirrors.dummy("pmos", 8, 1, "VDD")
    mirrors.tap("ntap1", "VDD")
    mirrors.channel(["VDD", "BIG", "SMALL", "RSUM"], spanning=["VDD", "RSUM"])
    return quad + [upper, lower, mirrors]


# m3 columns joining a net's tracks in several rows, by row index, with a free slot
# and a free track between the two sides of every output to cut their coupling
VERTICALS = [
    ("LOADP", [0, 1]), ("LOADN", [0, 1]),
    ("OUTP", [1, 2, 4, 5]), ("TAIL", [2, 3]), None, ("OUTN", [1, 2, 4, 5]),
    ("BIG", [4, 5, 8]), ("SMALL", [4, 5, 8]),
    ("TAILA", [4, 5, 6]), ("TAILB", [4, 5, 6]),
    ("STACKA", [6, 7]), ("STACKB", [6, 7]), ("STACKAS", [6, 7]), ("STACKBS", [6, 7]),
    ("VBFS", [6, 7]),
]
JOG = {"P": -1.2, "N": -0.6}
GLOBAL = ["VDD", "VSS", "RSUM", "VBN", "VBF", "MODE", "MODEB"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "RSUM", "VBN", "VBF", "MODE", "MODEB"]


def column(layout):
    cell = layout.create_cell("column")
    canvas = Canvas(layout, cell)
    rows = gain_rows(canvas) + rectifier_rows(canvas)

    # stack top down, each row with its channel
    cursor = 0.0
    for row in rows:
        gap = 1.0 if row.wells else 0.6
        if row.flip:
            row.place(cursor - row.depth - gap)
            cursor = row.y0 - row.top
        else:
            row.place(cursor - row.top)
            cursor = row.y0 - row.depth - gap
    width = round(max(row.x for row in rows) + 1.6, 1)

    for slot, vertical in enumerate(VERTICALS):
        if vertical is None:
            continue
        net, members = vertical
        x = 1.0 + slot * PITCH
        ys = []
        for index in members:
            rows[index].reach(net, x)
            ys.append(rows[index].track_y(net))
            canvas.via2(x, ys[-1])
        canvas.box("Metal3", x - WIRE / 2, min(ys) - PAD / 2, x + WIRE / 2, max(ys) + PAD / 2)

    # cell outputs run on to the next column, whose jog takes them down to its inputs
    pair = rows[2]
    for side, x in JOG.items():
        pair.reach("OUT" + side, width + x)
        pair.reach("IN" + side, x)
        y1, y2 = pair.track_y("OUT" + side), pair.track_y("IN" + side)
        canvas.via2(x, y1)
        canvas.via2(x, y2)
        canvas.box("Metal3", x - WIRE / 2, min(y1, y2) - PAD / 2, x + WIRE / 2, max(y1, y2) + PAD / 2)

    for row in rows:
        row.finish(width)
    return cell, rows, width, cursor


def core(layout):
    top = layout.create_cell("core")
    canvas = Canvas(layout, top)
    cell, rows, width, bottom = column(layout)
    for index in range(CELLS):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(u(index * width), 0))))

    # global nets gathered on m3 spines left of the first column
    spine = {net: -2.4 - index * PITCH for index, net in enumerate(GLOBAL)}
    ends = {}
    for row in rows:
        for net in row.spanning:
            y = row.track_y(net)
            canvas.box("Metal2", spine[net] - PAD / 2, y - WIRE / 2, 0, y + WIRE / 2)
            canvas.via2(spine[net], y)
            ends.setdefault(net, []).append(y)
    for net, ys in ends.items():
        canvas.box("Metal3", spine[net] - WIRE / 2, min(ys) - 0.5, spine[net] + WIRE / 2, max(ys) + 0.5)

    # a substrate tie along the left edge, beside the first column's rows of n devices, which
    # lie farther than 20 um from the ties at their rows' right ends (LU.b); joined to each VSS track
    tied = [row for row in rows if "VSS" in row.spanning]
    ys = [row.track_y("VSS") for row in tied]
    ys += [row.Y(y) for row in tied for y in (0.0, row.height)]
    y1, y2 = min(ys) - 0.4, max(ys) + 0.4
    tie = canvas.device("ptap1", w="0.78u", l=size(round(y2 - y1, 2)))
    top.insert(db.CellInstArray(tie.cell_index(), db.Trans(db.Point(u(TIE_X), u(y1)))))
    for row in tied:
        canvas.via1(TIE_X + 0.39, row.track_y("VSS"))

    # the first column's jogs get the stub that a previous column's outputs would give
    pair = rows[2]
    for side, x in JOG.items():
        y = pair.track_y("OUT" + side)
        canvas.box("Metal2", x - 0.3, y - WIRE / 2, x + 0.3, y + WIRE / 2)

    for port in PORTS:
        if port in spine:
            canvas.label("Metal3", port, spine[port], max(ends[port]))
        elif port.startswith("IN"):
            canvas.label("Metal2", port, JOG[port[-1]], pair.track_y(port))
        else:
            canvas.label("Metal2", port, CELLS * width + JOG[port[-1]], pair.track_y(port))
    return top


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(TECH, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, 1200, 720)


def main(args):
    path = args[0] if args else "build/gds/core.gds"
    if "--png" in args:
        # generated from the gds by this script (make layout-png)
        picture(path, args[args.index("--png") + 1])
        return
    layout = db.Layout()
    layout.dbu = 0.001
    top = core(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"core {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
