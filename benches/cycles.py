#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cycles.py    Ten reference cycles on transistors, started in lock
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import core, cycles, measure, spicerun, tune  # noqa: E402

TARGET = 20 * 250e6


def main():
    run_dir, includes, env = core.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])

    # band at vpreset, as the band search leaves it
    lock = tune.find_lock(run_dir, env, includes, TARGET, with_vlock=False)

    runs = {}
    for mode in (1, 0):
        _, results = cycles.run_mode(run_dir, env, includes, lock.band, lock.vpreset,
                                     mode, vdd, vcc)
        runs[mode] = results

    counts = [count for results in runs.values() for result in results.values()
              for count in result["counts"]]
    sign_ok = min(cycles.correction_ok(runs[mode]["zero"], runs[mode]["lead"],
                                       runs[mode]["lag"]) for mode in (1, 0))
    seconds, points = spicerun.cpu((run_dir / "cycles_doubled_zero.log").read_text())

    print(f"count = {cycles.worst_count(counts)}")
    print(f"sign_ok = {sign_ok}")
    print(f"power_mw = {runs[1]['zero']['power'] * 1e3:.3f}")
    print(f"power_bypass_mw = {runs[0]['zero']['power'] * 1e3:.3f}")
    print(f"band = {lock.band}")
    print(f"vpreset = {lock.vpreset:.4f}")
    print(f"f_preset_ghz = {lock.f_preset / 1e9:.5f}")
    print(f"ms_per_point = {1e3 * seconds / points:.2f}")
    for mode, results in runs.items():
        tag = "doubled" if mode else "bypass"
        for preset in ("lead", "lag"):
            gap = results[preset]["errors"] - results["zero"]["errors"][:results[preset]["errors"].size]
            step = results[preset]["vtune"] - results["zero"]["vtune"]
            print(f"gap_first_ps_{tag}_{preset} = {gap[0] * 1e12:.2f}")
            print(f"gap_last_ps_{tag}_{preset} = {gap[-1] * 1e12:.2f}")
            print(f"vtune_step_mv_{tag}_{preset} = {step[-1] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.RunError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        sys.exit(1)
