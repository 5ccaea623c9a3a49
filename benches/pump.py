#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pump.py    Current match, reference spur and preset release
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import core, measure, pumpcurve, spicerun, tune  # noqa: E402

import numpy as np  # noqa: E402

BAND = 16
SPAN = 0.08
STEP = "10p"
PERIOD = core.REFERENCE_PERIOD
FIRST = 20e-9
SETTLE = 100e-9
SPUR_PERIODS = 20
SKEW = 200e-12
RELEASE = 60e-9
AFTER_RELEASE = 20e-9
DOUBLING_DB = 6.02

VECTORS = ["v(vtune)", "v(cpout)", "v(ref)", "v(fb)"]

# vtune range for the current match at each corner. The model bench reaches
# 0.198 to 0.562 V at tt, 0.361 to 0.538 V at slow and 0.311 to 0.482 V at fast
# over calibration at -40 C and a swing to 125 C. The ends leave room for a
# re-centred tuning curve, most of it at the bottom.
MATCH_RANGE = {"tt": (0.15, 0.65), "slow": (0.20, 0.60), "fast": (0.15, 0.60)}
MATCH_STEP = 0.05


# ---------------------------------------------------------------- deck
# Reference and feedback come from kit inverters. The oscillator cell, running
# on its coil, loads vtune with its varactor as in the core.

def deck(title, includes, vstart, skew, release, stop, name):
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + [
        ".include spice/core.sp", ".include benches/controls.inc", f".param band = {BAND}",
        ".param mode = 1", "",
        "vcc   vcc    0 {vcc}", "vdd   vdd    0 {vdd}",
        f"vrefin refin 0 pulse({{vdd}} 0 {FIRST:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})",
        f"vfbin  fbin  0 pulse({{vdd}} 0 {FIRST + skew:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})",
        "xrefdrv ref refin vdd 0 sg13g2_inv_2",
        "xfbdrv  fb  fbin  vdd 0 sg13g2_inv_2",
        "vrst  pfd_rst 0 0",
        core.release("pre", "preset", release), "",
        "xbias  vbt iref_cp vpreset vcc vdd 0 bias",
        "xphase ref fb pfd_rst preset iref_cp vpreset cpout vtune dirty_ref dirty_fb vdd 0 phase",
        "xcoil  lp ln vcc 0 coil q=10",
        "xvco   lp ln vtune b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vbt vcc vdd 0 vco",
        core.filter_start(vstart, path=""),
        core.control(VECTORS, [f"tran {STEP} {stop:.6e} 0 {STEP}",
                               f"wrdata {name}.txt " + " ".join(VECTORS)])]
    return "\n".join(lines)


def match(run_dir, env, includes):
    """UP and DN currents over the corner's vtune range, printed point by point."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in MATCH_RANGE:
        raise measure.MeasureError(f"no vtune range for corner {corner!r}")
    low, high = MATCH_RANGE[corner]
    vtune, up, down = pumpcurve.currents(run_dir, env, includes, low, high, MATCH_STEP)
    mismatch = pumpcurve.mismatch_pct(up, down)
    for volt, current_up, current_down, error in zip(vtune, up, down, mismatch):
        tag = f"{round(volt * 100):03d}"
        print(f"up_ua_{tag} = {current_up * 1e6:.2f}")
        print(f"dn_ua_{tag} = {current_down * 1e6:.2f}")
        print(f"mismatch_pct_{tag} = {error:.3f}")
    print(f"match_low_v = {vtune[0]:.3f}")
    print(f"match_high_v = {vtune[-1]:.3f}")
    print(f"match_worst_pct = {np.max(np.abs(mismatch)):.3f}")


def main():
    run_dir, includes, env = core.environment()

    # static match over the reachable vtune range
    match(run_dir, env, includes)

    # oscillator gain at vpreset, band 16
    first = tune.measure_runs(run_dir, env, includes, [(BAND, 0.45)])
    (_, vpreset), = first.values()
    points = [(BAND, vpreset - SPAN), (BAND, vpreset + SPAN)]
    found = tune.measure_runs(run_dir, env, includes, points)
    kvco = (found[points[1]][0] - found[points[0]][0]) / (2 * SPAN)

    # lock, a lead and a lag, and a preset release with the pump running
    stop = SETTLE + SPUR_PERIODS * PERIOD + FIRST
    runs = {"lock": (0.0, FIRST - 2e-9, stop),
            "lead": (SKEW, FIRST - 2e-9, FIRST + 10 * PERIOD),
            "lag": (-SKEW, FIRST - 2e-9, FIRST + 10 * PERIOD),
            "release": (0.0, RELEASE, RELEASE + AFTER_RELEASE + 1e-9)}
    decks = {}
    for name, (skew, release, end) in runs.items():
        decks[name] = deck(f"pump, {name}", includes, vpreset, skew, release, end, name)
    spicerun.run(run_dir, env, decks)
    data = {name: measure.read_wrdata(run_dir / f"{name}.txt", VECTORS) for name in runs}

    lock = data["lock"]
    amplitude = measure.tone_amplitude(lock["time"], lock["v(vtune)"], SETTLE + FIRST,
                                       SPUR_PERIODS, 1 / PERIOD)
    spur = measure.fm_sideband_dbc(amplitude, kvco, 1 / PERIOD) + DOUBLING_DB

    def final(name):
        return float(data[name]["v(vtune)"][-1])

    sign_ok = int(final("lead") > final("lag") and final("lead") > vpreset > final("lag"))
    release = data["release"]
    before = float(np.interp(RELEASE - 1e-9, release["time"], release["v(vtune)"]))
    after = float(np.interp(RELEASE + AFTER_RELEASE, release["time"], release["v(vtune)"]))
    seconds, points_run = spicerun.cpu((run_dir / "lock.log").read_text())

    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"sign_ok = {sign_ok}")
    print(f"lead_mv = {(final('lead') - vpreset) * 1e3:.3f}")
    print(f"lag_mv = {(final('lag') - vpreset) * 1e3:.3f}")
    print(f"release_step_mv = {abs(after - before) * 1e3:.3f}")
    print(f"ms_per_point = {1e3 * seconds / points_run:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.RunError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
