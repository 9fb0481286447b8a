import pytest

from drusk import spread

DDA = """.subckt drusk_dda VDDA VSS PD NB PB QP QN THP THN AP AN
X0 xn QP ts VDDA sg13_lv_pmos w=9.75u l=1u pre_layout=0
X1 xp THN tt VDDA sg13_lv_pmos w=9.75u l=2u
X2 AP vb lp1 VSS sg13_lv_nmos w=2.5u l=10u
X3 AP s kp1 VSS sg13_lv_nmos w=3.5u l=10u
X4 a b VSS rppd l=13.25u w=0.5u b=0
X5 AP s cap_cmim l=8u w=8u mm_ok=1
X6 ts PB VDDA VDDA sg13_lv_pmos w=8u l=1u
X7 pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C1 AP VSS 1f
.ends
"""


def mm_off(text):
    return [line.split()[0] for line in text.split("\n") if "mm_ok=0" in line]


def test_dda_groups():
    assert spread.dda_group("sg13_lv_pmos", ["xn", "QP", "ts", "VDDA"]) == "signal_pair"
    assert spread.dda_group("sg13_lv_pmos", ["xp", "thn", "tt", "VDDA"]) == "threshold_pair"
    assert spread.dda_group("sg13_lv_nmos", ["AP", "VB", "lp1", "VSS"]) == "loads"
    assert spread.dda_group("sg13_lv_nmos", ["AP", "s", "kp1", "VSS"]) == "common_mode"
    assert spread.dda_group("rppd", ["a", "b", "VSS"]) == "sense_resistors"
    assert spread.dda_group("sg13_lv_pmos", ["ts", "PB", "VDDA", "VDDA"]) == "tails"
    assert spread.dda_group("sg13_lv_pmos", ["AP", "VSS", "xp", "VDDA"]) == "dda_other"
    assert spread.dda_group("cap_cmim", ["AP", "s"]) == "dda_other"
    assert spread.dda_group("sg13_lv_nmos", ["pdb", "PD", "VSS", "VSS"]) == "dda_other"


def test_keep_one_group():
    text, kept = spread.keep(DDA, "drusk_dda", "signal_pair")
    assert kept == 1
    assert mm_off(text) == ["X1", "X2", "X3", "X4", "X5", "X6", "X7"]
    assert "mm_ok=1" not in text                 # the capacitor's own switch is replaced
    assert "C1 AP VSS 1f" in text                # parasitics untouched


def test_keep_whole_block_and_other_block():
    text, kept = spread.keep(DDA, "drusk_dda", "drusk_dda")
    assert kept == 8 and mm_off(text) == []
    text, kept = spread.keep(DDA, "drusk_dda", "drusk_latch")
    assert kept == 0 and len(mm_off(text)) == 8


def test_no_subckt():
    with pytest.raises(spread.SpreadError):
        spread.keep("X0 a b c d sg13_lv_nmos w=1u l=1u", "drusk_dda", "signal_pair")


def test_sigma():
    assert spread.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    with pytest.raises(spread.SpreadError):
        spread.sigma([1.0])


def test_joined_groups():
    text, kept = spread.keep(DDA, "drusk_dda", "signal_pair+threshold_pair+drusk_latch")
    assert kept == 2
    text, kept = spread.keep(DDA, "drusk_dda", "drusk_latch+drusk_dda")
    assert kept == 8
