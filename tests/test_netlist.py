import pytest

from drusk import netlist


def test_missing_blocks_are_included(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt drusk_cds a b\n.ends\n.SUBCKT Drusk_Ctia a\n.ends\n")
    lines = netlist.missing_includes(path)
    names = [line.split("/")[-1] for line in lines]
    assert names == ["drusk_bias.spice", "drusk_dda.spice", "drusk_latch.spice"]


def test_full_netlist_needs_nothing(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {b} a\n.ends\n" for b in netlist.BLOCKS))
    assert netlist.missing_includes(path) == []


def test_flat_and_hierarchical_blocks(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt drusk_cds a b\nXA a b drusk_cds_pair\n.ends\n"
                    ".subckt drusk_ctia a\nX1 a 0 cap_cmim w=1u l=1u\n.ends\n")
    assert not netlist.is_flat(path, "drusk_cds")
    assert netlist.is_flat(path, "drusk_ctia")
    assert not netlist.is_flat(path, "drusk_dda")      # not defined here at all


def test_number_scales_and_refuses_garbage():
    assert netlist.number("2.5u") == pytest.approx(2.5e-6)
    assert netlist.number("0.30045n") == pytest.approx(3.0045e-10)
    assert netlist.number("1e-15") == pytest.approx(1e-15)
    assert netlist.number("4N") == pytest.approx(4e-9)
    for text in ("4x", "", "u", "1.2.3"):
        with pytest.raises(ValueError):
            netlist.number(text)


def test_instance_reads_nodes_model_and_values():
    device = netlist.instance("XMa A g m VSS sg13_lv_nmos w=2u l=0.5u ng=2   ; comment x=1")
    assert device["name"] == "XMa"
    assert device["nodes"] == ["A", "g", "m", "VSS"]
    assert device["model"] == "sg13_lv_nmos"
    assert dict(device["values"]) == {"w": "2u", "l": "0.5u", "ng": "2"}
    assert netlist.instance("Cw0 a b 1f") is None
    assert netlist.instance("* XMa a b c d model") is None
