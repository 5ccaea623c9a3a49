# ------------------------------------------------------------------------------
# test_noise.py    Phase-noise budget arithmetic and impulse sensitivity
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from windoubler import noise, tune
from windoubler.measure import MeasureError

TRIAL = dict(noise.TRIAL_LOOP)


def trial_loop(kvco=150e6):
    return noise.type_two_loop(kvco, **TRIAL)


# ---------------------------------------------------------------- integration

def test_flat_profile_jitter():
    freq = noise.analysis_grid()
    ssb = np.full(freq.size, 1e-12)
    expected = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * 10e9)
    assert noise.jitter_seconds(freq, ssb, 10e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.22508e-12, rel=1e-4)


def test_inverse_square_profile_jitter_on_a_sparse_grid():
    freq = np.array([10e3, 50e3, 1e6, 7e6, 100e6])
    ssb = 1e-11 * (1e6 / freq) ** 2
    variance = 2 * 1e-11 * 1e12 * (1 / 10e3 - 1 / 100e6)
    expected = math.sqrt(variance) / (2 * math.pi * 5e9)
    assert noise.jitter_seconds(freq, ssb, 5e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.4235e-12, rel=1e-4)


def test_inverse_profile_uses_the_logarithm():
    freq = np.array([10e3, 100e6])
    ssb = 1e-10 * 10e3 / freq
    variance = 2 * 1e-10 * 10e3 * math.log(1e4)
    assert noise.integrate_ssb(freq, ssb) == pytest.approx(variance, rel=1e-9)


def test_doubled_profile_gives_root_two():
    freq = noise.analysis_grid()
    ssb = 1e-12 * (1e5 / freq) ** 1.5 + 1e-15
    single = noise.jitter_seconds(freq, ssb, 10e9)
    assert noise.jitter_seconds(freq, 2 * ssb, 10e9) == pytest.approx(math.sqrt(2) * single)
    assert noise.jitter_seconds(freq, ssb, 5e9) == pytest.approx(2 * single)


def test_band_limits_are_applied():
    freq = np.logspace(3, 9, 61)
    ssb = np.full(freq.size, 1e-12)
    assert noise.integrate_ssb(freq, ssb, 10e3, 100e6) == pytest.approx(2e-12 * (1e8 - 1e4))


# ---------------------------------------------------------------- reference profile

def test_reference_profile_corners_and_floor():
    freq = np.array([10e3, 10e3 * math.sqrt(10), 100e3, 1e6, 100e6])
    level = 10 * np.log10(noise.reference_ssb(freq))
    assert level == pytest.approx([-135, -142.5, -150, -160, -160], abs=1e-9)


# ---------------------------------------------------------------- loop shaping

def test_shapes_sum_to_one():
    freq = noise.analysis_grid()
    low, high = noise.loop_shapes(trial_loop()(freq))
    assert np.max(np.abs(low + high - 1)) < 1e-12


def test_low_pass_and_high_pass_at_a_known_loop():
    loop = trial_loop()
    low, high = noise.loop_shapes(loop(np.array([10e3, 100e6])))
    assert abs(low[0]) == pytest.approx(1, abs=0.01)
    assert abs(high[0]) < 0.01
    assert abs(low[1]) < 0.01
    assert abs(high[1]) == pytest.approx(1, abs=0.01)


def test_trial_loop_crosses_unity_near_two_megahertz():
    freq = np.logspace(5, 8, 3001)
    magnitude = np.abs(trial_loop()(freq))
    unity = freq[np.flatnonzero(magnitude < 1)[0]]
    assert 1.5e6 < unity < 2.5e6
    # the gain scales with kvco
    assert np.abs(trial_loop(300e6)(freq[:1]))[0] == pytest.approx(2 * magnitude[0])


def test_loop_shapes_reject_bad_gain():
    with pytest.raises(noise.NoiseError):
        noise.loop_shapes([1.0, math.nan])
    with pytest.raises(noise.NoiseError):
        noise.loop_shapes([-1.0 + 0j])
    with pytest.raises(noise.NoiseError):
        noise.type_two_loop(-1.0, **TRIAL)


# ---------------------------------------------------------------- impulse sensitivity

def made_up_record(charge=5e-15, amplitude=2e11, offset=3e10, kicks=24, period=200e-12):
    """Edges of a plain and a kicked run with a known phase step per kick."""
    plain = np.arange(400) * period + 13e-12
    times = 2e-9 + np.arange(kicks) * (8 + 1 / kicks) * period
    kicked = plain.copy()
    expected = []
    for time in times:
        previous = plain[np.searchsorted(plain, time) - 1]
        theta = 2 * math.pi * (time - previous) / period
        step = (amplitude * math.cos(theta) + offset) * charge
        expected.append((theta, step / charge))
        kicked[plain > time] -= step * period / (2 * math.pi)
    return plain, kicked, times, expected


def test_isf_from_a_made_up_record():
    plain, kicked, times, expected = made_up_record()
    thetas, sensitivity = noise.isf_from_edges(plain, kicked, times, 5e-15)
    assert thetas == pytest.approx([theta for theta, _ in expected], abs=1e-9)
    assert sensitivity == pytest.approx([value for _, value in expected], rel=1e-6)


def test_isf_sign_follows_the_edge_shift():
    plain, kicked, times, _ = made_up_record(amplitude=0.0, offset=1e11)
    _, sensitivity = noise.isf_from_edges(plain, kicked, times, 5e-15)
    assert np.all(sensitivity > 0)
    _, reverse = noise.isf_from_edges(plain, 2 * plain - kicked, times, 5e-15)
    assert reverse == pytest.approx(-sensitivity)


def test_isf_rejects_garbled_records():
    plain, kicked, times, _ = made_up_record()
    with pytest.raises(noise.NoiseError):
        noise.isf_from_edges(plain, kicked[:-10], times, 5e-15)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_edges(plain, kicked, times, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_edges(plain[plain > times[0]], kicked[plain > times[0]], times, 5e-15)
    with pytest.raises(MeasureError):
        noise.isf_from_edges(plain, kicked, times[::-1], 5e-15)
    with pytest.raises(MeasureError):
        noise.isf_from_edges(plain, np.where(plain > 5e-9, math.nan, kicked), times, 5e-15)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_edges(plain, kicked + 60e-12, times, 5e-15)


# ---------------------------------------------------------------- oscillator phase noise

def test_stationary_white_noise_form():
    freq = np.array([1e5, 1e6])
    density_freq = np.array([1e3, 1e10])
    white = 1e-22
    sensitivity = np.full(8, 1e12)
    ssb = noise.oscillator_ssb(freq, sensitivity, density_freq,
                               np.full((8, 2), white), 5e9)
    expected = 1e24 * white / (2 * (2 * math.pi * freq) ** 2)
    assert ssb == pytest.approx(expected, rel=1e-9)


def test_slow_noise_acts_through_the_mean_sensitivity():
    freq = np.array([1e4, 1e5])
    density_freq = np.logspace(3, 10, 71)
    densities = 1e-22 + 1e-18 / density_freq
    rows = np.tile(densities, (2, 1))
    white = float(densities[-1])
    balanced = noise.oscillator_ssb(freq, np.array([1e12, -1e12]), density_freq, rows, 1e10)
    assert balanced == pytest.approx(1e24 * white / (2 * (2 * math.pi * freq) ** 2), rel=1e-6)
    even = noise.oscillator_ssb(freq, np.array([1e12, 1e12]), density_freq, rows, 1e10)
    slow = 1e24 * (1e-18 / freq + 1e-22 - white)
    assert even == pytest.approx((1e24 * white + slow) / (2 * (2 * math.pi * freq) ** 2),
                                 rel=1e-6)


def test_oscillator_noise_rejects_a_count_mismatch():
    with pytest.raises(noise.NoiseError):
        noise.oscillator_ssb([1e6], np.ones(3), [1e3, 1e10], np.ones((4, 2)), 5e9)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_ssb([1e6], np.ones(2), [1e3, 1e10], -np.ones((2, 2)), 5e9)


# ---------------------------------------------------------------- additive stages

def test_additive_noise_folds_every_harmonic():
    noise_freq = np.array([1e6, 100e9])
    density = np.full(2, 3e-9)
    timing = noise.additive_timing_psd(noise_freq, density, 2e10, 10e9, gain=2.0)
    assert timing == pytest.approx(21 * 9e-18 / (4e10) ** 2, rel=1e-9)


def test_crossing_slope_of_a_sine():
    time = np.linspace(0, 2e-9, 40001)
    signal = 0.3 * np.sin(2 * math.pi * 5e9 * time + 0.4)
    assert noise.crossing_slope(time, signal) == pytest.approx(0.3 * 2 * math.pi * 5e9, rel=1e-3)
    assert noise.crossing_slope(time, -signal) == pytest.approx(0.3 * 2 * math.pi * 5e9, rel=1e-3)


def test_crossing_slope_needs_crossings():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(noise.NoiseError):
        noise.crossing_slope(time, np.ones(100))


# ---------------------------------------------------------------- missing and garbled inputs

def test_garbled_profiles_fail():
    freq = noise.analysis_grid()
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(freq, np.full(freq.size, math.nan), 10e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(freq, np.full(freq.size - 1, 1e-12), 10e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(freq[::-1], np.full(freq.size, 1e-12), 10e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(freq, np.full(freq.size, -1e-12), 10e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(freq[5:], np.full(freq.size - 5, 1e-12), 10e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(freq, np.full(freq.size, 1e-12), 0.0)
    with pytest.raises(noise.NoiseError):
        noise.reference_ssb(freq, profile=((100e3, -150.0), (10e3, -135.0)))


def test_missing_lock_figures_fail_before_any_run(tmp_path):
    lock = tune.Lock(band=9, vpreset=0.45, vlock=0.52, f_preset=5e9, kvco=float("nan"))
    with pytest.raises(noise.NoiseError):
        noise.jitter_estimates(tmp_path, {}, [], lock, trial_loop(), 1.2)
    lock.kvco = 150e6

    def broken(freq):
        return np.ones(3)
    with pytest.raises(noise.NoiseError):
        noise.jitter_estimates(tmp_path, {}, [], lock, broken, 1.2)
    assert list(tmp_path.iterdir()) == []


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise._spectrum(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("frequency onoise_spectrum\n1e3 abc\n")
    with pytest.raises(MeasureError):
        noise._spectrum(tmp_path / "garbled.txt")


def test_kicks_of_either_sign_cancel_the_integration_error():
    true = np.array([2e12, 0.5e12, -1.5e12, -1e12])
    error = 1e11
    sensitivity, spread = noise.combine_isf(true + error, true - error)
    assert sensitivity == pytest.approx(true)
    assert spread == pytest.approx(error / math.sqrt(np.mean(true ** 2)))
    with pytest.raises(noise.NoiseError):
        noise.combine_isf(true, true[:3])
    with pytest.raises(noise.NoiseError):
        noise.combine_isf(np.full(4, 1e11), np.full(4, -1e11))


def test_wideband_jitter_of_a_flat_density():
    noise_freq = np.array([1e6, 100e9])
    density = np.full(2, 3e-9)
    jitter = noise.wideband_jitter(noise_freq, density, 2e10, 10e9, gain=2.0)
    assert jitter == pytest.approx(3e-9 * math.sqrt(95e9) / 4e10, rel=1e-9)
