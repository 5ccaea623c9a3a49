# ------------------------------------------------------------------------------
# pumpcurve.py    Static pump currents against vtune
# ------------------------------------------------------------------------------

import numpy as np

from windoubler import core, measure, spicerun

SIDES = ("up", "dn")


# ==============================================================================
# Decks
# ==============================================================================

# Only one side is steered to the output. The other side runs into the dummy,
# which then leaves its range, but the replica that sets the sink does not
# depend on it.

def deck(includes, side, low, high, step, name):
    """The pump with its bias cell, out swept from low to high with one side on."""
    up, down = side == "up", side == "dn"
    high_level, low_level = "{vdd}", "0"
    lines = [core.header(f"pump {side} current against vtune", includes, 0, 1), core.supplies(),
             "xbias vbt iref_cp vpreset vcc vdd 0 bias",
             "xcp   up up_b dn dn_b 0 iref_cp vpreset out vdd 0 cp",
             f"vup   up   0 {high_level if up else low_level}",
             f"vupb  up_b 0 {low_level if up else high_level}",
             f"vdn   dn   0 {high_level if down else low_level}",
             f"vdnb  dn_b 0 {low_level if down else high_level}",
             f"vhold out  0 {low:.4f}"]
    runs = [f"dc vhold {low:.4f} {high + step / 2:.4f} {step:.4f}",
            f"wrdata {name}.txt i(vhold)"]
    return "\n".join(lines) + "\n" + core.control(["i(vhold)"], runs)


# ==============================================================================
# Runs
# ==============================================================================

def currents(run_dir, env, includes, low, high, step, prefix="pump"):
    """vtune points and the UP and DN currents there (A, both positive)."""
    names = {side: f"{prefix}_{side}" for side in SIDES}
    spicerun.run(run_dir, env, {names[side]: deck(includes, side, low, high, step, names[side])
                                for side in SIDES})
    table = {}
    for side in SIDES:
        data = measure.read_wrdata(run_dir / f"{names[side]}.txt", ["i(vhold)"])
        table[side] = (np.asarray(data["time"], dtype=float),
                       np.asarray(data["i(vhold)"], dtype=float))
    vtune, up = table["up"][0], table["up"][1]
    down = -table["dn"][1]
    expected = int(round((high - low) / step)) + 1
    if vtune.size != expected or not np.allclose(vtune, table["dn"][0]):
        raise measure.MeasureError(f"pump sweeps hold {vtune.size} and {table['dn'][0].size} "
                                   f"points, not {expected}")
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError("a pump current is not positive on the sweep")
    return vtune, up, down


def mismatch_pct(up, down):
    """(UP - DN) over their mean, in %."""
    return 200.0 * (up - down) / (up + down)
