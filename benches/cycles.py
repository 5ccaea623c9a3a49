#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cycles.py    Ten reference cycles on transistors, started in lock
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import measure, spicerun  # noqa: E402

REFERENCE_PERIOD = 4e-9
LEAD = 100e-12
STEP = "5p"

# Band 16 puts 5.00 GHz near the preset voltage in the core at tt. The filter
# starts at vpreset, and the pump is held in preset for 40 ns, because the supply
# ramp kicks vtune through the varactor and R3*C3 is about 15 ns.
BAND = 16
VLOCK = 0.45
SETTLE = 40e-9

VECTORS = ["v(ref)", "v(xcore.fb)", "v(xcore.lp)", "v(xcore.ln)", "v(xcore.cpout)",
           "v(xcore.vtune)", "i(vcc)", "i(vdd)"]

# ---------------------------------------------------------------- deck

DUT = """
* supplies ramp up, the pump stays in preset until after the first reference edge
vcc   vcc    0 pwl(0 0 3n {{vcc}})
vdd   vdd    0 pwl(0 0 3n {{vdd}})
vpre  preset 0 pwl(0 {{vdd}} {{trel}} {{vdd}} {{trel + 50p}} 0)
vref  refs   0 pulse(0 {{vdd}} {{tref}} 40p 40p 1.96n 4n)
rref  refs   ref 100
cref  ref    0 5f

xcore ref out_p out_n
+ b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ oi0 oi1 oi2 oi3 oi4 oi5 oq0 oq1 oq2 oq3 oq4 oq5 hold_i hold_q
+ mode preset p0 p1
+ fc_en fc_clr fc_q0 fc_q1 fc_q2 fc_q3 fc_q4 fc_q5 fc_q6 fc_q7 fc_q8 fc_q9
+ dc_sel_i dc_sel_q dc_swap dc_clk dc_dec dirty_ref dirty_fb
+ vcc vdd 0 core

* ADC clock-input load
cload_p out_p 0 200f
cload_n out_n 0 200f

.ic v(xcore.vtune)={{vlock}} v(xcore.cpout)={{vlock}} v(xcore.xlpf.zero)={{vlock}}

* The pump's sink gate sits on a 3.75 pF hold capacitor that takes about 0.5 us
* to charge after power-up, well inside the 5 us of start-up and band search
* but far beyond this run. It starts at its settled value (0.60 V at tt).
.ic v(xcore.xcp.ngr)=0.6
"""


def deck(title, includes, mode, tref, stop, finish):
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in includes]
    lines += [".include spice/core.sp", ".include benches/controls.inc",
              f".param band = {BAND}", f".param vlock = {VLOCK}", f".param mode = {mode}",
              f".param tref = {tref:.6e}", ".param trel = {tref + 1.5n}"]
    lines.append(DUT.format())
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(VECTORS) + " v(vhalf)",
              f"tran {STEP} {stop:.6e} 0 {STEP}", *finish,
              "rusage trantime tranpoints", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- figures

def one_run(path, vdd, vcc):
    """Counts, phase error at the first and last edge, pump node swing and power."""
    data = measure.read_wrdata(path, VECTORS)
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb = measure.crossings(time, data["v(xcore.fb)"], vdd / 2)
    osc = measure.crossings(time, data["v(xcore.lp)"] - data["v(xcore.ln)"], 0.0)
    if ref.size < 10:
        raise measure.MeasureError(f"{path.name}: {ref.size} reference edges, 10 needed")

    # feedback periods inside the ten cycles
    fb = fb[fb >= ref[0] - REFERENCE_PERIOD / 2]
    counts = measure.cycle_counts(osc, fb)
    errors = measure.phase_errors(ref, fb)
    if errors.size < 10:
        raise measure.MeasureError(f"{path.name}: {errors.size} phase errors, 10 needed")

    # pump node change from the first reference edge to the end
    pump = data["v(xcore.cpout)"]
    start = int(time.searchsorted(ref[0]))
    swing = float(pump[-1] - pump[start])

    # both supplies over the last five reference cycles
    stop = float(time[-1])
    begin = stop - 5 * REFERENCE_PERIOD
    power = -(measure.average_power(time, data["i(vcc)"], vcc, begin, stop)
              + measure.average_power(time, data["i(vdd)"], vdd, begin, stop))
    return {"counts": counts, "first": errors[0], "last": errors[-1],
            "swing": swing, "power": power}


def worst_count(counts, ratio=20):
    """The count farthest from the ratio, or the ratio when every period holds it."""
    return max(counts, key=lambda count: (abs(count - ratio), count))


def correction_ok(lead, lag):
    """Pump correction opposes both presets in one mode.

    With the reference leading, the feedback lags (positive phase error), so
    the pump must raise vtune and the gap between the leading and lagging runs must
    close. Comparing the two runs cancels any common frequency offset.
    """
    raises = lead["swing"] > 0.0
    lowers = lag["swing"] < 0.0
    closes = (lead["last"] - lag["last"]) < (lead["first"] - lag["first"])
    return int(raises and lowers and closes)


# ---------------------------------------------------------------- bench

def main():
    run_dir, includes, env = spicerun.environment()
    extra = spicerun.kit_cells(run_dir, includes[1], [spicerun.ROOT / "spice" / "fbdiv.sp"])
    if extra:
        includes.append(extra)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])

    # first feedback edge once the oscillator runs, reference held low
    finish = ["let tfb = 0",
              f"meas tran tfb when v(xcore.fb)=v(vhalf) rise=1 td={SETTLE:.3e}"]
    spicerun.run(run_dir, env, {"first": deck("cycles, first feedback edge", includes,
                                              1, 1.0, SETTLE + 10e-9, finish)})
    first = spicerun.measured((run_dir / "first.log").read_text(), "tfb")

    # ten reference cycles, reference leading and lagging, both modes
    decks = {}
    for mode in (1, 0):
        for preset, shift in (("lead", -LEAD), ("lag", LEAD)):
            name = f"cycles_{mode}_{preset}"
            tref = first + shift
            finish = [f"wrdata {name}.txt " + " ".join(VECTORS)]
            decks[name] = deck(f"cycles, mode {mode}, reference {preset}", includes,
                               mode, tref, tref + 10 * REFERENCE_PERIOD + 1e-9, finish)
    spicerun.run(run_dir, env, decks)

    runs = {(mode, preset): one_run(run_dir / f"cycles_{mode}_{preset}.txt", vdd, vcc)
            for mode in (1, 0) for preset in ("lead", "lag")}
    counts = [count for result in runs.values() for count in result["counts"]]
    sign_ok = min(correction_ok(runs[(mode, "lead")], runs[(mode, "lag")]) for mode in (1, 0))
    power = 0.5 * (runs[(1, "lead")]["power"] + runs[(1, "lag")]["power"])
    power_bypass = 0.5 * (runs[(0, "lead")]["power"] + runs[(0, "lag")]["power"])
    seconds, points = spicerun.cpu((run_dir / "cycles_1_lead.log").read_text())

    print(f"count = {worst_count(counts)}")
    print(f"sign_ok = {sign_ok}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"power_bypass_mw = {power_bypass * 1e3:.3f}")
    print(f"first_feedback_ns = {first * 1e9:.3f}")
    print(f"ms_per_point = {1e3 * seconds / points:.2f}")
    for (mode, preset), result in runs.items():
        name = f"{'doubled' if mode else 'bypass'}_{preset}"
        print(f"error_first_ps_{name} = {result['first'] * 1e12:.2f}")
        print(f"error_last_ps_{name} = {result['last'] * 1e12:.2f}")
        print(f"pump_swing_mv_{name} = {result['swing'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.RunError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        sys.exit(1)
