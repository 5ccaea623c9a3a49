#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    Closed loop from preset codes and a phase error
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import core, cycles, devices, measure, spicerun, tune  # noqa: E402

TARGET = 20 * 250e6
PHASE_STEP = 50e-12
FIND_AFTER = 8e-9
RELEASE_BEFORE = 1.5e-9
LOOP_CYCLES = 270
WINDOW = 100
TOLERANCE = 2e-12
START_WINDOW = 20e-9

VECTORS = ["v(ref)", "v(xcore.fb)", "v(xcore.xosc.lp)", "v(xcore.xosc.ln)",
           "v(xcore.vtune)", "i(vcc)", "i(vdd)"]
SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(lp)", "v(ln)", "v(vtune)"]


# ---------------------------------------------------------------- lock figures

def lock_figures(data, loop_path, tank_path, start, vdd):
    """Lock figures from the reference, feedback and tank waveforms of a closed-loop run."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb = measure.crossings(time, data[f"v({loop_path}fb)"], vdd / 2)
    osc = measure.crossings(time, data[f"v({tank_path}lp)"] - data[f"v({tank_path}ln)"], 0.0)
    ref = ref[ref >= start - core.REFERENCE_PERIOD / 4]
    return measure.lock_check(ref, fb, osc, ratio=20, window=WINDOW, tolerance=TOLERANCE), osc


# ---------------------------------------------------------------- whole transistor deck
# The PFD is held in reset through the supply ramp and released just before
# the first reference edge, which leads the feedback by the phase step. The
# preset stays off, because vpreset is not the lock voltage.

def whole_deck(title, includes, lock, mode, first_edge, release, stop, finish):
    lines = [core.header(title, includes, lock.band, mode), core.supplies(),
             core.reference(first_edge),
             "vpre  preset 0 0",
             core.release("rst", "pfd_rst", release),
             core.instance(), core.loads(), core.kick(), core.filter_start(lock.vlock),
             core.control(VECTORS + ["v(vhalf)"],
                          [f"tran {core.STEP:.4e} {stop:.6e} 0 {core.STEP:.4e}", *finish])]
    return "\n".join(lines)


def first_feedback(run_dir, env, name, text):
    spicerun.run(run_dir, env, {name: text})
    return spicerun.measured((run_dir / f"{name}.log").read_text(), "tfb")


def run_whole(run_dir, env, includes, lock, vdd):
    find = ["let tfb = 0", f"meas tran tfb when v(xcore.fb)=v(vhalf) rise=1 td={FIND_AFTER:.3e}"]
    first = first_feedback(run_dir, env, "first", whole_deck(
        "whole loop, first feedback edge", includes, lock, 1, 1.0, 1.0, FIND_AFTER + 6e-9, find))

    start = first - PHASE_STEP
    stop = start + LOOP_CYCLES * core.REFERENCE_PERIOD
    spicerun.run(run_dir, env, {"loop": whole_deck(
        "whole loop from a phase step", includes, lock, 1, start, start - RELEASE_BEFORE, stop,
        ["wrdata loop.txt " + " ".join(VECTORS)])})

    data = measure.read_wrdata(run_dir / "loop.txt", VECTORS)
    result, osc = lock_figures(data, "xcore.", "xcore.xosc.", start, vdd)

    # free-running frequency before the loop acts
    early = osc[(osc >= start - START_WINDOW) & (osc < start)]
    if early.size < 20:
        raise measure.MeasureError(f"{early.size} oscillator edges before the first reference edge")
    result["f_start"] = (early.size - 1) / (early[-1] - early[0])
    result["vtune_final"] = float(data["v(xcore.vtune)"][-1])
    result["cpu"] = spicerun.cpu((run_dir / "loop.log").read_text(errors="replace"))
    return result


# ---------------------------------------------------------------- settling run
# Verilog-A oscillator and XSPICE divider fitted at the corner, around the
# transistor bias, PFD, pump and filter.

def oscillator_model(lock, fit, f0):
    return (f".model vco_fit vco_va f0={f0:.6e} kvco={lock.kvco:.6e} v0={lock.vlock:.5f} "
            f"ctune={fit.ctune:.4e}")


def model_frequency(run_dir, env, lock, fit):
    """f0 of the Verilog-A oscillator that gives the target at vlock at the deck's step.

    The oscillator, integrated at 6.25 ps, reads about 0.3% slower than its
    parameter, as the transistor one does, so its f0 is scaled by one short run.
    """
    stop = 12e-9
    text = "\n".join([
        "* oscillator model at the deck's step", "vcc vcc 0 1.5", f"vtune vtune 0 {lock.vlock:.5f}",
        "nvco lp ln vtune vcc 0 vco_fit", oscillator_model(lock, fit, TARGET),
        ".control", f"pre_osdi {spicerun.ROOT / 'build' / 'osdi' / 'vco_va.osdi'}",
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"tran {core.STEP:.4e} {stop:.4e} 0 {core.STEP:.4e}",
        "wrdata model.txt v(lp) v(ln)", ".endc", ".end", ""])
    spicerun.run(run_dir, env, {"model": text})
    data = measure.read_wrdata(run_dir / "model.txt", ["v(lp)", "v(ln)"])
    edges = measure.crossings(data["time"], data["v(lp)"] - data["v(ln)"], 0.0)
    edges = edges[edges >= 2e-9]
    if edges.size < 20:
        raise measure.MeasureError(f"{edges.size} edges of the oscillator model")
    measured = (edges.size - 1) / (edges[-1] - edges[0])
    return TARGET * TARGET / measured


def settling_deck(title, includes, lock, fit, f0, first_edge, release, stop, finish):
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + [
        ".include spice/core.sp", ".include spice/behav/fbdiv_va.sp", "",
        "vcc   vcc    0 {vcc}", "vdd   vdd    0 {vdd}", "vhalf vhalf  0 {vdd/2}",
        core.reference(first_edge), "vpre  preset 0 0",
        core.release("rst", "pfd_rst", release), "",
        "xbias vbt iref_cp vpreset vcc vdd 0 bias",
        "xphase ref fb pfd_rst preset iref_cp vpreset cpout vtune dirty_ref dirty_fb vdd 0 phase",
        "nvco  lp ln vtune vcc 0 vco_fit",
        oscillator_model(lock, fit, f0),
        f"xdiv  lp ln fb vdd 0 fbdiv_va delay={max(fit.delay, 1e-12):.4e} ratio=20 fnom={TARGET:.4e}",
        core.filter_start(lock.vlock, path=""),
        ".control", f"pre_osdi {spicerun.ROOT / 'build' / 'osdi' / 'vco_va.osdi'}", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", "set numdgt=12", "save " + " ".join(SETTLE_VECTORS + ["v(vhalf)"]),
        f"tran {core.STEP:.4e} {stop:.6e} 0 {core.STEP:.4e}", *finish,
        "rusage trantime tranpoints", ".endc", ".end", ""]
    return "\n".join(lines)


def run_settling(run_dir, env, includes, lock, fit, vdd):
    f0 = model_frequency(run_dir, env, lock, fit)
    find = ["let tfb = 0", f"meas tran tfb when v(fb)=v(vhalf) rise=1 td={FIND_AFTER:.3e}"]
    first = first_feedback(run_dir, env, "settle_first", settling_deck(
        "settling run, first feedback edge", includes, lock, fit, f0, 1.0, 1.0,
        FIND_AFTER + 6e-9, find))

    start = first - PHASE_STEP
    stop = start + LOOP_CYCLES * core.REFERENCE_PERIOD
    spicerun.run(run_dir, env, {"settle": settling_deck(
        "settling run from a phase step", includes, lock, fit, f0, start, start - RELEASE_BEFORE,
        stop, ["wrdata settle.txt " + " ".join(SETTLE_VECTORS)])})

    data = measure.read_wrdata(run_dir / "settle.txt", SETTLE_VECTORS)
    result, _ = lock_figures(data, "", "", start, vdd)
    result["cpu"] = spicerun.cpu((run_dir / "settle.log").read_text(errors="replace"))
    result["f0"] = f0
    return result


# ---------------------------------------------------------------- bench

def print_lock(prefix, result):
    print(f"{prefix}locked = {result['locked']}")
    print(f"{prefix}static_error_ps = {result['static_error_s'] * 1e12:.3f}")
    print(f"{prefix}drift_ps = {result['drift_s'] * 1e12:.3f}")
    print(f"{prefix}settle_us = {result['settle_s'] * 1e6:.4f}")
    print(f"{prefix}slips = {result['slips']}")


def main():
    run_dir, includes, env = core.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    whole = corner == "tt" or os.environ.get("LOOP_WHOLE_DECK") == "1"
    if whole:
        spicerun.NICENESS = 0

    print(f"mosfets = {devices.mosfet_count(core.subcircuits(includes), 'core')}")

    # band and lock voltage from oscillator runs at the deck's own step
    lock = tune.find_lock(run_dir, env, includes, TARGET)
    print(f"band = {lock.band}")
    print(f"vpreset = {lock.vpreset:.4f}")
    print(f"vlock = {lock.vlock:.4f}")
    print(f"kvco_mhz_per_v = {lock.kvco / 1e6:.1f}")

    # The whole deck at slow and fast is a longer run outside CI (make lock-corners).
    if whole:
        result = run_whole(run_dir, env, includes, lock, vdd)
        seconds, points = result["cpu"]
        print("loop: run from the whole transistor deck", file=sys.stderr)
        print("whole_deck = 1")
        print_lock("", result)
        print(f"f_start_ghz = {result['f_start'] / 1e9:.5f}")
        print(f"f_target_ghz = {TARGET / 1e9:.5f}")
        print(f"vtune_final = {result['vtune_final']:.4f}")
        print(f"points = {points}")
        print(f"cpu_s = {seconds:.0f}")
        print(f"ms_per_point = {1e3 * seconds / points:.2f}")
        return

    # settling run and ten transistor cycles
    fit = tune.fit_at_lock(run_dir, env, includes, lock, vdd)
    print(f"f_fit_ghz = {fit.frequency / 1e9:.5f}")
    print(f"ctune_pf = {fit.ctune * 1e12:.3f}")
    print(f"divider_delay_ps = {fit.delay * 1e12:.1f}")
    settled = run_settling(run_dir, env, includes, lock, fit, vdd)
    print_lock("settle_", settled)
    print(f"model_f0_ghz = {settled['f0'] / 1e9:.5f}")
    seconds, points = settled["cpu"]
    print(f"settle_points = {points}")
    print(f"settle_ms_per_point = {1e3 * seconds / points:.2f}")

    _, results = cycles.run_mode(run_dir, env, includes, lock.band, lock.vpreset, 1, vdd,
                                 float(os.environ["SIGNOFF_VCC"]))
    counts = [count for result in results.values() for count in result["counts"]]
    count = cycles.worst_count(counts)
    sign_ok = cycles.correction_ok(results["zero"], results["lead"], results["lag"])
    print("loop: run from the settling run and ten transistor cycles", file=sys.stderr)
    print("whole_deck = 0")
    print(f"cycles_count = {count}")
    print(f"cycles_sign_ok = {sign_ok}")
    print(f"locked = {int(settled['locked'] == 1 and count == 20 and sign_ok == 1)}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.RunError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
