# ------------------------------------------------------------------------------
# test_reset_test.py    Parser and run of the logic reset test
# ------------------------------------------------------------------------------

import shutil

import pytest

from windoubler import reset_test
from windoubler.reset_test import ResetTestError, parse

FINISH = "benches/logic/reset_tb.sv:139: $finish called at 5570087 (1ps)"


def output(unknown_lines=(), checks="checks = 5 of 5", total=None, finish=True):
    lines = list(unknown_lines)
    if checks is not None:
        lines.append(checks)
    if total is not None:
        lines.append(f"unknown_bits = {total}")
    if finish:
        lines.append(FINISH)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# parse
# ------------------------------------------------------------------------------

def test_clean_output_reads_zero():
    assert parse(output(total=0)) == 0


def test_unknown_bits_are_counted():
    lines = ["unknown reset_no_reference band[3] = x",
             "unknown running reg_rdata@5[1] = z",
             "unknown second_reset dc_clk[0] = x"]
    assert parse(output(lines, total=3)) == 3


def test_listed_and_counted_must_agree():
    lines = ["unknown running band[0] = x", "unknown running band[1] = x"]
    with pytest.raises(ResetTestError):
        parse(output(lines, total=1))
    with pytest.raises(ResetTestError):
        parse(output(lines[:1], total=2))


def test_missing_checks_fail():
    with pytest.raises(ResetTestError):
        parse(output(checks="checks = 3 of 5", total=0))
    with pytest.raises(ResetTestError):
        parse(output(checks=None, total=0))


def test_unfinished_run_fails():
    with pytest.raises(ResetTestError):
        parse(output(total=0, finish=False))


def test_garbled_output_fails():
    with pytest.raises(ResetTestError):
        parse(output(["unknown running band[0] = 1"], total=1))
    with pytest.raises(ResetTestError):
        parse(output(total=0).replace("unknown_bits = 0", "unknown_bits = none"))
    with pytest.raises(ResetTestError):
        parse("segmentation fault\n")


def test_empty_output_fails():
    with pytest.raises(ResetTestError):
        parse("")


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ResetTestError):
        reset_test.run(tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module reset_tb; initial begin end\n")
    monkeypatch.setattr(reset_test, "BENCH", broken)
    with pytest.raises(ResetTestError):
        reset_test.run(tmp_path / "build")


def test_unreset_flop_is_caught(tmp_path, monkeypatch):
    # dc_swap left out of the reset stays unknown until the first clocks after the reference
    # starts, where the watchdog's abort clears it, so the two checks before that catch it
    rtl = tmp_path / "rtl"
    shutil.copytree(reset_test.RTL, rtl)
    source = rtl / "calibration_search.sv"
    text = source.read_text()
    reset_line = "            dc_swap     <= 1'b0;\n            dc_clk      <= 1'b1;\n"
    assert text.count(reset_line) == 1
    source.write_text(text.replace(reset_line, "            dc_clk      <= 1'b1;\n"))
    monkeypatch.setattr(reset_test, "RTL", rtl)
    assert reset_test.run(tmp_path / "build") == 2


def test_logic_leaves_no_unknown_output(tmp_path):
    assert reset_test.run(tmp_path) == 0
