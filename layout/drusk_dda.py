import sys

import gdstk

import draw
from draw import ROOT, Drawing, Mos, channel, finger, gate_bar, kind, snap, tie, wire_group

BUILD = ROOT / "build" / "layout"
NETLIST = ROOT / "spice" / "drusk_dda.spice"
DEVICES = draw.devices(NETLIST, "drusk_dda")

# LAYOUT CHOICES
# Every finger has the schematic's width (w / ng) and length, and every device its ng fingers
# (doc/notes/layout-finger-width.rst). The sizes come from the netlist; only the arrangement is
# the layout's own.
SEGMENTS = 40            # rppd segments of each sense resistor, joined in series on Metal2
STRIP_PITCH = 0.9        # resistor strips, SalBlock and EXTBlock of neighbours abutting
ROW_GAP = 2.0            # Activ to Activ between PCells in a row
LOAD_SHIFT = 3.0         # the upper load row sits this far right, so its stubs miss the lower row's
PITCH = 0.6
X0 = 6.5                 # left end of the device rows, right of the supply straps
VSS_STRAP, VDDA_STRAP = (1.0, 2.6), (3.2, 4.6)


# DEVICE CHECKS
def same(*names):
    first = DEVICES[names[0]]
    for name in names[1:]:
        other = DEVICES[name]
        if (other["w"], other["l"], other["ng"], other["model"]) != (first["w"], first["l"], first["ng"], first["model"]):
            sys.exit(f"{names[0]} and {name} differ; they are drawn as matched units")
    return first


LOAD = same("XMlp1", "XMlp2", "XMlp3", "XMln1", "XMln2", "XMln3", "XMr1", "XMr2", "XMr3")
CM = same("XMkp1", "XMkp2", "XMkn1", "XMkn2")
SIGNAL = same("XMsp", "XMsn")
THRESHOLD = same("XMtp", "XMtn")
TAIL_UNIT = same("XMtt1", "XMtt2")
if LOAD["ng"] != 4 or CM["ng"] != 1:
    sys.exit("the load stacks are drawn as units of two fingers of each device, the CM devices as single fingers")
if SIGNAL["ng"] % 8 or THRESHOLD["ng"] % 8:
    sys.exit("the pairs are drawn as ABBA groups of two-finger units, half the fingers in each of two PCells")
if finger(SIGNAL) != finger(THRESHOLD):
    sys.exit("the signal and threshold pairs are drawn with one finger width")
RP, RN = DEVICES["XRp"], DEVICES["XRn"]
if (RP["w"], RP["l"]) != (RN["w"], RN["l"]):
    sys.exit("XRp and XRn differ; the sense resistors are drawn as interleaved equal segments")
SEGMENT_L = snap(RP["l"] / SEGMENTS)
if abs(SEGMENT_L * SEGMENTS - RP["l"]) > 1e-6:
    sys.exit(f"{RP['l']} um does not split into {SEGMENTS} segments on the grid")
CP, CN = DEVICES["XCp"], DEVICES["XCn"]
if (CP["w"], CP["l"]) != (CN["w"], CN["l"]):
    sys.exit("XCp and XCn differ")


# PCELL SPECS
def spec(device, nets, gates, **wiring):
    return dict(kind=kind(device), w=finger(device), l=device["l"], ng=len(gates), nets=nets, gates=gates, **wiring)


def small(name, bar_side, **wiring):
    device = DEVICES[name]
    if device["ng"] != 1:
        sys.exit(f"{name} has {device['ng']} fingers; it is drawn as a single finger")
    drain, gate, source, _ = device["nodes"]
    level = 1 if device["w"] < 0.5 else 0  # the stripe's via pad of a short device reaches the first bar level
    return spec(device, [source, drain], [gate], bars={gate: (bar_side, "left", level)}, **wiring)


def stack_unit(top, upper, lower, source="VSS"):
    """Two fingers of each device of a three-high stack, mirrored about the top node: S L U T U L S."""
    return [source, lower, upper, top, upper, lower]


def load_row(first, second):
    """Two stack units on one VSS source with a dummy finger at each end."""
    nets = ["VSS"] + stack_unit(*first) + stack_unit(*second) + ["VSS", "VSS"]
    return nets, ["VSS"] + ["VB"] * 12 + ["VSS"]


def pair_row(order, source, drains, gates):
    """Two-finger units that share a drain, in the order given (A or B), on one source, with a
    dummy finger at each end: S D S dA S dA ... S D S."""
    nets, gate_nets = [source, source], [source]
    for letter in order:
        nets += [drains[letter], source]
        gate_nets += [gates[letter]] * 2
    nets.append(source)
    gate_nets.append(source)
    return nets, gate_nets


P_SIDE = ("AP", "LP1", "LP2")
N_SIDE = ("AN", "LN1", "LN2")
nets, gates = load_row(P_SIDE, N_SIDE)
N1 = [("loads_a", spec(LOAD, nets, gates, up={"AP", "AN", "LP1", "LP2", "LN1", "LN2"},
                        bars={"VB": ("top", "straight", 0)}))]
nets, gates = load_row(N_SIDE, P_SIDE)
N2 = [("loads_b", spec(LOAD, nets, gates, down={"AP", "AN", "LP1", "LP2", "LN1", "LN2"},
                        bars={"VB": ("bottom", "straight", 0)}))]
N3 = [
    ("replica", spec(LOAD, stack_unit("VB", "R1", "R2") + stack_unit("VB", "R1", "R2") + ["VSS"], ["VB"] * 12,
                     up={"VB", "R1", "R2"}, bars={"VB": ("top", "straight", 0)})),
    *[(name, small(name, "top", up={DEVICES[name]["nodes"][0]})) for name in ("XMzb", "XMzp", "XMzn", "XMpd1", "XMpd3")],
]
# CM stacks as A B B A: XMkp2 XMkn2 XMkn1 in one PCell (sharing VSS and KN1), XMkp1 in the next
N4 = [
    ("cm_a", spec(CM, ["KP1", "KP1", "VSS", "KN1", "AN"], ["KP1", "S", "S", "S"], down={"KP1", "AN"},
                  bars={"S": ("bottom", "left", 0)})),
    ("cm_b", spec(CM, ["AP", "KP1", "KP1"], ["S", "KP1"], down={"KP1", "AP"}, bars={"S": ("bottom", "right", 0)})),
]
SIG = dict(source="TS", drains={"A": "XN", "B": "XP"}, gates={"A": "QP", "B": "QN"})
THR = dict(source="TT", drains={"A": "XP", "B": "XN"}, gates={"A": "THP", "B": "THN"})


def abba(groups, flip):
    text = "ABBA" * groups
    return text.translate(str.maketrans("AB", "BA")) if flip else text


def pair_spec(device, pins, flip):
    nets, gates = pair_row(abba(device["ng"] // 8, flip), **pins)
    first, second = pins["gates"]["A"], pins["gates"]["B"]
    return spec(device, nets, gates, down={pins["source"], *pins["drains"].values()},
                bars={first: ("bottom", "left", 0), second: ("bottom", "right", 1)})


P = [
    ("XMpd2", small("XMpd2", "bottom", down={"PDB"})),
    ("XMpd4", small("XMpd4", "bottom", down={"PDX"})),
    ("XMrs", small("XMrs", "bottom", down={"VB"})),
    ("XMtt", spec(TAIL_UNIT, ["VDDA", "TT1", "TT"], ["PB", "PB"], down={"TT"}, bars={"PB": ("bottom", "left", 0)})),
    ("thr_a", pair_spec(THRESHOLD, THR, False)),
    ("sig_a", pair_spec(SIGNAL, SIG, False)),
    ("XMts", spec(DEVICES["XMts"], ["VDDA", "TS", "VDDA"], ["PB", "PB"], down={"TS"},
                  bars={"PB": ("bottom", "left", 0)})),
    ("sig_b", pair_spec(SIGNAL, SIG, True)),
    ("thr_b", pair_spec(THRESHOLD, THR, True)),
    ("XMcp", small("XMcp", "bottom", down={"XP", "AP"})),
    ("XMcn", small("XMcn", "bottom", down={"XN", "AN"})),
]
for name in ("XMts", "XMtt"):
    device = DEVICES[name] if name == "XMts" else TAIL_UNIT
    if finger(device) != finger(DEVICES["XMrs"]):
        sys.exit(f"{name} is not drawn in PB units of XMrs's width")

# CHANNEL TRACKS, top down
# AP and AN, QP and QN, THP and THN each lie between tracks that are still while the preamp
# works, never beside each other or a track that moves.
C1 = ["AP", "LP1", "LP2", "VB", "LN2", "LN1", "AN"]
C2 = ["S", "KP1", "R2", "AP", "R1", "AN", "VB", "PDX", "PDB", "PD"]
C3 = ["PD", "QP", "PB", "QN", "PDB", "THP", "TS", "THN", "NB", "TT", "VB", "PDX", "XP", "AP", "VSS", "AN", "XN"]

# DEVICE VARIANTS
ROWS = [N1, N2, N3, N4, P]
VARIANTS = {draw.variant(s)[0]: draw.variant(s) for row in ROWS for _, s in row}
RESISTOR = ["rppd_segment", "rppd", {"w": f"{RP['w']:g}u", "l": f"{SEGMENT_L:g}u", "b": "0"}]
CAPACITOR = ["cmim_dda", "cmim", {"w": f"{CP['w']:g}u", "l": f"{CP['l']:g}u"}]
CELLS = draw.pcells(list(VARIANTS.values()) + [RESISTOR, CAPACITOR], BUILD / "drusk_dda_devices.gds")
d = Drawing("drusk_dda")



def height(row):
    return max(s["w"] for _, s in row)


def place(row, x, y):
    placed = []
    for name, s in row:
        mos = Mos(d, CELLS[draw.variant(s)[0]], x, y, s["nets"], s["gates"])
        placed.append((name, mos, s))
        x = snap(mos.right + ROW_GAP)
    return placed


def dummy_gates(row, side):
    """A dummy finger's gate, contacted on the given side, strapped to its outer stripe, so the
    finger has one net on all three terminals and LVS drops it."""
    for _, mos, _ in row:
        last = len(mos.gate_nets) - 1
        for index, stripe in ((0, 0), (last, last + 1)):
            net = mos.gate_nets[index]
            if mos.nets[index] != net or mos.nets[index + 1] != net:
                continue
            y = gate_bar(d, mos, [index], side, net)
            edge = mos.top - 0.3 if side == "top" else mos.bottom + 0.3
            x0, x1 = sorted((mos.stripe_x(stripe), mos.gate_x(index)))
            d.box("Metal1", x0 - 0.08, min(y, edge) - 0.13 * (side == "bottom"), x1,
                  max(y, edge) + 0.13 * (side == "top"), net)


def tracks_from(nets, low):
    """A channel's tracks with the lowest at low. Returns them and the highest track's y."""
    top = snap(low + (len(nets) - 1) * PITCH)
    tracks, _ = channel(d, nets, top)
    return tracks, top


# FLOOR PLAN (um, bottom up)
RAIL0 = (0.5, 1.1)
RAIL_GAP = 0.75                          # device to rail across a dummy gate's contact
Y_N1 = snap(RAIL0[1] + RAIL_GAP)
C1_LOW = snap(Y_N1 + height(N1) + 1.1)
c1, top = tracks_from(C1, C1_LOW)
Y_N2 = snap(top + 1.1)
RAIL1 = (snap(Y_N2 + height(N2) + RAIL_GAP), snap(Y_N2 + height(N2) + RAIL_GAP + 0.6))
Y_N3 = snap(RAIL1[1] + 0.5)
c2, top = tracks_from(C2, snap(Y_N3 + height(N3) + 1.1))
Y_N4 = snap(top + 1.1)
RAIL2 = (snap(Y_N4 + height(N4) + RAIL_GAP), snap(Y_N4 + height(N4) + RAIL_GAP + 0.6))
c3, top = tracks_from(C3, snap(RAIL2[1] + 0.9))
Y_P = snap(top + 1.4)
RAIL_VDDA = (snap(Y_P + height(P) + RAIL_GAP), snap(Y_P + height(P) + RAIL_GAP + 0.6))
WELL_TOP = snap(RAIL_VDDA[1] + 0.4)
Y_RES = snap(WELL_TOP + 3.6)            # bottom of the resistor strips' bodies

# ROWS
n1 = place(N1, X0, Y_N1)
n2 = place(N2, X0 + LOAD_SHIFT, Y_N2)
n3 = place(N3, X0, Y_N3)
n4 = place(N4, X0 + 2.5, Y_N4)
p = place(P, X0, Y_P)
WIDTH = snap(max(mos.right for row in (n1, n2, n3, n4, p) for _, mos, _ in row) + 1.0)

for _, mos, s in n1:
    wire_group(d, mos, s, c1, None, {"VSS": RAIL0[1]})
for _, mos, s in n2:
    wire_group(d, mos, s, None, c1, {"VSS": RAIL1[0]})
for _, mos, s in n3:
    wire_group(d, mos, s, c2, None, {"VSS": RAIL1[1]})
for _, mos, s in n4:
    wire_group(d, mos, s, None, c2, {"VSS": RAIL2[0]})
for _, mos, s in p:
    wire_group(d, mos, s, None, c3, {"VDDA": RAIL_VDDA[0]})
dummy_gates(n1, "bottom")
dummy_gates(n2, "top")
dummy_gates(n4, "top")
dummy_gates(p, "top")

# WELL, TIES AND SUPPLY STRAPS
p_left = min(mos.left for _, mos, _ in p)
p_right = max(mos.right for _, mos, _ in p)
d.box("NWell", p_left - 1.2, Y_P - 1.2, p_right + 1.2, WELL_TOP)
tie(d, p_left - 0.8, p_right + 0.8, *RAIL_VDDA, "VDDA", True)
for rail in (RAIL0, RAIL1, RAIL2):
    tie(d, X0 - 1.0, WIDTH - 1.0, *rail, "VSS", False)
    middle = snap(sum(VSS_STRAP) / 2)
    d.box("Metal1", middle, rail[0], X0 - 1.0, rail[1], "VSS")
    d.stack("Metal1", "Metal4", middle, snap(sum(rail) / 2), "VSS")
middle = snap(sum(VDDA_STRAP) / 2)
d.box("Metal1", middle, RAIL_VDDA[0], p_left - 0.8, RAIL_VDDA[1], "VDDA")
d.stack("Metal1", "Metal4", middle, snap(sum(RAIL_VDDA) / 2), "VDDA")
d.box("Metal4", VSS_STRAP[0], RAIL0[0], VSS_STRAP[1], c3["VSS"].y + 0.4, "VSS")
d.box("Metal4", VDDA_STRAP[0], RAIL0[0], VDDA_STRAP[1], RAIL_VDDA[1], "VDDA")
c3["VSS"].land(snap(sum(VSS_STRAP) / 2), "Metal4")

# SENSE RESISTORS
# Strip 0 and the last are dummies; XRp's segments take the odd strips and XRn's the even ones,
# each chain folding on Metal2 lanes at alternate ends. The two chains use the inner and outer
# lanes the other way round at each end, so both see the same links.
resistor = CELLS["rppd_segment"]
X_RES = 10.0
STRIPS = 2 * SEGMENTS + 2


def strip_x(index):
    return snap(X_RES + index * STRIP_PITCH + RP["w"] / 2)


HEAD = {"bottom": snap(Y_RES - 0.28), "top": snap(Y_RES + SEGMENT_L + 0.28)}
LANES = {"bottom": (snap(Y_RES - 0.9), snap(Y_RES - 1.5)),
         "top": (snap(Y_RES + SEGMENT_L + 0.9), snap(Y_RES + SEGMENT_L + 1.5))}
Y_TERMINAL = snap(Y_RES - 2.1)
for index in range(STRIPS):
    d.place(resistor, snap(X_RES + index * STRIP_PITCH), Y_RES)
# one implant and one EXTBlock over the array, because the PCells' own leave notches between strips
array = (snap(X_RES - 0.2), snap(Y_RES - 0.61), snap(X_RES + (STRIPS - 1) * STRIP_PITCH + RP["w"] + 0.2),
         snap(Y_RES + SEGMENT_L + 0.61))
d.box("pSD", *array)
d.top.add(gdstk.rectangle(array[:2], array[2:], layer=111, datatype=0))


def head(index, end, net):
    x = strip_x(index)
    d.mark("Metal1", (x - 0.23, HEAD[end] - 0.15, x + 0.23, HEAD[end] + 0.15), net)


for index in (0, STRIPS - 1):
    x = strip_x(index)
    net = f"RDUMMY{index}"
    head(index, "bottom", net)
    head(index, "top", net)
    d.vwire("Metal1", x, HEAD["bottom"], HEAD["top"], net, width=0.2)

CHAINS = {"AP": (1, 0), "AN": (2, 1)}   # first strip, lane at the top (the other one at the bottom)
for start, (first, top_lane) in CHAINS.items():
    nodes = [start] + [f"{start}_R{k}" for k in range(1, SEGMENTS)] + ["S"]
    for k in range(SEGMENTS):
        low, high = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
        head(first + 2 * k, "bottom", low)
        head(first + 2 * k, "top", high)
    for k in range(SEGMENTS - 1):
        end = "top" if k % 2 == 0 else "bottom"
        lane = LANES[end][top_lane if end == "top" else 1 - top_lane]
        net = nodes[k + 1]
        xs = [strip_x(first + 2 * k), strip_x(first + 2 * k + 2)]
        for x in xs:
            d.vwire("Metal1", x, min(lane, HEAD[end]), max(lane, HEAD[end]), net, width=0.16)
            d.via("Metal1", x, lane, net, below="s", above="h")
        d.hwire("Metal2", xs[0], xs[1], lane, net)

# terminals: both chains start at the left end and meet at S at the right end, all at the bottom
terminal = {}
for net, index in (("AP", 1), ("AN", 2)):
    x = strip_x(index)
    d.vwire("Metal1", x, Y_TERMINAL, HEAD["bottom"], net, width=0.16)
    d.stack("Metal1", "Metal3", x, Y_TERMINAL, net)
    terminal[net] = x
x_s = snap((strip_x(STRIPS - 3) + strip_x(STRIPS - 2)) / 2)
d.box("Metal1", strip_x(STRIPS - 3) - 0.1, HEAD["bottom"] - 0.15, strip_x(STRIPS - 2) + 0.1, HEAD["bottom"] + 0.15, "S")
d.vwire("Metal1", x_s, Y_TERMINAL, HEAD["bottom"], "S", width=0.16)
d.stack("Metal1", "Metal4", x_s, Y_TERMINAL, "S")

# CAPACITORS
# XCp and XCn stand mirrored about the axis between the resistors' AP and AN strips, bottom
# plates (S) abutting. Each top plate leaves down through a TopMetal1 tab to an island, and
# from there on Metal4 to its riser, so AP and AN are wired alike.
AXIS = snap((terminal["AP"] + terminal["AN"]) / 2)
CAP_GAP = 1.2
TAB = 2.0
Y_CAP = snap(Y_RES + 4.0)
cap = CELLS["cmim_dda"]
inset = draw.boxes(cap, "TopMetal1")[0][0] - draw.boxes(cap, "MIM")[0][0]
RISER_X = {"AP": snap(AXIS - TAB), "AN": snap(AXIS + TAB)}
for net, x in (("AP", snap(AXIS - CAP_GAP / 2 - CP["w"])), ("AN", snap(AXIS + CAP_GAP / 2))):
    d.place(cap, x, Y_CAP)
    d.mark("Metal5", (x - 0.6, Y_CAP - 0.6, x + CP["w"] + 0.6, Y_CAP + CP["l"] + 0.6), "S")
    d.mark("TopMetal1", (x + inset, Y_CAP + inset, x + CP["w"] - inset, Y_CAP + CP["l"] - inset), net)
    x_tab, y_island = RISER_X[net], snap(Y_CAP - 1.51)
    d.box("TopMetal1", x_tab - 0.82, y_island - 0.63, x_tab + 0.82, Y_CAP + 1.0, net)
    d.via("Metal5", x_tab, y_island, net, below="s", above=None)
    d.via("Metal4", x_tab, y_island, net, below="s", above=None)
    d.vwire("Metal4", x_tab, Y_TERMINAL, y_island, net)
    d.via("Metal3", x_tab, Y_TERMINAL, net, below="s", above="s")
    d.hwire("Metal3", x_tab, terminal[net], Y_TERMINAL, net, width=0.4)
# bottom plates to S on Metal5, across to S's riser at the resistors' far end
y_strap = snap(Y_CAP + CP["l"] / 2)
d.hwire("Metal5", AXIS + CAP_GAP / 2 + CP["w"], x_s + 0.3, y_strap, "S", width=1.0)
d.via("Metal4", x_s, y_strap, "S", below="s", above=None)
d.vwire("Metal4", x_s, Y_TERMINAL, y_strap, "S")
HEIGHT = snap(LANES["top"][1] + 1.0)

# RISERS
RISER_X.update({"VB": 17.0, "PDX": 19.0, "PDB": 21.0, "PD": 23.0, "S": x_s})
reach = {"AP": [c1, c2, c3], "AN": [c1, c2, c3], "VB": [c1, c2, c3], "PDX": [c2, c3], "PDB": [c2, c3],
         "PD": [c2, c3], "S": [c2]}
for net, channels in reach.items():
    x = RISER_X[net]
    tracks = [tracks[net] for tracks in channels]
    d.vwire("Metal4", x, min(t.y for t in tracks), max(t.y for t in tracks) if net not in ("AP", "AN", "S")
            else Y_TERMINAL, net)
    for track in tracks:
        track.land(x, "Metal4")

# TRACKS AND PORTS
PORTS = ["QP", "QN", "THP", "THN", "PB", "PD", "AP", "AN"]
for tracks in (c1, c2, c3):
    for net, track in tracks.items():
        if not track.xs:
            continue
        if tracks is c3 and net in PORTS:
            track.draw(0.3)
            d.label(net, "Metal3", 0.3, track.y)
        else:
            track.draw()
d.hwire("Metal3", 0.1, 3.0, c3["NB"].y, "NB", c3["NB"].width)
d.label("NB", "Metal3", 0.3, c3["NB"].y)
d.label("VSS", "Metal4", snap(sum(VSS_STRAP) / 2), 1.0)
d.label("VDDA", "Metal4", snap(sum(VDDA_STRAP) / 2), 1.0)

d.finish(BUILD / "drusk_dda.gds", WIDTH, HEIGHT)
