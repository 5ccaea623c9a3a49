#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lpf_loop.py    Open loop from the filter's measured transimpedance
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

ICP     = 600e-6
NDIV    = 20
FREF    = 250e6
KVCO    = 150e6
STEP    = 50e-12
DRIFT   = 2e-12
CYCLES  = 100
CORNERS = ("tt", "slow", "fast")
SPREADS = (0.85, 1.0, 1.15)
GATES   = (3000,)


def read_bench(path):
    data  = np.loadtxt(path)
    freq  = data[:, 0]
    zt    = data[:, 1] + 1j * data[:, 2]
    gates = [data[:, 4 + 3 * k] + 1j * data[:, 5 + 3 * k] for k in range(5)]
    return freq, zt, gates


def crossing(freq, values, level):
    below = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if len(below) == 0:
        return None
    i = below[-1]
    x = np.log(values[i] / level) / np.log(values[i] / values[i + 1])
    return freq[i] * (freq[i + 1] / freq[i]) ** x, i, x


def settling(freq, gain, span=8e-6, points=2**15):
    # Phase error after a reference phase step, from the open loop by inverse
    # FFT. Below the bench's first point the loop is taken as a double integrator.
    step_f = 1 / span
    grid   = np.arange(points // 2 + 1) * step_f
    grid[0] = step_f * 1e-3
    magnitude = np.interp(np.log(grid), np.log(freq), np.log(np.abs(gain)))
    phase     = np.interp(np.log(grid), np.log(freq), np.unwrap(np.angle(gain)))
    low = grid < freq[0]
    magnitude[low] = np.log(np.abs(gain[0])) + 2 * np.log(freq[0] / grid[low])
    loop  = np.exp(magnitude + 1j * phase)
    error = STEP / (1 + loop) / (2j * np.pi * grid)
    high  = grid > freq[-1]
    error[high] = STEP / (2j * np.pi * grid[high])
    error[0] = 0

    trace = np.fft.irfft(error, points) * points * step_f
    trace = trace[: points // 2]
    dt    = span / points
    width = int(round(CYCLES / FREF / dt))
    window = sliding_window_view(trace, width + 1)
    drift = window.max(axis=1) - window.min(axis=1)
    late  = np.nonzero(drift >= DRIFT)[0]
    return (late[-1] + 1 + width) * dt if len(late) else width * dt


def loop_figures(freq, zt, kvco, tuning):
    gain = ICP * zt * kvco * tuning / (NDIV * 2j * np.pi * freq)
    unity = crossing(freq, np.abs(gain), 1.0)
    if unity is None:
        return None
    fc, i, x = unity
    phase  = np.unwrap(np.angle(gain)) * 180 / np.pi
    margin = 180 + phase[i] + x * (phase[i + 1] - phase[i])

    closed = crossing(freq, np.abs(gain / (1 + gain)), 1 / np.sqrt(2))
    f3db = closed[0] if closed is not None else np.nan
    return fc, margin, f3db, settling(freq, gain)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="folder holding lpf_z_CORNER_RGATE.txt")
    parser.add_argument("--kvco", type=float, default=KVCO, help="nominal Kvco in Hz/V")
    args = parser.parse_args()

    failed = False
    print(f"Icp {ICP * 1e6:.0f} uA, N {NDIV}, Kvco {args.kvco / 1e6:.1f} MHz/V nominal")
    print("rgate  corner  kvco  fc_mhz  pm_deg  f3db_mhz  settle_us  pm_nolag_deg")
    for rgate in GATES:
        for corner in CORNERS:
            path = args.folder / f"lpf_z_{corner}_{rgate}.txt"
            if not path.exists():
                print(f"{rgate:5d}  {corner:6s}  no transimpedance file")
                failed = True
                continue
            freq, zt, gates = read_bench(path)

            for spread in SPREADS:
                kvco = args.kvco * spread

                # Each slice's gate follows vtune through its bias, and the slices
                # differ, so the slice that costs the most margin is reported.
                cases = [loop_figures(freq, zt, kvco, gate) for gate in gates]
                if any(case is None for case in cases):
                    print(f"{rgate:5d}  {corner:6s}  {spread:4.2f}  no unity-gain crossing")
                    failed = True
                    continue
                fc, margin, f3db, settle = min(cases, key=lambda case: case[1])
                bare = loop_figures(freq, zt, kvco, 1.0)
                print(f"{rgate:5d}  {corner:6s}  {spread:4.2f}  {fc / 1e6:6.3f}  {margin:6.1f}"
                      f"  {f3db / 1e6:8.3f}  {settle * 1e6:9.2f}  {bare[1]:12.1f}")

            zref = abs(np.interp(250e6, freq, zt.real) + 1j * np.interp(250e6, freq, zt.imag))
            print(f"{rgate:5d}  {corner:6s}  |Z| at 250 MHz {zref:.1f} ohm")

    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
