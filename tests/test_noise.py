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


# ---------------------------------------------------------------- feedback divider edges

def ramps(time, edges, low, high, width):
    """A level that toggles with a linear ramp of width centred on each edge, starting low."""
    points_t, points_v, level = [time[0]], [low], low
    for edge in edges:
        other = high if level == low else low
        points_t += [edge - width / 2, edge + width / 2]
        points_v += [level, other]
        level = other
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def test_edge_jitter_of_a_flat_density():
    noise_freq = np.array([1e6, 1e11])
    density = np.full(2, 10e-9)
    expected = 10e-9 * math.sqrt(1e11) / 1e10
    assert noise.edge_jitter(noise_freq, density, 1e10, 125e6) == pytest.approx(expected)
    assert expected == pytest.approx(316.2e-15, rel=1e-3)
    assert noise.edge_jitter(noise_freq, density, -2e10, 125e6) == pytest.approx(expected / 2)


def test_edge_jitter_leaves_out_the_rise_below_low():
    noise_freq = np.logspace(6, 11, 51)
    flat = np.full(noise_freq.size, 10e-9)
    rising = np.where(noise_freq < 125e6, 10e-9 * np.sqrt(125e6 / noise_freq), 10e-9)
    assert noise.edge_jitter(noise_freq, rising, 1e10, 125e6) == pytest.approx(
        noise.edge_jitter(noise_freq, flat, 1e10, 125e6), rel=1e-6)


def test_edge_jitter_rejects_garbled_input():
    noise_freq = np.array([1e6, 1e11])
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(noise_freq, np.array([10e-9, math.nan]), 1e10, 125e6)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(noise_freq[:1], np.array([10e-9]), 1e10, 125e6)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(noise_freq, np.full(2, 10e-9), 0.0, 125e6)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(noise_freq, np.full(2, 10e-9), 1e10, 1e3)


def test_slew_at_a_ramp():
    time = np.linspace(0, 1e-9, 201)
    assert noise.slew_at(time, 3e9 * time - 0.2, 0.4e-9) == pytest.approx(3e9)
    with pytest.raises(noise.NoiseError):
        noise.slew_at(time, 3e9 * time, 2e-9)


def made_up_chain():
    """First stage a 2 GHz sine, second toggling 40 ps after it, fb rising 60 ps after that."""
    time = np.arange(0, 4e-9, 0.25e-12)
    first = 0.3 * np.sin(2 * math.pi * 2e9 * time)
    first_edges = np.arange(1, 16) * 0.25e-9
    second = ramps(time, first_edges + 40e-12, -0.2, 0.2, 40e-12)
    fb_edges = np.arange(1, 16) * 0.25e-9 + 100e-12
    fb = ramps(time, fb_edges, 0.0, 1.2, 30e-12)
    return time, [first, second, fb], [0.0, 0.0, 0.6], fb_edges


def test_chain_instants_follow_the_chain_back():
    time, signals, levels, fb_edges = made_up_chain()
    instants, slews = noise.chain_instants(time, signals, levels)
    last_rise = fb_edges[-1]
    assert instants == pytest.approx([last_rise - 100e-12, last_rise - 60e-12, last_rise],
                                     abs=0.3e-12)
    assert slews[2] == pytest.approx(1.2 / 30e-12, rel=1e-6)
    assert abs(slews[1]) == pytest.approx(0.4 / 40e-12, rel=1e-6)
    assert abs(slews[0]) == pytest.approx(0.3 * 2 * math.pi * 2e9, rel=1e-3)
    # the sine falls at odd multiples of 250 ps, where the second stage rises
    assert slews[0] < 0 < slews[1]


def test_chain_instants_need_the_whole_chain():
    time, signals, levels, _ = made_up_chain()
    quiet = [signals[0], np.full(time.size, -0.2), signals[2]]
    with pytest.raises(noise.NoiseError):
        noise.chain_instants(time, quiet, levels)
    with pytest.raises(noise.NoiseError):
        noise.chain_instants(time, signals, levels[:2])
    with pytest.raises(noise.NoiseError):
        noise.chain_instants(time, signals[:2] + [np.zeros(time.size)], levels)


def test_root_sum_square():
    assert noise.root_sum_square([3e-15, 4e-15]) == pytest.approx(5e-15)
    assert noise.root_sum_square([4e-15, 3e-15]) == pytest.approx(5e-15)
    for bad in ([], [1e-15, math.nan], [-1e-15]):
        with pytest.raises(noise.NoiseError):
            noise.root_sum_square(bad)


def divider_record(path, body):
    vectors = ["v(ref)", "v(lp)", "v(ln)"] + [f"v({node})" for node in divider_test_nodes()]
    path.write_text(" time " + " ".join(vectors) + "\n" + body)
    return vectors


def divider_test_nodes():
    return sorted({node for _, outputs, quiet in noise.DIVIDER_EDGES
                   for node in outputs + quiet})


def test_divider_stages_reject_a_garbled_transient(tmp_path):
    vectors = divider_record(tmp_path / "div_tran.txt", "0 " + "0.5 " * 3 + "abc\n")
    with pytest.raises(MeasureError):
        noise.divider_stages(tmp_path, {}, [], 1, divider_test_nodes(), 125e6)
    rows = "".join(f"{k * 1e-12:.3e} " + " ".join(["0.5"] * len(vectors)) + "\n"
                   for k in range(10))
    divider_record(tmp_path / "div_tran.txt", rows)
    with pytest.raises(noise.NoiseError):
        noise.divider_stages(tmp_path, {}, [], 1, divider_test_nodes(), 125e6)
    assert not (tmp_path / "div_noise.sp").exists()


def test_divider_noise_deck_quiets_the_stage_before():
    nodes = divider_test_nodes()
    held = {stage: {name: 0.5 for name in ["lp", "ln", "ref"] + nodes}
            for stage, _, _ in noise.DIVIDER_EDGES}
    deck = noise.divider_noise_deck([], 1, nodes, held)
    lines = deck.splitlines()
    quiet = nodes.index("xfbdiv.half_p")
    grounded = lines.index(f"alter cq{quiet} = 1")
    run = next(k for k in range(grounded, len(lines)) if lines[k].startswith("noise "))
    assert lines[run].startswith("noise v(xfbdiv.quarter_p,xfbdiv.quarter_n) ")
    assert lines[run + 2] == "wrdata div_div2_2g5hz.txt onoise_spectrum"
    assert lines[run + 3] == f"alter cq{quiet} = 1e-21"
    with pytest.raises(noise.NoiseError):
        noise.divider_noise_deck([], 1, [node for node in nodes if node != "fdp"], held)


# ---------------------------------------------------------------- gated pump noise

def test_gated_white_noise_counts_with_the_on_fraction():
    noise_freq = np.array([1e3, 1e10])
    psd = noise.gated_current_psd(np.array([1e4, 1e6]), noise_freq, np.full(2, 2e-11), 0.05)
    assert psd == pytest.approx(0.05 * 4e-22)


def test_gated_slow_noise_counts_with_the_square():
    noise_freq = np.logspace(3, 10, 71)
    density = np.where(noise_freq < 1e8, 4e-11, 1.6e-11)
    psd = noise.gated_current_psd(np.array([1e6]), noise_freq, density, 0.05)
    white = 1.6e-11 ** 2
    assert psd[0] == pytest.approx(0.05 * white + 0.05 ** 2 * (4e-11 ** 2 - white))
    assert psd[0] < 0.25 * 0.05 * 4e-11 ** 2
    # a density below the white level is not slow excess
    rising = 1e-12 * (noise_freq / 1e3) ** 0.2
    low = noise.gated_current_psd(np.array([1e4]), noise_freq, rising, 0.95)
    assert low[0] == pytest.approx(0.95 * (1e-12 * 10 ** 0.2) ** 2, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.gated_current_psd(np.array([1e6]), noise_freq, density, 1.5)
