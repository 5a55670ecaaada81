import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

OUT = "build/layout/core.gds"

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0), "Activ": (1, 0), "pSD": (14, 0),
}
PINS = {"Metal2": (10, 2), "Metal3": (30, 2)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_layer = {name: layout.layer(*spec) for name, spec in PINS.items()}
wires = {"Metal2": [], "Metal3": [], "Metal4": []}   # own wiring by net, for the final check


# LAYOUT HELPERS
def um(value):
    return int(round(value * 1000))


def box(name, x0, y0, x1, y1, net=None):
    shape = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
    top.shapes(layer[name]).insert(shape)
    if net and name in wires:
        wires[name].append((net, shape))


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y, mirror=False):
    rotation = db.Trans.M0 if mirror else db.Trans.R0
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, um(x), um(y))))


def via(x, y, bottom, top_layer, net=None):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=2, vn_rows=2), x, y)
    metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
    if top_layer in metals:
        for name in metals[metals.index(bottom):metals.index(top_layer) + 1]:
            if name in wires:
                wires[name].append((net, db.Box(um(x - 0.35), um(y - 0.305),
                                                um(x + 0.35), um(y + 0.305))))


# DEVICES
# Local frame: active area from (0, 0) to (width, wf). A device facing up has its source bar
# below and its gate and drain bars above; a device facing down is mirrored.
SOURCE_BAR = (-1.1, -0.4)
GATE_BAR = (0.3, 0.9)      # above wf
DRAIN_BAR = (1.4, 2.1)     # above wf
BELOW, ABOVE = 1.1, 2.1    # reach of the bars beyond the active area
MIN_WIDTH = 2.06           # keeps the gate and drain taps of one finger apart


class Device:
    def __init__(self, x, y, facing, width, height, taps):
        self.x, self.y, self.facing = x, y, facing
        self.width, self.height, self.taps = width, height, taps
        self.turned = ""   # taps wired to the channel on the other side


def footprint(kind, w, l, n):
    """Drawn width of a row entry: devices narrower than MIN_WIDTH get their bars widened."""
    if kind == "rhigh":
        return n * (w + 1.0) - 1.0
    return max(n * (l + 0.38) + 0.3, MIN_WIDTH)


def mos(kind, w, l, ng, x0, y0, facing, nets, at=None):
    wf = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.3
    pad = (footprint(kind, w, l, ng) - width) / 2

    def point(x, y):
        return x0 + pad + x, (y0 + y if facing == "up" else y0 + wf - y)

    def rect(name, xa, ya, xb, yb):
        box(name, *point(xa, ya), *point(xb, yb))

    place(pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng), x0 + pad,
          y0 + (wf if facing == "down" else 0), mirror=facing == "down")

    # gate bar
    rect("GatPoly", 0.34, wf + 0.18, 0.34 + (ng - 1) * pitch + l, wf + 0.98)
    count = max(1, min(10, int((l - 0.3) / 0.38) + 1))
    for k in range(ng):
        start = 0.34 + k * pitch + (l - (count - 1) * 0.38 - 0.16) / 2
        for c in range(count):
            rect("Cont", start + c * 0.38, wf + 0.5, start + c * 0.38 + 0.16, wf + 0.66)
    rect("Metal1", -pad, wf + GATE_BAR[0], width + pad, wf + GATE_BAR[1])

    # source and drain bars
    rect("Metal1", -pad, SOURCE_BAR[0], width + pad, SOURCE_BAR[1])
    rect("Metal2", -pad, wf + DRAIN_BAR[0], width + pad, wf + DRAIN_BAR[1])
    for k in range(ng + 1):
        xs = 0.15 + k * pitch
        if k % 2 == 0:
            rect("Metal1", xs - 0.08, SOURCE_BAR[1] - 0.05, xs + 0.08, 0.1)
            continue
        rect("Metal1", xs - 0.15, 0, xs + 0.15, wf)
        rect("Metal2", xs - 0.15, 0, xs + 0.15, wf + DRAIN_BAR[0] + 0.1)
        count_v = int((wf - 0.4) / 0.5) + 1
        for c in range(count_v):
            yv = round((0.2 + c * (wf - 0.59) / max(1, count_v - 1)) / 0.005) * 0.005
            rect("Via1", xs - 0.095, yv, xs + 0.095, yv + 0.19)

    # taps: the gate's stays clear of the drain strips' Metal2
    at = {"g": 0.3 - pad, "d": width + pad - 0.3, "s": width / 2, **(at or {})}
    drains = [0.15 + k * pitch for k in range(1, ng + 1, 2)]
    assert all(abs(at["g"] - xd) >= 0.71 for xd in drains), "gate tap on a drain strip"
    taps = {key: (nets[key], *point(at[key], y), bottom)
            for key, y, bottom in (("s", sum(SOURCE_BAR) / 2, "Metal1"),
                                   ("g", wf + sum(GATE_BAR) / 2, "Metal1"),
                                   ("d", wf + sum(DRAIN_BAR) / 2, "Metal2"))}
    return Device(x0, y0 - (BELOW if facing == "up" else ABOVE), facing, width + 2 * pad,
                  wf + BELOW + ABOVE, taps)


def rhigh(w, l, bars, x0, y0, facing, nets):
    """Straight bars in series with both ends on the side that faces the channel."""
    length = round(l / bars / 0.005) * 0.005
    pitch = w + 1.0
    ends = {"top": (length + 0.15, length + 0.41), "bottom": (-0.41, -0.15)}
    outer = "top" if facing == "up" else "bottom"
    inner = "bottom" if facing == "up" else "top"
    for k in range(bars):
        place(pcell("rhigh", w=f"{w:g}u", l=f"{length:g}u", b=0), x0 + k * pitch, y0)
        if k < bars - 1:
            ya, yb = ends[inner if k % 2 == 0 else outer]
            box("Metal1", x0 + k * pitch + 0.02, y0 + ya, x0 + (k + 1) * pitch + w - 0.02, y0 + yb)
    taps = {}
    for key, k in (("a", 0), ("b", bars - 1)):
        xc = x0 + k * pitch + w / 2
        if facing == "up":
            box("Metal1", xc - 0.35, y0 + length + 0.15, xc + 0.35, y0 + length + 1.2)
            taps[key] = (nets[key], xc, y0 + length + 0.85, "Metal1")
        else:
            box("Metal1", xc - 0.35, y0 - 1.2, xc + 0.35, y0 - 0.15)
            taps[key] = (nets[key], xc, y0 - 0.85, "Metal1")
    return Device(x0, y0 - 1.2, facing, bars * pitch - 1.0, length + 2.4, taps)


# CHANNELS
# Lanes are Metal2, 1.2 um apart. A terminal above a channel drops to its lane on Metal3 and
# one below rises on Metal4, so drops and rises never meet. Nets whose wiring lies apart along
# the channel may share one lane.
LANE = 1.2


class Channel:
    def __init__(self, name, lanes):
        self.name, self.lanes, self.ties = name, lanes, []
        self.y, self.height = 0.0, (len(lanes) + 1) * LANE
        self.points = {}

    def lane_y(self, net, from_above=False):
        """A net with two lanes takes the upper one for drops and the lower one for rises."""
        found = [i for i, names in enumerate(self.lanes)
                 if net in (names if isinstance(names, tuple) else (names,))]
        if not found:
            raise KeyError(f"{net} has no lane in channel {self.name}")
        return self.y + LANE * ((found[-1] if from_above else found[0]) + 1)


lane_vias = []


def connect(tap, channel):
    net, x, y, bottom = tap
    y_lane = channel.lane_y(net, from_above=y > channel.y)
    wire = "Metal3" if y > y_lane else "Metal4"
    if bottom != wire:
        via(x, y, bottom, wire, net)
    via(x, y_lane, "Metal2", wire, net)
    box(wire, x - 0.2, y, x + 0.2, y_lane, net)
    channel.points.setdefault((net, y_lane), []).append(x)
    lane_vias.append((channel.name, y_lane, x, net))


# NET LIST
XA = 20.4     # left edge of the devices, right of the trunks
FINGER_W, FINGER_L = 20.0, 22.8   # a quarter of each pair device
FINGER_X = FINGER_L + 0.68        # drawn length of one finger
UNIT = FINGER_X + 1.32             # pitch of the pair array
GAP = 1.5     # between devices in a row

# Pair fingers of 20u/22.8u on a point-symmetric Latin square: every row and column holds one
# finger of each device, and all four centroids fall on the array's centre.
FINGERS = {
    "A": {"d": "OIP", "g": "sgp", "s": "gmin.source"},
    "B": {"d": "OIN", "g": "sgn", "s": "gmin.source"},
    "C": {"d": "OFP", "g": "xgp", "s": "gmfb.source"},
    "D": {"d": "OFN", "g": "xgn", "s": "gmfb.source"},
}
SQUARE = ["ABCD", "CDAB", "BADC", "DCBA"]
DUMMY = {"d": "VSS", "g": "VSS", "s": "VSS"}
UNIT_TAPS = {"up": {"g": 6.0, "d": 12.0, "s": 4.0}, "down": {"g": 8.0, "d": 14.0, "s": 6.0}}

# Tails: four 27u/2u units each, A B A B below the centre line and B A B A above it
TAIL = {"A": {"d": "gmin.source", "g": "tail", "s": "VSS"},
        "B": {"d": "gmfb.source", "g": "tail", "s": "VSS"}}
TAIL_TAPS = {"up": {"g": 1.0, "d": 4.0, "s": 2.5}, "down": {"g": 4.8, "d": 2.5, "s": 1.0}}
TAIL_X = XA + 5 * UNIT + FINGER_X + 4.32
TAIL_PITCH = 6.5

# name, kind, w, l, fingers or bars, nets (drain, gate, source) or resistor ends
N_LOW = [
    ("xbias", "nmosHV", 20, 2, 1, ("IBC", "IBC", "VSS")),
    ("xcpsink", "nmosHV", 10, 2, 1, ("cascp", "IBC", "VSS")),
    ("xpssink", "nmosHV", 10, 2, 1, ("sourcegate", "IBC", "VSS")),
    ("xcndiode", "nmosHV", 10, 2, 1, ("cnbase", "cnbase", "VSS")),
    ("xtdiode", "nmosHV", 19, 2, 1, ("tail", "tail", "VSS")),
    None,
    ("xota.xsinkp", "nmosHV", 40, 2, 2, ("ota.sinkp", "IBC", "VSS")),
    ("xota.xtail", "nmosHV", 40, 2, 2, ("ota.common", "IBC", "VSS")),
    ("xota.xsinkn", "nmosHV", 40, 2, 2, ("ota.sinkn", "IBC", "VSS")),
    None,
    ("xota.xtsensep", "nmosHV", 5, 2, 1, ("ota.degsp", "IBC", "VSS")),
    ("xota.xrdegp", "rhigh", 1, 61.5, 6, ("ota.degsp", "ota.degrp")),
    ("xota.xtrefp", "nmosHV", 5, 2, 1, ("ota.degrp", "IBC", "VSS")),
    ("xota.xtrefn", "nmosHV", 5, 2, 1, ("ota.degrn", "IBC", "VSS")),
    ("xota.xrdegn", "rhigh", 1, 61.5, 6, ("ota.degrn", "ota.degsn")),
    ("xota.xtsensen", "nmosHV", 5, 2, 1, ("ota.degsn", "IBC", "VSS")),
    None,
    ("xtailsp", "nmosHV", 10, 2, 1, ("comsp", "IBC", "VSS")),
    ("xtailsn", "nmosHV", 10, 2, 1, ("comsn", "IBC", "VSS")),
]
N_HIGH = [
    ("xota.xncasp", "nmosHV", 40, 1, 2, ("OUTP", "cascn", "ota.sinkp")),
    ("xota.xinp", "nmosHV", 40, 2, 2, ("ota.foldp", "SUMP", "ota.common")),
    ("xota.xinn", "nmosHV", 40, 2, 2, ("ota.foldn", "SUMN", "ota.common")),
    ("xota.xncasn", "nmosHV", 40, 1, 2, ("OUTN", "cascn", "ota.sinkn")),
    None,
    ("xota.xsensep", "nmosHV", 10, 2, 1, ("ota.sense", "OUTP", "ota.degsp")),
    ("xota.xrefp", "nmosHV", 10, 2, 1, ("ota.ref", "VCMX", "ota.degrp")),
    ("xota.xrefn", "nmosHV", 10, 2, 1, ("ota.ref", "VCMX", "ota.degrn")),
    ("xota.xsensen", "nmosHV", 10, 2, 1, ("ota.sense", "OUTN", "ota.degsn")),
    None,
    ("xsensesp", "nmosHV", 4, 4, 1, ("sensesum", "DP", "comsp")),
    ("xrefsp", "nmosHV", 4, 4, 1, ("VDD", "VCMS", "comsp")),
    ("xrefsn", "nmosHV", 4, 4, 1, ("VDD", "VCMS", "comsn")),
    ("xsensesn", "nmosHV", 4, 4, 1, ("sensesum", "DN", "comsn")),
]
# The PMOS cascodes turn their outputs to the upper channel, so their drain and source swap.
P_ROW = [
    ("xsrcp", "pmosHV", 160, 4, 8, ("DP", "sourcegate", "srcp")),
    ("xpsdiode", "pmosHV", 30.8, 4, 2, ("sourcegate", "sourcegate", "psbase")),
    ("xsrcn", "pmosHV", 160, 4, 8, ("DN", "sourcegate", "srcn")),
    None,
    ("xota.xtopp", "pmosHV", 60, 2, 3, ("ota.foldp", "ota.ref", "VDD")),
    ("xota.xpcasp", "pmosHV", 40, 1, 2, ("ota.foldp", "cascp", "OUTP")),
    ("xota.xpcasn", "pmosHV", 40, 1, 2, ("ota.foldn", "cascp", "OUTN")),
    ("xota.xtopn", "pmosHV", 60, 2, 3, ("ota.foldn", "ota.ref", "VDD")),
    None,
    ("xota.xdref", "pmosHV", 10, 2, 1, ("ota.ref", "ota.ref", "VDD")),
    ("xota.xdsense", "pmosHV", 10, 2, 1, ("ota.sense", "ota.sense", "VDD")),
    None,
    ("xcpdiode", "pmosHV", 10, 2, 1, ("pref", "pref", "VDD")),
    ("xcnsource", "pmosHV", 10, 2, 1, ("cascn", "pref", "VDD")),
    None,
    ("xsdiode", "pmosHV", 10, 2, 1, ("sensesum", "sensesum", "VDD")),
    ("xscopy", "pmosHV", 10, 2, 1, ("tail", "sensesum", "VDD")),
]
RESISTORS = [
    ("xrsrcp", "rhigh", 16, 234, 6, ("VDD", "srcp")),
    ("xrps", "rhigh", 3.1, 234, 6, ("VDD", "psbase")),
    ("xrsrcn", "rhigh", 16, 234, 6, ("VDD", "srcn")),
    None,
    ("xrcp", "rhigh", 1, 74.3, 2, ("pref", "cascp")),
    ("xrcn", "rhigh", 1, 65.5, 2, ("cascn", "cnbase")),
]
TAPS = {"xtailsn": {"d": 1.4},          # clears the lane via of xsensesn's source
        "xota.xsinkp": {"d": 3.5},      # clear the lane vias of the NMOS cascodes' sources
        "xota.xsinkn": {"d": 3.5},
        "xota.xpcasp": {"d": 1.3},      # clear the lane vias of the CMFB sense drains
        "xota.xpcasn": {"d": 1.3},
        "xsrcn": {"d": 33.8},           # clears the lane via of xsensesp's drain
        "xsdiode": {"s": 0.5}}          # clears xrsrcn's VDD end

# Switches (drain, gate, source) in one finger each: the transmission gates of exchange.spice
# and chopper C's quad. Both exchange rows run the state-1 path, the share and the state-2 path
# in the same order, so every pair gate line takes three switches of each row. The share
# switches join two gate lines, so their drains turn down to the channel below as well. C's
# quad runs straight P, crossed P, crossed N and straight N, so that it is its own mirror image
# with P and N exchanged. The exchange faces up and C faces down, so that all of them take their
# gates from the lower channel.
EXCHANGE_N = [
    ("xexchange.xn1inp", "nmosHV", 10, 0.5, 1, ("INP", "PS", "sgp")),
    ("xexchange.xn1fbp", "nmosHV", 10, 0.5, 1, ("FBP", "PS", "xgp")),
    ("xexchange.xn1fbn", "nmosHV", 10, 0.5, 1, ("FBN", "PS", "xgn")),
    ("xexchange.xn1inn", "nmosHV", 10, 0.5, 1, ("INN", "PS", "sgn")),
    ("xexchange.xnsharep", "nmosHV", 10, 0.5, 1, ("xgp", "SH", "sgp")),
    None,
    ("xexchange.xnsharen", "nmosHV", 10, 0.5, 1, ("xgn", "SH", "sgn")),
    ("xexchange.xn2inp", "nmosHV", 10, 0.5, 1, ("INP", "PX", "xgp")),
    ("xexchange.xn2fbp", "nmosHV", 10, 0.5, 1, ("FBP", "PX", "sgp")),
    ("xexchange.xn2fbn", "nmosHV", 10, 0.5, 1, ("FBN", "PX", "sgn")),
    ("xexchange.xn2inn", "nmosHV", 10, 0.5, 1, ("INN", "PX", "xgn")),
]
EXCHANGE_P = [
    ("xexchange.xp1inp", "pmosHV", 20, 0.5, 1, ("INP", "PSB", "sgp")),
    ("xexchange.xp1fbp", "pmosHV", 20, 0.5, 1, ("FBP", "PSB", "xgp")),
    ("xexchange.xp1fbn", "pmosHV", 20, 0.5, 1, ("FBN", "PSB", "xgn")),
    ("xexchange.xp1inn", "pmosHV", 20, 0.5, 1, ("INN", "PSB", "sgn")),
    ("xexchange.xpsharep", "pmosHV", 20, 0.5, 1, ("xgp", "SHB", "sgp")),
    None,
    ("xexchange.xpsharen", "pmosHV", 20, 0.5, 1, ("xgn", "SHB", "sgn")),
    ("xexchange.xp2inp", "pmosHV", 20, 0.5, 1, ("INP", "PXB", "xgp")),
    ("xexchange.xp2fbp", "pmosHV", 20, 0.5, 1, ("FBP", "PXB", "sgp")),
    ("xexchange.xp2fbn", "pmosHV", 20, 0.5, 1, ("FBN", "PXB", "sgn")),
    ("xexchange.xp2inn", "pmosHV", 20, 0.5, 1, ("INN", "PXB", "xgn")),
]
SHARES = ("xexchange.xnsharep", "xexchange.xnsharen", "xexchange.xpsharep", "xexchange.xpsharen")
TURNED = {name: "d" for name in SHARES}
TAPS.update({name: {"s": 0.4} for name in SHARES})   # clears the drain's drop
CHOP_HIGH_N = [
    ("xchopc.xnsp", "nmosHV", 10, 0.5, 1, ("SUMP", "PH", "DP")),
    ("xchopc.xnxp", "nmosHV", 10, 0.5, 1, ("SUMN", "PHB", "DP")),
    ("xchopc.xnxn", "nmosHV", 10, 0.5, 1, ("SUMP", "PHB", "DN")),
    ("xchopc.xnsn", "nmosHV", 10, 0.5, 1, ("SUMN", "PH", "DN")),
]
CHOP_HIGH_P = [
    ("xchopc.xpsp", "pmosHV", 20, 0.5, 1, ("SUMP", "PHB", "DP")),
    ("xchopc.xpxp", "pmosHV", 20, 0.5, 1, ("SUMN", "PH", "DP")),
    ("xchopc.xpxn", "pmosHV", 20, 0.5, 1, ("SUMP", "PH", "DN")),
    ("xchopc.xpsn", "pmosHV", 20, 0.5, 1, ("SUMN", "PHB", "DN")),
]

# Lanes of each channel, bottom up. Both pair sources sit between two VSS lanes, and chopper
# C's clocks between a VSS and a VDD lane, apart from the signal lanes. The exchange's control
# lines share the lanes of OTA nets that end left of it.
PAIR_LANES = ["VSS", "sgp", "sgn", "xgp", "xgn", "OIP", "OIN", "OFP", "OFN"]
SOURCE_LANES = ["VSS", "gmin.source", "gmfb.source", "VSS"]
LANES = {
    "array0": ["VSS", "OUTN", "OUTP"],
    "array1": SOURCE_LANES,
    "array2": PAIR_LANES,
    "array3": SOURCE_LANES + ["tail"],
    "array4": PAIR_LANES,
    "array5": SOURCE_LANES,
    "array6": ["VSS", "OUTP", "OUTN", "VSS", "sgp", "sgn", "xgp", "xgn", "VDD"],
    "lower": ["VSS", "IBC", "cascp", "sourcegate", "cnbase", "tail", ("ota.sinkp", "PS"),
              ("ota.common", "PSB"), ("ota.sinkn", "PX"), ("ota.degsp", "PXB"), ("ota.degrp", "SH"),
              ("ota.degrn", "SHB"), "ota.degsn", "comsp", "comsn", "INP", "INN", "FBP", "FBN", "VSS",
              "PH", "PHB", "VDD", "SUMP", "SUMN"],
    "middle": ["VSS", "OUTP", "OUTN", "VCMX", "VCMS", "VDD", "SUMP", "SUMN", "DP", "DN",
               "ota.foldp", "ota.foldn", "ota.ref", "ota.sense", "sensesum", "cascn", "sourcegate",
               "cascp", "pref", "tail", "VDD"],
    "upper": ["VDD", "OUTP", "OUTN", "psbase", "srcp", "srcn", "pref", "cascp", "cascn",
              "cnbase"],
}

# Trunks are Metal3 columns left of the rows that join the lanes of one net. Nets of the
# array and nets of the rows above it share a column.
TRUNK_COLUMNS = [["OUTP"], ["OUTN"], ["VSS"], ["tail"], ["gmin.source", "VDD"],
                 ["gmfb.source", "cascp"], ["sgp", "cascn"], ["sgn", "cnbase"],
                 ["xgp", "pref"], ["xgn", "sourcegate"], ["OIP", "INP"], ["OIN", "INN"],
                 ["OFP", "FBP"], ["OFN", "FBN"], ["PH"], ["PHB"]]
TRUNKS = {net: [0.6 + k * LANE] for k, nets in enumerate(TRUNK_COLUMNS) for net in nets}
TRUNKS["gmin.source"].append(XA + 5 * UNIT + FINGER_X + 1.2)
TRUNKS["gmfb.source"].append(XA + 5 * UNIT + FINGER_X + 2.4)
PORTS = ["INP", "INN", "FBP", "FBN", "OIP", "OIN", "OFP", "OFN", "DP", "DN", "SUMP", "SUMN", "OUTP",
         "OUTN", "PS", "PSB", "PX", "PXB", "SH", "SHB", "PH", "PHB", "IBC", "VCMS", "VCMX", "VDD",
         "VSS"]


# PLACEMENT
channels = {name: Channel(name, lanes) for name, lanes in LANES.items()}
placed = []   # device, channel below, channel above


def row(specs, y_bottom, facing, below, above, centres=None, start=XA):
    """Places groups of devices left to right from start, group k centred on centres[k] if given."""
    groups = [[]]
    for spec in specs:
        if spec is None:
            groups.append([])
        else:
            groups[-1].append(spec)
    x_free, middles, devices = start, [], []
    for k, group in enumerate(groups):
        widths = [footprint(kind, w, l, n) for _, kind, w, l, n, _ in group]
        span = sum(widths) + GAP * (len(group) - 1)
        x = x_free if centres is None else max(x_free, centres[k] - span / 2)
        middles.append(x + span / 2)
        for (name, kind, w, l, n, nets), width in zip(group, widths):
            if kind == "rhigh":
                y0 = y_bottom + (BELOW if facing == "up" else 1.2)
                device = rhigh(w, l, n, x, y0, facing, dict(zip("ab", nets)))
            else:
                y0 = y_bottom + (BELOW if facing == "up" else ABOVE)
                device = mos(kind, w, l, n, x, y0, facing, dict(zip("dgs", nets)), TAPS.get(name))
                device.turned = TURNED.get(name, "")
            devices.append(device)
            placed.append((device, below, above))
            x += width + GAP
        x_free = x - GAP + 3.0
    return devices, middles


def extent(devices):
    return (min(d.x for d in devices), min(d.y for d in devices),
            max(d.x + d.width for d in devices), max(d.y + d.height for d in devices))


def thick_oxide(devices):
    x0, y0, x1, y1 = extent(devices)
    box("ThickGateOx", x0 - 0.62, y0 - 0.3, x1 + 0.62, y1 + 0.3)


def island(devices, channel):
    """NWell around PMOS switches, reaching over the VDD lane of the channel below that ties it."""
    x0, y0, x1, y1 = extent(devices)
    below, above = (BELOW, ABOVE) if devices[0].facing == "up" else (ABOVE, BELOW)
    y_lane = channels[channel].lane_y("VDD")
    assert y_lane < y0, "the tying channel lies below the switches"

    # The far ends of 20 um fingers lie beyond the 20 um latch-up reach (LU.a) of the tie
    # under the lane, so a vertical tie stands right of every quad, joined to it in Metal1.
    ends = [a.x + a.width for a, b in zip(devices, devices[1:])
            if b.x - a.x - a.width > GAP + 0.1]
    for x in ends + [x1]:
        y_strip = y0 + 0.3   # inside the row's ThickGateOx by more than TGO.a asks
        place(pcell("ntap1", w="1u", l=f"{y1 - above - y_strip:.3f}u"), x + 1.0, y_strip)
        box("Metal1", x + 1.08, y_lane, x + 1.92, y_strip + 0.5)
        box("nBuLay", x + 0.76, y_lane, x + 2.24, y_strip + 0.5)   # one shape with the tie's
    box("NWell", x0 - 1.0, y_lane - 1.2, x1 + 2.5, y1 - above + 0.62)
    channels[channel].ties.append(("ntap1", "VDD", x0 - 0.5, x1 + 2.0, True))


# pair array with its ring of dummies, and the tails beside rows 2 and 3
y = channels["array0"].height
array = []
for r in range(6):
    facing = "down" if r % 2 == 0 else "up"
    base = y + (BELOW if facing == "up" else ABOVE)
    devices = []
    for c in range(6):
        nets = DUMMY if r in (0, 5) or c in (0, 5) else FINGERS[SQUARE[r - 1][c - 1]]
        devices.append(mos("nmosHV", FINGER_W, FINGER_L, 1, XA + c * UNIT, base, facing, nets,
                           UNIT_TAPS[facing]))
    if r in (2, 3):
        tail_facing = "up" if facing == "down" else "down"
        for k, letter in enumerate("ABAB" if r == 2 else "BABA"):
            devices.append(mos("nmosHV", 27, 2, 2, TAIL_X + k * TAIL_PITCH,
                               base + (0.5 if r == 2 else 1.0), tail_facing, TAIL[letter],
                               TAIL_TAPS[tail_facing]))
    placed.extend((d, f"array{r}", f"array{r + 1}") for d in devices)
    array.extend(devices)
    y += FINGER_W + BELOW + ABOVE
    channels[f"array{r + 1}"].y = y
    y += channels[f"array{r + 1}"].height
thick_oxide(array)
x0, _, x1, _ = extent(array)
for r in range(6):
    channels[f"array{r}"].ties = [("ptap1", "VSS", x0, x1, False)]

# OTA, bias and CMFB rows, with the exchange right of the lower row and chopper C right of the
# upper one
n_low, middles = row(N_LOW, y, "up", "array6", "lower")
low_n, _ = row(EXCHANGE_N, y, "up", "array6", "lower", start=extent(n_low)[2] + 3.0)
low_p, _ = row(EXCHANGE_P, y, "up", "array6", "lower", start=extent(low_n)[2] + 5.0)
assert extent(low_p)[2] + 2.5 < x1 + 1.4, "the exchange reaches the capacitor taps"
thick_oxide(n_low + low_n + low_p)
island(low_p, "array6")
channels["array6"].ties.append(("ptap1", "VSS", XA, extent(low_n)[2], False))
channels["lower"].y = y = extent(n_low)[3]
y += channels["lower"].height
n_high, _ = row(N_HIGH, y, "up", "lower", "middle", centres=middles[1:])
x_trunk = extent(n_high)[2] + 1.8   # summing nodes, from chopper C's drains up to the OTA
TRUNKS.update({"SUMP": [x_trunk], "SUMN": [x_trunk + LANE]})
# C drops to the upper lanes of the channel below it and the exchange rises to the lower ones,
# so the two need no common places.
high_n, _ = row(CHOP_HIGH_N, y, "down", "lower", "middle", start=x_trunk + LANE + 3.0)
high_p, _ = row(CHOP_HIGH_P, y, "down", "lower", "middle", start=extent(high_n)[2] + 5.0)
thick_oxide(n_high + high_n + high_p)
island(high_p, "lower")
channels["lower"].ties.append(("ptap1", "VSS", XA, extent(low_n + high_n)[2], False))
# The upper row stands as tall as the OTA's 20 um fingers, so the lower ends of its devices lie
# more than 20 um from the ties above and below (LU.b). The channel's second VSS lane, the shield
# under chopper C's clocks, carries a tie as well.
channels["lower"].ties.append(("ptap1", "VSS", XA, extent(high_n)[2], True))
channels["middle"].y = y = extent(n_high)[3]
channels["middle"].ties.append(("ptap1", "VSS", XA, extent(high_n)[2], False))
y += channels["middle"].height
p_row, _ = row(P_ROW, y, "down", "middle", "upper")
thick_oxide(p_row)
channels["upper"].y = y = extent(p_row)[3]
px0, py0, px1, _ = extent(p_row)
# ties above and below, because fingers of 20 um reach beyond 20 um from either one (LU.a)
for name in ("middle", "upper"):
    channels[name].ties.append(("ntap1", "VDD", XA, px1, True))
box("NWell", px0 - 1.0, channels["middle"].lane_y("VDD", from_above=True) - 1.2,
    px1 + 1.0, channels["upper"].lane_y("VDD") + 1.2)
y += channels["upper"].height
row(RESISTORS, y, "down", "upper", None)

# output capacitors: two 5 pF units an output (rule MIM.g) in one column right of the array
# and the rows, OUTP at both ends and OUTN between them, with one Metal5 sheet as the bottom
# plate of all four. Each unit is tapped on its left side, because the inner two have no
# free edge above or below, and the OUTN taps sit further out to pass the OUTP taps.
CAP = 57.7
xc, yc = x1 + 5.2, 1.4
cap_taps = []
for k, (net, channel) in enumerate((("OUTP", "array0"), ("OUTN", "array0"),
                                    ("OUTN", "array6"), ("OUTP", "array6"))):
    y_cap = yc + k * (CAP + 1.2)
    place(pcell("cmim", w=f"{CAP}u", l=f"{CAP}u"), xc, y_cap)
    x_tap, y_tap = xc - (2.2 if net == "OUTP" else 3.6), y_cap + CAP / 2
    wire = "Metal3" if y_tap > channels[channel].lane_y(net) else "Metal4"
    box("TopMetal1", x_tap - 0.8, y_tap - 1.5, xc + 1.0, y_tap + 1.5)
    place(pcell("via_stack", b_layer=wire, t_layer="TopMetal1"), x_tap, y_tap)
    cap_taps.append(((net, x_tap, y_tap, wire), channel))
xm, y_sheet = xc + CAP / 2, yc + 4 * CAP + 3 * 1.2
box("Metal5", xm - 0.6, y_sheet, xm + 0.6, y_sheet + 2.6)
place(pcell("via_stack", b_layer="Metal4", t_layer="Metal5"), xm, y_sheet + 1.8)
cap_taps.append((("VSS", xm, y_sheet + 1.8, "Metal4"), "middle"))
assert x1 + 1.0 < xc - 4.0, "capacitor taps reach the tails"
assert y_sheet + 3.1 < channels["middle"].lane_y("VSS"), "capacitors reach the lanes above"


# WIRING
for device, below, above in placed:
    for key, tap in device.taps.items():
        if key in "ab":
            channel = above if device.facing == "up" else below
        elif device.facing == "up":
            channel = below if key == "s" else above
        else:
            channel = above if key == "s" else below
        if key in device.turned:
            channel = below if channel == above else above
        connect(tap, channels[channel])
for tap, channel in cap_taps:
    connect(tap, channels[channel])

# substrate and well ties under their supply lane
for channel in channels.values():
    for kind, net, xa, xb, upper in channel.ties:
        y_lane = channel.lane_y(net, from_above=upper)
        half = 0.39 if kind == "ptap1" else 0.5
        place(pcell(kind, w=f"{xb - xa:.3f}u", l=f"{2 * half:g}u"), xa, y_lane - half)

        # a tie via next to a lane via of the same lane would leave a Metal2 notch (M2.b)
        taken = [x for name, y, x, _ in lane_vias if name == channel.name and y == y_lane]
        spots = [xa + 0.5 + k * 10 for k in range(int((xb - xa - 1.0) / 10) + 1)]
        spots = [x for x in spots if all(abs(x - other) >= 1.0 for other in taken)]
        assert spots, f"no room for a tie via in channel {channel.name}"
        for x in spots:
            via(x, y_lane, "Metal1", "Metal2", net)
        channel.points.setdefault((net, y_lane), []).extend([xa + 0.35, xb - 0.35])

# trunks
for net, xs in TRUNKS.items():
    lanes = [(c, key) for c in channels.values() for key in c.points if key[0] == net]
    ya, yb = min(key[1] for _, key in lanes), max(key[1] for _, key in lanes)
    for x in xs:
        box("Metal3", x - 0.3, ya - 0.3, x + 0.3, yb + 0.3, net)
        for channel, key in lanes:
            via(x, key[1], "Metal2", "Metal3", net)
            channel.points[key].append(x)

# Both pair sources get lanes of one length in every channel they share, because a
# difference of 0.4 ohm in their wiring is already 5 uV of offset. The two sides of every
# switched line do as well, so that the switches' charge meets equal wiring, and the four pair
# gate lines carry equal loads.
for pair in (("gmin.source", "gmfb.source"), ("sgp", "sgn", "xgp", "xgn"), ("INP", "INN"),
             ("FBP", "FBN"), ("DP", "DN"), ("SUMP", "SUMN"), ("PS", "PSB"), ("PX", "PXB"),
             ("SH", "SHB"), ("PH", "PHB")):
    for channel in channels.values():
        keys = [key for key in channel.points if key[0] in pair]
        span = [x for key in keys for x in channel.points[key]]
        for key in keys:
            channel.points[key] += [min(span), max(span)]

# lanes
for channel in channels.values():
    for (net, y_lane), xs in channel.points.items():
        box("Metal2", min(xs) - 0.35, y_lane - 0.3, max(xs) + 0.35, y_lane + 0.3, net)


# PORT LABELS
for net in PORTS:
    lanes = [(key[1], min(xs)) for c in channels.values() for key, xs in c.points.items()
             if key[0] == net]
    y_label, x = min(lanes)
    name = "Metal2"
    if net in TRUNKS:
        x, name = TRUNKS[net][0], "Metal3"
    top.shapes(pin_layer[name]).insert(db.Box(um(x - 0.25), um(y_label - 0.25),
                                              um(x + 0.25), um(y_label + 0.25)))
    top.shapes(pin_layer[name]).insert(db.Text(net, db.Trans(um(x), um(y_label))))


# WIRING CHECK
# Two nets closer than the spacing rule on one layer, or two lane vias that nearly overlap,
# would show only as a DRC or LVS failure without a place.
problems = []
for name, shapes in wires.items():
    shapes.sort(key=lambda item: item[1].left)
    for i, (net_a, a) in enumerate(shapes):
        grown = a.enlarged(db.Vector(209, 209))
        for net_b, b in shapes[i + 1:]:
            if b.left > grown.right:
                break
            if net_a != net_b and grown.overlaps(b):
                problems.append(f"{name}: {net_a} {a} against {net_b} {b}")
lane_vias.sort()
for (name_a, y_a, x_a, net_a), (name_b, y_b, x_b, net_b) in zip(lane_vias, lane_vias[1:]):
    if name_a == name_b and y_a == y_b and 0 < x_b - x_a < 0.8:
        problems.append(f"{name_a}: lane vias of {net_a} and {net_b} at {x_a:.2f}, {x_b:.2f}")
for line in problems[:40]:
    print(line)
assert not problems, f"{len(problems)} wiring conflicts"


# LATCH-UP CHECK
# The kit's deck passes an N+ active shape that touches the 20 um reach of a tie anywhere, so
# every part of one is held to that reach here (LU.b).
def drawn(name):
    return db.Region(top.begin_shapes_rec(layer[name]))


outside_well = db.Region(top.bbox()) - drawn("NWell")
n_active = (drawn("Activ") - drawn("pSD")) & outside_well
reach = (drawn("Activ") & drawn("pSD") & outside_well).merged()
for _ in range(40):
    reach = reach.sized(um(0.5), um(0.5), 2)   # 20 um in the deck's octagon steps
far = (n_active - reach).merged()
for part in list(far.each())[:40]:
    print(f"N+ active beyond 20 um of a substrate tie: {part.bbox().to_dtype(layout.dbu)}")
assert far.is_empty(), f"{far.count()} parts of N+ active beyond 20 um of a substrate tie"

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
