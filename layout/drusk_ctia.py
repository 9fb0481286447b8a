import sys

import draw
from draw import ROOT, Drawing, Mos, channel, finger, kind, riser, snap, tie, wire_group

BUILD = ROOT / "build" / "layout"
NETLIST = ROOT / "spice" / "drusk_ctia.spice"
DEVICES = draw.devices(NETLIST, "drusk_ctia")

# LAYOUT CHOICES
# Every finger has the schematic's width (w / ng) and length, and every device its ng fingers,
# because the kit's narrow-width effects set a mirror's ratio by its finger width. The sizes
# come from the netlist; only the arrangement is the layout's own.
SINK_GROUPS = 9                          # ABBA groups (four fingers) in each row of the folding sinks
TAIL_ROW = 24                            # tail fingers in each PCell
CAP_ROWS = ["IIIIID", "DDFDDD", "IIIIID"]  # Cin, Cf and inner dummies, row 0 at the bottom; the
                                         # hold capacitor's units make the ring around them
CAP_GAP = 1.8                            # MIM to MIM between units
ROW_GAP = 2.0                            # Activ to Activ between groups in a row

UNIT = DEVICES["XCf"]["w"]
for name, device in DEVICES.items():
    if device["model"] == "cap_cmim" and (device["w"], device["l"]) != (UNIT, UNIT):
        sys.exit(f"{name} is not a {UNIT} um unit; the array is drawn from equal units")
HOLD = [name for name, device in DEVICES.items() if device["model"] == "cap_cmim" and device["nodes"][0] == "VP"]
COLUMNS = len(CAP_ROWS[0]) + 2
if len(HOLD) != 2 * (COLUMNS + len(CAP_ROWS)):
    sys.exit(f"{len(HOLD)} hold units do not make the ring of a {COLUMNS} by {len(CAP_ROWS) + 2} array")


# GROUPS
def matched(left, right):
    a, b = DEVICES[left], DEVICES[right]
    if (a["w"], a["l"], a["ng"], a["model"]) != (b["w"], b["l"], b["ng"], b["model"]):
        sys.exit(f"{left} and {right} differ; a matched pair is drawn from equal devices")
    if a["ng"] % 2:
        sys.exit(f"{left} has an odd number of fingers; the pair is drawn in ABBA groups")
    return a


def pair(left, right, source, drain_a, drain_b, gate_a, gate_b, groups=None, flip=False, **wiring):
    """Two devices that share a source, interdigitated finger by finger as ABBA groups, with a
    drain of the outer device at both ends: dA S dB S dA ... The groups argument draws only
    part of the devices' fingers; flip swaps the devices' places."""
    a = matched(left, right)
    if flip:
        drain_a, drain_b, gate_a, gate_b = drain_b, drain_a, gate_b, gate_a
    groups = groups or a["ng"] // 2
    nets, gates = [drain_a], []
    for _ in range(groups):
        nets += [source, drain_b, source, drain_a]
        gates += [gate_a, gate_b, gate_b, gate_a]
    return dict(kind=kind(a), w=finger(a), l=a["l"], ng=4 * groups, nets=nets, gates=gates, **wiring)


def unit(name, source, drain, gate, mirrored=False, **wiring):
    """Half the fingers of one device of a pair that shares no source; the pair stands as four
    units, A B B A, the right two mirrored."""
    device = DEVICES[name]
    if device["ng"] % 2:
        sys.exit(f"{name} has an odd number of fingers; it is drawn as two equal units")
    fingers = device["ng"] // 2
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    if mirrored:
        nets = nets[::-1]
    return dict(kind=kind(device), w=finger(device), l=device["l"], ng=fingers, nets=nets,
                gates=[gate] * fingers, **wiring)


def small(name, bar=("top", "left", 0), **wiring):
    device = DEVICES[name]
    if device["ng"] != 1:
        sys.exit(f"{name} has {device['ng']} fingers; it is drawn as a single finger")
    drain, gate, source, _ = device["nodes"]
    return dict(kind=kind(device), w=finger(device), l=device["l"], ng=1, nets=[source, drain], gates=[gate],
                bars={gate: bar}, **wiring)


def tail(fingers):
    device = DEVICES["XMt"]
    drain, gate, source, _ = device["nodes"]
    nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return dict(kind="pmos", w=finger(device), l=device["l"], ng=fingers, nets=nets,
                gates=[gate] * fingers, down={source}, up={drain}, bars={gate: ("top", "left", 0)})


def split(total, most):
    """Splits total into the fewest parts of at most most, as equal as they come."""
    parts = -(-total // most)
    return [total // parts + (index < total % parts) for index in range(parts)]


# ROWS
# Each row lists its groups left to right. Stripes in "up" rise to the channel above, in "down"
# drop to the channel below; VSS and VDDA stripes run on Metal1 to the row's rail.
SINK_ROWS = [  # the folding sinks, one PCell a row, each on its own VSS rail under a channel of its own
    [(f"XM3_{index}", pair("XM3l", "XM3r", "VSS", "DL", "DR", "NBL", "NBL", groups=groups, flip=index % 2 == 1,
                           up={"DL", "DR"}, bars={"NBL": ("top", "left", 0)}))]
    for index, groups in enumerate(split(DEVICES["XM3l"]["ng"] // 2, SINK_GROUPS))
]
R1 = [  # the NMOS bias, clamps and drivers, on the VSS rail
    ("XMbl2", small("XMbl2", up={"NBL"})),
    ("XMcnl", small("XMcnl", up={"NBL"})),
    ("XMbn2", small("XMbn2", up={"VBN", "BN"})),
    ("XMbn3", small("XMbn3", up={"BN"})),
    ("XMcbn", small("XMcbn", up={"VBN"})),
    ("XMbp1", small("XMbp1", up={"VBP"})),
    ("XMcvo", small("XMcvo", up={"VO"})),
    ("XMpd2", small("XMpd2", up={"PDB"})),
    ("XMpd4", small("XMpd4", up={"PDI"})),
    ("XMnr3", small("XMnr3", up={"RSTB"})),
    ("XMnr4", small("XMnr4", up={"RSTB"})),
    ("XMir2", small("XMir2", up={"RSTI"})),
]
R2 = [  # NMOS cascodes
    (f"XM4{side}{index}", unit(f"XM4{side}", f"D{side.upper()}", "MIR" if side == "l" else "VO", "VBN",
                               mirrored=index > 1, down={f"D{side.upper()}"}, up={"MIR" if side == "l" else "VO"},
                               bars={"VBN": ("bottom", "left", 0)}))
    for index, side in enumerate("lrrl")
]
R3 = [  # PMOS cascodes and the tail
    *[(f"XM6{side}{index}", unit(f"XM6{side}", f"S{side.upper()}", "MIR" if side == "l" else "VO", "VBP",
                                 mirrored=index > 1, down={"MIR" if side == "l" else "VO"}, up={f"S{side.upper()}"},
                                 bars={"VBP": ("top", "left", 0)}))
      for index, side in enumerate("lrrl")],
    *[(f"XMt{index}", tail(fingers)) for index, fingers in enumerate(split(DEVICES["XMt"]["ng"], TAIL_ROW))],
]
R4 = [  # mirror and the PMOS bias, clamps and drivers on the VDDA rail, then the input pair, the reset switch and VP's hold switch
    ("XM5", pair("XM5l", "XM5r", "VDDA", "SL", "SR", "MIR", "MIR", down={"SL", "SR"},
                 bars={"MIR": ("bottom", "left", 0)})),
    *[(name, small(name, bar=("bottom", "left", 0), down={DEVICES[name]["nodes"][0]}))
      for name in ("XMbl1", "XMbn1", "XMbp3", "XMcbp", "XMpd1", "XMpd3", "XMnr1", "XMir1")],
    ("XMbp2", small("XMbp2", bar=("bottom", "left", 0), down={"VBP", "BP"})),
    ("XMnr2", small("XMnr2", bar=("bottom", "left", 0), down={"RSTB", "NR1"})),
    ("XM1", pair("XM1l", "XM1r", "TAIL", "DL", "DR", "VP", "G", down={"TAIL", "DL", "DR"},
                 bars={"VP": ("bottom", "left", 0), "G": ("bottom", "right", 1)})),
    ("XS3", small("XS3", bar=("bottom", "left", 0), down={"MID", "VCM"})),
    ("XS2", small("XS2", bar=("bottom", "left", 0), down={"MID", "VO"})),
    ("XS1", small("XS1", bar=("bottom", "left", 0), down={"MID"}, up={"SUM"})),
    ("XSh", small("XSh", bar=("bottom", "left", 1), down={"VCM", "VP"})),  # short stripes: the bar one level down
]

# CHANNEL TRACKS
# Each channel has an upper set of tracks for the row above and a lower set for the row below,
# so that stubs from the two rows never meet; risers join a net's tracks. Lists run top down.
# Signal tracks of the two branches sit between bias or supply tracks, never beside SUM, G or
# each other, and the two sets of a channel meet on one net.
CH1_UPPER = ["DR", "VBN", "DL"]
CH1_LOWER = ["NBL", "VBN", "BN", "VBP", "NB", "PDI", "VO", "PDB", "PD", "RSTB", "RST", "RSTI"]
SINK_CHANNEL = ["DL", "NBL", "DR"]
CH2_UPPER = ["MIR", "VDDA", "VO"]
CH2_LOWER = ["VO", "VSS", "MIR"]
CH3_UPPER = ["SL", "NBL", "SR", "VBN", "MIR", "PB", "DL", "BP", "DR", "VBP", "G", "VCM", "VP", "TAIL", "PDB", "PD", "PDI",
             "NR1", "RST", "RSTB", "RSTI", "MID", "VO"]
CH3_LOWER = ["PB", "SL", "TAIL", "SR", "VBP"]
CH4 = ["VP", "SUM"]
RISERS = ["DL", "VBN", "DR", "NBL", "VO", "VBP", "MIR", "PB", "SL", "TAIL", "SR", "PDI", "PDB", "PD", "RSTB", "RST",
          "RSTI", "VP"]
PITCH = 0.6
SET_GAP = 0.3  # extra space between a channel's two sets, whose pads may be of one net

# DEVICE VARIANTS
ROWS = [*SINK_ROWS, R1, R2, R3, R4]
VARIANTS = {draw.variant(spec)[0]: draw.variant(spec) for row in ROWS for _, spec in row}
RG = DEVICES["XRg"]
RESISTOR = ["rppd_g", "rppd", {"w": f"{RG['w']:g}u", "l": f"{RG['l']:g}u", "b": "0"}]
CAP_VARIANTS = {"unit": ["cmim_unit", "cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"}]}
CELLS = draw.pcells(list(VARIANTS.values()) + [RESISTOR] + list(CAP_VARIANTS.values()),
                    BUILD / "drusk_ctia_devices.gds")
d = Drawing("drusk_ctia")

# FLOOR PLAN (um, bottom up)
VSS_STRAP, VDDA_STRAP = (1.0, 2.6), (3.2, 4.6)
X0 = 7.0


def height(row):
    return max(spec["w"] for _, spec in row)


# the sink rows, each on a rail with its channel above
sink_rails, sink_y, sink_channels = [], [], []
y = 0.8
for row in SINK_ROWS:
    sink_rails.append((snap(y), snap(y + 0.6)))
    sink_y.append(snap(y + 1.1))
    tracks, _ = channel(d, SINK_CHANNEL, y + 1.1 + height(row) + 1.1 + (len(SINK_CHANNEL) - 1) * PITCH)
    sink_channels.append(tracks)
    y = max(track.y for track in tracks.values()) + 0.7
Y_BOTTOM = sink_rails[0][0]
Y_VSS = (snap(y), snap(y + 0.6))
Y_R1 = snap(Y_VSS[1] + 0.5)
y = Y_R1 + height(R1) + 1.0
ch1_lower, _ = channel(d, CH1_LOWER, y + (len(CH1_LOWER) - 1) * PITCH)
ch1_upper, _ = channel(d, CH1_UPPER, y + SET_GAP + (len(CH1_LOWER) + len(CH1_UPPER) - 1) * PITCH)
y = max(track.y for track in ch1_upper.values())
Y_R2 = snap(y + 1.1)
Y_TAP2 = (snap(Y_R2 + height(R2) + 0.6), snap(Y_R2 + height(R2) + 1.2))
y = Y_TAP2[1] + 0.9
ch2_lower, _ = channel(d, CH2_LOWER, y + (len(CH2_LOWER) - 1) * PITCH)
ch2_upper, _ = channel(d, CH2_UPPER, y + SET_GAP + (len(CH2_LOWER) + len(CH2_UPPER) - 1) * PITCH)
y = max(track.y for track in ch2_upper.values())
Y_TAP3 = (snap(y + 0.7), snap(y + 1.3))
Y_R3 = snap(Y_TAP3[1] + 0.9)
y = Y_R3 + height(R3) + 1.3
ch3_lower, _ = channel(d, CH3_LOWER, y + (len(CH3_LOWER) - 1) * PITCH)
ch3_upper, _ = channel(d, CH3_UPPER, y + SET_GAP + (len(CH3_LOWER) + len(CH3_UPPER) - 1) * PITCH)
y = max(track.y for track in ch3_upper.values())
Y_R4 = snap(y + 2.0)
Y_RAIL4 = (snap(Y_R4 + height(R4) + 0.5), snap(Y_R4 + height(R4) + 1.1))
ch4, _ = channel(d, CH4, Y_RAIL4[1] + 0.8 + (len(CH4) - 1) * PITCH)
# VP's island under the array lands on its track, so the array starts a tab's reach above it
Y_CAPS = snap(ch4["VP"].y + 1.51 - 0.6)   # bottom of the array's Metal5


# ROW PLACEMENT
def place(row, y, gaps=None):
    placed, x = [], X0
    for name, spec in row:
        x = snap(x + (gaps or {}).get(name, 0))
        mos = Mos(d, CELLS[draw.variant(spec)[0]], x, y, spec["nets"], spec["gates"])
        placed.append((name, mos, spec))
        x = snap(mos.right + ROW_GAP)
    return placed, x


sinks = [place(row, y) for row, y in zip(SINK_ROWS, sink_y)]
row1, right1 = place(R1, Y_R1)
row2, right2 = place(R2, Y_R2)
row3, right3 = place(R3, Y_R3)
row4, right4 = place(R4, Y_R4, {"XM1": 3.0, "XS3": 8.0})
WIDTH = snap(max(right1, right2, right3, right4, *[right for _, right in sinks]) + 6.0)
RISER_X = {net: snap(X0 + 30.0 + index * 1.0) for index, net in enumerate(RISERS)}
RISER_X["VP"] = snap(0.6 + UNIT + CAP_GAP + UNIT / 2)  # under VP's island, left of SUM's way down


def mirror(span):
    return (snap(WIDTH - span[1]), snap(WIDTH - span[0]))


# WIRING OF THE ROWS
for (row, _), tracks, rail in zip(sinks, sink_channels, sink_rails):
    for name, mos, spec in row:
        wire_group(d, mos, spec, tracks, None, {"VSS": rail[1]})
for name, mos, spec in row1:
    wire_group(d, mos, spec, ch1_lower, None, {"VSS": Y_VSS[1]})
for name, mos, spec in row2:
    wire_group(d, mos, spec, ch2_lower, ch1_upper)
for name, mos, spec in row3:
    wire_group(d, mos, spec, ch3_lower, ch2_upper)
for name, mos, spec in row4:
    wire_group(d, mos, spec, ch4, ch3_upper, {"VDDA": Y_RAIL4[0], "TAIL": Y_RAIL4[0]})
placed4 = {name: mos for name, mos, _ in row4}

# Feedback resistor between the input pair and the reset switches: G below, SUM above
x_rg = snap(placed4["XM1"].right + 2.6)
y_rg = snap(Y_R4 + 0.6)
d.place(CELLS["rppd_g"], x_rg, y_rg)
body = snap(x_rg + RG["w"] / 2)
for net, y_pad, track, going in (("G", y_rg - 0.28, ch3_upper["G"], "down"), ("SUM", y_rg + 0.78, ch4["SUM"], "up")):
    d.mark("Metal1", (x_rg + 0.02, y_pad - 0.15, x_rg + RG["w"] - 0.02, y_pad + 0.15), net)
    d.via("Metal1", body, y_pad, net, below=None, above="v")
    d.vwire("Metal2", body, y_pad, track.y, net)
    track.land(body, "Metal2")

# WELLS, TIES AND RAILS
row3_left = min(mos.left for _, mos, _ in row3)
row3_right = max(mos.right for _, mos, _ in row3)
d.box("NWell", row3_left - 1.2, Y_TAP3[0] - 0.4, row3_right + 1.2, Y_R3 + height(R3) + 0.6)
pmos4 = [mos for name, mos, spec in row4 if spec["kind"] == "pmos" and name != "XM1"]
WELL4 = (snap(pmos4[0].left - 1.0), snap(Y_R4 - 0.6), snap(max(m.right for m in pmos4) + 1.0), snap(Y_RAIL4[1] + 0.4))
d.box("NWell", *WELL4)
xm1 = placed4["XM1"]
WELL1 = (snap(xm1.left - 1.2), snap(Y_R4 - 0.6), snap(xm1.right + 1.2), snap(Y_RAIL4[1] + 0.4))
d.box("NWell", *WELL1)
if WELL1[0] - WELL4[2] < 1.8:
    sys.exit("the input pair's well is too close to the VDDA well")

tie(d, X0 - 1.0, WIDTH - 6.0, *Y_VSS, "VSS", False)
for rail in sink_rails:
    tie(d, X0 - 1.0, WIDTH - 6.0, *rail, "VSS", False)
tie(d, X0 - 1.0, WIDTH - 6.0, *Y_TAP2, "VSS", False)
tie(d, row3_left - 0.8, row3_right + 0.8, *Y_TAP3, "VDDA", True)
tie(d, WELL4[0] + 0.4, WELL4[2] - 0.4, *Y_RAIL4, "VDDA", True)
tie(d, WELL1[0] + 0.4, WELL1[2] - 0.4, *Y_RAIL4, "TAIL", True)
tie(d, WELL1[2] + 0.6, WIDTH - 6.0, *Y_RAIL4, "VSS", False)
for span in (VSS_STRAP, mirror(VSS_STRAP)):
    middle = snap(sum(span) / 2)
    for rail in (*sink_rails, Y_VSS, Y_TAP2):
        d.box("Metal1", min(middle, X0 - 1.0), rail[0], max(middle, WIDTH - 6.0), rail[1], "VSS")
        d.stack("Metal1", "Metal4", middle, snap(sum(rail) / 2), "VSS")
middle = snap(sum(mirror(VSS_STRAP)) / 2)
d.box("Metal1", WIDTH - 6.0, Y_RAIL4[0], middle, Y_RAIL4[1], "VSS")
d.stack("Metal1", "Metal4", middle, snap(sum(Y_RAIL4) / 2), "VSS")
for span in (VDDA_STRAP, mirror(VDDA_STRAP)):
    middle = snap(sum(span) / 2)
    d.box("Metal1", min(middle, row3_left - 0.8), Y_TAP3[0], max(middle, row3_right + 0.8), Y_TAP3[1], "VDDA")
    d.stack("Metal1", "Metal4", middle, snap(sum(Y_TAP3) / 2), "VDDA")
    ch2_upper["VDDA"].land(middle, "Metal4")
for span in (VSS_STRAP, mirror(VSS_STRAP)):
    ch2_lower["VSS"].land(snap(sum(span) / 2), "Metal4")
middle = snap(sum(VDDA_STRAP) / 2)
d.box("Metal1", middle, Y_RAIL4[0], WELL4[0] + 0.4, Y_RAIL4[1], "VDDA")
d.stack("Metal1", "Metal4", middle, snap(sum(Y_RAIL4) / 2), "VDDA")
for span in (VDDA_STRAP, mirror(VDDA_STRAP)):
    d.box("Metal4", span[0], Y_BOTTOM, span[1], Y_RAIL4[1], "VDDA")

# RISERS
reach = {
    "DL": [*sink_channels, ch1_upper, ch3_upper], "DR": [*sink_channels, ch1_upper, ch3_upper],
    "NBL": [*sink_channels, ch1_lower, ch3_upper], "VP": [ch3_upper, ch4],
    "VBN": [ch1_upper, ch1_lower, ch3_upper], "VBP": [ch1_lower, ch3_lower, ch3_upper],
    "VO": [ch1_lower, ch2_lower, ch2_upper, ch3_upper], "MIR": [ch2_lower, ch2_upper, ch3_upper],
    "SL": [ch3_lower, ch3_upper], "SR": [ch3_lower, ch3_upper], "TAIL": [ch3_lower, ch3_upper],
    "PB": [ch3_lower, ch3_upper],
}
for net in RISERS:
    riser(d, RISER_X[net], net, *[tracks[net] for tracks in reach.get(net, [ch1_lower, ch3_upper])])

# CAPACITOR ARRAY
# Cf sits at the centroid of the ten Cin units, five in the row below it and five above, and the
# rest of the inner units are dummies with both plates on VSS. The hold capacitor's units (VP on
# top, VSS below) make the ring around them, so every Cin and Cf unit has a unit beside it on
# every side.
def top_inset(name):
    mim, metal = draw.boxes(CELLS[name], "MIM")[0], draw.boxes(CELLS[name], "TopMetal1")[0]
    return min(metal[1] - mim[1], mim[3] - metal[3])


ISLAND_GAP = snap(max(3.02, 2.14 + 1.64 - top_inset("cmim_unit")) + 0.05)
GRID = ["H" * COLUMNS] + ["H" + row + "H" for row in CAP_ROWS] + ["H" * COLUMNS]
CAP_X = [snap(0.6 + column * (UNIT + CAP_GAP)) for column in range(COLUMNS)]
CAP_Y = [snap(Y_CAPS + 0.6)]
for row in range(1, len(GRID)):
    CAP_Y.append(snap(CAP_Y[-1] + UNIT + (ISLAND_GAP if row == 1 else CAP_GAP)))
NETS = {"I": ("SUM", "COL"), "F": ("SUM", "VO"), "D": ("VSS", "VSS"), "H": ("VP", "VSS")}
HEIGHT = snap(CAP_Y[-1] + UNIT + 0.6)
if CAP_X[-1] + UNIT + 0.6 > WIDTH:
    WIDTH = snap(CAP_X[-1] + UNIT + 0.6)
inset = top_inset("cmim_unit")

# Neighbours are strapped plate by plate where their nets agree: bottom plates on Metal5, top
# plates on TopMetal1. Two Cin rows meet through Cf's top plate and under the left column.
for row, letters in enumerate(GRID):
    for column, letter in enumerate(letters):
        x, y = CAP_X[column], CAP_Y[row]
        top, bottom = NETS[letter]
        d.place(CELLS["cmim_unit"], x, y)
        d.mark("Metal5", (x - 0.6, y - 0.6, x + UNIT + 0.6, y + UNIT + 0.6), bottom)
        d.mark("TopMetal1", (x + inset, y + inset, x + UNIT - inset, y + UNIT - inset), top)
        if column + 1 < COLUMNS:
            right_top, right_bottom = NETS[letters[column + 1]]
            gap = (snap(x + UNIT), CAP_X[column + 1])
            middle = snap(y + UNIT / 2)
            if right_bottom == bottom and letter != "F":
                d.box("Metal5", gap[0], middle - 0.5, gap[1], middle + 0.5, bottom)
            if right_top == top and {letter, letters[column + 1]} != {"I", "F"}:
                d.box("TopMetal1", gap[0] - 1.0, middle - 0.82, gap[1] + 1.0, middle + 0.82, top)
        if row + 1 < len(GRID):
            above_top, above_bottom = NETS[GRID[row + 1][column]]
            gap = (snap(y + UNIT), CAP_Y[row + 1])
            middle = snap(x + UNIT / 2)
            if above_bottom == bottom:
                d.box("Metal5", middle - 0.5, gap[0], middle + 0.5, gap[1], bottom)
            if above_top == top:
                d.box("TopMetal1", middle - 0.82, gap[0] - 1.0, middle + 0.82, gap[1] + 1.0, top)

# Inner dummies reach VSS through a via from their top plates to their bottom plates, in the gap
# after the first of each run of dummies in a row.
for row, letters in enumerate(GRID):
    for column in range(COLUMNS - 1):
        if letters[column] == "D" and letters[column + 1] == "D" and (column == 0 or letters[column - 1] != "D"):
            gap = (snap(CAP_X[column] + UNIT), CAP_X[column + 1])
            d.via("Metal5", snap(sum(gap) / 2), snap(CAP_Y[row] + UNIT / 2), "VSS", below=None, above=None)

# bottom plates onto the VSS strap under the left column
for row in range(len(GRID)):
    d.via_array("Metal4", VSS_STRAP[0] + 0.1, CAP_Y[row] + 0.5, VSS_STRAP[1] - 0.1, CAP_Y[row] + UNIT - 0.5, "VSS")

# VP: a tab from the ring's bottom row, second column, down to an island on VP's track
x = snap(CAP_X[1] + UNIT / 2)
y0 = CAP_Y[0]
y = ch4["VP"].y
d.box("TopMetal1", x - 0.82, y - 0.63, x + 0.82, y0 + 1.0, "VP")
d.via("Metal5", x, y, "VP", below="s", above=None)
d.via("Metal4", x, y, "VP", below="s", above=None)
d.via("Metal3", x, y, "VP", below="h", above="s")
ch4["VP"].xs.append(x)

# COL: the two Cin rows join under the left dummy column on Metal4
x_col = snap(CAP_X[0] + UNIT - 0.6)
ys = []
for row in (1, 3):
    y = snap(CAP_Y[row] + 1.0)
    d.via("Metal4", snap(CAP_X[1] + 0.3), y, "COL", below="h", above=None)
    d.hwire("Metal4", x_col - 0.1, snap(CAP_X[1] + 0.45), y, "COL", width=0.3)
    ys.append(y)
d.vwire("Metal4", x_col, ys[0] - 0.15, ys[1] + 0.15, "COL", width=0.3)
d.label("COL", "Metal5", snap(CAP_X[1] - 0.3), snap(CAP_Y[1] + UNIT / 2))

# VO: from Cf's plate along the column gap on its left, down past the top row to its track
centre = [(row, column) for row, letters in enumerate(GRID) for column, letter in enumerate(letters) if letter == "F"][0]
x_gap = snap(CAP_X[centre[1]] - CAP_GAP / 2)
y = snap(CAP_Y[centre[0]] + UNIT / 2)
d.via("Metal4", snap(CAP_X[centre[1]] + 0.3), y, "VO", below="h", above=None)
d.hwire("Metal4", x_gap - 0.15, snap(CAP_X[centre[1]] + 0.45), y, "VO", width=0.3)
d.vwire("Metal4", x_gap, ch3_upper["VO"].y, y + 0.15, "VO", width=0.3)
ch3_upper["VO"].land(x_gap, "Metal4")

# SUM: a tab from the unit under Cf into the gap below it, an island, and down to the channel
x = snap(CAP_X[centre[1]] + UNIT / 2 + 1.2)
y0 = CAP_Y[1]
y = snap(y0 - 1.51)
d.box("TopMetal1", x - 0.82, y - 0.63, x + 0.82, y0 + 1.0, "SUM")
d.via("Metal5", x, y, "SUM", below="s", above=None)
d.via("Metal4", x, y, "SUM", below="v", above=None)
d.via("Metal3", x, y, "SUM", below=None, above=None)
d.vwire("Metal3", x, ch4["SUM"].y, y + 0.25, "SUM", width=0.3)
ch4["SUM"].land(x, "Metal3")

# VSS strap on the left up through the array, the right one to the top rail
d.box("Metal4", VSS_STRAP[0], Y_BOTTOM, VSS_STRAP[1], HEIGHT - 1.0, "VSS")
span = mirror(VSS_STRAP)
d.box("Metal4", span[0], Y_BOTTOM, span[1], Y_RAIL4[1], "VSS")

# TRACKS AND PORTS
for tracks in (*sink_channels, ch1_lower, ch1_upper, ch2_lower, ch2_upper, ch3_lower, ch3_upper, ch4):
    for net, track in tracks.items():
        if track.xs:
            track.draw()
for net, track, x in (("PD", ch1_lower["PD"], 0.3), ("NB", ch1_lower["NB"], 0.3), ("RST", ch1_lower["RST"], 0.3),
                      ("PB", ch3_lower["PB"], 0.3), ("VCM", ch3_upper["VCM"], 0.3), ("VO", ch2_lower["VO"], WIDTH - 0.3)):
    d.hwire("Metal3", min(x, min(track.xs)), max(x, max(track.xs)), track.y, net, track.width)
    d.label(net, "Metal3", x, track.y)
d.label("VSS", "Metal4", snap(sum(VSS_STRAP) / 2), 2.0)
d.label("VDDA", "Metal4", snap(sum(VDDA_STRAP) / 2), 2.0)

d.finish(BUILD / "drusk_ctia.gds", WIDTH, HEIGHT)
