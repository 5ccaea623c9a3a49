# ------------------------------------------------------------------------------
# tune.py    Band and lock voltage from oscillator runs
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from windoubler import core, measure, spicerun

STOP = 12e-9
WINDOW_START = 4e-9
BITS = 5
SPAN = 0.08
REFINE = 0.03

VECTORS = ["v(xosc.lp)", "v(xosc.ln)", "v(vpreset)", "v(fb)", "i(vtune)"]

# tuning-node run: a 10 mV step on vtune once the oscillator runs
STEP_AT = 12e-9
STEP_SIZE = 0.01
STEP_STOP = 37e-9


@dataclass
class Lock:
    band: int
    vpreset: float
    vlock: float
    f_preset: float
    kvco: float


@dataclass
class Fit:
    frequency: float
    ctune: float
    delay: float


# ---------------------------------------------------------------- deck
# The oscillator, its buffers and every load they drive, as in the core, with
# vtune from a source. The pump stands in preset as the bias cell's real load.

DUT = """
vtune vtune  0 {vtune}

xbias vbt iref_cp vpreset vcc vdd 0 bias
xcp   0 vdd 0 vdd vdd iref_cp vpreset cpout vdd 0 cp
xosc  vtune fb f1g25 out_p out_n b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n t0 t1 t2 t3 t4
+     oi0 oi1 oi2 oi3 oi4 oi5 oi6 oi7 oq0 oq1 oq2 oq3 oq4 oq5 oq6 oq7 hold_i hold_i_b hold_q hold_q_b
+     mode mode_b p0 p1 xp xn vbt vcc vdd 0 osc
"""


def deck(includes, band, vtune, mode=1, step=0.0, stop=STOP):
    text = core.header(f"oscillator, band {band}, vtune {vtune:.4f} V", includes, band, mode)
    text += f"\n.param vtune = {vtune:.5f}\n" + core.supplies() + "\n" + DUT + core.loads()
    text += "\n" + core.kick("xosc.", "fb")
    if step:
        text = text.replace("vtune vtune  0 {vtune}",
                            f"vtune vtune  0 pwl(0 {{vtune}} {STEP_AT:.4e} {{vtune}} "
                            f"{STEP_AT + 50e-12:.4e} {{vtune + {step}}})")
    text += "\n" + core.control(VECTORS, [
        f"tran {core.STEP:.4e} {stop:.4e} 0 {core.STEP:.4e}",
        "wrdata osc.txt " + " ".join(VECTORS)])
    return text


# ---------------------------------------------------------------- runs

def _name(band, vtune):
    return f"osc_b{band:02d}_v{round(vtune * 1e4):05d}"


def measure_runs(run_dir, env, includes, points, mode=1, niceness=None):
    """Frequency and vpreset of each (band, vtune) point, run side by side."""
    decks = {}
    for band, vtune in points:
        name = _name(band, vtune)
        decks[name] = deck(includes, band, vtune, mode).replace("osc.txt", f"{name}.txt")
    spicerun.run(run_dir, env, decks, niceness)
    results = {}
    for band, vtune in points:
        data = measure.read_wrdata(run_dir / f"{_name(band, vtune)}.txt", VECTORS)
        time = data["time"]
        edges = measure.crossings(time, data["v(xosc.lp)"] - data["v(xosc.ln)"], 0.0)
        edges = edges[edges >= WINDOW_START]
        if edges.size < 20:
            raise measure.MeasureError(f"band {band}, vtune {vtune:.3f}: "
                                       f"{edges.size} oscillator edges after start-up")
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        vpreset = float(np.mean(data["v(vpreset)"][time >= WINDOW_START]))
        results[(band, vtune)] = (frequency, vpreset)
    return results


def lock_voltage(volts, freqs, target, near):
    """Tuning voltage and gain where a quadratic through three points meets target.

    Of two solutions the one nearer to near is taken. The gain must be
    positive there, or the band cannot be locked.
    """
    if len(volts) != 3 or len(freqs) != 3:
        raise measure.MeasureError("three tuning points are needed")
    fit = np.polyfit(np.asarray(volts, float), np.asarray(freqs, float), 2)
    roots = np.roots(fit - np.array([0.0, 0.0, target]))
    real = [float(root.real) for root in roots if abs(root.imag) < 1e-9]
    if not real:
        raise measure.MeasureError(f"{target / 1e9:.4f} GHz is out of the varactor's reach")
    vlock = min(real, key=lambda volt: abs(volt - near))
    kvco = float(np.polyval(np.polyder(fit), vlock))
    if kvco <= 0:
        raise measure.MeasureError(f"no positive tuning gain at {vlock:.3f} V")
    return vlock, kvco


def find_lock(run_dir, env, includes, target, vpreset_guess=0.45, mode=1, with_vlock=True,
              niceness=None):
    """Band by successive approximation at vpreset, then the lock voltage.

    The bank adds capacitance with each set bit, so a band that still runs
    fast keeps its bit. The neighbours of the result are then measured and
    the closest kept, as the logic's band search does. Without with_vlock
    the lock voltage and gain are left out (NaN).
    """
    vpreset = vpreset_guess
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        (frequency, vpreset), = measure_runs(run_dir, env, includes,
                                            [(trial, vpreset)], mode, niceness).values()
        if frequency > target:
            code = trial

    candidates = [band for band in (code - 1, code, code + 1) if 0 <= band < 2 ** BITS]
    found = measure_runs(run_dir, env, includes, [(band, vpreset) for band in candidates],
                         mode, niceness)
    band = min(candidates, key=lambda b: abs(found[(b, vpreset)][0] - target))
    f_preset = found[(band, vpreset)][0]
    if not with_vlock:
        return Lock(band=band, vpreset=vpreset, vlock=float("nan"), f_preset=f_preset,
                    kvco=float("nan"))

    # lock voltage from a quadratic through three tuning voltages
    levels = [vpreset - SPAN, vpreset + SPAN]
    side = measure_runs(run_dir, env, includes, [(band, level) for level in levels], mode,
                        niceness)
    volts = [levels[0], vpreset, levels[1]]
    freqs = [side[(band, levels[0])][0], f_preset, side[(band, levels[1])][0]]
    vlock, _ = lock_voltage(volts, freqs, target, vpreset)

    # refined about the first estimate, which may lie outside the first three points
    volts = [vlock - REFINE, vlock, vlock + REFINE]
    near = measure_runs(run_dir, env, includes, [(band, level) for level in volts], mode,
                        niceness)
    vlock, kvco = lock_voltage(volts, [near[(band, level)][0] for level in volts], target, vlock)
    return Lock(band=band, vpreset=vpreset, vlock=vlock, f_preset=f_preset, kvco=kvco)


def fit_at_lock(run_dir, env, includes, lock, vdd, mode=1, niceness=None):
    """Frequency, tuning-node capacitance and divider delay at the lock voltage.

    The capacitance is the charge that a 10 mV step on vtune draws over 25 ns,
    less that of the same run without the step, which cancels the tank's own
    slow currents into vtune. The delay is taken from the oscillator's last
    rising crossing before each feedback edge, so it is known only modulo one
    oscillator period, which is 0.3 degrees of phase at 2 MHz.
    """
    decks = {"fit": deck(includes, lock.band, lock.vlock, mode, 0.0, STEP_STOP),
             "fit_step": deck(includes, lock.band, lock.vlock, mode, STEP_SIZE, STEP_STOP)}
    spicerun.run(run_dir, env, {name: text.replace("osc.txt", f"{name}.txt")
                                for name, text in decks.items()}, niceness)
    data = measure.read_wrdata(run_dir / "fit.txt", VECTORS)
    stepped = measure.read_wrdata(run_dir / "fit_step.txt", VECTORS)
    time = data["time"]
    edges = measure.crossings(time, data["v(xosc.lp)"] - data["v(xosc.ln)"], 0.0)
    before = edges[(edges >= WINDOW_START) & (edges < STEP_AT)]
    if before.size < 20:
        raise measure.MeasureError(f"{before.size} oscillator edges before the tuning step")
    frequency = (before.size - 1) / (before[-1] - before[0])

    grid = np.linspace(STEP_AT, STEP_STOP, 20001)
    current = (np.interp(grid, time, data["i(vtune)"])
               - np.interp(grid, stepped["time"], stepped["i(vtune)"]))
    ctune = np.trapezoid(current, grid) / STEP_SIZE
    if not 0.1e-12 < ctune < 50e-12:
        raise measure.MeasureError(f"tuning-node capacitance {ctune * 1e12:.2f} pF is not credible")

    fb = measure.crossings(time, data["v(fb)"], vdd / 2)
    fb = fb[(fb >= WINDOW_START) & (fb < STEP_STOP)]
    if fb.size < 2:
        raise measure.MeasureError(f"{fb.size} feedback edges in the fit run")
    previous = edges[np.searchsorted(edges, fb) - 1]
    delay = float(np.mean(fb - previous))
    return Fit(frequency=frequency, ctune=ctune, delay=delay)
