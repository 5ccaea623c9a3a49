# ------------------------------------------------------------------------------
# test_calibration.py    The logic's calibration searches against set doublers
# ------------------------------------------------------------------------------

import pathlib

import pytest

from windoubler import calibration
from windoubler.calibration import CalibrationError, Limits, Widths

ROOT = pathlib.Path(__file__).resolve().parents[1]
WIDTHS = Widths(offset=8, trim=5)
LIMITS = Limits(offset=230, trim=17)

PORTS = ("inp inn outp outn mode mode_b t0 t1 t2 t3 t4 oi0 oi1 oi2 oi3 oi4 oi5 oi6 oi7 "
         "oq0 oq1 oq2 oq3 oq4 oq5 oq6 oq7 hold_i hold_i_b hold_q hold_q_b vbt vcc vdd vss").split()


# ---------------------------------------------------------------- set doubler
# Each path's balance code and the offsets after the XOR and after the swap, in
# codes. A higher offset code at polarity 1 lowers the XOR mean, a higher trim
# code raises it, as the logic assumes.

class Doubler:
    def __init__(self, balance_i, balance_q, balance_trim, after_xor=0.0, comparator=0.0):
        self.balance = {"i": balance_i, "q": balance_q}
        self.balance_trim = balance_trim
        self.after_xor = after_xor
        self.comparator = comparator
        self.settings = []

    def decide(self, setting):
        self.settings.append(setting)
        top = 1 << (WIDTHS.offset - 1)
        if setting.hold_i or setting.hold_q:
            path = "q" if setting.hold_i else "i"
            held = setting.offset_i if setting.hold_i else setting.offset_q
            code = setting.offset_q if path == "q" else setting.offset_i
            sign = 1 if held >= top else -1
            mean = sign * (self.balance[path] - code) + self.after_xor
        else:
            mean = setting.trim - self.balance_trim + self.after_xor
        if setting.swap:
            mean = -mean
        return int(mean + self.comparator > 0)


# ---------------------------------------------------------------- searches

def test_offset_passes_cancel_the_offset_after_the_xor():
    doubler = Doubler(117.3, 136.6, 16.0, after_xor=5.0)
    result = calibration.search(calibration.OFFSET_I, WIDTHS, LIMITS, doubler.decide,
                                {"trim": 16, "offset_i": 128, "offset_q": 128})
    assert result.passes == (122, 112)
    assert result.code == 117
    assert result.error == 0
    assert len(result.decisions) == 16


def test_first_decision_at_mid_code_and_polarity_on_held_top_bit():
    doubler = Doubler(117.3, 136.6, 16.0)
    calibration.search(calibration.OFFSET_I, WIDTHS, LIMITS, doubler.decide,
                       {"trim": 16, "offset_i": 128, "offset_q": 237})
    first, second = doubler.settings[0], doubler.settings[8]
    assert (first.offset_i, first.hold_q, first.hold_i) == (128, 1, 0)
    assert first.offset_q == 128 + (237 & 127)
    assert second.offset_q == 237 & 127
    assert doubler.settings[1].offset_i == 64


def test_trim_swaps_the_second_pass():
    doubler = Doubler(128, 128, 11.4, comparator=3.0)
    result = calibration.search(calibration.TRIM, WIDTHS, LIMITS, doubler.decide,
                                {"trim": 16, "offset_i": 160, "offset_q": 20})
    assert [setting.swap for setting in doubler.settings] == [0] * 5 + [1] * 5
    assert result.passes == (8, 14)
    assert result.code == 11
    assert all(setting.offset_i == 160 and not setting.hold_i for setting in doubler.settings)


def test_pass_on_a_rail_sets_the_error_and_keeps_mid_code():
    doubler = Doubler(242.0, 128.0, 16.0, after_xor=20.0)
    result = calibration.search(calibration.OFFSET_I, WIDTHS, LIMITS, doubler.decide,
                                {"trim": 16, "offset_i": 128, "offset_q": 128})
    assert result.passes[0] == 255
    assert (result.error, result.code) == (1, 128)


@pytest.mark.parametrize("after_xor, passes, error", [(115.0, (243, 13), 0), (116.0, (244, 12), 1)])
def test_offset_pass_difference_limit(after_xor, passes, error):
    doubler = Doubler(128.3, 128.3, 16.0, after_xor=after_xor)
    result = calibration.search(calibration.OFFSET_Q, WIDTHS, LIMITS, doubler.decide,
                                {"trim": 16, "offset_i": 128, "offset_q": 128})
    assert result.passes == passes
    assert (result.error, result.code) == (error, 128)


def test_trim_pass_difference_over_the_limit_fails():
    doubler = Doubler(128, 128, 15.5, comparator=9.5)
    result = calibration.search(calibration.TRIM, WIDTHS, LIMITS, doubler.decide,
                                {"trim": 16, "offset_i": 128, "offset_q": 128})
    assert abs(result.passes[0] - result.passes[1]) > LIMITS.trim
    assert (result.error, result.code) == (1, 16)


def test_calibrate_runs_the_sequencer_order():
    doubler = Doubler(123.2, 132.7, 19.3, after_xor=2.0, comparator=1.0)
    codes, errors, results = calibration.calibrate(WIDTHS, LIMITS, doubler.decide)
    # the offset after the XOR sits ahead of the swap, so the trim keeps it
    assert codes == {"offset_q": 132, "offset_i": 123, "trim": 17}
    assert errors == {"offset_error": 0, "trim_error": 0}
    assert sum(len(result.decisions) for result in results.values()) == 42
    assert all(setting.hold_i for setting in doubler.settings[:16])
    assert all(setting.hold_q for setting in doubler.settings[16:32])
    assert all(setting.offset_q & 127 == 132 & 127 for setting in doubler.settings[16:32])


def test_a_decision_that_is_no_bit_fails():
    with pytest.raises(CalibrationError):
        calibration.search(calibration.TRIM, WIDTHS, LIMITS, lambda setting: 0.5,
                           {"trim": 16, "offset_i": 128, "offset_q": 128})


# ---------------------------------------------------------------- widths and limits

def test_widths_follow_the_port_list():
    assert calibration.widths_from_ports(PORTS) == WIDTHS
    narrower = [port for port in PORTS if port not in ("oi7", "oq7")]
    assert calibration.widths_from_ports(narrower) == Widths(offset=7, trim=5)


def test_ports_with_a_gap_or_unequal_paths_fail():
    with pytest.raises(CalibrationError):
        calibration.widths_from_ports([port for port in PORTS if port != "oi3"])
    with pytest.raises(CalibrationError):
        calibration.widths_from_ports(PORTS + ["oi8"])
    with pytest.raises(CalibrationError):
        calibration.widths_from_ports([port for port in PORTS if not port.startswith("t")])


def test_limits_come_from_the_rtl(tmp_path):
    assert calibration.limits_from_rtl(ROOT / "rtl" / "calibration_search.sv") == LIMITS
    bare = tmp_path / "search.sv"
    bare.write_text("module search #(parameter int TRIM_LIMIT = 17) ();\nendmodule\n")
    with pytest.raises(CalibrationError):
        calibration.limits_from_rtl(bare)
