# ------------------------------------------------------------------------------
# test_devices.py    Device walk, MOSFET count and peak voltages
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from windoubler import devices, measure

NETLIST = """
.subckt inner a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XM2 a n1 b vss sg13_lv_pmos w=1u l=0.13u
.ends
.subckt outer p q vss
x1 p q vss inner
XM3 p q vss vss sg13_lv_nmos w=1u l=0.13u
XR1 p q vss rppd w=1u l=2u
.ends
.subckt top r s
xo r s 0 outer
x2 r s 0 inner
.ends
"""


def cells():
    return devices.subcircuits([NETLIST])


def test_count_expands_every_level():
    assert devices.mosfet_count(cells(), "top") == 5


def test_devices_belong_to_first_target():
    found = devices.lv_devices(cells(), "top", "xtop", ["r", "s"], {"outer"})
    assert sorted(found) == ["xtop.xo.x1.xm1", "xtop.xo.x1.xm2", "xtop.xo.xm3"]
    assert {owner for owner, _ in found.values()} == {"outer"}
    assert found["xtop.xo.x1.xm2"][1] == ["r", "xtop.xo.x1.n1", "s", "0"]


def test_unknown_top_fails():
    with pytest.raises(measure.MeasureError):
        devices.mosfet_count(cells(), "missing")


def test_port_count_mismatch_fails():
    with pytest.raises(measure.MeasureError):
        devices.lv_devices(cells(), "top", "xtop", ["r"], {"outer"})


def data(a, b):
    time = np.linspace(0, 1e-9, 5)
    return {"time": time, "v(a)": np.array(a), "v(b)": np.array(b)}


@pytest.mark.parametrize("a,b,peak", [([0, 1.3, 0, 0, 0], [0, 0, 0, 0, 0], 1.3),
                                      ([0, 0, 0, 0, 0], [0, 1.3, 0, 0, 0], 1.3)])
def test_peak_either_terminal(a, b, peak):
    found = {"x.m1": ("cell", ["a", "b", "0", "0"])}
    assert devices.peak_by_cell(data(a, b), found)["cell"][0] == pytest.approx(peak)


def test_peak_worst_device_in_either_order():
    wave = data([0, 1.0, 0, 0, 0], [0, 0, 0, 1.25, 0])
    first = {"x.m1": ("cell", ["a", "0", "0", "0"]), "x.m2": ("cell", ["b", "0", "0", "0"])}
    second = dict(reversed(list(first.items())))
    assert devices.peak_by_cell(wave, first)["cell"] == (pytest.approx(1.25), "x.m2")
    assert devices.peak_by_cell(wave, second)["cell"] == (pytest.approx(1.25), "x.m2")


def test_peak_missing_vector_fails():
    found = {"x.m1": ("cell", ["a", "c", "0", "0"])}
    with pytest.raises(measure.MeasureError):
        devices.peak_by_cell(data([0] * 5, [0] * 5), found)
