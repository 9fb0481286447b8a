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
