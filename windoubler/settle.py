# ------------------------------------------------------------------------------
# settle.py    Settling run with fitted oscillator and divider
# ------------------------------------------------------------------------------

from dataclasses import replace

import numpy as np

from windoubler import core, measure, spicerun

TARGET = 20 * 250e6
PHASE_STEP = 50e-12
FIND_AFTER = 8e-9
RELEASE_BEFORE = 1.5e-9
LOOP_CYCLES = 270
WINDOW = 100
TOLERANCE = 2e-12

SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(lp)", "v(ln)", "v(vtune)"]


# ---------------------------------------------------------------- lock figures

def edges(data, loop_path, tank_path, start, vdd):
    """Reference, feedback and oscillator edges of a closed-loop run."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb = measure.crossings(time, data[f"v({loop_path}fb)"], vdd / 2)
    osc = measure.crossings(time, data[f"v({tank_path}lp)"] - data[f"v({tank_path}ln)"], 0.0)
    ref = ref[ref >= start - core.REFERENCE_PERIOD / 4]

    # Feedback edges before the PFD's release come from the divider starting
    # out of its operating point, so they count no oscillator cycles.
    fb = fb[fb >= start - RELEASE_BEFORE]
    return ref, fb, osc


def lock_figures(data, loop_path, tank_path, start, vdd):
    """Lock figures from the reference, feedback and tank waveforms of a closed-loop run."""
    ref, fb, osc = edges(data, loop_path, tank_path, start, vdd)
    return measure.lock_check(ref, fb, osc, ratio=20, window=WINDOW, tolerance=TOLERANCE), osc


def first_feedback(run_dir, env, name, text, niceness=None):
    spicerun.run(run_dir, env, {name: text}, niceness)
    return spicerun.measured((run_dir / f"{name}.log").read_text(), "tfb")


# ---------------------------------------------------------------- settling run
# Verilog-A oscillator and XSPICE divider fitted at the corner, around the
# transistor bias, PFD, pump and filter.

def oscillator_model(lock, fit, f0):
    return (f".model vco_fit vco_va f0={f0:.6e} kvco={lock.kvco:.6e} v0={lock.vlock:.5f} "
            f"ctune={fit.ctune:.4e}")


def model_frequency(run_dir, env, includes, lock, fit, niceness=None):
    """f0 of the Verilog-A oscillator that gives the target at vlock in the settling deck.

    The oscillator, integrated at 6.25 ps, reads about 0.3% slower than its
    parameter, and the error shrinks where the transistor PFD, pump and the
    divider's events cut the step. Alone on its source it ran 40 to 66 ppm
    slower than in the loop, so the f0 is scaled by a short run of the
    settling deck itself, with the PFD held in reset and no reference edge.
    """
    stop = FIND_AFTER + 6e-9
    spicerun.run(run_dir, env, {"model": settling_deck(
        "settling run, oscillator model at vlock", includes, lock, fit, TARGET, 1.0, 1.0, stop,
        ["wrdata model.txt v(lp) v(ln)"])}, niceness)
    data = measure.read_wrdata(run_dir / "model.txt", ["v(lp)", "v(ln)"])
    crossing = measure.crossings(data["time"], data["v(lp)"] - data["v(ln)"], 0.0)
    crossing = crossing[crossing >= 2e-9]
    if crossing.size < 20:
        raise measure.MeasureError(f"{crossing.size} edges of the oscillator model")
    measured = (crossing.size - 1) / (crossing[-1] - crossing[0])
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
        f"xdiv  lp ln fb vdd 0 fbdiv_va delay={max(fit.delay, 1e-12):.4e} ratio=20 "
        f"fnom={TARGET:.4e}",
        core.filter_start(lock.vlock, path=""),
        ".control", f"pre_osdi {spicerun.ROOT / 'build' / 'osdi' / 'vco_va.osdi'}",
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        "save " + " ".join(SETTLE_VECTORS + ["v(vhalf)"]),
        f"tran {core.STEP:.4e} {stop:.6e} 0 {core.STEP:.4e}", *finish,
        "rusage trantime tranpoints", ".endc", ".end", ""]
    return "\n".join(lines)


def run_settling(run_dir, env, includes, lock, fit, vdd, niceness=None):
    """Lock figures of the settling run, with its edges under "ref" and "fb".

    The oscillator's frequency before the step and the tuning offset come
    with them, so that the model can start from the same state.
    """
    f0 = model_frequency(run_dir, env, includes, lock, fit, niceness)
    find = ["let tfb = 0", f"meas tran tfb when v(fb)=v(vhalf) rise=1 td={FIND_AFTER:.3e}"]
    first = first_feedback(run_dir, env, "settle_first", settling_deck(
        "settling run, first feedback edge", includes, lock, fit, f0, 1.0, 1.0,
        FIND_AFTER + 6e-9, find), niceness)

    start = first - PHASE_STEP
    stop = start + LOOP_CYCLES * core.REFERENCE_PERIOD
    spicerun.run(run_dir, env, {"settle": settling_deck(
        "settling run from a phase step", includes, lock, fit, f0, start, start - RELEASE_BEFORE,
        stop, ["wrdata settle.txt " + " ".join(SETTLE_VECTORS)])}, niceness)

    data = measure.read_wrdata(run_dir / "settle.txt", SETTLE_VECTORS)
    result, osc = lock_figures(data, "", "", start, vdd)
    result["ref"], result["fb"], _ = edges(data, "", "", start, vdd)
    result["cpu"] = spicerun.cpu((run_dir / "settle.log").read_text(errors="replace"))
    result["f0"] = f0

    result["f_start"] = start_frequency(osc, start)
    result["tuning_offset"] = tuning_offset(data["time"], data["v(vtune)"], start, result["ref"])
    return result


def start_frequency(osc, start):
    """Oscillator frequency from 2 ns to the step."""
    early = osc[(osc >= 2e-9) & (osc < start)]
    if early.size < 20:
        raise measure.MeasureError(f"{early.size} oscillator edges before the step")
    return (early.size - 1) / (early[-1] - early[0])


def tuning_offset(time, vtune, start, ref, window=WINDOW):
    """vtune at the step less its mean over the last window reference cycles."""
    if len(ref) < window:
        raise measure.MeasureError(f"{len(ref)} reference edges, {window} needed")
    if not time[0] <= start <= time[-1]:
        raise measure.MeasureError(f"the step at {start:g} s lies outside the run")
    settled = measure.average_power(time, vtune, 1.0, ref[-window], time[-1])
    return float(np.interp(start, time, vtune)) - settled


# ---------------------------------------------------------------- model of the settling run

def run_model(params, lock, fit):
    """The corner's Params with the settling run's own oscillator in the lock band.

    The Verilog-A oscillator is linear, with the lock search's gain at vlock,
    and loads vtune with the fitted capacitance alone. The model's own curve
    is a cubic over the band, whose slope at vlock can differ by a quarter.
    """
    bank = list(params.bank_hz)
    bank[lock.band] = TARGET + lock.kvco * (params.vpreset - lock.vlock)
    return replace(params, bank_hz=bank, tune_band=lock.band, tune_coeffs=[lock.kvco, 0.0],
                   tune_volts=[], tune_hz=[], ctune=fit.ctune, ytune_hz=[], ytune_re=[],
                   ytune_im=[])
