#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py    Oscillator bench over bands and tuning voltage
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from windoubler.measure import MeasureError, crossings, frequency, read_wrdata  # noqa: E402
from windoubler import slots, spicerun  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# All 32 codes at seven voltages would take about 10 CPU minutes a corner.
# The range runs therefore take both ends of the bank and both sides of every
# carry into bits 1 to 4, each at both rails, which is where binary weighting
# errors and the largest steps show.
# Five codes across the bank also run at vpreset, from which the bench picks
# the bands nearest 4.88 and 5.12 GHz. Those run across the tuning window, with their
# neighbours at vpreset for the band step, and at both temperature ends for
# the drift. The tuning window is where Kvco holds within 15%.
RANGE_CODES   = (0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 30, 31)
MIDDLE_CODE   = 15
END_CODES     = (0, 31)
RAILS         = (0.0, 1.2)
KVCO_LEVELS   = (0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05)
KVCO_REPORTED = (0.3, 0.45, 0.6, 0.75, 0.9)
TABLE_LEVELS  = (0.3, 0.6, 0.9)
VOLTAGE_CODES = (0, 15, 31)
GAIN_CODES    = (31, 15)
VPRESET       = 0.45
PRESET_CODES  = (0, 8, 15, 23, 31)
TUNE_WINDOW   = (0.15, 0.75)
TARGETS       = (4.88e9, 5.12e9)
TARGET_LEVELS = (0.0, 0.15, 0.45, 0.75, 1.2)
DRIFT_TEMPS   = (-40.0, 125.0)

STEPS_PER_CYCLE = 100
F_CEILING       = 6.4e9
SETTLE          = 1.0e-9
WINDOW          = 1.5e-9
STARTUP_STOP    = 8.0e-9
STARTUP_STEP    = 4.0e-12
STARTUP_KICK    = 1.0e-3

L_DIFF    = 0.8e-9
C_SIDE    = 2.5e-12
AMPLITUDE = 0.4
LOAD_DIV  = "40f"
LOAD_DBL  = "40f"
BIT_DRIVE = "2k"

BITS      = [f"b{k}" for k in range(5)] + [f"b{k}n" for k in range(5)]
PORT_NETS = dict({"lp": "lp", "ln": "ln", "vtune": "vtune", "vbt": "vbtcore",
                  "vcc": "vcco", "vdd": "vdd", "vss": "0"}, **{bit: bit for bit in BITS})

TANK    = ["v(lp)", "v(ln)"]
OUTPUTS = ["v(divp)", "v(divn)", "v(dblp)", "v(dbln)"]
SUPPLY  = ["i(vcco)", "i(vccb)", "i(vdd)"]


class BenchError(Exception):
    """A simulation that did not run or gave no usable result."""


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir:
        run_dir = Path(run_dir)
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        run_dir = ROOT / "build" / "vco_bench"
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.spice"
        netlist = ROOT / "build" / "xschem" / "vco.spice"
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
        sections = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                    ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                    ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
        lines = ["* tt"] + [f".lib {models / name} {section}" for name, section in sections]
        lines += [".temp 27", ".param vdd=1.2", ".param vcc=1.5"]
        header.write_text("\n".join(lines) + "\n")

    # The buffer is not the bench's own cell, so its schematic netlist is
    # included whenever the sign-off netlist does not carry it.
    includes = [header, netlist]
    if not netlist.is_file():
        raise BenchError(f"missing {netlist}")
    if ".subckt vcobuf" not in netlist.read_text().lower():
        includes.append(ROOT / "build" / "xschem" / "vcobuf.spice")
    includes.append(ROOT / "spice" / "coil.sp")
    for path in includes:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = run_dir / ".spiceinit"
    if not init.is_file():
        shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", init)
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    return run_dir, includes, netlist, env


def lv_devices(netlist):
    """Terminal nets of every sg13_lv device in the vco, named as bench vectors."""
    text = netlist.read_text().lower().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise BenchError(f"{netlist}: no vco subcircuit")
    ports = match.group(1).split()
    devices = {}
    for line in match.group(2).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices[fields[0]] = [PORT_NETS[net] if net in ports else f"xv.{net}"
                                  for net in fields[1:5]]
    if not devices:
        raise BenchError(f"{netlist}: no sg13_lv device in the vco")
    return devices


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def circuit(includes, code, level, q):
    bits = []
    for k in range(5):
        on = (code >> k) & 1
        bits += [f"Vb{k}  d{k}  0 {{vdd*{on}}}", f"Rb{k}  d{k}  b{k} {BIT_DRIVE}",
                 f"Vbn{k} dn{k} 0 {{vdd*{1 - on}}}", f"Rbn{k} dn{k} b{k}n {BIT_DRIVE}"]
    bits = "\n".join(bits)
    include_lines = "\n".join(f".include {path}" for path in includes)
    return f"""{include_lines}

* supplies and bias stand-ins
Vcco  vcco 0 {{vcc}}
Vccb  vccb 0 {{vcc}}
Vdd   vdd  0 {{vdd}}
Ibias vccb vbt 100u
XMbias vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1
Icore vccb vbtcore 100u
XMcore vbtcore vbtcore 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* tuning voltage through a loop filter stand-in
Vset vset 0 dc {level}
Rset vset vtune 1k
Cset vtune 0 20p

* band code and its complement from register outputs of about 2 kOhm
{bits}

* tank, oscillator and buffers with their next stages stood in
XL lp ln vcco 0 coil q={q}
XV lp ln vtune {" ".join(BITS)} vbtcore vcco vdd 0 vco
XB1 lp ln divp divn vbt vccb 0 vcobuf
XB2 lp ln dblp dbln vbt vccb 0 vcobuf
Cdivp divp 0 {LOAD_DIV}
Cdivn divn 0 {LOAD_DIV}
Cdblp dblp 0 {LOAD_DBL}
Cdbln dbln 0 {LOAD_DBL}
"""


def control(lines):
    body = "\n".join(lines)
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
{body}
quit
.endc
.end
"""


def transient_deck(includes, code, levels, q, step, stop, kick, outputs, vectors):
    # A later tran in the same deck starts without the coil current of the .ic
    # kick and reads 6 MHz low at slow, so each run after the first follows a reset.
    runs = []
    for index, (level, output) in enumerate(zip(levels, outputs)):
        if index:
            runs += ["reset", f"alter vset dc = {level}"]
        runs += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                 "rusage trantime",
                 f"wrdata {output} {' '.join(vectors)}"]
    return (f"* vco bench, code {code}, coil Q {q}\n"
            + circuit(includes, code, levels[0], q)
            + f"\n.ic v(lp)={{vcc+{kick / 2:.5f}}} v(ln)={{vcc-{kick / 2:.5f}}}\n\n"
            + control(runs))


def ac_deck(includes, code, level, q, outputs):
    runs = []
    for current, output in zip(("100u", "0"), outputs):
        runs += [f"alter icore dc = {current}",
                 "ac lin 201 4e9 6e9",
                 "let zr = real(v(ln) - v(lp))",
                 "let zi = imag(v(ln) - v(lp))",
                 f"wrdata {output} zr zi"]
    return (f"* vco loop gain, code {code}, coil Q {q}\n"
            + circuit(includes, code, level, q)
            + "\n* differential test current, core switched off for the passive tank\n"
            + "Iinject lp ln dc 0 ac 1\n\n"
            + control(runs))


def at_temperature(run_dir, includes, temp):
    """Includes with the corner header copied at another temperature.

    The temperature is set in the header, not by option temp in the control
    block, because option temp left the oscillator 4 MHz away from the same
    deck with .temp at 125 C.
    """
    header = includes[0]
    lines = [line for line in header.read_text().splitlines()
             if not line.strip().lower().startswith(".temp")]
    copy = run_dir / f"{header.stem}_{temp_label(temp)}{header.suffix}"
    copy.write_text("\n".join(lines + [f".temp {temp:g}"]) + "\n")
    return [copy] + list(includes[1:])


def temp_label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):.0f}c"


def kick_for(amplitude, q):
    """Differential .ic whose coil current holds the energy of the given amplitude."""
    series = 2 * np.pi * 5e9 * L_DIFF / q
    return amplitude * np.sqrt(C_SIDE / 2 / L_DIFF) * series


def simulate(run_dir, env, name, text):
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    log = run_dir / f"{name}.log"
    with open(log, "w") as handle:
        slot = slots.acquire(slots.BACKGROUND)
        try:
            process = subprocess.Popen(["nice", "-n", str(spicerun.NICENESS), "ngspice", "-b",
                                        path.name], cwd=run_dir, env=env, pass_fds=(slot,),
                                       stdout=handle, stderr=subprocess.STDOUT)
        finally:
            os.close(slot)
        status = process.wait()
    output = log.read_text()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "too small" in lowered:
            raise BenchError(f"{name}: {line.strip()} (see {log})")

    # reset restarts the rusage total, so each figure is one run
    return [float(value) for value in
            re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", output)]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def tank_run(path, vectors):
    data = read_wrdata(str(path), vectors)
    t = data["time"]
    differential = data["v(lp)"] - data["v(ln)"]
    f = frequency(t, differential, 0.0, skip=SETTLE)
    edges = crossings(t, differential, 0.0, "rise")
    edges = edges[edges >= SETTLE]
    inside = (t >= edges[0]) & (t <= edges[-1])
    steps = np.count_nonzero(inside) / (edges.size - 1)
    amplitude = (differential[inside].max() - differential[inside].min()) / 4
    return f, steps, amplitude, data


def device_peak(data, devices):
    keep = data["time"] >= SETTLE
    peak, worst = 0.0, ""
    for name, nets in devices.items():
        waves = np.vstack([np.zeros(np.count_nonzero(keep)) if net == "0"
                           else data[f"v({net})"][keep] for net in nets])
        spread = float((waves.max(axis=0) - waves.min(axis=0)).max())
        if spread > peak:
            peak, worst = spread, name
    return peak, worst


def startup_time(path):
    data = read_wrdata(str(path), TANK)
    t = data["time"]
    differential = data["v(lp)"] - data["v(ln)"]
    edges = crossings(t, differential, 0.0, "rise")
    if edges.size < 12:
        raise MeasureError(f"{path}: {edges.size} cycles, the oscillator did not start")
    peaks = np.array([differential[(t >= a) & (t < b)].max()
                      for a, b in zip(edges[:-1], edges[1:])])
    final = peaks[-5:].mean()
    if peaks[-5:].min() < 0.9 * final or final < 0.05:
        raise MeasureError(f"{path}: amplitude {final:.3f} V has not settled")
    first = int(np.flatnonzero(peaks >= 0.9 * final)[0])
    return edges[first + 1]


def loop_gain(active_path, passive_path):
    """Core conductance over tank loss at the resonance of the active tank."""
    active = read_wrdata(str(active_path), ["zr", "zi"])
    passive = read_wrdata(str(passive_path), ["zr", "zi"])
    f = active["time"]
    y_active = 1.0 / (active["zr"] + 1j * active["zi"])
    y_passive = 1.0 / (passive["zr"] + 1j * passive["zi"])
    resonance = crossings(f, y_active.imag, 0.0, "rise")
    if resonance.size != 1:
        raise MeasureError(f"{active_path}: {resonance.size} resonances between 4 and 6 GHz")
    g_active = np.interp(resonance[0], f, y_active.real)
    g_passive = np.interp(resonance[0], f, y_passive.real)
    if g_passive <= 0.0:
        raise MeasureError(f"{passive_path}: tank conductance {g_passive:g} S is not positive")
    return 1.0 - g_active / g_passive


def nearest_code(preset, target):
    """Band whose frequency at vpreset lies nearest the target, inside the bank."""
    codes = np.array([code for code, _ in preset], dtype=float)
    inverse = np.array([1.0 / f ** 2 for _, f in preset])
    order = np.argsort(inverse)
    code = np.interp(1.0 / target ** 2, inverse[order], codes[order])
    return int(np.clip(round(code), 1, 30))


def target_label(f):
    return f"{f / 1e9:.2f}".replace(".", "p")


def label(level):
    return f"{level:.2f}".replace(".", "p")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Oscillator bench over bands and tuning voltage")
    parser.add_argument("--codes", help="comma-separated range codes in place of the plan")
    parser.add_argument("--quick", action="store_true", help="middle code, start-up and loop gain only")
    parser.add_argument("--plot", metavar="DIR", help="write vco_tuning.png into DIR")
    args = parser.parse_args()

    run_dir, includes, netlist, env = environment()
    devices = lv_devices(netlist)
    nets = sorted({net for terminals in devices.values() for net in terminals if net != "0"})
    watched = sorted(set(TANK) | {f"v({net})" for net in nets})
    full = watched + OUTPUTS + SUPPLY
    codes = RANGE_CODES
    if args.codes:
        codes = tuple(int(code) for code in args.codes.split(","))
    if args.quick:
        codes = ()
    step = 1.0 / (F_CEILING * STEPS_PER_CYCLE)
    stop = SETTLE + WINDOW
    kick = {q: kick_for(AMPLITUDE, q) for q in (10, 12)}
    steps_seen = []
    peaks = {}
    table = {}

    # middle code over the tuning range
    levels = sorted(set(KVCO_LEVELS) | set(RAILS))
    outputs = [f"middle_{label(level)}.txt" for level in levels]
    times = simulate(run_dir, env, "middle", transient_deck(
        includes, MIDDLE_CODE, levels, 10, step, stop, kick[10], outputs, full))
    if len(times) != len(levels):
        raise BenchError("the middle-code log lacks a transient time")
    for level, output, seconds in zip(levels, outputs, times):
        f, steps, amplitude, data = tank_run(run_dir / output, full)
        table[(MIDDLE_CODE, level)] = f
        steps_seen.append(steps)
        if level in RAILS:
            peaks[(MIDDLE_CODE, 10, level)] = device_peak(data, devices)
        if level == 0.6:
            keep = data["time"] >= SETTLE
            tank_amplitude = amplitude
            swing = min(float(data[name][keep].max() - data[name][keep].min()) for name in OUTPUTS)
            i_vco = -float(data["i(vcco)"][keep].mean())
            i_buffers = -float(data["i(vccb)"][keep].mean())
            i_vdd = -float(data["i(vdd)"][keep].mean())
            ms_per_point = 1e3 * seconds / data["time"].size

    # band ends, with the device voltages at the watched codes
    for code in sorted((set(codes) | set(END_CODES)) - {MIDDLE_CODE}):
        code_levels = (RAILS + ((VPRESET,) if code in PRESET_CODES else ())
                       + (TABLE_LEVELS if code in END_CODES else ()))
        vectors = full if code in VOLTAGE_CODES else TANK
        outputs = [f"code{code:02d}_{label(level)}.txt" for level in code_levels]
        simulate(run_dir, env, f"code{code:02d}", transient_deck(
            includes, code, code_levels, 10, step, stop, kick[10], outputs, vectors))
        for level, output in zip(code_levels, outputs):
            f, steps, _, data = tank_run(run_dir / output, vectors)
            table[(code, level)] = f
            steps_seen.append(steps)
            if code in VOLTAGE_CODES and level in RAILS:
                peaks[(code, 10, level)] = device_peak(data, devices)

    # device voltages with the higher coil Q
    if not args.quick:
        for code in VOLTAGE_CODES:
            outputs = [f"q12_code{code:02d}_{label(level)}.txt" for level in RAILS]
            simulate(run_dir, env, f"q12_code{code:02d}", transient_deck(
                includes, code, RAILS, 12, step, stop, kick[12], outputs, full))
            for level, output in zip(RAILS, outputs):
                _, steps, _, data = tank_run(run_dir / output, full)
                steps_seen.append(steps)
                peaks[(code, 12, level)] = device_peak(data, devices)

    # bands nearest the ends of the range, tuning range and drift
    picked = {}
    drift = {}
    if not args.quick:
        preset = sorted((code, f) for (code, level), f in table.items() if level == VPRESET)
        for target in TARGETS:
            code = nearest_code(preset, target)
            picked[target] = code
            name = f"target{target_label(target)}"
            wanted = [level for level in TARGET_LEVELS if (code, level) not in table]
            runs = {name: (code, wanted)}
            for neighbour in (code - 1, code + 1):
                if (neighbour, VPRESET) not in table:
                    runs[f"{name}_code{neighbour:02d}"] = (neighbour, [VPRESET])
            for deck, (run_code, run_levels) in runs.items():
                if not run_levels:
                    continue
                outputs = [f"{deck}_{label(level)}.txt" for level in run_levels]
                simulate(run_dir, env, deck, transient_deck(
                    includes, run_code, run_levels, 10, step, stop, kick[10], outputs, TANK))
                for level, output in zip(run_levels, outputs):
                    f, steps, _, _ = tank_run(run_dir / output, TANK)
                    table[(run_code, level)] = f
                    steps_seen.append(steps)

            # same band and vtune at both ends of the temperature range
            ends_hz = []
            for temp in DRIFT_TEMPS:
                deck = f"drift{target_label(target)}_{temp_label(temp)}"
                simulate(run_dir, env, deck, transient_deck(
                    at_temperature(run_dir, includes, temp), code, [VPRESET], 10, step, stop,
                    kick[10], [f"{deck}.txt"], TANK))
                ends_hz.append(tank_run(run_dir / f"{deck}.txt", TANK)[0])
            drift[target] = tuple(ends_hz)

    # start-up from a small kick
    simulate(run_dir, env, "startup", transient_deck(
        includes, MIDDLE_CODE, [0.6], 10, STARTUP_STEP, STARTUP_STOP, STARTUP_KICK,
        ["startup.txt"], TANK))
    startup = startup_time(run_dir / "startup.txt")

    # small-signal loop gain at the lowest band at vtune 0, and at the middle
    gains = {}
    for code in GAIN_CODES:
        outputs = [f"gain{code:02d}_active.txt", f"gain{code:02d}_passive.txt"]
        simulate(run_dir, env, f"gain{code:02d}", ac_deck(includes, code, 0.0, 10, outputs))
        gains[code] = loop_gain(run_dir / outputs[0], run_dir / outputs[1])

    # band figures
    if min(steps_seen) < STEPS_PER_CYCLE:
        raise BenchError(f"only {min(steps_seen):.1f} time steps in a cycle")
    ends = {code: (table[(code, RAILS[0])], table[(code, RAILS[1])])
            for code in {code for code, _ in table}
            if (code, RAILS[0]) in table and (code, RAILS[1]) in table}
    overlaps, band_steps = [], []
    for code in sorted(ends):
        if code + 1 in ends:
            low_a, high_a = ends[code]
            low_b, high_b = ends[code + 1]
            width = max(high_a - low_a, high_b - low_b)
            overlaps.append((100.0 * (high_b - low_a) / width, code))
            band_steps.append((low_a - low_b) / 1e6)
    if not overlaps and not (args.quick or args.codes):
        raise BenchError("no pair of adjacent codes was run")

    # figures
    print(f"codes_run = {len(ends)}")
    print(f"f_low_ghz = {min(low for low, _ in ends.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high for _, high in ends.values()) / 1e9:.4f}")
    if overlaps:
        overlap, overlap_code = min(overlaps)
        print(f"overlap_min_pct = {overlap:.1f}")
        print(f"overlap_min_code = {overlap_code}")
        print(f"band_step_min_mhz = {min(band_steps):.1f}")
        print(f"band_step_max_mhz = {max(band_steps):.1f}")
    for (code, level), f in sorted(table.items()):
        if code in END_CODES + (MIDDLE_CODE,):
            print(f"f_code{code:02d}_vt{label(level)}_ghz = {f / 1e9:.4f}")
    for level in KVCO_REPORTED:
        below, above = round(level - 0.15, 2), round(level + 0.15, 2)
        kvco = (table[(MIDDLE_CODE, above)] - table[(MIDDLE_CODE, below)]) / (above - below)
        print(f"kvco_{label(level)} = {kvco / 1e6:.1f}")
    vmax, worst = max(peaks.values())
    print(f"vmax_lv = {vmax:.3f}")
    print(f"highest sg13_lv device voltage on {worst}", file=sys.stderr)
    print(f"tank_amp_mv = {1e3 * tank_amplitude:.0f}")
    print(f"buffer_swing_mv = {1e3 * swing:.0f}")
    print(f"i_vco_ma = {1e3 * i_vco:.3f}")
    print(f"i_vcobuf_ma = {1e3 * i_buffers / 2:.3f}")
    print(f"i_vdd_ma = {1e3 * i_vdd:.3f}")
    print(f"startup_ns = {startup * 1e9:.2f}")
    for code, gain in gains.items():
        print(f"loop_gain_code{code:02d} = {gain:.2f}")
    margins = []
    span = DRIFT_TEMPS[1] - DRIFT_TEMPS[0]
    for target, code in picked.items():
        name = target_label(target)
        centre = table[(code, VPRESET)]
        band_step = (table[(code - 1, VPRESET)] - table[(code + 1, VPRESET)]) / 2
        cold, hot = drift[target]
        drift_hz = hot - cold
        need = 0.5 + abs(drift_hz) / band_step
        down = (centre - table[(code, TUNE_WINDOW[0])]) / band_step
        up = (table[(code, TUNE_WINDOW[1])] - centre) / band_step
        down_rail = (centre - table[(code, RAILS[0])]) / band_step
        up_rail = (table[(code, RAILS[1])] - centre) / band_step
        margins += [down - need, up - need]
        print(f"band_{name} = {code}")
        print(f"f_{name}_vpreset_ghz = {centre / 1e9:.4f}")
        print(f"band_step_{name}_mhz = {band_step / 1e6:.1f}")
        print(f"drift_{name}_mhz = {drift_hz / 1e6:.1f}")
        print(f"drift_{name}_ppm_k = {1e6 * drift_hz / centre / span:.1f}")
        print(f"range_need_{name}_steps = {need:.2f}")
        print(f"range_down_{name}_steps = {down:.2f}")
        print(f"range_up_{name}_steps = {up:.2f}")
        print(f"range_down_rail_{name}_steps = {down_rail:.2f}")
        print(f"range_up_rail_{name}_steps = {up_rail:.2f}")
    if margins:
        print(f"range_margin_steps = {min(margins):.2f}")
    print(f"ms_per_point = {ms_per_point:.2f}")

    if args.plot:
        plot(Path(args.plot), levels, table, ends)


def plot(folder, levels, table, ends):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.5))
    left.plot(levels, [table[(MIDDLE_CODE, level)] / 1e9 for level in levels], "o-")
    left.set_xlabel("vtune (V)")
    left.set_ylabel(f"frequency at code {MIDDLE_CODE} (GHz)")
    left.grid(True)
    codes = sorted(ends)
    right.vlines(codes, [ends[code][0] / 1e9 for code in codes],
                 [ends[code][1] / 1e9 for code in codes], linewidth=3)
    right.set_xlabel("band code")
    right.set_ylabel("frequency, vtune 0 to 1.2 V (GHz)")
    right.grid(True)
    figure.tight_layout()
    figure.savefig(folder / "vco_tuning.png", dpi=120)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
