#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    Closed loop from preset codes and a phase error
# ------------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import blocks, core, cycles, devices, measure, model, spicerun, tune  # noqa: E402
from windoubler.settle import (FIND_AFTER, PHASE_STEP, RELEASE_BEFORE, TARGET,  # noqa: E402
                               edges, first_feedback, lock_figures, run_settling)

START_WINDOW = 20e-9

# The whole deck settles within 100 cycles of the step at tt, so 220 cycles
# leave the lock check's last 100 well after it; the settling run keeps its own.
WHOLE_DECK_CYCLES = 220

VECTORS = ["v(ref)", "v(xcore.fb)", "v(xcore.xosc.lp)", "v(xcore.xosc.ln)",
           "v(xcore.vtune)", "i(vcc)", "i(vdd)"]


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


def run_whole(run_dir, env, includes, lock, vdd):
    find = ["let tfb = 0", f"meas tran tfb when v(xcore.fb)=v(vhalf) rise=1 td={FIND_AFTER:.3e}"]
    first = first_feedback(run_dir, env, "first", whole_deck(
        "whole loop, first feedback edge", includes, lock, 1, 1.0, 1.0, FIND_AFTER + 6e-9, find))

    start = first - PHASE_STEP
    stop = start + WHOLE_DECK_CYCLES * core.REFERENCE_PERIOD
    spicerun.run(run_dir, env, {"loop": whole_deck(
        "whole loop from a phase step", includes, lock, 1, start, start - RELEASE_BEFORE, stop,
        ["wrdata loop.txt " + " ".join(VECTORS)])})

    data = measure.read_wrdata(run_dir / "loop.txt", VECTORS)
    result, osc = lock_figures(data, "xcore.", "xcore.xosc.", start, vdd)
    result["ref"], result["fb"], _ = edges(data, "xcore.", "xcore.xosc.", start, vdd)

    # free-running frequency before the loop acts
    early = osc[(osc >= start - START_WINDOW) & (osc < start)]
    if early.size < 20:
        raise measure.MeasureError(f"{early.size} oscillator edges before the first reference edge")
    result["f_start"] = (early.size - 1) / (early[-1] - early[0])
    result["vtune_final"] = float(data["v(xcore.vtune)"][-1])
    result["cpu"] = spicerun.cpu((run_dir / "loop.log").read_text(errors="replace"))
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
        # The model's parameters come from block runs that need nothing of the
        # whole deck, so they run beside it.
        with ThreadPoolExecutor(1) as pool:
            collecting = pool.submit(blocks.collect, run_dir, env, includes, vdd,
                                     float(os.environ["SIGNOFF_TEMP"]), lock=lock)
            result = run_whole(run_dir, env, includes, lock, vdd)
            found = collecting.result()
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

        # the model from the same step, with parameters from block runs
        error, run, own, settled = model.compare_step(result["ref"], result["fb"],
                                                      found.params, lock.band)
        print("loop: step_error_pct from the whole transistor deck against the model, each "
              "response about its own settled phase error", file=sys.stderr)
        print(f"step_first_error_ps = {run[0] * 1e12:.2f}")
        print(f"step_settled_error_ps = {settled[0] * 1e12:.3f}")
        print(f"model_static_error_ps = {settled[1] * 1e12:.3f}")
        print(f"step_error_pct = {error:.2f}")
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
    except (measure.MeasureError, spicerun.RunError, model.ModelError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
