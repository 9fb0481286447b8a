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
