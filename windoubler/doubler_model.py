# ------------------------------------------------------------------------------
# doubler_model.py    Doubler and duty comparator as the calibrations see them
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np


class DoublerError(Exception):
    """A doubler setting or figure that the model cannot take."""


# ------------------------------------------------------------------------------
# Figures at tt
# ------------------------------------------------------------------------------

# quadrature trim of the redesigned doubler at tt: 17.3 deg in 0.557 deg steps
# (benches/blocks/doubler.sp), the average rising with code and crossing zero at
# code TRIM_ZERO (benches/blocks/doubler_trim.sp), runs dac-8bit-1, schematic
TRIM_SLOPE_DEG = 0.557
TRIM_ZERO = 11.8
TRIM_CODES = 32

# offset DAC, 8 bits: mean step over the whole code range at tt from
# benches/blocks/doubler.sp (run dac-8bit-1, schematic, doc/doubler_plan.rst).
# A higher code lowers the path's duty. With hold_q and Q at polarity 1 the
# averaged XOR output at tt read +5.73 mV at I code 16 and -9.54 mV at code 48
# of the 6-bit DAC (run logicbench/dacsign, schematic).
DAC_STEP_I_DEG = 0.098
DAC_STEP_Q_DEG = 0.097
DAC_DIRECTION = -1.0
DAC_MID = 128
DAC_CODES = 256

# limiter input amplitude at tt, peak differential (run dac-8bit-1)
LIMITER_INPUT_I_V = 0.18
LIMITER_INPUT_Q_V = 0.13

# duty of the 10 GHz output per degree of quadrature error (Architecture §1)
# and of a 5 GHz path per degree of crossing shift (benches/blocks/doubler.sp)
DUTY_PCT_PER_QUADRATURE_DEG = 0.56
DUTY_PCT_PER_PATH_DEG = 100.0 / 180.0

# comparator input per percent of duty: benches/dutycmp.sp reads 1.68 mV for
# 0.34 % at the smallest CML swing (doc/failures/dutycmp-slow-swap.md)
MV_PER_DUTY_PCT = 1.68 / 0.34

# averaging poles of dutycmp, doc/failures/dutycmp-bench-timeout.md; the first
# sits before the level shift and the swap, the second after them
POLE_SHIFT_S = 6e-9
POLE_SWAP_S = 8e-9

# mismatch, 1 sigma
SIGMA_LIMITER_MV = 3.7      # npn13G2 pair, design review R9
SIGMA_SHIFT_MV = 3.4        # sg13_lv pair at 2.6 um2, design review R9 and G4
# StrongARM input pair of dutycmp (M12, M13, 4 um by 0.3 um) from the kit's
# threshold and current-factor mismatch, doc/logic.rst section 8
SIGMA_COMPARATOR_MV = 3.5

# subharmonic: 0.7 deg in each path gives -35 dBc (Architecture §1)
SUBHARMONIC_DBC = -35.0
SUBHARMONIC_PATH_DEG = 0.7


# ------------------------------------------------------------------------------
# Doubler
# ------------------------------------------------------------------------------

@dataclass
class Doubler:
    """Set errors of one doubler and comparator, and their response to the codes.

    Path errors are crossing shifts in degrees of the 5 GHz period at mid DAC
    code. shift_mv and comparator_mv are input-referred at the comparator.
    """
    quadrature_deg:  float = 0.0
    error_i_deg:     float = 0.0
    error_q_deg:     float = 0.0
    shift_mv:        float = 0.0
    comparator_mv:   float = 0.0
    trim_slope_deg:  float = TRIM_SLOPE_DEG
    trim_zero:       float = TRIM_ZERO
    step_i_deg:      float = DAC_STEP_I_DEG
    step_q_deg:      float = DAC_STEP_Q_DEG
    mv_per_pct:      float = MV_PER_DUTY_PCT

    def __post_init__(self):
        for name, value in vars(self).items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise DoublerError(f"{name} is not a finite number: {value!r}")
        for name in ("trim_slope_deg", "step_i_deg", "step_q_deg", "mv_per_pct"):
            if getattr(self, name) <= 0:
                raise DoublerError(f"{name} must be positive")

    # ------------------------------------------------------------ errors at the codes

    def quadrature(self, trim):
        return self.trim_slope_deg * (_code(trim, TRIM_CODES, "trim") - self.trim_zero) \
            + self.quadrature_deg

    def path_errors(self, offset_i, offset_q):
        """Duty error of each 5 GHz path in degrees of crossing shift."""
        code_i = _code(offset_i, DAC_CODES, "offset_i") - DAC_MID
        code_q = _code(offset_q, DAC_CODES, "offset_q") - DAC_MID
        return (self.error_i_deg + DAC_DIRECTION * self.step_i_deg * code_i,
                self.error_q_deg + DAC_DIRECTION * self.step_q_deg * code_q)

    # ------------------------------------------------------------ XOR output

    def xor_average(self, trim, offset_i, offset_q, hold_i, hold_q, mode):
        """Averaged XOR output at the comparator in mV, before any offset after the XOR.

        A held path sits at the polarity of the top bit of its own offset code.
        With the other path held, the XOR output follows the running path for
        polarity 1 and its inverse for polarity 0.
        """
        error_i, error_q = self.path_errors(offset_i, offset_q)
        quadrature = self.quadrature(trim)
        if not _bit(mode, "mode"):
            return 0.0
        hold_i, hold_q = _bit(hold_i, "hold_i"), _bit(hold_q, "hold_q")
        polarity_i = 1.0 if int(offset_i) & DAC_MID else -1.0
        polarity_q = 1.0 if int(offset_q) & DAC_MID else -1.0
        if hold_i and hold_q:
            return self.mv_per_pct * 50.0 * -polarity_i * polarity_q
        if hold_q:
            return self.mv_per_pct * polarity_q * DUTY_PCT_PER_PATH_DEG * error_i
        if hold_i:
            return self.mv_per_pct * polarity_i * DUTY_PCT_PER_PATH_DEG * error_q
        return self.mv_per_pct * DUTY_PCT_PER_QUADRATURE_DEG * quadrature

    def comparator_input(self, average_mv, swap):
        """Differential input of the StrongARM: level shift before the swap, its own after."""
        sign = -1.0 if _bit(swap, "dc_swap") else 1.0
        return sign * (average_mv + self.shift_mv) + self.comparator_mv

    def decision(self, trim, offset_i, offset_q, hold_i, hold_q, swap, mode):
        """dc_dec once the average has settled."""
        average = self.xor_average(trim, offset_i, offset_q, hold_i, hold_q, mode)
        return int(self.comparator_input(average, swap) > 0.0)

    # ------------------------------------------------------------ what a search should find

    def null_code(self, path, polarity):
        """Real DAC code at which the comparator input crosses zero, the other path held."""
        step = self.step_i_deg if path == "i" else self.step_q_deg
        error = self.error_i_deg if path == "i" else self.error_q_deg
        sign = 1.0 if polarity else -1.0
        needed = -(self.shift_mv + self.comparator_mv) / (
            self.mv_per_pct * DUTY_PCT_PER_PATH_DEG * sign)
        return DAC_MID + (needed - error) / (DAC_DIRECTION * step)

    def ideal_code(self, path):
        step = self.step_i_deg if path == "i" else self.step_q_deg
        error = self.error_i_deg if path == "i" else self.error_q_deg
        return DAC_MID - error / (DAC_DIRECTION * step)

    def null_trim(self, swap):
        """Real trim code at which the comparator input crosses zero in one pass."""
        sign = -1.0 if swap else 1.0
        needed = -(self.shift_mv + sign * self.comparator_mv) / (
            self.mv_per_pct * DUTY_PCT_PER_QUADRATURE_DEG)
        return self.trim_zero + (needed - self.quadrature_deg) / self.trim_slope_deg


def _bit(value, name):
    if value not in (0, 1, True, False):
        raise DoublerError(f"{name} must be 0 or 1, not {value!r}")
    return int(value)


def _code(value, codes, name):
    if isinstance(value, bool) or int(value) != value or not 0 <= value < codes:
        raise DoublerError(f"{name} code {value!r} is outside 0 to {codes - 1}")
    return int(value)


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------

def limiter_error_deg(offset_mv, amplitude_v):
    """Crossing shift of a limiter offset at a sine input of the given amplitude."""
    return math.degrees(offset_mv * 1e-3 / amplitude_v)


def drawn(seed, scale=1.0, quadrature_deg=0.0):
    """Doubler with limiter, level-shift and comparator offsets from a seeded draw."""
    generator = np.random.default_rng(seed)
    limiter_i, limiter_q, shift, comparator = generator.standard_normal(4) * scale
    return Doubler(quadrature_deg=quadrature_deg,
                   error_i_deg=limiter_error_deg(limiter_i * SIGMA_LIMITER_MV, LIMITER_INPUT_I_V),
                   error_q_deg=limiter_error_deg(limiter_q * SIGMA_LIMITER_MV, LIMITER_INPUT_Q_V),
                   shift_mv=shift * SIGMA_SHIFT_MV,
                   comparator_mv=comparator * SIGMA_COMPARATOR_MV)


def with_offsets(doubler, shift_sigma, comparator_sigma):
    """Copy with the offsets after the XOR set to a number of sigmas each."""
    return replace(doubler, shift_mv=shift_sigma * SIGMA_SHIFT_MV,
                   comparator_mv=comparator_sigma * SIGMA_COMPARATOR_MV)


# ------------------------------------------------------------------------------
# Subharmonic
# ------------------------------------------------------------------------------

def subharmonic_dbc(error_i_deg, error_q_deg):
    """5 GHz subharmonic at the 10 GHz output from the two path duty errors.

    The paths add as a root sum of squares, scaled so that 0.7 deg in each
    path gives -35 dBc.
    """
    for name, value in (("error_i_deg", error_i_deg), ("error_q_deg", error_q_deg)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise DoublerError(f"{name} is not a finite number: {value!r}")
    total = math.hypot(error_i_deg, error_q_deg)
    if total == 0.0:
        return -math.inf
    reference = math.hypot(SUBHARMONIC_PATH_DEG, SUBHARMONIC_PATH_DEG)
    return SUBHARMONIC_DBC + 20.0 * math.log10(total / reference)


# ------------------------------------------------------------------------------
# Comparator average
# ------------------------------------------------------------------------------

class Average:
    """The two averaging poles of dutycmp with the swap between them.

    The input steps only when a code changes, so each interval is solved
    exactly.
    """

    def __init__(self, doubler, average_mv=0.0, swap=0):
        self.doubler = doubler
        self.time = 0.0
        self.target = float(average_mv)
        self.swap = _bit(swap, "dc_swap")
        self.shifted = self.target + doubler.shift_mv
        self.output = self._swapped(self.shifted)

    def _swapped(self, shifted):
        return -shifted if self.swap else shifted

    def advance(self, time):
        span = time - self.time
        if span < 0:
            raise DoublerError(f"time {time:g} lies before {self.time:g}")
        tau1, tau2 = POLE_SHIFT_S, POLE_SWAP_S
        final = self.target + self.doubler.shift_mv
        first = self.shifted - final
        sign = -1.0 if self.swap else 1.0
        # second pole driven by sign * (final + first * exp(-t / tau1))
        coupled = sign * first * tau1 / (tau1 - tau2)
        rest = self.output - sign * final - coupled
        self.output = sign * final + coupled * math.exp(-span / tau1) + rest * math.exp(-span / tau2)
        self.shifted = final + first * math.exp(-span / tau1)
        self.time = time

    def change(self, time, average_mv, swap):
        self.advance(time)
        self.target = float(average_mv)
        self.swap = _bit(swap, "dc_swap")

    def decision(self, time):
        self.advance(time)
        return int(self.output + self.doubler.comparator_mv > 0.0)
