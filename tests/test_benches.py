# ------------------------------------------------------------------------------
# test_benches.py    Figures that the bench post scripts derive
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

from windoubler import measure, spicerun

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


cycles_post = load("cycles")


# ---------------------------------------------------------------- count

def test_worst_count_all_equal():
    assert cycles_post.worst_count([20] * 12) == 20


@pytest.mark.parametrize("counts", [[20, 19, 20, 21, 20, 22], [22, 20, 21, 20, 19, 20]])
def test_worst_count_farthest_in_either_order(counts):
    assert cycles_post.worst_count(counts) == 22


def test_worst_count_low_side():
    assert cycles_post.worst_count([20, 20, 17, 20]) == 17


# ---------------------------------------------------------------- correction sign

def run(first, last, swing):
    return {"first": first, "last": last, "swing": swing}


def test_correction_right_sign():
    lead = run(100e-12, 80e-12, 0.02)
    lag = run(-100e-12, -80e-12, -0.02)
    assert cycles_post.correction_ok(lead, lag) == 1


def test_correction_swapped_pump():
    lead = run(100e-12, 120e-12, -0.02)
    lag = run(-100e-12, -120e-12, 0.02)
    assert cycles_post.correction_ok(lead, lag) == 0


def test_correction_wrong_oscillator_sign():
    lead = run(100e-12, 120e-12, 0.02)
    lag = run(-100e-12, -120e-12, -0.02)
    assert cycles_post.correction_ok(lead, lag) == 0


def test_correction_common_offset_cancels():
    # both runs drift by +15 ps from a frequency offset, the gap still closes
    lead = run(100e-12, 105e-12, 0.02)
    lag = run(-100e-12, -75e-12, -0.02)
    assert cycles_post.correction_ok(lead, lag) == 1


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
