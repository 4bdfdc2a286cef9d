# ----------------------------------------------------------------------
# fes_ota.py   layout of the chopped Miller OTA core
# ----------------------------------------------------------------------
import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python")]
import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers SG13_dev

# ----------------------------------------------------------------------
# Sizing that a noise pass may change
# ----------------------------------------------------------------------
TAIL_UNITS    = 16     # 2u/2u PMOS, one I0 each
PAIR_FINGERS  = 60     # 10 um fingers of XM1, and of XM2
NEUT_FINGERS  = 40     # 10 um fingers of XMNP, and of XMNN
PAIR_FINGER_W = 10.0
PAIR_L        = 1.0
SOURCE_UNITS  = 4      # 2u/2u PMOS on each output
M3_PIECES     = 2      # single-finger pieces of XM3P, and of XM3N
M3_W          = 6.0
M3_L          = 8.0
GM4_FINGERS   = 2      # 10 um fingers of XM4P, and of XM4N
GM4_R_PIECE   = 182.0  # half of XR4P, and of XR4N

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/fes_ota.gds"

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("fes_ota")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0)}
L = {name: ly.layer(*ld) for name, ld in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                        um(max(x1, x2)), um(max(y1, y2))))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    """Via stack between two metals, centred on (x, y)."""
    for level in range(METALS.index(low), METALS.index(high)):
        if CUTS[level] == "TopVia1":
            square("Metal5", x, y, 0.32)
            square("TopVia1", x, y, 0.21)
            square("TopMetal1", x, y, 0.82)
        else:
            square(METALS[level], x, y, 0.145 if level == 0 else 0.2)
            square(CUTS[level], x, y, 0.095)
            square(METALS[level + 1], x, y, 0.2)


def label(layer_number, net, x, y, half=0.1):
    pin = ly.layer(layer_number, 2)
    text = ly.layer(layer_number, 25)
    top.shapes(pin).insert(pya.Box(um(x - half), um(y - half), um(x + half), um(y + half)))
    top.shapes(text).insert(pya.Text(net, pya.Trans(um(x), um(y))))


def place(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
    return cell


# ----------------------------------------------------------------------
# Straps and columns
# ----------------------------------------------------------------------
# Every row has its own Metal2 straps, one a net, in a band below it
# (sources, drains, resistor ends) and a band above it (gates). A Metal3
# column joins the straps of its net in every row, and the ties and MIM
# plates hooked to it. Columns of the P side sit at negative x.
STRAP_PITCH = 0.8
straps = []     # [net, y, xmin, xmax, band]
drops = {}      # (band, net) -> Metal1 length
hooks = {}      # net -> [(y, metal)]
COLUMNS = {"CMS": [0], "INP": [-1], "INN": [1], "D1P": [-2], "D1N": [2], "G2P": [-3], "G2N": [3],
           "SLP": [-4], "SLN": [4], "EDUM": [-5], "EMIR": [5], "ESS": [-6], "ESR": [6],
           "TAIL": [-7], "ETAIL": [7], "LOADA": [-8], "LOADB": [8], "VCMO": [-9], "VTOP": [9],
           "PD": [-10], "VDD": [-11, 11], "VSS": [-12, 12], "SENP": [-14], "SENN": [14],
           "ZP": [-16], "ZN": [16], "OUTP": [-20], "OUTN": [20],
           "CRP": [-13], "CRN": [13], "S4P": [-15], "S4N": [15], "TAIL4": [-17, 17], "VBP": [-18, 18],
           "VBN": [-19, 19]}


def extend(strap, x):
    strap[2] = x if strap[2] is None else min(strap[2], x)
    strap[3] = x if strap[3] is None else max(strap[3], x)


class Band:
    def __init__(self, name, nets, y_first, step):
        self.name = name
        self.y = {net: y_first + step * k for k, net in enumerate(nets)}
        self.index = {}
        for net, y in self.y.items():
            self.index[net] = len(straps)
            straps.append([net, y, None, None, name])

    def reach(self, net, x):
        extend(straps[self.index[net]], x)

    def drop(self, net, x, y_from, width=0.16):
        """Metal1 from a terminal at y_from to its strap, with a via."""
        y = self.y[net]
        rect("Metal1", x - width / 2, y_from, x + width / 2, y)
        stack(x, y, "Metal1", "Metal2")
        self.reach(net, x)
        self.count(net, abs(y - y_from))

    def count(self, net, length):
        drops[self.name, net] = drops.get((self.name, net), 0.0) + length


def spread(width, gap, units):
    """Left edges of units laid out side by side and centred on x = 0."""
    total = sum(width(u) for u in units) + gap * (len(units) - 1)
    x, edges = -total / 2, []
    for unit in units:
        edges.append(x)
        x += width(unit) + gap
    return edges, total


# ----------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------
def unit_width(u):
    return u["ng"] * (u["l"] + 0.38) + 0.3


PAIRS = {"D1P": "D1N", "G2P": "G2N", "OUTP": "OUTN", "SLP": "SLN", "INP": "INN",
         "ESS": "ESR", "EDUM": "EMIR", "ZP": "ZN", "SENP": "SENN", "S4P": "S4N", "CRP": "CRN"}
shields = []    # (band, net, nets it runs beside)


def symmetric(nets, flip=False):
    """Band order with each pair's straps at equal distances from the middle.

    The side listed first lies nearest the devices, so its drops are the
    shorter. Rows alternate flip to share that out between the sides.
    """
    partner = {n: p for p, n in PAIRS.items()} if flip else PAIRS
    first = [net for net in nets if partner.get(net) in nets]
    second = [partner[net] for net in reversed(first)]
    return first + [net for net in nets if net not in first + second] + second


def mos_row(name, y_base, units, gap=0.6, flip=False, drawn=False, quiet=None, outer=(), shield=None):
    """A row of MOS PCells over its source/drain band, under its gate band.

    drawn keeps the bands in the order the units bring their nets. quiet
    is the source/drain strap nearest the row below. The outer gate nets
    go to the far edge of the gate band behind a shield strap.
    """
    sd_nets, gate_nets = [], []
    for u in units:
        for net in (u["s"], u["d"]):
            if net not in sd_nets:
                sd_nets.append(net)
        if u["g"] not in gate_nets:
            gate_nets.append(u["g"])
    gate_nets = [net for net in gate_nets if net not in outer]
    if not drawn:
        sd_nets, gate_nets = symmetric(sd_nets, flip), symmetric(gate_nets, flip)
    if quiet:
        sd_nets = [net for net in sd_nets if net != quiet] + [quiet]
    if outer:
        gate_nets = [net for net in gate_nets if net != shield] + [shield] + list(outer)
        shields.append((name + " gate", shield, list(outer)))
    y = y_base + 1.0 + len(sd_nets) * STRAP_PITCH
    below = Band(name + " sd", sd_nets, y - 0.8, -STRAP_PITCH)
    height = max(u["w"] / u["ng"] for u in units)
    above = Band(name + " gate", gate_nets, y + height + 1.1, STRAP_PITCH)
    edges, total = spread(unit_width, gap, units)
    if units[0]["kind"] == "pmos":
        rect("pSD", -total / 2 - 0.18, y - 0.3, total / 2 + 0.18, y + height + 0.3)

    for u, x0 in zip(units, edges):
        finger = u["w"] / u["ng"]
        pitch = u["l"] + 0.38
        place(u["kind"], x0, y, w=f"{u['w']:.2f}u", l=f"{u['l']:.2f}u", ng=u["ng"])
        for strip in range(u["ng"] + 1):
            net = u["s"] if strip % 2 == 0 else u["d"]
            below.drop(net, x0 + 0.15 + strip * pitch, y)

        # gate bar, a contact on each finger
        gates = [x0 + 0.34 + k * pitch + u["l"] / 2 for k in range(u["ng"])]
        rect("GatPoly", min(gates[0] - 0.15, x0 + 0.34), y + finger + 0.14,
             max(gates[-1] + 0.15, gates[-1] + u["l"] / 2), y + finger + 0.50)
        for xg in gates:
            square("Cont", xg, y + finger + 0.34, 0.08)
        rect("Metal1", gates[0] - 0.13, y + finger + 0.21, gates[-1] + 0.13, y + finger + 0.47)
        xs = (gates[0] + gates[-1]) / 2
        stub = above.y[u["g"]]
        rect("Metal1", xs - 0.13, y + finger + 0.21, xs + 0.13, stub)
        stack(xs, stub, "Metal1", "Metal2")
        above.reach(u["g"], xs)
        above.count(u["g"], stub - (y + finger + 0.21))
    return y + height + 1.1 + len(gate_nets) * STRAP_PITCH, total


def mos(kind, w, l, ng, g, s, d):
    return {"kind": kind, "w": w, "l": l, "ng": ng, "g": g, "s": s, "d": d}


def nmos(*args):
    return mos("nmos", *args)


def pmos(*args):
    return mos("pmos", *args)


def mirrored(left):
    """Left half and its mirror image, so each device's centroid is on the axis."""
    return left + left[::-1]


def interleave(counts):
    """Spread the units of several devices evenly along a row."""
    total = sum(counts.values())
    order, taken = [], {name: 0 for name in counts}
    for k in range(total):
        name = max(counts, key=lambda n: (k + 1) * counts[n] / total - taken[n])
        order.append(name)
        taken[name] += 1
    return order


def tap(kind, x1, y, x2, net, width=1.0):
    """Substrate or well tie strip, joined to its net's columns."""
    place(kind, x1, y, w=f"{x2 - x1:.2f}u", l=f"{width:.2f}u")
    hooks.setdefault(net, []).append((y + width / 2, "Metal1"))


# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------
pair_counts = {"A": PAIR_FINGERS // 2, "B": PAIR_FINGERS // 2,
               "C": NEUT_FINGERS // 2, "D": NEUT_FINGERS // 2}
pair_units = {
    "A": pmos(PAIR_FINGER_W, PAIR_L, 1, "INP", "TAIL", "D1P"),
    "B": pmos(PAIR_FINGER_W, PAIR_L, 1, "INN", "TAIL", "D1N"),
    "C": pmos(PAIR_FINGER_W, PAIR_L, 1, "INP", "D1N", "D1N"),
    "D": pmos(PAIR_FINGER_W, PAIR_L, 1, "INN", "D1P", "D1P"),
    "X": pmos(PAIR_FINGER_W, PAIR_L, 1, "VDD", "VDD", "VDD"),
}
# The second row is the first turned end for end, so each device of the
# pair is point-symmetric about the block centre. A dummy ends each row.
pair_first = ["X"] + interleave(pair_counts) + ["X"]
pair_second = list(reversed(pair_first))

# Gm4 in common centroid on the axis, with the pair's finger and dummies;
# its tail unit at one end and a dummy tail at the other
gm4_units = {
    "E": pmos(PAIR_FINGER_W, PAIR_L, 1, "CRP", "S4P", "D1P"),
    "F": pmos(PAIR_FINGER_W, PAIR_L, 1, "CRN", "S4N", "D1N"),
    "X": pair_units["X"],
    "T": pmos(2.0, 2.0, 1, "VBP", "VDD", "TAIL4"),
    "Y": pmos(2.0, 2.0, 1, "VDD", "VDD", "VDD"),
}
gm4_row = ["T", "X"] + mirrored(["E", "F"] * (GM4_FINGERS // 2)) + ["X", "Y"]

load_p = nmos(2.4, 4.8, 4, "LOADB", "VSS", "SLP")
load_n = nmos(2.4, 4.8, 4, "LOADB", "VSS", "SLN")
loads = mirrored([load_p, load_n, load_n, load_p])

# XM3P and XM3N share the middle, so their straps span the same pieces
m3_p = [nmos(M3_W / M3_PIECES, M3_L, 1, "G2P", "VSS", "OUTP") for _ in range(M3_PIECES // 2)]
m3_n = [nmos(M3_W / M3_PIECES, M3_L, 1, "G2N", "VSS", "OUTN") for _ in range(M3_PIECES // 2)]
cascode_p = nmos(8.0, 2.0, 4, "LOADA", "SLP", "D1P")
cascode_n = nmos(8.0, 2.0, 4, "LOADA", "SLN", "D1N")

# Gm4 sinks, flanking XM3
sink_p = nmos(2.0, 8.0, 1, "VBN", "VSS", "SLP")
sink_n = nmos(2.0, 8.0, 1, "VBN", "VSS", "SLN")
cascodes = [cascode_p, cascode_n, cascode_n, cascode_p]
second = cascodes + [sink_p] + mirrored(m3_p + m3_n) + [sink_n] + cascodes[::-1]

error_cms = nmos(2.0, 1.0, 1, "CMS", "ESS", "EDUM")
error_ref = nmos(2.0, 1.0, 1, "VCMO", "ESR", "EMIR")
switch_left = [nmos(0.3, 0.13, 1, "PD", "VSS", "OUTP"),
               nmos(0.3, 0.13, 1, "PD", "VSS", "G2P"),
               nmos(0.3, 0.13, 1, "P2", "D1N", "G2P"),
               nmos(0.3, 0.13, 1, "P1", "D1P", "G2P")]
switch_right = [nmos(0.3, 0.13, 1, "P1", "D1N", "G2N"),
                nmos(0.3, 0.13, 1, "P2", "D1P", "G2N"),
                nmos(0.3, 0.13, 1, "PD", "VSS", "G2N"),
                nmos(0.3, 0.13, 1, "PD", "VSS", "OUTN")]
replica_lower = nmos(1.8, 4.8, 3, "LOADB", "VSS", "SLR")
replica_upper = nmos(6.0, 2.0, 3, "LOADA", "SLR", "LOADB")
cmfb = ([replica_lower, replica_upper] + switch_left
        + [nmos(1.0, 2.0, 1, "VBN", "VSS", "ETAIL")]
        + [error_cms, error_ref, error_ref, error_cms, error_cms, error_ref, error_ref, error_cms]
        + [nmos(0.3, 0.13, 1, "PD", "VSS", "LOADA")]
        + switch_right + [replica_upper, replica_lower])

# sources alternate P N P N outwards from the tail on both sides
sources = [pmos(2.0, 2.0, 1, "VBP", "VDD", "OUTP" if (SOURCE_UNITS - k) % 2 == 0 else "OUTN")
           for k in range(SOURCE_UNITS)]
mirror_out = pmos(2.0, 2.0, 1, "EMIR", "VDD", "LOADA")
replica_feed = pmos(2.0, 2.0, 1, "VBP", "VDD", "LOADA")
pmos_row = ([pmos(0.3, 0.13, 1, "P2B", "D1N", "G2P"), pmos(0.3, 0.13, 1, "P1B", "D1P", "G2P"),
             pmos(2.0, 2.0, 1, "EDUM", "VDD", "EDUM"), mirror_out, replica_feed]
            + mirrored(sources + [pmos(2.0, 2.0, 1, "VBP", "VDD", "TAIL")] * (TAIL_UNITS // 2))
            + [replica_feed, mirror_out, pmos(2.0, 2.0, 1, "EMIR", "VDD", "EMIR"),
               pmos(0.3, 0.13, 1, "P1B", "D1N", "G2N"), pmos(0.3, 0.13, 1, "P2B", "D1P", "G2N"),
               pmos(1.0, 0.13, 1, "PD", "VDD", "VTOP")])

# ----------------------------------------------------------------------
# Floor plan, bottom to top
# ----------------------------------------------------------------------
# NMOS rows, each over a substrate strip
y, widths, ties = 0.0, [], []
# Alternate rows put the other side's straps nearest the devices. The
# chopper phases run at the outer edge of a gate band, behind a quiet
# strap, so that no edge couples into a bias or the CM sense.
for name, units, flip, extra in (("loads", loads, False, {}),
                                 ("second", second, True, {}),
                                 ("cmfb", cmfb, False, {"outer": ("P1", "P2"), "shield": "VSS"})):
    ties.append(y)
    y, total = mos_row(name, y + 1.0, units, flip=flip, **extra)
    widths.append(total)
y_top_tie = y + 0.6
tie_half = max(widths) / 2 + 2.0

# pair, two rows in its own well and ring, and Gm4 above them
# VDD is the strap of row 2 nearest row 1, so that no drain strap runs
# beside the gate strap at the top of row 1.
y_ring = y_top_tie + 1.0 + 2.0
y = y_ring + 2.0
y, total = mos_row("pair 1", y, [pair_units[k] for k in pair_first], gap=0.5, drawn=True)
pair_half = total / 2 + 1.5
y, total = mos_row("pair 2", y, [pair_units[k] for k in pair_second], gap=0.5, drawn=True, quiet="VDD")
tap("ntap1", -pair_half + 0.5, y + 0.5, pair_half - 0.5, "VDD")
y += 2.5
y, total = mos_row("gm4", y, [gm4_units[k] for k in gm4_row], gap=0.5, flip=True, quiet="VDD",
                   outer=("VBP",), shield="VDD")
y_ring_top = y + 0.5
rect("NWell", -pair_half - 1.3, y_ring - 0.3, pair_half + 1.3, y_ring_top + 1.3)
tap("ntap1", -pair_half - 1.0, y_ring, pair_half + 1.0, "VDD")
tap("ntap1", -pair_half - 1.0, y_ring_top, pair_half + 1.0, "VDD")
for x in (-pair_half - 1.0, pair_half):
    place("ntap1", x, y_ring + 1.3, w="1.00u", l=f"{y_ring_top - y_ring - 1.6:.2f}u")
    rect("Metal1", x + 0.08, y_ring + 0.5, x + 0.92, y_ring_top + 0.5)

# PMOS row in a well of its own
y_pwell = y_ring_top + 1.0 + 2.0
y_ntap, total = mos_row("pmos", y_pwell, pmos_row, outer=("P1B", "P2B"), shield="VDD")
pm_half = total / 2 + 1.0
rect("NWell", -pm_half - 0.3, y_pwell, pm_half + 0.3, y_ntap + 1.3)
tap("ntap1", -pm_half, y_ntap, pm_half, "VDD")

# substrate ring round the NMOS rows, with a strip between rows
for y_tie in ties:
    tap("ptap1", -tie_half, y_tie, tie_half, "VSS")
tap("ptap1", -tie_half, y_top_tie, tie_half, "VSS")
for x in (-tie_half - 1.0, tie_half):
    place("ptap1", x, 0.0, w="1.00u", l=f"{y_top_tie + 1.0:.2f}u")

# ----------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------
# Every resistor is two straight stripes of half its length joined at
# the top, so both ends reach the strap band and no PCell bend is drawn.
# LVS merges the series halves, and the extraction keeps the drawn length.
R_PITCH = 1.4


def string(first, last, count, piece):
    """Stripes of a string of U-shaped resistors from first to last."""
    stripes = []
    for k in range(2 * count):
        stripes.append({"l": piece, "bottom": first if k == 0 else last if k == 2 * count - 1 else None,
                        "top_next": k % 2 == 0, "bottom_next": k % 2 == 1 and k < 2 * count - 1})
    return stripes


# a dummy U on VSS at each end of the array
array = (string("VSS", "VSS", 1, 192.0)
         + string("ZP", "G2P", 1, 96.0) + string("ESS", "ETAIL", 1, 144.0)
         + string("SENP", "CMS", 10, 192.0) + string("VTOP", "VCMO", 5, 192.0)
         + string("S4P", "TAIL4", 1, GM4_R_PIECE) + string("LOADA", "LOADB", 1, 28.75)
         + string("TAIL4", "S4N", 1, GM4_R_PIECE) + string("VCMO", "VSS", 5, 192.0)
         + string("CMS", "SENN", 10, 192.0) + string("ETAIL", "ESR", 1, 144.0)
         + string("G2N", "ZN", 1, 96.0) + string("VSS", "VSS", 1, 192.0))
array_nets = []
for stripe in array:
    if stripe["bottom"] and stripe["bottom"] not in array_nets:
        array_nets.append(stripe["bottom"])
array_nets = symmetric(array_nets)
y_sub = y_ntap + 2.5
y_array = y_sub + 1.0 + 1.4 + len(array_nets) * STRAP_PITCH + 1.0
rband = Band("resistors", array_nets, y_array - 1.4, -STRAP_PITCH)
x_array = -((len(array) - 1) * R_PITCH + 0.5) / 2
for k, stripe in enumerate(array):
    x = x_array + k * R_PITCH
    place("rppd", x, y_array, w="0.50u", l=f"{stripe['l']:.2f}u", b=0)
    if stripe["top_next"]:
        rect("Metal1", x + 0.02, y_array + stripe["l"] + 0.13, x + R_PITCH + 0.48, y_array + stripe["l"] + 0.43)
    if stripe["bottom_next"]:
        rect("Metal1", x + 0.02, y_array - 0.43, x + R_PITCH + 0.48, y_array - 0.13)
    if stripe["bottom"]:
        rband.drop(stripe["bottom"], x + 0.25, y_array - 0.13, width=0.26)

# substrate ring round the array
x_ring = -x_array + 2.0
y_ring_end = y_array + max(stripe["l"] for stripe in array) + 2.0
tap("ptap1", -x_ring, y_sub, x_ring, "VSS")
place("ptap1", -x_ring, y_ring_end, w=f"{2 * x_ring:.2f}u", l="1.00u")
for x in (-x_ring - 1.0, x_ring):
    place("ptap1", x, y_sub, w="1.00u", l=f"{y_ring_end - y_sub + 1.0:.2f}u")

# ----------------------------------------------------------------------
# MIM capacitors over the array
# ----------------------------------------------------------------------
def mim(x0, y0, size, top_net, bottom_net, bottom_hook=True):
    """MIM with its top plate, and optionally its bottom plate, led down to a column."""
    place("cmim", x0, y0, w=f"{size:.2f}u", l=f"{size:.2f}u")
    xt = COLUMNS[top_net][0]
    hooks.setdefault(top_net, []).append((y0 - 4.0, "TopMetal1"))
    rect("TopMetal1", xt - 0.82, y0 - 4.0, xt + 0.82, y0 + 2.0)
    if bottom_hook:
        xb = COLUMNS[bottom_net][0]
        hooks.setdefault(bottom_net, []).append((y0 - 4.0, "Metal5"))
        rect("Metal5", xb - 0.5, y0 - 4.0, xb + 0.5, y0)


y_cc = y_array + 8.0
mim(-63.6, y_cc, 56.6, "ZP", "OUTP")
mim(7.0, y_cc, 56.6, "ZN", "OUTN")
y_cs = y_cc + 64.6
mim(-20.0, y_cs, 11.5, "SENP", "CMS", bottom_hook=False)
mim(8.5, y_cs, 11.5, "SENN", "CMS", bottom_hook=False)
# both sense bottom plates on one Metal5 bar over the CMS column
hooks.setdefault("CMS", []).append((y_cs + 3.0, "Metal5"))
rect("Metal5", -8.5, y_cs + 2.5, 8.5, y_cs + 3.5)

# ----------------------------------------------------------------------
# Columns, strap ends and ports
# ----------------------------------------------------------------------
for net, xs in COLUMNS.items():
    own = [strap for strap in straps if strap[0] == net]
    ends = [strap[1] for strap in own] + [y for y, _ in hooks.get(net, [])]
    for x in xs:
        for strap in own:
            extend(strap, x)
            stack(x, strap[1], "Metal2", "Metal3")
        for y_hook, metal in hooks.get(net, []):
            if metal == "Metal1":
                stack(x, y_hook, "Metal1", "Metal3")
            else:
                stack(x, y_hook, "Metal3", metal)
        rect("Metal3", x - 0.15, min(ends) - 0.145, x + 0.15, max(ends) + 0.145)

# Each pair's straps in a band take the union of both extents, so their
# lengths match whatever the devices' order, and a shield covers the
# straps it runs beside.
def band_strap(band, net):
    return next(strap for strap in straps if strap[4] == band and strap[0] == net)


for band in dict.fromkeys(strap[4] for strap in straps):
    nets = {strap[0] for strap in straps if strap[4] == band}
    groups = [[p_net, n_net] for p_net, n_net in PAIRS.items() if p_net in nets and n_net in nets]
    groups += [[net] + covered for name, net, covered in shields if name == band]
    for group in groups:
        members = [band_strap(band, net) for net in group]
        low = min(strap[2] for strap in members)
        high = max(strap[3] for strap in members)
        for strap in members:
            strap[2], strap[3] = low, high

for net, y, x1, x2, *_ in straps:
    rect("Metal2", x1 - 0.3, y - 0.2, x2 + 0.3, y + 0.2)

for net in ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENP", "SENN", "PD", "CRP", "CRN"]:
    x = COLUMNS[net][0]
    y = min(strap[1] for strap in straps if strap[0] == net)
    label(30, net, x, y)
for net in ["VBP", "VBN", "P1", "P1B", "P2", "P2B"]:
    strap = next(s for s in straps if s[0] == net)
    label(10, net, strap[2], strap[1])

# ----------------------------------------------------------------------
# Strap and drop lengths of each pair
# ----------------------------------------------------------------------
strap_length = {(band, net): x2 - x1 for net, _, x1, x2, band in straps}
bands = list(dict.fromkeys(band for *_, band in straps))
print(f"{'band':<16}{'pair':<12}{'strap P':>9}{'strap N':>9}{'drop P':>9}{'drop N':>9}  um")
for band in bands:
    for p_net, n_net in PAIRS.items():
        if (band, p_net) in strap_length and (band, n_net) in strap_length:
            print(f"{band:<16}{p_net + '/' + n_net:<12}"
                  f"{strap_length[band, p_net]:9.1f}{strap_length[band, n_net]:9.1f}"
                  f"{drops.get((band, p_net), 0.0):9.1f}{drops.get((band, n_net), 0.0):9.1f}")
for p_net, n_net in PAIRS.items():
    total = [sum(length for (_, net), length in drops.items() if net == side) for side in (p_net, n_net)]
    print(f"{'all bands':<16}{p_net + '/' + n_net:<12}{'':18}{total[0]:9.1f}{total[1]:9.1f}")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
