#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cycles_post.py    Count, correction sign and power, ten cycles
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import measure  # noqa: E402

VECTORS = ["v(ref)", "v(xcore.fb)", "v(xcore.lp)", "v(xcore.ln)", "v(xcore.cpout)",
           "i(vcc)", "i(vdd)"]
REFERENCE_PERIOD = 4e-9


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
    the pump must raise vtune and the gap between the lead and lag runs must
    close. Comparing the two runs cancels any common frequency offset.
    """
    raises = lead["swing"] > 0.0
    lowers = lag["swing"] < 0.0
    closes = (lead["last"] - lag["last"]) < (lead["first"] - lag["first"])
    return int(raises and lowers and closes)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    runs = {(mode, preset): one_run(run / f"cycles_{mode}_{preset}.txt", vdd, vcc)
            for mode in (1, 0) for preset in ("lead", "lag")}

    counts = [count for result in runs.values() for count in result["counts"]]
    sign_ok = min(correction_ok(runs[(mode, "lead")], runs[(mode, "lag")]) for mode in (1, 0))
    power = 0.5 * (runs[(1, "lead")]["power"] + runs[(1, "lag")]["power"])
    power_bypass = 0.5 * (runs[(0, "lead")]["power"] + runs[(0, "lag")]["power"])

    print(f"count = {worst_count(counts)}")
    print(f"sign_ok = {sign_ok}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"power_bypass_mw = {power_bypass * 1e3:.3f}")
    for (mode, preset), result in runs.items():
        name = f"{'doubled' if mode else 'bypass'}_{preset}"
        print(f"error_first_ps_{name} = {result['first'] * 1e12:.2f}")
        print(f"error_last_ps_{name} = {result['last'] * 1e12:.2f}")
        print(f"pump_swing_mv_{name} = {result['swing'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"cycles_post: {error}", file=sys.stderr)
        sys.exit(1)
