import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
CUT_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
CUT_SPACE = {"Cont": 0.18, "Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42}
WIDTH = {"GatPoly": 0.13, "Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
# Spacing that the net check holds different nets to; the wide-line rules are left to the DRC deck
SPACE = {"GatPoly": 0.18, "Activ": 0.21, "Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21,
         "Metal5": 0.21, "TopMetal1": 1.64}
# Landing pads (width, height): Metal2 to Metal5 need 0.144 um2, Metal1 0.09 um2
PADS = {"v": (0.29, 0.5), "h": (0.5, 0.29), "s": (0.4, 0.4)}
M1_PADS = {"v": (0.21, 0.45), "h": (0.45, 0.21), "s": (0.31, 0.31)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# NETLIST
def devices(path, subckt):
    """{instance: {"nodes": [...], "model": str, "w": um, "l": um, "ng": int}} of one .subckt."""
    found, inside = {}, False
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "Xx":
            continue
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        entry = {"nodes": plain[:-1], "model": plain[-1]}
        for key in ("w", "l"):
            if key in values:
                entry[key] = float(re.sub("u$", "", values[key]))
        entry["ng"] = int(values.get("ng", 1))
        found[words[0]] = entry
    if not found:
        raise SystemExit(f"{path} has no devices in .subckt {subckt}")
    return found


# KIT PCELLS
def pcells(variants, gds):
    """Has KLayout draw each (name, pcell, parameters) into gds, one at a time, and returns its cells by name."""
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    spec = gds.with_suffix(".json")
    spec.write_text(json.dumps(variants, indent=1))
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"
    subprocess.run([os.environ.get("KLAYOUT", "klayout"), "-zz", "-r", str(ROOT / "layout" / "pcells.py"),
                    "-rd", f"spec={spec}", "-rd", f"out={gds}"], check=True, env=env)
    return {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}


def pcell_name(kind, w, l=None, ng=1):
    text = f"{kind}_w{w:g}" + (f"_l{l:g}" if l is not None else "") + (f"_ng{ng}" if ng > 1 else "")
    return text.replace(".", "p")


def mos_variant(kind, w, l, ng):
    """A MOS PCell of ng fingers of w each."""
    total = snap(w * ng)
    return [pcell_name(kind, w, l, ng), kind, {"w": f"{total:g}u", "l": f"{l:g}u", "ng": str(ng)}]


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


class Mos:
    """A placed MOS PCell: its source/drain stripes and gates, left to right, in the layout's um.
    A mirrored PCell is flipped about the vertical line through x."""

    def __init__(self, drawing, cell, x, y, nets, gates, mirror=False):
        self.cell, self.x, self.y = cell, x, y
        drawing.place(cell, x, y, mirror)
        if mirror:
            shift = lambda b: (snap(x - b[2]), snap(b[1] + y), snap(x - b[0]), snap(b[3] + y))
        else:
            shift = lambda b: (snap(b[0] + x), snap(b[1] + y), snap(b[2] + x), snap(b[3] + y))
        self.sd = sorted(shift(b) for b in boxes(cell, "Metal1"))
        self.gates = sorted(shift(b) for b in boxes(cell, "GatPoly"))
        active = [shift(b) for b in boxes(cell, "Activ")]
        self.bottom = min(b[1] for b in active)
        self.top = max(b[3] for b in active)
        self.left = min(b[0] for b in active)
        self.right = max(b[2] for b in active)
        if len(self.sd) != len(nets) or len(self.gates) != len(gates):
            raise SystemExit(f"{cell.name}: {len(self.sd)} stripes and {len(self.gates)} gates, "
                             f"but {len(nets)} and {len(gates)} nets given")
        self.nets, self.gate_nets = list(nets), list(gates)
        for box, net in zip(self.sd, nets):
            drawing.mark("Metal1", box, net)
        for box, net in zip(self.gates, gates):
            drawing.mark("GatPoly", box, net)

    def stripe_x(self, index):
        box = self.sd[index]
        return snap((box[0] + box[2]) / 2)

    def gate_x(self, index):
        box = self.gates[index]
        return snap((box[0] + box[2]) / 2)


# DRAWING
class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.net_shapes = {}  # layer: [(net, box)]
        self.placed = set()

    def place(self, cell, x, y, mirror=False):
        if cell.name not in self.placed:
            self.library.add(cell)
            self.placed.add(cell.name)
        if mirror:
            self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def mark(self, layer, box, net):
        if net is not None:
            self.net_shapes.setdefault(layer, []).append((net, box))

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {layer} box at {x0},{y0}")
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
        self.mark(layer, (x0, y0, x1, y1), net)
        return (x0, y0, x1, y1)

    def hwire(self, layer, x0, x1, y, net, width=None):
        half = (width or WIDTH[layer]) / 2
        return self.box(layer, x0, y - half, x1, y + half, net)

    def vwire(self, layer, x, y0, y1, net, width=None):
        half = (width or WIDTH[layer]) / 2
        return self.box(layer, x - half, y0, x + half, y1, net)

    def cuts(self, cut, x0, y0, x1, y1):
        """Fills a box with as many cuts as fit, centred."""
        size, space = CUT_SIZE[cut], CUT_SPACE[cut]
        columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        if columns > 3 and rows > 3 and cut != "TopVia1":
            space = 0.29 if cut != "Cont" else 0.2  # wider spacing inside large arrays
            columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
            rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(cut, x, y, x + size, y + size)

    def via(self, lower, x, y, net, below="s", above="s"):
        """One cut from metal lower to the metal above at (x, y), with a landing pad on each:
        "v" tall, "h" wide, "s" square, or None for none."""
        upper = METALS[METALS.index(lower) + 1]
        cut = CUT_ABOVE[lower]
        half = CUT_SIZE[cut] / 2
        self.box(cut, x - half, y - half, x + half, y + half)
        for metal, shape in ((lower, below), (upper, above)):
            if shape is None:
                continue
            if cut == "TopVia1":
                width = height = {"s": 0.62, "v": 0.62, "h": 0.62}[shape] if metal == "Metal5" else 1.64
            else:
                width, height = (M1_PADS if metal == "Metal1" else PADS)[shape]
            self.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def via_array(self, lower, x0, y0, x1, y1, net, grow=0.05):
        """Cuts filling a box, from metal lower to the one above, both metals covering it."""
        upper = METALS[METALS.index(lower) + 1]
        self.cuts(CUT_ABOVE[lower], x0, y0, x1, y1)
        for metal in (lower, upper):
            self.box(metal, x0 - grow, y0 - grow, x1 + grow, y1 + grow, net)

    def stack(self, lower, upper, x, y, net, shape="s"):
        """A via at (x, y) on every level from metal lower up to metal upper."""
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y, net, shape, shape)

    def label(self, net, layer, x, y):
        number = LAYER[layer][0]
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=25))
        self.box(f"{layer}", x - 0.1, y - 0.1, x + 0.1, y + 0.1, net)
        self.top.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1), layer=number, datatype=2))

    # SHORT CHECK
    def check(self):
        """Different nets on one layer must not touch or come closer than SPACE. Returns the clashes."""
        clashes = []
        for layer, shapes in self.net_shapes.items():
            if layer not in SPACE:
                continue
            by_net = {}
            for net, box in shapes:
                by_net.setdefault(net, []).append(gdstk.rectangle(box[:2], box[2:]))
            grown = {net: gdstk.offset(polys, SPACE[layer] / 2 - 0.001, join="miter", use_union=True)
                     for net, polys in by_net.items()}
            names = sorted(grown)
            extent = {}
            for net in names:
                points = [p for poly in grown[net] for p in poly.points]
                xs, ys = [p[0] for p in points], [p[1] for p in points]
                extent[net] = (min(xs), min(ys), max(xs), max(ys))
            for i, one in enumerate(names):
                for other in names[i + 1:]:
                    a, b = extent[one], extent[other]
                    if a[2] < b[0] or b[2] < a[0] or a[3] < b[1] or b[3] < a[1]:
                        continue
                    overlap = gdstk.boolean(grown[one], grown[other], "and")
                    for poly in overlap:
                        (x0, y0), (x1, y1) = poly.bounding_box()
                        clashes.append(f"{layer}: {one} and {other} near ({x0:.2f}, {y0:.2f})")
        return clashes

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))

    def finish(self, path, width, height):
        """Refuse a drawing whose nets clash, else write it and print its size."""
        clashes = self.check()
        for clash in clashes[:40]:
            print(clash)
        if clashes:
            raise SystemExit(f"{len(clashes)} clashes between nets")
        self.write(path)
        print(f"{Path(path).stem}: {width:.2f} x {height:.2f} um")


# MOS WIRING
def gate_bar(drawing, mos, indices, side, net, exit_x=None, level=0):
    """Poly contacts on the given gates past the top or bottom of the channel, joined by a Metal1
    bar that runs out to exit_x, where a Via1 lands. A bar on level 1 sits one step further out,
    below the level-0 bar of other gates. Returns the bar's y."""
    edge, sign = (mos.top, 1) if side == "top" else (mos.bottom, -1)
    y = snap(edge + sign * (0.31 + 0.5 * level))
    xs = []
    for index in indices:
        x0, _, x1, _ = mos.gates[index]
        x = mos.gate_x(index)
        xs.append(x)
        drawing.box("GatPoly", x0, edge + sign * 0.1, x1, y, net)
        drawing.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)
        drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if exit_x is not None:
        xs.append(exit_x)
    drawing.box("Metal1", min(xs) - 0.18, y - 0.13, max(xs) + 0.18, y + 0.13, net)
    if exit_x is not None:
        drawing.via("Metal1", exit_x, y, net, below=None, above="v")
    return y


def sd_via(drawing, mos, index, end):
    """A Via1 on a source/drain stripe, near the end that its wire leaves from. Returns (x, y)."""
    net = mos.nets[index]
    x0, y0, x1, y1 = mos.sd[index]
    x = snap((x0 + x1) / 2)
    if y1 - y0 < 0.7:
        y = snap((y0 + y1) / 2)
    else:
        y = snap(y1 - 0.2) if end == "top" else snap(y0 + 0.2)
    # a short stripe is filled out to the minimum Metal1 area
    half = 0.145 if y1 - y0 >= 0.6 else 0.225
    drawing.box("Metal1", x - 0.105, y - half, x + 0.105, y + half, net)
    drawing.via("Metal1", x, y, net, below=None, above=None)
    drawing.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145, net)
    return x, y


class Track:
    """A horizontal wire that stubs from above or below land on."""

    def __init__(self, drawing, layer, y, net, width=0.28):
        self.drawing, self.layer, self.y, self.net, self.width = drawing, layer, snap(y), net, width
        self.xs = []

    def land(self, x, layer):
        """Vias from a vertical stub on layer at x to the track."""
        low, high = sorted((METALS.index(layer), METALS.index(self.layer)))
        for level in range(low, high):
            below = "v" if METALS[level] == layer else "h" if METALS[level] == self.layer else "s"
            above = "v" if METALS[level + 1] == layer else "h" if METALS[level + 1] == self.layer else "s"
            self.drawing.via(METALS[level], x, self.y, self.net, below, above)
        self.xs.append(x)

    def draw(self, *reach):
        xs = self.xs + list(reach)
        self.drawing.hwire(self.layer, min(xs) - 0.25, max(xs) + 0.25, self.y, self.net, self.width)


# DEVICE GROUPS
def kind(device):
    return "pmos" if device["model"].endswith("pmos") else "nmos"


def finger(device):
    """The schematic's finger width, w / ng, on the 10 nm steps that the kit's PCells contact."""
    width = round(round(device["w"] / device["ng"] / 0.01) * 0.01, 3)
    if width < 0.15:
        raise SystemExit(f"a {device['w']} um device of {device['ng']} fingers gives fingers under 0.15 um")
    return width


def variant(spec):
    return mos_variant(spec["kind"], spec["w"], spec["l"], spec["ng"])


def tie(drawing, x0, x1, y0, y1, net, well):
    """A row of contacts on Activ under a Metal1 rail: a substrate tie, or a well tie inside NWell."""
    drawing.box("Activ", x0, y0 + 0.05, x1, y1 - 0.05)
    if not well:
        drawing.box("pSD", x0 - 0.1, y0 - 0.05, x1 + 0.1, y1 + 0.05)
    drawing.cuts("Cont", x0 + 0.07, y0 + 0.12, x1 - 0.07, y1 - 0.12)
    drawing.box("Metal1", x0, y0, x1, y1, net)


def wire_group(drawing, mos, spec, above, below, rails=None):
    """Wires a placed group from its spec: stripe nets in spec["up"] rise on Metal2 to tracks of
    the channel above, those in spec["down"] drop to the channel below, those in rails run on
    Metal1 to a rail at the given y. Gate nets get bars as spec["bars"] says, and a source bar
    (spec["source_bar"] = side) joins the first stripe's net at level 0 on that side."""
    rails = rails or {}
    channels = {"top": above, "bottom": below}
    for index, net in enumerate(mos.nets):
        if net in rails:
            x = mos.stripe_x(index)
            edge = mos.top - 0.1 if rails[net] > mos.top else mos.bottom + 0.1
            drawing.vwire("Metal1", x, edge, rails[net], net, width=0.16)
        if net in spec.get("up", ()):
            x, y = sd_via(drawing, mos, index, "top")
            track = above[net]
            drawing.vwire("Metal2", x, y, track.y + spec.get("reach", {}).get(net, 0), net)
            track.land(x, "Metal2")
        elif net in spec.get("down", ()):
            x, y = sd_via(drawing, mos, index, "bottom")
            track = below[net]
            drawing.vwire("Metal2", x, track.y - spec.get("reach", {}).get(net, 0), y, net)
            track.land(x, "Metal2")
    shift = {"top": 0, "bottom": 0}
    if "source_bar" in spec:
        side = spec["source_bar"]
        source = mos.nets[0]
        xs = [mos.stripe_x(index) for index, net in enumerate(mos.nets) if net == source]
        sign, edge = (1, mos.top) if side == "top" else (-1, mos.bottom)
        for x in xs:
            drawing.vwire("Metal1", x, edge - sign * 0.1, edge + sign * 0.2, source, width=0.16)
        drawing.box("Metal1", xs[0] - 0.08, edge + sign * 0.18, xs[-1] + 0.08, edge + sign * 0.44, source)
        shift[side] = 1
    for net, (side, leave, level) in spec.get("bars", {}).items():
        indices = [index for index, gate in enumerate(mos.gate_nets) if gate == net]
        exit_x = {"left": snap(mos.left - 0.5), "right": snap(mos.right + 0.5),
                  "straight": mos.gate_x(indices[0])}[leave]
        y = gate_bar(drawing, mos, indices, side, net, exit_x, level + shift[side])
        track = channels[side][net]
        drawing.vwire("Metal2", exit_x, y, track.y, net)
        track.land(exit_x, "Metal2")


def channel(drawing, nets, y_top, pitch=0.6):
    """Metal3 tracks from y_top down, in the order given. Returns {net: Track} and the lowest y."""
    tracks = {}
    for index, net in enumerate(nets):
        tracks[net] = Track(drawing, "Metal3", snap(y_top - index * pitch), net)
    return tracks, snap(y_top - (len(nets) - 1) * pitch)


def riser(drawing, x, net, *tracks):
    """A Metal4 wire at x that lands on the same net's track in each channel given."""
    ys = [track.y for track in tracks]
    drawing.vwire("Metal4", x, min(ys), max(ys), net)
    for track in tracks:
        track.land(x, "Metal4")
