import sys

import draw
from draw import ROOT, Drawing, Mos, channel, finger, gate_bar, kind, riser, sd_via, snap, tie, wire_group

BUILD = ROOT / "build" / "layout"
NETLIST = ROOT / "spice" / "drusk_bias.spice"
DEVICES = draw.devices(NETLIST, "drusk_bias")
draw.LAYER.setdefault("EXTBlock", (111, 0))


def multiplier(name):
    for line in NETLIST.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == name:
            found = [word for word in words if word.startswith("m=")]
            return int(found[0][2:]) if found else 1
    sys.exit(f"{name} is not in {NETLIST}")


# LAYOUT CHOICES
# Every finger has the schematic's width (w / ng) and length, and every device its ng fingers.
# Each PCell lists its fingers left to right (None for a dummy) and the nets of the stripes
# between them; the script checks both against the netlist. A dummy's gate and both stripes
# are on one net, so LVS drops it as shorted. XM1 stands between the two halves of XM2, and XMcol
# between the two fingers of XMrn.
NMOS_MIRROR = [
    ("XM2a", [None, "XM2", "XM2"], ["RS", "RS", "PB", "RS"]),
    ("XM1", [None, "XM1", None], ["NB", "NB", "VSS", "VSS"]),
    ("XM2b", ["XM2", "XM2", None], ["RS", "PB", "RS", "RS"]),
    ("XMrna", [None, "XMrn"], ["SREP", "SREP", "NCOL"]),
    ("XMcol", ["XMcol"], ["SCOL", "COL"]),
    ("XMrnb", ["XMrn", None], ["NCOL", "SREP", "SREP"]),
]
PMOS_MIRROR = ([None, "XM3", "XMrp", "XMrp", "XM4", None], ["PB", "PB", "VDDA", "NCOL", "VDDA", "NB", "NB"])
# Resistor strips left to right, "d" a dummy: A and B are the two copies of XRrep, C is XRcol,
# R is RS. Each resistor is folded into SEGMENTS equal strips joined in series on metal.
BANKS = ["dAABBCCCCBBAAd", "dRRRRd"]
STRIPS = "".join(BANKS)
LETTERS = {"A": ("XRrep", 0), "B": ("XRrep", 1), "C": ("XRcol", 0), "R": ("XRS", 0)}
SEGMENTS = 4
STRIP_GAP = 0.3       # poly to poly within a bank, whose implant and EXTBlock are drawn as one
BANK_GAP = 0.9        # poly to poly between the banks, which keeps their layers apart
PITCH = 0.6
GAP = 1.1             # Activ to Activ between devices of a row
MIRROR_GAP = 0.8      # Activ to Activ between the PCells of the NMOS mirror


# DEVICE GROUPS
def group(fingers, stripes):
    """One PCell from a list of fingers and the nets of the stripes between them."""
    names = [name for name in fingers if name]
    first = DEVICES[names[0]]
    for name in names:
        device = DEVICES[name]
        if (finger(device), device["l"], kind(device)) != (finger(first), first["l"], kind(first)):
            sys.exit(f"{name} differs from {names[0]}; a PCell is drawn from one finger")
    gates = []
    for index, name in enumerate(fingers):
        if name is None:
            gates.append(stripes[index])
            continue
        drain, gate, source, _ = DEVICES[name]["nodes"]
        if {stripes[index], stripes[index + 1]} != {drain, source}:
            sys.exit(f"finger {index} of {name} sits between {stripes[index]} and {stripes[index + 1]}")
        gates.append(gate)
    for index, name in enumerate(fingers):
        if name is None and stripes[index] != stripes[index + 1]:
            sys.exit(f"dummy finger {index} of {names[0]}'s PCell joins two nets")
    return dict(kind=kind(first), w=finger(first), l=first["l"], ng=len(fingers), nets=list(stripes), gates=gates,
                hv=first["model"].startswith("sg13_hv"), fingers=list(fingers))


def fingers_drawn(rows):
    counts = {}
    for row in rows:
        for _, spec in row:
            for name in spec["fingers"]:
                if name:
                    counts[name] = counts.get(name, 0) + 1
    for name, device in DEVICES.items():
        if device["model"].startswith("sg13_") and counts.get(name) != device["ng"]:
            sys.exit(f"{name} has {device['ng']} fingers in the netlist and {counts.get(name, 0)} drawn")


def single(name, left=None):
    drain, gate, source, _ = DEVICES[name]["nodes"]
    nets = [source, drain] if left in (None, source) else [drain, source]
    return group([name], nets)


def cell_variant(spec):
    variant = draw.variant(spec)
    if spec["hv"]:
        variant = [variant[0].replace(spec["kind"], spec["kind"] + "HV", 1), spec["kind"] + "HV", variant[2]]
    return variant


R1 = [(name, group(fingers, stripes)) for name, fingers, stripes in NMOS_MIRROR]
R2 = [  # start-up, clamps, hold switch, track switch and the phase buffer, sources on the VSS rail
    ("XMsn", single("XMsn")),
    ("XMst", single("XMst")),
    ("pd", group(["XMpdn", "XMsd"], ["PDB", "VSS", "X"])),
    ("XMcn", single("XMcn")),
    ("XMhd", single("XMhd")),
    ("XMtd", single("XMtd")),
    ("XMtr", single("XMtr", left="NCOL")),
    ("trk", group(["XMt1", "XMt3"], ["TRKB", "VSS", "TRKI"])),
]
R3 = [  # PMOS mirror, clamp, start-up pull-up, track switch and phase buffer, sources on the VDDA rail
    ("mirror", group(*PMOS_MIRROR)),
    ("XMcp", single("XMcp")),
    ("XMpdp", single("XMpdp")),
    ("XMtp", single("XMtp", left="NCOL")),
    ("XMtq", single("XMtq")),
    ("trk", group(["XMt2", "XMt4"], ["TRKB", "VDDA", "TRKI"])),
]
for name, device in DEVICES.items():
    if device["model"] == "cparasitic":
        sys.exit(f"{name} is an estimated wire load; a drawn block carries its own wiring")

# resistor strips
RESISTORS = {}
for letter, (name, copy) in LETTERS.items():
    device = DEVICES[name]
    if copy >= multiplier(name):
        sys.exit(f"{name} has fewer than {copy + 1} copies")
    RESISTORS[letter] = dict(name=name, w=device["w"], l=snap(device["l"] / SEGMENTS), nodes=device["nodes"])
    if abs(RESISTORS[letter]["l"] * SEGMENTS - device["l"]) > 1e-6:
        sys.exit(f"{name} does not fold into {SEGMENTS} strips on the grid")
if SEGMENTS % 2:
    sys.exit("an odd number of strips would put a resistor's ends at opposite sides")
for letter in LETTERS:
    if STRIPS.count(letter) != SEGMENTS:
        sys.exit(f"{letter} has {STRIPS.count(letter)} strips, not {SEGMENTS}")
if sum(multiplier(name) for name in ("XRrep", "XRcol", "XRS")) != len({*LETTERS.values()}):
    sys.exit("the strip plan does not draw every copy of the resistors")
DUMMY_STRIP = {}  # strip index: the resistor it stands beside
for index, letter in enumerate(STRIPS):
    if letter == "d":
        neighbour = STRIPS[index + 1] if index + 1 < len(STRIPS) and STRIPS[index + 1] != "d" else STRIPS[index - 1]
        DUMMY_STRIP[index] = RESISTORS[neighbour]

SWITCH = ("XMsw", single("XMsw"))  # the start-up pull-up, long and narrow, above the small PMOS
fingers_drawn([R1, R2, R3, [SWITCH]])

# DEVICE VARIANTS
ROWS = [R1, R2, R3, [SWITCH]]
VARIANTS = {cell_variant(spec)[0]: cell_variant(spec) for row in ROWS for _, spec in row}
for spec in list(RESISTORS.values()) + list(DUMMY_STRIP.values()):
    name = f"rppd_w{spec['w']:g}_l{spec['l']:g}".replace(".", "p")
    spec["cell"] = name
    VARIANTS[name] = [name, "rppd", {"w": f"{spec['w']:g}u", "l": f"{spec['l']:g}u", "b": "0"}]
CAP = DEVICES["XCh"]
VARIANTS["cmim"] = ["cmim_hold", "cmim", {"w": f"{CAP['w']:g}u", "l": f"{CAP['l']:g}u"}]
CELLS = draw.pcells(list(VARIANTS.values()), BUILD / "drusk_bias_devices.gds")
d = Drawing("drusk_bias")

# FLOOR PLAN (um, bottom up)
# The resistor strips stand on the left under the hold capacitor, the transistors in three rows
# on the right: the NMOS mirror, the small NMOS devices and the PMOS row. The NMOS mirror and the
# resistors share the channel under them.
VSS_STRAP = (0.3, 1.5)
X_BANK = 1.0
Y_RAIL0 = (0.3, 0.9)
CH_B = ["RS", "SREP", "SCOL"]
ch_b, _ = channel(d, CH_B, 2.8, PITCH)
TRACK_WIDTH = 0.3     # over the 0.29 um landing pads, so pads in a row leave no notch
ARC_Y = [3.8, 3.2]    # bottom joins that cross other strips, innermost first
Y_HEAD = 4.7          # bottom of the strips' bodies
Y_R1 = 3.9
CH_C = ["NG", "NCOL", "NB", "PB", "COL"]
ch_c, _ = channel(d, CH_C, 7.6 + (len(CH_C) - 1) * PITCH, PITCH)
Y_RAIL2 = (10.7, 11.3)
Y_R2 = 12.1           # clear of the thick-oxide marker's space to the tie
CH_D = ["PB", "NB", "NCOL", "NG", "X", "PDB", "PD", "TRKB", "TRKI", "TRK"]


def height(row):
    return max(spec["w"] for _, spec in row)


ch_d, _ = channel(d, CH_D, Y_R2 + height(R2) + 1.0 + (len(CH_D) - 1) * PITCH, PITCH)
Y_R3 = snap(ch_d[CH_D[0]].y + 1.3)
Y_RAIL3 = (snap(Y_R3 + height(R3) + 0.7), snap(Y_R3 + height(R3) + 1.3))
HEIGHT = snap(Y_RAIL3[1] + 0.7)


# RESISTOR STRIPS
def strip_cell(index):
    letter = STRIPS[index]
    return CELLS[(DUMMY_STRIP[index] if letter == "d" else RESISTORS[letter])["cell"]]


# Within a bank the strips are closer than the implant and EXTBlock spacing, so both layers
# are drawn over the whole bank to avoid notches between the strips' heads.
strip_x, x = [], X_BANK
for bank in BANKS:
    left = x
    for letter in bank:
        index = len(strip_x)
        spec = DUMMY_STRIP[index] if letter == "d" else RESISTORS[letter]
        strip_x.append((x, snap(x + spec["w"]), spec["l"]))
        d.place(strip_cell(index), x, Y_HEAD)
        x = snap(x + spec["w"] + STRIP_GAP)
    right, length = snap(x - STRIP_GAP), strip_x[-1][2]
    d.box("pSD", left - 0.18, Y_HEAD - 0.61, right + 0.18, Y_HEAD + length + 0.61)
    d.box("EXTBlock", left - 0.2, Y_HEAD - 0.61, right + 0.2, Y_HEAD + length + 0.61)
    x = snap(right + BANK_GAP)
BANK_RIGHT = right


def head(index, side):
    """The Metal1 head of a strip: its box and the via's place."""
    x0, x1, length = strip_x[index]
    y = snap(Y_HEAD - 0.28) if side == "bottom" else snap(Y_HEAD + length + 0.28)
    return (snap(x0 + 0.02), snap(y - 0.15), snap(x1 - 0.02), snap(y + 0.15)), snap((x0 + x1) / 2), y


def mark_heads(index, net_bottom, net_top):
    for side, net in (("bottom", net_bottom), ("top", net_top)):
        d.mark("Metal1", head(index, side)[0], net)


# Each resistor runs left to right through its strips, joined at the top and the bottom in
# turn, so both of its ends are at the bottom: the VSS end on the left.
arcs = []
for letter, spec in RESISTORS.items():
    copy = LETTERS[letter][1]
    indices = [index for index, other in enumerate(STRIPS) if other == letter]
    node, ground = spec["nodes"][0], spec["nodes"][1]
    if ground != "VSS":
        sys.exit(f"{spec['name']} does not end on VSS")
    tag = f"{spec['name']}_{copy}"
    nets = [f"{tag}_{k}" for k in range(SEGMENTS - 1)]
    for k, index in enumerate(indices):
        bottom = "VSS" if k == 0 else node if k == SEGMENTS - 1 else nets[k - 1] if k % 2 == 0 else nets[k]
        top = nets[k] if k % 2 == 0 else nets[k - 1]
        mark_heads(index, bottom, top)
    for k in range(SEGMENTS - 1):
        left, right = indices[k], indices[k + 1]
        side = "top" if k % 2 == 0 else "bottom"
        box_left, box_right = head(left, side)[0], head(right, side)[0]
        if right == left + 1:
            d.box("Metal1", box_left[0], box_left[1], box_right[2], box_right[3], nets[k])
        elif side == "bottom":
            arcs.append((right - left, left, right, nets[k]))
        else:
            sys.exit(f"{spec['name']}: strips {left} and {right} cannot be joined at the top")
    # ends: VSS to the rail, the node to its track
    _, x, y = head(indices[0], "bottom")
    d.vwire("Metal1", x, Y_RAIL0[0], y, "VSS", width=0.2)
    _, x, y = head(indices[-1], "bottom")
    d.vwire("Metal1", x, ch_b[node].y, y, node, width=0.2)
    ch_b[node].land(x, "Metal1")
arcs.sort()
if len(arcs) > len(ARC_Y):
    sys.exit(f"{len(arcs)} crossing joins and {len(ARC_Y)} levels for them")
for (_, left, right, net), y_arc in zip(arcs, ARC_Y):
    for index in (left, right):
        _, x, y = head(index, "bottom")
        d.via("Metal1", x, y, net, below=None, above="v")
        d.vwire("Metal2", x, y_arc, y, net)
    d.hwire("Metal2", head(left, "bottom")[1] - 0.1, head(right, "bottom")[1] + 0.1, y_arc, net)

# dummies: both heads on VSS through Metal1 over the strip
for index in DUMMY_STRIP:
    (x0, _, x1, _), x, y = head(index, "bottom")
    top = head(index, "top")[0]
    d.box("Metal1", x0, y - 0.15, x1, top[3], "VSS")
    d.vwire("Metal1", x, Y_RAIL0[0], y, "VSS", width=0.2)

# ROW PLACEMENT
X_R = snap(BANK_RIGHT + 1.5)


def place(row, y, gap=GAP, x=X_R):
    placed = {}
    for name, spec in row:
        cell = CELLS[cell_variant(spec)[0]]
        origin = snap(x - min(b[0] for b in draw.boxes(cell, "Activ")))
        mos = Mos(d, cell, origin, y, spec["nets"], spec["gates"])
        placed[name] = (mos, spec)
        x = snap(mos.right + gap)
    return placed, x


row1, right1 = place(R1, Y_R1, MIRROR_GAP)
right1 = snap(right1 - MIRROR_GAP + GAP)
row2, right2 = place(R2, Y_R2)
row3, right3 = place(R3, Y_R3)


# The pull-up goes above the small PMOS, where its drain and gate drop on Metal2 between their
# stubs and its Metal1 stays clear of their VDDA stripes on the way to the rail.
def switch_origin(cell, lowest):
    metal2, metal1 = [], []
    for name, (mos, spec) in row3.items():
        if name == "mirror":
            continue
        for index, net in enumerate(mos.nets):
            (metal1 if net == "VDDA" else metal2).append(mos.stripe_x(index))
        metal2 += [snap(mos.left - 0.5), snap(mos.right + 0.5)]
    stripes = sorted(snap((b[0] + b[2]) / 2) for b in draw.boxes(cell, "Metal1"))
    gate = snap(sum(draw.boxes(cell, "GatPoly")[0][::2]) / 2)
    left = min(b[0] for b in draw.boxes(cell, "Activ"))
    x = lowest
    while x < lowest + 20:
        drain, centre = snap(x - left + stripes[-1]), snap(x - left + gate)
        if (all(abs(drain - m) >= 0.5 and abs(centre - m) >= 0.5 for m in metal2)
                and all(abs(drain - m) >= 0.4 and abs(centre - m) >= 0.45 for m in metal1)):
            return x
        x = snap(x + 0.05)
    sys.exit("no place for the pull-up above the small PMOS")


cell = CELLS[cell_variant(SWITCH[1])[0]]
Y_SWITCH = snap(Y_R3 + max(spec["w"] for name, spec in R3 if name != "mirror") + 1.0)
x = switch_origin(cell, snap(row3["mirror"][0].right + GAP))
switch, right_switch = place([SWITCH], Y_SWITCH, GAP, x)
row3.update(switch)
right3 = max(right3, right_switch)
ROW_RIGHT = max(right1, right2, right3) - GAP
WIDTH = snap(ROW_RIGHT + 2.0)
VDDA_STRAP = (snap(WIDTH - 1.5), snap(WIDTH - 0.3))

# NMOS MIRROR
def tie_dummies(mos, spec, side):
    """Each dummy's gate joins the outer of its two stripes on Metal1, past the channel's side."""
    for index, name in enumerate(spec["fingers"]):
        if name:
            continue
        stripe = index if index == 0 else index + 1
        net = mos.nets[stripe]
        y = gate_bar(d, mos, [index], side, net)
        x, gate = mos.stripe_x(stripe), mos.gate_x(index)
        edge = mos.bottom if side == "bottom" else mos.top
        d.box("Metal1", min(x, gate) - 0.08, y - 0.13, max(x, gate) + 0.08, y + 0.13, net)
        d.box("Metal1", x - 0.08, y, x + 0.08, edge, net)


for name, (mos, spec) in row1.items():
    tie_dummies(mos, spec, "bottom")
    live = {mos.gate_nets[index] for index, name in enumerate(spec["fingers"]) if name}
    down = {net for net in mos.nets if net in ch_b}
    up = {net for net in mos.nets if net != "VSS" and net not in ch_b}
    wire_group(d, mos, dict(up=up, down=down, bars={gate: ("top", "straight", 0) for gate in live}),
               ch_c, ch_b, {"VSS": Y_RAIL0[1]})


# SMALL NMOS
# Stubs of this row rise on Metal4 into the channel above, where the PMOS row's stubs come
# down on Metal2, so the two rows share one set of tracks.
def rise(x, y, net):
    d.via("Metal2", x, y, net, below="v", above="v")
    d.via("Metal3", x, y, net, below="v", above="v")
    d.vwire("Metal4", x, y, ch_d[net].y, net)
    ch_d[net].land(x, "Metal4")


# A net that only one device terminal touches gets no wire.
TERMINALS = {}
for device in DEVICES.values():
    for node in device["nodes"]:
        TERMINALS[node] = TERMINALS.get(node, 0) + 1

for name, (mos, spec) in row2.items():
    for index, net in enumerate(mos.nets):
        if net == "VSS":
            d.vwire("Metal1", mos.stripe_x(index), Y_RAIL2[1], mos.bottom + 0.1, "VSS", width=0.16)
        elif TERMINALS.get(net, 0) > 1:
            rise(*sd_via(d, mos, index, "top"), net)
    level = 1 if spec["w"] < 0.5 else 0
    for order, net in enumerate(dict.fromkeys(mos.gate_nets)):
        indices = [index for index, gate in enumerate(mos.gate_nets) if gate == net]
        exit_x = snap(mos.left - 0.5) if order == 0 else snap(mos.right + 0.5)
        rise(exit_x, gate_bar(d, mos, indices, "top", net, exit_x, level + order), net)

# PMOS ROW
mos, spec = row3["mirror"]
tie_dummies(mos, spec, "top")
wire_group(d, mos, dict(down={"PB", "NB", "NCOL"}, bars={"PB": ("bottom", "straight", 0)}), None, ch_d,
           {"VDDA": Y_RAIL3[0]})
for name, (mos, spec) in row3.items():
    if name == "mirror":
        continue
    gates = list(dict.fromkeys(mos.gate_nets))
    bars = {net: ("bottom", "left" if order == 0 else "right", order) for order, net in enumerate(gates)}
    if name == "XMsw":
        bars = {gates[0]: ("bottom", "straight", 0)}
    down = {net for net in mos.nets if net != "VDDA"}
    wire_group(d, mos, dict(down=down, bars=bars), None, ch_d, {"VDDA": Y_RAIL3[0]})

# HOLD CAPACITOR
# The capacitor stands over the resistor strips, its bottom plate (VSS) on Metal5 shielding
# them. NG leaves its top plate through a TopMetal1 tab to an island above the plate, and a
# riser takes it down to the channels.
mim = draw.boxes(CELLS["cmim_hold"], "MIM")[0]
CAP_X, CAP_Y = 1.2, 2.9
d.place(CELLS["cmim_hold"], CAP_X, CAP_Y)
cap_top = snap(CAP_Y + CAP["l"])
inset = draw.boxes(CELLS["cmim_hold"], "TopMetal1")[0][0] - mim[0]
d.mark("Metal5", (CAP_X - 0.6, CAP_Y - 0.6, snap(CAP_X + CAP["w"] + 0.6), snap(cap_top + 0.6)), "VSS")
d.mark("TopMetal1", (snap(CAP_X + inset), snap(CAP_Y + inset), snap(CAP_X + CAP["w"] - inset), snap(cap_top - inset)), "NG")
X_NG = snap(BANK_RIGHT - 1.0)
Y_ISLAND = snap(cap_top + 1.21)
d.box("TopMetal1", X_NG - 0.82, cap_top - inset - 1.0, X_NG + 0.82, Y_ISLAND + 0.82, "NG")
d.via("Metal5", X_NG, Y_ISLAND, "NG", below="s", above=None)
d.via("Metal4", X_NG, Y_ISLAND, "NG", below="s", above="s")
riser(d, X_NG, "NG", ch_c["NG"], ch_d["NG"])
d.vwire("Metal4", X_NG, ch_d["NG"].y, Y_ISLAND, "NG")

# RISERS
for offset, net in enumerate(["NCOL", "NB", "PB"]):
    riser(d, snap(X_NG - 0.8 * (offset + 1)), net, ch_c[net], ch_d[net])

# WELLS, TIES AND RAILS
pmos = [mos for mos, _ in row3.values()]
WELL = (snap(X_R - 1.0), snap(Y_R3 - 1.3), snap(max(m.right for m in pmos) + 1.0), snap(Y_RAIL3[1] + 0.4))
d.box("NWell", *WELL)
tie(d, WELL[0] + 0.4, WELL[2] - 0.4, *Y_RAIL3, "VDDA", True)
tie(d, X_BANK, ROW_RIGHT, *Y_RAIL0, "VSS", False)
tie(d, X_R - 0.5, ROW_RIGHT, *Y_RAIL2, "VSS", False)
# The upper VSS rail crosses the strips on Metal1 to the strap at the left edge.
for rail, span in ((Y_RAIL0, VSS_STRAP), (Y_RAIL2, VSS_STRAP), (Y_RAIL3, VDDA_STRAP)):
    net = "VDDA" if span == VDDA_STRAP else "VSS"
    middle = snap(sum(span) / 2)
    d.box("Metal1", min(middle, X_R), rail[0], max(middle, ROW_RIGHT), rail[1], net)
    d.stack("Metal1", "Metal4", middle, snap(sum(rail) / 2), net)
d.box("Metal4", VSS_STRAP[0], Y_RAIL0[0], VSS_STRAP[1], HEIGHT - 0.3, "VSS")
d.box("Metal4", VDDA_STRAP[0], Y_RAIL3[0] - 1.0, VDDA_STRAP[1], Y_RAIL3[1], "VDDA")
d.via_array("Metal4", VSS_STRAP[0] + 0.3, CAP_Y + 0.5, VSS_STRAP[1] - 0.1, cap_top - 0.5, "VSS")

# TRACKS AND PORTS
for tracks in (ch_b, ch_c, ch_d):
    for net, track in tracks.items():
        track.width = TRACK_WIDTH
        if track.xs:
            track.draw()
for net, track in (("COL", ch_c["COL"]), ("PB", ch_c["PB"]), ("NB", ch_c["NB"]), ("PD", ch_d["PD"]),
                   ("TRK", ch_d["TRK"])):
    d.hwire("Metal3", min(track.xs), WIDTH, track.y, net, track.width)
    d.label(net, "Metal3", snap(WIDTH - 0.3), track.y)
d.label("VSS", "Metal4", snap(sum(VSS_STRAP) / 2), 2.0)
d.label("VDDA", "Metal4", snap(sum(VDDA_STRAP) / 2), snap(sum(Y_RAIL3) / 2))

d.finish(BUILD / "drusk_bias.gds", WIDTH, HEIGHT)
