# ----------------------------------------------------------------------------
# measure.py  edge timing, phase error and spurs from ngspice waveforms
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _positive(value, name):
    number = _number(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive: {value!r}")
    return number


def _count(value, name, minimum):
    number = _number(value, name)
    if number != int(number) or number < minimum:
        raise ValueError(f"{name} must be a whole number of at least {minimum}: {value!r}")
    return int(number)


def _series(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, has {array.size}")
    if not np.all(np.isfinite(array)):
        index = np.flatnonzero(~np.isfinite(array))[0]
        raise ValueError(f"{name} holds a non-finite value at index {index}")
    return array


def _increasing(values, name, minimum=2):
    array = _series(values, name, minimum)
    step = np.diff(array)
    if np.any(step <= 0):
        index = np.flatnonzero(step <= 0)[0] + 1
        raise ValueError(f"{name} is not strictly increasing at index {index}")
    return array


def _injected(ring, targets, name):
    """Index of the ring edge nearest each target."""

    # Targets outside the record are refused rather than dropped, so that result k always
    # belongs to target k of the caller's list.
    start = ring[0] - (ring[1] - ring[0]) / 2
    end = ring[-1] + (ring[-1] - ring[-2]) / 2
    outside = (targets < start) | (targets > end)
    if np.any(outside):
        raise ValueError(f"{name} at {targets[outside][0]:.4e} s lies outside the ring's edges")
    after = np.searchsorted(ring, targets).clip(1, ring.size - 1)
    before = after - 1
    return np.where(targets - ring[before] <= ring[after] - targets, before, after)


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Time and the named vectors from a wrdata file written with wr_singlescale and wr_vecnames."""
    wanted = [names] if isinstance(names, str) else list(names)
    if not wanted:
        raise ValueError("no vector names given")

    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    header = lines[0][1]
    columns = [name.lower() for name in header]
    if columns[0] != "time":
        raise ValueError(f"{path}: first line is not a header opening with time (set wr_vecnames)")
    if "time" in columns[1:]:
        raise ValueError(f"{path}: one time column per vector (set wr_singlescale)")
    if len(set(columns)) != len(columns):
        raise ValueError(f"{path}: a vector name is repeated in the header")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(columns):
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns where the header has {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
    if not rows:
        raise ValueError(f"{path}: header but no data")
    data = np.array(rows)
    bad = ~np.all(np.isfinite(data), axis=1)
    if np.any(bad):
        number = lines[1 + np.flatnonzero(bad)[0]][0]
        raise ValueError(f"{path}:{number}: non-finite value")
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        number = lines[2 + np.flatnonzero(step <= 0)[0]][0]
        raise ValueError(f"{path}:{number}: time does not increase")

    # vectors
    vectors = {}
    for name in wanted:
        key = str(name).lower()
        if key not in columns[1:]:
            raise ValueError(f"{path}: no vector {name!r} among {' '.join(header[1:])}")
        vectors[name] = data[:, columns.index(key)]
    return time, vectors


# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Times at which v passes level, rising ("rise") or falling ("fall"), linearly interpolated."""
    time = _increasing(t, "time")
    value = _series(v, "waveform", 2)
    if value.size != time.size:
        raise ValueError(f"waveform has {value.size} points and time {time.size}")
    level = _number(level, "level")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # A sample exactly at the level counts as high, so that a touch gives one rise and one fall.
    high = value >= level
    if direction == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_increasing(edges, "edges"))


def frequency(edges):
    """Mean frequency of an edge train, in Hz."""
    return 1.0 / np.mean(periods(edges))


def frequency_lag(edges, change, settled, minimum=8):
    """Time constant of a frequency change at time change, from the edges' two phase lines.

    A first-order change of frequency at t0 leaves the edge count on a line before t0 and
    on another long after it, and the two lines cross at t0 plus the time constant.
    Edges after settled form the second line.
    """
    ring = _increasing(edges, "edges")
    change = _number(change, "change")
    settled = _number(settled, "settled")
    if settled <= change:
        raise ValueError("settled must come after the change")
    count = np.arange(ring.size, dtype=float)
    before, after = ring < change, ring > settled
    if np.count_nonzero(before) < minimum or np.count_nonzero(after) < minimum:
        raise ValueError(f"need {minimum} edges before the change and after settled, have "
                         f"{np.count_nonzero(before)} and {np.count_nonzero(after)}")
    slope_a, start_a = np.polyfit(ring[before] - change, count[before], 1)
    slope_b, start_b = np.polyfit(ring[after] - change, count[after], 1)
    if math.isclose(slope_a, slope_b, rel_tol=1e-6):
        raise ValueError("the frequency did not change")
    return float((start_a - start_b) / (slope_b - slope_a))


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

def phase_error(edges, ref_edges, n, delay=0.0):
    """Timing error of every ring edge against n even steps a reference period, a row a period."""
    ring = _increasing(edges, "edges")
    reference = _increasing(ref_edges, "reference edges")
    n = _count(n, "n", 1)
    delay = _number(delay, "delay")

    targets = reference + delay
    injected = _injected(ring, targets, "reference edge")
    rows = []
    for k in range(targets.size - 1):
        count = injected[k + 1] - injected[k]
        if count != n:
            raise ValueError(f"period at {targets[k]:.4e} s holds {count} ring edges, not {n}")
        grid = targets[k] + np.arange(n) * (targets[k + 1] - targets[k]) / n
        rows.append(ring[injected[k]:injected[k] + n] - grid)
    return np.array(rows)


def natural_edge_error(edges, null_times, n, settle=2):
    """Natural edge projected from free-running edges minus the next null, positive when slow."""
    starts, drifts = free_line(edges, null_times, n, settle)
    return starts + drifts


def free_line(edges, null_times, n, settle=2):
    """Start and drift of the free-running line of every period, positive when late or slow.

    The line through the free-running edges of each period, as natural_edge_error fits it,
    gives the corrected phase at the injected edge (start, against its null) and the drift
    over n edges against the next null's spacing, so start + drift is the natural-edge error.
    """
    ring = _increasing(edges, "edges")
    nulls = _increasing(null_times, "null times")
    n = _count(n, "n", 3)
    settle = _count(settle, "settle", 1)
    if n - settle < 2:
        raise ValueError(f"settle = {settle} leaves fewer than two free-running edges of {n}")

    # The fit skips the injected edge and the next settle - 1 edges, which the pulse still disturbs.
    injected = _injected(ring, nulls, "null")
    index = np.arange(settle, n)
    starts, drifts = [], []
    for k in range(nulls.size - 1):
        count = injected[k + 1] - injected[k]
        if count != n:
            raise ValueError(f"period at {nulls[k]:.4e} s holds {count} ring edges, not {n}")
        slope, intercept = np.polyfit(index, ring[injected[k] + index], 1)
        starts.append(intercept - nulls[k])
        drifts.append(slope * n - (nulls[k + 1] - nulls[k]))
    return np.array(starts), np.array(drifts)


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def line_dbc(edges, f_line, f_out):
    """Phase-modulation sideband of an edge train at f_line from its carrier f_out, in dBc."""
    ring = _increasing(edges, "edges")
    f_line = _positive(f_line, "f_line")
    f_out = _positive(f_out, "f_out")
    ratio = f_out / f_line
    per_line = round(ratio)
    if per_line < 2 or abs(ratio - per_line) > 1e-3:
        raise ValueError(f"f_out / f_line = {ratio:.4f} is not a whole number of at least 2")

    # window of whole line periods
    lines = (ring.size - 1) // per_line
    if lines < 1:
        raise ValueError(f"{ring.size} edges are less than one period of the line plus one edge")
    count = lines * per_line
    window = ring[:count + 1]
    period = (window[-1] - window[0]) / count
    if abs(1.0 / (period * f_out) - 1) > 0.01:
        raise ValueError(f"edges run at {1e-6 / period:.2f} MHz, not at f_out {1e-6 * f_out:.2f} MHz")

    # The mean period is taken over the window, whose ends sit a whole number of line periods
    # apart, so a periodic timing error leaves no ramp behind to leak into the line.
    k = np.arange(count)
    phase = 2 * np.pi * f_out * (window[:-1] - window[0] - k * period)
    peak = 2.0 / count * abs(np.sum(phase * np.exp(-2j * np.pi * k / per_line)))
    if peak == 0:
        return -math.inf
    return 20 * math.log10(peak / 2)


def spur_dbc(edges, f_ref, f_out):
    """Reference spur at f_ref from the carrier, in dBc."""
    return line_dbc(edges, f_ref, f_out)


def spur_half_dbc(edges, f_ref, f_out):
    """Spur at half the reference frequency from the carrier, in dBc."""
    return line_dbc(edges, _positive(f_ref, "f_ref") / 2, f_out)


# ----------------------------------------------------------------------------
# Sine at a known frequency
# ----------------------------------------------------------------------------

def grid_error(edges, period):
    """Error of every edge against an even grid of the given period, from the first edge.

    Each edge takes the grid point that its interval from the last one reaches, so an
    interval outside half to one and a half periods (a missed or extra edge) is refused.
    """
    times = _increasing(edges, "edges")
    period = _positive(period, "period")
    steps = np.diff(times) / period
    bad = (steps < 0.5) | (steps > 1.5)
    if np.any(bad):
        index = np.flatnonzero(bad)[0]
        raise ValueError(f"edge interval at {times[index]:.4e} s is {steps[index]:.2f} periods, not one")
    return times - times[0] - np.arange(times.size) * period


def sine_fit(times, values, frequency):
    """Amplitude and phase of the sine at a known frequency in a series, least squares, with an offset.

    The series must span at least one period. Over whole periods the other lines of the
    frequency's harmonics and a locked ring's sawtooth drop out exactly.
    """
    time = _series(times, "times", 4)
    value = _series(values, "values", 4)
    if value.size != time.size:
        raise ValueError(f"values has {value.size} points and times {time.size}")
    frequency = _positive(frequency, "frequency")
    # n samples stand for n sample intervals, so whole periods sampled evenly pass
    span = (time.max() - time.min()) * time.size / (time.size - 1)
    if span * frequency < 1 - 1e-9:
        raise ValueError(f"the series spans {span * frequency:.2f} periods of {frequency:g} Hz, fewer than one")
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(time)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(math.hypot(sine, cosine)), float(math.atan2(cosine, sine))


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def worst(values, key):
    """The value whose key is largest, whatever the order of values."""
    items = list(values)
    if not items:
        raise ValueError("no values to pick the worst from")
    badness = [_number(key(item), "key of a value") for item in items]
    return items[int(np.argmax(badness))]
