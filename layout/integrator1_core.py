# First integrator core, drawn for integrator1_core in cells/integrator1_core.spice (make layout)
import os
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("integrator1_core")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = [("Via1", 0.19), ("Via2", 0.19), ("Via3", 0.19), ("Via4", 0.19), ("TopVia1", 0.42), ("TopVia2", 0.9)]
PADS = [(0.26, 0.36), (0.4, 0.4), (0.4, 0.4), (0.4, 0.4), (0.8, 0.8), (1.9, 1.9), (2.0, 2.0)]


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, net, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, x, y))


def cut(name, x, y, size=0.19):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, low, high):
    """Stacked vias from metal level low to high (1 = Metal1, 6 = TopMetal1), with landing pads."""
    for level in range(low, high + 1):
        w, h = PADS[level - 1]
        rect(METALS[level - 1], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        if level < high:
            name, size = CUTS[level - 1]
            cut(name, x, y, size)


variants = {}


def device(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(variants[key].cell_index(), pya.DTrans(pya.DVector(x, y))))


# capacitor array

# Five columns by four rows of units in a ring of dummies without corner units. The lower two
# rows are the sump group (Ci from sump to outn, Cs from topn to botn), the upper two the sumn
# group (Ci from sumn to outp, Cs from topp to botp). Each group's two Cs units take the middle
# column, at the centroid of its eight Ci units.
SIDE = 18.2
X = [0.6 + column * (SIDE + 1.8) for column in range(7)]
Y = [0.6]
for gap in (1.8, 5.6, 5.0, 5.6, 1.8):
    Y.append(Y[-1] + SIDE + gap)
for column in range(7):
    for row in range(6):
        if column not in (0, 6) or row not in (0, 5):
            device("cmim", X[column], Y[row], w=f"{SIDE}u", l=f"{SIDE}u")
XO = X[6] + SIDE + 1.6
Y_SUMP, Y_SUMN = Y[1] + SIDE + 2.8, Y[3] + SIDE + 2.8
Y_OUTN, Y_OUTP = Y[2] + SIDE + 1.2, Y[3] - 1.2

# Top plates run in the row gap inside each group, which bottom-plate metal only crosses. The Ci
# plates of each half-group are merged across it, and a trunk passes between the two Cs units and
# the right-hand dummies, then drops to Metal5 for the OTA.
for low, y in ((1, Y_SUMP), (3, Y_SUMN)):
    for first in (1, 4):
        rect("TopMetal1", X[first] + 0.28, Y[low] + SIDE - 0.4, X[first + 1] + SIDE - 0.28, Y[low + 1] + 0.4)
    rect("TopMetal1", X[2] + SIDE - 1, y - 0.82, XO + 2.45, y + 0.82)
    via(XO + 1.5, y, 5, 6)

# Bottom plates run in the column gaps inside each half-group, which top-plate metal only crosses.
# A Metal5 strip merges the four Ci plates and lands in the boundary gap on the group's output
# trunk. The outn trunk stops short of outp's line down to the CMFB.
for low, y, reach, end in ((1, Y_OUTN, Y_OUTN + 0.4, XO + 0.8), (3, Y_OUTP, Y_OUTP - 0.4, XO + 1.8)):
    for first in (1, 4):
        x = X[first] + SIDE + 0.9
        rect("Metal5", x - 0.4, Y[low] - 0.6, x + 0.4, Y[low + 1] + SIDE + 0.6)
        rect("Metal5", x - 0.6, Y[low + 1] + SIDE if low == 1 else Y[low] - 0.6, x + 0.6, reach)
        for dx in (-0.21, 0.21):
            cut("Via4", x + dx, y)
    rect("Metal4", X[1] + SIDE + 0.3, y - 0.3, end, y + 0.3)
    cut("Via3", XO, y)

# Cs plates leave through the middle column, top plates on TopMetal2 over the units and bottom
# plates on Metal4 under them, each to the array's nearer edge.
xc = X[3] + SIDE / 2
for net_top, net_bottom, (inner, outer), edge, sign in (("topn", "botn", (2, 1), 0.0, -1),
                                                        ("topp", "botp", (3, 4), Y[5] + SIDE + 0.6, 1)):
    for row in (inner, outer):
        via(xc, Y[row] + SIDE / 2, 6, 7)
    rect("TopMetal2", xc - 1.0, Y[inner] + SIDE / 2 - sign, xc + 1.0, edge)
    rims = (Y[inner] + SIDE / 2 - sign * (SIDE / 2 + 0.3), Y[outer] + SIDE / 2 + sign * (SIDE / 2 + 0.3))
    for y in rims:
        for dx in (-0.25, 0.25):
            cut("Via4", xc + dx, y)
    rect("Metal4", xc - 0.5, rims[0] - sign * 0.3, xc + 0.5, edge)
    label("TopMetal2", net_top, xc, edge - sign * 0.5)
    label("Metal4", net_bottom, xc, edge - sign * 0.5)

# Neighbouring dummies are merged on Metal5 and TopMetal1, except in the right-hand column, where
# narrow Metal5 straps cross the trunks and one TopVia1 ties the middle pair's top plates.
for row in (0, 5):
    for column in range(1, 5):
        rect("Metal5", X[column] + SIDE, Y[row] - 0.6, X[column + 1], Y[row] + SIDE + 0.6)
        rect("TopMetal1", X[column] + SIDE - 0.3, Y[row] + 0.28, X[column + 1] + 0.3, Y[row] + SIDE - 0.28)
for row in range(1, 4):
    rect("Metal5", X[0] - 0.6, Y[row] + SIDE, X[0] + SIDE + 0.6, Y[row + 1])
    rect("TopMetal1", X[0] + 0.28, Y[row] + SIDE - 0.3, X[0] + SIDE - 0.28, Y[row + 1] + 0.3)
    rect("Metal5", X[6] + SIDE - 1.0, Y[row] + SIDE, X[6] + SIDE, Y[row + 1])
rect("TopMetal1", X[6] + 0.28, Y[2] + SIDE - 0.3, X[6] + SIDE - 0.28, Y[3] + 0.3)
via(X[6] + SIDE - 0.5, (Y_OUTN + Y_OUTP) / 2, 5, 6)
# corner links and top plate ties
corners = [(a, b) for a in ((X[0] + SIDE, 1), (X[6], -1)) for b in ((Y[0] + SIDE, 1), (Y[5], -1))]
for (px, sx), (py, sy) in corners:
    rect("Metal5", px - sx * 10.2, py - sy * 10.2, px + sx * 1.3, py + sy * 0.6)
    rect("Metal5", px - sx * 10.2, py - sy * 10.2, px + sx * 0.6, py + sy * 1.3)
    rect("TopMetal1", px - sx * 10.2, py - sy * 10.2, px + sx * 2.8, py - sy * 0.28)
    rect("TopMetal1", px - sx * 10.2, py - sy * 10.2, px - sx * 0.28, py + sy * 2.8)
    via(px - sx * 6.0, py - sy * 6.0, 5, 6)


# transistors

def finger(kind, x, y, w, l, ng=1):
    """One PCell with its Activ's lower left corner at (x, y): x of its first two strips and first gate."""
    device(kind, x, y, w=f"{w * ng:g}u", l=f"{l:g}u", ng=ng)
    return x + 0.15, x + l + 0.53, x + 0.34 + l / 2


def row(kind, x, y, w, l, pattern):
    """Fingers left to right at one pitch; returns each letter's fingers."""
    fingers = {}
    for index, letter in enumerate(pattern):
        fingers.setdefault(letter, []).append(finger(kind, x + index * (l + 1.18), y, w, l))
    if kind == "pmos":
        rect("pSD", x - 0.18, y - 0.3, x + len(pattern) * (l + 1.18) - 0.32, y + w + 0.3)
    return fingers


def strip(x, y1, y2):
    rect("Metal1", x - 0.08, y1, x + 0.08, y2)


def drop(x, y1, y):
    """A strip extended from y1 to a Metal3 rail at y."""
    strip(x, y1, y)
    via(x, y, 1, 3)


def drop2(x, y1, y):
    """A Metal2 line from a via on a strip at y1 to a Metal3 rail at y."""
    via(x, y1, 1, 2)
    rect("Metal2", x - 0.15, y1, x + 0.15, y)
    via(x, y, 2, 3)


def contact(x, y):
    cut("Cont", x, y, 0.16)
    rect("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def bar(fingers, l, y, x=None):
    """Poly bar joining the gates of fingers, centred at y just past the Activ, contacted at x."""
    xs = [f[2] + sign * l / 2 for f in fingers for sign in (-1, 1)] + ([x - 0.15, x + 0.15] if x else [])
    rect("GatPoly", min(xs), y - 0.2, max(xs), y + 0.2)
    if x:
        contact(x, y)


def gate_pad(f, l, edge, sign):
    """Gate contact past the Activ edge at y = edge, on the side given by sign."""
    rect("GatPoly", f[2] - max(l, 0.3) / 2, edge + sign * 0.1, f[2] + max(l, 0.3) / 2, edge + sign * 0.6)
    contact(f[2], edge + sign * 0.38)
    return edge + sign * 0.38


def diode(x, strip_x, y):
    """A drain strip joined to the gate contact at (x, y)."""
    rect("Metal1", min(strip_x - 0.08, x), y - 0.13, max(strip_x + 0.08, x), y + 0.13)


def tap(kind, x1, y1, x2, y2):
    device("ptap1" if kind == "nmos" else "ntap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")


def dummy_to_tap(f, l, edge, sign, tap_edge):
    """A dummy's strips and gate run to the tap on the side given by sign."""
    y = gate_pad(f, l, edge, sign)
    for x in (f[0], f[1]):
        strip(x, edge, tap_edge + sign * 0.2)
    rect("Metal1", f[2] - 0.13, y, f[2] + 0.13, tap_edge + sign * 0.2)


def dummy_to_spine(f, l, edge, sign, height, x_spine):
    """A dummy's strips and gate joined across its middle and run to a tap beside the row."""
    y = gate_pad(f, l, edge, sign)
    middle = edge - sign * height / 2
    rect("Metal1", min(f[0], x_spine) - 0.08, middle - 0.15, max(f[1], x_spine) + 0.08, middle + 0.15)
    rect("Metal1", f[2] - 0.13, y, f[1] + 0.08, y + sign * 0.18)
    strip(f[1], middle, y + sign * 0.18)


LANE_Y = {}


def lane(net, x, y, level, half=0.15):
    """A line on metal level from x to the net's lane line, and the via up to it."""
    rect(METALS[level - 1], min(x, LANE[net] - 0.2), y - half, max(x, LANE[net] + 0.2), y + half)
    via(LANE[net], y, level, 4)
    LANE_Y.setdefault(net, []).append(y)


# The OTA's cascode rows are stacked at the height of the output trunks, with the input quad to
# their right across a lane of bias lines, the CMFB below and the tail above.
XL = XO + 1.6
WL = 29.0
NETS = "vctl vbcm vcn vcp vbn vbp vdd vss".split()
LANE = {net: XL + WL + 2.4 + 0.8 * index for index, net in enumerate(NETS)}
XR = XL + WL + 9.4
Y_SINKP, Y_SINKN = Y_OUTN - 8.2, Y_OUTN - 9.2
Y_FOLDP, Y_FOLDN = Y_OUTP + 6.0, Y_OUTP + 7.0

# Where two rows meet on a pair of rails, one comes to them on Metal1 and the other on Metal2.
# The patterns and offsets of the stacked rows are chosen so that no drop of one row meets a via
# of the other.

# output, sink and fold rails
for y, x1, x2 in ((Y_OUTN, XO - 0.3, XL + 25.5), (Y_OUTP, XO - 0.3, XL + 25.5), (Y_SINKP, XL, XL + WL),
                  (Y_SINKN, XL, XL + WL), (Y_FOLDP, XL, XR + 8.0), (Y_FOLDN, XL, XR + 8.0)):
    rect("Metal3", x1, y - 0.2, x2, y + 0.2)

# NMOS cascodes, A for XMcnp and B for XMcnn
y = Y_OUTN - 6.9
ncas = row("nmos", XL + 2.32, y, 6, 2, "DABBABAD")
for net, (drain, source) in (("A", (Y_OUTP, Y_SINKP)), ("B", (Y_OUTN, Y_SINKN))):
    for f in ncas[net]:
        drop(f[0], y + 6, drain)
        drop(f[1], y, source)
x = ncas["A"][-1][1] + 0.4
bar(ncas["A"] + ncas["B"], 2, y - 0.3, x)
via(x, y - 0.3, 1, 2)
lane("vcn", x, y - 0.3, 2)
for f, x_spine in ((ncas["D"][0], XL - 1.1), (ncas["D"][1], XL + WL + 1.1)):
    dummy_to_spine(f, 2, y + 6, 1, 6, x_spine)

# sinks in two rows about a vss tap, A for XMsinkp and B for XMsinkn, XMbcm in the middle
y_n2 = Y_SINKN - 7.3
Y_VSS = y_n2 - 0.8
y_n3 = Y_VSS - 7.8
sink = row("nmos", XL + 0.24, y_n2, 6, 2, "DABBRAABD")
sink2 = row("nmos", XL + 5.65, y_n3, 6, 2, "DBAABD")
for net, rail in (("A", Y_SINKP), ("B", Y_SINKN)):
    for f in sink[net]:
        drop2(f[0], y_n2 + 5.8, rail)
    for f in sink2[net]:
        drop2(f[0], y_n3 + 3, rail)
for f in sink["A"] + sink["B"] + sink["R"]:
    strip(f[1], Y_VSS - 0.2, y_n2)
for f in sink2["A"] + sink2["B"]:
    strip(f[1], y_n3 + 6, Y_VSS - 0.8)
for f in sink["D"]:
    dummy_to_tap(f, 2, y_n2, -1, Y_VSS)
for f in sink2["D"]:
    dummy_to_tap(f, 2, y_n3 + 6, 1, Y_VSS - 1.0)
tap("nmos", XL - 1.6, Y_VSS - 1.0, XL + WL + 1.6, Y_VSS)
label("Metal1", "vss", XL, Y_VSS - 0.5)
# vctl bars, joined over XMbcm
f = sink["R"][0]
y = y_n2 + 6.35
bar([g for g in sink["A"] + sink["B"] if g[0] < f[0]], 2, y, f[0] - 0.4)
bar([g for g in sink["A"] + sink["B"] if g[0] > f[0]], 2, y, f[1] + 0.4)
rect("Metal1", f[0] - 0.4, y - 0.13, f[1] + 0.4, y + 0.13)
x = sink2["B"][-1][1] + 0.4
bar(sink2["A"] + sink2["B"], 2, y_n3 - 0.3, x)
for x, y in ((f[2], y), (x, y_n3 - 0.3)):
    via(x, y, 1, 3)
    lane("vctl", x - 0.2, y, 3)
y = gate_pad(f, 2, y_n2, -1)
diode(f[2], f[0], y)
strip(f[0], y, y_n2)
via(f[2], y, 1, 3)
lane("vbcm", f[2], y, 3)

# vss taps
for x in (XL - 1.6, XL + WL + 0.6):
    tap("nmos", x, Y_VSS, x + 1.0, Y_OUTN - 0.9)
    rect("Metal1", x + 0.08, Y_VSS - 0.5, x + 0.92, Y_VSS + 0.5)
lane("vss", XL + WL, Y_VSS - 0.5, 1, 0.2)

# PMOS cascodes, A for XMcasp and B for XMcasn
y = Y_OUTP + 1.1
pcas = row("pmos", XL, y, 4, 0.7, "DABBABAABD")
for net, (drain, source) in (("A", (Y_OUTP, Y_FOLDP)), ("B", (Y_OUTN, Y_FOLDN))):
    for f in pcas[net]:
        drop2(f[1], y + 0.2, drain)
        drop(f[0], y + 4, source)
x = pcas["A"][0][0] - 0.4
bar(pcas["A"] + pcas["B"], 0.7, y - 0.3, x)
via(x, y - 0.3, 1, 3)
rect("Metal3", x - 0.15, y - 0.3, x + 0.15, y + 2.0)
lane("vcp", x, y + 2.0, 3)
for f, x_spine in ((pcas["D"][0], XL - 1.1), (pcas["D"][1], XL + WL + 1.1)):
    dummy_to_spine(f, 0.7, y + 4, 1, 4, x_spine)
Y_NWELL = y - 0.55

# folding sources, A for XMsrcp and B for XMsrcn, XMbp in the middle
y_p2 = Y_FOLDN + 1.1
src = row("pmos", XL + 0.84, y_p2, 8, 1, "DABABBRABAABD")
for net, rail in (("A", Y_FOLDP), ("B", Y_FOLDN)):
    for f in src[net]:
        drop2(f[1], y_p2 + 0.2, rail)
Y_VDD = y_p2 + 8.8
for f in src["A"] + src["B"] + src["R"]:
    strip(f[0], y_p2 + 8, Y_VDD + 0.2)
for f in src["D"]:
    dummy_to_tap(f, 1, y_p2 + 8, 1, Y_VDD)
tap("pmos", XL - 1.6, Y_VDD, XL + WL + 1.6, Y_VDD + 1.0)
label("Metal1", "vdd", XL, Y_VDD + 0.5)
lane("vdd", XL + WL, Y_VDD + 0.5, 1, 0.2)
for x in (XL - 1.6, XL + WL + 0.6):
    tap("pmos", x, Y_NWELL + 0.25, x + 1.0, Y_VDD)
    rect("Metal1", x + 0.08, Y_VDD - 0.5, x + 0.92, Y_VDD + 0.5)
# vbp bar
f = src["R"][0]
bar(src["A"] + src["B"] + src["R"], 1, y_p2 - 0.3, f[1] + 0.4)
diode(f[1] + 0.4, f[1], y_p2 - 0.3)
strip(f[1], y_p2 - 0.3, y_p2)
via(f[1] + 0.4, y_p2 - 0.3, 1, 3)
lane("vbp", f[1] + 0.4, y_p2 - 0.3, 3)

# ibias mirror, XMdiode in the middle
y_p1 = Y_VDD + 1.8
mirror = row("pmos", XL, y_p1, 4, 1, "DNCIVND")
for f in mirror["N"] + mirror["C"] + mirror["I"] + mirror["V"]:
    strip(f[1], Y_VDD + 0.8, y_p1)
for f in mirror["D"]:
    dummy_to_tap(f, 1, y_p1, -1, Y_VDD + 1.0)
for net, fingers, y in (("vbn", mirror["N"], y_p1 + 5.2), ("vbcm", mirror["C"], y_p1 + 6.0),
                        ("vcn", mirror["V"], y_p1 + 6.8)):
    for f in fingers:
        drop(f[0], y_p1 + 4, y)
    lane(net, fingers[0][0], y, 3, 0.2)
f = mirror["I"][0]
bar(mirror["N"] + mirror["C"] + mirror["I"] + mirror["V"], 1, y_p1 + 4.3, f[0] - 0.4)
diode(f[0] - 0.4, f[0], y_p1 + 4.3)
strip(f[0], y_p1 + 4, y_p1 + 4.3)
via(f[0] - 0.4, y_p1 + 4.3, 1, 2)
label("Metal2", "ibias", f[0] - 0.4, y_p1 + 4.3)

# pdb clamps and XMbcp
x = XL + 15.56
clamps = row("pmos", x, y_p1, 0.5, 0.13, "IPC")
x_pdb = clamps["C"][0][1] + 0.4
bcp = finger("pmos", x_pdb + 0.8, y_p1, 0.5, 5)
rect("pSD", x - 0.18, y_p1 - 0.3, x_pdb + 6.66, y_p1 + 0.8)
for f in clamps["I"] + clamps["P"] + clamps["C"] + [bcp]:
    strip(f[1], Y_VDD + 0.8, y_p1)
    via(f[0], y_p1 + 0.25, 1, 2)
bar(clamps["I"] + clamps["P"] + clamps["C"], 0.13, y_p1 + 0.8, x_pdb)
label("Metal1", "pdb", x_pdb, y_p1 + 0.8)
y = gate_pad(bcp, 5, y_p1 + 0.5, 1)
via(bcp[2], y, 1, 2)
rect("Metal2", bcp[2] - 0.2, y_p1 + 0.1, bcp[2] + 0.2, y)
lane("vcp", clamps["C"][0][0], y_p1 + 0.25, 2)
f = clamps["P"][0]
rect("Metal2", f[0] - 0.15, y_p1 + 0.25, f[0] + 0.15, y_p1 + 2.4)
lane("vbp", f[0], y_p1 + 2.25, 2)
f = clamps["I"][0]
rect("Metal2", f[0] - 0.15, y_p1 + 0.25, f[0] + 0.15, y_p1 + 4.45)
rect("Metal2", mirror["I"][0][0] - 0.4, y_p1 + 4.15, f[0] + 0.15, y_p1 + 4.45)
rect("NWell", XL - 2.0, Y_NWELL, XL + WL + 2.0, y_p1 + 4.9)

# tail, split about XMbn, XMmirp at one end
Y_VSST = y_p1 + 8.0
y_t = Y_VSST + 1.8
Y_TAIL = y_t + 5.2
tail = row("nmos", XL, y_t, 4, 1, "DTTTRTTMD")
for f in tail["T"]:
    drop(f[0], y_t + 4, Y_TAIL)
for f in tail["T"] + tail["R"] + tail["M"]:
    strip(f[1], Y_VSST + 0.8, y_t)
for f in tail["D"]:
    dummy_to_tap(f, 1, y_t, -1, Y_VSST + 1.0)
tap("nmos", XL - 1.6, Y_VSST, XL + WL + 1.6, Y_VSST + 1.0)
lane("vss", XL + WL, Y_VSST + 0.5, 1, 0.2)
f = tail["R"][0]
bar(tail["T"] + tail["R"] + tail["M"], 1, y_t + 4.3, f[0] - 0.4)
diode(f[0] - 0.4, f[0], y_t + 4.3)
strip(f[0], y_t + 4, y_t + 4.3)
via(f[0] - 0.4, y_t + 4.3, 1, 2)
lane("vbn", f[0] - 0.4, y_t + 4.3, 2)
via(tail["M"][0][0], y_t + 2, 1, 2)
lane("vbp", tail["M"][0][0], y_t + 2, 2)

# XMbcn, XMmircp and pd clamps
Y_VSS3 = Y_TAIL + 0.8
y3 = Y_VSS3 + 1.6
bcn = finger("nmos", XL, y3, 0.5, 3)
mircp = finger("nmos", XL + 4.5, y3, 1, 2)
clamps = row("nmos", XL + 8.0, y3, 0.5, 0.13, "NMC")
for f in [bcn, mircp] + clamps["N"] + clamps["M"] + clamps["C"]:
    strip(f[1], Y_VSS3 + 0.8, y3)
tap("nmos", XL - 1.6, Y_VSS3, XL + 14.0, Y_VSS3 + 1.0)
rect("Metal1", XL - 1.52, Y_VSST + 0.5, XL - 0.68, Y_VSS3 + 0.5)
LINE = {"vcn": y3 + 3.2, "vcp": y3 + 3.9, "vbn": y3 + 4.6, "vbcm": y3 + 5.3}
for net, x, y in (("vcn", bcn[0], y3 + 0.25), ("vcn", bcn[2], gate_pad(bcn, 3, y3 + 0.5, 1)),
                  ("vcp", mircp[0], y3 + 0.5), ("vbn", mircp[2], gate_pad(mircp, 2, y3 + 1, 1)),
                  ("vbn", clamps["N"][0][0], y3 + 0.25), ("vbcm", clamps["M"][0][0], y3 + 0.25),
                  ("vcn", clamps["C"][0][0], y3 + 0.25)):
    via(x, y, 1, 2)
    rect("Metal2", x - 0.15, y, x + 0.15, LINE[net])
    via(x, LINE[net], 2, 3)
for net, y in LINE.items():
    lane(net, XL, y, 3, 0.2)
x = clamps["C"][0][1] + 0.4
bar(clamps["N"] + clamps["M"] + clamps["C"], 0.13, y3 + 0.8, x)
label("Metal1", "pd", x, y3 + 0.8)

# input quad, D A B D over D B A D across the fold rails, A for XMinp and B for XMinn
# The upper row is drawn with its drains on the right, so that its Metal2 drops clear the lower
# row's Metal1 drops.
XQ = XR + 1.6
y_q2, y_q1 = Y_FOLDP - 10.9, Y_FOLDN + 0.9
Y_TAIL1, Y_TAIL2 = y_q1 + 11.3, y_q2 - 2.0
lower = row("nmos", XQ, y_q2, 10, 1, "DBAD")
upper = row("nmos", XQ, y_q1, 10, 1, "DABD")
drop(lower["A"][0][0], y_q2 + 10, Y_FOLDN)
drop(lower["B"][0][0], y_q2 + 10, Y_FOLDP)
drop2(upper["A"][0][1], y_q1 + 0.2, Y_FOLDN)
drop2(upper["B"][0][1], y_q1 + 0.2, Y_FOLDP)
for f in lower["A"] + lower["B"]:
    drop(f[1], y_q2, Y_TAIL2)
for f in upper["A"] + upper["B"]:
    drop(f[0], y_q1 + 10, Y_TAIL1)
y_g2, y_g1 = gate_pad(lower["A"][0], 1, y_q2, -1), gate_pad(upper["A"][0], 1, y_q1 + 10, 1)
gate_pad(lower["B"][0], 1, y_q2, -1)
gate_pad(upper["B"][0], 1, y_q1 + 10, 1)
for (fingers, edge, sign) in ((lower, y_q2, -1), (upper, y_q1 + 10, 1)):
    for f, x_spine in zip(fingers["D"], (XR + 0.5, XQ + 9.32)):
        dummy_to_spine(f, 1, edge, sign, 10, x_spine)
tap("nmos", XR, y_q2 - 2.5, XR + 1.0, Y_TAIL1 + 1.3)
tap("nmos", XQ + 8.82, y_q2 - 0.4, XQ + 9.82, Y_TAIL1 + 1.3)
rect("Metal1", XR + 0.08, Y_TAIL1 + 0.7, XQ + 9.74, Y_TAIL1 + 1.1)
lane("vss", XR + 0.5, y_q2 - 2.0, 1, 0.2)

# sump to the gates
x = lower["D"][0][2]
rect("Metal5", XO + 1.5, Y_SUMP - 0.25, x + 0.25, Y_SUMP + 0.25)
rect("Metal5", x - 0.25, Y_SUMP - 0.25, x + 0.25, y_g2)
via(x, y_g2, 2, 5)
via(x, y_g1, 2, 4)
rect("Metal4", x - 0.15, y_g2, x + 0.15, y_g1)
for y, gate in ((y_g2, lower["A"][0][2]), (y_g1, upper["A"][0][2])):
    rect("Metal2", x, y - 0.15, gate, y + 0.15)
    via(gate, y, 1, 2)
# sumn to the gates
x = lower["D"][1][2]
rect("Metal5", XO + 1.5, Y_SUMN - 0.25, x + 0.25, Y_SUMN + 0.25)
rect("Metal5", x - 0.25, y_g1, x + 0.25, Y_SUMN + 0.25)
via(x, y_g1, 2, 5)
rect("Metal2", x, y_g1 - 0.15, upper["B"][0][2], y_g1 + 0.15)
via(upper["B"][0][2], y_g1, 1, 2)
rect("Metal4", x - 0.15, y_g2 - 0.7, x + 0.15, y_g1)
via(x, y_g2 - 0.7, 3, 4)
rect("Metal3", lower["B"][0][2], y_g2 - 0.85, x, y_g2 - 0.55)
via(lower["B"][0][2], y_g2 - 0.7, 1, 3)
strip(lower["B"][0][2], y_g2 - 0.7, y_g2)

# tail rails
x = XQ + 10.6
for x1, y in ((upper["A"][0][0], Y_TAIL1), (lower["B"][0][1], Y_TAIL2), (tail["T"][0][0], Y_TAIL)):
    rect("Metal3", x1, y - 0.2, x + 0.2, y + 0.2)
    via(x, y, 3, 4)
rect("Metal4", x - 0.15, Y_TAIL2, x + 0.15, Y_TAIL)

# CMFB switches: a column for each cap node, phi1 on the left finger and phi2 on the right
NODES = [("vcm", "outp"), ("vbcm", "vctl"), ("vcm", "outn"), ("vbcm", "vctl"),
         ("outp", "vcm"), ("vctl", "vbcm"), ("outn", "vcm"), ("vctl", "vbcm")]
Y_C = y_n3 - 1.7
y_p, y_n = Y_C - 3.0, Y_C - 10.2
RAIL = {"vcm": y_p - 1.5, "vbcm": y_p - 2.5, "outp": y_p - 3.5, "vctl": y_p - 4.5, "outn": y_p - 5.5}
columns = [XL + 0.6 + 3.7 * k for k in range(8)]
for x, (left, right) in zip(columns, NODES):
    finger("nmos", x, y_n, 0.5, 0.13, 2)
    finger("pmos", x, y_p, 1, 0.13, 2)
    for dx in (0.15, 0.66, 1.17):
        for y in (y_n + 0.25, y_p + 0.5):
            cut("Via1", x + dx, y)
            rect("Metal1", x + dx - 0.13, y - 0.18, x + dx + 0.13, y + 0.18)
    for dx, net in ((0.15, left), (1.17, right)):
        rect("Metal2", x + dx - 0.1, y_n + 0.1, x + dx + 0.1, y_p + 0.65)
        cut("Via2", x + dx, RAIL[net])
# phase bars
for net, edge, y, dx in (("p1", y_n + 0.5, y_n + 1.1, 0.405), ("p2", y_n, y_n - 0.6, 0.915),
                         ("p1b", y_p, y_p - 0.6, 0.405), ("p2b", y_p + 1.0, y_p + 1.6, 0.915)):
    for x in columns:
        rect("GatPoly", x + dx - 0.065, edge, x + dx + 0.065, y)
    rect("GatPoly", XL + 0.3, y - 0.2, columns[-1] + 1.0, y + 0.2)
    contact(XL + 0.45, y)
    label("Metal1", net, XL + 0.45, y)
for net, y in RAIL.items():
    x1 = {"outn": XO + 0.5, "outp": XO + 1.5}.get(net, columns[0])
    rect("Metal3", x1 - 0.2, y - 0.2, columns[-1] + 1.4, y + 0.2)
    if net in ("vbcm", "vctl"):
        lane(net, columns[-1] + 1.4, y, 3, 0.2)
label("Metal3", "vcm", columns[0], RAIL["vcm"])
tap("nmos", XO, y_n - 2.0, columns[-1] + 2.0, y_n - 1.0)
tap("pmos", XL, Y_C - 1.0, LANE["vdd"] + 0.6, Y_C)
rect("NWell", XL + 0.2, y_p - 1.1, LANE["vdd"] + 0.9, Y_C + 0.3)
via(LANE["vdd"], Y_C - 0.5, 1, 4)
LANE_Y["vdd"].append(Y_C - 0.5)

# switched caps
y = y_n - 2.6
for pair in range(4):
    top_x, bottom_x = columns[2 * pair] + 0.66, columns[2 * pair + 1] + 0.66
    cy = y - 6.9
    device("cmim", (top_x + bottom_x) / 2 - 2.8, cy, w="5.6u", l="5.6u")
    rect("Metal2", top_x - 0.1, y, top_x + 0.1, y_p + 0.65)
    via(top_x, y, 2, 6)
    rect("TopMetal1", top_x - 0.95, cy + 5.0, top_x + 0.95, y)
    rect("Metal2", bottom_x - 0.1, cy + 5.9, bottom_x + 0.1, y_p + 0.65)
    via(bottom_x, cy + 5.9, 2, 5)

# sense caps
y = y_n - 2.6 - 11.4
for index, net in enumerate(("outn", "outp")):
    cx, x_out, y_tab = XL + 0.4 + 8.0 * index, XO + 0.5 + index, y + 0.8 + 0.8 * index
    device("cmim", cx, y - 6.2, w="5.6u", l="5.6u")
    rect("Metal4", x_out - 0.15, y_tab, x_out + 0.15, Y_OUTN if net == "outn" else Y_OUTP)
    rect("Metal4", x_out - 0.15, y_tab - 0.15, cx + 1.0, y_tab + 0.15)
    via(x_out, RAIL[net], 3, 4)
    via(cx + 1.0, y_tab, 4, 6)
    rect("TopMetal1", cx + 0.05, y - 1.0, cx + 1.95, y_tab)
    x_vctl = columns[2 * index] + 2.51
    rect("Metal2", x_vctl - 0.15, y - 0.3, x_vctl + 0.15, RAIL["vctl"])
    via(x_vctl, RAIL["vctl"], 2, 3)
    via(x_vctl, y - 0.3, 2, 5)

# vss spine and dummy ring
tap("nmos", XO, y_n - 1.0, XO + 1.0, Y_VSS - 1.6)
rect("Metal1", XO + 0.08, y_n - 1.5, XO + 0.92, y_n - 0.5)
rect("Metal1", XO + 0.08, Y_VSS - 2.0, XO + 0.92, Y_VSS - 0.5)
via(X[6] + 8.0, Y[0] + 16.0, 3, 5)
rect("Metal3", X[6] + 8.0, Y[0] + 15.8, XO + 0.7, Y[0] + 16.2)
rect("Metal3", XO + 0.3, Y[0] + 15.8, XO + 0.7, y_n - 1.5)
via(XO + 0.5, y_n - 1.5, 1, 3)

# lane lines
for net, ys in LANE_Y.items():
    rect("Metal4", LANE[net] - 0.15, min(ys), LANE[net] + 0.15, max(ys))

for net, layer, x, y in (("sump", "TopMetal1", XO, Y_SUMP), ("sumn", "TopMetal1", XO, Y_SUMN),
                         ("outn", "Metal3", XO, Y_OUTN), ("outp", "Metal3", XO, Y_OUTP)):
    label(layer, net, x, y)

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
    view.save_image(image, 900, 620)

    # mark the PNG as generated in a tEXt chunk after its header
    text = b"Comment\0Generated by layout/integrator1_core.py (make layout_image)"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(image, "rb") as png:
        data = png.read()
    with open(image, "wb") as png:
        png.write(data[:33] + chunk + data[33:])
