import sys

import draw
from draw import ROOT, Drawing, Mos, Track, gate_bar, kind, sd_via, snap

BUILD = ROOT / "build" / "layout"
NETLIST = ROOT / "spice" / "drusk_cds.spice"

TOP = draw.devices(NETLIST, "drusk_cds")
PAIR = draw.devices(NETLIST, "drusk_cds_pair")
PHASE = draw.devices(NETLIST, "drusk_cds_phase")

# CAPACITOR ARRAY
# Pair A takes the left half and pair B is its mirror image on the right, so the pairs meet only
# across the centre gap. In each half CR (r) and CS (s) share a centroid as a cross quad of
# two-unit blocks: the outer column holds s s r r and the inner one r r s s, row 0 at the
# bottom, so each column has one CR to CS edge. Every unit reaches the lines of a channel
# between the two columns sideways, so no line runs under a unit.
COLUMNS = ["ssrr", "rrss"]
UNIT = PAIR["XCr1"]["w"]
DUMMY = 6.0        # width of the dummy ring's units across the ring
GAP_X = 1.8        # MIM to MIM between a unit and a dummy
GAP_Y = 2.4        # MIM to MIM between rows of one capacitor
GAP_MID = 4.8      # MIM to MIM between the CR and CS blocks of a column
CHANNEL = 8.9      # MIM to MIM across a pair's channel
CENTRE = 3.0       # MIM to MIM between the pairs
# Plates: the Metal5 bottom plates are on the VO side (A), the top plates on the DDA side (B).
TOP_PLATE, BOTTOM_PLATE = "B", "A"
# Channel lines (Metal4) from the outer column's edge. The bottom-plate lines run outside, next
# to the units, where each faces only bottom plates, and they keep the top-plate lines away from
# the other capacitor's units: a top plate of CS coupled to CR's bottom plate, or the reverse,
# changes what the floating CR holds when CS is sampled. The lines start clear of the top-plate
# tabs.
LINES = {f"{BOTTOM_PLATE}R": 2.45, f"{TOP_PLATE}R": 3.45, f"{TOP_PLATE}S": 5.45, f"{BOTTOM_PLATE}S": 6.45}
ISLAND = 1.21      # top-plate via from the unit's MIM edge, clear of its own bottom plate
# Tab heights within a unit, as fractions of the unit: (bottom plate, top plate)
TABS = {"outer": (0.25, 0.45), "inner": (0.6, 0.8)}

# SWITCHES
# Each pair's switches stand in one row under its channel, the pair's bottom-plate switches
# centred under the lines. The two switches of a CR and CS couple that share a node are two
# fingers of one PCell, CR's on the left. Pair B is the mirror image.
SWITCH_GAP = 2.0   # Activ to Activ
WELL_GAP = 4.1     # Activ to Activ across a well edge and its tie
TRACK_PITCH = 0.6
PHASES = ["SR", "SS", "RD"]
ROLES = [f"{phase}{tap}" for phase in PHASES for tap in ("T1", "B2", "T2")]
# Channel tracks from the switch row down. The gate tracks come first, so that the stubs of QP
# and QN cross every gate track of their pair alike and no gate stub runs down beside them.
# SR of the sampling pair opens while the other pair is read, and any coupling of its lines
# into QP that QN does not share reads as an offset. QP and QN run between quiet tracks with
# wide spaces. The gate tracks of the two pairs share a height, because each pair's run from
# its buffer to its switches stays in its own half. PD, which holds the plates in power-down,
# is static while the channel runs and takes the top track, next to the hold switches.
TRACKS = ["PD"] + ROLES + ["VSS", "QP", "VCM", "QN", "VSS_LOW", "VO", "QR", "VDDA"]
SPACE_BELOW = {"VSS": 1.2, "QP": 1.2, "VCM": 1.2, "QN": 1.2}  # pitch to the next track, else TRACK_PITCH
PLATES = [f"{TOP_PLATE}R", f"{BOTTOM_PLATE}R", f"{BOTTOM_PLATE}S", f"{TOP_PLATE}S"]  # plate tracks above the switch row, bottom up, CR's top plate apart from CS's
PLATE_PITCH = 0.7

for one, other in (("XMrb", "XMsb"), ("XMra1", "XMsa1"), ("XMra2", "XMsa2"), ("XMdp", "XMdn"),
                   ("XMhar", "XMhas"), ("XMhbr", "XMhbs")):
    if (PAIR[one]["w"], PAIR[one]["l"], PAIR[one]["ng"]) != (PAIR[other]["w"], PAIR[other]["l"], PAIR[other]["ng"]):
        sys.exit(f"{one} and {other} differ; the CR and CS switches are drawn alike")
for one, other in (("XMrp", "XMrn"), ("XMqo", "XMqo2"), ("XMqp1", "XMqp2")):
    if (TOP[one]["w"], TOP[one]["l"], TOP[one]["ng"]) != (TOP[other]["w"], TOP[other]["l"], TOP[other]["ng"]):
        sys.exit(f"{one} and {other} differ; they are drawn as two fingers of one PCell")
for name, device in {**TOP, **PAIR, **PHASE}.items():
    if device["model"] != "cap_cmim" and device["ng"] != 1:
        sys.exit(f"{name} has {device['ng']} fingers; the CDS bank draws single-finger devices only")
    if device["model"] == "cap_cmim" and (device["w"], device["l"]) != (UNIT, UNIT):
        sys.exit(f"{name} is not a {UNIT} um unit; the array is drawn from equal units")


def finger_pair(device):
    """Two fingers of the schematic's width, one for each of two devices that share a node."""
    return draw.mos_variant(kind(device), device["w"], device["l"], 2)


def one_finger(device):
    return draw.mos_variant(kind(device), device["w"], device["l"], 1)


# DEVICE VARIANTS
SWITCHES = {  # name: (variant, stripe nets left to right, gate nets)
    "GB": (finger_pair(PAIR["XMrb"]), ["BR", "VCM", "BS"], ["SRT1", "SST1"]),
    "GAN": (finger_pair(PAIR["XMra1"]), ["AR", "VO", "AS"], ["SRT2", "SST2"]),
    "GAP": (finger_pair(PAIR["XMra2"]), ["AR", "VO", "AS"], ["SRB2", "SSB2"]),
    "XMdp": (one_finger(PAIR["XMdp"]), ["QP", "BR"], ["RDT1"]),
    "XMdn": (one_finger(PAIR["XMdn"]), ["BS", "QN"], ["RDT1"]),
    "XMda1": (one_finger(PAIR["XMda1"]), ["AS", "AR"], ["RDT2"]),
    "XMda2": (one_finger(PAIR["XMda2"]), ["AS", "AR"], ["RDB2"]),
    "HB": (finger_pair(PAIR["XMhbr"]), ["BR", "VCM", "BS"], ["PD", "PD"]),
    "HA": (finger_pair(PAIR["XMhar"]), ["AR", "VCM", "AS"], ["PD", "PD"]),
}
# Plate stripes that join a neighbour's stripe of the same net low in the row, on Metal2, in
# place of a stub of their own, so no CR stub runs up beside a CS stub.
JOINS = {("GB", "BR"): "XMdp", ("GB", "BS"): "XMdn", ("XMda1", "AS"): "GAN", ("XMda2", "AS"): "GAP",
         ("XMda2", "AR"): "GAN"}
PAIR_NETS = {"BR", "BS", "AR", "AS"} | set(ROLES)
GATE_RESET = draw.mos_variant("nmos", TOP["XMrp"]["w"], TOP["XMrp"]["l"], 2)
STAGES = [("XMn1", "XMp1"), ("XMn2", "XMp2"), ("XMn3", "XMp3"), ("XMn4", "XMp4")]
for n, p in STAGES:
    if PHASE[n]["l"] != PHASE[p]["l"]:
        sys.exit(f"{n} and {p} differ in length; a stage shares one gate line")

VARIANTS = {spec[0][0]: spec[0] for spec in SWITCHES.values()}
VARIANTS[GATE_RESET[0]] = GATE_RESET
for n, p in STAGES + [("XMqi1", "XMqi2")]:
    source = PHASE if n in PHASE else TOP
    for device in (source[n], source[p]):
        VARIANTS[one_finger(device)[0]] = one_finger(device)
NOR_N = draw.mos_variant("nmos", TOP["XMqo"]["w"], TOP["XMqo"]["l"], 2)
NOR_P = draw.mos_variant("pmos", TOP["XMqp1"]["w"], TOP["XMqp1"]["l"], 2)
VARIANTS[NOR_N[0]], VARIANTS[NOR_P[0]] = NOR_N, NOR_P
CAP_VARIANTS = {
    "unit": ["cmim_unit", "cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"}],
    "side": ["cmim_side", "cmim", {"w": f"{DUMMY:g}u", "l": f"{UNIT:g}u"}],
    "end": ["cmim_end", "cmim", {"w": f"{UNIT:g}u", "l": f"{DUMMY:g}u"}],
    "corner": ["cmim_corner", "cmim", {"w": f"{DUMMY:g}u", "l": f"{DUMMY:g}u"}],
}
CELLS = draw.pcells(list(VARIANTS.values()) + list(CAP_VARIANTS.values()), BUILD / "drusk_cds_devices.gds")


def top_inset(name):
    mim, metal = draw.boxes(CELLS[name], "MIM")[0], draw.boxes(CELLS[name], "TopMetal1")[0]
    return min(metal[1] - mim[1], mim[3] - metal[3])


INSET = top_inset("cmim_unit")
d = Drawing("drusk_cds")


def single_cell(device):
    return CELLS[one_finger(device)[0]]


# FLOOR PLAN (um, bottom up)
HALF = snap(0.6 + DUMMY + GAP_X + 2 * UNIT + CHANNEL)
WIDTH = snap(2 * HALF + CENTRE)
VSS_STRAP = (1.0, 2.6)            # Metal4 straps at both edges, mirrored
VDDA_STRAP = (3.2, 4.6)
Y_VSS_RAIL = (0.8, 1.4)
N_WIDTHS = [PHASE[n]["w"] for n, _ in STAGES] + [TOP["XMqi1"]["w"], TOP["XMqo"]["w"]]
P_WIDTHS = [PHASE[p]["w"] for _, p in STAGES] + [TOP["XMqi2"]["w"], TOP["XMqp1"]["w"]]
Y_NT = snap(Y_VSS_RAIL[1] + 0.35 + max(N_WIDTHS))   # top of the buffers' NMOS
Y_PB = snap(Y_NT + 1.4)                             # bottom of their PMOS
Y_VDDA_RAIL = (snap(Y_PB + max(P_WIDTHS) + 0.35), snap(Y_PB + max(P_WIDTHS) + 0.95))
Y_R2_STACK = snap(Y_VDDA_RAIL[1] + 0.8)
TRACK_Y, y = {}, snap(Y_R2_STACK + 0.9)
for net in reversed(TRACKS):
    y = snap(y + SPACE_BELOW.get(net, TRACK_PITCH)) if TRACK_Y else y
    TRACK_Y[net] = y
Y_R1 = snap(TRACK_Y[TRACKS[0]] + 2.2)
R1_HEIGHT = max(PAIR[name]["w"] for name in ("XMrb", "XMra1", "XMra2", "XMdp", "XMda1", "XMda2"))
Y_TAP = (snap(Y_R1 + R1_HEIGHT + 0.6), snap(Y_R1 + R1_HEIGHT + 1.2))
PLATE_Y = {net: snap(Y_TAP[1] + 1.0 + index * PLATE_PITCH) for index, net in enumerate(PLATES)}
Y_ARRAY = snap(PLATE_Y[PLATES[-1]] + 1.8)           # bottom of the bottom dummy row's MIM
ROW_Y = [snap(Y_ARRAY + DUMMY + GAP_Y + row * (UNIT + GAP_Y) + (GAP_MID - GAP_Y) * (row > 1)) for row in range(4)]
RING_Y = [Y_ARRAY, *ROW_Y, snap(ROW_Y[3] + UNIT + GAP_Y)]
HEIGHT = snap(RING_Y[-1] + DUMMY + 0.6)

OUTER_X = snap(0.6 + DUMMY + GAP_X)                 # MIM left edges in pair A's half
INNER_X = snap(OUTER_X + UNIT + CHANNEL)
CHANNEL_X = snap(OUTER_X + UNIT)                    # the channel's left MIM edge
CENTRE_X = snap(CHANNEL_X + CHANNEL / 2)            # the pair's axis


def mirror(span):
    return (snap(WIDTH - span[1]), snap(WIDTH - span[0]))


class Frame:
    """Pair A's coordinates as drawn, or mirrored about the cell's centre for pair B."""

    def __init__(self, pair):
        self.pair, self.flip = pair, pair == "B"

    def x(self, value):
        return snap(WIDTH - value) if self.flip else snap(value)

    def net(self, net):
        return f"{net}_{self.pair}" if net in PAIR_NETS else net

    def box(self, layer, x0, y0, x1, y1, net=None):
        return d.box(layer, self.x(x0), y0, self.x(x1), y1, net)

    def via(self, lower, x, y, net, below="s", above="s"):
        d.via(lower, self.x(x), y, net, below, above)

    def mos(self, cell, left, y, nets, gates):
        """A PCell whose Activ starts at left in pair A's frame."""
        active = draw.boxes(cell, "Activ")
        origin = snap(left - min(b[0] for b in active))
        nets, gates = [self.net(n) for n in nets], [self.net(g) for g in gates]
        if self.flip:
            return Mos(d, cell, self.x(origin), y, nets[::-1], gates[::-1], mirror=True)
        return Mos(d, cell, origin, y, nets, gates)


def activ_width(cell):
    active = draw.boxes(cell, "Activ")
    return snap(max(b[2] for b in active) - min(b[0] for b in active))


tracks = {}
for key in TRACKS:
    nets = [f"{key}_{pair}" for pair in "AB"] if key in ROLES else [key.split("_LOW")[0]]
    for net in nets:
        tracks[net if key not in ("VSS", "VSS_LOW") else key] = Track(d, "Metal3", TRACK_Y[key], net)
plates = {f"{net}_{pair}": Track(d, "Metal3", PLATE_Y[net], f"{net}_{pair}") for net in PLATES for pair in "AB"}


# ARRAY AND CHANNEL OF ONE PAIR
def unit_links(frame, column, row, letter):
    """Places one unit and wires its plates sideways to the channel's lines."""
    x0 = OUTER_X if column == "outer" else INNER_X
    y0 = ROW_Y[row]
    top, bottom = frame.net(f"{TOP_PLATE}{letter.upper()}"), frame.net(f"{BOTTOM_PLATE}{letter.upper()}")
    left = frame.x(x0) if not frame.flip else snap(frame.x(x0) - UNIT)
    d.place(CELLS["cmim_unit"], left, y0)
    d.mark("Metal5", (left - 0.6, y0 - 0.6, left + UNIT + 0.6, y0 + UNIT + 0.6), bottom)
    d.mark("TopMetal1", (left + INSET, y0 + INSET, left + UNIT - INSET, y0 + UNIT - INSET), top)

    # the unit's channel-side MIM edge, and which way the channel lies
    edge, sign = (CHANNEL_X, 1) if column == "outer" else (INNER_X, -1)
    y_bottom, y_top = (snap(y0 + fraction * UNIT) for fraction in TABS[column])

    # bottom plate: a Metal5 strap from the plate's overhang to the line
    x_line = snap(CHANNEL_X + LINES[f"{BOTTOM_PLATE}{letter.upper()}"])
    frame.box("Metal5", edge - sign * 0.3, y_bottom - 0.2, x_line + sign * 0.25, y_bottom + 0.2, bottom)
    frame.via("Metal4", x_line, y_bottom, bottom, below="v", above=None)

    # top plate: a TopMetal1 tab out of the plate, a via to a Metal5 island, and on to the line
    x_island = snap(edge + sign * ISLAND)
    x_line = snap(CHANNEL_X + LINES[f"{TOP_PLATE}{letter.upper()}"])
    frame.box("TopMetal1", edge - sign * (INSET + 1.0), y_top - 0.82, x_island + sign * 0.82, y_top + 0.82, top)
    frame.via("Metal5", x_island, y_top, top, below="s", above=None)
    frame.box("Metal5", x_island, y_top - 0.2, x_line + (0.25 if x_line > x_island else -0.25), y_top + 0.2, top)
    frame.via("Metal4", x_line, y_top, top, below="v", above=None)
    return [(f"{BOTTOM_PLATE}{letter.upper()}", y_bottom), (f"{TOP_PLATE}{letter.upper()}", y_top)]


def pair_array(frame):
    reach = {}
    for column, letters in zip(("outer", "inner"), COLUMNS):
        for row, letter in enumerate(letters):
            for net, y in unit_links(frame, column, row, letter):
                reach[net] = max(reach.get(net, 0.0), y)
    for net, offset in LINES.items():
        x = frame.x(CHANNEL_X + offset)
        d.vwire("Metal4", x, PLATE_Y[net], reach[net] + 0.4, frame.net(net), width=0.3)
        plates[frame.net(net)].land(x, "Metal4")


# SWITCH ROW OF ONE PAIR
def pair_switches(frame):
    """Places the pair's switches, left to right in pair A's frame, and wires them. Returns the
    pair's PMOS Activ span in that frame."""
    order = ["GAP", "XMda2", "GAN", "XMda1", "XMdp", "GB", "XMdn", "HB", "HA"]
    widths = {name: activ_width(CELLS[SWITCHES[name][0][0]]) for name in order}
    left = {"GB": snap(CENTRE_X - widths["GB"] / 2)}
    left["XMdp"] = snap(left["GB"] - SWITCH_GAP - widths["XMdp"])
    left["XMdn"] = snap(left["GB"] + widths["GB"] + SWITCH_GAP)
    # the power-down holds beyond the read switches, towards the cell's centre
    left["HB"] = snap(left["XMdn"] + widths["XMdn"] + SWITCH_GAP)
    left["HA"] = snap(left["HB"] + widths["HB"] + SWITCH_GAP)
    x = left["XMdp"]
    for name in reversed(order[:4]):
        x = snap(x - (WELL_GAP if name == "XMda2" else SWITCH_GAP) - widths[name])
        left[name] = x
    placed = {}
    for name in order:
        variant, nets, gates = SWITCHES[name]
        placed[name] = frame.mos(CELLS[variant[0]], left[name], Y_R1, nets, gates)
    for name in order:
        wire_switch(frame, name, placed)
    return left["GAP"], snap(left["XMda2"] + widths["XMda2"])


def via_height(mos, index):
    _, y0, _, y1 = mos.sd[index]
    return snap((y0 + y1) / 2) if y1 - y0 < 0.7 else snap(y1 - 0.2)


def stripe_via(mos, index, y):
    x = mos.stripe_x(index)
    net = mos.nets[index]
    d.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, net)
    d.via("Metal1", x, y, net, below=None, above=None)
    d.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145, net)
    return x


def wire_switch(frame, name, placed):
    mos = placed[name]
    for index, net in enumerate(mos.nets):
        base = net.split("_")[0]
        if (name, base) in JOINS:
            target = placed[JOINS[name, base]]
            other = min((i for i, n in enumerate(target.nets) if n == net),
                        key=lambda i: abs(target.stripe_x(i) - mos.stripe_x(index)))
            y = min(via_height(mos, index), via_height(target, other))
            x0, x1 = stripe_via(mos, index, y), stripe_via(target, other, y)
            d.hwire("Metal2", x0 - 0.1, x1 + 0.1, y, net, width=0.29)
        elif base in PLATES:
            x, y = sd_via(d, mos, index, "top")
            d.vwire("Metal2", x, y, PLATE_Y[base], net)
            plates[net].land(x, "Metal2")
        else:
            x, y = sd_via(d, mos, index, "bottom")
            # QP's stubs run on to QN's depth, so that both cross the same tracks.
            end = min(TRACK_Y["QP"], TRACK_Y["QN"]) - 0.25 if net in ("QP", "QN") else TRACK_Y[net]
            d.vwire("Metal2", x, end, y, net)
            tracks[net].land(x, "Metal2")

    # Gates are contacted below the channel. The two gates of a finger pair leave outwards on
    # one bar level. A single read switch's gate leaves away from the pair's axis, the shorting
    # switch's straight down.
    count = len(mos.gate_nets)
    if count == 2:
        exits = [(0, "left"), (1, "right")]
    elif name in ("XMda1", "XMda2"):
        exits = [(0, "straight")]
    else:
        exits = [(0, "left" if name == "XMdp" else "right")]
    for index, side in exits:
        if frame.flip:
            index, side = count - 1 - index, {"left": "right", "right": "left"}.get(side, side)
        net = mos.gate_nets[index]
        exit_x = {"left": snap(mos.left - 0.5), "right": snap(mos.right + 0.5), "straight": mos.gate_x(index)}[side]
        y = gate_bar(d, mos, [index], "bottom", net, exit_x, 0) if count == 1 else short_bar(mos, index, exit_x)
        d.vwire("Metal2", exit_x, TRACK_Y[net.split("_")[0]], y, net)
        tracks[net].land(exit_x, "Metal2")


def short_bar(mos, index, exit_x):
    """A gate contact on the nearer bar level with a Metal1 bar that stops just past the contact,
    so that both gates of a finger pair fit on one level and are contacted alike. Returns the
    bar's y."""
    net, x = mos.gate_nets[index], mos.gate_x(index)
    x0, _, x1, _ = mos.gates[index]
    y = snap(mos.bottom - 0.31)
    d.box("GatPoly", x0, mos.bottom - 0.1, x1, y, net)
    d.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)
    d.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    end = x + 0.13 if exit_x < x else x - 0.13
    d.box("Metal1", exit_x - 0.18 if exit_x < x else exit_x + 0.18, y - 0.13, end, y + 0.13, net)
    d.via("Metal1", exit_x, y, net, below=None, above="v")
    return y


def pair_well(frame, span):
    """NWell over the pair's PMOS switches with its VDDA tie in the tie row. Returns its span as drawn."""
    well = (snap(span[0] - 1.8), snap(span[1] + 1.8))
    frame.box("NWell", well[0], Y_R1 - 0.9, well[1], Y_TAP[1] + 0.4)
    x0, x1 = sorted((frame.x(well[0] + 0.4), frame.x(well[1] - 0.4)))
    draw.tie(d, x0, x1, *Y_TAP, "VDDA", True)
    x = snap(well[0] + 0.7)
    frame.box("Metal2", x - 0.1, TRACK_Y["VDDA"], x + 0.1, snap(sum(Y_TAP) / 2), "VDDA")
    frame.via("Metal1", x, snap(sum(Y_TAP) / 2), "VDDA", below=None, above="v")
    tracks["VDDA"].land(frame.x(x), "Metal2")
    return sorted((frame.x(well[0]), frame.x(well[1])))


wells = []
for pair in "AB":
    frame = Frame(pair)
    pair_array(frame)
    wells.append(pair_well(frame, pair_switches(frame)))

# GATE RESET SWITCHES
# XMrp and XMrn share VCM in one PCell on the cell's axis, with the QR bar reaching out on both sides.
reset_cell = CELLS[GATE_RESET[0]]
width = activ_width(reset_cell)
origin = snap(WIDTH / 2 - width / 2 - min(b[0] for b in draw.boxes(reset_cell, "Activ")))
reset = Mos(d, reset_cell, origin, Y_R1, ["QP", "VCM", "QN"], ["QR", "QR"])
for index, net in enumerate(reset.nets):
    x, y = sd_via(d, reset, index, "bottom")
    end = min(TRACK_Y["QP"], TRACK_Y["QN"]) - 0.25 if net in ("QP", "QN") else TRACK_Y[net]
    d.vwire("Metal2", x, end, y, net)
    tracks[net].land(x, "Metal2")
y = gate_bar(d, reset, [0, 1], "bottom", "QR", snap(reset.left - 0.5), 0)
x_right = snap(reset.right + 0.5)
d.box("Metal1", reset.gate_x(1), y - 0.13, x_right + 0.18, y + 0.13, "QR")
d.via("Metal1", x_right, y, "QR", below=None, above="v")
for x in (snap(reset.left - 0.5), x_right):
    d.vwire("Metal2", x, TRACK_Y["QR"], y, "QR")
    tracks["QR"].land(x, "Metal2")

# DUMMY RING
# Both plates of every dummy are VSS, joined around the ring on Metal5 and TopMetal1. Across
# the channels the bottom row is joined on TopMetal1 only, above the lines.
RING_X = [0.6, OUTER_X, INNER_X, snap(WIDTH - INNER_X - UNIT), snap(WIDTH - OUTER_X - UNIT), snap(WIDTH - 0.6 - DUMMY)]
CHANNEL_GAPS = {1, 3}  # ring columns whose right gap is a channel
ring = []
for index, x in enumerate(RING_X):
    for jndex, y in enumerate(RING_Y):
        edge_x, edge_y = index in (0, 5), jndex in (0, 5)
        if not (edge_x or edge_y):
            continue
        name = "corner" if edge_x and edge_y else "side" if edge_x else "end"
        width = DUMMY if edge_x else UNIT
        height = DUMMY if edge_y else UNIT
        d.place(CELLS[CAP_VARIANTS[name][0]], x, y)
        d.mark("Metal5", (x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6), "VSS")
        d.mark("TopMetal1", (x, y + 0.47, x + width, y + height - 0.47), "VSS")
        ring.append((index, jndex, x, y, width, height))

for index, jndex, x, y, width, height in ring:
    if index in (0, 5) and jndex < 5:  # up the side columns
        gap = (snap(y + height), RING_Y[jndex + 1])
        middle = snap(x + width / 2)
        d.box("Metal5", x, gap[0], x + width, gap[1], "VSS")
        d.box("TopMetal1", middle - 0.82, gap[0] - 1.0, middle + 0.82, gap[1] + 1.0, "VSS")
        d.via("Metal5", middle, snap((gap[0] + gap[1]) / 2), "VSS", below=None, above=None)
    if jndex in (0, 5) and index < 5:  # along the end rows
        gap = (snap(x + width), RING_X[index + 1])
        middle = snap(y + height / 2)
        d.box("TopMetal1", gap[0] - 1.0, middle - 0.82, gap[1] + 1.0, middle + 0.82, "VSS")
        if not (jndex == 0 and index in CHANNEL_GAPS):
            d.box("Metal5", gap[0], y, gap[1], y + height, "VSS")
        if jndex == 0 and index == 2:  # the two dummies between the channels reach VSS through their top plates
            d.via("Metal5", snap((gap[0] + gap[1]) / 2), middle, "VSS", below=None, above=None)

# SUPPLY STRAPS
# VSS runs up both edges under the side dummies, VDDA up to the channel.
for span in (VSS_STRAP, mirror(VSS_STRAP)):
    d.box("Metal4", span[0], Y_VSS_RAIL[0], span[1], HEIGHT - 1.0, "VSS")
    for index, jndex, x, y, width, height in ring:
        if (index == 0) == (span == VSS_STRAP) and index in (0, 5):
            d.via_array("Metal4", span[0] + 0.1, y + 0.5, span[1] - 0.1, y + height - 0.5, "VSS")
for span in (VDDA_STRAP, mirror(VDDA_STRAP)):
    d.box("Metal4", span[0], Y_VSS_RAIL[0], span[1], TRACK_Y["VDDA"] + 0.5, "VDDA")

# TIE ROW
edges = [6.0] + [x for well in wells for x in (snap(well[0] - 0.6), snap(well[1] + 0.6))] + [snap(WIDTH - 6.0)]
for x0, x1 in zip(edges[::2], edges[1::2]):
    draw.tie(d, x0, x1, *Y_TAP, "VSS", False)
for span, x in ((VSS_STRAP, 6.0), (mirror(VSS_STRAP), WIDTH - 6.0)):
    middle = snap((span[0] + span[1]) / 2)
    d.box("Metal1", min(middle, x), Y_TAP[0], max(middle, x), Y_TAP[1], "VSS")
    d.stack("Metal1", "Metal4", middle, snap(sum(Y_TAP) / 2), "VSS")

# BUFFER ROW
# Inverters in a row: NMOS below, PMOS above, each gate line joined across the gap between them
# with its contact there. A stage's output rises on Metal2 and steps over to the next gate on Metal1.
Y_PAD = snap(Y_NT + 0.43)
Y_JOG = snap(Y_PB - 0.4)


def gate_link(lower, upper, index, net, side="left"):
    """Joins an NMOS and a PMOS gate across the gap, with the contact set off to one side of
    the gate line, clear of the output stripe beside it. Returns the contact's x."""
    x0, _, x1, _ = lower.gates[index]
    d.box("GatPoly", x0, lower.top, x1, upper.bottom, net)
    x = snap(x0 - 0.305) if side == "left" else snap(x1 + 0.305)
    d.box("GatPoly", min(x - 0.15, x0), Y_PAD - 0.15, max(x + 0.15, x1), Y_PAD + 0.15, net)
    d.box("Cont", x - 0.08, Y_PAD - 0.08, x + 0.08, Y_PAD + 0.08)
    d.box("Metal1", x - 0.13, Y_PAD - 0.18, x + 0.13, Y_PAD + 0.18, net)
    return x


def rails(lower, upper, index):
    x = lower.stripe_x(index)
    d.vwire("Metal1", x, Y_VSS_RAIL[1], lower.bottom + 0.1, "VSS")
    x = upper.stripe_x(index)
    d.vwire("Metal1", x, upper.top - 0.1, Y_VDDA_RAIL[0], "VDDA")


def output(lower, upper, lower_index, upper_index, net):
    """Joins an NMOS and a PMOS stripe on Metal2. Returns where it meets the PMOS."""
    x, y0 = sd_via(d, lower, lower_index, "top")
    x1, y1 = sd_via(d, upper, upper_index, "bottom")
    if x1 == x:
        d.vwire("Metal2", x, y0, y1, net)
    else:
        d.vwire("Metal2", x, y0, Y_JOG + 0.1, net)
        d.vwire("Metal2", x1, Y_JOG - 0.1, y1, net)
        d.hwire("Metal2", x - 0.1, x1 + 0.1, Y_JOG, net)
    return x1, y1


def step(x_from, x_to, net, y=Y_PAD):
    """From an output's Metal2 line over to the next gate's contact, on Metal1."""
    d.via("Metal1", x_from, y, net, below="h", above="v")
    d.hwire("Metal1", x_from, x_to + 0.105, y, net, width=0.21)
    if y != Y_PAD:
        d.vwire("Metal1", x_to, Y_PAD, y + 0.105, net, width=0.21)


def port_in(x, x_gate, net):
    """An input from the bottom edge, on Metal2, over to a gate contact on Metal1."""
    d.hwire("Metal1", x, x_gate, Y_PAD, net, width=0.26)
    d.via("Metal1", x, Y_PAD, net, below="s", above="v")
    d.vwire("Metal2", x, 0.0, Y_PAD, net)
    d.label(net, "Metal2", x, 0.3)


def to_channel(x, y, net):
    """An output on up to its channel track: Metal2 to the stack row, then Metal4."""
    d.vwire("Metal2", x, y, Y_R2_STACK, net)
    d.via("Metal2", x, Y_R2_STACK, net, below="v", above="s")
    d.via("Metal3", x, Y_R2_STACK, net, below="s", above="v")
    d.vwire("Metal4", x, Y_R2_STACK, TRACK_Y[net.split("_")[0]], net)
    tracks[net].land(x, "Metal4")


def phase_buffer(x, phase, pair):
    names = {0: f"{phase}B1_{pair}", 1: f"{phase}T1_{pair}", 2: f"{phase}B2_{pair}", 3: f"{phase}T2_{pair}"}
    net, previous = phase + pair, None
    x_in, x = x, snap(x + 0.55)
    for stage, (n, p) in enumerate(STAGES):
        out = names[stage]
        lower = Mos(d, single_cell(PHASE[n]), x, snap(Y_NT - PHASE[n]["w"]), ["VSS", out], [net])
        upper = Mos(d, single_cell(PHASE[p]), x, Y_PB, ["VDDA", out], [net])
        x_gate = gate_link(lower, upper, 0, net)
        if previous is None:
            port_in(x_in, x_gate, net)
        else:
            step(previous, x_gate, net)
        rails(lower, upper, 0)
        previous, y = output(lower, upper, 1, 1, out)
        if stage:
            to_channel(previous, y, out)
        net, x = out, snap(upper.right + 0.45)
    return snap(x + 1.0)


def gate_reset(x):
    lower = Mos(d, CELLS[NOR_N[0]], snap(x + 0.55), snap(Y_NT - TOP["XMqo"]["w"]), ["VSS", "QRSTN", "VSS"], ["QRST", "PD"])
    upper = Mos(d, CELLS[NOR_P[0]], snap(x + 0.55), Y_PB, ["VDDA", "QO1", "QRSTN"], ["QRST", "PD"])
    port_in(x, gate_link(lower, upper, 0, "QRST"), "QRST")
    x_pd = gate_link(lower, upper, 1, "PD", side="right")
    rails(lower, upper, 0)
    d.vwire("Metal1", lower.stripe_x(2), Y_VSS_RAIL[1], lower.bottom + 0.1, "VSS")
    x_in = snap(lower.right + 0.55)
    port_in(x_in, x_pd, "PD")
    to_channel(x_in, Y_PAD, "PD")   # on to the plate holds of both pairs
    previous, _ = output(lower, upper, 1, 2, "QRSTN")
    x = snap(x_in + 0.55)
    lower = Mos(d, single_cell(TOP["XMqi1"]), x, snap(Y_NT - TOP["XMqi1"]["w"]), ["VSS", "QR"], ["QRSTN"])
    upper = Mos(d, single_cell(TOP["XMqi2"]), x, Y_PB, ["VDDA", "QR"], ["QRSTN"])
    step(previous, gate_link(lower, upper, 0, "QRSTN"), "QRSTN", Y_JOG)
    rails(lower, upper, 0)
    to_channel(*output(lower, upper, 1, 1, "QR"), "QR")
    return snap(upper.right + 1.5)


def buffer_row(x):
    for phase in PHASES:
        x = phase_buffer(x, phase, "A")
    x = gate_reset(x)
    for phase in reversed(PHASES):
        x = phase_buffer(x, phase, "B")
    return x


# The row is drawn once into a scratch drawing to find its length, then centred on the cell.
real, scratch = (d, tracks), Drawing("scratch")
d, tracks = scratch, {net: Track(scratch, "Metal3", track.y, net) for net, track in tracks.items()}
length = buffer_row(0.0)
d, tracks = real
R2_LEFT = snap(WIDTH / 2 - length / 2)
R2_RIGHT = buffer_row(R2_LEFT)
if R2_LEFT < 6.0:
    sys.exit(f"the buffer row is {length:.1f} um long, wider than the cell")

d.box("NWell", R2_LEFT - 0.6, Y_PB - 0.5, R2_RIGHT, Y_VDDA_RAIL[1] + 0.4)
d.box("pSD", R2_LEFT, Y_PB - 0.3, R2_RIGHT - 0.6, Y_PB + max(P_WIDTHS) + 0.3)  # one implant over the row
draw.tie(d, R2_LEFT - 0.3, R2_RIGHT - 0.3, *Y_VDDA_RAIL, "VDDA", True)
draw.tie(d, 6.0, WIDTH - 6.0, *Y_VSS_RAIL, "VSS", False)
for span in (VSS_STRAP, mirror(VSS_STRAP)):
    middle = snap((span[0] + span[1]) / 2)
    d.box("Metal1", min(middle, 6.0), Y_VSS_RAIL[0], max(middle, WIDTH - 6.0), Y_VSS_RAIL[1], "VSS")
    d.stack("Metal1", "Metal4", middle, snap(sum(Y_VSS_RAIL) / 2), "VSS")
for span in (VDDA_STRAP, mirror(VDDA_STRAP)):
    middle = snap((span[0] + span[1]) / 2)
    d.box("Metal1", min(middle, R2_LEFT), Y_VDDA_RAIL[0], max(middle, R2_RIGHT), Y_VDDA_RAIL[1], "VDDA")
    d.stack("Metal1", "Metal4", middle, snap(sum(Y_VDDA_RAIL) / 2), "VDDA")
    tracks["VDDA"].land(middle, "Metal4")

# CHANNEL TRACKS AND PORTS
for span in (VSS_STRAP, mirror(VSS_STRAP)):
    for key in ("VSS", "VSS_LOW"):
        tracks[key].land(snap((span[0] + span[1]) / 2), "Metal4")
# QP and QN run over the same span, so that each sees the same tracks beside it.
q_left = min(tracks["QP"].xs + tracks["QN"].xs)
for key, track in tracks.items():
    reach = {"VO": [0.3], "VCM": [0.3], "QP": [q_left, WIDTH - 0.3], "QN": [q_left, WIDTH - 0.3]}.get(key, [])
    if track.xs:
        track.draw(*reach)
for track in plates.values():
    track.draw()
d.label("VO", "Metal3", 0.3, TRACK_Y["VO"])
d.label("VCM", "Metal3", 0.3, TRACK_Y["VCM"])
d.label("QP", "Metal3", WIDTH - 0.3, TRACK_Y["QP"])
d.label("QN", "Metal3", WIDTH - 0.3, TRACK_Y["QN"])
d.label("VSS", "Metal4", snap(sum(VSS_STRAP) / 2), 2.0)
d.label("VDDA", "Metal4", snap(sum(VDDA_STRAP) / 2), 2.0)

d.finish(BUILD / "drusk_cds.gds", WIDTH, HEIGHT)
