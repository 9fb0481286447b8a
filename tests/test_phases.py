import re
from pathlib import Path

import pytest

from drusk import phases


def test_ping_pong_assignment():
    spans = phases.pulses([(0, "a"), (1, "b")])
    assert spans["sra"] == [(0.0, pytest.approx(350e-9))]
    assert spans["srb"] == [(pytest.approx(1e-6), pytest.approx(1.35e-6))]
    # the pair that is not sampling is read
    assert spans["rdb"] == [(pytest.approx(100e-9), pytest.approx(1e-6))]
    assert spans["rda"] == [(pytest.approx(1.1e-6), pytest.approx(2e-6))]


def test_sampling_windows_clear_of_disturbing_edges():
    spans = phases.pulses([(0, "a")])
    (ss_start, ss_stop), = spans["ssa"]
    (jtx_start, jtx_stop), = spans["jtx"]
    (latch_start, _), = spans["latch"]
    (_, sr_stop), = spans["sra"]
    assert sr_stop <= jtx_start - phases.CYCLE + 1e-15
    assert ss_start >= jtx_stop
    assert ss_stop <= latch_start - phases.CYCLE + 1e-15


def test_strobe_and_sample_ends_fall_on_the_phase_edges():
    start = phases.slot_start(3, 1e-6)
    spans = phases.pulses([(3, "a")], 1e-6)
    assert phases.strobe(start) == pytest.approx(spans["latch"][0][0])
    assert phases.sample_ends(start) == (pytest.approx(spans["sra"][0][1]),
                                         pytest.approx(spans["ssa"][0][1]))
    # 350 ns and 850 ns into the slot, the CDS interval apart
    assert phases.sample_ends(0.0) == (pytest.approx(350e-9), pytest.approx(850e-9))
    assert phases.strobe(0.0) == pytest.approx(900e-9)


def test_pwl_text_and_overlap():
    text = phases.pwl([(1e-6, 2e-6)], 1.2)
    assert text.startswith("PWL(0 0 1e-06 0 1.001e-06 1.2 2e-06 1.2")
    with pytest.raises(ValueError):
        phases.pwl([(1e-6, 2e-6), (1.5e-6, 3e-6)], 1.2)


def test_pwl_starting_high():
    assert phases.pwl([(0.0, 1e-6)], 1.2).startswith("PWL(0 1.2 1e-06 1.2 1.001e-06 0")


def test_merge_joins_touching_spans():
    merged = phases.merge([(1e-6, 2e-6), (0.0, 1e-6), (3e-6, 4e-6)])
    assert merged == [(0.0, 2e-6), (3e-6, 4e-6)]
    # spans further apart than an edge stay apart
    assert phases.merge([(0.0, 1e-6), (1.5e-6, 2e-6)]) == [(0.0, 1e-6), (1.5e-6, 2e-6)]


def test_power_down_holds_reset_phases_and_cuts_the_rest():
    spans = phases.pulses([(0, "a"), (1, "b")])
    start = 1e-6 + 10 * phases.CYCLE               # pair B's signal sample is closed
    release = start + 450e-9
    out, first = phases.power_down(spans, start, release)
    edge = release + phases.CYCLE / 2
    assert first == pytest.approx(edge + (phases.SYNC + phases.WAIT) * phases.CYCLE)
    # the interrupted signal sample and read end at PD; nothing of the slot is left after it
    assert out["ssb"] == [(pytest.approx(1.45e-6), pytest.approx(start))]
    assert out["rda"][-1] == (pytest.approx(1.1e-6), pytest.approx(start))
    assert out["latch"] == [(pytest.approx(0.9e-6), pytest.approx(1e-6))]
    # JRST and JTX until the synchroniser has passed the release, RST and QRST until slot 0
    assert (start, pytest.approx(edge + phases.SYNC * phases.CYCLE)) in out["jtx"]
    assert (start, pytest.approx(first)) in out["qrst"]
    assert all(stop <= start or begin >= first for name in ("sra", "ssa", "srb", "rdb", "latch")
               for begin, stop in out[name])


def test_power_down_keeps_slots_after_the_wake_up():
    _, first = phases.power_down(phases.pulses([]), 0.0, 0.5e-6)
    later = phases.pulses([(0, "a")], first)
    out, _ = phases.power_down(later, 0.0, 0.5e-6)
    assert out["sra"] == later["sra"]
    assert (0.0, pytest.approx(0.5e-6 + 2.5 * phases.CYCLE)) in out["jtx"]


def test_power_down_needs_a_release_after_its_start():
    with pytest.raises(ValueError):
        phases.power_down(phases.pulses([]), 1e-6, 1e-6)


def test_wake_up_wait_is_the_sequencer_default():
    root = Path(__file__).resolve().parents[1]
    found = {
        "rtl/drusk_seq.sv": r"parameter int WAIT = (\d+)",
        "rtl/drusk_seq_cosim.sv": r"parameter int WAIT = (\d+)",
        "mk/seq.mk": r"^SEQ_WAIT \?= (\d+)$",
        "flow/config.mk": r"VERILOG_TOP_PARAMS = WAIT (\d+)$",
        "bench/seq.py": r"^SYNTHESIS_WAIT = (\d+)$",
        "bench/seq_tb.sv": r"parameter int WAIT = (\d+);",
        "bench/seq_smoke_cosim.sp": r"^let e_slot0 = e_release \+ (\d+) \* 50n$",
        "bench/seq_smoke_cells.sp": r"^let e_slot0 = e_release \+ (\d+) \* 50n$",
        "bench/chain.sp": r"^\.param wake_wait=(\d+)$",
    }
    for path, pattern in found.items():
        match = re.search(pattern, (root / path).read_text(), re.M)
        assert match, f"no wake-up wait in {path}"
        assert int(match.group(1)) == phases.WAIT, path
