import math

BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    pass


def _finite(name, *values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name}: not a finite number: {value!r}")


def threshold_from_two(charge_low, output_low, charge_high, output_high, output_trip):
    """Charge at which the preamp output reaches the latch trip level, by linear interpolation.

    The output must rise with charge; a falling or flat line means an inverted or dead channel.
    """
    _finite("threshold", charge_low, output_low, charge_high, output_high, output_trip)
    if charge_high <= charge_low:
        raise MeasureError("threshold: the two charges must be given low first and differ")
    slope = (output_high - output_low) / (charge_high - charge_low)
    return charge_low + threshold_from_slope(output_low, slope, output_trip)


def threshold_from_slope(output_zero, slope, output_trip=0.0):
    """Charge at which a read whose output at no charge is output_zero reaches the trip level,
    on a line of the given slope per electron taken from other reads of the same pair."""
    _finite("threshold", output_zero, slope, output_trip)
    if slope <= 0:
        raise MeasureError(f"threshold: preamp output falls with charge (slope {slope:.3g} V/e-)")
    return (output_trip - output_zero) / slope


def trip_level(levels, bits):
    """Input level at which a latch fed a rising staircase turns from 0 to 1.

    Exactly one 0-to-1 transition is accepted; the trip level is the midpoint of its two steps.
    """
    if len(levels) != len(bits) or len(levels) < 2:
        raise MeasureError("trip: levels and bits must be equally long, two at least")
    _finite("trip", *levels)
    if any(b not in (0, 1) for b in bits):
        raise MeasureError(f"trip: bits must be 0 or 1: {bits}")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError("trip: levels must rise")
    changes = [i for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
    if len(changes) != 1 or bits[0] != 0:
        raise MeasureError(f"trip: need one 0-to-1 transition, got bits {bits}")
    i = changes[0]
    return 0.5 * (levels[i - 1] + levels[i])


def trip_from_decisions(levels, bits, tolerance=0.0):
    """Trip level of a comparator from decisions taken in any order, such as a bisection.

    The trip is placed between two neighbouring levels so that the fewest decisions fall on
    the wrong side of it; among equal placements the middle one is taken. A comparator that
    remembers its last decision may contradict itself close to its trip, so a decision on
    the wrong side is accepted only within `tolerance` of the trip.
    """
    if len(levels) != len(bits) or len(levels) < 2:
        raise MeasureError("trip: levels and bits must be equally long, two at least")
    _finite("trip", *levels, tolerance)
    if any(b not in (0, 1) for b in bits):
        raise MeasureError(f"trip: bits must be 0 or 1: {bits}")
    pairs = sorted(zip(levels, bits))
    ordered = [level for level, _ in pairs]
    decided = [bit for _, bit in pairs]
    if any(b <= a for a, b in zip(ordered, ordered[1:])):
        raise MeasureError("trip: two decisions at one level")

    # split i puts the first i levels below the trip, with one level at least on each side
    if 0 not in decided or 1 not in decided:
        raise MeasureError(f"trip: no 0-to-1 transition in {decided}")
    errors = {i: sum(decided[:i]) + (len(decided) - i - sum(decided[i:])) for i in range(1, len(decided))}
    best = min(errors.values())
    splits = [i for i, e in errors.items() if e == best]
    split = splits[len(splits) // 2]
    trip = 0.5 * (ordered[split - 1] + ordered[split])
    wrong = [level for level, bit in pairs if (level > trip) != bool(bit)]
    if any(abs(level - trip) > tolerance for level in wrong):
        raise MeasureError(f"trip: decisions {decided} contradict each other beyond {tolerance:g}")
    return trip


def integrate(freq, density):
    """Trapezoidal integral of a one-sided density over frequency."""
    if len(freq) != len(density) or len(freq) < 2:
        raise MeasureError("integrate: frequency and density must be equally long, two at least")
    _finite("integrate", *freq, *density)
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise MeasureError("integrate: frequency must rise")
    if any(d < 0 for d in density):
        raise MeasureError("integrate: a power density cannot be negative")
    return sum(0.5 * (d0 + d1) * (f1 - f0)
               for f0, f1, d0, d1 in zip(freq, freq[1:], density, density[1:]))


def cds_variance(freq, density, interval):
    """Variance of the difference of two samples of a stationary noise taken `interval` apart.

    density is the one-sided PSD in V^2/Hz; the CDS transfer is |1 - exp(-j 2 pi f T)|^2.
    """
    _finite("cds", interval)
    if interval <= 0:
        raise MeasureError("cds: the sample interval must be positive")
    shaped = [d * 4.0 * math.sin(math.pi * f * interval) ** 2 for f, d in zip(freq, density)]
    return integrate(freq, shaped)


def kt_over_c(capacitance, temperature_c):
    _finite("kT/C", capacitance, temperature_c)
    if capacitance <= 0:
        raise MeasureError("kT/C: capacitance must be positive")
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def worst(named, key=abs):
    """Name and value of the largest entry by `key`; ties keep the first."""
    if not named:
        raise MeasureError("worst: nothing to compare")
    best = None
    for name, value in named.items():
        _finite(f"worst {name}", value)
        if best is None or key(value) > key(best[1]):
            best = (name, value)
    return best
