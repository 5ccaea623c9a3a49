#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_plot.py    Phase noise by source from a noise run
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: noise_plot.py RUN_DIR OUT_PNG", file=sys.stderr)
        return 2
    run_dir, target = Path(argv[1]), Path(argv[2])
    source = run_dir / "noise.json"
    try:
        result = json.loads(source.read_text())
        freq = np.asarray(result["curves"]["freq_hz"], dtype=float)
        curves = result["curves"]["doubled_dbc"]
        jitter = float(result["jitter_ps"])
        run = result["run"]
        loop = result["loop"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"noise_plot: {source}: {error}", file=sys.stderr)
        return 1
    if not curves or any(len(curve) != freq.size for curve in curves.values()):
        print(f"noise_plot: {source}: curves do not match the frequency grid", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = 10 * np.log10(sum(10 ** (np.asarray(curve) / 10) for curve in curves.values()))
    for name, curve in curves.items():
        axes.semilogx(freq, curve, linewidth=1.0, label=name)
    axes.semilogx(freq, total, "k", linewidth=1.6, label=f"total, {jitter * 1e3:.0f} fs rms")
    axes.set_xlabel("offset from 10 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(float(np.min(total)) - 50, -200), float(np.max(total)) + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.set_title(f"Phase noise by source, doubled mode, estimate\n"
                   f"schematic, run {run}\n{loop}", fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
