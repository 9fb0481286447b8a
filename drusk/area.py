"""Area, MIM area and gate area of drawn blocks, read from their GDS."""
from pathlib import Path

import gdstk

ACTIV, GATPOLY, MIM = (1, 0), (5, 0), (36, 0)
# Recommended MIM area of a whole chip in the kit's DRC deck (rule MIM.gR)
CHIP_MIM_UM2 = 174_800.0


class AreaError(RuntimeError):
    pass


def _layer(polygons, layer):
    return [p for p in polygons if (p.layer, p.datatype) == layer]


def _area(polygons):
    merged = gdstk.boolean(polygons, [], "or") if polygons else []
    return sum(p.area() for p in merged)


def block(path, name=None):
    """{"width", "height", "area", "mim", "gate"} of one block in um and um2. The cell is the
    file's only top cell, or the one named."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no layout {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a damaged file
        raise AreaError(f"{path} is not a readable GDS: {error}") from error
    tops = library.top_level()
    if name is not None:
        tops = [cell for cell in library.cells if cell.name == name]
    if len(tops) != 1:
        raise AreaError(f"{path}: {len(tops)} candidate top cells, expected one")
    cell = tops[0]
    box = cell.bounding_box()
    if box is None:
        raise AreaError(f"{path}: cell {cell.name} is empty")
    (x0, y0), (x1, y1) = box
    polygons = cell.get_polygons()
    gate = gdstk.boolean(_layer(polygons, GATPOLY), _layer(polygons, ACTIV), "and")
    return {"width": x1 - x0, "height": y1 - y0, "area": (x1 - x0) * (y1 - y0),
            "mim": _area(_layer(polygons, MIM)), "gate": sum(p.area() for p in gate)}


def channels_per_chip(mim_per_channel, chip_mim=CHIP_MIM_UM2):
    if mim_per_channel <= 0:
        raise AreaError("a channel without MIM has no MIM limit")
    return int(chip_mim // mim_per_channel)
