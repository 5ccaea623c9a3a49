# ------------------------------------------------------------------------------
# measure.py    Waveform measurements on ngspice transient results
# ------------------------------------------------------------------------------

import math
import os

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(values, what):
    try:
        array = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not numeric: {error}") from None
    if array.size == 0:
        raise MeasureError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinite values")
    return array


def _scalar(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite")
    return number


def _waveform(t, v):
    t = _vector(t, "time")
    v = _vector(v, "signal")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points but signal has {v.size}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _edges(edges, what, minimum=1):
    edges = _vector(edges, what)
    if edges.size < minimum:
        raise MeasureError(f"{what} holds {edges.size} edges, {minimum} needed")
    if np.any(np.diff(edges) <= 0.0):
        raise MeasureError(f"{what} is not strictly increasing")
    return edges


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def _key(name):
    key = name.strip().lower().replace(" ", "")
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    elif key.startswith("i(") and key.endswith(")"):
        key = key[2:-1] + "#branch"
    return key


def read_wrdata(path, names=None):
    """Vectors of a wrdata file by name, with the scale under "time".

    Both layouts are read: one scale column (wr_singlescale) or a scale
    column in front of every vector. Without a header line (wr_vecnames
    unset) the vectors are taken in the order of names.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header line
    header = None
    first = lines[0][1]
    try:
        [float(field) for field in first]
    except ValueError:
        header = first
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: header but no data")

    # numeric body
    width = len(lines[0][1])
    if header is not None and len(header) != width:
        raise MeasureError(f"{path}: header names {len(header)} columns, data has {width}")
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric value") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value in data")

    # column layout
    if header is not None:
        scale = header[0]
        paired = (width % 2 == 0 and width > 2
                  and all(header[k] == scale for k in range(0, width, 2)))
        if paired:
            columns = {header[k]: data[:, k] for k in range(1, width, 2)}
            scales = [data[:, k] for k in range(0, width, 2)]
        else:
            columns = {header[k]: data[:, k] for k in range(1, width)}
            scales = [data[:, 0]]
    else:
        if names is None:
            raise MeasureError(f"{path}: no header line, so names must be given")
        count = len(names)
        if width == count + 1:
            columns = {name: data[:, k + 1] for k, name in enumerate(names)}
            scales = [data[:, 0]]
        elif width == 2 * count:
            columns = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
            scales = [data[:, 2 * k] for k in range(count)]
        else:
            raise MeasureError(f"{path}: {width} columns do not fit {count} vectors")
        scale = "time"

    # one common scale
    time = scales[0]
    for other in scales[1:]:
        if not np.array_equal(other, time):
            raise MeasureError(f"{path}: vectors have different scales")
    if time.size > 1 and np.any(np.diff(time) <= 0.0):
        raise MeasureError(f"{path}: time is not strictly increasing")

    # requested vectors
    by_key = {_key(name): values for name, values in columns.items()}
    result = {"time": time}
    if names is None:
        result.update(columns)
        if scale != "time":
            result[scale] = time
        return result
    for name in names:
        key = _key(name)
        if key not in by_key:
            raise MeasureError(f"{path}: no vector {name}")
        result[name] = by_key[key]
    return result


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level=0.0, edge="rise"):
    """Linearly interpolated times where v crosses level.

    A crossing needs a sample strictly below and one strictly above the
    level. Samples exactly on the level are skipped, and a run of them
    between the two sides puts the crossing at the middle of the run.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _waveform(t, v)
    level = _scalar(level, "level")

    offset = v - level
    off_level = np.flatnonzero(offset != 0.0)
    if off_level.size < 2:
        return np.array([])
    before = off_level[:-1]
    after = off_level[1:]
    rising = (offset[before] < 0.0) & (offset[after] > 0.0)
    falling = (offset[before] > 0.0) & (offset[after] < 0.0)
    if edge == "rise":
        chosen = rising
    elif edge == "fall":
        chosen = falling
    else:
        chosen = rising | falling
    before = before[chosen]
    after = after[chosen]

    adjacent = after == before + 1
    times = np.empty(before.size)
    low, high = before[adjacent], after[adjacent]
    fraction = offset[low] / (offset[low] - offset[high])
    times[adjacent] = t[low] + fraction * (t[high] - t[low])
    first_on, last_on = before[~adjacent] + 1, after[~adjacent] - 1
    times[~adjacent] = 0.5 * (t[first_on] + t[last_on])
    return times


def frequency(t, v, level=0.0, skip=0.0):
    """Mean frequency over the whole periods between rising crossings after skip."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= _scalar(skip, "skip")]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings after {skip:g} s, 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level=0.0):
    """Fraction of time above level over the whole periods between the first and last rising crossing."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising crossings, 2 needed")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasureError(f"{falls.size} falling crossings in {rises.size - 1} periods")
    if np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise MeasureError("falling crossings do not alternate with rising ones")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def cycle_counts(osc_edges, fb_edges):
    """Oscillator rising edges in each feedback period [fb_k, fb_k+1)."""
    osc_edges = _edges(osc_edges, "oscillator edges")
    fb_edges = _edges(fb_edges, "feedback edges", 2)
    index = np.searchsorted(osc_edges, fb_edges, side="left")
    return [int(count) for count in np.diff(index)]


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------

def _nearest_errors(ref_edges, fb_edges, period):
    """Nearest feedback edge minus each reference edge, NaN beyond half a period."""
    if fb_edges.size == 1:
        nearest = np.full(ref_edges.size, fb_edges[0])
    else:
        index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
        below = fb_edges[index - 1]
        above = fb_edges[index]
        nearest = np.where(ref_edges - below < above - ref_edges, below, above)
    errors = nearest - ref_edges
    errors[np.abs(errors) > 0.5 * period] = np.nan
    return errors


def phase_errors(ref_edges, fb_edges, with_times=False):
    """Feedback minus reference edge time, positive when feedback lags.

    Only reference edges with a feedback edge within half a reference period
    are kept. With with_times the reference edge times come back as well.
    """
    ref_edges = _edges(ref_edges, "reference edges", 2)
    fb_edges = _edges(fb_edges, "feedback edges")
    period = float(np.median(np.diff(ref_edges)))
    errors = _nearest_errors(ref_edges, fb_edges, period)
    kept = np.isfinite(errors)
    if with_times:
        return ref_edges[kept], errors[kept]
    return errors[kept]


def _running_mean(values, length):
    kernel = np.ones(length) / length
    return np.convolve(values, kernel, mode="valid")


def lock_check(ref_edges, fb_edges, osc_edges, ratio=20, window=100,
               tolerance=2e-12):
    """Lock figures of a closed-loop run from its edge times.

    The drift is the max minus min of a 10-cycle running mean of the phase
    error over the last window reference cycles. The settling band is
    tolerance either side of the static error.
    """
    ref_edges = _edges(ref_edges, "reference edges")
    fb_edges = _edges(fb_edges, "feedback edges", 2)
    osc_edges = _edges(osc_edges, "oscillator edges", 2)
    window = int(window)
    if window < 10:
        raise MeasureError(f"window of {window} cycles is shorter than the 10-cycle mean")
    if ref_edges.size < window + 10:
        raise MeasureError(f"{ref_edges.size} reference edges, {window + 10} needed")
    period = float(np.median(np.diff(ref_edges)))

    # phase error per reference edge
    errors = _nearest_errors(ref_edges, fb_edges, period)
    last = errors[-window:]
    if np.all(np.isnan(last)):
        raise MeasureError("no feedback edge near the last reference edges")

    # feedback edges per reference period
    # Each window is centred on its reference edge, because in lock the feedback
    # edge sits on the reference edge and a window starting there would count
    # it in either period.
    covered = (ref_edges >= fb_edges[0] - 0.5 * period) & \
              (ref_edges <= fb_edges[-1] + 0.5 * period)
    centres = ref_edges[covered]
    per_reference = (np.searchsorted(fb_edges, centres + 0.5 * period, side="left")
                     - np.searchsorted(fb_edges, centres - 0.5 * period, side="left"))
    reference_slips = int(np.count_nonzero(per_reference != 1))

    # oscillator cycles per feedback period
    # Only periods inside the recorded oscillator edges count. Note that a
    # divider delay close to a whole oscillator period puts both edges on top
    # of each other and makes the counts read 19 and 21.
    inside = (fb_edges[:-1] >= osc_edges[0]) & (fb_edges[1:] <= osc_edges[-1])
    counts = np.array(cycle_counts(osc_edges, fb_edges))[inside]
    count_slips = int(np.count_nonzero(counts != ratio))
    ratio_ok = int(counts.size >= window and np.all(counts[-window:] == ratio))

    # drift and static error over the last window
    static_error = float(np.nanmean(last))
    if np.any(np.isnan(last)):
        drift = math.inf
    else:
        smooth = _running_mean(last, 10)
        drift = float(smooth.max() - smooth.min())

    # settling into the final band
    outside = ~(np.abs(errors - static_error) <= tolerance)
    if not np.any(outside):
        settle = 0.0
    else:
        latest = int(np.flatnonzero(outside)[-1])
        if latest + 1 < ref_edges.size:
            settle = float(ref_edges[latest + 1] - ref_edges[0])
        else:
            settle = math.inf

    slips = reference_slips + count_slips
    locked = int(slips == 0 and drift < tolerance and ratio_ok == 1)
    return {
        "locked": locked,
        "static_error_s": static_error,
        "drift_s": drift,
        "settle_s": settle,
        "slips": slips,
        "ratio_ok": ratio_ok,
    }


# ------------------------------------------------------------------------------
# Power and spectrum
# ------------------------------------------------------------------------------

def average_power(t, i, v, start, stop):
    """Time average of v*i over [start, stop], trapezoidal on the simulator grid."""
    t, i = _waveform(t, i)
    if np.ndim(v) == 0:
        v = np.full(t.size, _scalar(v, "voltage"))
    else:
        t, v = _waveform(t, v)
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if stop <= start:
        raise MeasureError(f"empty interval [{start:g}, {stop:g}]")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"interval [{start:g}, {stop:g}] lies outside the waveform")

    power = v * i
    inner = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inner],
                             [np.interp(stop, t, power)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def _amplitude(samples, cycles):
    """Peak amplitude of the component with the given number of cycles in the record."""
    phase = 2.0 * np.pi * cycles * np.arange(samples.size) / samples.size
    return 2.0 * abs(np.sum(samples * np.exp(-1j * phase))) / samples.size


def spur_dbc(t, v, f_carrier, f_spur, start, periods):
    """Spur at f_spur relative to the carrier in dB.

    The record is exactly periods carrier cycles long, and f_spur must fit a
    whole number of cycles into it, so no window is needed.
    """
    t, v = _waveform(t, v)
    f_carrier = _scalar(f_carrier, "carrier frequency")
    f_spur = _scalar(f_spur, "spur frequency")
    start = _scalar(start, "start")
    if not (f_carrier > 0.0 and f_spur > 0.0):
        raise MeasureError("frequencies must be positive")
    periods = _scalar(periods, "periods")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole positive number, not {periods}")
    periods = int(periods)
    length = periods / f_carrier
    stop = start + length
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"record [{start:g}, {stop:g}] lies outside the waveform")
    spur_cycles = f_spur * length
    if abs(spur_cycles - round(spur_cycles)) > 1e-6 * max(1.0, spur_cycles):
        raise MeasureError(f"{f_spur:g} Hz does not fit a whole number of cycles "
                           f"into {periods} carrier periods")
    spur_cycles = int(round(spur_cycles))
    if spur_cycles == periods:
        raise MeasureError("spur and carrier fall on the same frequency")

    # uniform resampling
    per_period = max(1024, 8 * int(math.ceil(f_spur / f_carrier)))
    count = periods * per_period
    grid = start + length * np.arange(count) / count
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()

    carrier = _amplitude(samples, periods)
    spur = _amplitude(samples, spur_cycles)
    if carrier == 0.0:
        raise MeasureError("no carrier in the record")
    if spur == 0.0:
        return -math.inf
    return 20.0 * math.log10(spur / carrier)


def subharmonic_dbc(t, v, f_input, start, periods):
    """Subharmonic of a doubler's output: f_input against the carrier at 2 f_input.

    The record is periods input cycles from start.
    """
    f_input = _scalar(f_input, "input frequency")
    periods = _scalar(periods, "periods")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole positive number, not {periods}")
    return spur_dbc(t, v, 2.0 * f_input, f_input, start, 2 * int(periods))


def window_mean(t, v, start, stop):
    """Mean of v over [start, stop], with the ends interpolated."""
    t, v = _waveform(t, v)
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not stop > start:
        raise MeasureError("the window must end after it starts")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] lies outside the waveform")
    inner = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def path_residual_deg(duty_polarity_1, duty_polarity_0):
    """Duty error of one 5 GHz path in degrees of crossing shift.

    The XOR output follows the path with the other path held at polarity 1 and
    its inverse at polarity 0, so the mean of the two readings cancels the
    XOR's own duty error.
    """
    high = _scalar(duty_polarity_1, "duty at polarity 1")
    low = _scalar(duty_polarity_0, "duty at polarity 0")
    for duty in (high, low):
        if not 0.0 < duty < 1.0:
            raise MeasureError(f"duty {duty:g} lies outside 0 to 1")
    return 90.0 * (high - low)


def fitted_residual_deg(readings, code):
    """A path's residual at code from held-path readings (code, polarity, duty).

    A straight line is fitted to the duty against code at each polarity, and
    the two lines are read at code.
    """
    code = _scalar(code, "code")
    duties = []
    for polarity in (1, 0):
        points = [(float(c), float(d)) for c, p, d in readings if p == polarity]
        if len({c for c, _ in points}) < 2:
            raise MeasureError(f"fewer than two codes read at polarity {polarity}")
        codes, values = np.array(points).T
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"a duty at polarity {polarity} is not finite")
        slope, intercept = np.polyfit(codes, values, 1)
        duties.append(slope * code + intercept)
    return path_residual_deg(*duties)


def tone_amplitude(t, v, start, periods, frequency):
    """Peak amplitude of one tone over whole periods, after removing a linear drift."""
    t, v = _waveform(t, v)
    periods = int(periods)
    if periods < 1 or frequency <= 0:
        raise MeasureError("at least one period of a positive frequency is needed")
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is outside the waveform")
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    values = np.interp(grid, t, v)
    values = values - np.polyval(np.polyfit(grid, values, 1), grid)
    tone = np.exp(-2j * math.pi * frequency * grid)
    return float(2 * abs(np.mean(values * tone)))


def fm_sideband_dbc(amplitude, kvco, frequency):
    """Narrow-band FM sideband of a tone of this amplitude on the tuning node.

    kvco is in Hz/V; the sideband is beta/2 with beta = kvco * amplitude / frequency.
    """
    beta = kvco * amplitude / frequency
    if not beta > 0:
        raise MeasureError("no tone on the tuning node, or no tuning gain")
    return 20 * math.log10(beta / 2)
