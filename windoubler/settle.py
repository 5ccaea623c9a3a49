# ------------------------------------------------------------------------------
# settle.py    Settling run with fitted oscillator and divider
# ------------------------------------------------------------------------------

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
    return ref, fb, osc


def lock_figures(data, loop_path, tank_path, start, vdd):
    """Lock figures from the reference, feedback and tank waveforms of a closed-loop run."""
    ref, fb, osc = edges(data, loop_path, tank_path, start, vdd)
    return measure.lock_check(ref, fb, osc, ratio=20, window=WINDOW, tolerance=TOLERANCE), osc


def first_feedback(run_dir, env, name, text):
    spicerun.run(run_dir, env, {name: text})
    return spicerun.measured((run_dir / f"{name}.log").read_text(), "tfb")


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


def run_settling(run_dir, env, includes, lock, fit, vdd):
    """Lock figures of the settling run, with its edges under "ref" and "fb"."""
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
    result["ref"], result["fb"], _ = edges(data, "", "", start, vdd)
    result["cpu"] = spicerun.cpu((run_dir / "settle.log").read_text(errors="replace"))
    result["f0"] = f0
    return result
