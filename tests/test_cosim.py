# ------------------------------------------------------------------------------
# test_cosim.py    Known answers of the doubler model and the cosimulation
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from windoubler import cosim, doubler_model
from windoubler.cosim import CosimError, Prescaler, clean_since, settle_time
from windoubler.doubler_model import Average, Doubler, DoublerError, subharmonic_dbc

MID = doubler_model.DAC_MID
REF_PERIOD = 4e-9
PS = 1e-12


# ------------------------------------------------------------------------------
# Held path and swap
# ------------------------------------------------------------------------------

def test_held_path_sign_follows_polarity():
    doubler = Doubler(error_i_deg=0.5)
    high = doubler.xor_average(16, MID, 32, hold_i=0, hold_q=1, mode=1)
    low = doubler.xor_average(16, MID, 31, hold_i=0, hold_q=1, mode=1)
    expected = doubler_model.MV_PER_DUTY_PCT * doubler_model.DUTY_PCT_PER_PATH_DEG * 0.5
    assert high == pytest.approx(expected, rel=1e-9)
    assert low == pytest.approx(-expected, rel=1e-9)


def test_held_q_path_follows_its_own_error():
    doubler = Doubler(error_i_deg=0.3, error_q_deg=-0.8)
    average = doubler.xor_average(16, 32, 40, hold_i=1, hold_q=0, mode=1)
    error_q = -0.8 - doubler_model.DAC_STEP_Q_DEG * 8
    expected = doubler_model.MV_PER_DUTY_PCT * doubler_model.DUTY_PCT_PER_PATH_DEG * error_q
    assert average == pytest.approx(expected, rel=1e-9)


def test_offset_code_lowers_the_path_duty():
    doubler = Doubler()
    low = doubler.xor_average(16, 16, 32, hold_i=0, hold_q=1, mode=1)
    high = doubler.xor_average(16, 48, 32, hold_i=0, hold_q=1, mode=1)
    assert low > 0 > high
    assert low - high == pytest.approx(doubler_model.MV_PER_DUTY_PCT * doubler_model.DUTY_PCT_PER_PATH_DEG
                                       * doubler_model.DAC_STEP_I_DEG * 32, rel=1e-9)


def test_quadrature_follows_trim():
    doubler = Doubler(quadrature_deg=1.0)
    average = doubler.xor_average(20, MID, MID, 0, 0, 1)
    quadrature = doubler_model.TRIM_SLOPE_DEG * (20 - doubler_model.TRIM_ZERO) + 1.0
    assert average == pytest.approx(
        doubler_model.MV_PER_DUTY_PCT * 0.56 * quadrature, rel=1e-9)
    assert doubler.xor_average(21, MID, MID, 0, 0, 1) > average


def test_swap_inverts_the_decision():
    doubler = Doubler(quadrature_deg=2.0)
    assert doubler.decision(16, MID, MID, 0, 0, swap=0, mode=1) == 1
    assert doubler.decision(16, MID, MID, 0, 0, swap=1, mode=1) == 0


def test_comparator_offset_survives_the_swap():
    doubler = Doubler(shift_mv=1.0, comparator_mv=3.0)
    assert doubler.comparator_input(0.0, swap=0) == pytest.approx(4.0)
    assert doubler.comparator_input(0.0, swap=1) == pytest.approx(2.0)


def test_bypass_gives_no_average():
    doubler = Doubler(quadrature_deg=5.0, error_i_deg=1.0)
    assert doubler.xor_average(0, 0, 63, 0, 1, mode=0) == 0.0


def test_polarity_mean_cancels_offsets_after_the_xor():
    clean = Doubler(error_i_deg=0.9)
    offset = Doubler(error_i_deg=0.9, shift_mv=4.0, comparator_mv=-7.0)
    assert clean.null_code("i", 1) == pytest.approx(clean.null_code("i", 0))
    high, low = offset.null_code("i", 1), offset.null_code("i", 0)
    assert abs(high - low) > 10
    assert 0.5 * (high + low) == pytest.approx(offset.ideal_code("i"), abs=1e-9)
    assert offset.ideal_code("i") == pytest.approx(MID + 0.9 / doubler_model.DAC_STEP_I_DEG)


def test_swap_mean_cancels_the_comparator_offset_only():
    doubler = Doubler(quadrature_deg=1.5, comparator_mv=5.0)
    mean = 0.5 * (doubler.null_trim(0) + doubler.null_trim(1))
    assert mean == pytest.approx(Doubler(quadrature_deg=1.5).null_trim(0))
    shifted = Doubler(quadrature_deg=1.5, shift_mv=5.0)
    assert 0.5 * (shifted.null_trim(0) + shifted.null_trim(1)) != pytest.approx(mean, abs=0.5)


# ------------------------------------------------------------------------------
# Subharmonic
# ------------------------------------------------------------------------------

def test_subharmonic_at_the_architecture_figure():
    assert subharmonic_dbc(0.7, 0.7) == pytest.approx(-35.0, abs=0.01)
    assert subharmonic_dbc(0.7, -0.7) == pytest.approx(-35.0, abs=0.01)


def test_one_path_alone_is_3_db_lower():
    assert subharmonic_dbc(0.7, 0.0) == pytest.approx(-35.0 - 3.01, abs=0.02)
    assert subharmonic_dbc(0.0, 0.7) == pytest.approx(-35.0 - 3.01, abs=0.02)


def test_subharmonic_adds_as_root_sum_of_squares():
    # 0.3 and 0.4 deg make 0.5 deg, not 0.7 deg
    assert subharmonic_dbc(0.3, 0.4) == pytest.approx(subharmonic_dbc(0.5, 0.0), abs=1e-9)
    assert subharmonic_dbc(1.4, 1.4) == pytest.approx(-35.0 + 6.02, abs=0.02)


def test_subharmonic_of_garbled_errors_fails():
    with pytest.raises(DoublerError):
        subharmonic_dbc(float("nan"), 0.1)
    with pytest.raises(DoublerError):
        subharmonic_dbc("0.1", 0.1)


def test_limiter_offset_in_degrees():
    assert doubler_model.limiter_error_deg(3.7, 0.21) == pytest.approx(
        math.degrees(3.7e-3 / 0.21))


def test_draws_repeat_with_the_seed():
    assert doubler_model.drawn(3) == doubler_model.drawn(3)
    assert doubler_model.drawn(3) != doubler_model.drawn(4)


# ------------------------------------------------------------------------------
# Comparator average
# ------------------------------------------------------------------------------

def test_average_settles_through_both_poles():
    doubler = Doubler()
    average = Average(doubler, 0.0, swap=0)
    average.change(0.0, 1.0, swap=0)
    average.advance(5e-9)
    # two poles of 6 and 8 ns: y = 1 - (t1 e^-t/t1 - t2 e^-t/t2) / (t1 - t2)
    t1, t2 = doubler_model.POLE_SHIFT_S, doubler_model.POLE_SWAP_S
    expected = 1 - (t1 * math.exp(-5e-9 / t1) - t2 * math.exp(-5e-9 / t2)) / (t1 - t2)
    assert average.output == pytest.approx(expected, rel=1e-9)
    average.advance(200e-9)
    assert average.output == pytest.approx(1.0, abs=1e-9)


def test_swap_reaches_the_comparator_through_the_second_pole():
    average = Average(Doubler(), 2.0, swap=0)
    average.change(0.0, 2.0, swap=1)
    average.advance(2e-9)
    assert average.output == pytest.approx(-2.0 + 4.0 * math.exp(-0.25), rel=1e-9)
    assert average.decision(2e-9) == 1
    assert average.decision(100e-9) == 0


def test_average_refuses_time_going_back():
    average = Average(Doubler(), 0.0)
    average.advance(1e-9)
    with pytest.raises(DoublerError):
        average.advance(0.5e-9)


# ------------------------------------------------------------------------------
# Garbled doubler inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [
    (32, 32, 32, 0, 0, 1),
    (16, 64, 32, 0, 0, 1),
    (16, 32, -1, 0, 0, 1),
    (16, 32, 32, 2, 0, 1),
    (16, 32, 32, 0, 0, None),
])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(DoublerError):
        Doubler().xor_average(*codes)


def test_garbled_doubler_figures_fail():
    with pytest.raises(DoublerError):
        Doubler(step_i_deg=0.0)
    with pytest.raises(DoublerError):
        Doubler(shift_mv=float("inf"))


# ------------------------------------------------------------------------------
# Prescaler
# ------------------------------------------------------------------------------

def test_prescaler_counts_across_gates_until_cleared():
    prescaler = Prescaler()
    prescaler.start(0.0)
    assert prescaler.state(37) == 5
    prescaler.stop(37)
    prescaler.start(1.0)
    prescaler.stop(30)
    assert prescaler.state() == (67 % 32)
    prescaler.clear()
    assert prescaler.state() == 0


def test_prescaler_stop_without_start_keeps_count():
    prescaler = Prescaler()
    prescaler.stop(12)
    assert prescaler.state() == 0


def test_prescaler_refuses_negative_counts():
    with pytest.raises(CosimError):
        Prescaler().state(-1)


# ------------------------------------------------------------------------------
# Lock criterion
# ------------------------------------------------------------------------------

def ringing_trace(cycles=600, static=-20e-12, start=80e-12, tau=40):
    times = 1e-6 + REF_PERIOD * np.arange(cycles)
    errors = static + start * np.exp(-np.arange(cycles) / tau) * np.cos(np.arange(cycles) / 7)
    return times, errors


def test_settle_time_of_a_known_trace():
    times, errors = ringing_trace()
    settled, static = settle_time(times, errors, REF_PERIOD)
    envelope = 80e-12 * np.exp(-np.arange(600) / 40)
    # the last cycle outside 10 ps lies before 40 ln(8) = 83 cycles
    inside = np.abs(errors - static) <= 10e-12
    last_out = np.flatnonzero(~inside)[-1]
    assert settled == pytest.approx(times[last_out + 1])
    assert last_out <= int(40 * math.log(8)) + 1
    assert envelope[last_out] > 10e-12
    assert static == pytest.approx(-20e-12, abs=0.1e-12)


def test_settle_time_sees_a_late_slip():
    times, errors = ringing_trace()
    errors[450] += 30e-12
    settled, _ = settle_time(times, errors, REF_PERIOD)
    assert settled == pytest.approx(times[451])


def test_settle_time_sees_missing_edges():
    times, errors = ringing_trace()
    keep = np.ones(times.size, bool)
    keep[300:303] = False
    settled, _ = settle_time(times[keep], errors[keep], REF_PERIOD)
    assert settled == pytest.approx(times[303])


def test_settle_time_needs_a_hundred_settled_cycles():
    times, errors = ringing_trace()
    errors[-60] += 50e-12
    with pytest.raises(CosimError):
        settle_time(times, errors, REF_PERIOD)


def test_settle_time_of_an_unsettled_trace_fails():
    times = REF_PERIOD * np.arange(400)
    errors = 3e-12 * np.arange(400)
    with pytest.raises(CosimError):
        settle_time(times, errors, REF_PERIOD)


@pytest.mark.parametrize("times, errors", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    (list(REF_PERIOD * np.arange(200)), [0.0] * 199 + [float("nan")]),
    (list(REF_PERIOD * np.arange(200))[::-1], [0.0] * 200),
])
def test_settle_time_of_garbled_input_fails(times, errors):
    with pytest.raises(CosimError):
        settle_time(times, errors, REF_PERIOD)


# ------------------------------------------------------------------------------
# Clean window of the lock samples
# ------------------------------------------------------------------------------

WINDOW = 200e-12


def entering_trace():
    """Error falling through the window at edge 20, one dirty edge at 60."""
    times = 1e-6 + REF_PERIOD * np.arange(200)
    errors = np.where(np.arange(200) < 20, 500e-12, 50e-12)
    errors[60] = -250e-12
    return times, errors


def test_clean_since_last_dirty_edge():
    times, errors = entering_trace()
    assert clean_since(times, errors, WINDOW, 0.0) == pytest.approx(times[60])


def test_clean_since_waits_for_the_detector():
    times, errors = entering_trace()
    late = times[100] + 1e-9
    assert clean_since(times, errors, WINDOW, late) == pytest.approx(late)
    assert clean_since(times, errors, WINDOW, times[30]) == pytest.approx(times[60])


def test_clean_since_follows_the_window_centre():
    times, errors = entering_trace()
    # centred at +100 ps, the -250 ps edge lies 350 ps out and the 500 ps ones 400 ps
    assert clean_since(times, errors, WINDOW, 0.0, 100e-12) == pytest.approx(times[60])
    # centred at -100 ps, only the 500 ps edges lie out
    assert clean_since(times, errors, WINDOW, 0.0, -100e-12) == pytest.approx(times[19])
    errors = np.full(200, 150e-12)
    assert clean_since(times, errors, WINDOW, 0.0, -100e-12) == pytest.approx(times[-1])
    assert clean_since(times, errors, WINDOW, 0.0, 100e-12) == pytest.approx(times[0])


@pytest.mark.parametrize("times, errors, window, enabled", [
    ([], [], WINDOW, 0.0),
    ([0.0, 1.0], [0.0], WINDOW, 0.0),
    ([0.0, 1.0], [0.0, float("nan")], WINDOW, 0.0),
    ([1.0, 0.0], [0.0, 0.0], WINDOW, 0.0),
    ([0.0, 1.0], [0.0, 0.0], 0.0, 0.0),
    ([0.0, 1.0], [0.0, 0.0], WINDOW, float("nan")),
])
def test_clean_since_of_garbled_input_fails(times, errors, window, enabled):
    with pytest.raises(CosimError):
        clean_since(times, errors, window, enabled)


# ------------------------------------------------------------------------------
# Register fields and results
# ------------------------------------------------------------------------------

def test_control_and_status_fields():
    assert cosim.control_word(mode=1, auto_relock=1) == 0b101
    assert cosim.control_word(offset_override=1) == 0b100000
    assert cosim.status_bits(0b100010) == {"locked": 0, "ready": 1, "band_error": 0,
                                           "trim_error": 0, "offset_error": 0, "ref_lost": 1}
    with pytest.raises(CosimError):
        cosim.control_word(modes=1)
    with pytest.raises(CosimError):
        cosim.status_bits(300)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(CosimError):
        cosim.read_results(tmp_path / "none.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testsuite>")
    with pytest.raises(CosimError):
        cosim.read_results(garbled)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(CosimError):
        cosim.read_results(empty)


def test_results_read_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite>'
                    '<testcase name="a"/><testcase name="b"><failure/></testcase>'
                    '</testsuite></testsuites>')
    assert cosim.read_results(path) == {"a": True, "b": False}
