import sys

import gdstk

import draw
from draw import ROOT, Drawing, Mos, Track, finger, gate_bar, kind, snap, tie

BUILD = ROOT / "build" / "layout"
NETLIST = ROOT / "spice" / "drusk_dda.spice"
DEVICES = draw.devices(NETLIST, "drusk_dda")

# LAYOUT CHOICES
# Every finger has the schematic's width (w / ng) and length, and every device its ng fingers
# (doc/notes/layout-finger-width.rst). The sizes come from the netlist; only the arrangement is
# the layout's own.
SEGMENTS = 16            # rppd segments of each sense resistor, joined in series on Metal2
STRIP_PITCH = 0.9        # resistor strips, SalBlock and EXTBlock of neighbours abutting
GAP = 1.0                # Activ to Activ between PCells in a row
P_GAP = 0.6              # the same in the PMOS rows, whose bars all leave at a gate
BAR_GAP = 0.62           # two rows whose gates meet on one shared bar
RAIL_GAP = 0.75          # device to rail across a dummy gate's contact
X0 = 3.4                 # left end of the device rows, right of the supply straps
VSS_STRAP, VDDA_STRAP = (0.4, 1.4), (1.9, 2.9)
PORT_X = 0.3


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
same("XMcp", "XMcn")
if LOAD["ng"] != 4 or CM["ng"] != 1:
    sys.exit("the load stacks are drawn as units of two fingers of each device, the CM devices as single fingers")
if SIGNAL["ng"] % 8 or THRESHOLD["ng"] % 8:
    sys.exit("the pairs are drawn as ABBA groups of two-finger units, half the fingers in each of two PCells")
RP, RN = DEVICES["XRp"], DEVICES["XRn"]
if (RP["w"], RP["l"]) != (RN["w"], RN["l"]):
    sys.exit("XRp and XRn differ; the sense resistors are drawn as interleaved equal segments")
SEGMENT_L = snap(RP["l"] / SEGMENTS)
if abs(SEGMENT_L * SEGMENTS - RP["l"]) > 1e-6:
    sys.exit(f"{RP['l']} um does not split into {SEGMENTS} segments on the grid")
CP, CN = DEVICES["XCp"], DEVICES["XCn"]
if (CP["w"], CP["l"]) != (CN["w"], CN["l"]):
    sys.exit("XCp and XCn differ")
for name in ("XMts", "XMtt1"):
    if finger(DEVICES[name]) != finger(DEVICES["XMrs"]):
        sys.exit(f"{name} is not drawn in PB units of XMrs's width")


# PCELL SPECS
def spec(device, nets, gates):
    return dict(kind=kind(device), w=finger(device), l=device["l"], ng=len(gates), nets=nets, gates=gates)


def single(name, mirror=False):
    device = DEVICES[name]
    if device["ng"] != 1:
        sys.exit(f"{name} has {device['ng']} fingers; it is drawn as a single finger")
    drain, gate, source, _ = device["nodes"]
    nets = [drain, source] if mirror else [source, drain]
    return spec(device, nets, [gate])


def load_row(top, upper, lower):
    """One unit of a three-high stack, S L U T U L S on VSS, with a dummy finger at each end."""
    nets = ["VSS", "VSS", lower, upper, top, upper, lower, "VSS", "VSS"]
    return spec(LOAD, nets, ["VSS"] + ["VB"] * 6 + ["VSS"])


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


def abba(groups, flip):
    text = "ABBA" * groups
    return text.translate(str.maketrans("AB", "BA")) if flip else text


def pair_spec(device, pins, flip):
    nets, gates = pair_row(abba(device["ng"] // 8, flip), **pins)
    return spec(device, nets, gates)


def pins(a, b):
    """Source, drains and gates of a pair, A and B, as the netlist wires them."""
    drain_a, gate_a, source, _ = DEVICES[a]["nodes"]
    drain_b, gate_b, _, _ = DEVICES[b]["nodes"]
    return dict(source=source, drains={"A": drain_a, "B": drain_b}, gates={"A": gate_a, "B": gate_b})


SIG = pins("XMsp", "XMsn")
THR = pins("XMtp", "XMtn")

# Load array, bottom up: replica, p, n, n, p, replica. Rows of a pair meet on a shared VB bar.
LOAD_ROWS = [("r_a", ("VB", "R1", "R2")), ("p_a", ("AP", "LP1", "LP2")), ("n_a", ("AN", "LN1", "LN2")),
             ("n_b", ("AN", "LN1", "LN2")), ("p_b", ("AP", "LP1", "LP2")), ("r_b", ("VB", "R1", "R2"))]

# CM cross quad: XMkp2 and XMkn2 on VSS below, XMkn1 and XMkp1 above. The four cells are
# copies, not mirror images, because Magic books a dummy's diffusion by its orientation and
# would give KP1 and KN1 different junction areas otherwise.
CM_LOW = [("kp2", spec(CM, ["VSS", "VSS", "KP1"], ["VSS", "S"])),
          ("kn2", spec(CM, ["VSS", "VSS", "KN1"], ["VSS", "S"]))]
CM_HIGH = [("kn1", spec(CM, ["KN1", "KN1", "AN"], ["KN1", "S"])),
           ("kp1", spec(CM, ["KP1", "KP1", "AP"], ["KP1", "S"]))]
SMALL_N = [("XMpd1", single("XMpd1")), ("XMpd3", single("XMpd3")), ("XMzb", single("XMzb")),
           ("XMzp", single("XMzp"))]
SMALL_N_RIGHT = [("XMzn", single("XMzn", True))]

# PMOS rows, each mirror-symmetric about the centre line with A and B exchanged
P_LOW = [("sig_a", pair_spec(SIGNAL, SIG, False), False),
         ("XMts", spec(DEVICES["XMts"], ["VDDA", "TS", "VDDA"], ["PB", "PB"]), False),
         ("sig_b", pair_spec(SIGNAL, SIG, True), False)]
P_HIGH = [("XMcp", single("XMcp"), False),
          ("thr_a", pair_spec(THRESHOLD, THR, False), False),
          ("XMtt", spec(TAIL_UNIT, ["VDDA", "TT1", "TT"], ["PB", "PB"]), False),
          ("thr_b", pair_spec(THRESHOLD, THR, True), False),
          ("XMcn", single("XMcn", True), True)]
P_LEFT = [("XMpd2", single("XMpd2")), ("XMpd4", single("XMpd4"))]
P_RIGHT = [("XMrs", single("XMrs"))]

# DEVICE VARIANTS
SPECS = ([load_row(*nets) for _, nets in LOAD_ROWS] + [s for _, s in CM_LOW + CM_HIGH] + [s for _, s, _ in P_LOW + P_HIGH]
         + [s for _, s in SMALL_N + SMALL_N_RIGHT + P_LEFT + P_RIGHT])
VARIANTS = {draw.variant(s)[0]: draw.variant(s) for s in SPECS}
RESISTOR = ["rppd_segment", "rppd", {"w": f"{RP['w']:g}u", "l": f"{SEGMENT_L:g}u", "b": "0"}]
CAPACITOR = ["cmim_dda", "cmim", {"w": f"{CP['w']:g}u", "l": f"{CP['l']:g}u"}]
CELLS = draw.pcells(list(VARIANTS.values()) + [RESISTOR, CAPACITOR], BUILD / "drusk_dda_devices.gds")
d = Drawing("drusk_dda")
TRACKS = {}


def cell_of(s):
    return CELLS[draw.variant(s)[0]]


def cell_width(s):
    active = draw.boxes(cell_of(s), "Activ")
    return snap(max(b[2] for b in active) - min(b[0] for b in active))


def put(s, x, y, mirror=False):
    """A PCell with its active area's left edge at x and bottom at y."""
    left = min(b[0] for b in draw.boxes(cell_of(s), "Activ"))
    origin = snap(x + cell_width(s) + left) if mirror else snap(x - left)
    return Mos(d, cell_of(s), origin, y, s["nets"], s["gates"], mirror)


# TRACKS OVER DEVICES
# Metal3 tracks run over the rows themselves. A stripe rises on a via stack to its net's track
# at the track's height; a gate bar drops on Metal2 at one gate to its track.
def track(name, net, y):
    TRACKS[name] = Track(d, "Metal3", y, net, width=0.3)  # covers the 0.29 um via pads, leaving no notches
    return TRACKS[name]


def up_to(x, y, net, lower="Metal1"):
    if lower == "Metal1":
        d.via("Metal1", x, y, net, below="v", above="s")
    d.via("Metal2", x, y, net, below="s" if lower != "Metal1" else None, above="h")


def stripe_to(mos, index, line):
    """Stripe index of mos to the track line, straight up where the stripe reaches it."""
    x0, y0, x1, y1 = mos.sd[index]
    x = snap((x0 + x1) / 2)
    if y0 + 0.3 <= line.y <= y1 - 0.3:
        up_to(x, line.y, line.net)
    else:
        _, y = draw.sd_via(d, mos, index, "top" if line.y > y1 else "bottom")
        d.vwire("Metal2", x, y, line.y, line.net)
        up_to(x, line.y, line.net, "Metal2")
    line.xs.append(x)


def stripes_to(mos, lines):
    for index, net in enumerate(mos.nets):
        for line in lines:
            if line.net == net:
                stripe_to(mos, index, line)


def bar_to(mos, net, side, level, line, exit_index=0, leave=None):
    """A gate bar whose Metal2 drop leaves at one of its gates, or beside the device for a small one."""
    indices = [index for index, gate in enumerate(mos.gate_nets) if gate == net]
    x = {None: mos.gate_x(indices[exit_index]), "left": snap(mos.left - 0.5), "right": snap(mos.right + 0.5)}[leave]
    y = gate_bar(d, mos, indices, side, net, x, level)
    d.vwire("Metal2", x, y, line.y, net)
    up_to(x, line.y, net, "Metal2")
    line.xs.append(x)
    return y


def rails(mos, net, y):
    for index, stripe in enumerate(mos.nets):
        if stripe == net:
            x = mos.stripe_x(index)
            edge = mos.top - 0.1 if y > mos.top else mos.bottom + 0.1
            d.vwire("Metal1", x, edge, y, net, width=0.16)


def dummy_gates(mos, side):
    """A dummy finger's gate, contacted on the given side, strapped to its outer stripe, so the
    finger has one net on all three terminals and LVS drops it."""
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


def riser(x, net, lines, y0=None, y1=None):
    """A Metal4 wire at x landing on each track given, drawn from y0 to y1 at least."""
    ys = [line.y for line in lines] + [y for y in (y0, y1) if y is not None]
    d.vwire("Metal4", x, min(ys), max(ys), net)
    for line in lines:
        line.land(x, "Metal4")


# LOAD ARRAY
load_spec = {name: load_row(*nets) for name, nets in LOAD_ROWS}
rows = {}
rail_ys = []
VB_BARS = []
y = 0.5
rail_ys.append((y, snap(y + 0.6)))
y = snap(y + 0.6 + RAIL_GAP)
for pair in range(3):
    lower, upper = LOAD_ROWS[2 * pair][0], LOAD_ROWS[2 * pair + 1][0]
    rows[lower] = put(load_spec[lower], X0, y)
    rows[upper] = put(load_spec[upper], X0, snap(y + finger(LOAD) + BAR_GAP))
    top = rows[upper].top
    rail_ys.append((snap(top + RAIL_GAP), snap(top + RAIL_GAP + 0.6)))
    y = snap(top + 2 * RAIL_GAP + 0.6)
LOAD_TOP = rail_ys[-1][1]
centre = rows["r_a"].stripe_x(4)
LOAD_RISERS = {"VB": -4.2, "R1": -3.4, "LP2": -2.6, "LP1": -1.8, "AP": -1.0,
               "AN": 1.0, "LN1": 1.8, "LN2": 2.6, "R2": 3.4}
for pair in range(3):
    lower, upper = rows[LOAD_ROWS[2 * pair][0]], rows[LOAD_ROWS[2 * pair + 1][0]]
    for mos, side in ((lower, "top"), (upper, "bottom")):
        indices = [index for index, gate in enumerate(mos.gate_nets) if gate == "VB"]
        gate_bar(d, mos, indices, side, "VB")
    bar_y = snap(lower.top + 0.31)
    d.stack("Metal1", "Metal4", snap(centre + LOAD_RISERS["VB"]), bar_y, "VB")
    VB_BARS.append(bar_y)
    # a VB track over each bar, so that the rows' edge tracks all face the same quiet net
    shield = track(f"vb_shield{pair}", "VB", bar_y)
    shield.xs += [snap(lower.left), snap(lower.right), snap(centre + LOAD_RISERS["VB"])]
    rails(lower, "VSS", rail_ys[pair][1])
    rails(upper, "VSS", rail_ys[pair + 1][0])
    dummy_gates(lower, "bottom")
    dummy_gates(upper, "top")
for name, (top, upper, lower) in LOAD_ROWS:
    mos = rows[name]
    lines = [track(f"{name}_{net}", net, snap(mos.bottom + offset))
             for net, offset in ((lower, 0.55), (upper, 1.25), (top, 1.95))]
    stripes_to(mos, lines)
    for line in lines:
        line.xs.append(snap(centre + LOAD_RISERS[line.net]))

# CM BAND
Y_CM_LOW = snap(LOAD_TOP + RAIL_GAP)
Y_CM_HIGH = snap(Y_CM_LOW + finger(CM) + BAR_GAP)
X_MID = snap(X0 + 29.7)                  # centre line of the CM quad and the PMOS rows
cm = {}
for row, y in ((CM_LOW, Y_CM_LOW), (CM_HIGH, Y_CM_HIGH)):
    (left_name, left_spec), (right_name, right_spec) = row
    width = cell_width(left_spec)
    cm[left_name] = put(left_spec, snap(X_MID - GAP / 2 - width), y)
    cm[right_name] = put(right_spec, snap(X_MID + GAP / 2), y)
low_top = cm["kp2"].top
for name in ("kp2", "kn2"):
    rails(cm[name], "VSS", rail_ys[-1][1])
    dummy_gates(cm[name], "bottom")
for name in ("kn1", "kp1"):
    dummy_gates(cm[name], "top")
S_BAR = snap(low_top + 0.31)
for name, side in (("kp2", "top"), ("kn2", "top"), ("kn1", "bottom"), ("kp1", "bottom")):
    mos = cm[name]
    gate_bar(d, mos, [i for i, g in enumerate(mos.gate_nets) if g == "S"], side, "S")
s_gates = [cm[name].gate_x(i) for name in ("kp2", "kn2") for i, g in enumerate(cm[name].gate_nets) if g == "S"]
# the bar spans the whole quad, so every KP1 and KN1 stub and stripe end meets it alike
d.box("Metal1", snap(cm["kp2"].left - 0.5), S_BAR - 0.13, snap(cm["kn2"].right + 0.5), S_BAR + 0.13, "S")
for x in s_gates:
    d.via("Metal1", x, S_BAR, "S", below="s", above="v")

low = {name: track(f"cm_{name}", net, snap(Y_CM_LOW + 0.35 + 0.52 * index))
       for index, (name, net) in enumerate((("PD", "PD"), ("VB", "VB"), ("KP1", "KP1"), ("KN1", "KN1"),
                                            ("VB2", "VB"), ("PDB", "PDB"), ("PDX", "PDX")))}
high = {net: track(f"cmh_{net}", net, snap(Y_CM_HIGH + offset))
        for net, offset in (("S", 0.6), ("AP", 1.2), ("AN", 1.8), ("S2", 2.4))}
high["S2"].net = "S"
for name in ("kp2", "kn2"):
    stripes_to(cm[name], [low["KP1"], low["KN1"]])
for name in ("kn1", "kp1"):
    stripes_to(cm[name], [low["KP1"], low["KN1"], high["AP"], high["AN"]])
for x in s_gates:
    d.vwire("Metal2", x, S_BAR, high["S2"].y, "S")
    for line in (high["S"], high["S2"]):
        up_to(x, line.y, "S", "Metal2")
        line.xs.append(x)

# small NMOS devices on the CM band's VSS rail, XMzp and XMzn at the two ends of the quad
x = snap(X0 - 0.4)
small = {}
for name, s in SMALL_N:
    x = snap(x + 1.0) if name == "XMzp" else x  # keeps the other small devices' nets off AP
    small[name] = put(s, x, Y_CM_LOW)
    x = snap(small[name].right + GAP)
small["XMzn"] = put(SMALL_N_RIGHT[0][1], snap(cm["kn2"].right + 3.0), Y_CM_LOW, mirror=True)
for name, mos in small.items():
    rails(mos, "VSS", rail_ys[-1][1])
    stripes_to(mos, [line for key, line in list(low.items()) + [("AP", high["AP"]), ("AN", high["AN"])]
                     if line.net in mos.nets and key != "VB2"])
    gate = mos.gate_nets[0]
    level = 1 if DEVICES[name]["w"] < 0.5 else 0  # clears the stripe's via pad of a short device
    bar_to(mos, gate, "top", level, low[gate], leave="right" if name == "XMzn" else "left")
CM_TOP = snap(cm["kp1"].top + 0.6)

# PMOS ROWS
WELL_BOTTOM = snap(CM_TOP + 0.5)
RAIL_P_LOW = (snap(WELL_BOTTOM + 0.4), snap(WELL_BOTTOM + 1.0))
Y_P_LOW = snap(RAIL_P_LOW[1] + RAIL_GAP)
Y_P_HIGH = snap(Y_P_LOW + finger(SIGNAL) + 2.3)


def place_row(row, y):
    widths = [cell_width(s) for _, s, _ in row]
    x = snap(X_MID - (sum(widths) + P_GAP * (len(row) - 1)) / 2)
    placed = {}
    for (name, s, mirror), width in zip(row, widths):
        placed[name] = put(s, x, y, mirror)
        x = snap(x + width + P_GAP)
    return placed


p_low = place_row(P_LOW, Y_P_LOW)
p_high = place_row(P_HIGH, Y_P_HIGH)
x = snap(p_low["sig_a"].left - GAP)
for name, s in P_LEFT[::-1]:
    p_low[name] = put(s, snap(x - cell_width(s)), Y_P_LOW)
    x = snap(p_low[name].left - GAP)
p_low["XMrs"] = put(P_RIGHT[0][1], snap(p_low["sig_b"].right + P_GAP), Y_P_LOW)
RAIL_P_HIGH = (snap(p_high["thr_a"].top + RAIL_GAP), snap(p_high["thr_a"].top + RAIL_GAP + 0.6))
WELL_TOP = snap(RAIL_P_HIGH[1] + 0.4)

# tracks over the PMOS rows, each pair's nets in mirror order between like neighbours
pl = {name: track(f"pl_{name}", net, snap(Y_P_LOW + offset)) for name, net, offset in
      (("PD", "PD", 0.45), ("PDB", "PDB", 1.05), ("PDX", "PDX", 1.65), ("VB", "VB", 2.25), ("NB", "NB", 3.15),
       ("TS", "TS", 4.35), ("XN", "XN", 4.95), ("QP", "QP", 5.55), ("QN", "QN", 6.15), ("XP", "XP", 6.75),
       ("TS2", "TS", 7.35), ("PB", "PB", 8.25))}
ph = {name: track(f"ph_{name}", net, snap(Y_P_HIGH + offset)) for name, net, offset in
      (("VSS", "VSS", 0.6), ("TT", "TT", 1.5), ("AP", "AP", 2.1), ("XN", "XN", 2.7), ("THP", "THP", 3.3),
       ("THN", "THN", 3.9), ("XP", "XP", 4.5), ("AN", "AN", 5.1), ("TT2", "TT", 5.7), ("PB", "PB", 6.6))}
for name, mos in p_low.items():
    stripes_to(mos, [line for key, line in pl.items() if key not in ("PB", "PD")])
    rails(mos, "VDDA", RAIL_P_LOW[1])
    dummy_gates(mos, "bottom")
for name, mos in p_high.items():
    stripes_to(mos, [line for key, line in ph.items() if key not in ("PB", "VSS")])
    rails(mos, "VDDA", RAIL_P_HIGH[0])
    dummy_gates(mos, "top")

# pair gates: the first input on level 0 in the a half and level 1 in the b half, the second the other way
last = {"sig": (p_low, "top", pl, ("QP", "QN")), "thr": (p_high, "bottom", ph, ("THP", "THN"))}
for group, (placed, side, lines, (first, second)) in last.items():
    bar_to(placed[f"{group}_a"], first, side, 0, lines[first], 0)
    bar_to(placed[f"{group}_a"], second, side, 1, lines[second], -1)
    bar_to(placed[f"{group}_b"], second, side, 0, lines[second], -1)
    bar_to(placed[f"{group}_b"], first, side, 1, lines[first], 0)
bar_to(p_low["XMts"], "PB", "top", 0, pl["PB"])
bar_to(p_low["XMrs"], "PB", "top", 0, pl["PB"])
bar_to(p_low["XMpd2"], "PD", "top", 0, pl["PD"], leave="left")
bar_to(p_low["XMpd4"], "PDB", "top", 0, pl["PDB"], leave="left")
bar_to(p_high["XMtt"], "PB", "bottom", 0, ph["PB"])
bar_to(p_high["XMcp"], "VSS", "bottom", 0, ph["VSS"])
bar_to(p_high["XMcn"], "VSS", "bottom", 0, ph["VSS"])

# pSD between neighbouring PMOS cells, whose own implants stand closer than pSD.b allows
for placed in (p_low, p_high):
    cells = sorted(placed.values(), key=lambda mos: mos.left)
    for one, other in zip(cells, cells[1:]):
        a_box = max(draw.boxes(one.cell, "pSD"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        b_box = max(draw.boxes(other.cell, "pSD"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        a_right = one.x - a_box[0] if one in (p_high.get("XMcn"),) else one.x + a_box[2]
        b_left = other.x - b_box[2] if other in (p_high.get("XMcn"),) else other.x + b_box[0]
        if b_left - a_right < 0.31:
            d.box("pSD", a_right, max(one.y + a_box[1], other.y + b_box[1]), b_left,
                  min(one.y + a_box[3], other.y + b_box[3]))

# WELL, TIES AND SUPPLY STRAPS
p_left = min(mos.left for mos in list(p_low.values()) + list(p_high.values()))
p_right = max(mos.right for mos in list(p_low.values()) + list(p_high.values()))
d.box("NWell", p_left - 1.2, WELL_BOTTOM, p_right + 1.2, WELL_TOP)
for rail in (RAIL_P_LOW, RAIL_P_HIGH):
    tie(d, p_left - 0.8, p_right + 0.8, *rail, "VDDA", True)
    middle = snap(sum(VDDA_STRAP) / 2)
    d.box("Metal1", middle, rail[0], p_left - 0.8, rail[1], "VDDA")
    d.stack("Metal1", "Metal4", middle, snap(sum(rail) / 2), "VDDA")
load_right = max(mos.right for mos in rows.values())
for rail in rail_ys:
    tie(d, X0 - 1.0, load_right + 1.0, *rail, "VSS", False)
    middle = snap(sum(VSS_STRAP) / 2)
    d.box("Metal1", middle, rail[0], X0 - 1.0, rail[1], "VSS")
    d.stack("Metal1", "Metal4", middle, snap(sum(rail) / 2), "VSS")
d.box("Metal4", VSS_STRAP[0], rail_ys[0][0], VSS_STRAP[1], ph["VSS"].y + 0.4, "VSS")
d.box("Metal4", VDDA_STRAP[0], rail_ys[0][0], VDDA_STRAP[1], RAIL_P_HIGH[1], "VDDA")
ph["VSS"].land(snap(sum(VSS_STRAP) / 2), "Metal4")

# SENSE RESISTORS
# Strip 0 and the last are dummies; XRp's segments take the odd strips and XRn's the even ones,
# each chain folding on Metal2 lanes at alternate ends. The two chains use the inner and outer
# lanes the other way round at each end, so both see the same links.
resistor = CELLS["rppd_segment"]
X_RES = snap(p_right + 2.0)
Y_RES = snap(LOAD_TOP + 2.5)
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
        low_node, high_node = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
        head(first + 2 * k, "bottom", low_node)
        head(first + 2 * k, "top", high_node)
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
CAP_RISER = {"AP": snap(AXIS - TAB), "AN": snap(AXIS + TAB)}
for net, x in (("AP", snap(AXIS - CAP_GAP / 2 - CP["w"])), ("AN", snap(AXIS + CAP_GAP / 2))):
    d.place(cap, x, Y_CAP)
    d.mark("Metal5", (x - 0.6, Y_CAP - 0.6, x + CP["w"] + 0.6, Y_CAP + CP["l"] + 0.6), "S")
    d.mark("TopMetal1", (x + inset, Y_CAP + inset, x + CP["w"] - inset, Y_CAP + CP["l"] - inset), net)
    x_tab, y_island = CAP_RISER[net], snap(Y_CAP - 1.51)
    d.box("TopMetal1", x_tab - 0.82, y_island - 0.63, x_tab + 0.82, Y_CAP + 1.0, net)
    d.via("Metal5", x_tab, y_island, net, below="s", above=None)
    d.via("Metal4", x_tab, y_island, net, below="s", above=None)
    d.vwire("Metal4", x_tab, Y_TERMINAL, max(y_island, high[net].y), net)
    d.via("Metal3", x_tab, Y_TERMINAL, net, below="s", above="s")
    d.hwire("Metal3", x_tab, terminal[net], Y_TERMINAL, net, width=0.4)
    high[net].land(x_tab, "Metal4")
# bottom plates to S on Metal5, across to S's riser at the resistors' far end
y_strap = snap(Y_CAP + CP["l"] / 2)
d.hwire("Metal5", AXIS + CAP_GAP / 2 + CP["w"], x_s + 0.3, y_strap, "S", width=1.0)
d.via("Metal4", x_s, y_strap, "S", below="s", above=None)
d.vwire("Metal4", x_s, Y_TERMINAL, y_strap, "S")
high["S"].land(x_s, "Metal4")
WIDTH = snap(array[2] + 0.6)
HEIGHT = snap(max(WELL_TOP, LANES["top"][1] + 0.4))

# RISERS
for net in ("R1", "R2"):
    riser(snap(centre + LOAD_RISERS[net]), net, [TRACKS[f"{row}_{net}"] for row in ("r_a", "r_b")])
# the n stack's risers reach down and up to the p rows as well, so both stacks' risers cross the same tracks
for net in ("LP1", "LP2", "LN1", "LN2", "AP", "AN"):
    stack = "p" if net[1] == "P" else "n"
    lines = [TRACKS[f"{stack}_a_{net}"], TRACKS[f"{stack}_b_{net}"]]
    twin = "LP" + net[2] if net[0] == "L" else "AP"
    if net in ("AP", "AN"):
        riser(snap(centre + LOAD_RISERS[net]), net, lines + [high[net], ph[net]], TRACKS["p_a_AP"].y)
    else:
        riser(snap(centre + LOAD_RISERS[net]), net, lines, TRACKS[f"p_a_{twin}"].y, TRACKS[f"p_b_{twin}"].y)
vb_lines = [TRACKS["r_a_VB"], TRACKS["r_b_VB"], low["VB"], low["VB2"], pl["VB"]]
riser(snap(centre + LOAD_RISERS["VB"]), "VB", vb_lines, VB_BARS[0])
for key in ("PD", "PDB", "PDX"):
    riser(snap(X0 + 3.0 + 0.8 * ("PD", "PDB", "PDX").index(key)), key, [low[key], pl[key]])
for net, offset in (("XP", -3.0), ("XN", 3.0)):
    riser(snap(X_MID + offset), net, [pl[net], ph[net]])
riser(X_MID, "PB", [pl["PB"], ph["PB"]])
for side in (-1, 1):
    riser(snap(X_MID + 4.0 * side), "TS", [pl["TS"], pl["TS2"]])
    riser(snap(X_MID + 5.0 * side), "TT", [ph["TT"], ph["TT2"]])

# pairs' tracks run over the same span, so each pair sees the same neighbours
PAIRS = [(pl["QP"], pl["QN"]), (pl["XP"], pl["XN"]), (ph["THP"], ph["THN"]), (ph["XP"], ph["XN"]),
         (ph["AP"], ph["AN"]), (high["AP"], high["AN"]), (low["KP1"], low["KN1"]), (pl["TS"], pl["TS2"]),
         (ph["TT"], ph["TT2"]), (high["S"], high["S2"]), (low["VB"], low["VB2"])]
for one, other in PAIRS:
    span = one.xs + other.xs
    one.xs.extend([min(span), max(span)])
    other.xs.extend([min(span), max(span)])

# TRACKS AND PORTS
PORTS = {"QP": pl["QP"], "QN": pl["QN"], "THP": ph["THP"], "THN": ph["THN"], "PB": pl["PB"], "PD": pl["PD"],
         "AP": ph["AP"], "AN": ph["AN"]}
for name, line in TRACKS.items():
    if line.layer != "Metal3" or not line.xs:
        continue
    if line in PORTS.values():
        line.draw(PORT_X)
        d.label(line.net, "Metal3", PORT_X, line.y)
    else:
        line.draw()
d.hwire("Metal3", PORT_X - 0.2, X0 + 1.0, pl["NB"].y, "NB", 0.28)
d.label("NB", "Metal3", PORT_X, pl["NB"].y)
d.label("VSS", "Metal4", snap(sum(VSS_STRAP) / 2), 1.0)
d.label("VDDA", "Metal4", snap(sum(VDDA_STRAP) / 2), 1.0)

d.finish(BUILD / "drusk_dda.gds", WIDTH, HEIGHT)
