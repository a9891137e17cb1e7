"""Edge, pulse, lock and duty measurements on ngspice wrdata waveforms."""

import math
import os
import warnings

import numpy as np

RUN_LENGTH = 20
LOCK_REFERENCE_PERIODS = 10
LOCK_TOLERANCE = 0.1
OUTPUT_HYSTERESIS = 0.1

# Half-cycle limits are compared with this slack, so that a period of exactly
# N + 0.5 cycles still counts after the rounding of the edge interpolation.
HALF_CYCLE = 0.5 - 1e-9


class MeasureError(ValueError):
    pass


class WaveformError(MeasureError):
    pass


class NotLocked(MeasureError):
    pass


class Wave(dict):
    """Columns of a waveform file. A column that the file lacks raises WaveformError."""

    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        raise WaveformError(f"{self.path}: no column {name} (saved and written by the deck?)")


# Waveform files

def read_wave(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Columns are keyed by their header names, and v(node) also by the bare node name.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WaveformError(f"{path}: empty file or no header")
        if _is_number(header[0]):
            raise WaveformError(f"{path}: first line holds numbers, not names (wr_vecnames not set?)")
        if len(set(header)) != len(header):
            raise WaveformError(f"{path}: repeated column names {header} (wr_singlescale not set?)")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, dtype=float, comments=None, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: {error}") from None

    if data.shape[0] == 0:
        raise WaveformError(f"{path}: no data rows")
    if data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: column {header[0]} is not increasing")

    # ngspice can write the last time point twice; keep the later row
    repeated = np.diff(data[:, 0]) == 0
    data = data[np.append(~repeated, True)]

    wave = Wave(path)
    for index, name in enumerate(header):
        wave[name] = data[:, index]
    for name in header:
        if name.startswith("v(") and name.endswith(")"):
            wave.setdefault(name[2:-1], wave[name])
    return wave


# Input checks

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and voltage must be 1-D arrays of one length")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not increasing")
    return t, v


def _edges(edges, name, least):
    edges = np.asarray(edges, dtype=float).reshape(-1)
    if edges.size < least:
        raise MeasureError(f"{name}: {edges.size} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: NaN or infinite edge time")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times are not increasing")
    return edges


def _number(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _count(value, name, least=1):
    if isinstance(value, bool) or int(value) != value or value < least:
        raise MeasureError(f"{name} must be an integer of at least {least}, got {value}")
    return int(value)


def _span(start, end):
    start = _number(start, "start")
    end = _number(end, "end")
    if end <= start:
        raise MeasureError(f"end {end} is not after start {start}")
    return start, end


# Edges

def crossings(t, v, level, hysteresis, edge="rise"):
    """Interpolated times at which v crosses level.

    A rising crossing counts only once v has been below level - hysteresis since the
    last counted one, and a falling crossing only once v has been above level + hysteresis.
    """
    t, v = _trace(t, v)
    level = _number(level, "level")
    hysteresis = _number(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # arm on the last sample below the lower threshold
    armed_at = np.where(v < level - hysteresis, np.arange(v.size), -1)
    armed_at = np.maximum.accumulate(armed_at)

    after = np.flatnonzero((v[:-1] < level) & (v[1:] >= level)) + 1
    armer = armed_at[after - 1]
    first = np.ones(after.size, dtype=bool)
    first[1:] = armer[1:] != armer[:-1]
    after = after[(armer >= 0) & first]

    before = after - 1
    fraction = (level - v[before]) / (v[after] - v[before])
    return t[before] + fraction * (t[after] - t[before])


def input_edges(t, vsrc):
    """Rising crossings of the source node at its time-averaged level."""
    t, vsrc = _trace(t, vsrc)
    swing = np.max(vsrc) - np.min(vsrc)
    if swing <= 0:
        raise MeasureError("input source has no swing")
    mean = np.trapezoid(vsrc, t) / (t[-1] - t[0])
    edges = crossings(t, vsrc, mean, 0.05 * swing, "rise")
    if edges.size < 2:
        raise MeasureError("fewer than two input edges")
    return edges


def output_edges(t, vclk, vdd):
    """Rising edges at vdd/2 at the flip-flop clock pin, with 0.1 vdd hysteresis."""
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    return crossings(t, vclk, vdd / 2, OUTPUT_HYSTERESIS * vdd, "rise")


# Input cycle counts

def cycle_counts(in_edges, times):
    """Input cycles elapsed at each time, counted from the first input edge.

    Times outside the span of the input edges have no count and raise.
    """
    in_edges = _edges(in_edges, "input edges", 2)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise MeasureError("NaN or infinite time")
    if np.any(times < in_edges[0]) or np.any(times > in_edges[-1]):
        raise MeasureError("time outside the span of the input edges")
    return np.interp(times, in_edges, np.arange(in_edges.size, dtype=float))


def _counted(in_edges, out_edges):
    """Output edges inside the input span and their input cycle counts."""
    inside = out_edges[(out_edges >= in_edges[0]) & (out_edges <= in_edges[-1])]
    return inside, cycle_counts(in_edges, inside)


def output_periods(in_edges, out_edges):
    """Length in input cycles of every output period inside the span of the input edges."""
    in_edges = _edges(in_edges, "input edges", 2)
    out_edges = _edges(out_edges, "output edges", 0)
    return np.diff(_counted(in_edges, out_edges)[1])


def _wrap(phase, ratio):
    return (phase + ratio / 2) % ratio - ratio / 2


def _period_weight(lengths, ratio):
    """Errors charged to each period: none when within half a cycle of ratio, else
    one, or one per missing pulse when the period spans several."""
    lengths = np.asarray(lengths, dtype=float)
    missing = np.floor(lengths / ratio + 0.5) - 1
    weight = np.maximum(1, missing)
    return np.where(np.abs(lengths - ratio) >= HALF_CYCLE, weight, 0).astype(int)


# Pulse errors

def pulse_errors(in_edges, out_edges, ratio, start, periods):
    """Missing and extra output pulses over a window of periods * ratio input cycles.

    The window begins at the first output edge at or after start (or at start when there
    is none), and should hold exactly periods pulses. Errors are charged per event, each
    event at least one or the whole pulses by which it moves the phase. A slip is a stretch
    of consecutive periods that are each at least half a cycle off ratio in one direction,
    so one period of 2 * ratio is one missing pulse and a period of ratio + 1 followed later
    by one of ratio - 1 is two errors. Between slips, a stretch of 20-period runs that
    depart from 20 * ratio by half a cycle or more is one event, and so is a phase walk of
    more than ratio/4 cycles. Drift is judged from a phase reference that moves to the new
    phase after every event, so no event is charged again by later edges or runs. Last,
    any shortfall or excess of the pulse count that the events do not account for (within
    half a pulse) counts one per pulse, so a dead output counts every pulse it misses.
    """
    in_edges = _edges(in_edges, "input edges", 2)
    out_edges = _edges(out_edges, "output edges", 0)
    ratio = _count(ratio, "ratio")
    periods = _count(periods, "periods")
    start = max(_number(start, "start"), in_edges[0])
    if start >= in_edges[-1]:
        raise MeasureError("start is past the last input edge")

    times, counts = _counted(in_edges, out_edges)
    start_count = cycle_counts(in_edges, start)
    counts = counts[times >= start]

    anchor = counts[0] if counts.size else start_count
    window_end = anchor + periods * ratio
    if window_end > in_edges.size - 1:
        raise MeasureError("the input edges end before the window")
    counts = counts[counts < window_end + ratio / 2]

    errors = 0
    shift = 0.0

    def charge(moved):
        nonlocal errors, shift
        errors += max(1, int(math.floor(abs(moved) / ratio + 0.5)))
        shift += moved

    def phase(first, last):
        return counts[last] - counts[first] - (last - first) * ratio

    # slips
    departure = np.diff(counts) - ratio
    direction = np.sign(departure) * (np.abs(departure) >= HALF_CYCLE)
    boundaries = np.flatnonzero(np.diff(direction) != 0) + 1
    for group in np.split(np.arange(direction.size), boundaries):
        if group.size and direction[group[0]]:
            charge(departure[group].sum())

    # slow drift between slips
    reference, drifting = 0, False
    for index in range(1, counts.size):
        if direction[index - 1]:
            if drifting:
                charge(phase(reference, index - 1))
                drifting = False
            reference = index
            continue
        if index - reference < RUN_LENGTH:
            continue
        run = counts[index] - counts[index - RUN_LENGTH] - RUN_LENGTH * ratio
        if abs(run) >= HALF_CYCLE:
            drifting = True
        elif drifting:
            charge(phase(reference, index - 1))
            drifting = False
            reference = index - 1
        elif abs(phase(reference, index)) > ratio / 4:
            charge(phase(reference, index))
            reference = index
    if drifting:
        charge(phase(reference, counts.size - 1))

    # pulse count
    pulses = int(np.count_nonzero(counts < window_end - ratio / 2))
    unexplained = abs(periods - pulses - shift / ratio) - 0.5
    return errors + max(0, int(math.ceil(unexplained - 1e-9)))


def locked(in_edges, out_edges, ratio, start, end):
    """Lock decision of one trial: an edge within ratio + 0.5 input cycles after start,
    then no pulse error up to end.

    The window must hold at least 22 input periods of ratio, or the trial is too short to judge.
    """
    in_edges = _edges(in_edges, "input edges", 2)
    out_edges = _edges(out_edges, "output edges", 0)
    ratio = _count(ratio, "ratio")
    start, end = _span(start, end)
    start = max(start, in_edges[0])
    if end > in_edges[-1]:
        raise MeasureError("end is past the last input edge")
    start_count, end_count = cycle_counts(in_edges, [start, end])
    if end_count - start_count < (RUN_LENGTH + 2) * ratio:
        raise MeasureError(f"window holds fewer than {RUN_LENGTH + 2} periods")

    times, counts = _counted(in_edges, out_edges)
    counts = counts[times >= start]
    if counts.size == 0 or counts[0] - start_count >= ratio + HALF_CYCLE:
        return False
    periods = int(math.floor((end_count - counts[0] - 0.5) / ratio))
    return pulse_errors(in_edges, out_edges, ratio, start, periods) == 0


# Pin amplitude

def sine_amplitude(t, v, in_edges, start, end):
    """Peak amplitude in volts from the rms over the whole input cycles between start and end."""
    cycles = in_edges[(in_edges >= start) & (in_edges <= end)]
    if cycles.size < 2:
        raise MeasureError("no whole input cycle in the judged window")
    grid = np.union1d(t[(t > cycles[0]) & (t < cycles[-1])], cycles[[0, -1]])
    v = np.interp(grid, t, v)
    span = grid[-1] - grid[0]
    mean = np.trapezoid(v, grid) / span
    return math.sqrt(2 * np.trapezoid((v - mean) ** 2, grid) / span)


# Lock time

def lock_time(in_edges, out_edges, ratio, t_enable, t_end):
    """Seconds from t_enable to the output edge from which the output stays locked.

    Locked means that every later edge up to t_end lies within 0.1 input cycle of the
    mean phase (modulo ratio) of the last 10 periods, and that every later period is
    within half a cycle of ratio, so a ring dividing by 2 * ratio is not taken as locked.
    Raises NotLocked when the last 10 periods are not locked themselves.
    """
    in_edges = _edges(in_edges, "input edges", 2)
    out_edges = _edges(out_edges, "output edges", 0)
    ratio = _count(ratio, "ratio")
    t_enable, t_end = _span(t_enable, t_end)

    times, counts = _counted(in_edges, out_edges)
    keep = (times >= t_enable) & (times <= t_end)
    times, counts = times[keep], counts[keep]
    if counts.size < LOCK_REFERENCE_PERIODS + 1:
        raise NotLocked(f"{max(counts.size - 1, 0)} output periods, at least {LOCK_REFERENCE_PERIODS} needed")

    # reference phase of the last periods
    angle = 2 * np.pi * counts[-(LOCK_REFERENCE_PERIODS + 1):] / ratio
    reference = np.angle(np.mean(np.exp(1j * angle))) * ratio / (2 * np.pi)
    error = np.abs(_wrap(counts - reference, ratio))

    outside = error > LOCK_TOLERANCE
    outside[1:] |= np.abs(np.diff(counts) - ratio) >= HALF_CYCLE
    if np.any(outside[-(LOCK_REFERENCE_PERIODS + 1):]):
        raise NotLocked("the last output periods are not locked")
    first = np.flatnonzero(outside)[-1] + 1 if np.any(outside) else 0
    return float(times[first] - t_enable)


# Duty cycle

def duty_worst(t, vclk, vdd, start, end):
    """Duty cycle in percent, farthest from 50 %, over the full periods in the window.

    Each period runs between rising edges (output_edges), and its high time is the time
    spent above vdd/2.
    """
    t, vclk = _trace(t, vclk)
    start, end = _span(start, end)
    if start < t[0] or end > t[-1]:
        raise MeasureError("window outside the waveform")
    level = _number(vdd, "vdd") / 2

    rises = output_edges(t, vclk, vdd)
    rises = rises[(rises >= start) & (rises <= end)]
    if rises.size < 2:
        raise MeasureError("no full output period in the window")

    # high time accumulated at each sample
    before, after = vclk[:-1], vclk[1:]
    step = np.diff(t)
    with np.errstate(divide="ignore", invalid="ignore"):
        rising_part = (after - level) / (after - before)
        falling_part = (before - level) / (before - after)
    share = np.where(
        (before > level) & (after > level), 1.0,
        np.where(after > level, rising_part, np.where(before > level, falling_part, 0.0)))
    high = np.concatenate(([0.0], np.cumsum(share * step)))

    # a rising crossing lies below level up to itself, so the sample before it is exact
    high_at_rise = high[np.searchsorted(t, rises, "left") - 1]
    duty = 100 * np.diff(high_at_rise) / np.diff(rises)
    return float(duty[np.argmax(np.abs(duty - 50))])


# Injection pulses

def pulses(t, v, level, start, end):
    """Width and peak of each pulse above level that begins and ends inside the window.

    A pulse's width runs between its interpolated crossings of level, and its peak is the
    highest sample between them.
    """
    t, v = _trace(t, v)
    start, end = _span(start, end)
    level = _number(level, "level")
    rises = crossings(t, v, level, 0.0, "rise")
    falls = crossings(t, v, level, 0.0, "fall")
    rises = rises[(rises >= start) & (rises <= end)]
    widths, peaks = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0 or later[0] > end:
            break
        inside = (t >= rise) & (t <= later[0])
        widths.append(later[0] - rise)
        peaks.append(v[inside].max() if inside.any() else level)
    if not widths:
        raise MeasureError(f"no pulse above {level} V in the window")
    return np.array(widths), np.array(peaks)


# Modulus changes

def mc_bad_periods(in_edges, out_edges, switches, end):
    """Output periods without the new modulus after each MC change.

    switches lists (t_edge, new_ratio), where t_edge is the output edge that launched the
    change. The period that edge begins is free unless it spans a missing pulse. Each
    later period up to the next launching edge (or end) must be within half a cycle of
    the new ratio, and a period spanning missing pulses counts one per missing pulse, as
    does every expected period absent before end.
    """
    in_edges = _edges(in_edges, "input edges", 2)
    out_edges = _edges(out_edges, "output edges", 0)
    end = _number(end, "end")
    if len(switches) == 0:
        raise MeasureError("no MC switch given")
    launch = _edges([_number(s[0], "switch time") for s in switches], "switches", 1)
    ratios = [_count(s[1], "new ratio") for s in switches]
    if end <= launch[-1]:
        raise MeasureError("end is not after the last switch")
    if end > in_edges[-1]:
        raise MeasureError("end is past the last input edge")

    times, counts = _counted(in_edges, out_edges)
    if times.size == 0:
        raise MeasureError("no output edge inside the input span")

    # snap each switch to its output edge
    index = []
    for t_edge in launch:
        nearest = int(np.argmin(np.abs(times - t_edge)))
        if abs(counts[nearest] - cycle_counts(in_edges, t_edge)) > 0.5:
            raise MeasureError(f"no output edge at the switch time {t_edge}")
        index.append(nearest)
    if np.any(np.diff(index) <= 0):
        raise MeasureError("two switches share one output edge")

    bad = 0
    for number, (first, ratio) in enumerate(zip(index, ratios)):
        if number + 1 < len(index):
            last = index[number + 1]
            boundary = counts[last]
        else:
            last = max(first, int(np.searchsorted(times, end, "right")) - 1)
            boundary = cycle_counts(in_edges, end)
        span = counts[first:last + 1]
        lengths = np.diff(span)

        if lengths.size:
            bad += max(0, int(math.floor(lengths[0] / ratio + 0.5)) - 1)
            bad += int(_period_weight(lengths[1:], ratio).sum())
            bad += max(0, int(math.floor((boundary - span[-1] - 0.5) / ratio)))
        else:
            bad += max(0, int(math.floor((boundary - span[0] - 0.5) / ratio)) - 1)
    return bad
