import math

import pytest

from drusk.model import Channel


def channel(**changes):
    figures = dict(column_gain=400e-6, ctia_gain=10.0, read_gain=20.0, threshold_gain=5.0,
                   preamp_offset=0.0, latch_trip=0.0, offset_terms={}, noise_terms={})
    figures.update(changes)
    return Channel(**figures)


def test_threshold_of_the_pins_alone():
    # 4 mV/e- at VS - VR and 80 mV/e- at the latch; 8 mV of pins give 40 mV there
    assert channel().threshold_e(8e-3) == pytest.approx(0.5)


def test_offset_at_vo_lowers_the_threshold():
    assert channel(offset_terms={"leak": 0.4e-3}).threshold_e(8e-3) == pytest.approx(0.4)
    assert channel(offset_terms={"leak": -0.4e-3}).threshold_e(8e-3) == pytest.approx(0.6)


def test_quantizer_terms_have_opposite_signs():
    # 8 mV at the latch is 0.1 e-
    assert channel(latch_trip=8e-3).threshold_e(8e-3) == pytest.approx(0.6)
    assert channel(preamp_offset=8e-3).threshold_e(8e-3) == pytest.approx(0.4)


def test_gains_scale_the_pins_share():
    assert channel(read_gain=40.0).threshold_e(8e-3) == pytest.approx(0.25)
    assert channel(ctia_gain=5.0).threshold_e(8e-3) == pytest.approx(1.0)
    assert channel(threshold_gain=-5.0).threshold_e(8e-3) == pytest.approx(-0.5)


def test_pins_for_inverts_threshold():
    c = channel(offset_terms={"kick": 0.1e-3, "leak": 0.2e-3}, latch_trip=1e-3, preamp_offset=-2e-3)
    for pins in (-5e-3, 0.0, 5.9e-3, 12e-3):
        assert c.pins_for(c.threshold_e(pins)) == pytest.approx(pins)


def test_parts_add_up_to_the_threshold():
    c = channel(offset_terms={"kick": 0.1e-3, "leak": 0.2e-3}, latch_trip=1e-3, preamp_offset=-2e-3)
    assert sum(c.threshold_parts_e(6e-3).values()) == pytest.approx(c.threshold_e(6e-3))


def test_noise_in_electrons():
    c = channel(noise_terms={"a": (0.3e-3) ** 2, "b": (0.4e-3) ** 2})
    assert c.noise_e() == pytest.approx(0.5e-3 / 4e-3)
    assert c.noise_e() != pytest.approx(math.sqrt(2) * 0.5e-3 / 4e-3)
