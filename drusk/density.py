import csv
import math
from dataclasses import dataclass

import numpy as np

SIGMA_RANGE = (0.05, 3.0)        # e- rms, read noise the fit will accept
THRESHOLD_RANGE = (-20.0, 20.0)  # e-, bracket of the threshold search
SIGMA_GRID = 48                  # points of the sign scan over SIGMA_RANGE
THRESHOLD_SPREAD = 0.5           # e-, largest standard deviation of a fitted threshold
SIGMA_SPREAD = 0.5               # largest standard deviation of a fitted read noise, relative
THRESHOLD_TOLERANCE = 0.03       # e-, fitted against true threshold of a model channel
SIGMA_TOLERANCE = 0.05           # e- rms; a doubled 0.35 e- read noise is 0.35 e- off
NEGLIGIBLE = 1e-17               # Poisson term at which the sum stops
COUNT_FIELDS = ["channel", "exposure_h", "jots", "ones"]
CHANNEL_FIELDS = ["channel", "threshold_e"]


class DensityError(ValueError):
    pass


@dataclass(frozen=True)
class Count:
    exposure: float              # H, mean photoelectrons a jot
    jots: int
    ones: int

    @property
    def density(self):
        return self.ones / self.jots


@dataclass(frozen=True)
class Fit:
    threshold: float             # e-
    sigma: float                 # e- rms
    threshold_error: float       # one standard deviation, from the binomial counts
    sigma_error: float


# BIT DENSITY

def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def poisson_terms(exposure):
    """P(k; H) for k = 0, 1, ... until the terms and the tail beyond them are negligible."""
    if not math.isfinite(exposure) or exposure < 0:
        raise DensityError(f"exposure must be a finite H >= 0, got {exposure!r}")
    k, term = 0, math.exp(-exposure)
    while True:
        yield k, term
        # past 2H + 1 the tail is below twice its first term
        if k >= 2 * exposure + 1 and term < NEGLIGIBLE:
            return
        k += 1
        term *= exposure / k


def density(exposure, threshold, sigma):
    """Bit density D(H) = 1 - sum_k P(k; H) Phi((theta - k) / sigma).

    It is summed as sum_k P(k; H) Phi((k - theta) / sigma), the chance that k + n > theta,
    which is the same sum and keeps its precision where D is small.
    """
    if not (math.isfinite(threshold) and math.isfinite(sigma)) or sigma <= 0:
        raise DensityError(f"need a finite threshold and sigma > 0, got {threshold!r}, {sigma!r}")
    return sum(p * normal_cdf((k - threshold) / sigma) for k, p in poisson_terms(exposure))


# FIT

def _bisect(function, low, high, tolerance):
    f_low = function(low)
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def threshold_for(exposure, measured, sigma):
    """Threshold at which D(H) equals the measured density; D falls as the threshold rises."""
    low, high = THRESHOLD_RANGE
    if not density(exposure, high, sigma) < measured < density(exposure, low, sigma):
        raise DensityError(f"no threshold in {low:g} to {high:g} e- gives D({exposure:g}) = "
                           f"{measured:.6g} at sigma {sigma:.3g} e-")
    return _bisect(lambda theta: density(exposure, theta, sigma) - measured, low, high, 1e-12)


def fit(counts):
    """Threshold and read noise of one channel from its counts at two exposures.

    The threshold is set by the lower exposure for each read noise, and the read noise by
    the higher one. The read noise is looked for over SIGMA_RANGE by a scan for one change
    of sign followed by bisection. Densities that no pair gives, and pairs that give them
    twice, raise DensityError.
    """
    if len(counts) != 2:
        raise DensityError(f"the fit needs counts at two exposures, got {len(counts)}")
    low, high = sorted(counts, key=lambda count: count.exposure)
    if not low.exposure < high.exposure:
        raise DensityError(f"the two exposures must differ, got H = {low.exposure:g} twice")
    for count in (low, high):
        if not 0 < count.ones < count.jots:
            raise DensityError(f"{count.ones} ones of {count.jots} jots at H = "
                               f"{count.exposure:g}: no threshold fits all zeros or all ones")
    if not high.density > low.density:
        raise DensityError(f"D falls from {low.density:.6g} at H = {low.exposure:g} to "
                           f"{high.density:.6g} at H = {high.exposure:g}")

    def mismatch(sigma):
        theta = threshold_for(low.exposure, low.density, sigma)
        return density(high.exposure, theta, sigma) - high.density

    sigmas = np.geomspace(*SIGMA_RANGE, SIGMA_GRID)
    signs = [mismatch(sigma) > 0 for sigma in sigmas]
    changes = [i for i in range(1, len(sigmas)) if signs[i] != signs[i - 1]]
    if not changes:
        raise DensityError(f"D({low.exposure:g}) = {low.density:.6g} and D({high.exposure:g}) = "
                           f"{high.density:.6g}: no read noise in {SIGMA_RANGE[0]:g} to "
                           f"{SIGMA_RANGE[1]:g} e- gives both")
    if len(changes) > 1:
        found = ", ".join(f"{sigmas[i]:.3g}" for i in changes)
        raise DensityError(f"the densities fit read noises near {found} e-: ambiguous")
    i = changes[0]
    sigma = _bisect(mismatch, float(sigmas[i - 1]), float(sigmas[i]), 1e-10)
    theta = threshold_for(low.exposure, low.density, sigma)
    theta_error, sigma_error = _errors(low, high, theta, sigma)

    # Where noise is small against the distance from theta to a whole electron, or theta is
    # negative, D depends on theta / sigma alone and a root is found anywhere along that line.
    if not (theta_error < THRESHOLD_SPREAD and sigma_error < SIGMA_SPREAD * sigma):
        raise DensityError(f"the counts do not determine the fit: threshold {theta:.3g} +- "
                           f"{theta_error:.2g} e-, read noise {sigma:.3g} +- {sigma_error:.2g} e-")
    return Fit(theta, sigma, theta_error, sigma_error)


def _errors(low, high, theta, sigma):
    """Standard deviations of the fit from the binomial spread of the two densities."""
    step = 1e-5
    rows = []
    for count in (low, high):
        d_theta = (density(count.exposure, theta + step, sigma)
                   - density(count.exposure, theta - step, sigma)) / (2 * step)
        d_sigma = (density(count.exposure, theta, sigma + step)
                   - density(count.exposure, theta, sigma - step)) / (2 * step)
        rows.append([d_theta, d_sigma])
    jacobian = np.array(rows)
    spread = np.diag([c.density * (1 - c.density) / c.jots for c in (low, high)])
    if abs(np.linalg.det(jacobian)) < 1e-300:
        return math.inf, math.inf
    inverse = np.linalg.inv(jacobian)
    covariance = inverse @ spread @ inverse.T
    return math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])


# MODEL CHANNELS

def draw_counts(thresholds, sigma, exposures, jots, seed):
    """Counts of model channels: each jot gets Poisson photoelectrons k and Gaussian read
    noise n, and reads 1 when k + n > theta. Channels are drawn in sorted order."""
    if sigma <= 0 or jots < 1:
        raise DensityError("need sigma > 0 and one jot at least")
    generator = np.random.default_rng(seed)
    counts = {}
    for channel in sorted(thresholds):
        counts[channel] = []
        for exposure in exposures:
            electrons = generator.poisson(exposure, jots)
            noise = generator.normal(0.0, sigma, jots)
            ones = int(np.count_nonzero(electrons + noise > thresholds[channel]))
            counts[channel].append(Count(float(exposure), jots, ones))
    return counts


# FILES

def _rows(path, fields):
    """Rows of a CSV file under a header of the given fields, numbered by line, with blank
    lines and lines starting with # left out."""
    try:
        with open(path, newline="") as stream:
            lines = [(number, line) for number, line in enumerate(stream, 1)
                     if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise DensityError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DensityError(f"{path}: not a text file") from None
    if not lines:
        raise DensityError(f"{path}: empty")
    header = [field.strip() for field in next(csv.reader([lines[0][1]]))]
    if header != fields:
        raise DensityError(f"{path}: header must be {','.join(fields)}, got {','.join(header)}")
    if len(lines) < 2:
        raise DensityError(f"{path}: no rows")
    for number, line in lines[1:]:
        row = next(csv.reader([line]))
        if len(row) != len(fields):
            raise DensityError(f"{path}: line {number} has {len(row)} fields, not {len(fields)}")
        yield number, [field.strip() for field in row]


def _number(path, number, name, text, kind):
    try:
        value = kind(text)
    except ValueError:
        what = "an integer" if kind is int else "a number"
        raise DensityError(f"{path}: line {number}: {name} is not {what}: {text!r}") from None
    if not math.isfinite(value):
        raise DensityError(f"{path}: line {number}: {name} is not finite: {text!r}")
    return value


def read_counts(path, exposures=(1.0, 2.0)):
    """Counts of each channel from a CSV of channel, exposure_h, jots, ones. Every channel
    must have exactly one row at each of the given exposures and no other."""
    counts = {}
    for number, (channel, exposure, jots, ones) in _rows(path, COUNT_FIELDS):
        channel = _number(path, number, "channel", channel, int)
        exposure = _number(path, number, "exposure_h", exposure, float)
        jots = _number(path, number, "jots", jots, int)
        ones = _number(path, number, "ones", ones, int)
        if jots < 1 or not 0 <= ones <= jots:
            raise DensityError(f"{path}: line {number}: {ones} ones of {jots} jots")
        if exposure not in exposures:
            raise DensityError(f"{path}: line {number}: exposure {exposure:g} is not one of "
                               f"{', '.join(f'{h:g}' for h in exposures)}")
        taken = counts.setdefault(channel, {})
        if exposure in taken:
            raise DensityError(f"{path}: line {number}: channel {channel} at H = {exposure:g} twice")
        taken[exposure] = Count(exposure, jots, ones)
    for channel, taken in counts.items():
        missing = [f"{h:g}" for h in exposures if h not in taken]
        if missing:
            raise DensityError(f"{path}: channel {channel} has no counts at H = {', '.join(missing)}")
    return {channel: [taken[h] for h in exposures] for channel, taken in sorted(counts.items())}


def write_counts(path, counts):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COUNT_FIELDS)
        for channel, channel_counts in sorted(counts.items()):
            for count in channel_counts:
                writer.writerow([channel, f"{count.exposure:g}", count.jots, count.ones])


def read_thresholds(path):
    """Threshold of each channel from a CSV of channel, threshold_e."""
    thresholds = {}
    for number, (channel, threshold) in _rows(path, CHANNEL_FIELDS):
        channel = _number(path, number, "channel", channel, int)
        if channel in thresholds:
            raise DensityError(f"{path}: line {number}: channel {channel} twice")
        thresholds[channel] = _number(path, number, "threshold_e", threshold, float)
    return thresholds


# CHECK

@dataclass
class Verdict:
    errors: dict                 # channel: (threshold error, sigma error), fitted minus true
    worst_threshold: tuple       # (channel, error), None when no channel was fitted
    worst_sigma: tuple
    failures: dict               # channel: reason


def worst(errors):
    """Channel and value of the largest error by magnitude; ties keep the lower channel."""
    if not errors:
        raise DensityError("no errors to compare")
    channel = min(errors, key=lambda c: (-abs(errors[c]), c))
    return channel, errors[channel]


def judge(thresholds, sigma, fits, threshold_tolerance=THRESHOLD_TOLERANCE,
          sigma_tolerance=SIGMA_TOLERANCE):
    """Each channel's fit against its true threshold and the drawn read noise.

    fits holds a Fit, or the DensityError of a fit that failed, for every channel.
    """
    if set(fits) != set(thresholds):
        raise DensityError("the fits and the thresholds must name the same channels")
    errors, failures = {}, {}
    for channel in sorted(thresholds):
        result = fits[channel]
        if isinstance(result, DensityError):
            failures[channel] = f"no fit: {result}"
            continue
        theta_error = result.threshold - thresholds[channel]
        sigma_error = result.sigma - sigma
        errors[channel] = (theta_error, sigma_error)
        off = []
        if abs(theta_error) > threshold_tolerance:
            off.append(f"threshold {theta_error:+.3f} e- off")
        if abs(sigma_error) > sigma_tolerance:
            off.append(f"read noise {sigma_error:+.3f} e- off")
        if off:
            failures[channel] = ", ".join(off)
    if not errors:
        return Verdict(errors, None, None, failures)
    return Verdict(errors,
                   worst({c: e[0] for c, e in errors.items()}),
                   worst({c: e[1] for c, e in errors.items()}),
                   failures)
