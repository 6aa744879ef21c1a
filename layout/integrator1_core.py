# First integrator core, drawn for integrator1_core in cells/integrator1_core.spice (make layout)
import os
import pya

# Every wire is drawn here in one of four roles, so wires never meet by accident:
# Metal2 drops from the transistors to their channel, Metal3 rails along each channel,
# Metal4 trunks at the right-hand edge joining the rails of a net, and Metal4 drops from
# the capacitors. A net is joined only where a via is placed on purpose.

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("integrator1_core")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "Metal4.text": (50, 25)}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


variants = {}


def variant(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return variants[key]


def pcell(name, x, y, **params):
    cell = variant(name, **params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, layer):
    boxes = {(round(s.dbbox().left, 3), round(s.dbbox().bottom, 3), round(s.dbbox().right, 3),
              round(s.dbbox().top, 3)) for s in cell.each_shape(layout.layer(*LAYERS[layer]))}
    return sorted(boxes)


# channels, bottom to top; their rails and the trunks are drawn last
channels = []


# Rails and trunks follow this order, which puts a quiet net between the two outputs
# and between the two summing nodes where one is at hand.
ORDER = "vss outp vdd outn pd sump pdb sumn p1 topp p1b topn p2 botp p2b botn vcm ibias vctl vbcm".split()


def rank(net):
    return (ORDER.index(net), "") if net in ORDER else (len(ORDER), net)


class Channel:
    def __init__(self, nets):
        self.nets = sorted(set(nets), key=rank)
        # An empty slot is left between the two outputs, and between the two summing nodes,
        # because their coupling loads the differential path twice over.
        self.slots = []
        for net in self.nets:
            if self.slots and {self.slots[-1], net} in ({"outp", "outn"}, {"sump", "sumn"}):
                self.slots.append(None)
            self.slots.append(net)
        self.drops = []
        self.pitch = 1.4
        self.height = 0.8 + self.pitch * len(self.slots)
        channels.append(self)

    def place(self, y):
        self.y = y
        return y + self.height

    def rail_y(self, net):
        return self.y + 0.6 + self.pitch * self.slots.index(net)

    def drop(self, net, x, y, layer="Metal2"):
        self.drops.append((net, x, y, layer))
        width = 0.2 if layer == "Metal2" else 0.3
        rail = self.rail_y(net)
        end = rail + 0.15 if rail > y else rail - 0.15
        rect(layer, x - width / 2, y, x + width / 2, end)
        square("Via2" if layer == "Metal2" else "Via3", x, rail, 0.19)


def via1_pad(x, y, below=0.145, above=0.145):
    rect("Metal1", x - 0.105, y - below, x + 0.105, y + above)
    square("Via1", x, y, 0.19)


# transistors

def mos(kind, x, y, w, l, ng, d, g, s, up, down):
    """One PCell: source strips drop to the channel below, drains and gate rise to the one above."""
    cell = pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    strips = [b for b in shapes_of(cell, "Metal1") if b[3] - b[1] > 0.2]
    xs = sorted({round((b[0] + b[2]) / 2, 3) for b in strips})
    bottom = y + min(b[1] for b in strips)
    active_top = max(b[3] for b in shapes_of(cell, "Activ"))
    t = y + max(max(b[3] for b in strips), active_top)
    gates = shapes_of(cell, "GatPoly")
    poly_top = y + min(b[3] for b in gates)

    for index, sx in enumerate(xs):
        sx += x
        if index % 2 == 0:
            # pads reach past short strips to keep the Metal1 area
            via1_pad(sx, bottom + 0.065, below=0.3)
            down.drop(s, sx, bottom + 0.21)
        else:
            via1_pad(sx, t - 0.145, below=0.305)
            up.drop(d, sx, t - 0.29)

    # The PCell leaves its gates uncontacted, so a poly bar above the fingers joins them.
    centres = [x + (b[0] + b[2]) / 2 for b in gates]
    rect("GatPoly", min(x + gates[0][0], centres[0] - 0.15), poly_top - 0.05,
         max(x + gates[-1][2], centres[-1] + 0.15), t + 0.52)
    for cx in centres:
        square("Cont", cx, t + 0.35, 0.16)
    rect("Metal1", x + xs[0] - 0.145, t + 0.27, centres[-1] + 0.13, t + 0.43)
    rect("Metal1", x + xs[0] - 0.145, t + 0.245, x + xs[0] + 0.145, t + 0.455)
    square("Via1", x + xs[0], t + 0.35, 0.19)
    up.drop(g, x + xs[0], t + 0.205)
    return x + max(b[2] for b in shapes_of(cell, "Activ"))


def tie_ring(kind, x1, y1, x2, y2, net, down):
    """Substrate or well ties around a row, one um wide, tied to the row's rail below."""
    tap = "ptap1" if kind == "nmos" else "ntap1"
    pcell(tap, x1, y1, w=f"{x2 - x1:.2f}u", l="1u")
    pcell(tap, x1, y2 - 1, w=f"{x2 - x1:.2f}u", l="1u")
    # The sides stop 0.4 um short of the corners, where the PCells' contacts would crowd.
    pcell(tap, x1, y1 + 1.4, w="1u", l=f"{y2 - y1 - 2.8:.2f}u")
    pcell(tap, x2 - 1, y1 + 1.4, w="1u", l=f"{y2 - y1 - 2.8:.2f}u")
    for (a, b, c, e) in [(x1, y1, x2, y1 + 1), (x1, y2 - 1, x2, y2), (x1, y1, x1 + 1, y2), (x2 - 1, y1, x2, y2)]:
        rect("Metal1", a + 0.08, b + 0.08, c - 0.08, e - 0.08)
    via1_pad(x1 + 0.5, y1 + 0.5)
    down.drop(net, x1 + 0.5, y1 + 0.645)
    if kind == "pmos":
        rect("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)


def row_width(kind, devices):
    cells = [variant(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng) for (w, l, ng, *_) in devices]
    return 3.2 + sum(max(b[2] for b in shapes_of(cell, "Activ")) + 0.8 for cell in cells)


def row(y, kind, devices, tie):
    """devices: (w, l, ng, d, g, s) in drawing order; returns the top of the upper channel."""
    # Rows are aligned on the right, next to the trunks, to keep the rails short.
    left = RIGHT - row_width(kind, devices)
    down = Channel([d[5] for d in devices] + [tie])
    up = Channel([d[3] for d in devices] + [d[4] for d in devices])
    y_ring = down.place(y)
    y_dev = y_ring + 2
    height = max(0.3, max(d[0] / d[2] for d in devices))
    y_top = up.place(y_dev + height + 2.2)
    x = left + 2.0
    for (w, l, ng, d, g, s) in devices:
        x = mos(kind, x, y_dev, w, l, ng, d, g, s, up, down) + 0.8
    tie_ring(kind, left, y_ring, round(x + 1.2, 2), y_dev + height + 2.0, tie, down)
    return y_top


def pattern(order, a, b):
    return [a if c == "A" else b for c in order]


# The capacitor array sets the width; everything else is aligned on its right-hand edge.
SIDE = 18.2
COLUMN = SIDE + 1.2 + 7.0
ROW = SIDE + 1.2 + 1.0
x0 = 7.0
RIGHT = x0 + 5 * COLUMN + SIDE + 0.6

# capacitors

def mim(x, y, side, top_net, bottom_net, channel, top_x, bottom_x):
    """One MIM unit; the top plate leaves on TopMetal1 to the left, the bottom plate on a Metal5 tab."""
    pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    yb = y + 0.6
    rect("Metal5", x - 0.6, yb - 0.2, x + bottom_x - 0.25, yb + 0.2)
    square("Via4", x + bottom_x, yb, 0.19)
    rect("Metal5", x + bottom_x - 0.25, yb - 0.25, x + bottom_x + 0.25, yb + 0.25)
    channel.drop(bottom_net, x + bottom_x, yb + 0.1, "Metal4")
    yt = y + side / 2
    rect("TopMetal1", x + top_x - 0.82, yt - 0.82, x + 1, yt + 0.82)
    square("TopVia1", x + top_x, yt, 0.42)
    square("Metal5", x + top_x, yt, 0.7)
    square("Via4", x + top_x, yt, 0.19)
    channel.drop(top_net, x + top_x, yt + 0.1, "Metal4")


# OTA and CMFB rows, bottom to top. The rows with the summing nodes and the outputs lie
# nearest the capacitor array, which keeps their trunks short.
y = 0.0

# PMOS folding sources, interdigitated ABBA
y = row(y, "pmos", pattern("ABBA" * 5, (4, 1, 2, "foldp", "ibias", "vdd"),
                          (4, 1, 2, "foldn", "ibias", "vdd")), "vdd")

# sinks on the common-mode control, interdigitated ABBA so both sides see the same gradient
y = row(y, "nmos", pattern("ABBA" * 4, (2, 3, 2, "sinkp", "vctl", "vss"),
                          (2, 3, 2, "sinkn", "vctl", "vss")), "vss")

# NMOS bias diodes and clamps, then the cascodes in ABBA pairs, whose drains are the outputs,
# next to the trunks
cascodes = pattern("ABBAABBA", (2, 3, 2, "outp", "vcn", "sinkp"), (2, 3, 2, "outn", "vcn", "sinkn"))
bias_n = [(1, 1, 1, "vbn", "vbn", "vss"), (0.5, 0.13, 1, "vbn", "pd", "vss"),
          (1, 2, 1, "vcp", "vbn", "vss"), (1, 3, 1, "vbcm", "vbcm", "vss"),
          (0.5, 0.13, 1, "vbcm", "pd", "vss"), (0.15, 7, 1, "vcn", "vcn", "vss"),
          (0.5, 0.13, 1, "vcn", "pd", "vss")]
y = row(y, "nmos", bias_n + cascodes, "vss")

# bias mirror beside its diode, the clamps, then the PMOS cascodes
y = row(y, "pmos", [(2, 1, 1, "vbn", "ibias", "vdd"), (4, 1, 2, "ibias", "ibias", "vdd"),
                    (2, 2, 1, "vbcm", "ibias", "vdd"), (2, 2, 1, "vcn", "ibias", "vdd"), (0.5, 3, 1, "vcp", "vcp", "vdd"),
                    (0.5, 0.13, 1, "ibias", "pdb", "vdd"), (0.5, 0.13, 1, "vcp", "pdb", "vdd")]
        + pattern("ABBAABBA", (4, 0.7, 2, "outp", "vcp", "foldp"), (4, 0.7, 2, "outn", "vcp", "foldn")), "vdd")

# CMFB switches: cap side on the drain, phase on the gate
switches = [("topap", 1, "vcm"), ("topan", 1, "vcm"), ("botap", 1, "vbcm"), ("botan", 1, "vbcm"),
            ("topap", 2, "outp"), ("topan", 2, "outn"), ("botap", 2, "vctl"), ("botan", 2, "vctl"),
            ("topbp", 2, "vcm"), ("topbn", 2, "vcm"), ("botbp", 2, "vbcm"), ("botbn", 2, "vbcm"),
            ("topbp", 1, "outp"), ("topbn", 1, "outn"), ("botbp", 1, "vctl"), ("botbn", 1, "vctl")]
y = row(y, "pmos", [(1, 0.13, 1, d, f"p{p}b", s) for d, p, s in switches], "vdd")
y = row(y, "nmos", [(0.5, 0.13, 1, d, f"p{p}", s) for d, p, s in switches], "vss")


# CMFB capacitors, 5.6 um units, first port on the top plate, the sensing pair next to the trunks
small = [("topap", "botap"), ("topan", "botan"), ("topbp", "botbp"), ("topbn", "botbn"),
         ("outp", "vctl"), ("outn", "vctl")]
caps = Channel([n for pair in small for n in pair])
y = caps.place(y)
for index, (top_net, bottom_net) in enumerate(small):
    mim(RIGHT - 6.2 - (5 - index) * 11.6, y + 1, 5.6, top_net, bottom_net, caps, -3.0, -1.5)
y += 1 + 5.6 + 2

# tail, then the input pair in common centroid ABBA, each unit two fingers around a shared drain
y = row(y, "nmos", [(20, 1, 20, "tail", "vbn", "vss")]
        + pattern("ABBA", (10, 1, 2, "foldn", "sump", "tail"), (10, 1, 2, "foldp", "sumn", "tail")), "vss")

# Cs1 and Ci1 in one array: the P side fills the outer active columns and the N side the inner ones
# (P N N P). Each Cs1 pair sits at opposite corners of the active rows, top of one column and bottom
# of its twin, so all four groups share the array's centre. A ring of shorted dummies, tied to vss,
# gives every active unit the same neighbours.
nets = {"P": {"Ci": ("sump", "outn"), "Cs": ("topp", "botp")},
        "N": {"Ci": ("sumn", "outp"), "Cs": ("topn", "botn")}}
SAMPLING_ROW = {1: 5, 2: 1, 3: 5, 4: 1}
trunk_x = {"bottom": [-1.4, -2.9], "top": [-4.4, -5.9]}
bus = Channel(["sump", "sumn", "topp", "topn", "outp", "outn", "botp", "botn", "vss"])
y = bus.place(y)
y0 = y + 1.0
for column in range(6):
    for row_index in range(7):
        x = x0 + column * COLUMN
        yc = y0 + row_index * ROW
        pcell("cmim", x, yc, w=f"{SIDE}u", l=f"{SIDE}u")
        yt = yc + SIDE / 2
        dummy = column in (0, 5) or row_index in (0, 6)
        if dummy:
            # top plate through TopVia1 onto its own bottom plate
            rect("Metal5", x - 2.0, yt - 0.4, x - 0.6, yt + 0.4)
            rect("TopMetal1", x - 2.2, yt - 0.82, x + 1, yt + 0.82)
            square("TopVia1", x - 1.4, yt, 0.42)
            if column < 5 and row_index in (0, 6):
                rect("Metal5", x + SIDE + 0.6, yc + 4, x + COLUMN - 0.6, yc + 5)
            if row_index < 6 and column in (0, 5):
                rect("Metal5", x + 4, yc + SIDE + 0.6, x + 5, yc + ROW - 0.6)
            continue
        group = "Cs" if row_index == SAMPLING_ROW[column] else "Ci"
        below = "Cs" if row_index - 1 == SAMPLING_ROW[column] else "Ci"
        if row_index > 1 and group == below:
            # The integrating units of a column are strapped plate to plate, so that only
            # the lowest one needs a trunk.
            rect("Metal5", x + 2, yc - ROW + SIDE + 0.6, x + 3, yc - 0.6)
            rect("TopMetal1", x + 10, yc - ROW + SIDE - 0.28, x + 11.64, yc + 0.28)
            continue
        k = 0 if group == "Ci" else 1
        yb = yc + 2.0
        rect("Metal5", x + trunk_x["bottom"][k] - 0.25, yb - 0.25, x - 0.6, yb + 0.25)
        square("Via4", x + trunk_x["bottom"][k], yb, 0.19)
        rect("TopMetal1", x + trunk_x["top"][k] - 0.82, yt - 0.82, x + 1, yt + 0.82)
        square("TopVia1", x + trunk_x["top"][k], yt, 0.42)
        square("Metal5", x + trunk_x["top"][k], yt, 0.7)
        square("Via4", x + trunk_x["top"][k], yt, 0.19)

        # trunks down to the bus
        side = "P" if column in (1, 4) else "N"
        top_net, bottom_net = nets[side][group]
        bus.drop(bottom_net, x + trunk_x["bottom"][k], yb + 0.25, "Metal4")
        bus.drop(top_net, x + trunk_x["top"][k], yt + 0.15, "Metal4")

# dummies to vss from the bottom left unit
rect("Metal5", x0 - 2.6, y0 + 1.75, x0 - 0.6, y0 + 2.25)
square("Via4", x0 - 2.4, y0 + 2.0, 0.19)
bus.drop("vss", x0 - 2.4, y0 + 2.1, "Metal4")


# rails and trunks at the right-hand edge, one trunk for every net
all_nets = sorted({net for channel in channels for net in channel.nets}, key=rank)
trunk = {net: RIGHT + 2.0 + 1.4 * index for index, net in enumerate(all_nets)}
for channel in channels:
    for net in channel.nets:
        xs = [x for n, x, _, _ in channel.drops if n == net]
        ry = channel.rail_y(net)
        rect("Metal3", min(xs + [trunk[net]]) - 0.2, ry - 0.15, trunk[net] + 0.2, ry + 0.15)
        square("Via3", trunk[net], ry, 0.19)
for net in all_nets:
    ys = [channel.rail_y(net) for channel in channels if net in channel.nets]
    rect("Metal4", trunk[net] - 0.15, min(ys) - 0.5, trunk[net] + 0.15, max(ys) + 0.5)

# port labels on the trunks
PORTS = "topp topn botp botn sump sumn outp outn vcm p1 p1b p2 p2b ibias pd pdb vdd vss".split()
for net in PORTS:
    ys = [channel.rail_y(net) for channel in channels if net in channel.nets]
    top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(pya.DText(net, trunk[net], min(ys)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/integrator1_core.gds")

# picture for the documentation, with -rd image=PATH
if "image" in globals():
    import struct
    import zlib

    view = pya.LayoutView()
    view.load_layout("build/gds/integrator1_core.gds", False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 700, 900)

    # mark the PNG as generated in a tEXt chunk after its header
    text = b"Comment\0Generated by layout/integrator1_core.py (make layout_image)"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(image, "rb") as png:
        data = png.read()
    with open(image, "wb") as png:
        png.write(data[:33] + chunk + data[33:])
