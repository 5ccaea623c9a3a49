# ------------------------------------------------------------------------------
# blocks.py    Block runs that give the model its parameters
# ------------------------------------------------------------------------------

import json
import os
import re
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from windoubler import core, measure, model, pumpcurve, spicerun, tune

FREF = 250e6
NDIV = 20
BITS = 5

# tuning curve: a grid about vpreset fine enough for the varactor slices' ripple
CURVE_STEPS = 10
CURVE_STEP = 0.035
CURVE_ORDER = 5
BANK_EXTRA = (0, 31)
DRIFT_TEMPS = (-40.0, 125.0)

# phase path runs
PHASE_STEP = "5p"
PHASE_FIRST = 10e-9
PHASE_CYCLES = 6
PHASE_SKEW = 50e-12
SAMPLE_SKEW = 600e-12
PHASE_VECTORS = ["v(ref)", "v(fb)", "v(xphase.up)", "v(xphase.dn)", "v(dirty_ref)",
                 "v(dirty_fb)", "v(cpout)", "v(xphase.xlpf.zero)", "i(vhold)",
                 "v(xphase.xpfd.up_n)", "v(xphase.xpfd.dn_n)", "v(xphase.xpfd.up_timed)",
                 "v(xphase.xpfd.dn_timed)"]

# static pump currents against vtune
PUMP_LOW = 0.10
PUMP_HIGH = 0.80
PUMP_STEP = 0.10

# filter and tuning-node AC runs
FILTER_FREQ = 2e6
FILTER_BIAS = 0.5

# The simulator slots set how many run at once, so a batch only bounds the
# decks written ahead of their runs.
BATCH = 24

# block runs shared by the loop and model benches
SHARED = "blocks.json"
SHARED_FAILED = "blocks.failed"
SAME_FILES = ("cells.spice", "header.spice")
SHARED_POLLS = 4800
SHARED_POLL_S = 1.0


@dataclass
class Blocks:
    params: model.Params
    lock: tune.Lock
    fit: tune.Fit
    bands_measured: list
    bank_residual: float
    drift_frequencies: dict
    runs: dict


def batches(run_dir, env, decks):
    """Runs decks at most BATCH at a time."""
    names = list(decks)
    for start in range(0, len(names), BATCH):
        spicerun.run(run_dir, env, {name: decks[name] for name in names[start:start + BATCH]})


# ==============================================================================
# Oscillator
# ==============================================================================

def oscillator_file(path):
    """Frequency and vpreset of one oscillator run written by tune.deck."""
    data = measure.read_wrdata(path, tune.VECTORS)
    time = data["time"]
    edges = measure.crossings(time, data["v(xosc.lp)"] - data["v(xosc.ln)"], 0.0)
    edges = edges[edges >= tune.WINDOW_START]
    if edges.size < 20:
        raise measure.MeasureError(f"{path.name}: {edges.size} oscillator edges after start-up")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return frequency, float(np.mean(data["v(vpreset)"][time >= tune.WINDOW_START]))


def oscillator_runs(run_dir):
    """Every oscillator run in the folder, by (band, vtune)."""
    found = {}
    for path in sorted(run_dir.glob("osc_b*_v*.txt")):
        match = re.fullmatch(r"osc_b(\d+)_v(\d+)\.txt", path.name)
        if match:
            band, level = int(match.group(1)), int(match.group(2)) / 1e4
            found[(band, level)] = oscillator_file(path)
    return found


def tuning_curve(points, band, vpreset):
    """Polynomial of frequency against vtune - vpreset in one band."""
    volts = np.array([volt for (code, volt) in points if code == band])
    if volts.size < CURVE_ORDER + 2:
        raise measure.MeasureError(f"{volts.size} tuning points in band {band}")
    freqs = np.array([points[(band, volt)][0] for volt in volts])
    coeffs = np.polyfit(volts - vpreset, freqs, CURVE_ORDER)
    residual = float(np.max(np.abs(np.polyval(coeffs, volts - vpreset) - freqs)))
    if residual > 2e6:
        raise measure.MeasureError(f"tuning curve misses a point by {residual / 1e6:.2f} MHz")
    if np.any(np.polyval(np.polyder(coeffs), volts - vpreset) <= 0):
        raise measure.MeasureError("the tuning curve has no positive gain everywhere")
    return coeffs, float(volts.min()), float(volts.max())


def curve_levels(vpreset):
    """Tuning voltages of the curve's grid, vpreset among them."""
    return [round(vpreset + step * CURVE_STEP, 4) for step in range(-CURVE_STEPS, CURVE_STEPS + 1)]


def tuning_table(points, band, volts):
    """Measured frequency at each grid voltage of one band, for the model's spline.

    The frequency must rise from each point to the next, or the spline would
    give the loop a gain of the wrong sign.
    """
    volts = sorted(volts)
    missing = [volt for volt in volts if (band, volt) not in points]
    if missing:
        raise measure.MeasureError(f"no oscillator run in band {band} at {missing} V")
    if len(volts) < 4:
        raise measure.MeasureError(f"{len(volts)} grid points in band {band}")
    freqs = [points[(band, volt)][0] for volt in volts]
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError(f"band {band} does not rise in frequency along the grid")
    return [float(volt) for volt in volts], [float(freq) for freq in freqs]


def bank_values(points, coeffs, curve_band, vpreset):
    """Every band at vpreset: measured bands as run, the others from a fit.

    Each measured point is moved to vpreset along the tuning curve, scaled by
    (f / f_curve)**3. The fit takes 1/f**2 as linear in the five bank bits,
    one weight for each bit, as a bank of switched capacitors gives.
    """
    curve_f = np.polyval(coeffs, 0.0)
    measured = {}
    for (band, volt), (frequency, _) in points.items():
        scale = (frequency / curve_f) ** 3
        shift = scale * (np.polyval(coeffs, volt - vpreset) - curve_f)
        measured.setdefault(band, []).append(frequency - shift)
    measured = {band: float(np.mean(values)) for band, values in measured.items()}

    def design(codes):
        return np.array([[1.0] + [(code >> bit) & 1 for bit in range(BITS)] for code in codes])

    codes = sorted(measured)
    matrix = design(codes)
    if np.linalg.matrix_rank(matrix) < BITS + 1:
        raise measure.MeasureError(f"bands {codes} do not fix every bit's weight")
    target = np.array([measured[code] ** -2 for code in codes])
    weights, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    fitted = design(range(2 ** BITS)) @ weights
    if np.any(fitted <= 0):
        raise measure.MeasureError("the bank fit gives no frequency for some band")
    bank = list(fitted ** -0.5)
    residual = max(abs(bank[code] - measured[code]) for code in codes)
    for code in codes:
        bank[code] = measured[code]
    return [float(value) for value in bank], codes, float(residual)


def temperature_header(run_dir, includes, temp):
    """The corner header with its temperature replaced."""
    header = includes[0]
    lines = [line for line in header.read_text().splitlines()
             if not line.strip().lower().startswith(".temp")]
    label = f"{'m' if temp < 0 else ''}{abs(temp):.0f}c"
    copy = run_dir / f"{header.stem}_{label}{header.suffix}"
    copy.write_text("\n".join(lines + [f".temp {temp:g}"]) + "\n")
    return [copy] + list(includes[1:]), label


def drift_runs(run_dir, env, includes, band, vtune):
    """Frequency at both ends of the temperature range, same band and vtune.

    Each deck reads its temperature back through a behavioural source, so a
    header that failed to take is caught.
    """
    decks, names = {}, {}
    for temp in DRIFT_TEMPS:
        moved, label = temperature_header(run_dir, includes, temp)
        name = f"drift_{label}"
        text = tune.deck(moved, band, vtune).replace("osc.txt", f"{name}.txt")
        text = text.replace(".control", "btemp tcheck 0 v=temper\n.control", 1)
        text = text.replace("\nsave ", "\nsave v(tcheck) ", 1)
        text = text.replace("rusage trantime", "meas tran temp_check find v(tcheck) at=1n\n"
                            "rusage trantime", 1)
        decks[name], names[temp] = text, name
    batches(run_dir, env, decks)
    result = {}
    for temp, name in names.items():
        read = spicerun.measured((run_dir / f"{name}.log").read_text(), "temp_check")
        if abs(read - temp) > 0.01:
            raise measure.MeasureError(f"{name} ran at {read:g} C, not {temp:g} C")
        result[temp], _ = oscillator_file(run_dir / f"{name}.txt")
    return result


# ==============================================================================
# Phase detector and pump
# ==============================================================================

FB_DRIVERS = {
    # a kit inverter, like the MMD's output cell
    "inverter": "xfbdrv  fb  fbin  vdd 0 sg13g2_inv_2",
    # the behavioural divider's output stage: a 5 ps edge at vdd through 100 ohm
    "behavioural": "bfbdrv  fbdrive 0 v = (1 - v(fbin) / v(vdd)) * v(vdd)\n"
                   "rfbdrv  fbdrive fb 100",
    # the MMD itself, clocked at 20 times fref by a CML stand-in for the vcobuf
    "divider": "\n".join([
        f"vsrcp  srcp 0 sin({{vcc - 0.2}}  0.2 {20 / core.REFERENCE_PERIOD:.6e})",
        f"vsrcn  srcn 0 sin({{vcc - 0.2}} -0.2 {20 / core.REFERENCE_PERIOD:.6e})",
        "rsrcp  srcp fdp 200", "rsrcn  srcn fdn 200",
        "vdivp0 p0 0 {vdd}", "vdivp1 p1 0 0",
        "xfbdiv fdp fdn fb f1g25 p0 p1 vbt vcc vdd 0 fbdiv",
        "xf1g25 f1g25 0 cparasitic c=10f",
        core.divider_start(path="xfbdiv.", feedback="fb")]),
}


def phase_deck(title, includes, vhold, skew, name, driver="inverter", shift=0.0):
    """PFD, pump and filter of the phase subcircuit, vtune held at vhold.

    The reference comes from a kit inverter, and the feedback from the
    driver; skew is the feedback edge minus the reference edge. The MMD sets
    its own edges, so with the divider the reference moves instead, by shift
    (skew is then unused). The pump drives its own filter, so its output
    carries the ripple it has in the loop.
    """
    period = core.REFERENCE_PERIOD
    stop = PHASE_FIRST + PHASE_CYCLES * period + shift
    fb_edge, fb_shift = ("40p", 0.0) if driver == "inverter" else ("5p", 20e-12)

    # The MMD runs from the start, so the PFD is held in reset until half a
    # period before the first reference edge. Otherwise its early feedback
    # edges pump DN for 8 ns and the filter still relaxes in the window.
    reset = "vrst  pfd_rst 0 0"
    if driver == "divider":
        reset = core.release("rst", "pfd_rst", PHASE_FIRST + shift - period / 2)
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + [
        ".include spice/core.sp", "",
        "vcc   vcc    0 {vcc}", "vdd   vdd    0 {vdd}",
        f"vrefin refin 0 pulse({{vdd}} 0 {PHASE_FIRST + shift:.4e} 40p 40p "
        f"{period / 2 - 40e-12:.4e} {period:.4e})"]
    if driver != "divider":
        lines.append(f"vfbin  fbin  0 pulse({{vdd}} 0 {PHASE_FIRST + skew + fb_shift:.4e} "
                     f"{fb_edge} {fb_edge} {period / 2 - 40e-12:.4e} {period:.4e})")
    lines += [
        "xrefdrv ref refin vdd 0 sg13g2_inv_2",
        FB_DRIVERS[driver],
        reset, "vpre  preset 0 0", "",
        "xbias  vbt iref_cp vpreset vcc vdd 0 bias",
        "xphase ref fb pfd_rst preset iref_cp vpreset cpout vtune dirty_ref dirty_fb vdd 0 phase",
        f"vhold  vtune 0 {vhold:.5f}",
        core.filter_start(vhold, path=""),
        core.control(PHASE_VECTORS, [f"tran {PHASE_STEP} {stop:.6e} 0 {PHASE_STEP}",
                                     f"wrdata {name}.txt " + " ".join(PHASE_VECTORS)])]
    return "\n".join(lines)


def _net_charge(data, filt, shift=0.0):
    """Pump charge per reference cycle over the last three cycles.

    It is the charge into the held vtune plus what C1 and C2 took on.
    """
    period = core.REFERENCE_PERIOD
    start = PHASE_FIRST + (PHASE_CYCLES - 3) * period - period / 4 + shift
    stop = start + 3 * period
    time = data["time"]
    held = measure.average_power(time, data["i(vhold)"], 1.0, start, stop) * period

    def change(name):
        return float(np.interp(stop, time, data[name]) - np.interp(start, time, data[name]))
    return held + (filt["c1"] * change("v(xphase.xlpf.zero)")
                   + filt["c2"] * change("v(cpout)")) / 3


def _input_skew(data, vdd, after):
    """Mean feedback minus reference crossing at the PFD's inputs."""
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2)
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    ref = ref[ref >= after]
    errors = measure.phase_errors(ref, fb)
    if errors.size < 2:
        raise measure.MeasureError("no feedback edge near the reference edges")
    return float(np.mean(errors))


def _widths(time, signal, level, after):
    rises = measure.crossings(time, signal, level, "rise")
    falls = measure.crossings(time, signal, level, "fall")
    rises = rises[rises >= after]
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(widths) < 2:
        raise measure.MeasureError(f"{len(widths)} pulses after {after:g} s")
    return float(np.mean(widths))


def _ramp_timeout(data, output, timed, vdd, after):
    """Time from each set of a PFD flip-flop to the time-out of its sample ramp.

    Both nodes fall, the flip-flop's active-low output when it is set and
    the timed node when the ramp has run out within half a period.
    """
    time = data["time"]
    sets = measure.crossings(time, data[output], vdd / 2, "fall")
    outs = measure.crossings(time, data[timed], vdd / 2, "fall")
    sets = sets[sets >= after]
    delays = [outs[outs > edge][0] - edge for edge in sets
              if np.any((outs > edge) & (outs < edge + core.REFERENCE_PERIOD / 2))]
    if len(delays) < 2:
        raise measure.MeasureError(f"{timed} did not time out after {output} fell")
    return float(np.mean(delays))


def lock_windows(lag, lead, zero, vdd, after):
    """Reference and feedback leads beyond which the lock samples read dirty.

    A sample is dirty when its flip-flop stays set for longer than the ramp's
    time-out, and at a lead L it stays set for L plus the internal pulse of
    zero offset. Each window is therefore the time-out, from a run with that
    side leading, less the internal pulse of the zero-offset run.
    """
    windows = {}
    for side, run, node in (("ref", lag, "up"), ("fb", lead, "dn")):
        output, timed = f"v(xphase.xpfd.{node}_n)", f"v(xphase.xpfd.{node}_timed)"
        for name, vectors in (("the leading run", run), ("the zero-offset run", zero)):
            missing = {"time", output, timed} - set(vectors)
            if missing:
                raise measure.MeasureError(f"{name} has no {', '.join(sorted(missing))}")
        timeout = _ramp_timeout(run, output, timed, vdd, after)
        pulse = _widths(zero["time"], -np.asarray(zero[output]), -vdd / 2, after)
        windows[side] = timeout - pulse
        if not windows[side] > 0:
            raise measure.MeasureError(f"the {side} ramp times out {timeout * 1e12:.0f} ps after "
                                       f"the set, within the {pulse * 1e12:.0f} ps pulse")
    return windows["ref"], windows["fb"]


def divider_shifts(run_dir, env, includes, vhold, vdd, skews):
    """Delay of the reference that puts each skew on the MMD's own feedback edges.

    A first run with the reference unshifted finds where the MMD's edges
    fall, because they follow from its start-up state and not from a source.
    """
    name = "phase_probe_divider"
    spicerun.run(run_dir, env, {name: phase_deck("phase path, MMD edge probe", includes, vhold,
                                                 0.0, name, "divider")})
    data = measure.read_wrdata(run_dir / f"{name}.txt", PHASE_VECTORS)
    probe = _input_skew(data, vdd, PHASE_FIRST + 2 * core.REFERENCE_PERIOD)
    return {key: (probe - skew) % core.REFERENCE_PERIOD for key, skew in skews.items()}


def phase_runs(run_dir, env, includes, vhold, vdd, filt, driver="inverter", samples=True):
    """Pump currents, minimum pulse, lock windows and static offset.

    The currents come from the change in net charge per cycle when the
    feedback lags or leads by PHASE_SKEW, the size of the settling run's
    step, with each skew read at the PFD's inputs. They read above the
    pump's static current and fall for longer pulses, so the slope at small
    errors is the one the loop runs on. The slopes differ by more than the
    static error shows, so the net charge at equal inputs is kept apart, as
    the net current while both pumps run for the minimum pulse. Without
    samples the lock windows are left out (None).
    """
    skews = {"phase_zero": 0.0, "phase_lag": PHASE_SKEW, "phase_lead": -PHASE_SKEW}
    if samples:
        skews.update({"sample_lag": SAMPLE_SKEW, "sample_lead": -SAMPLE_SKEW})
    names = {name: f"{name}_{driver}" for name in skews}
    shifts = {name: 0.0 for name in skews}
    if driver == "divider":
        shifts = divider_shifts(run_dir, env, includes, vhold, vdd, skews)
    batches(run_dir, env, {names[name]: phase_deck(f"phase path, skew {skew * 1e12:.0f} ps",
                                                   includes, vhold, skew, names[name], driver,
                                                   shifts[name])
                           for name, skew in skews.items()})
    data = {name: measure.read_wrdata(run_dir / f"{names[name]}.txt", PHASE_VECTORS)
            for name in skews}
    charge = {name: _net_charge(data[name], filt, shifts[name]) for name in skews}
    order = ["sample_lead", "phase_lead", "phase_zero", "phase_lag", "sample_lag"]
    rising = [charge[name] for name in order if name in charge]
    if np.any(np.diff(rising) <= 0):
        raise measure.MeasureError("net charge does not rise with the feedback's lag")

    # slopes against the skew seen at the PFD's inputs
    after = PHASE_FIRST + 2 * core.REFERENCE_PERIOD
    skew = {name: _input_skew(data[name], vdd, after) for name in skews}
    icp_up = (charge["phase_lag"] - charge["phase_zero"]) / (skew["phase_lag"] - skew["phase_zero"])
    icp_dn = (charge["phase_zero"] - charge["phase_lead"]) / (skew["phase_zero"]
                                                             - skew["phase_lead"])
    if not (icp_up > 0 and icp_dn > 0):
        raise measure.MeasureError(f"pump currents {icp_up * 1e6:.1f} and {icp_dn * 1e6:.1f} uA "
                                   "do not oppose the phase error")

    zero = data["phase_zero"]
    min_pulse = 0.5 * (_widths(zero["time"], zero["v(xphase.up)"], vdd / 2, after)
                       + _widths(zero["time"], zero["v(xphase.dn)"], vdd / 2, after))
    window_ref = window_fb = None
    if samples:
        window_ref, window_fb = lock_windows(data["sample_lag"], data["sample_lead"], zero,
                                             vdd, after)

    # static error, and the net current while both pumps run
    static = skew["phase_zero"] - charge["phase_zero"] / (icp_up if charge["phase_zero"] < 0
                                                          else icp_dn)
    return {"icp_up": icp_up, "icp_dn": icp_dn, "icp_both": charge["phase_zero"] / min_pulse,
            "min_pulse_s": min_pulse, "window_ref_s": window_ref, "window_fb_s": window_fb,
            "static_s": static, "pfd_offset_s": skew["phase_zero"]}


def pump_table(run_dir, env, includes, vlock):
    """Static UP and DN currents against vtune, as ratios to their values at vlock."""
    vtune, up, down = pumpcurve.currents(run_dir, env, includes, PUMP_LOW, PUMP_HIGH, PUMP_STEP)
    up_lock, down_lock = np.interp(vlock, vtune, up), np.interp(vlock, vtune, down)
    return {"vtune": [round(float(v), 4) for v in vtune],
            "up_ua": [float(i * 1e6) for i in up], "dn_ua": [float(i * 1e6) for i in down],
            "up_ratio": [float(i / up_lock) for i in up],
            "dn_ratio": [float(i / down_lock) for i in down]}


# ==============================================================================
# Filter and tuning node
# ==============================================================================

def filter_devices(netlist_text, cell="lpf"):
    """Ports of the filter cell, and its devices as (name, model, nodes, rest of line)."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    ports = match.group(1).split()
    if len(ports) != 3:
        raise measure.MeasureError(f"{cell} has ports {ports}, expected in, vtune and vss")
    devices = []
    for line in match.group(2).splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            continue
        plain = [k for k, token in enumerate(tokens) if "=" not in token]
        model_at = plain[-1]
        devices.append((tokens[0], tokens[model_at].lower(), tokens[1:model_at], tokens[model_at:]))
    return ports, devices


def filter_deck(includes, devices):
    """Each filter device alone on its own source, at FILTER_BIAS and FILTER_FREQ."""
    lines = ["* filter devices one by one"] + [f".include {path}" for path in includes]
    for k, (name, kind, nodes, rest) in enumerate(devices):
        terminals = [f"n{k}", "0"] + ["0"] * (len(nodes) - 2)
        lines.append(f"x{k}_{name} " + " ".join(terminals + rest))
        lines.append(f"vs{k} n{k} 0 dc {FILTER_BIAS} ac 1")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FILTER_FREQ:g} {FILTER_FREQ:g}"]
    for k in range(len(devices)):
        lines += [f"let g{k} = real(-i(vs{k}))", f"let b{k} = imag(-i(vs{k}))",
                  f'echo "g{k} = $&g{k}"', f'echo "b{k} = $&b{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def filter_values(run_dir, env, includes):
    """R1, C1, C2, R3 and C3 of the filter cell at the corner.

    The pump side is the first port and vtune the second. R1 runs from the
    pump side to the zero node and R3 from the pump side to vtune, and every
    capacitor, wire loads included, is summed at its node.
    """
    ports, devices = filter_devices(includes[1].read_text())
    pump, tuning = ports[0], ports[1]
    spicerun.run(run_dir, env, {"filter": filter_deck(includes, devices)})
    log = (run_dir / "filter.log").read_text(errors="replace")

    # resistors, which name the zero node
    values = {"c1": 0.0, "c2": 0.0, "c3": 0.0}
    zero = None
    for k, (name, kind, nodes, _) in enumerate(devices):
        if not kind.startswith(("r", "c")):
            raise measure.MeasureError(f"{name} is neither resistor nor capacitor ({kind})")
        if kind.startswith("r"):
            pair = set(nodes[:2])
            resistance = 1.0 / spicerun.measured(log, f"g{k}")
            if pair == {pump, tuning}:
                values["r3"] = resistance
            elif pump in pair:
                zero = (pair - {pump}).pop()
                values["r1"] = resistance
            else:
                raise measure.MeasureError(f"{name} sits between {sorted(pair)}")

    # capacitors by node
    for k, (name, kind, nodes, _) in enumerate(devices):
        if kind.startswith("c"):
            node = nodes[0] if nodes[1] == ports[2] else nodes[1]
            key = {pump: "c2", tuning: "c3", zero: "c1"}.get(node)
            if key is None:
                raise measure.MeasureError(f"{name} sits on {node}")
            values[key] += spicerun.measured(log, f"b{k}") / (2 * np.pi * FILTER_FREQ)
    if "r1" not in values or "r3" not in values:
        raise measure.MeasureError("the filter has no R1 or no R3")
    return values


def admittance_deck(includes, band, vtune):
    """The oscillator cell on its coil, vtune from a source with an AC drive."""
    lines = [core.header(f"tuning-node admittance, band {band}", includes, band, 1),
             core.supplies(),
             "xbias vbt iref_cp vpreset vcc vdd 0 bias",
             "xcoil lp ln vcc 0 coil q=10",
             "xvco  lp ln vtune b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vbt vcc vdd 0 vco",
             f"vtune vtune 0 dc {vtune:.5f} ac 1",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "set numdgt=12", "ac dec 10 10k 1g",
             "let yre = real(-i(vtune))", "let yim = imag(-i(vtune))",
             "wrdata ytune.txt yre yim", ".endc", ".end", ""]
    return "\n".join(lines)


def tuning_admittance(run_dir, env, includes, band, vtune):
    """Frequencies and the real and imaginary admittance of the tuning node."""
    spicerun.run(run_dir, env, {"ytune": admittance_deck(includes, band, vtune)})
    data = measure.read_wrdata(run_dir / "ytune.txt")
    freq, real, imag = data["time"], data["yre"], data["yim"]
    if np.any(imag <= 0):
        raise measure.MeasureError("the tuning node is not capacitive at every frequency")
    return [float(value) for value in freq], [float(v) for v in real], [float(v) for v in imag]


# ==============================================================================
# Every block
# ==============================================================================

def collect(run_dir, env, includes, vdd, temp, lock=None, fit=None):
    """Params at the corner from the block runs, with the lock search and fit unless given.

    The pump and PFD figures are taken on the MMD's own feedback edge, which
    rises far slower than a kit inverter's and moves the static error by
    about 19 ps at tt. The lock sample delay still comes from the runs with
    the inverter.
    """
    if lock is None:
        lock = tune.find_lock(run_dir, env, includes, FREF * NDIV)

    # tuning curve and bank ends
    grid = curve_levels(lock.vpreset)
    curve_points = [(lock.band, volt) for volt in grid
                    if tune._name(lock.band, volt) != tune._name(lock.band, lock.vpreset)]
    extra = [(band, lock.vpreset) for band in BANK_EXTRA]
    decks = {tune._name(band, volt): tune.deck(includes, band, volt).replace(
        "osc.txt", f"{tune._name(band, volt)}.txt") for band, volt in curve_points + extra}
    batches(run_dir, env, decks)
    points = oscillator_runs(run_dir)
    coeffs, low, high = tuning_curve(points, lock.band, lock.vpreset)
    table_volts, table_hz = tuning_table(points, lock.band, grid)
    bank, measured, residual = bank_values(points, coeffs, lock.band, lock.vpreset)

    # drift at the lock voltage
    drift = drift_runs(run_dir, env, includes, lock.band, lock.vlock)
    span = DRIFT_TEMPS[1] - DRIFT_TEMPS[0]
    f_cal = np.polyval(coeffs, lock.vlock - lock.vpreset)
    drift_ppm = (drift[DRIFT_TEMPS[1]] - drift[DRIFT_TEMPS[0]]) / span / f_cal * 1e6

    # filter, phase path, tuning node, divider
    filt = filter_values(run_dir, env, includes)
    phase = phase_runs(run_dir, env, includes, lock.vlock, vdd, filt)
    edge = phase_runs(run_dir, env, includes, lock.vlock, vdd, filt, "divider", samples=False)
    freq, real, imag = tuning_admittance(run_dir, env, includes, lock.band, lock.vlock)
    if fit is None:
        fit = tune.fit_at_lock(run_dir, env, includes, lock, vdd)
    pump = pump_table(run_dir, env, includes, lock.vlock)

    params = model.Params(
        fref=FREF, ndiv=NDIV, bank_hz=bank, vpreset=lock.vpreset,
        tune_coeffs=[float(c) for c in coeffs], tune_band=lock.band,
        vtune_min=low, vtune_max=high, drift_ppm_per_k=float(drift_ppm), temp_cal_c=temp,
        icp_up=edge["icp_up"], icp_dn=edge["icp_dn"], min_pulse_s=edge["min_pulse_s"],
        window_ref_s=phase["window_ref_s"], window_fb_s=phase["window_fb_s"], r1=filt["r1"],
        c1=filt["c1"], c2=filt["c2"], r3=filt["r3"], c3=filt["c3"], ctune=fit.ctune,
        divider_delay_s=fit.delay, pfd_offset_s=edge["pfd_offset_s"], icp_both=edge["icp_both"],
        ytune_hz=freq, ytune_re=real, ytune_im=imag, tune_volts=table_volts, tune_hz=table_hz,
        pump_vtune=pump["vtune"], pump_up_ratio=pump["up_ratio"], pump_dn_ratio=pump["dn_ratio"])
    return Blocks(params=params, lock=lock, fit=fit, bands_measured=measured,
                  bank_residual=residual, drift_frequencies=drift,
                  runs={"phase": edge, "phase_inverter": phase, "filter": filt, "pump": pump})


def with_driver(run_dir, env, includes, found, vdd, driver):
    """The corner's Params with PFD and pump figures taken with another feedback driver."""
    phase = phase_runs(run_dir, env, includes, found.lock.vlock, vdd, found.runs["filter"],
                       driver, samples=False)
    params = replace(found.params, icp_up=phase["icp_up"], icp_dn=phase["icp_dn"],
                     icp_both=phase["icp_both"], min_pulse_s=phase["min_pulse_s"],
                     pfd_offset_s=phase["pfd_offset_s"])
    return params, phase


# ==============================================================================
# Block runs shared between benches
# ==============================================================================
# The loop bench makes the block runs at its corner and leaves them in its run
# folder. The model bench of the same sign-off run takes them from there where
# both folders hold the same cells and header, and makes its own runs where
# they differ (a fault planted in a copy, or a bench run alone).

def _plain(value):
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def save(found, path):
    """Writes the Blocks as JSON, whole or not at all."""
    data = {"params": asdict(found.params), "lock": asdict(found.lock),
            "fit": asdict(found.fit), "bands_measured": found.bands_measured,
            "bank_residual": found.bank_residual,
            "drift_frequencies": found.drift_frequencies, "runs": found.runs}
    path = Path(path)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(_plain(data)) + "\n")
    os.replace(partial, path)


def load(path):
    try:
        data = json.loads(Path(path).read_text())
        return Blocks(params=model.Params.from_dict(data["params"]),
                      lock=tune.Lock(**data["lock"]), fit=tune.Fit(**data["fit"]),
                      bands_measured=data["bands_measured"],
                      bank_residual=data["bank_residual"],
                      drift_frequencies={float(temp): value for temp, value
                                         in data["drift_frequencies"].items()},
                      runs=data["runs"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise spicerun.RunError(f"{path}: {error}") from None


def _circuit_lines(path):
    """A netlist's lines without comments, which name the bench that wrote it."""
    return [line for line in path.read_text(errors="replace").splitlines()
            if not line.lstrip().startswith("*")]


def loop_folder(run_dir):
    """The loop bench's run folder at the same corner, where it holds the same circuits."""
    folder = Path(run_dir).parent.parent / "loop" / Path(run_dir).name
    for name in SAME_FILES:
        mine, theirs = Path(run_dir) / name, folder / name
        if not mine.is_file() or not theirs.is_file() or \
                _circuit_lines(mine) != _circuit_lines(theirs):
            return None
    return folder


def from_loop(folder):
    """The loop bench's Blocks, waiting a bounded number of polls for them."""
    for _ in range(SHARED_POLLS):
        if (folder / SHARED).is_file():
            return load(folder / SHARED)
        if (folder / SHARED_FAILED).is_file():
            raise spicerun.RunError(f"the loop bench's block runs failed in {folder}")
        time.sleep(SHARED_POLL_S)
    raise spicerun.RunError(f"no {SHARED} from the loop bench in {folder} after "
                            f"{SHARED_POLLS} polls")
