import gdstk
import pytest

from drusk import area


def layout(path, name="block"):
    library = gdstk.Library()
    unit = library.new_cell("unit")
    unit.add(gdstk.rectangle((0, 0), (10, 10), layer=36))          # 100 um2 of MIM
    cell = library.new_cell(name)
    cell.add(gdstk.Reference(unit, (0, 0)), gdstk.Reference(unit, (20, 0)))
    cell.add(gdstk.rectangle((0, 0), (40, 25), layer=8))           # outline 40 x 25
    cell.add(gdstk.rectangle((30, 12), (34, 20), layer=1))         # Activ 4 x 8
    cell.add(gdstk.rectangle((31, 10), (32, 22), layer=5))         # gate 1 x 8 over it
    cell.add(gdstk.rectangle((2, 2), (8, 8), layer=36))            # inside a unit, counted once
    library.write_gds(str(path))
    return path


def test_block_figures(tmp_path):
    row = area.block(layout(tmp_path / "block.gds"), "block")
    assert row["width"] == pytest.approx(40)
    assert row["height"] == pytest.approx(25)
    assert row["area"] == pytest.approx(1000)
    assert row["mim"] == pytest.approx(200)
    assert row["gate"] == pytest.approx(8)


def test_channels_per_chip():
    assert area.channels_per_chip(12_400) == 14
    assert area.channels_per_chip(8_300) == 21
    with pytest.raises(area.AreaError):
        area.channels_per_chip(0)


def test_missing_file(tmp_path):
    with pytest.raises(area.AreaError):
        area.block(tmp_path / "none.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(area.AreaError):
        area.block(path)


def test_wrong_cell(tmp_path):
    with pytest.raises(area.AreaError):
        area.block(layout(tmp_path / "block.gds"), "other")
