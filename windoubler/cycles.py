# ------------------------------------------------------------------------------
# cycles.py    Ten reference cycles of the whole core from preset
# ------------------------------------------------------------------------------

import numpy as np

from windoubler import core, measure, spicerun

LEAD = 100e-12
FIND_AFTER = 20e-9
RELEASE_BEFORE = 1.5e-9
COUNT_AFTER = 8
EARLY_EDGES = 4
CYCLES = 10
SAMPLE_BEFORE = 0.5e-9

VECTORS = ["v(ref)", "v(xcore.fb)", "v(xcore.xosc.lp)", "v(xcore.xosc.ln)",
           "v(xcore.cpout)", "v(xcore.vtune)", "i(vcc)", "i(vdd)"]


# ---------------------------------------------------------------- deck
# The pump holds vtune at vpreset and the PFD is held in reset until the
# release, which comes eight reference cycles before the first counted edge
# with the reference running, as after the band search.

def deck(title, includes, band, mode, vpreset, first_edge, release, stop, finish):
    lines = [core.header(title, includes, band, mode), core.supplies(),
             core.reference(first_edge),
             core.release("pre", "preset", release),
             core.release("rst", "pfd_rst", release),
             core.instance(), core.loads(), core.kick(), core.filter_start(vpreset),
             core.control(VECTORS + ["v(vhalf)"],
                          [f"tran {core.STEP:.4e} {stop:.6e} 0 {core.STEP:.4e}", *finish])]
    return "\n".join(lines)


# ---------------------------------------------------------------- figures

def samples(time, values, instants):
    return np.interp(instants, time, values)


def one_run(path, vdd, vcc, counted):
    """Counts, phase errors and vtune at each counted reference edge, and power."""
    data = measure.read_wrdata(path, VECTORS)
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb = measure.crossings(time, data["v(xcore.fb)"], vdd / 2)
    osc = measure.crossings(time, data["v(xcore.xosc.lp)"] - data["v(xcore.xosc.ln)"], 0.0)
    ref = ref[ref >= counted - core.REFERENCE_PERIOD / 4]
    if ref.size < CYCLES:
        raise measure.MeasureError(f"{path.name}: {ref.size} counted reference edges, "
                                   f"{CYCLES} needed")
    ref = ref[:CYCLES]

    fb = fb[fb >= ref[0] - core.REFERENCE_PERIOD / 2]
    counts = measure.cycle_counts(osc, fb)
    errors = measure.phase_errors(ref, fb)
    if errors.size < CYCLES - 1:
        raise measure.MeasureError(f"{path.name}: {errors.size} phase errors, "
                                   f"{CYCLES - 1} needed")
    vtune = samples(time, data["v(xcore.vtune)"], ref - SAMPLE_BEFORE)

    stop = float(time[-1])
    begin = stop - 5 * core.REFERENCE_PERIOD
    power = -(measure.average_power(time, data["i(vcc)"], vcc, begin, stop)
              + measure.average_power(time, data["i(vdd)"], vdd, begin, stop))
    return {"counts": counts, "errors": errors, "vtune": vtune, "power": power}


def worst_count(counts, ratio=20):
    """The count farthest from the ratio, or the ratio when every period holds it."""
    return max(counts, key=lambda count: (abs(count - ratio), count))


def correction_ok(zero, lead, lag):
    """Pump correction opposes both presets, against the run with no preset error.

    With the reference leading, the feedback lags, so vtune must end above the
    zero-error run's and the phase gap to it must close; with the reference
    lagging, the opposite. The comparison cancels the common drift from the
    band's frequency offset at vpreset.
    """
    raises = lead["vtune"][-1] - zero["vtune"][-1] > 0.0
    lowers = lag["vtune"][-1] - zero["vtune"][-1] < 0.0
    lead_gap = lead["errors"] - zero["errors"][:lead["errors"].size]
    lag_gap = lag["errors"] - zero["errors"][:lag["errors"].size]
    closes = abs(lead_gap[-1]) < abs(lead_gap[0]) and abs(lag_gap[-1]) < abs(lag_gap[0])
    return int(raises and lowers and closes)


# ---------------------------------------------------------------- runs

def run_mode(run_dir, env, includes, band, vpreset, mode, vdd, vcc, presets=("zero", "lead", "lag")):
    """Ten counted cycles of one mode for each preset phase error."""
    tag = "doubled" if mode else "bypass"

    # first feedback edge once the oscillator runs, PFD held in reset
    finish = ["let tfb = 0",
              f"meas tran tfb when v(xcore.fb)=v(vhalf) rise=1 td={FIND_AFTER:.3e}"]
    spicerun.run(run_dir, env, {f"first_{tag}": deck(
        f"ten cycles, {tag}, first feedback edge", includes, band, mode, vpreset,
        1.0, 1.0, FIND_AFTER + 6e-9, finish)})
    first = spicerun.measured((run_dir / f"first_{tag}.log").read_text(), "tfb")

    shifts = {"zero": 0.0, "lead": -LEAD, "lag": LEAD}
    release = first - RELEASE_BEFORE
    counted = first + COUNT_AFTER * core.REFERENCE_PERIOD
    stop = counted + CYCLES * core.REFERENCE_PERIOD + 1e-9
    decks = {}
    for preset in presets:
        name = f"cycles_{tag}_{preset}"
        decks[name] = deck(f"ten cycles, {tag}, reference {preset}", includes, band, mode,
                           vpreset, first + shifts[preset] - EARLY_EDGES * core.REFERENCE_PERIOD,
                           release, stop,
                           [f"wrdata {name}.txt " + " ".join(VECTORS)])
    spicerun.run(run_dir, env, decks)
    results = {preset: one_run(run_dir / f"cycles_{tag}_{preset}.txt", vdd, vcc, counted)
               for preset in presets}
    return first, results
