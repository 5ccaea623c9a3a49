#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# devices.py    Peak sg13_lv device voltage of every cell on vcc
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from windoubler import core, devices, measure, spicerun  # noqa: E402

CELLS = ("bias", "vcobuf", "div2", "cml2cmos", "doubler", "bypass", "outbuf")
BAND = 16
STOP = 15e-9
Q = 12


# ---------------------------------------------------------------- deck
# The whole core from power-up with the pump in preset and the PFD in reset,
# with the higher coil Q, which gives the larger swing.

def deck(includes, mode, vectors, name):
    instance = core.instance().replace(" core", f" core q={Q}")
    lines = [core.header(f"device voltages, mode {mode}", includes, BAND, mode),
             core.supplies(), core.reference(1.0),
             "vpre  preset  0 {vdd}", "vrst  pfd_rst 0 {vdd}",
             instance, core.loads(), core.kick(), core.filter_start(0.45),
             core.control(vectors, [f"tran {core.STEP:.4e} {STOP:.4e} 0 {core.STEP:.4e}",
                                    f"wrdata {name}.txt " + " ".join(vectors)])]
    return "\n".join(lines)


def main():
    run_dir, includes, env = core.environment()

    cells = core.subcircuits(includes)
    nets = ["0" if port == "vss" else port for port in core.PORTS]
    found = devices.lv_devices(cells, "core", "xcore", nets, set(CELLS))
    missing = [cell for cell in CELLS if cell not in {owner for owner, _ in found.values()}]
    if missing:
        raise measure.MeasureError(f"no sg13_lv device found in {', '.join(missing)}")
    vectors = sorted({f"v({net})" for _, terminals in found.values()
                      for net in terminals if net != "0"})

    decks = {f"devices_{mode}": deck(includes, mode, vectors, f"devices_{mode}")
             for mode in (1, 0)}
    spicerun.run(run_dir, env, decks)

    worst = {}
    for name in decks:
        data = measure.read_wrdata(run_dir / f"{name}.txt", vectors)
        for cell, (peak, device) in devices.peak_by_cell(data, found).items():
            if peak > worst.get(cell, (-1.0, ""))[0]:
                worst[cell] = (peak, device)
    for cell in CELLS:
        print(f"vmax_{cell} = {worst[cell][0]:.4f}")
    for cell in CELLS:
        print(f"{cell}: worst device {worst[cell][1]}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spicerun.RunError) as error:
        print(f"devices: {error}", file=sys.stderr)
        sys.exit(1)
