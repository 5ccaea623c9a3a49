#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    Model parameters, loop figures, lock time and jitter
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import blocks, core, cosim, measure, model, noise, slots, spicerun  # noqa: E402

import numpy as np  # noqa: E402

TARGET = blocks.FREF * blocks.NDIV
TEMP_LOW = -40.0
TEMP_HIGH = 125.0
SETTLE_TIME = 8e-6
RAMP_TIME = 20e-6
TRACE_STEP = 1e-3
REFERENCES = (244e6, 250e6, 256e6)
FREQ = np.logspace(4, 9, 1501)


# ---------------------------------------------------------------- band search
# As the logic does it: successive approximation at vpreset, then the closest
# of the result and its two neighbours.

def band_search(params, temp_c):
    code = 0
    for bit in reversed(range(model.BITS)):
        trial = code | (1 << bit)
        if params.frequency(trial, params.vpreset, temp_c) > TARGET:
            code = trial
    candidates = [band for band in (code - 1, code, code + 1) if 0 <= band < model.BANDS]
    return min(candidates, key=lambda band: abs(params.frequency(band, params.vpreset, temp_c)
                                                - TARGET))


# ---------------------------------------------------------------- temperature swing

def swing(params, start_temp, end_temp):
    """(vtune, temp) along a lock at start_temp, a ramp to end_temp and back.

    The band is chosen at start_temp with vtune held at vpreset, and the loop
    is then released from vpreset. vtune is read at every reference cycle
    and kept in 1 mV bins, each with the coldest and hottest temperature at
    which it was reached.
    """
    band = band_search(params, start_temp)
    loop = model.Loop(params, band, params.vpreset, temp_c=start_temp)
    period = 1.0 / params.fref
    bins = {}
    legs = [(SETTLE_TIME, start_temp, start_temp), (RAMP_TIME, start_temp, end_temp),
            (RAMP_TIME, end_temp, start_temp)]
    now = 0.0
    for length, first, last in legs:
        steps = int(round(length / period))
        for k in range(steps):
            loop.temp_c = first + (last - first) * (k + 1) / steps
            now += period
            loop.run_until(now)
            key = round(loop.vtune / TRACE_STEP)
            low, high = bins.get(key, (loop.temp_c, loop.temp_c))
            bins[key] = (min(low, loop.temp_c), max(high, loop.temp_c))
    trace = [(key * TRACE_STEP, temp) for key, temps in sorted(bins.items())
             for temp in sorted(set(temps))]
    return band, trace


def loop_spread(params, band, trace):
    """Unity-gain frequency, margin and -3 dB point at each point of the trace."""
    figures = []
    for vtune, temp in trace:
        gain = model.open_loop(FREQ, params, vtune, band=band, temp_c=temp)
        figures.append(model.loop_figures(FREQ, gain))
    return np.array(figures)


# ---------------------------------------------------------------- bench

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write-params", type=Path, help="write the corner's Params as JSON")
    parser.add_argument("--loop-only", action="store_true",
                        help="stop after the loop figures: no lock time or jitter")
    args = parser.parse_args()

    run_dir, includes, env = core.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]

    # parameters from block runs, the loop bench's where it runs the same circuits
    folder = blocks.loop_folder(run_dir)
    if folder is None:
        print("model: block runs made by this bench", file=sys.stderr)
        with slots.level(slots.SHARED):
            found = blocks.collect(run_dir, env, includes, vdd, temp)
    else:
        print(f"model: block runs taken from the loop bench at this corner ({folder.name}), "
              "which holds the same cells and header", file=sys.stderr)
        found = blocks.from_loop(folder)
    params = found.params
    print(f"model: parameters from oscillator, PFD, pump, filter and divider runs at {corner}; "
          "pump and PFD on the MMD's own feedback edge", file=sys.stderr)
    print(f"model: bands measured {found.bands_measured}, the others from a fit of 1/f^2 "
          f"on the bank bits", file=sys.stderr)
    print(f"band = {found.lock.band}")
    print(f"vpreset = {params.vpreset:.4f}")
    print(f"vlock = {found.lock.vlock:.4f}")
    print(f"kvco_mhz_per_v = {found.lock.kvco / 1e6:.1f}")
    print(f"kvco_curve_mhz_per_v = {params.kvco(found.lock.band, found.lock.vlock) / 1e6:.1f}")
    print(f"curve_points = {len(params.tune_volts)}")
    print(f"bank_fit_error_mhz = {found.bank_residual / 1e6:.2f}")
    print(f"bank_low_ghz = {min(params.bank_hz) / 1e9:.4f}")
    print(f"bank_high_ghz = {max(params.bank_hz) / 1e9:.4f}")
    print(f"drift_ppm_per_k = {params.drift_ppm_per_k:.2f}")
    print(f"icp_up_ua = {params.icp_up * 1e6:.1f}")
    print(f"icp_dn_ua = {params.icp_dn * 1e6:.1f}")
    print(f"min_pulse_ps = {params.min_pulse_s * 1e12:.1f}")
    print(f"window_ref_ps = {params.window_ref_s * 1e12:.1f}")
    print(f"window_fb_ps = {params.window_fb_s * 1e12:.1f}")
    print(f"pfd_static_ps = {found.runs['phase']['static_s'] * 1e12:.2f}")
    print(f"pfd_static_inverter_ps = {found.runs['phase_inverter']['static_s'] * 1e12:.2f}")
    print(f"r1_ohm = {params.r1:.1f}")
    print(f"c1_pf = {params.c1 * 1e12:.2f}")
    print(f"c2_pf = {params.c2 * 1e12:.3f}")
    print(f"r3_ohm = {params.r3:.1f}")
    print(f"c3_pf = {params.c3 * 1e12:.3f}")
    print(f"ctune_pf = {params.ctune * 1e12:.3f}")
    print(f"divider_delay_ps = {params.divider_delay_s * 1e12:.1f}")
    if args.write_params:
        command = (f"python3 benches/model.py --write-params {args.write_params} "
                   f"(corner {corner}, block runs through the sign-off header and netlist)")
        params.save(args.write_params, command)

    # bandwidth and margin over calibration and a full temperature swing
    traces = [swing(params, TEMP_LOW, TEMP_HIGH), swing(params, TEMP_HIGH, TEMP_LOW)]
    spread = np.vstack([loop_spread(params, band, trace) for band, trace in traces])
    volts = [vtune for _, trace in traces for vtune, _ in trace]
    print("model: bw, pm and f3db from the model's open loop at every vtune of a lock at "
          f"{TEMP_LOW:g} C, a ramp to {TEMP_HIGH:g} C and back, and the reverse", file=sys.stderr)
    print(f"bands_swing = {traces[0][0]}")
    print(f"bands_swing_hot = {traces[1][0]}")
    print(f"vtune_swing_min = {min(volts):.4f}")
    print(f"vtune_swing_max = {max(volts):.4f}")
    print(f"bw_min_mhz = {spread[:, 0].min() / 1e6:.3f}")
    print(f"bw_max_mhz = {spread[:, 0].max() / 1e6:.3f}")
    print(f"pm_min_deg = {spread[:, 1].min():.2f}")
    print(f"f3db_min_mhz = {spread[:, 2].min() / 1e6:.3f}")
    print(f"f3db_max_mhz = {spread[:, 2].max() / 1e6:.3f}")
    at_lock = model.loop_figures(FREQ, model.open_loop(FREQ, params, found.lock.vlock))
    print(f"bw_lock_mhz = {at_lock[0] / 1e6:.3f}")
    print(f"pm_lock_deg = {at_lock[1]:.2f}")
    print(f"f3db_mhz = {at_lock[2] / 1e6:.3f}")

    if args.loop_only:
        print("model: lock time and jitter left out (--loop-only)", file=sys.stderr)
        return

    # The lock-time runs and the noise runs are independent, so they run side by side.
    with ThreadPoolExecutor(2) as pool:
        locking = pool.submit(lock_figures, run_dir, params)
        jitter = pool.submit(noise.jitter_estimates, run_dir, env, includes, found.lock,
                             lambda freq: model.open_loop(freq, params, found.lock.vlock),
                             vdd, ctune=params.ctune)
        lock_s = locking.result()
        estimates = jitter.result()

    print("model: lock_us from the logic (Icarus, cocotb) around the model, worst of "
          f"{', '.join(f'{fref / 1e6:g}' for fref in REFERENCES)} MHz", file=sys.stderr)
    print(f"lock_us = {lock_s[1] * 1e6:.3f}")
    print(f"lock_bypass_us = {lock_s[0] * 1e6:.3f}")

    print("model: jitter_ps is an estimate from .noise runs and the oscillator's impulse "
          "sensitivity, with the model's open loop", file=sys.stderr)
    print(f"jitter_ps = {estimates['jitter_ps']:.4f}")
    print(f"jitter_bypass_ps = {estimates['jitter_bypass_ps']:.4f}")


# ---------------------------------------------------------------- lock time

def lock_figures(run_dir, params):
    """Worst lock time of each mode over the references, logic around the model."""
    return {mode: max(cosim.lock_time(params, fref, mode, run_dir=run_dir)
                      for fref in REFERENCES) for mode in (1, 0)}


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.RunError, model.ModelError, cosim.CosimError,
            noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
