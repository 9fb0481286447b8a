import pytest

from drusk import reduce

NETLIST = """* block, extracted
.subckt block A B S VSS
X0 A g m VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X1 m g A VSS sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=3u w=1u l=0.5u pre_layout=0
X2 A g m VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=1u pre_layout=0
X3 A n1 VSS rppd l=10u w=0.5u b=0
X4 n1 n2 VSS rppd l=10u w=0.5u b=0
X5 n2 S VSS rppd l=20u w=0.5u b=0
X6 B n3 VSS rppd l=10u w=0.5u b=0
X7 n3 m VSS rppd l=10u w=0.5u b=0
X8 VSS n3 VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u
Cw0 n1 VSS 4f
Cw1 n2 B 8f
Cw2 A VSS 1f
Cw3 A VSS 2f
Rfloat0 n1 0 1e15
Rfloat1 g 0 1e15
.ends
"""


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def capacitors(text):
    out = {}
    for line in text.split("\n"):
        if line.startswith("C"):
            _, a, b, value = line.split()
            out[tuple(sorted((a, b)))] = float(value)
    return out


def test_fingers_merge_with_each_node_area():
    text, _, _ = reduce.reduce(NETLIST)
    merged = [d for d in devices(text) if d[5] == "sg13_lv_nmos" and "l=0.5u" in d]
    assert len(merged) == 1
    values = dict(word.split("=") for word in merged[0][6:])
    assert values["w"] == "2u" and values["ng"] == "2"
    drain, source = merged[0][1], merged[0][3]
    area = {drain: float(values["ad"][:-1]), source: float(values["as"][:-1])}
    assert area["A"] == pytest.approx(0.7) and area["m"] == pytest.approx(0.4)
    # a finger of another length stays apart
    assert sum(1 for d in devices(text) if "l=1u" in d and d[1] != "VSS") == 1


def test_series_strips_merge_with_their_heads():
    text, _, _ = reduce.reduce(NETLIST)
    strips = [d for d in devices(text) if d[4] == "rppd"]
    chain = [d for d in strips if {d[1], d[2]} == {"A", "S"}]
    assert len(chain) == 1
    length = float(dict(w.split("=") for w in chain[0][5:])["l"][:-1])
    assert length == pytest.approx(40, rel=1e-6)
    # n3 also feeds a MOS terminal, so that chain is not merged through it
    assert any(d[1] == "B" and d[2] == "n3" for d in strips)


def test_capacitors_move_to_chain_ends_and_sum():
    text, before, after = reduce.reduce(NETLIST)
    caps = capacitors(text)
    assert before == pytest.approx(15e-15)
    assert after == pytest.approx(15e-15)
    # n1 sits a quarter of the way from A to S, n2 half way
    assert caps[("A", "VSS")] == pytest.approx(3e-15 + 0.75 * 4e-15)
    assert caps[("S", "VSS")] == pytest.approx(0.25 * 4e-15)
    assert caps[("A", "B")] == pytest.approx(4e-15)
    assert caps[("B", "S")] == pytest.approx(4e-15)
    assert "Rfloat0" not in text and "Rfloat1 g 0 1e15" in text


def test_bad_netlists_fail():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce("X0 a b c d sg13_lv_nmos w=1u l=1u")
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(NETLIST.replace("Cw0 n1 VSS 4f", "Cw0 n1 VSS 4x"))
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(NETLIST + NETLIST)


def test_short_mos_line_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(NETLIST.replace("X8 VSS n3 VSS VSS", "X8 VSS n3 VSS"))


def test_inner_heads_share():
    # 40 strips of 13.25 um at 0.5 um: 78 inner heads of 70 ohm against about 278 kOhm
    assert reduce.heads(40, 0.5e-6, 530e-6) == pytest.approx(0.0197, abs=5e-4)
    assert reduce.heads(1, 0.5e-6, 530e-6) == 0.0


def test_small_couplings_go_to_ground():
    caps = reduce.ground_small([("a", "b", 0.05e-15), ("a", "VSS", 1e-15), ("a", "c", 0.2e-15),
                                ("b", "VSS", 0.5e-15)])
    found = {tuple(sorted((a, b))): value for a, b, value in caps}
    assert found[("VSS", "a")] == pytest.approx(1.05e-15)
    assert found[("VSS", "b")] == pytest.approx(0.55e-15)
    assert found[("a", "c")] == pytest.approx(0.2e-15)       # above the limit, kept
    assert ("a", "b") not in found


def test_block_without_ground_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(NETLIST.replace(".subckt block A B S VSS", ".subckt block A B S GND"))


SCHEMATIC = """.subckt block A B S VSS
XMa A g m VSS sg13_lv_nmos w=2u l=0.5u ng=2     ; the two merged fingers
XMb A g m VSS sg13_lv_nmos w=1u l=1u
XR A S VSS rppd w=0.5u l=40u
.ends
"""


def test_merged_devices_take_schematic_names():
    text, _, _ = reduce.reduce(NETLIST, SCHEMATIC)
    names = {d[0] for d in devices(text)}
    assert {"XMa", "XMb", "XR"} <= names
    line = next(d for d in devices(text) if d[0] == "XMa")
    assert "w=2u" in line and "l=0.5u" in line
