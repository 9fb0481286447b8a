import math
import subprocess
import sys
from pathlib import Path

import pytest

from drusk import density
from drusk.density import Count, DensityError, Fit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
EXACT = 10 ** 12                 # jots of counts that stand for exact densities
DRAWN = 1_000_000                # jots a channel of the drawn counts, as in scripts/density.py


def exact_counts(threshold, sigma, exposures=(1.0, 2.0)):
    return [Count(h, EXACT, round(EXACT * density.density(h, threshold, sigma))) for h in exposures]


def drawn_counts(threshold, sigma, seed):
    return density.draw_counts({0: threshold}, sigma, (1.0, 2.0), DRAWN, seed)[0]


# DENSITY

# D(H) by numerical integration of the Gaussian tail above theta - k for each k
@pytest.mark.parametrize("exposure, threshold, sigma, expected", [
    (1.0, 0.5, 0.35, 0.63211888),
    (2.0, 0.5, 0.35, 0.85430048),
    (1.0, 0.5, 0.70, 0.62915518),
    (2.0, 0.5, 0.70, 0.82813952),
    (1.0, 0.3, 0.35, 0.69573888),
    (2.0, 0.7, 0.35, 0.81475041),
    (1.0, -0.5, 0.35, 0.97183043),
    (2.0, -0.5, 0.35, 0.98963576),
    (0.01, 0.5, 0.35, 0.08499405),
    (10.0, 0.5, 0.35, 0.99992330),
])
def test_density_against_integration(exposure, threshold, sigma, expected):
    assert density.density(exposure, threshold, sigma) == pytest.approx(expected, abs=2e-8)


def test_density_equals_direct_sum():
    for exposure, threshold, sigma in [(1.0, 0.45, 0.3), (2.0, 0.62, 0.5), (5.0, 2.5, 1.0)]:
        direct = 1 - sum(math.exp(-exposure) * exposure ** k / math.factorial(k)
                         * 0.5 * (1 + math.erf((threshold - k) / (sigma * math.sqrt(2))))
                         for k in range(60))
        assert density.density(exposure, threshold, sigma) == pytest.approx(direct, abs=1e-13)


def test_density_without_read_noise():
    # Poisson alone: a threshold between 0 and 1 e- counts k >= 1, between 1 and 2 counts k >= 2
    for exposure in (0.1, 1.0, 2.0, 5.0):
        assert density.density(exposure, 0.5, 1e-3) == pytest.approx(1 - math.exp(-exposure), abs=1e-12)
        assert density.density(exposure, 1.5, 1e-3) == pytest.approx(
            1 - math.exp(-exposure) * (1 + exposure), abs=1e-12)
        assert density.density(exposure, -0.5, 1e-3) == pytest.approx(1.0, abs=1e-12)


def test_density_without_light():
    # H = 0 leaves the read noise alone: Q(0.5 / 0.35) = 0.07656373
    assert density.density(0.0, 0.5, 0.35) == pytest.approx(0.07656373, abs=2e-8)
    assert density.density(1e-9, 0.5, 0.35) == pytest.approx(0.07656373, abs=2e-8)


def test_density_at_one_hides_read_noise_and_two_shows_it():
    assert density.density(1.0, 0.5, 0.35) - density.density(1.0, 0.5, 0.1) == pytest.approx(0, abs=1e-5)
    assert density.density(2.0, 0.5, 0.1) - density.density(2.0, 0.5, 0.35) > 0.01


def test_density_rejects_bad_arguments():
    for arguments in [(1.0, 0.5, 0.0), (1.0, 0.5, -0.35), (-1.0, 0.5, 0.35),
                      (float("nan"), 0.5, 0.35), (1.0, float("inf"), 0.35)]:
        with pytest.raises(DensityError):
            density.density(*arguments)


# FIT

@pytest.mark.parametrize("threshold, sigma", [
    (0.5, 0.35), (0.38, 0.35), (0.64, 0.35), (0.5, 0.70), (0.5, 0.2), (-0.5, 0.35), (1.4, 0.5)])
def test_fit_recovers_exact_densities(threshold, sigma):
    result = density.fit(exact_counts(threshold, sigma))
    assert result.threshold == pytest.approx(threshold, abs=1e-6)
    assert result.sigma == pytest.approx(sigma, abs=1e-6)


def test_fit_takes_exposures_in_either_order():
    counts = exact_counts(0.45, 0.35)
    assert density.fit(counts[::-1]).sigma == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("threshold, seed", [(0.38, 1), (0.5, 2), (0.64, 3)])
def test_fit_recovers_drawn_counts(threshold, seed):
    result = density.fit(drawn_counts(threshold, 0.35, seed))
    assert result.threshold == pytest.approx(threshold, abs=density.THRESHOLD_TOLERANCE)
    assert result.sigma == pytest.approx(0.35, abs=density.SIGMA_TOLERANCE)


def test_fit_spread_at_half_an_electron():
    # At theta = 0.5 e- the k = 0 and 1 terms of D(1) balance, so D(1) sets theta alone,
    # with slope 2 e^-1 phi(a) / sigma, a = theta / sigma. D(2) then sets sigma through
    # e^-2 phi(a) theta / sigma^2, less the share of D(2) that theta's spread explains.
    # By hand at a million jots: 0.001595 e- and 0.005563 e-.
    result = density.fit([Count(h, DRAWN, round(DRAWN * density.density(h, 0.5, 0.35)))
                          for h in (1.0, 2.0)])
    assert result.threshold_error == pytest.approx(0.001595, rel=0.01)
    assert result.sigma_error == pytest.approx(0.005563, rel=0.01)


def test_doubled_read_noise_is_caught():
    fits = {0: density.fit(drawn_counts(0.5, 0.70, 4)), 1: density.fit(drawn_counts(0.5, 0.35, 5))}
    verdict = density.judge({0: 0.5, 1: 0.5}, 0.35, fits)
    assert list(verdict.failures) == [0]
    assert "read noise" in verdict.failures[0]
    assert verdict.errors[0][1] == pytest.approx(0.35, abs=0.05)
    assert verdict.worst_sigma[0] == 0
    # and the other way round, a halved read noise
    verdict = density.judge({0: 0.5, 1: 0.5}, 0.70, fits)
    assert list(verdict.failures) == [1]


def test_flipped_threshold_is_caught():
    assert density.fit(exact_counts(-0.5, 0.35)).threshold == pytest.approx(-0.5, abs=1e-6)
    fits = {}
    for channel, seed in enumerate(range(6, 10)):
        try:
            fits[channel] = density.fit(drawn_counts(-0.5, 0.35, seed))
        except DensityError as error:
            fits[channel] = error
    fits[4] = density.fit(drawn_counts(0.5, 0.35, 10))
    verdict = density.judge({channel: 0.5 for channel in fits}, 0.35, fits)
    assert sorted(verdict.failures) == [0, 1, 2, 3]
    # a fit that returns lands near theta / sigma = -10 / 7, far below zero
    for channel in range(4):
        if channel in verdict.errors:
            assert verdict.errors[channel][0] < -0.8


@pytest.mark.parametrize("counts, message", [
    ([Count(1.0, 100000, 63212), Count(2.0, 100000, 95000)], "no read noise"),
    ([Count(1.0, 100000, 63212), Count(2.0, 100000, 86467)], "no read noise"),
    ([Count(1.0, 100000, 70000), Count(2.0, 100000, 60000)], "falls"),
    ([Count(1.0, 100000, 100000), Count(2.0, 100000, 100000)], "all ones"),
    ([Count(1.0, 100000, 0), Count(2.0, 100000, 40000)], "all zeros"),
    ([Count(1.0, 100000, 63212), Count(1.0, 100000, 63212)], "differ"),
    ([Count(1.0, 100000, 63212)], "two exposures"),
    # theta 0.5 e- and sigma 0.12 e-: D hardly moves with either at a million jots
    ([Count(1.0, 10 ** 6, 632121), Count(2.0, 10 ** 6, 864663)], "do not determine"),
])
def test_fit_refuses_densities_it_cannot_fit(counts, message):
    with pytest.raises(DensityError, match=message):
        density.fit(counts)


# MODEL CHANNELS

def test_draw_counts_follows_the_density():
    thresholds = {0: 0.5, 3: -0.5, 5: 1.3}
    for sigma in (0.35, 0.7):
        counts = density.draw_counts(thresholds, sigma, (0.5, 1.0, 2.0), 200_000, 11)
        assert list(counts) == [0, 3, 5]
        for channel, channel_counts in counts.items():
            assert [c.exposure for c in channel_counts] == [0.5, 1.0, 2.0]
            for count in channel_counts:
                expected = density.density(count.exposure, thresholds[channel], sigma)
                spread = math.sqrt(expected * (1 - expected) / count.jots)
                assert count.jots == 200_000
                assert abs(count.density - expected) < 5 * spread


def test_draw_counts_is_seeded():
    first = density.draw_counts({0: 0.5, 1: 0.6}, 0.35, (1.0, 2.0), 10_000, 1)
    assert density.draw_counts({1: 0.6, 0: 0.5}, 0.35, (1.0, 2.0), 10_000, 1) == first
    assert density.draw_counts({0: 0.5, 1: 0.6}, 0.35, (1.0, 2.0), 10_000, 2) != first


# CHECK

def test_worst_in_both_orders():
    assert density.worst({1: 0.01, 2: -0.03}) == (2, -0.03)
    assert density.worst({2: -0.03, 1: 0.01}) == (2, -0.03)
    assert density.worst({1: -0.03, 2: 0.01}) == (1, -0.03)
    assert density.worst({2: 0.01, 1: -0.03}) == (1, -0.03)
    with pytest.raises(DensityError):
        density.worst({})


def test_judge_picks_worst_in_both_orders():
    thresholds = {3: 0.5, 7: 0.45}
    fits = {3: Fit(0.52, 0.34, 0.002, 0.006), 7: Fit(0.41, 0.37, 0.002, 0.006)}
    verdict = density.judge(thresholds, 0.35, fits)
    assert verdict.worst_threshold == (7, pytest.approx(-0.04))
    assert verdict.worst_sigma == (7, pytest.approx(0.02))
    assert list(verdict.failures) == [7] and "threshold" in verdict.failures[7]

    fits = {7: Fit(0.47, 0.34, 0.002, 0.006), 3: Fit(0.46, 0.37, 0.002, 0.006)}
    verdict = density.judge({7: 0.45, 3: 0.5}, 0.35, fits)
    assert verdict.worst_threshold == (3, pytest.approx(-0.04))
    assert verdict.worst_sigma == (3, pytest.approx(0.02))
    assert list(verdict.failures) == [3]


def test_judge_lists_failed_fits():
    fits = {0: DensityError("no read noise"), 1: Fit(0.5, 0.35, 0.002, 0.006)}
    verdict = density.judge({0: 0.5, 1: 0.5}, 0.35, fits)
    assert verdict.failures == {0: "no fit: no read noise"}
    assert verdict.worst_threshold == (1, 0.0)
    verdict = density.judge({0: 0.5}, 0.35, {0: DensityError("no read noise")})
    assert verdict.worst_threshold is None and list(verdict.failures) == [0]
    with pytest.raises(DensityError):
        density.judge({0: 0.5, 1: 0.5}, 0.35, {0: Fit(0.5, 0.35, 0.002, 0.006)})


# FILES

def test_read_counts():
    counts = density.read_counts(CASES / "density_counts.csv")
    assert counts == {0: [Count(1.0, 100000, 63212), Count(2.0, 100000, 85430)],
                      1: [Count(1.0, 100000, 56848), Count(2.0, 100000, 81475)]}


def test_counts_round_trip(tmp_path):
    drawn = density.draw_counts({0: 0.5, 1: 0.4}, 0.35, (1.0, 2.0), 1000, 3)
    density.write_counts(tmp_path / "counts.csv", drawn)
    assert density.read_counts(tmp_path / "counts.csv") == drawn


@pytest.mark.parametrize("name, message", [
    ("density_garbled.csv", "not a text file"),
    ("density_header.csv", "header"),
    ("density_text.csv", "not an integer"),
    ("density_nan.csv", "not an integer"),
    ("density_ones.csv", "100001 ones of 100000"),
    ("density_short_row.csv", "3 fields"),
    ("density_missing_row.csv", "channel 1 has no counts at H = 2"),
    ("density_duplicate.csv", "twice"),
    ("density_exposure.csv", "exposure 1.5"),
    ("density_empty.csv", "no rows"),
    ("density_absent.csv", "cannot read"),
])
def test_read_counts_refuses_bad_files(name, message):
    with pytest.raises(DensityError, match=message):
        density.read_counts(CASES / name)


def test_read_thresholds():
    thresholds = density.read_thresholds(CASES / "density_channels.csv")
    assert sorted(thresholds) == list(range(20))
    assert thresholds[0] == 0.464 and thresholds[19] == 0.476
    for name, message in [("density_channels_short.csv", "line 5 has 1 fields"),
                          ("density_channels_text.csv", "threshold_e is not a number"),
                          ("density_garbled.csv", "not a text file"),
                          ("density_counts.csv", "header"),
                          ("density_absent.csv", "cannot read")]:
        with pytest.raises(DensityError, match=message):
            density.read_thresholds(CASES / name)


# SCRIPT

def test_script_fits_channels(tmp_path):
    channels = tmp_path / "channels.csv"
    channels.write_text("channel,threshold_e\n0,0.45\n1,0.55\n")
    run = subprocess.run([sys.executable, ROOT / "scripts/density.py", channels, "--out", tmp_path,
                          "--jots", "200000"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "failures = 0" in run.stdout
    results = (tmp_path / "results.csv").read_text().splitlines()
    assert results[0].startswith("channel,threshold_e,fit_threshold_e")
    assert len(results) == 3 and results[1].endswith(",ok")
    assert len(density.read_counts(tmp_path / "counts.csv")) == 2


def test_script_fails_on_a_garbled_channel_file(tmp_path):
    run = subprocess.run([sys.executable, ROOT / "scripts/density.py",
                          CASES / "density_channels_text.csv", "--out", tmp_path],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "threshold_e is not a number" in run.stderr
