# ------------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the measurement library
# ------------------------------------------------------------------------------

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from windoubler import measure

from windoubler.measure import (
    MeasureError, average_power, crossings, cycle_counts, frequency,
    lock_check, phase_errors, read_wrdata, spur_dbc,
)

ROOT = pathlib.Path(__file__).resolve().parents[1]
PS = 1e-12
REF_PERIOD = 4e-9
OSC_PERIOD = 200e-12


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def uneven_grid(stop, step, seed=1):
    """Simulator-like time grid with steps between 0.3 and 1.0 of step."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(2 * stop / step) + 10)
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    return grid[grid <= stop]


def write_wrdata(path, header, rows):
    with open(path, "w") as handle:
        if header is not None:
            handle.write("".join(f" {name:<15s}" for name in header) + "\n")
        for row in rows:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def edge_trains(cycles=150, error=None, fb_delay=10 * PS, osc_offset=37 * PS):
    """Reference, feedback and oscillator edges of an ideal locked loop."""
    ref = 1e-9 + REF_PERIOD * np.arange(cycles)
    if error is None:
        error = np.full(cycles, fb_delay)
    fb = ref + error
    osc = np.concatenate([edge - osc_offset + OSC_PERIOD * np.arange(20)
                          for edge in fb])
    osc = np.concatenate((osc, osc[-1] + OSC_PERIOD * np.arange(1, 21)))
    return ref, fb, osc


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

def test_read_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    write_wrdata(path, ["time", "v(out)", "i(vdd)"],
                 [[0.0, 1.0, -2e-3], [1e-12, 1.5, -3e-3], [3e-12, 0.5, -1e-3]])
    data = read_wrdata(path, ["v(out)", "i(vdd)"])
    assert np.allclose(data["time"], [0.0, 1e-12, 3e-12], rtol=0, atol=1e-20)
    assert np.allclose(data["v(out)"], [1.0, 1.5, 0.5])
    assert np.allclose(data["i(vdd)"], [-2e-3, -3e-3, -1e-3])


def test_read_name_forms(tmp_path):
    path = tmp_path / "forms.txt"
    write_wrdata(path, ["time", "out", "vdd#branch"], [[0.0, 1.0, 2.0], [1.0, 3.0, 4.0]])
    data = read_wrdata(path, ["v(out)", "I(VDD)", "out"])
    assert list(data["v(out)"]) == [1.0, 3.0]
    assert list(data["I(VDD)"]) == [2.0, 4.0]
    assert list(data["out"]) == [1.0, 3.0]


def test_read_all_vectors(tmp_path):
    path = tmp_path / "all.txt"
    write_wrdata(path, ["time", "a", "b"], [[0.0, 1.0, 2.0], [1.0, 3.0, 4.0]])
    data = read_wrdata(path)
    assert sorted(data) == ["a", "b", "time"]
    assert list(data["b"]) == [2.0, 4.0]


def test_read_paired_scale(tmp_path):
    path = tmp_path / "pairs.txt"
    write_wrdata(path, ["time", "v(a)", "time", "v(b)"],
                 [[0.0, 1.0, 0.0, -1.0], [2e-12, 2.0, 2e-12, -2.0]])
    data = read_wrdata(path, ["v(b)", "v(a)"])
    assert list(data["v(a)"]) == [1.0, 2.0]
    assert list(data["v(b)"]) == [-1.0, -2.0]
    assert list(data["time"]) == [0.0, 2e-12]


def test_read_without_header(tmp_path):
    single = tmp_path / "single.txt"
    write_wrdata(single, None, [[0.0, 1.0, 2.0], [1.0, 3.0, 4.0]])
    data = read_wrdata(single, ["a", "b"])
    assert list(data["a"]) == [1.0, 3.0] and list(data["b"]) == [2.0, 4.0]

    pairs = tmp_path / "pairs.txt"
    write_wrdata(pairs, None, [[0.0, 1.0, 0.0, 2.0], [1.0, 3.0, 1.0, 4.0]])
    data = read_wrdata(pairs, ["a", "b"])
    assert list(data["a"]) == [1.0, 3.0] and list(data["b"]) == [2.0, 4.0]

    with pytest.raises(MeasureError):
        read_wrdata(single)
    with pytest.raises(MeasureError):
        read_wrdata(single, ["a", "b", "c", "d"])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(out)"])
    path.write_text(" time            v(out)         \n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(out)"])


def test_read_garbled_line(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 1.0e-12 1.2x\n 2.0e-12 1.4\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(out)"])


def test_read_ragged_line(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 1.0e-12\n 2.0e-12 1.4\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(out)"])


def test_read_missing_vector(tmp_path):
    path = tmp_path / "missing.txt"
    write_wrdata(path, ["time", "v(out)"], [[0.0, 1.0], [1.0, 2.0]])
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(out)", "v(fb)"])


def test_read_time_not_increasing(tmp_path):
    path = tmp_path / "backwards.txt"
    write_wrdata(path, ["time", "v(out)"], [[0.0, 1.0], [2.0, 2.0], [1.0, 3.0]])
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(out)"])
    write_wrdata(path, ["time", "v(out)"], [[0.0, 1.0], [1.0, 2.0], [1.0, 3.0]])
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(out)"])


def test_read_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 1.0e-12 nan\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(out)"])


def test_read_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    deck = tmp_path / "sine.sp"
    deck.write_text(
        "wrdata sine\n"
        "vsine a 0 sin(0 1 1e9)\n"
        "rload a b 1k\n"
        "cload b 0 1p\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 5p 5n\n"
        "set wr_vecnames\n"
        "wrdata pairs.txt v(a) v(b)\n"
        "set wr_singlescale\n"
        "wrdata single.txt v(a) v(b) i(vsine)\n"
        ".endc\n"
        ".end\n")
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True)
    single = read_wrdata(tmp_path / "single.txt", ["v(a)", "v(b)", "i(vsine)"])
    pairs = read_wrdata(tmp_path / "pairs.txt", ["v(a)", "v(b)"])
    assert np.array_equal(single["time"], pairs["time"])
    assert np.array_equal(single["v(b)"], pairs["v(b)"])
    assert frequency(single["time"], single["v(a)"]) == pytest.approx(1e9, rel=1e-4)
    assert np.allclose(single["i(vsine)"], -(single["v(a)"] - single["v(b)"]) / 1e3,
                       atol=1e-7)


# ------------------------------------------------------------------------------
# crossings and frequency
# ------------------------------------------------------------------------------

def test_crossings_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, -1.0, 3.0, -1.0])
    assert np.allclose(crossings(t, v, 0.0, "rise"), [0.5, 2.25])
    assert np.allclose(crossings(t, v, 0.0, "fall"), [1.5, 3.75])
    assert np.allclose(crossings(t, v, 0.0, "both"), [0.5, 1.5, 2.25, 3.75])
    assert np.allclose(crossings(t, v, 0.5, "rise"), [0.75, 2.375])


def test_crossings_sample_on_level():
    t = np.arange(7.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, 0.0, 0.0, -1.0])
    assert np.allclose(crossings(t, v, 0.0, "rise"), [1.0])
    assert np.allclose(crossings(t, v, 0.0, "fall"), [4.0])


def test_crossings_touch_is_no_crossing():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, -1.0, 0.0, 1.0])
    assert np.allclose(crossings(t, v, 0.0, "rise"), [3.0])
    assert crossings(t, v, 0.0, "fall").size == 0


def test_crossings_bad_input():
    with pytest.raises(MeasureError):
        crossings([], [])
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0])
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], edge="up")
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], level="high")
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], ["0.0", "x"])


def test_frequency_sine():
    t = uneven_grid(20e-9, 2e-12)
    v = 0.2 * np.sin(2 * np.pi * 5e9 * t + 0.3) + 1.3
    assert frequency(t, v, level=1.3) == pytest.approx(5e9, rel=1e-5)
    assert frequency(t, v, level=1.3, skip=10e-9) == pytest.approx(5e9, rel=1e-5)


def test_frequency_skip_excludes_start():
    t = uneven_grid(20e-9, 2e-12)
    phase = np.where(t < 10e-9, 2 * np.pi * 2.5e9 * t,
                     2 * np.pi * 2.5e9 * 10e-9 + 2 * np.pi * 5e9 * (t - 10e-9))
    v = np.sin(phase)
    assert frequency(t, v, skip=10.05e-9) == pytest.approx(5e9, rel=1e-5)
    assert frequency(t, v) < 4.5e9


def test_frequency_too_few_crossings():
    t = uneven_grid(0.5e-9, 2e-12)
    with pytest.raises(MeasureError):
        frequency(t, np.sin(2 * np.pi * 5e9 * t))


def test_cycle_counts():
    fb = np.array([0.0, 20.0, 39.0, 60.0, 80.0])
    osc = np.arange(-0.5, 85.0, 1.0)
    assert cycle_counts(osc, fb) == [20, 19, 21, 20]
    fb = np.array([0.0, 20.0, 41.0, 60.0, 80.0])
    assert cycle_counts(osc, fb) == [20, 21, 19, 20]
    assert cycle_counts(np.arange(25.0), [0.5, 20.0, 21.0]) == [19, 1]
    with pytest.raises(MeasureError):
        cycle_counts([], fb)
    with pytest.raises(MeasureError):
        cycle_counts(osc, [1.0])


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------

def test_phase_error_sign():
    ref = 1e-9 + REF_PERIOD * np.arange(10)
    assert np.allclose(phase_errors(ref, ref + 30 * PS), 30 * PS, rtol=0, atol=1e-16)
    assert np.allclose(phase_errors(ref, ref - 30 * PS), -30 * PS, rtol=0, atol=1e-16)


def test_phase_error_picks_nearest():
    ref = np.array([0.0, 4.0, 8.0, 12.0])
    assert np.allclose(phase_errors(ref, [-1.0, 3.0, 9.5, 14.0]), [-1.0, -1.0, 1.5, 2.0])
    assert np.allclose(phase_errors(ref, [1.0, 5.5, 7.0, 10.0]), [1.0, 1.5, -1.0, -2.0])


def test_phase_error_outside_half_period():
    ref = np.array([0.0, 4.0, 8.0, 12.0])
    times, errors = phase_errors(ref, [0.5, 10.5, 12.5], with_times=True)
    assert np.allclose(times, [0.0, 12.0]) and np.allclose(errors, [0.5, 0.5])


def test_phase_error_empty():
    with pytest.raises(MeasureError):
        phase_errors([], [1.0])
    with pytest.raises(MeasureError):
        phase_errors([0.0, 4.0], [])


def test_lock_locked():
    ref, fb, osc = edge_trains()
    result = lock_check(ref, fb, osc)
    assert result["locked"] == 1
    assert result["static_error_s"] == pytest.approx(10 * PS, abs=1e-16)
    assert result["drift_s"] < 1e-15
    assert result["settle_s"] == 0.0
    assert result["slips"] == 0
    assert result["ratio_ok"] == 1


def test_lock_leading_feedback():
    ref, fb, osc = edge_trains(fb_delay=-25 * PS)
    result = lock_check(ref, fb, osc)
    assert result["locked"] == 1
    assert result["static_error_s"] == pytest.approx(-25 * PS, abs=1e-16)


def test_lock_settling():
    cycles = 300
    error = 400 * PS * np.exp(-np.arange(cycles) / 20.0)
    ref, fb, osc = edge_trains(cycles, error=error)
    result = lock_check(ref, fb, osc)
    expected = 20.0 * math.log(400 / 2.0)
    assert result["locked"] == 1
    assert result["settle_s"] == pytest.approx(math.ceil(expected) * REF_PERIOD,
                                               abs=1.01 * REF_PERIOD)


def test_lock_missing_feedback_edge():
    ref, fb, osc = edge_trains()
    fb = np.delete(fb, 20)
    result = lock_check(ref, fb, osc)
    assert result["locked"] == 0
    assert result["slips"] >= 1


def test_lock_extra_oscillator_cycle():
    ref, fb, osc = edge_trains()
    osc = np.sort(np.append(osc, fb[30] + 0.5 * OSC_PERIOD))
    result = lock_check(ref, fb, osc)
    assert result["locked"] == 0
    assert result["slips"] == 1
    assert result["ratio_ok"] == 1


def test_lock_ratio_in_window():
    ref, fb, osc = edge_trains()
    osc = np.delete(osc, np.searchsorted(osc, fb[140]) + 3)
    result = lock_check(ref, fb, osc)
    assert result["locked"] == 0
    assert result["ratio_ok"] == 0


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_lock_drift(direction):
    cycles = 150
    error = np.full(cycles, 10 * PS)
    error[-100:] += direction * 5 * PS * np.arange(100) / 99
    ref, fb, osc = edge_trains(cycles, error=error)
    result = lock_check(ref, fb, osc)
    assert result["locked"] == 0
    assert result["slips"] == 0
    assert result["drift_s"] == pytest.approx(5 * PS * 90 / 99, rel=1e-6)


def test_lock_small_drift_passes():
    cycles = 150
    error = np.full(cycles, 10 * PS)
    error[-100:] += 1 * PS * np.arange(100) / 99
    ref, fb, osc = edge_trains(cycles, error=error)
    assert lock_check(ref, fb, osc)["locked"] == 1


def test_lock_short_run():
    ref, fb, osc = edge_trains(109)
    with pytest.raises(MeasureError):
        lock_check(ref, fb, osc)
    with pytest.raises(MeasureError):
        lock_check(ref, [], osc)


# ------------------------------------------------------------------------------
# Power and spectrum
# ------------------------------------------------------------------------------

def test_average_power_scalar_voltage():
    t = uneven_grid(10e-9, 5e-12)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)
    power = average_power(t, current, 1.5, 2e-9, 7e-9)
    assert power == pytest.approx(1.5e-3, rel=1e-5)


def test_average_power_ramp():
    t = np.array([0.0, 0.2, 0.7, 1.0])
    current = 2e-3 * t
    assert average_power(t, current, 1.0, 0.0, 0.5) == pytest.approx(0.5e-3, rel=1e-12)
    assert average_power(t, current, 1.0, 0.5, 1.0) == pytest.approx(1.5e-3, rel=1e-12)


def test_average_power_product():
    t = uneven_grid(10e-9, 2e-12)
    wave = np.sin(2 * np.pi * 1e9 * t)
    assert average_power(t, wave, wave, 1e-9, 9e-9) == pytest.approx(0.5, rel=1e-4)
    assert average_power(t, wave, -wave, 1e-9, 9e-9) == pytest.approx(-0.5, rel=1e-4)


def test_average_power_bad_interval():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        average_power(t, t, 1.0, 0.5, 0.5)
    with pytest.raises(MeasureError):
        average_power(t, t, 1.0, 0.6, 0.4)
    with pytest.raises(MeasureError):
        average_power(t, t, 1.0, 0.5, 1.5)
    with pytest.raises(MeasureError):
        average_power(t, t[:-1], 1.0, 0.1, 0.5)
    with pytest.raises(MeasureError):
        average_power(t, t, "vdd", 0.1, 0.5)


def test_spur_subharmonic():
    t = uneven_grid(12e-9, 1e-12)
    carrier = 0.2 * np.sin(2 * np.pi * 10e9 * t)
    spur = 0.002 * np.sin(2 * np.pi * 5e9 * t + 1.0)
    v = 1.3 + carrier + spur
    assert spur_dbc(t, v, 10e9, 5e9, 1e-9, 100) == pytest.approx(-40.0, abs=0.05)
    assert spur_dbc(t, v, 5e9, 10e9, 1e-9, 50) == pytest.approx(40.0, abs=0.05)
    assert spur_dbc(t, 1.3 + carrier + 0.1 * spur, 10e9, 5e9, 1e-9, 100) == \
        pytest.approx(-60.0, abs=0.1)


def test_spur_off_bin():
    t = uneven_grid(12e-9, 1e-12)
    v = np.sin(2 * np.pi * 10e9 * t)
    with pytest.raises(MeasureError):
        spur_dbc(t, v, 10e9, 5e9, 1e-9, 101)
    with pytest.raises(MeasureError):
        spur_dbc(t, v, 10e9, 5e9, 1e-9, 200)
    with pytest.raises(MeasureError):
        spur_dbc(t, v, 10e9, 10e9, 1e-9, 100)


# ------------------------------------------------------------------------------
# Behavioural oscillator and divider
# ------------------------------------------------------------------------------

def test_behavioural_divider(tmp_path):
    ngspice = shutil.which("ngspice")
    osdi = ROOT / "build" / "osdi" / "vco_va.osdi"
    assert ngspice, "ngspice is needed for this test"
    assert osdi.is_file(), "run make osdi first"
    deck = tmp_path / "divider.sp"
    deck.write_text(
        "divider\n"
        f".include {ROOT / 'spice' / 'behav' / 'fbdiv_va.sp'}\n"
        "vvcc vcc 0 1.5\n"
        "vvdd vdd 0 1.2\n"
        "vtune vtune 0 0.9\n"
        "nvco outp outn vtune vcc 0 vco_model\n"
        ".model vco_model vco_va f0=5e9 kvco=150e6 v0=0.6\n"
        "xdiv outp outn fb vdd 0 fbdiv_va delay=80p\n"
        ".control\n"
        f"pre_osdi {osdi}\n"
        "set num_threads=1\n"
        "tran 2p 25n 0 2p\n"
        "let vdiff = v(outp) - v(outn)\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "wrdata wave.txt vdiff v(fb)\n"
        ".endc\n"
        ".end\n")
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True)
    data = read_wrdata(tmp_path / "wave.txt", ["vdiff", "v(fb)"])
    osc = crossings(data["time"], data["vdiff"], 0.0, "rise")
    fb = crossings(data["time"], data["v(fb)"], 0.6, "rise")
    assert frequency(data["time"], data["vdiff"], skip=2e-9) == \
        pytest.approx(5.045e9, rel=1e-3)
    assert cycle_counts(osc, fb) == [20] * (fb.size - 1)
    before = osc[np.searchsorted(osc, fb) - 1]
    assert np.allclose(fb[1:] - before[1:], 80 * PS, rtol=0, atol=0.2 * PS)


# ---------------------------------------------------------------- reference tone on vtune

def tone(amplitude, drift=0.0, frequency=250e6, phase=0.3):
    t = np.linspace(0, 200e-9, 20001)
    return t, 0.45 + drift * t + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def test_tone_amplitude_known_sine():
    t, v = tone(1e-3)
    assert measure.tone_amplitude(t, v, 100e-9, 20, 250e6) == pytest.approx(1e-3, rel=1e-2)


def test_tone_amplitude_drift_removed():
    t, v = tone(1e-3, drift=2e4)
    assert measure.tone_amplitude(t, v, 100e-9, 20, 250e6) == pytest.approx(1e-3, rel=1e-2)


def test_tone_amplitude_other_frequency_rejected():
    t, v = tone(1e-3, frequency=500e6)
    assert measure.tone_amplitude(t, v, 100e-9, 20, 250e6) < 1e-5


def test_tone_amplitude_window_outside_fails():
    t, v = tone(1e-3)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, v, 150e-9, 20, 250e6)


def test_sideband_of_a_set_spur():
    # 1 mV at 150 MHz/V and 250 MHz is beta 6e-4, a sideband at -70.46 dBc
    assert measure.fm_sideband_dbc(1e-3, 150e6, 250e6) == pytest.approx(-70.46, abs=0.01)


def test_sideband_doubles_with_amplitude():
    low = measure.fm_sideband_dbc(1e-3, 150e6, 250e6)
    high = measure.fm_sideband_dbc(2e-3, 150e6, 250e6)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_sideband_without_tone_fails():
    with pytest.raises(measure.MeasureError):
        measure.fm_sideband_dbc(0.0, 150e6, 250e6)


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def clock(duty, period=100 * PS, cycles=30, edge=4 * PS, delay=13 * PS):
    """Trapezoidal clock with 50% crossings a set duty apart."""
    times, levels = [0.0], [0.0]
    for k in range(cycles):
        rise = delay + k * period
        fall = rise + duty * period
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, 1.0, 1.0, 0.0]
    return np.array(times), np.array(levels)


@pytest.mark.parametrize("duty", [0.37, 0.5, 0.62])
def test_duty_cycle_set(duty):
    t, v = clock(duty)
    assert measure.duty_cycle(t, v, 0.5) == pytest.approx(duty, abs=1e-9)


def test_duty_cycle_inverted_clock():
    t, v = clock(0.37)
    assert measure.duty_cycle(t, 1.0 - v, 0.5) == pytest.approx(0.63, abs=1e-9)


def test_duty_cycle_level_matters():
    t, v = clock(0.4, edge=20 * PS)
    low, high = measure.duty_cycle(t, v, 0.25), measure.duty_cycle(t, v, 0.75)
    assert low == pytest.approx(0.4 + 0.1, abs=1e-9)
    assert high == pytest.approx(0.4 - 0.1, abs=1e-9)


def test_duty_cycle_needs_two_periods():
    t, v = clock(0.4, cycles=1)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, v, 0.5)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, np.zeros_like(t), 0.5)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t[:-3], v, 0.5)


# ------------------------------------------------------------------------------
# Subharmonic of the doubler's XOR
# ------------------------------------------------------------------------------
# Each path is a 5 GHz sine with a set offset at its limiter, so its crossings
# move by asin(offset / amplitude) either way. For small shifts the 5 GHz
# component of the XOR, relative to its 10 GHz carrier, is the root sum of
# squares of the two shifts in radians.

F_OSC = 5e9
AMPLITUDE = 0.125


def xor_output(offset_i, offset_q, cycles=42, step=0.05 * PS, gain=40.0):
    t = np.arange(0.0, cycles / F_OSC, step)
    phase = 2 * np.pi * F_OSC * t
    path_i = np.tanh(gain * (np.sin(phase) + offset_i / AMPLITUDE))
    path_q = np.tanh(gain * (np.sin(phase - np.pi / 2) + offset_q / AMPLITUDE))
    return t, -path_i * path_q


def rss_dbc(offset_i, offset_q):
    shift_i = math.asin(offset_i / AMPLITUDE)
    shift_q = math.asin(offset_q / AMPLITUDE)
    return 20 * math.log10(math.hypot(shift_i, shift_q))


@pytest.mark.parametrize("offset_i, offset_q", [(1.5e-3, 0.0), (0.0, 1.5e-3),
                                                (1.5e-3, 1.5e-3), (1.1e-3, -0.65e-3),
                                                (-0.65e-3, 1.1e-3)])
def test_subharmonic_root_sum_of_squares(offset_i, offset_q):
    t, v = xor_output(offset_i, offset_q)
    measured = spur_dbc(t, v, 2 * F_OSC, F_OSC, 1 / F_OSC, 80)
    assert measured == pytest.approx(rss_dbc(offset_i, offset_q), abs=0.15)


def test_subharmonic_paths_do_not_add_linearly():
    t, v = xor_output(1.1e-3, 0.65e-3)
    measured = spur_dbc(t, v, 2 * F_OSC, F_OSC, 1 / F_OSC, 80)
    linear = 20 * math.log10(math.asin(1.1e-3 / AMPLITUDE) + math.asin(0.65e-3 / AMPLITUDE))
    assert measured < linear - 1.5


def test_subharmonic_both_paths_three_db_above_one():
    one = spur_dbc(*xor_output(1.5e-3, 0.0), 2 * F_OSC, F_OSC, 1 / F_OSC, 80)
    both = spur_dbc(*xor_output(1.5e-3, 1.5e-3), 2 * F_OSC, F_OSC, 1 / F_OSC, 80)
    assert both - one == pytest.approx(3.01, abs=0.1)


def test_subharmonic_shift_for_the_binding_row():
    # 0.7 deg in each path is the -35 dBc budget of the doubler
    offset = AMPLITUDE * math.sin(math.radians(0.7))
    measured = spur_dbc(*xor_output(offset, offset), 2 * F_OSC, F_OSC, 1 / F_OSC, 80)
    assert measured == pytest.approx(-35.25, abs=0.15)


# ------------------------------------------------------------------------------
# Doubler bench: subharmonic, window mean and path residuals
# ------------------------------------------------------------------------------

def test_doubler_subharmonic_known_spur():
    t = uneven_grid(6e-9, 1e-12)
    carrier = 0.3 * np.sin(2 * np.pi * 10e9 * t)
    spur = 0.003 * np.sin(2 * np.pi * 5e9 * t + 0.4)
    v = 1.2 + carrier + spur
    assert measure.subharmonic_dbc(t, v, 5e9, 3e-9, 8) == pytest.approx(-40.0, abs=0.05)
    assert measure.subharmonic_dbc(t, 1.2 + carrier + 10 * spur, 5e9, 3e-9, 8) == \
        pytest.approx(-20.0, abs=0.05)


def test_doubler_subharmonic_from_path_shifts():
    # 0.7 deg in each path gives about -35 dBc at the XOR
    offset = AMPLITUDE * math.sin(math.radians(0.7))
    t, v = xor_output(offset, offset)
    measured = measure.subharmonic_dbc(t, v, F_OSC, 1 / F_OSC, 40)
    assert measured == pytest.approx(-35.25, abs=0.15)


def test_doubler_subharmonic_bad_input_fails():
    t = uneven_grid(6e-9, 1e-12)
    v = np.sin(2 * np.pi * 10e9 * t)
    with pytest.raises(MeasureError):
        measure.subharmonic_dbc(t, v, 5e9, 3e-9, 8.5)
    with pytest.raises(MeasureError):
        measure.subharmonic_dbc(t, v, 5e9, 5e-9, 8)
    with pytest.raises(MeasureError):
        measure.subharmonic_dbc([], [], 5e9, 0.0, 8)
    with pytest.raises(MeasureError):
        measure.subharmonic_dbc(t, v[:-3], 5e9, 3e-9, 8)


def test_window_mean_of_a_set_duty():
    t = np.linspace(0.0, 2e-9, 20001)
    v = np.where((t % 200e-12) < 110e-12, 1.0, -1.0)
    assert measure.window_mean(t, v, 0.4e-9, 1.2e-9) == pytest.approx(0.1, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.window_mean(t, v, 1.2e-9, 0.4e-9)
    with pytest.raises(MeasureError):
        measure.window_mean(t, v, 1.2e-9, 2.4e-9)


def test_path_residual_sign_and_size():
    # 1 deg of crossing shift is 1/180 of the duty; the XOR's own 0.3 % cancels
    shift = 1.0 / 180
    assert measure.path_residual_deg(0.5 + shift + 0.003, 0.5 - shift + 0.003) == \
        pytest.approx(1.0)
    assert measure.path_residual_deg(0.5 - shift, 0.5 + shift) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        measure.path_residual_deg(1.2, 0.5)


def test_fitted_residual_reads_both_lines_at_the_code():
    step = 0.12 / 180
    readings = [(code, 1, 0.5 - step * (code - 30.0) + 0.002) for code in (32, 16, 24, 28, 30)]
    readings += [(code, 0, 0.5 + step * (code - 30.0) + 0.002) for code in (32, 48, 40, 36)]
    assert measure.fitted_residual_deg(readings, 30) == pytest.approx(0.0, abs=1e-9)
    assert measure.fitted_residual_deg(readings, 35) == pytest.approx(-0.6)
    with pytest.raises(MeasureError):
        measure.fitted_residual_deg([r for r in readings if r[1] == 1], 30)
    with pytest.raises(MeasureError):
        measure.fitted_residual_deg(readings[:1] + readings[5:], 30)
