# ------------------------------------------------------------------------------
# noise.py    Phase-noise budget and jitter estimates
# ------------------------------------------------------------------------------
# ngspice devices are silent in transient and ngspice has no periodic noise
# analysis, so every figure here is an estimate built from .noise runs at
# fixed bias points and from the oscillator's simulated impulse sensitivity.

import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from windoubler import core, measure, spicerun, tune

FREQ_LOW     = 10e3
FREQ_HIGH    = 100e6
PER_DECADE   = 40
REFERENCE_HZ = 250e6
NDIV         = 20

# crystal oscillator at 250 MHz, dBc/Hz
REFERENCE_PROFILE = ((10e3, -135.0), (100e3, -150.0))
REFERENCE_FLOOR   = -160.0

# Both pump switches conduct for the minimum pulse of every reference cycle
# in lock and are off for the rest. The upper end of the minimum pulse is
# taken, which gives the larger pump noise.
PULSE = 0.2e-9

# white level of the pump's noise, read far above the reference
PUMP_WHITE_HZ = 1e9

# impulse sensitivity run
KICKS         = 20
KICK_SPACING  = 7
KICK_CHARGE   = 5e-15
KICK_EDGE     = 1e-12
KICK_WIDTH    = 1e-12
KICK_START    = 6e-9
SETTLE_CYCLES = 3
BIAS_POINTS   = 16
ISF_SPREAD    = 0.25

# Noise sweeps. The white level of the tank's noise is read at the carrier,
# because the coil's series loss gives its largest short-circuit noise at low
# frequency and only 1/Q^2 of it at the carrier.
SWEEP_LOW     = 1e3
SWEEP_HIGH    = 1e10
ADDITIVE_LOW  = 1e6
ADDITIVE_HIGH = 100e9

# feedback divider edge runs
DIVIDER_STOP   = 22e-9
DIVIDER_WINDOW = 6e-9
DIVIDER_HOLD   = 1e6
DIVIDER_GROUND = 1.0

# The fb rising edge is timed by one crossing in each stage of the chain below,
# from the tank to fb, and every one of them counts because the MMD does not
# retime the prescaler's edges. The second MMD cell, modulus1 and clock1 only
# set the count before the clock edge, so their jitter does not reach fb.
# Each edge's run holds the listed nodes still, so that the noise of the stage
# before is not counted twice.
DIVIDER_EDGES = (
    # stage             edge node(s)                                 quiet nodes
    ("vcobuf",          ("fdp", "fdn"),                              ()),
    ("div2_5ghz",       ("xfbdiv.half_p", "xfbdiv.half_n"),          ("fdp", "fdn")),
    ("div2_2g5hz",      ("xfbdiv.quarter_p", "xfbdiv.quarter_n"),    ("xfbdiv.half_p",
                                                                      "xfbdiv.half_n")),
    ("cml2cmos_first",  ("xfbdiv.xconvert.firstn",),                 ("xfbdiv.quarter_p",
                                                                      "xfbdiv.quarter_n")),
    ("cml2cmos_second", ("xfbdiv.xconvert.secondn",),                ("xfbdiv.xconvert.firstn",)),
    ("cml2cmos_out",    ("xfbdiv.clock",),                           ("xfbdiv.xconvert.secondn",)),
    ("div23_modulus",   ("xfbdiv.xcell0.mod_n",),                    ("xfbdiv.clock",)),
    ("div23_out",       ("fb",),                                     ("xfbdiv.xcell0.mod_n",)),
)
DIVIDER_CELLS = (("xbufdiv", "vcobuf"), ("xfbdiv", "fbdiv"), ("xpfd", "pfd"))
DIVIDER_PORTS = ["fdp", "fdn", "fb", "f1g25", "up", "up_b", "dn", "dn_b", "dirty_ref",
                 "dirty_fb"]

# default loop for trial runs without the model's parameters
TRIAL_LOOP = {"icp": 600e-6, "r1": 2.98e3, "c1": 128.7e-12, "c2": 1.33e-12,
              "r3": 895.0, "c3": 0.65e-12, "ctune": 4.8e-12}

OSC_VECTORS = ["v(xosc.lp)", "v(xosc.ln)", "v(xosc.xvco.base1)", "v(xosc.xvco.base2)",
               "v(out_p)", "v(out_n)"]

# how each source's figure is obtained
BASIS = {"reference": "stated profile", "pump": "simulated, pulse width stated",
         "filter": "simulated", "oscillator": "simulated",
         "divider": "simulated, .noise at each edge's instant",
         "doubler": "simulated", "outbuf": "simulated", "bypass": "simulated"}


class NoiseError(Exception):
    """A noise estimate that cannot be made from its input."""


# ------------------------------------------------------------------------------
# Phase-noise arithmetic
# ------------------------------------------------------------------------------

def analysis_grid(low=FREQ_LOW, high=FREQ_HIGH, per_decade=PER_DECADE):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def _curve(freq, values, what):
    freq = np.asarray(freq, dtype=float).ravel()
    values = np.asarray(values, dtype=float).ravel()
    if freq.size < 2 or freq.size != values.size:
        raise NoiseError(f"{what}: frequency and values must be equal vectors of two or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{what} holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{what}: frequency must be positive and increasing")
    if np.any(values < 0):
        raise NoiseError(f"{what}: a noise density cannot be negative")
    return freq, values


def integrate_ssb(freq, ssb, low=FREQ_LOW, high=FREQ_HIGH):
    """Phase variance in rad^2 of a single-sideband profile (linear, 1/Hz) from low to high."""
    return 2.0 * integrate_density(freq, ssb, low, high)


def integrate_density(freq, ssb, low, high):
    """Integral of a one-sided density from low to high.

    Each interval is integrated as a power law between its end points, which
    is exact for flat and 1/f^n densities.
    """
    freq, ssb = _curve(freq, ssb, "noise density")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or not low < high:
        raise NoiseError(f"{low:g} to {high:g} Hz is not inside the profile's "
                         f"{freq[0]:g} to {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = log_interp(points, freq, ssb)
    total = 0.0
    for (f0, f1), (l0, l1) in zip(zip(points[:-1], points[1:]), zip(values[:-1], values[1:])):
        if l0 == 0.0 or l1 == 0.0:
            total += 0.5 * (l0 + l1) * (f1 - f0)
            continue
        slope = math.log(l1 / l0) / math.log(f1 / f0)
        if abs(slope + 1.0) < 1e-9:
            total += l0 * f0 * math.log(f1 / f0)
        else:
            total += l0 * f0 / (slope + 1.0) * ((f1 / f0) ** (slope + 1.0) - 1.0)
    return total


def jitter_seconds(freq, ssb, carrier, low=FREQ_LOW, high=FREQ_HIGH):
    """Rms jitter in seconds of a phase-noise profile at carrier, integrated from low to high."""
    if not carrier > 0:
        raise NoiseError(f"carrier {carrier!r} is not a positive frequency")
    return math.sqrt(integrate_ssb(freq, ssb, low, high)) / (2 * math.pi * carrier)


def log_interp(points, freq, values):
    """Log-log interpolation, with zeros interpolated linearly."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    points = np.asarray(points, dtype=float)
    if np.any(points < freq[0] * (1 - 1e-9)) or np.any(points > freq[-1] * (1 + 1e-9)):
        raise NoiseError(f"frequencies outside {freq[0]:g} to {freq[-1]:g} Hz")
    if np.all(values > 0):
        return np.exp(np.interp(np.log(points), np.log(freq), np.log(values)))
    return np.interp(np.log(points), np.log(freq), values)


def reference_ssb(freq, profile=REFERENCE_PROFILE, floor=REFERENCE_FLOOR):
    """Crystal profile at the reference carrier, straight in dB over log f, with its floor."""
    corners = np.array([point[0] for point in profile], dtype=float)
    levels = np.array([point[1] for point in profile], dtype=float)
    if corners.size < 2 or np.any(np.diff(corners) <= 0):
        raise NoiseError("the reference profile needs two or more rising frequencies")
    logf = np.log10(np.asarray(freq, dtype=float))
    slope_low = (levels[1] - levels[0]) / math.log10(corners[1] / corners[0])
    slope_high = (levels[-1] - levels[-2]) / math.log10(corners[-1] / corners[-2])
    level = np.interp(logf, np.log10(corners), levels)
    below, above = logf < np.log10(corners[0]), logf > np.log10(corners[-1])
    level[below] = levels[0] + slope_low * (logf[below] - np.log10(corners[0]))
    level[above] = levels[-1] + slope_high * (logf[above] - np.log10(corners[-1]))
    return 10 ** (np.maximum(level, floor) / 10)


def loop_shapes(gain):
    """Low-pass G/(1+G) and high-pass 1/(1+G) of an open-loop gain."""
    gain = np.asarray(gain, dtype=complex)
    if not np.all(np.isfinite(gain)):
        raise NoiseError("the open-loop gain holds NaN or infinite values")
    if np.any(np.abs(1 + gain) < 1e-12):
        raise NoiseError("the open-loop gain reaches -1")
    return gain / (1 + gain), 1 / (1 + gain)


def type_two_loop(kvco, icp, r1, c1, c2, r3, c3, ctune, ndiv=NDIV):
    """Open-loop gain of the pump, third-order filter and oscillator, kvco in Hz/V."""
    for name, value in (("kvco", kvco), ("icp", icp), ("r1", r1), ("c1", c1), ("c2", c2),
                        ("r3", r3), ("c3", c3), ("ctune", ctune)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} must be a positive number, not {value!r}")

    def open_loop(freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        y_in = s * c2 + 1 / (r1 + 1 / (s * c1))
        z_branch = r3 + 1 / (s * (c3 + ctune))
        z_in = 1 / (y_in + 1 / z_branch)
        transimpedance = z_in / (1 + r3 * s * (c3 + ctune))
        return icp * transimpedance * kvco / (ndiv * s)
    return open_loop


# ------------------------------------------------------------------------------
# Impulse sensitivity and oscillator phase noise
# ------------------------------------------------------------------------------

def isf_from_edges(plain, kicked, kick_times, charge, settle_cycles=SETTLE_CYCLES):
    """Phase of each kick in the cycle and the phase step it leaves per unit charge.

    plain and kicked are the rising zero crossings of the tank's differential
    voltage without and with kicks. A kick's step is the mean phase over the
    settled cycles after it, less that after the kick before. Phases are in
    radians after the plain run's rising crossing; a positive step is an
    earlier edge.
    """
    plain = measure._edges(plain, "plain run edges", 8)
    kicked = measure._edges(kicked, "kicked run edges", 8)
    kick_times = measure._edges(kick_times, "kick times", 1)
    charge = measure._scalar(charge, "kick charge")
    if charge == 0:
        raise NoiseError("the kick charge is zero")
    count = min(plain.size, kicked.size)
    if abs(plain.size - kicked.size) > 1:
        raise NoiseError(f"{plain.size} plain and {kicked.size} kicked edges")
    plain, kicked = plain[:count], kicked[:count]
    period = float(np.median(np.diff(plain)))
    if np.any(np.abs(kicked - plain) > 0.25 * period):
        raise NoiseError("the kicked run drifts by more than a quarter period from the plain one")
    phase = -2 * math.pi * (kicked - plain) / period

    bounds = np.concatenate((kick_times, [plain[-1] + 0.5 * period]))
    before = (plain > kick_times[0] - (settle_cycles + 3) * period) & (plain < kick_times[0])
    if not np.any(before):
        raise NoiseError("no edges before the first kick")
    last = float(np.mean(phase[before]))
    thetas, steps = [], []
    for k, kick in enumerate(kick_times):
        window = (plain > kick + settle_cycles * period) & (plain < bounds[k + 1])
        if not np.any(window):
            raise NoiseError(f"no settled edges after kick {k}")
        settled = float(np.mean(phase[window]))
        steps.append(settled - last)
        last = settled
        if kick < plain[0]:
            raise NoiseError(f"kick {k} comes before the first edge")
        previous = plain[np.searchsorted(plain, kick) - 1]
        thetas.append(2 * math.pi * ((kick - previous) / period % 1.0))
    return np.array(thetas), np.array(steps) / charge


def combine_isf(positive, negative):
    """Sensitivity from kicks of either sign and its numerical spread.

    Each input is the phase step per charge against the plain run. The
    true response changes sign with the charge and the integration's error
    does not, so their half sum is the sensitivity and their half difference
    the error, given as its rms over the sensitivity's rms.
    """
    positive = measure._vector(positive, "positive-kick sensitivity")
    negative = measure._vector(negative, "negative-kick sensitivity")
    if positive.size != negative.size:
        raise NoiseError(f"{positive.size} positive and {negative.size} negative kicks")
    sensitivity = 0.5 * (positive + negative)
    rms = math.sqrt(float(np.mean(sensitivity ** 2)))
    if rms == 0:
        raise NoiseError("the kicks left no phase step")
    spread = math.sqrt(float(np.mean((0.5 * (positive - negative)) ** 2))) / rms
    return sensitivity, spread


def periodic_interp(theta, thetas, values):
    order = np.argsort(thetas)
    thetas, values = np.asarray(thetas)[order], np.asarray(values)[order]
    return np.interp(np.mod(theta, 2 * math.pi), thetas, values, period=2 * math.pi)


def oscillator_ssb(freq, sensitivity, density_freq, densities, white_hz):
    """Oscillator phase noise from the impulse sensitivity and cyclostationary noise.

    sensitivity holds the phase step per charge (rad/C) at each bias point,
    and densities the tank's differential noise current (A^2/Hz, one-sided)
    at each bias point over density_freq. With s = Gamma/q_max,

        L(f) = [ <s^2 S_white> + <s sqrt(S_flicker(f))>^2 ] / (2 (2 pi f)^2)

    where the white part is read at white_hz and acts through the rms of the
    effective sensitivity, and the rest, slow against the cycle, acts through
    its mean. Averages run over the bias points, evenly spaced in the cycle.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    densities = np.atleast_2d(np.asarray(densities, dtype=float))
    if densities.shape[0] != sensitivity.size:
        raise NoiseError(f"{sensitivity.size} sensitivities but {densities.shape[0]} bias points")
    rows = [_curve(density_freq, row, "tank noise")[1] for row in densities]
    density_freq = np.asarray(density_freq, dtype=float)
    white = np.array([log_interp([white_hz], density_freq, row)[0] for row in rows])
    at = np.array([log_interp(freq, density_freq, row) for row in rows])
    flicker = np.maximum(at - white[:, None], 0.0)
    stationary = np.mean(sensitivity ** 2 * white)
    slow = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (stationary + slow) / (2 * (2 * math.pi * np.asarray(freq, dtype=float)) ** 2)


# ------------------------------------------------------------------------------
# Additive noise of clocked stages
# ------------------------------------------------------------------------------

def crossing_slope(time, signal):
    """Mean slope in V/s at the rising zero crossings, from the samples either side."""
    time, signal = measure._waveform(time, signal)
    below = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    if below.size < 3:
        raise NoiseError(f"{below.size} rising crossings, 3 needed for a slope")
    slopes = (signal[below + 1] - signal[below]) / (time[below + 1] - time[below])
    return float(np.mean(slopes[1:]))


def additive_timing_psd(noise_freq, noise_density, slope, edge_rate, gain=1.0):
    """White timing noise (s^2/Hz, one-sided) of edges sampled at edge_rate.

    The noise at the balanced point is referred back through gain to the node
    whose crossing slope is given. Sampling at each edge folds the noise
    around every multiple of edge_rate down to the band. Only the noise from
    edge_rate up is taken: a limiting stage does not realise its small-signal
    gain for slow noise, so the low-frequency part of the sweep is left out
    and the level at edge_rate stands in for it.
    """
    noise_freq, density = _curve(noise_freq, noise_density, "stage noise")
    if not (slope > 0 and edge_rate > 0 and gain > 0):
        raise NoiseError("slope, edge rate and gain must be positive")
    harmonics = np.arange(1, int(noise_freq[-1] // edge_rate) + 1) * edge_rate
    if harmonics.size == 0:
        raise NoiseError(f"the sweep ends below the edge rate {edge_rate:g} Hz")
    power = log_interp(harmonics, noise_freq, density ** 2)
    return (power[0] + 2 * float(np.sum(power))) / (gain * slope) ** 2


def gated_current_psd(freq, noise_freq, noise_density, duty, white_hz=PUMP_WHITE_HZ):
    """Low-frequency power density (A^2/Hz) of a noise current passed for duty of each period.

    Up to the white level at white_hz the noise counts with duty. The
    excess over it is slow against the pulse, so each pulse carries one
    sample of it and it counts with duty squared.
    """
    noise_freq, density = _curve(noise_freq, noise_density, "pump noise")
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty {duty!r} is outside 0 to 1")
    power = log_interp(freq, noise_freq, density ** 2)
    white = log_interp([white_hz], noise_freq, density ** 2)[0]
    return duty * np.minimum(power, white) + duty ** 2 * np.maximum(power - white, 0.0)


def wideband_jitter(noise_freq, noise_density, slope, edge_rate, gain=1.0):
    """Rms edge jitter from the noise above half the edge rate, for the budget's comparison."""
    noise_freq, density = _curve(noise_freq, noise_density, "stage noise")
    variance = integrate_density(noise_freq, density ** 2, edge_rate / 2, noise_freq[-1])
    return math.sqrt(variance) / (gain * slope)


# ------------------------------------------------------------------------------
# Feedback divider edges
# ------------------------------------------------------------------------------

def edge_jitter(noise_freq, noise_density, slew, low):
    """Rms jitter of one edge, the node's noise voltage over its slew at the crossing.

    The noise is integrated from low to the end of the sweep, and its level
    at low stands in for everything below. The node's slow noise at the
    frozen bias is set by its restoring conductance, which an edge of tens of
    picoseconds never settles to, so the rise below low is left out, as for
    the limiting chains.
    """
    noise_freq, density = _curve(noise_freq, noise_density, "edge noise")
    if not (math.isfinite(slew) and slew != 0):
        raise NoiseError(f"slew {slew!r} V/s is not a finite nonzero number")
    if not noise_freq[0] <= low < noise_freq[-1]:
        raise NoiseError(f"{low:g} Hz is outside the sweep's {noise_freq[0]:g} to "
                         f"{noise_freq[-1]:g} Hz")
    power = density ** 2
    variance = (log_interp([low], noise_freq, power)[0] * low
                + integrate_density(noise_freq, power, low, noise_freq[-1]))
    return math.sqrt(variance) / abs(slew)


def slew_at(time, signal, instant):
    """Slope in V/s of the samples either side of instant."""
    time, signal = measure._waveform(time, signal)
    index = int(np.searchsorted(time, instant, side="right"))
    if not 0 < index < time.size:
        raise NoiseError(f"{instant:.4e} s is outside the record")
    return float((signal[index] - signal[index - 1]) / (time[index] - time[index - 1]))


def chain_instants(time, signals, levels):
    """Crossing instants and slews of the edges that time the last rising edge of the chain.

    signals and levels run from the first stage to fb. From a rising
    crossing of the last signal back, each stage's edge is its last crossing,
    either way, before the edge it causes. The latest rising edge whose whole
    chain lies in the record is taken.
    """
    if len(signals) != len(levels) or not signals:
        raise NoiseError(f"{len(signals)} signals for {len(levels)} levels")
    found = [measure.crossings(time, signal, level, "both")
             for signal, level in zip(signals, levels)]
    ends = measure.crossings(time, signals[-1], levels[-1], "rise")
    for end in ends[::-1]:
        instants = [end]
        for crossings in found[-2::-1]:
            before = crossings[crossings < instants[0]]
            if before.size == 0:
                break
            instants.insert(0, float(before[-1]))
        else:
            slews = [slew_at(time, signal, instant)
                     for signal, instant in zip(signals, instants)]
            return np.array(instants), np.array(slews)
    raise NoiseError("no rising edge at the end of the chain with the whole chain before it")


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError("stage jitters must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _control(runs):
    """A control block that saves everything, as .noise needs."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "set numdgt=12", *runs, ".endc", ".end", ""]
    return "\n".join(lines)


def _without_control(text):
    return text[:text.index("\n.control")]


def kick_times(frequency):
    period = 1 / frequency
    return KICK_START + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) * period


def kick_source(times, current):
    """Current pulses that take charge from ln and put it into lp."""
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + KICK_EDGE:.6e} {current:.5e}",
                   f"{time + KICK_EDGE + KICK_WIDTH:.6e} {current:.5e}",
                   f"{time + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    return "ikick xosc.ln xosc.lp pwl(" + "\n+ ".join(points) + ")"


def oscillator_decks(includes, lock, frequency, charge=KICK_CHARGE):
    """Plain run and runs with kicks of either sign of the oscillator deck, doubled mode.

    The plain run carries the same pulse source at zero current. Its break
    points then give both runs the same time steps around each kick, because
    the integration's own phase error differs with the step by several
    percent of a kick's phase step.
    """
    times = kick_times(frequency)
    stop = times[-1] + (KICK_SPACING + 1) / frequency
    current = charge / (KICK_EDGE + KICK_WIDTH)

    def build(mode, vectors, run_stop, name, extra=""):
        text = _without_control(tune.deck(includes, lock.band, lock.vlock, mode, stop=run_stop))
        return text + "\n" + extra + "\n" + core.control(vectors, [
            f"tran {core.STEP:.4e} {run_stop:.6e} 0 {core.STEP:.4e}",
            f"wrdata {name}.txt " + " ".join(vectors)])

    return {"isf_plain": build(1, OSC_VECTORS + ["v(fb)"], stop, "isf_plain",
                               kick_source(times, 0.0)),
            "isf_positive": build(1, OSC_VECTORS, stop, "isf_positive",
                                  kick_source(times, current)),
            "isf_negative": build(1, OSC_VECTORS, stop, "isf_negative",
                                  kick_source(times, -current))}, times


def _block_header(title, includes, band, mode):
    return core.header(title, includes, band, mode) + "\n" + core.supplies()


def _noise_runs(output, source, low, high, name, per_decade=10):
    return [f"noise {output} {source} dec {per_decade} {low:.4e} {high:.4e}",
            "setplot previous", f"wrdata {name}.txt onoise_spectrum"]


def tank_deck(includes, lock, points):
    """The tank's noise current at each bias point of the cycle.

    lp and ln are held by sources that short them for AC, so the current in
    them is the noise current into the tank. The bases are held at their
    cycle voltages through 1 kH, which is open at every noise frequency.
    """
    first = points[0]
    lines = [_block_header("tank noise at the cycle's bias points", includes, lock.band, 1),
             f"vtune vtune 0 {lock.vlock:.5f}",
             "xbias vbt iref_cp vpreset vcc vdd 0 bias",
             "xcoil lp ln vcc 0 coil q=10",
             "xvco  lp ln vtune b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vbt vcc vdd 0 vco",
             "xbufdiv lp ln fdp fdn vbt vcc 0 vcobuf",
             "xbufdbl lp ln fxp fxn vbt vcc 0 vcobuf",
             f"vlp lp 0 dc {first[0]:.5f} ac 1", f"vln ln 0 dc {first[1]:.5f}",
             f"vb1 hold1 0 dc {first[2]:.5f}", f"vb2 hold2 0 dc {first[3]:.5f}",
             "lb1 hold1 xvco.base1 1k", "lb2 hold2 xvco.base2 1k",
             "* differential noise current (i(vlp) - i(vln)) / 2 as a voltage",
             "hlp half 0 vlp 0.5", "hln diff half vln -0.5"]
    runs = []
    for k, (lp, ln, base1, base2) in enumerate(points):
        runs += [f"alter vlp dc = {lp:.5f}", f"alter vln dc = {ln:.5f}",
                 f"alter vb1 dc = {base1:.5f}", f"alter vb2 dc = {base2:.5f}"]
        runs += _noise_runs("v(diff)", "vlp", SWEEP_LOW, SWEEP_HIGH, f"tank_{k:02d}")
    return "\n".join(lines) + "\n" + _control(runs)


def pump_deck(includes, vlock, up, down, analysis):
    """The pump with its bias cell, the output held at vlock, its current as a voltage."""
    high, low = "{vdd}", "0"
    lines = [_block_header(f"pump, up {int(up)} down {int(down)}", includes, 0, 1),
             "xbias vbt iref_cp vpreset vcc vdd 0 bias",
             "xcp   up up_b dn dn_b 0 iref_cp vpreset out vdd 0 cp",
             f"vup  up   0 {high if up else low}", f"vupb up_b 0 {low if up else high}",
             f"vdn  dn   0 {high if down else low}", f"vdnb dn_b 0 {low if down else high}",
             f"vhold hold 0 dc {vlock:.5f} ac 1", "vsense out hold 0",
             "hsense sense 0 vsense 1"]
    return "\n".join(lines) + "\n" + _control(analysis)


def filter_deck(includes, ctune):
    """The filter cell with the tuning node's capacitance, driven from a current source."""
    lines = [_block_header("filter resistor noise", includes, 0, 1),
             "xlpf in vtune 0 lpf", f"ctune vtune 0 {ctune:.4e}",
             "* DC path only, its current noise is negligible against the resistors'",
             "rdc in 0 1e12", "iin 0 in dc 0 ac 1"]
    return "\n".join(lines) + "\n" + _control(
        _noise_runs("v(vtune)", "iin", SWEEP_LOW, SWEEP_HIGH, "lpf"))


def additive_deck(includes, band, mode, outputs, carrier):
    """The doubler's vcobuf and the stages after it, at the balanced point where they cross."""
    lines = [_block_header(f"stage noise at the crossing, mode {mode}", includes, band, mode),
             "xbias vbt iref_cp vpreset vcc vdd 0 bias",
             "vlp lp 0 dc {vcc} ac 1", "vln ln 0 dc {vcc} ac 1 180",
             "xbufdbl lp ln fxp fxn vbt vcc 0 vcobuf",
             "xdbl fxp fxn dp dn mode mode_b t0 t1 t2 t3 t4",
             "+    oi0 oi1 oi2 oi3 oi4 oi5 oi6 oi7 oq0 oq1 oq2 oq3 oq4 oq5 oq6 oq7 hold_i hold_i_b hold_q hold_q_b",
             "+    vbt vcc vdd 0 doubler",
             "xbyp fxp fxn bp bn mode vbt vcc vdd 0 bypass",
             "xout dp dn bp bn mode out_p out_n vbt vcc vdd 0 outbuf",
             core.loads()]
    # gain from the tank's differential voltage, 2 V here, at the carrier
    runs = [f"ac lin 1 {carrier:.6e} {carrier:.6e}"]
    for name, output in outputs.items():
        difference = "v(" + output.replace(",", ") - v(") + ")"
        runs += [f"let gain_{name} = mag({difference}) / 2",
                 f"print gain_{name}"]
    for name, output in outputs.items():
        runs += _noise_runs(f"v({output})", "vlp", ADDITIVE_LOW, ADDITIVE_HIGH, name)
    return "\n".join(lines) + "\n" + _control(runs)


DOUBLED_OUTPUTS = {"add_limiter": "xdbl.lim_ip,xdbl.lim_in", "add_outbuf": "out_p,out_n"}
BYPASS_OUTPUTS = {"add_bypass": "out_p,out_n"}


def _internal_nodes(cells, cell, path):
    ports, lines = cells[cell]
    nodes = set()
    for fields in lines:
        plain = [word for word in fields[1:] if "=" not in word]
        child, nets = plain[-1], plain[:-1]
        nodes |= {path + net for net in nets if net not in ports and net not in ("0", "gnd")}
        if child in cells:
            nodes |= _internal_nodes(cells, child, f"{path}{fields[0]}.")
    return nodes


def divider_nodes(includes):
    """Nets and internal nodes of the divider's buffer, the divider and the PFD on fb."""
    cells = core.subcircuits(includes)
    nodes = list(DIVIDER_PORTS)
    for instance, cell in DIVIDER_CELLS:
        if cell not in cells:
            raise NoiseError(f"no subcircuit {cell} in the netlists")
        nodes += sorted(_internal_nodes(cells, cell, instance + "."))
    return nodes


def tank_drive(plain, window=DIVIDER_WINDOW):
    """Common mode, differential amplitude and frequency of the tank over the plain run's end."""
    time = plain["time"]
    late = time >= time[-1] - window
    difference = plain["v(xosc.lp)"] - plain["v(xosc.ln)"]
    edges = measure.crossings(time[late], difference[late], 0.0)
    if edges.size < 3:
        raise NoiseError("too few tank edges at the end of the plain run")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    middle = 0.5 * (plain["v(xosc.lp)"] + plain["v(xosc.ln)"])
    amplitude = math.sqrt(2 * float(np.mean(difference[late] ** 2))) / 2
    return float(np.mean(middle[late])), amplitude, frequency


def divider_tran_deck(includes, band, drive, nodes):
    """The divider with the PFD on fb, driven with the locked tank as a sine.

    drive is the tank's common mode, amplitude per side and frequency. The
    PFD's reference input follows fb through an ideal source, so that the PFD
    resets every cycle and loads fb as it does in lock.
    """
    middle, amplitude, frequency = drive
    lines = [_block_header("feedback divider from the locked tank", includes, band, 1),
             "xbias vbt iref_cp vpreset vcc vdd 0 bias",
             "xcp   0 vdd 0 vdd vdd iref_cp vpreset cpout vdd 0 cp",
             f"vlp lp 0 sin({middle:.6f}  {amplitude:.6f} {frequency:.7e})",
             f"vln ln 0 sin({middle:.6f} -{amplitude:.6f} {frequency:.7e})",
             "xbufdiv lp ln fdp fdn vbt vcc 0 vcobuf",
             "xfbdiv  fdp fdn fb f1g25 p0 p1 vbt vcc vdd 0 fbdiv",
             "xpfd    ref fb rst up up_b dn dn_b dirty_ref dirty_fb vdd 0 pfd",
             "eref    ref 0 fb 0 1",
             "vrst    rst 0 0",
             core.divider_start("xfbdiv.", "fb")]
    vectors = ["v(ref)", "v(lp)", "v(ln)"] + [f"v({node})" for node in nodes]
    return "\n".join(lines) + "\n" + core.control(vectors, [
        f"tran {core.STEP:.4e} {DIVIDER_STOP:.6e} {DIVIDER_STOP - DIVIDER_WINDOW:.6e} "
        f"{core.STEP:.4e}",
        "wrdata div_tran.txt " + " ".join(vectors)])


def divider_noise_deck(includes, band, nodes, held):
    """Noise at each edge node, with the divider path held at that edge's instant.

    held maps each stage of DIVIDER_EDGES to the voltages of lp, ln, ref and
    every node at its instant. Each node hangs on its voltage through
    DIVIDER_HOLD henry, which is open at every noise frequency, so the
    operating point is that of the transient at the instant. A run's quiet
    nodes go to ground through DIVIDER_GROUND farad.

    The E-TSPC nodes are dynamic and have no switching point of their own in
    DC. Held at the instant, mod_n shows the stationary noise of the device
    that discharges it into the node's own conductance and capacitance. An
    edge shorter than that time constant gathers less, so the figure is an
    upper bound.
    """
    lines = [_block_header("feedback divider noise at its edges", includes, band, 1),
             "xbias vbt iref_cp vpreset vcc vdd 0 bias",
             "vlp lp 0 dc 0", "vln ln 0 dc 0", "vref ref 0 dc 0", "vrst rst 0 0",
             "vnin nin 0 dc 0 ac 1",
             "xbufdiv lp ln fdp fdn vbt vcc 0 vcobuf",
             "xfbdiv  fdp fdn fb f1g25 p0 p1 vbt vcc vdd 0 fbdiv",
             "xpfd    ref fb rst up up_b dn dn_b dirty_ref dirty_fb vdd 0 pfd"]
    index = {node: k for k, node in enumerate(nodes)}
    for k, node in enumerate(nodes):
        lines += [f"vh{k} hold{k} 0 dc 0", f"lh{k} {node} hold{k} {DIVIDER_HOLD:g}"]
    quiet = sorted({node for _, _, nodes_quiet in DIVIDER_EDGES for node in nodes_quiet})
    for node in quiet:
        if node not in index:
            raise NoiseError(f"quiet node {node} is not a divider node")
        lines.append(f"cq{index[node]} {node} 0 1e-21")

    runs = []
    for stage, outputs, stage_quiet in DIVIDER_EDGES:
        values = held[stage]
        runs += [f"alter vlp dc = {values['lp']:.6f}", f"alter vln dc = {values['ln']:.6f}",
                 f"alter vref dc = {values['ref']:.6f}"]
        runs += [f"alter vh{k} dc = {values[node]:.6f}" for k, node in enumerate(nodes)]
        runs += [f"alter cq{index[node]} = {DIVIDER_GROUND:g}" for node in stage_quiet]
        runs += _noise_runs("v(" + ",".join(outputs) + ")", "vnin", ADDITIVE_LOW,
                            ADDITIVE_HIGH, f"div_{stage}")
        runs += [f"alter cq{index[node]} = 1e-21" for node in stage_quiet]
    return "\n".join(lines) + "\n" + _control(runs)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _spectrum(path):
    data = measure.read_wrdata(path, ["onoise_spectrum"])
    return data["time"], data["onoise_spectrum"]


def _run(run_dir, env, decks):
    """Every deck side by side, as many at once as the simulator slots allow."""
    spicerun.run(run_dir, env, decks)


def bias_points(data, period, count=BIAS_POINTS):
    """lp, ln and both bases at count evenly spaced phases of the last whole cycle."""
    time = data["time"]
    edges = measure.crossings(time, data["v(xosc.lp)"] - data["v(xosc.ln)"], 0.0)
    if edges.size < 3:
        raise NoiseError("too few oscillator edges for the bias points")
    start = edges[-2]
    instants = start + np.arange(count) * period / count
    names = ["v(xosc.lp)", "v(xosc.ln)", "v(xosc.xvco.base1)", "v(xosc.xvco.base2)"]
    return [tuple(float(np.interp(instant, time, data[name])) for name in names)
            for instant in instants]


def _rising(data, positive, negative):
    return measure.crossings(data["time"], data[positive] - data[negative], 0.0)


def _pump_current(run_dir, name):
    return spicerun.measured((run_dir / f"{name}.log").read_text(errors="replace"), "icp")


def _signal(data, outputs):
    names = [f"v({output})" for output in outputs]
    if len(names) == 2:
        return data[names[0]] - data[names[1]]
    return data[names[0]]


def divider_stages(run_dir, env, includes, band, nodes, low):
    """Edge jitter at fb of each stage of DIVIDER_EDGES, from div_tran.txt and noise runs.

    Returns stage -> figures, with the jitter in seconds.
    """
    vectors = ["v(ref)", "v(lp)", "v(ln)"] + [f"v({node})" for node in nodes]
    data = measure.read_wrdata(run_dir / "div_tran.txt", vectors)
    time = data["time"]
    signals, levels = [], []
    for _, outputs, _ in DIVIDER_EDGES:
        signal = _signal(data, outputs)
        signals.append(signal)
        levels.append(0.0 if len(outputs) == 2
                      else 0.5 * (float(np.min(signal)) + float(np.max(signal))))
    instants, slews = chain_instants(time, signals, levels)

    held = {}
    for (stage, _, _), instant in zip(DIVIDER_EDGES, instants):
        held[stage] = {name[2:-1]: float(np.interp(instant, time, data[name]))
                       for name in vectors}
        (run_dir / f"div_{stage}.txt").unlink(missing_ok=True)
    _run(run_dir, env, {"div_noise": divider_noise_deck(includes, band, nodes, held)})

    stages = {}
    for (stage, _, _), instant, slew, level in zip(DIVIDER_EDGES, instants, slews, levels):
        noise_freq, density = _spectrum(run_dir / f"div_{stage}.txt")
        stages[stage] = {"jitter_s": edge_jitter(noise_freq, density, slew, low),
                         "slew_v_per_s": float(slew), "instant_s": float(instant),
                         "level_v": level,
                         "density_at_low": float(log_interp([low], noise_freq, density)[0])}
    return stages


def jitter_estimates(run_dir, env, includes, lock, open_loop, vdd, ndiv=NDIV,
                     reference_hz=REFERENCE_HZ, pulse=PULSE, ctune=TRIAL_LOOP["ctune"],
                     icp=None, divider_jitter=None, charge=KICK_CHARGE):
    """Jitter estimates of both modes and the phase noise of each source.

    lock is a tune.Lock, open_loop(freq) the loop's complex open-loop gain
    and ctune the tuning node's capacitance for the filter's noise run. The
    pump current is measured unless icp is given. Returns jitter_ps (doubled
    mode at 2 * ndiv * reference_hz), jitter_bypass_ps, each source's
    contribution in fs for both modes, the phase-noise curves in dBc/Hz for
    the plot and the figures they rest on. Every figure is an estimate. The
    divider's edge jitter at fb comes from its own runs unless divider_jitter
    (seconds) is given.
    """
    run_dir = Path(run_dir)
    if not (vdd > 0 and ndiv >= 2 and reference_hz > 0 and 0 < pulse < 1 / reference_hz):
        raise NoiseError("vdd, ndiv, reference frequency or pulse out of range")
    for name in ("band", "vlock", "kvco"):
        if not math.isfinite(getattr(lock, name)):
            raise NoiseError(f"the lock's {name} is not known")
    if not lock.kvco > 0:
        raise NoiseError(f"no positive tuning gain in the lock: {lock.kvco!r}")
    if not 0 < lock.vlock < vdd:
        raise NoiseError(f"lock voltage {lock.vlock:.3f} V is outside the pump's range")
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    oscillator_hz = ndiv * reference_hz
    freq = analysis_grid()
    gain = np.asarray(open_loop(freq), dtype=complex)
    if gain.shape != freq.shape:
        raise NoiseError("open_loop does not return one gain per frequency")
    low_pass, high_pass = loop_shapes(gain)
    low2, high2 = np.abs(low_pass) ** 2, np.abs(high_pass) ** 2

    # oscillator runs, plain and with kicks of either sign
    decks, times = oscillator_decks(includes, lock, oscillator_hz, charge)
    _run(run_dir, env, decks)
    plain = measure.read_wrdata(run_dir / "isf_plain.txt", OSC_VECTORS + ["v(fb)"])
    plain_edges = _rising(plain, "v(xosc.lp)", "v(xosc.ln)")
    plain_edges = plain_edges[plain_edges > KICK_START / 2]
    period = float(np.median(np.diff(plain_edges)))
    by_sign = {}
    for name, sign in (("isf_positive", 1), ("isf_negative", -1)):
        kicked = measure.read_wrdata(run_dir / f"{name}.txt", ["v(xosc.lp)", "v(xosc.ln)"])
        edges = _rising(kicked, "v(xosc.lp)", "v(xosc.ln)")
        by_sign[sign] = isf_from_edges(plain_edges, edges[edges > KICK_START / 2], times,
                                       sign * charge)
    thetas = by_sign[1][0]
    steps, spread = combine_isf(by_sign[1][1], by_sign[-1][1])
    if spread > ISF_SPREAD:
        raise NoiseError(f"the kicks of either sign disagree by {spread:.0%} of the sensitivity")
    points = bias_points(plain, period)

    # small-signal runs
    vlock = lock.vlock
    small = {}
    if divider_jitter is None:
        divider_path = divider_nodes(includes)
        (run_dir / "div_tran.txt").unlink(missing_ok=True)
        small["div_tran"] = divider_tran_deck(includes, lock.band, tank_drive(plain),
                                              divider_path)
    small |= {
        "tank": tank_deck(includes, lock, points),
        "pump_on": pump_deck(includes, vlock, True, True,
                             _noise_runs("v(sense)", "vhold", SWEEP_LOW, SWEEP_HIGH, "pump_on")),
        "pump_off": pump_deck(includes, vlock, False, False,
                              _noise_runs("v(sense)", "vhold", SWEEP_LOW, SWEEP_HIGH, "pump_off")),
        "lpf": filter_deck(includes, ctune),
        "add_doubled": additive_deck(includes, lock.band, 1, DOUBLED_OUTPUTS, oscillator_hz),
        "add_bypass_mode": additive_deck(includes, lock.band, 0, BYPASS_OUTPUTS, oscillator_hz),
        "pump_up": pump_deck(includes, vlock, True, False,
                             ["op", "let icp = i(vsense)", "print icp"]),
        "pump_down": pump_deck(includes, vlock, False, True,
                               ["op", "let icp = -i(vsense)", "print icp"])}
    _run(run_dir, env, small)

    # pump current
    icp_up, icp_down = _pump_current(run_dir, "pump_up"), _pump_current(run_dir, "pump_down")
    if icp is None:
        if not (icp_up > 0 and icp_down > 0):
            raise NoiseError(f"pump currents {icp_up:.3e} and {icp_down:.3e} A are not positive")
        icp = 0.5 * (icp_up + icp_down)

    # reference, at the oscillator
    curves5 = {"reference": reference_ssb(freq) * ndiv ** 2 * low2}

    # pump, both switches on for the pulse and off for the rest
    # The mirror's noise below some 30 MHz is constant over each 0.2 ns pulse,
    # so it counts with the on-fraction squared, and only the white floor with
    # the on-fraction.
    on_freq, on_density = _spectrum(run_dir / "pump_on.txt")
    off_freq, off_density = _spectrum(run_dir / "pump_off.txt")
    duty = pulse * reference_hz
    current = (gated_current_psd(freq, on_freq, on_density, duty)
               + gated_current_psd(freq, off_freq, off_density, 1 - duty))
    curves5["pump"] = current * (2 * math.pi / icp) ** 2 * ndiv ** 2 * low2 / 2

    # filter resistors through the oscillator's gain
    lpf_freq, lpf_density = _spectrum(run_dir / "lpf.txt")
    curves5["filter"] = log_interp(freq, lpf_freq, lpf_density ** 2) * (lock.kvco / freq) ** 2 \
        * high2 / 2

    # oscillator
    tank = [_spectrum(run_dir / f"tank_{k:02d}.txt") for k in range(len(points))]
    tank_freq = tank[0][0]
    bias_thetas = 2 * math.pi * np.arange(len(points)) / len(points)
    sensitivity = periodic_interp(bias_thetas, thetas, steps)
    free = oscillator_ssb(freq, sensitivity, tank_freq,
                          np.array([row[1] ** 2 for row in tank]), 1 / period)
    curves5["oscillator"] = free * high2

    # divider edge jitter at fb, white
    divider, basis = {}, dict(BASIS)
    if divider_jitter is None:
        divider = divider_stages(run_dir, env, includes, lock.band, divider_path,
                                 reference_hz / 2)
        divider_jitter = root_sum_square(stage["jitter_s"] for stage in divider.values())
    elif math.isfinite(divider_jitter) and divider_jitter >= 0:
        basis["divider"] = "given"
    else:
        raise NoiseError(f"divider jitter {divider_jitter!r} s is not a number")
    divider_timing = 2 * divider_jitter ** 2 / reference_hz
    curves5["divider"] = (2 * math.pi * oscillator_hz) ** 2 * divider_timing * low2 / 2

    # stages after the oscillator
    # The doubler's limiter and the bypass chain are referred to the tank
    # through their gain at the carrier; the XOR's gain from the limiters is
    # zero at the balanced point, so the output stage takes its own slope.
    doubled_hz, bypass_hz = 2 * oscillator_hz, oscillator_hz
    slopes = {"tank": crossing_slope(plain["time"], plain["v(xosc.lp)"] - plain["v(xosc.ln)"]),
              "outbuf": crossing_slope(plain["time"], plain["v(out_p)"] - plain["v(out_n)"])}
    logs = {name: (run_dir / f"{name}.log").read_text(errors="replace")
            for name in ("add_doubled", "add_bypass_mode")}
    gains = {"add_limiter": spicerun.measured(logs["add_doubled"], "gain_add_limiter"),
             "add_bypass": spicerun.measured(logs["add_bypass_mode"], "gain_add_bypass")}
    stages = {"doubler": ("add_limiter", slopes["tank"], gains["add_limiter"], doubled_hz),
              "outbuf": ("add_outbuf", slopes["outbuf"], 1.0, doubled_hz),
              "bypass": ("add_bypass", slopes["tank"], gains["add_bypass"], bypass_hz)}
    additive, wideband = {}, {}
    for source, (name, slope, gain_at, edge_rate) in stages.items():
        noise_freq, density = _spectrum(run_dir / f"{name}.txt")
        timing = additive_timing_psd(noise_freq, density, slope, edge_rate, gain_at)
        additive[source] = np.full(freq.shape, (2 * math.pi * edge_rate) ** 2 * timing / 2)
        wideband[source] = wideband_jitter(noise_freq, density, slope, edge_rate, gain_at)

    # both modes at their output carriers
    doubled = {source: 4 * curve for source, curve in curves5.items()}
    doubled["doubler"] = additive["doubler"]
    doubled["outbuf"] = additive["outbuf"]
    bypassed = dict(curves5)
    bypassed["bypass"] = additive["bypass"]

    def budget(curves, carrier):
        parts = {source: jitter_seconds(freq, curve, carrier) * 1e15
                 for source, curve in curves.items()}
        total = jitter_seconds(freq, sum(curves.values()), carrier) * 1e12
        return total, parts

    jitter, parts = budget(doubled, doubled_hz)
    jitter_bypass, parts_bypass = budget(bypassed, bypass_hz)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (spent.ru_utime - start_cpu.ru_utime) + (spent.ru_stime - start_cpu.ru_stime)

    def decibels(curves):
        return {source: (10 * np.log10(np.maximum(curve, 1e-30))).tolist()
                for source, curve in curves.items()}

    return {
        "estimate": True,
        "basis": basis,
        "jitter_ps": jitter,
        "jitter_bypass_ps": jitter_bypass,
        "contributions_fs": parts,
        "contributions_bypass_fs": parts_bypass,
        "wideband_fs": {source: value * 1e15 for source, value in wideband.items()},
        "curves": {"freq_hz": freq.tolist(), "doubled_dbc": decibels(doubled),
                   "bypass_dbc": decibels(bypassed)},
        "oscillator_dbc_1mhz": float(10 * np.log10(log_interp([1e6], freq, free)[0])),
        "isf": {"theta_rad": thetas.tolist(), "rad_per_coulomb": steps.tolist(),
                "spread": spread},
        "icp_up": icp_up, "icp_down": icp_down, "icp": icp,
        "slopes_v_per_s": slopes,
        "divider_fs": divider_jitter * 1e15,
        "divider_stages": divider,
        "gains": gains,
        "period_s": period,
        "cpu_s": cpu,
    }


# ------------------------------------------------------------------------------
# Trial runs
# ------------------------------------------------------------------------------

def _header_param(header, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", Path(header).read_text(), re.M)
    if not match:
        raise NoiseError(f"{header} sets no {name}")
    return float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter estimates from one corner's runs.")
    parser.add_argument("--run-dir", required=True, type=Path)
    parser.add_argument("--header", required=True, type=Path)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vlock", type=float)
    parser.add_argument("--kvco", type=float, help="Hz/V")
    parser.add_argument("--params", type=Path, help="model parameters (JSON) for the open loop")
    arguments = parser.parse_args(argv)

    arguments.run_dir.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_DIR=str(arguments.run_dir.resolve()),
                      SIGNOFF_HEADER=str(arguments.header.resolve()),
                      SIGNOFF_NETLIST=str(arguments.netlist.resolve()), PDK="ihp-sg13g2")
    run_dir, includes, env = core.environment()
    vdd = _header_param(arguments.header, "vdd")

    given = (arguments.band, arguments.vlock, arguments.kvco)
    if all(value is not None for value in given):
        lock = tune.Lock(band=arguments.band, vpreset=float("nan"), vlock=arguments.vlock,
                         f_preset=float("nan"), kvco=arguments.kvco)
    elif any(value is not None for value in given):
        raise NoiseError("give band, vlock and kvco together, or none of them")
    else:
        lock = tune.find_lock(run_dir, env, includes, NDIV * REFERENCE_HZ)

    if arguments.params:
        from windoubler import model
        params = model.Params.load(arguments.params)
        ctune = params.ctune
        loop = f"model parameters {arguments.params}"

        def open_loop(freq):
            return model.open_loop(freq, params, lock.vlock)
    else:
        ctune = TRIAL_LOOP["ctune"]
        open_loop = type_two_loop(lock.kvco, ndiv=NDIV, **TRIAL_LOOP)
        loop = "trial loop, Icp 600 uA, R1 2.98 k, C1 128.7 p, C2 1.33 p, R3 895, C3 0.65 p"

    result = jitter_estimates(run_dir, env, includes, lock, open_loop, vdd, ctune=ctune)
    result["run"] = str(arguments.run_dir)
    result["loop"] = loop
    result["lock"] = {"band": lock.band, "vlock": lock.vlock, "kvco": lock.kvco}
    (run_dir / "noise.json").write_text(json.dumps(result, indent=1) + "\n")

    print("noise: estimates from .noise runs and the impulse sensitivity, schematic; the "
          "divider's edge jitter at fb from .noise at each edge's instant of its transient",
          file=sys.stderr)
    print(f"band = {lock.band}")
    print(f"vlock = {lock.vlock:.4f}")
    print(f"kvco_mhz_per_v = {lock.kvco / 1e6:.1f}")
    print(f"icp_ua = {result['icp'] * 1e6:.1f}")
    print(f"osc_dbc_1mhz = {result['oscillator_dbc_1mhz']:.1f}")
    print(f"isf_spread_pct = {result['isf']['spread'] * 100:.1f}")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    print(f"jitter_bypass_ps = {result['jitter_bypass_ps']:.4f}")
    for source, value in result["contributions_fs"].items():
        print(f"fs_{source} = {value:.2f}")
    for source, value in result["contributions_bypass_fs"].items():
        print(f"fs_bypass_{source} = {value:.2f}")
    for source, value in result["wideband_fs"].items():
        print(f"wideband_fs_{source} = {value:.2f}")
    print(f"divider_at_fb_fs = {result['divider_fs']:.1f}")
    for stage, figures in result["divider_stages"].items():
        print(f"divider_at_fb_fs_{stage} = {figures['jitter_s'] * 1e15:.1f}")
    print(f"cpu_s = {result['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, measure.MeasureError, spicerun.RunError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
