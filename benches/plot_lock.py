#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py    Lock transient plot of the loop bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import measure  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print("usage: plot_lock.py LOOP_TXT VDD OUT_PNG", file=sys.stderr)
        return 2
    source, vdd, target = Path(argv[1]), float(argv[2]), Path(argv[3])
    data = measure.read_wrdata(source, ["v(ref)", "v(xcore.fb)", "v(xcore.vtune)"])
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb = measure.crossings(time, data["v(xcore.fb)"], vdd / 2)
    edges, errors = measure.phase_errors(ref, fb, with_times=True)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(edges * 1e6, errors * 1e12, ".", markersize=2)
    upper.set_ylabel("phase error (ps)")
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e6, data["v(xcore.vtune)"], linewidth=0.8)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    figure.suptitle("Lock transient, loop bench, schematic, tt")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
