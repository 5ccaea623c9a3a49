# ------------------------------------------------------------------------------
# test_benches.py    Figures that the bench scripts derive
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from windoubler import core, cycles, measure, spicerun, tune


# ---------------------------------------------------------------- count

def test_worst_count_all_equal():
    assert cycles.worst_count([20] * 12) == 20


@pytest.mark.parametrize("counts", [[20, 19, 20, 21, 20, 22], [22, 20, 21, 20, 19, 20]])
def test_worst_count_farthest_in_either_order(counts):
    assert cycles.worst_count(counts) == 22


def test_worst_count_low_side():
    assert cycles.worst_count([20, 20, 17, 20]) == 17


# ---------------------------------------------------------------- correction sign
# Each run is given by its phase errors and its vtune samples, one per cycle.

def run(errors, vtune):
    return {"errors": np.array(errors), "vtune": np.array(vtune)}


DRIFT = [0.0, 5e-12, 10e-12, 15e-12]
ZERO = run(DRIFT, [0.45, 0.452, 0.454, 0.456])


def test_correction_right_sign():
    lead = run([100e-12 + d - 5e-12 * k for k, d in enumerate(DRIFT)], [0.45, 0.46, 0.47, 0.48])
    lag = run([-100e-12 + d + 5e-12 * k for k, d in enumerate(DRIFT)], [0.45, 0.44, 0.43, 0.43])
    assert cycles.correction_ok(ZERO, lead, lag) == 1


def test_correction_swapped_pump():
    lead = run([100e-12 + d + 5e-12 * k for k, d in enumerate(DRIFT)], [0.45, 0.44, 0.43, 0.43])
    lag = run([-100e-12 + d - 5e-12 * k for k, d in enumerate(DRIFT)], [0.45, 0.46, 0.47, 0.48])
    assert cycles.correction_ok(ZERO, lead, lag) == 0


def test_correction_common_drift_cancels():
    # vtune of every run rises from the band's offset; the zero run sets the base
    lead = run([100e-12 + d - 5e-12 * k for k, d in enumerate(DRIFT)], [0.45, 0.46, 0.47, 0.48])
    lag = run([-100e-12 + d + 5e-12 * k for k, d in enumerate(DRIFT)], [0.45, 0.451, 0.452, 0.453])
    assert cycles.correction_ok(ZERO, lead, lag) == 1


def test_correction_gap_must_close():
    lead = run([100e-12 + d + 5e-12 * k for k, d in enumerate(DRIFT)], [0.45, 0.46, 0.47, 0.48])
    lag = run([-100e-12 + d + 5e-12 * k for k, d in enumerate(DRIFT)], [0.45, 0.44, 0.43, 0.43])
    assert cycles.correction_ok(ZERO, lead, lag) == 0


# ---------------------------------------------------------------- lock voltage

def test_lock_voltage_on_a_line():
    volts = [0.37, 0.45, 0.53]
    freqs = [5e9 + 150e6 * (v - 0.5) for v in volts]
    vlock, kvco = tune.lock_voltage(volts, freqs, 5e9, 0.45)
    assert vlock == pytest.approx(0.5, abs=1e-6)
    assert kvco == pytest.approx(150e6, rel=1e-6)


def test_lock_voltage_nearer_root_of_a_curve():
    volts = [0.37, 0.45, 0.53]
    freqs = [5e9 + 150e6 * (v - 0.45) - 100e6 * (v - 0.45) ** 2 for v in volts]
    vlock, kvco = tune.lock_voltage(volts, freqs, 5.0e9 + 3e6, 0.45)
    assert 0.45 < vlock < 0.48
    assert kvco < 150e6


def test_lock_voltage_out_of_reach():
    volts = [0.37, 0.45, 0.53]
    freqs = [4.9e9 - 10e6 * (v - 0.45) ** 2 for v in volts]
    with pytest.raises(measure.MeasureError):
        tune.lock_voltage(volts, freqs, 5e9, 0.45)


def test_lock_voltage_negative_gain():
    volts = [0.37, 0.45, 0.53]
    freqs = [5e9 - 150e6 * (v - 0.45) for v in volts]
    with pytest.raises(measure.MeasureError):
        tune.lock_voltage(volts, freqs, 5e9, 0.45)


def test_lock_voltage_needs_three_points():
    with pytest.raises(measure.MeasureError):
        tune.lock_voltage([0.4, 0.5], [4.9e9, 5.1e9], 5e9, 0.45)


# ---------------------------------------------------------------- deck pieces

def test_core_instance_holds_every_port_once():
    text = core.instance().replace("\n+", " ")
    words = text.split()
    assert words[0] == "xcore" and words[-1] == "core"
    assert len(words) - 2 == len(core.PORTS)
    assert words[-2] == "0"


# ---------------------------------------------------------------- CPU figures

def test_cpu_figures_last_run():
    log = ("Transient analysis time = 1.5\nTransient timepoints = 100\n"
           "Transient analysis time = 12.0\nTransient timepoints = 4000\n")
    assert spicerun.cpu(log) == (12.0, 4000)


def test_cpu_figures_missing():
    with pytest.raises(spicerun.RunError):
        spicerun.cpu("no statistics here")


# ---------------------------------------------------------------- measure lines

def test_measured_value():
    assert spicerun.measured("tfb                 =  4.381400e-08\n", "tfb") == 4.3814e-08


def test_measured_failed():
    log = "Error: measure  tfb  when(WHEN) : out of interval\n meas tran tfb ... failed!\n"
    with pytest.raises(spicerun.RunError):
        spicerun.measured(log, "tfb")
