import math

import pytest

from drusk import measure


def test_threshold_known_line():
    # y = 2 mV/e- (q - 0.5 e-): trips at 0.5 e- with no latch offset
    assert measure.threshold_from_two(0.3, -0.4e-3, 0.7, 0.4e-3, 0.0) == pytest.approx(0.5, abs=1e-12)


def test_threshold_latch_offset_moves_trip():
    # a +0.2 mV trip level on a 2 mV/e- line is 0.1 e- later
    assert measure.threshold_from_two(0.3, -0.4e-3, 0.7, 0.4e-3, 0.2e-3) == pytest.approx(0.6, abs=1e-12)


def test_threshold_rejects_inverted_channel():
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.threshold_from_two(0.3, 0.4e-3, 0.7, -0.4e-3, 0.0)


def test_threshold_rejects_swapped_charges_and_garbage():
    with pytest.raises(measure.MeasureError):
        measure.threshold_from_two(0.7, 0.4e-3, 0.3, -0.4e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.threshold_from_two(0.3, float("nan"), 0.7, 0.4e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.threshold_from_two(0.3, "0.1", 0.7, 0.4e-3, 0.0)


def test_trip_level_midpoint():
    levels = [-1.0e-3, -0.5e-3, 0.0, 0.5e-3, 1.0e-3]
    assert measure.trip_level(levels, [0, 0, 0, 1, 1]) == pytest.approx(0.25e-3)
    assert measure.trip_level(levels, [0, 1, 1, 1, 1]) == pytest.approx(-0.75e-3)


def test_trip_level_rejects_bad_sweeps():
    levels = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(measure.MeasureError):
        measure.trip_level(levels, [0, 0, 0, 0])          # never trips
    with pytest.raises(measure.MeasureError):
        measure.trip_level(levels, [1, 1, 0, 0])          # inverted latch
    with pytest.raises(measure.MeasureError):
        measure.trip_level(levels, [0, 1, 0, 1])          # chatter
    with pytest.raises(measure.MeasureError):
        measure.trip_level([0.0, 2.0, 1.0, 3.0], [0, 0, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.trip_level(levels, [0, 0, 1])


def test_integrate_white_noise():
    freq = [1e3 * i for i in range(1, 1001)]
    density = [4e-16] * len(freq)
    assert measure.integrate(freq, density) == pytest.approx(4e-16 * (1e6 - 1e3), rel=1e-9)


def test_integrate_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.integrate([1.0, 2.0], [1e-16])
    with pytest.raises(measure.MeasureError):
        measure.integrate([2.0, 1.0], [1e-16, 1e-16])
    with pytest.raises(measure.MeasureError):
        measure.integrate([1.0, 2.0], [1e-16, -1e-16])
    with pytest.raises(measure.MeasureError):
        measure.integrate([1.0, float("inf")], [1e-16, 1e-16])


def test_cds_doubles_white_noise_and_removes_dc():
    # single-pole noise with corner far below the Nyquist of a fine grid: CDS of white noise
    # of bandwidth B with T >> 1/B gives twice the variance of one sample
    corner = 10e6
    freq = [10 ** (3 + 6 * i / 20000) for i in range(20001)]
    density = [1e-15 / (1 + (f / corner) ** 2) for f in freq]
    single = measure.integrate(freq, density)
    assert single == pytest.approx(1e-15 * corner * math.pi / 2, rel=0.01)
    assert measure.cds_variance(freq, density, 450e-9) == pytest.approx(2 * single, rel=0.02)
    # noise far below 1/T is suppressed by 4 (pi f T)^2
    low = [1e-12 if f < 1e3 * 1.01 else 0.0 for f in freq]
    ratio = measure.cds_variance(freq, low, 450e-9) / measure.integrate(freq, low)
    assert ratio == pytest.approx(4 * (math.pi * 1e3 * 450e-9) ** 2, rel=0.05)


def test_cds_rejects_bad_interval():
    with pytest.raises(measure.MeasureError):
        measure.cds_variance([1.0, 2.0], [1.0, 1.0], 0.0)


def test_kt_over_c():
    assert math.sqrt(measure.kt_over_c(3e-12, 27)) == pytest.approx(37.1e-6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.kt_over_c(0.0, 27)


def test_worst_in_both_orders():
    assert measure.worst({"a": 0.1, "b": -0.3}) == ("b", -0.3)
    assert measure.worst({"b": -0.3, "a": 0.1}) == ("b", -0.3)
    assert measure.worst({"a": 0.2, "b": 0.1}, key=lambda v: v) == ("a", 0.2)
    assert measure.worst({"b": 0.1, "a": 0.2}, key=lambda v: v) == ("a", 0.2)
    with pytest.raises(measure.MeasureError):
        measure.worst({})
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": float("nan")})


def test_trip_from_bisection_order():
    # a bisection towards +0.3 mV visits the levels out of order
    levels = [0.0, 1e-3, 0.5e-3, 0.25e-3, 0.375e-3]
    bits = [0, 1, 1, 0, 1]
    assert measure.trip_from_decisions(levels, bits) == pytest.approx(0.3125e-3)
    # the same decisions listed backwards give the same trip
    assert measure.trip_from_decisions(levels[::-1], bits[::-1]) == pytest.approx(0.3125e-3)


def test_trip_from_decisions_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions([0.0, 1e-3, 0.5e-3], [1, 0, 0])      # inverted latch
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions([0.0, 1e-3, 0.5e-3], [0, 0, 1])      # 1 below a 0
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions([0.0, 1e-3], [1, 1])                 # never a 0
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions([0.0, 0.0], [0, 1])                  # one level twice
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions([0.0, float("nan")], [0, 1])         # garbled level
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions([0.0, 1e-3], [0])                    # missing decision
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions([0.0, 1e-3], [0, 2])                 # garbled decision


def test_trip_from_decisions_with_memory():
    # a 1 just below a 0 near the trip, as a latch with memory gives it
    levels = [0.0, 1e-3, 0.5e-3, 0.25e-3, 0.375e-3, 0.33e-3, 0.31e-3]
    bits = [0, 1, 1, 0, 1, 0, 1]
    trip = measure.trip_from_decisions(levels, bits, tolerance=0.1e-3)
    assert 0.25e-3 < trip < 0.375e-3
    assert measure.trip_from_decisions(levels[::-1], bits[::-1], tolerance=0.1e-3) == pytest.approx(trip)
    # the same contradiction is refused without a tolerance
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions(levels, bits)
    # and a contradiction far from the trip is refused with one
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions([-2e-3, 0.0, 1e-3, 2e-3], [1, 0, 1, 1], tolerance=0.2e-3)


def test_trip_from_decisions_contradiction_at_the_top():
    # the two highest levels sit at the trip and decide 1 then 0
    levels = [-2e-3, -1e-3, -0.5e-3, -0.25e-3, -0.3e-6, 0.3e-6]
    bits = [0, 0, 0, 0, 1, 0]
    trip = measure.trip_from_decisions(levels, bits, tolerance=0.5e-3)
    assert -0.25e-3 < trip < 0.3e-6
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions(levels, bits)


def test_threshold_from_slope_known_line():
    # -40 mV at no charge on 80 mV/e- reaches zero at 0.5 e-
    assert measure.threshold_from_slope(-40e-3, 80e-3) == pytest.approx(0.5, abs=1e-12)
    # the same read on twice the slope trips at half the charge
    assert measure.threshold_from_slope(-40e-3, 160e-3) == pytest.approx(0.25, abs=1e-12)
    # a trip level above zero is reached later
    assert measure.threshold_from_slope(-40e-3, 80e-3, 8e-3) == pytest.approx(0.6, abs=1e-12)


def test_threshold_from_slope_sign_of_offset():
    # a read that starts above the trip is already a 1 at no charge
    assert measure.threshold_from_slope(8e-3, 80e-3) == pytest.approx(-0.1, abs=1e-12)


def test_threshold_from_slope_rejects_bad_input():
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.threshold_from_slope(-40e-3, -80e-3)
    with pytest.raises(measure.MeasureError):
        measure.threshold_from_slope(-40e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.threshold_from_slope(float("nan"), 80e-3)
    with pytest.raises(measure.MeasureError):
        measure.threshold_from_slope("-0.04", 80e-3)
