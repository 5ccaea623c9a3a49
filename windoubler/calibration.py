# ------------------------------------------------------------------------------
# calibration.py    The logic's doubler calibrations, one decision at a time
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

OFFSET_Q = "offset_q"
OFFSET_I = "offset_i"
TRIM = "trim"

# sequencer order: the Q offset with I held, the I offset with Q held, then the trim
ORDER = (OFFSET_Q, OFFSET_I, TRIM)


class CalibrationError(Exception):
    """A search that cannot be set up or that got an unusable decision."""


@dataclass(frozen=True)
class Widths:
    offset: int
    trim: int

    def __post_init__(self):
        for name in ("offset", "trim"):
            if getattr(self, name) < 2:
                raise CalibrationError(f"the {name} code needs at least two bits")

    def bits(self, target):
        return self.trim if target == TRIM else self.offset


@dataclass(frozen=True)
class Limits:
    offset: int
    trim: int

    def of(self, target):
        return self.trim if target == TRIM else self.offset


@dataclass(frozen=True)
class Setting:
    """Every control that the calibration drives, as the doubler and comparator see it."""
    trim: int
    offset_i: int
    offset_q: int
    hold_i: int
    hold_q: int
    swap: int


@dataclass
class Result:
    target: str
    code: int
    error: int
    passes: tuple
    decisions: list = field(default_factory=list)


# ---------------------------------------------------------------- widths and limits

def widths_from_ports(ports):
    """Offset and trim widths from a doubler's port list (oi0.., oq0.., t0..)."""
    def count(prefix):
        found = sorted(int(port[len(prefix):]) for port in ports
                       if re.fullmatch(rf"{prefix}\d+", port))
        if not found or found != list(range(len(found))):
            raise CalibrationError(f"the doubler's {prefix} bits are not {prefix}0 to "
                                   f"{prefix}N: {found}")
        return len(found)

    offset_i, offset_q, trim = count("oi"), count("oq"), count("t")
    if offset_i != offset_q:
        raise CalibrationError(f"{offset_i} I offset bits against {offset_q} Q offset bits")
    return Widths(offset=offset_i, trim=trim)


def limits_from_rtl(path):
    """The pass-difference limits of calibration_search.sv, as its parameters give them."""
    text = Path(path).read_text()
    found = {}
    for name in ("OFFSET_LIMIT", "TRIM_LIMIT"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise CalibrationError(f"{path} has no parameter {name}")
        found[name] = int(match.group(1))
    return Limits(offset=found["OFFSET_LIMIT"], trim=found["TRIM_LIMIT"])


# ---------------------------------------------------------------- one search

def search(target, widths, limits, decide, codes):
    """Runs one two-pass search as calibration_search.sv does.

    decide(setting) returns the comparator's decision (0 or 1) for the
    controls of one decision. codes holds the register values (trim,
    offset_i, offset_q) that the search starts from, and is not changed.
    """
    if target not in ORDER:
        raise CalibrationError(f"unknown calibration target {target!r}")
    trim = target == TRIM
    bits = widths.bits(target)
    top_bit = 1 << (bits - 1)
    mid_code = top_bit
    last_code = (1 << bits) - 1
    limit = limits.of(target)
    offset_top = 1 << (widths.offset - 1)
    offset_low = offset_top - 1

    result = Result(target=target, code=mid_code, error=0, passes=())
    first_code = None
    for second_pass in (0, 1):
        code = top_bit
        trial = top_bit
        polarity = 0 if second_pass else 1
        swap = second_pass if trim else 0
        while True:
            # a held path takes the polarity on the top bit of its own code
            offset_i, offset_q = codes["offset_i"], codes["offset_q"]
            if target == OFFSET_Q:
                offset_q = code
                offset_i = polarity * offset_top | (offset_i & offset_low)
            elif target == OFFSET_I:
                offset_i = code
                offset_q = polarity * offset_top | (offset_q & offset_low)
            setting = Setting(trim=code if trim else codes["trim"], offset_i=offset_i,
                              offset_q=offset_q, hold_i=int(target == OFFSET_Q),
                              hold_q=int(target == OFFSET_I), swap=swap)

            decision = decide(setting)
            if decision not in (0, 1):
                raise CalibrationError(f"decision {decision!r} is not 0 or 1")
            result.decisions.append((setting, decision))

            # the second pass reverses the path or swaps the inputs, so it reads inverted
            keep = decision ^ second_pass ^ int(trim)
            pass_code = code if keep else code & ~trial
            if trial == 1:
                break
            trial >>= 1
            code = pass_code | trial

        if not second_pass:
            first_code = pass_code

    on_rail = any(value in (0, last_code) for value in (first_code, pass_code))
    failed = on_rail or abs(first_code - pass_code) > limit
    result.passes = (first_code, pass_code)
    result.error = int(failed)
    result.code = mid_code if failed else (first_code + pass_code + 1) >> 1
    return result


def calibrate(widths, limits, decide):
    """The offset calibrations and the trim in the sequencer's order, from the reset codes.

    Returns the final codes, the error bits and each search's result.
    """
    codes = {"trim": 1 << (widths.trim - 1), "offset_i": 1 << (widths.offset - 1),
             "offset_q": 1 << (widths.offset - 1)}
    results = {}
    offset_error = 0
    for target in ORDER:
        result = search(target, widths, limits, decide, codes)
        results[target] = result
        codes[target] = result.code
        if target != TRIM:
            offset_error |= result.error
    errors = {"offset_error": offset_error, "trim_error": results[TRIM].error}
    return codes, errors, results
