import sys

import draw
from draw import ROOT, Drawing, Mos, Track, gate_bar, riser, sd_via, snap, tie

BUILD = ROOT / "build" / "layout"
NETLIST = ROOT / "spice" / "drusk_latch.spice"
DEVICES = draw.devices(NETLIST, "drusk_latch")

# LAYOUT CHOICES
# The StrongARM core is drawn as its left half (side A: AP, DA, OA, SB) and the mirror image of
# that half (side B: AN, DB, OB, RB), the input row included. Only the tail and the Metal3 tracks
# where OA and OB cross are drawn once. The strobe buffer and the SR latch stand in a strip of
# their own under the core.
SWAP = {"AP": "AN", "AN": "AP", "OA": "OB", "OB": "OA", "DA": "DB", "DB": "DA", "SB": "RB", "RB": "SB"}
MIRRORED = [("XMia", "XMib"), ("XMpa", "XMpb"), ("XMna", "XMnb"), ("XMra", "XMrb"), ("XMsa", "XMsc"),
            ("XMsb", "XMsd")]
SHARED = [("XMb3", "XMb4"), ("XMb5", "XMb6"), ("XMq1", "XMq2"), ("XMq3", "XMq4"), ("XMq5", "XMq6", "XMq7"),
          ("XMq8", "XMq9")]
PITCH = 0.6
RAIL = 0.6            # rail height
EDGE = 1.0            # input row to the cell's side
DIGITAL_GAP = 0.7     # between the columns of the digital strip

for names in MIRRORED + SHARED:
    sizes = {(DEVICES[name]["w"], DEVICES[name]["l"], DEVICES[name]["ng"], DEVICES[name]["model"]) for name in names}
    if len(sizes) != 1:
        sys.exit(f"{', '.join(names)} differ; they are drawn alike or as fingers of one PCell")
for name, device in DEVICES.items():
    if name not in ("XMia", "XMib") and device["ng"] != 1:
        sys.exit(f"{name} has {device['ng']} fingers; only the input pair is drawn with more than one")
if DEVICES["XMia"]["ng"] % 2:
    sys.exit("the input pair's fingers share drains in twos, so its ng must be even")


def variant(name, fingers=1):
    device = DEVICES[name]
    return draw.mos_variant(draw.kind(device), draw.finger(device), device["l"], fingers)


# INPUT ROW
# A A A A B B B B for ng = 4, so the row is the mirror image of itself with A and B exchanged.
# An ABBA row has the common centroid, but there the AP fingers stand at the ends and the AN
# fingers in the middle, and no drawing of their bars gives T, DA and DB the same coupling into
# AP as into AN. A dummy finger stands at each end on diffusion of its own, with gate and
# stripes on VDDA.
INPUT = DEVICES["XMia"]
letters = ["A"] * INPUT["ng"] + ["B"] * INPUT["ng"]
INPUT_NETS = [("T" if k % 2 == 0 else f"D{letters[k - 1]}") for k in range(len(letters) + 1)]
INPUT_GATES = [{"A": "AP", "B": "AN"}[letter] for letter in letters]
DUMMY_GAP = 0.3                                  # Activ to Activ
DUMMY_VARIANT = draw.mos_variant("pmos", draw.finger(INPUT), INPUT["l"], 1)
INPUT_VARIANT = draw.mos_variant("pmos", draw.finger(INPUT), INPUT["l"], len(INPUT_GATES))

# DIGITAL STRIP
# Columns of an NMOS PCell (top, gates below it) over a PMOS PCell (bottom, gates above it),
# with equal gate order so that both exits of a gate land at the same x. Each entry:
# (NMOS variant, stripes, PMOS variant, stripes, gates, exit and bar level of each gate). The
# PMOS takes the first gates of the list.
SIDEWAYS = [("left", 0), ("right", 1)]
COLUMNS = [
    (variant("XMb1"), ["VSS", "PDB"], variant("XMb2"), ["VDDA", "PDB"], ["PD"], [("left", 1)]),
    (variant("XMb3", 2), ["CKB", "NB1", "VSS"], variant("XMb5", 2), ["CKB", "VDDA", "CKB"],
     ["LATCH", "PDB"], SIDEWAYS),
    (variant("XMq1", 2), ["CMP", "Q1", "VSS"], variant("XMq3", 2), ["CMP", "VDDA", "CMP"],
     ["SB", "CMPB"], SIDEWAYS),
    (variant("XMq5", 3), ["CMPB", "Q2", "Q3", "VSS"], variant("XMq8", 2), ["CMPB", "VDDA", "CMPB"],
     ["RB", "CMP", "PDB"], [("left", 0), ("straight", 1), ("right", 0)]),
]
Q10 = (variant("XMq10"), ["VDDA", "CMPB"], "PDB")   # the NAND3's third PMOS, right of the column
CHANNEL_D = ["CMP", "LATCH", "PD", "SB", "RB", "CKB", "PDB", "CMPB"]   # top down

VARIANTS = {INPUT_VARIANT[0]: INPUT_VARIANT, DUMMY_VARIANT[0]: DUMMY_VARIANT}
for name in ("XMt", "XMpa", "XMra", "XMsa", "XMsb"):
    VARIANTS[variant(name)[0]] = variant(name)
VARIANTS[variant("XMna", 2)[0]] = variant("XMna", 2)
for n, _, p, *_ in COLUMNS:
    VARIANTS[n[0]], VARIANTS[p[0]] = n, p
VARIANTS[Q10[0][0]] = Q10[0]
CELLS = draw.pcells(list(VARIANTS.values()), BUILD / "drusk_latch_devices.gds")
d = Drawing("drusk_latch")


def activ(cell):
    boxes = draw.boxes(cell, "Activ")
    left = min(b[0] for b in boxes)
    return left, snap(max(b[2] for b in boxes) - left)


# FLOOR PLAN (um, bottom up)
DUMMY_WIDTH = activ(CELLS[DUMMY_VARIANT[0]])[1]
INPUT_WIDTH = snap(activ(CELLS[INPUT_VARIANT[0]])[1] + 2 * (DUMMY_WIDTH + DUMMY_GAP))
WIDTH = snap(INPUT_WIDTH + 2 * EDGE)
XC = snap(WIDTH / 2)
RISER = {"VSS": 0.3, "VDDA": 0.9, "CKB": 1.5}   # Metal4 risers from either side, over the dummy fingers
RISER = {net: snap(EDGE + offset) for net, offset in RISER.items()}

Y_VDDA_LOW = (0.4, 1.0)
Y_DP = 1.5                                      # digital PMOS row
DP_HEIGHT = max(DEVICES[name]["w"] for name in ("XMb2", "XMb5", "XMq3", "XMq8", "XMq10"))
Y_D = snap(Y_DP + DP_HEIGHT + 1.5)              # lowest track of channel D
TRACK_D = {net: snap(Y_D + (len(CHANNEL_D) - 1 - index) * PITCH) for index, net in enumerate(CHANNEL_D)}
DN_HEIGHT = max(DEVICES[name]["w"] for name in ("XMb1", "XMb3", "XMq1", "XMq5"))
Y_DN = snap(max(TRACK_D.values()) + 1.4)        # digital NMOS row
Y_VSS = (snap(Y_DN + DN_HEIGHT + 0.5), snap(Y_DN + DN_HEIGHT + 0.5 + RAIL))
Y_N = snap(Y_VSS[1] + 0.5)                      # core NMOS row
N_HEIGHT = DEVICES["XMna"]["w"]
C1 = ["VSS_HIGH", "OA", "OB", "VSS", "CKB"]     # top down
TRACK_C1 = {net: snap(Y_N + N_HEIGHT + 1.1 + (len(C1) - 1 - index) * PITCH) for index, net in enumerate(C1)}
Y_P = snap(max(TRACK_C1.values()) + 0.9)        # core PMOS row
P_HEIGHT = DEVICES["XMpa"]["w"]
TRACK_C2 = {"VDDA": snap(Y_P + P_HEIGHT + 0.6)}
TRACK_C2["DA"] = TRACK_C2["DB"] = snap(TRACK_C2["VDDA"] + PITCH)   # DA left, DB right
Y_I = snap(TRACK_C2["DA"] + 0.9)                # input row
I_HEIGHT = draw.finger(INPUT)
Y_T = snap(Y_I + I_HEIGHT + 0.95)               # tail
T_HEIGHT = DEVICES["XMt"]["w"]
Y_CKB_TOP = snap(Y_T + T_HEIGHT + 0.31)
Y_VDDA_TOP = (snap(Y_CKB_TOP + 0.5), snap(Y_CKB_TOP + 0.5 + RAIL))
HEIGHT = snap(Y_VDDA_TOP[1] + 0.4)


class Side:
    """The core's left half as drawn (A), or its mirror image about the centre line (B), in
    offsets from the centre line."""

    def __init__(self, flip):
        self.flip = flip

    def x(self, offset):
        return snap(XC - offset) if self.flip else snap(XC + offset)

    def net(self, net):
        return SWAP.get(net, net) if self.flip else net

    def mos(self, name, left, y, nets, gates):
        """A PCell whose Activ starts at left in side A's frame."""
        cell = CELLS[variant(name)[0]]
        origin, _ = activ(cell)
        nets, gates = [self.net(n) for n in nets], [self.net(g) for g in gates]
        if self.flip:
            return Mos(d, cell, snap(XC - left + origin), y, nets[::-1], gates[::-1], mirror=True)
        return Mos(d, cell, snap(XC + left - origin), y, nets, gates)

    def vwire(self, layer, offset, y0, y1, net, width=None):
        d.vwire(layer, self.x(offset), y0, y1, self.net(net), width)


def stripe(mos, net):
    return mos.nets.index(net)


tracks_c1 = {key: Track(d, "Metal3", y, key.split("_")[0]) for key, y in TRACK_C1.items()}
tracks_c2 = {key: Track(d, "Metal3", y, key.split("_")[0]) for key, y in TRACK_C2.items()}
tracks_d = {net: Track(d, "Metal3", y, net) for net, y in TRACK_D.items()}

# CORE NMOS
# XMna and XMnb are the two fingers of one PCell on the centre line, OA at the left, VSS in the
# middle. Their gates are contacted above, and each bar runs out over its own drain to the other
# output's gate column.
PAIR_LEFT = snap(-activ(CELLS[variant("XMna", 2)[0]])[1] / 2)
pair_cell = CELLS[variant("XMna", 2)[0]]
pair = Mos(d, pair_cell, snap(XC + PAIR_LEFT - activ(pair_cell)[0]), Y_N, ["OA", "VSS", "OB"], ["OB", "OA"])
d.vwire("Metal1", pair.stripe_x(1), Y_VSS[1] - 0.1, pair.bottom + 0.1, "VSS", width=0.16)

OA_COLUMN = snap(pair.stripe_x(0) - XC)                 # OA's drains, Metal2 from row to row
GATE_COLUMN = snap(OA_COLUMN - 0.52)                    # OB's gates on the cross-coupled pairs
RESET_LEFT = snap(PAIR_LEFT - 0.45 - activ(CELLS[variant("XMra")[0]])[1])
INVERTER_LEFT = snap(RESET_LEFT - 0.45 - activ(CELLS[variant("XMsa")[0]])[1])
P_LEFT = snap(OA_COLUMN + 0.15 - activ(CELLS[variant("XMpa")[0]])[1])   # XMpa's OA stripe over OA_COLUMN


def core_half(side):
    """One half of the core below the input row. Returns the x of its SB (or RB) line."""
    index = 1 if side.flip else 0
    gate_bar(d, pair, [index], "top", side.net("OB"), side.x(GATE_COLUMN), 0)
    x, y_oa = sd_via(d, pair, 2 * index, "top")

    # reset switch and the inverter of the SR latch's input
    reset = side.mos("XMra", RESET_LEFT, Y_N, ["VSS", "OA"], ["CKB"])
    inverter = side.mos("XMsa", INVERTER_LEFT, Y_N, ["SB", "VSS"], ["OB"])
    for mos in (reset, inverter):
        d.vwire("Metal1", mos.stripe_x(stripe(mos, "VSS")), Y_VSS[1] - 0.1, mos.bottom + 0.1, "VSS", width=0.16)
    strap = snap(Y_N + DEVICES["XMra"]["w"] / 2)
    x_reset = reset.stripe_x(stripe(reset, side.net("OA")))
    d.hwire("Metal1", min(x_reset, x) - 0.08, max(x_reset, x) + 0.08, strap, side.net("OA"), width=0.2)
    y = gate_bar(d, reset, [0], "top", "CKB", reset.gate_x(0), 0)
    d.vwire("Metal2", reset.gate_x(0), y, TRACK_C1["CKB"], "CKB")
    tracks_c1["CKB"].land(reset.gate_x(0), "Metal2")
    outer = snap(INVERTER_LEFT - 0.5)
    y_inverter = gate_bar(d, inverter, [0], "top", side.net("OB"), side.x(outer), 1)

    # PMOS: the cross-coupled device and the inverter's PMOS
    cross = side.mos("XMpa", P_LEFT, Y_P, ["DA", "OA"], ["OB"])
    load = side.mos("XMsb", INVERTER_LEFT, Y_P, ["SB", "VDDA"], ["OB"])
    y_cross = gate_bar(d, cross, [0], "bottom", side.net("OB"), side.x(GATE_COLUMN), 0)
    y_load = gate_bar(d, load, [0], "bottom", side.net("OB"), side.x(outer), 0)

    # OA's drains and OB's gate columns, landing on the crossing tracks
    _, y_top = sd_via(d, cross, stripe(cross, side.net("OA")), "bottom")
    side.vwire("Metal2", OA_COLUMN, y_oa, y_top, "OA")
    tracks_c1[side.net("OA")].land(side.x(OA_COLUMN), "Metal2")
    side.vwire("Metal2", GATE_COLUMN, pair.top + 0.31, y_cross, "OB")
    tracks_c1[side.net("OB")].land(side.x(GATE_COLUMN), "Metal2")
    side.vwire("Metal2", outer, y_inverter, y_load, "OB")
    tracks_c1[side.net("OB")].land(side.x(outer), "Metal2")

    # SB between the inverter's drains, and on to the digital strip
    x_sb, y0 = sd_via(d, inverter, stripe(inverter, side.net("SB")), "top")
    _, y1 = sd_via(d, load, stripe(load, side.net("SB")), "bottom")
    d.vwire("Metal2", x_sb, y0, y1, side.net("SB"))
    y_link = snap(y_inverter + 0.6)
    d.via("Metal2", x_sb, y_link, side.net("SB"), below="v", above="s")
    d.via("Metal3", x_sb, y_link, side.net("SB"), below="s", above="v")
    d.vwire("Metal4", x_sb, TRACK_D[side.net("SB")], y_link, side.net("SB"))
    tracks_d[side.net("SB")].land(x_sb, "Metal4")

    # DA up to its track, VDDA of the inverter's PMOS to the low VDDA track
    x, y = sd_via(d, cross, stripe(cross, side.net("DA")), "top")
    d.vwire("Metal2", x, y, TRACK_C2[side.net("DA")], side.net("DA"))
    cross_stubs.append((x, side.net("DA")))
    x, y = sd_via(d, load, stripe(load, "VDDA"), "top")
    d.vwire("Metal2", x, y, TRACK_C2["VDDA"], "VDDA")
    tracks_c2["VDDA"].land(x, "Metal2")
    return x_sb


cross_stubs = []   # XMpa's and XMpb's DA and DB stubs, landed after the input row's
for flip in (False, True):
    core_half(Side(flip))

# INPUT ROW
input_cell = CELLS[INPUT_VARIANT[0]]
row = Mos(d, input_cell, snap(EDGE + DUMMY_WIDTH + DUMMY_GAP - activ(input_cell)[0]), Y_I, INPUT_NETS, INPUT_GATES)
dummy_cell = CELLS[DUMMY_VARIANT[0]]
dummies = [Mos(d, dummy_cell, snap(x - activ(dummy_cell)[0]), Y_I, ["VDDA", "VDDA"], ["VDDA"])
           for x in (EDGE, snap(row.right + DUMMY_GAP))]
for dummy in dummies:
    y = gate_bar(d, dummy, [0], "top", "VDDA")
    d.vwire("Metal1", dummy.gate_x(0), y, Y_VDDA_TOP[0] + 0.1, "VDDA", width=0.26)
    for index in range(2):
        d.vwire("Metal1", dummy.stripe_x(index), dummy.top - 0.1, y, "VDDA", width=0.16)
    d.hwire("Metal1", dummy.stripe_x(0) - 0.08, dummy.stripe_x(1) + 0.08, y, "VDDA", width=0.26)
for index, net in enumerate(row.nets):
    if net in ("DA", "DB"):
        x, y = sd_via(d, row, index, "bottom")
        d.vwire("Metal2", x, TRACK_C2[net], y, net)
        tracks_c2[net].land(x, "Metal2")

# XMpa's DA stub ends beside an input-row stub of DA, so the two share that one's via.
for x, net in cross_stubs:
    near = [landed for landed in tracks_c2[net].xs if abs(landed - x) < 0.5]
    if near:
        d.hwire("Metal2", min(x, near[0]) - 0.145, max(x, near[0]) + 0.145, TRACK_C2[net], net, width=0.5)
    else:
        tracks_c2[net].land(x, "Metal2")

# AP and AN on one bar level, each out to its own edge under the dummy
ap = [index for index, gate in enumerate(row.gate_nets) if gate == "AP"]
an = [index for index, gate in enumerate(row.gate_nets) if gate == "AN"]
x_ap, x_an = snap(dummies[0].left - 0.5), snap(dummies[1].right + 0.5)
y_ap = gate_bar(d, row, ap, "bottom", "AP", x_ap, 0)
y_an = gate_bar(d, row, an, "bottom", "AN", x_an, 0)
d.label("AP", "Metal2", x_ap, y_ap)
d.label("AN", "Metal2", x_an, y_an)

# T: a bar over the row on Metal1
sources = [row.stripe_x(index) for index, net in enumerate(row.nets) if net == "T"]
for x in sources:
    d.vwire("Metal1", x, row.top - 0.1, row.top + 0.2, "T", width=0.16)
d.box("Metal1", sources[0] - 0.08, row.top + 0.18, sources[-1] + 0.08, row.top + 0.44, "T")

# TAIL
# Its T stripe stands on the centre line, over the row's middle T stripe.
tail_cell = CELLS[variant("XMt")[0]]
tail_stripe = draw.boxes(tail_cell, "Metal1")[1]
tail = Mos(d, tail_cell, snap(XC - (tail_stripe[0] + tail_stripe[2]) / 2), Y_T, ["VDDA", "T"], ["CKB"])
d.vwire("Metal1", tail.stripe_x(1), row.top + 0.3, tail.bottom + 0.1, "T", width=0.16)
d.vwire("Metal1", tail.stripe_x(0), tail.top - 0.1, Y_VDDA_TOP[0] + 0.1, "VDDA", width=0.16)
x_tail = snap(tail.right + 0.5)
gate_bar(d, tail, [0], "top", "CKB", x_tail, 0)
ckb_top = Track(d, "Metal3", Y_CKB_TOP, "CKB")
ckb_top.land(x_tail, "Metal2")

# DIGITAL STRIP
digital = []   # (left, nmos, pmos)
x = 0.3
for n_variant, n_nets, p_variant, p_nets, gates, exits in COLUMNS:
    n_cell, p_cell = CELLS[n_variant[0]], CELLS[p_variant[0]]
    left = snap(x + 0.65)
    nmos = Mos(d, n_cell, snap(left - activ(n_cell)[0]), Y_DN, n_nets, gates)
    pmos = Mos(d, p_cell, snap(left - activ(p_cell)[0]), Y_DP, p_nets, gates[:len(p_nets) - 1])
    for mos, side, rail, tracks_end in ((nmos, "bottom", Y_VSS[0], "bottom"), (pmos, "top", Y_VDDA_LOW[1], "top")):
        for index, net in enumerate(mos.nets):
            if net in ("VSS", "VDDA"):
                edge = mos.top - 0.1 if rail > mos.top else mos.bottom + 0.1
                d.vwire("Metal1", mos.stripe_x(index), edge, rail, net, width=0.16)
            elif net in TRACK_D:
                x_stub, y_stub = sd_via(d, mos, index, tracks_end)
                d.vwire("Metal2", x_stub, y_stub, TRACK_D[net], net)
                tracks_d[net].land(x_stub, "Metal2")
        count = len(mos.gate_nets)
        for index, gate in enumerate(mos.gate_nets):
            leave, level = exits[index] if count == len(exits) else SIDEWAYS[index]
            exit_x = {"left": snap(mos.left - 0.5), "right": snap(mos.right + 0.5),
                      "straight": mos.gate_x(index)}[leave]
            y = gate_bar(d, mos, [index], side, gate, exit_x, level)
            # a stub shorter than its two pads is drawn as wide as them, to leave no notch
            width = 0.29 if abs(y - TRACK_D[gate]) < 1.0 else None
            d.vwire("Metal2", exit_x, y, TRACK_D[gate], gate, width)
            tracks_d[gate].land(exit_x, "Metal2")
    digital.append((left, nmos, pmos))
    x = snap(max(nmos.right, pmos.right) + 0.65 + DIGITAL_GAP)

# the NAND3's third PMOS beside its pair
q10_cell = CELLS[Q10[0][0]]
q10 = Mos(d, q10_cell, snap(digital[-1][2].right + 1.2 - activ(q10_cell)[0]), Y_DP, Q10[1], [Q10[2]])
d.vwire("Metal1", q10.stripe_x(0), q10.bottom + 0.1, Y_VDDA_LOW[1], "VDDA", width=0.16)
x_stub, y_stub = sd_via(d, q10, 1, "top")
d.vwire("Metal2", x_stub, y_stub, TRACK_D["CMPB"], "CMPB")
tracks_d["CMPB"].land(x_stub, "Metal2")
y = gate_bar(d, q10, [0], "top", "PDB", snap(q10.right + 0.5), 1)
d.vwire("Metal2", snap(q10.right + 0.5), y, TRACK_D["PDB"], "PDB")
tracks_d["PDB"].land(snap(q10.right + 0.5), "Metal2")
if q10.right + 0.8 > WIDTH - RISER["CKB"]:
    sys.exit(f"the digital strip ends at {q10.right:.2f} um, past the cell's right risers")

# WELLS, TIES AND RAILS
d.box("NWell", 0.0, 0.0, WIDTH, snap(Y_DP + DP_HEIGHT + 0.6))
d.box("NWell", 0.0, snap(Y_P - 0.9), WIDTH, HEIGHT)
tie(d, 0.3, WIDTH - 0.3, *Y_VDDA_LOW, "VDDA", True)
tie(d, 0.3, WIDTH - 0.3, *Y_VDDA_TOP, "VDDA", True)
tie(d, 0.3, WIDTH - 0.3, *Y_VSS, "VSS", False)


def mirrored(x):
    return snap(WIDTH - x)


# RISERS
# Both sides carry the same three risers, so that the core sees the same metal at either hand.
for x in (RISER["VSS"], mirrored(RISER["VSS"])):
    d.stack("Metal1", "Metal4", x, snap(sum(Y_VSS) / 2), "VSS")
    riser(d, x, "VSS", tracks_c1["VSS"], tracks_c1["VSS_HIGH"])
    d.vwire("Metal4", x, snap(sum(Y_VSS) / 2), TRACK_C1["VSS"], "VSS")
for x in (RISER["VDDA"], mirrored(RISER["VDDA"])):
    for rail in (Y_VDDA_LOW, Y_VDDA_TOP):
        d.stack("Metal1", "Metal4", x, snap(sum(rail) / 2), "VDDA")
    tracks_c2["VDDA"].land(x, "Metal4")
    d.vwire("Metal4", x, snap(sum(Y_VDDA_LOW) / 2), snap(sum(Y_VDDA_TOP) / 2), "VDDA")
for x in (RISER["CKB"], mirrored(RISER["CKB"])):
    riser(d, x, "CKB", tracks_d["CKB"], tracks_c1["CKB"], ckb_top)

# TRACKS AND PORTS
# OA and OB run over the same span.
span_c1 = max(abs(x - XC) for key in ("OA", "OB") for x in tracks_c1[key].xs)
for key, track in tracks_c1.items():
    track.draw(*([XC - span_c1, XC + span_c1] if key in ("OA", "OB") else []))
for track in tracks_c2.values():
    track.draw()
ckb_top.draw()
reach = {"PD": [0.3], "LATCH": [0.3], "CMP": [WIDTH - 0.3]}
for net, track in tracks_d.items():
    track.draw(*reach.get(net, []))
d.label("PD", "Metal3", 0.3, TRACK_D["PD"])
d.label("LATCH", "Metal3", 0.3, TRACK_D["LATCH"])
d.label("CMP", "Metal3", WIDTH - 0.3, TRACK_D["CMP"])
d.label("VSS", "Metal4", RISER["VSS"], snap(sum(Y_VSS) / 2 + 1.0))
d.label("VDDA", "Metal4", RISER["VDDA"], snap(sum(Y_VDDA_LOW) / 2 + 1.0))

d.finish(BUILD / "drusk_latch.gds", WIDTH, HEIGHT)
