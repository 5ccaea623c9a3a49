#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_post.py    Lock figures of the whole transistor loop
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import measure, spicerun  # noqa: E402

VECTORS = ["v(ref)", "v(xcore.fb)", "v(xcore.lp)", "v(xcore.ln)", "v(xcore.vtune)"]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(run / "loop.txt", VECTORS)
    time = data["time"]

    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb = measure.crossings(time, data["v(xcore.fb)"], vdd / 2)
    osc = measure.crossings(time, data["v(xcore.lp)"] - data["v(xcore.ln)"], 0.0)
    lock = measure.lock_check(ref, fb, osc, ratio=20, window=100, tolerance=2e-12)

    seconds, points = spicerun.cpu((run / "run.log").read_text(errors="replace"))

    print(f"locked = {lock['locked']}")
    print(f"static_error_ps = {lock['static_error_s'] * 1e12:.3f}")
    print(f"drift_ps = {lock['drift_s'] * 1e12:.3f}")
    print(f"settle_us = {lock['settle_s'] * 1e6:.4f}")
    print(f"slips = {lock['slips']}")
    print(f"vtune_final = {data['v(xcore.vtune)'][-1]:.4f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"ms_per_point = {1e3 * seconds / points:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.RunError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
