# ----------------------------------------------------------------------------
# measure.py: waveform figures from ngspice wrdata tables
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

# Ring detection floor
RING_FLOOR = 1e-4
RING_FRACTION = 0.02

# Rounding slack on period counts and window ends
COUNT_SLACK = 1e-9
END_SLACK = 1e-9

# Window end steps per period when searching for the settling time
SCAN_STEPS = 32


class MeasureError(ValueError):
    """A waveform that cannot give a trustworthy figure."""


class Unsettled(MeasureError):
    """A waveform still moving, so the figure has no value yet."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Columns of a single-scale wrdata table, keyed by vector name."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Header row
    _, header = lines[0]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time "
                           "(wr_vecnames not set?)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated columns {', '.join(repeated)} "
                           "(wr_singlescale not set?)")

    # Data rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in "
                               f"{' '.join(fields)!r}") from None
    table = np.array(rows, dtype=float).reshape(-1, len(header))
    columns = {name: table[:, index] for index, name in enumerate(header)}

    missing = [name for name in (names or ()) if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} "
                           f"(has {', '.join(header)})")
    for name, values in columns.items():
        try:
            _waveform(columns["time"], values)
        except MeasureError as error:
            raise MeasureError(f"{path}: {name}: {error}") from None
    return columns


# ----------------------------------------------------------------------------
# Checks and windows
# ----------------------------------------------------------------------------

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time has shape {t.shape}, values {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{t.size} points, at least 2 needed")
    if not np.all(np.isfinite(t)):
        raise MeasureError("NaN or inf in time")
    if not np.all(np.isfinite(v)):
        bad = t[~np.isfinite(v)][0]
        raise MeasureError(f"NaN or inf at {bad:.6g} s")
    backward = np.flatnonzero(np.diff(t) <= 0)
    if backward.size:
        index = backward[0]
        raise MeasureError(f"time does not increase after {t[index]:.9g} s "
                           f"(next {t[index + 1]:.9g} s)")
    return t, v


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _window(t, start, stop):
    slack = END_SLACK * (t[-1] - t[0])
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasureError(f"window {start} to {stop} s is not finite")
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside "
                           f"the data ({t[0]:.6g} to {t[-1]:.6g} s)")
    if stop <= start:
        raise MeasureError(f"window stop {stop:.6g} s is not after "
                           f"start {start:.6g} s")
    return max(start, t[0]), min(stop, t[-1])


def _period_edges(t, period, start, stop):
    period = _positive(period, "period")
    start, stop = _window(t, start, stop)
    count = math.floor((stop - start) / period + COUNT_SLACK)
    if count < 1:
        raise MeasureError(f"no whole period of {period:.6g} s between "
                           f"{start:.6g} and {stop:.6g} s")
    return np.minimum(start + period * np.arange(count + 1), stop)


def _last_periods(t, period, count, stop):
    period = _positive(period, "period")
    _, stop = _window(t, None, stop)
    start = stop - count * period
    if start < t[0] - END_SLACK * (t[-1] - t[0]):
        raise MeasureError(f"{count} periods before {stop:.6g} s start "
                           f"before the data at {t[0]:.6g} s")
    return max(start, t[0]), stop


def _integral(t, v, x):
    """Integral of the piecewise-linear v from t[0] to each x."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    vx = np.interp(x, t, v)
    return area[index] + (x - t[index]) * (v[index] + vx) / 2


# ----------------------------------------------------------------------------
# Cycle averages
# ----------------------------------------------------------------------------

def cycle_average(t, v, period, start=None, stop=None):
    """Mean over each whole period from start, at the period centres."""
    t, v = _waveform(t, v)
    edges = _period_edges(t, period, start, stop)
    area = _integral(t, v, edges)
    centres = (edges[:-1] + edges[1:]) / 2
    return centres, np.diff(area) / np.diff(edges)


def mean_over_periods(t, x, period, start, stop):
    """Mean of x over the whole periods from start to stop."""
    t, x = _waveform(t, x)
    edges = _period_edges(t, period, start, stop)
    area = _integral(t, x, edges[[0, -1]])
    return float((area[1] - area[0]) / (edges[-1] - edges[0]))


def _window_count(window, period):
    window = _positive(window, "window")
    count = math.floor(window / period + COUNT_SLACK)
    if count < 2:
        raise MeasureError(f"settling window of {window:.6g} s holds fewer "
                           f"than two periods")
    return count


def _movement(t, v, period, count, stops):
    """Spread and last of the cycle averages over count periods to each stop."""
    stops = np.asarray(stops, dtype=float)
    edges = stops[:, None] - period * np.arange(count, -1, -1)
    area = _integral(t, v, edges.ravel()).reshape(edges.shape)
    averages = np.diff(area, axis=1) / period
    return np.ptp(averages, axis=1), averages[:, -1]


def settled_value(t, v, period, stop=None, window=20e-6, tolerance=1e-3):
    """Cycle average of the last period, raising unless it has settled."""
    t, v = _waveform(t, v)
    period = _positive(period, "period")
    count = _window_count(window, period)
    _, stop = _last_periods(t, period, count, stop)
    movement, last = _movement(t, v, period, count, [stop])
    if not movement[0] <= tolerance:
        raise Unsettled(f"not settled: cycle average moved {movement[0]:.4g} "
                        f"over the {window:.4g} s before {stop:.6g} s "
                        f"(tolerance {tolerance:.4g})")
    return float(last[0])


def settled_after(t, v, period, start, stop=None, window=20e-6,
                  tolerance=1e-3):
    """Time after start at which the test of settled_value is first met.

    The window end is stepped in SCAN_STEPS parts of a period, beginning
    one window after start, so no window reaches back before start.
    """
    t, v = _waveform(t, v)
    period = _positive(period, "period")
    count = _window_count(window, period)
    start, stop = _window(t, start, stop)
    step = period / SCAN_STEPS
    first = start + count * period
    steps = math.floor((stop - first) / step + COUNT_SLACK)
    if steps < 0:
        raise MeasureError(f"{count} periods after {start:.6g} s end after "
                           f"the data at {stop:.6g} s")

    ends = np.minimum(first + step * np.arange(steps + 1), stop)
    movement, _ = _movement(t, v, period, count, ends)
    met = np.flatnonzero(movement <= tolerance)
    if met.size == 0:
        raise Unsettled(f"not settled: cycle average moved more than "
                        f"{tolerance:.4g} in every {window:.4g} s window "
                        f"from {start:.6g} to {stop:.6g} s")
    return float(ends[met[0]] - start)


def entry_time(t, v, period, start, target, band, stop=None):
    """Time after start until the cycle average stays within band of target."""
    t, v = _waveform(t, v)
    band = _positive(band, "band")
    centres, averages = cycle_average(t, v, period, start, stop)
    error = np.abs(averages - target)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise Unsettled(f"never within {band:.4g} of {target:.6g}")

    # Band crossing between the last period outside and the next
    crossing = np.interp(band, error[[last + 1, last]],
                         centres[[last + 1, last]])
    return float(crossing - start)


def settling_time(t, v, period, start, fraction=0.02, stop=None):
    """Time after start until the cycle average stays within the band."""
    t, v = _waveform(t, v)
    final = settled_value(t, v, period, stop)
    band = fraction * abs(final)
    if not band > 0:
        raise MeasureError(f"settling band is {band:.4g} around {final:.4g}")
    return entry_time(t, v, period, start, final, band, stop)


def overshoot(t, v, period, target, start, stop=None):
    """Largest excursion of the cycle average below target, 0 if none."""
    _, averages = cycle_average(t, v, period, start, stop)
    return max(0.0, float(target - np.min(averages)))


# ----------------------------------------------------------------------------
# Ripple and ringing
# ----------------------------------------------------------------------------

def ripple_pp(t, v, period, cycles=4, stop=None):
    """Peak-to-peak of v over the last cycles, less the cycle-average trend."""
    t, v = _waveform(t, v)
    cycles = int(cycles)
    if cycles < 1:
        raise MeasureError(f"ripple needs at least one period, got {cycles}")
    start, stop = _last_periods(t, period, cycles, stop)
    centres, averages = cycle_average(t, v, period, start, stop)

    # Trend through the cycle averages
    middle = centres.mean()
    degree = 1 if centres.size > 1 else 0
    trend = np.polynomial.Polynomial.fit(centres - middle, averages, degree)

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside],
                             [np.interp(stop, t, v)]))
    return float(np.ptp(values - trend(times - middle)))


def ring_ratio(t, v, period, step, stop=None):
    """Ratio of the second to the first extremum after a load step.

    The deviation of the cycle average from the final value is split into
    lobes of one sign wherever it exceeds RING_FLOOR. The largest deviation
    is taken as the first extremum (the dip), because the first period after
    the step can still show the pre-step level offset by the load regulation.
    The second extremum is the peak of the next lobe of opposite sign, and
    counts only if it exceeds the larger of RING_FRACTION of the first and
    RING_FLOOR, otherwise the recovery is monotonic and the ratio is 0.
    """
    t, v = _waveform(t, v)
    final = settled_value(t, v, period, stop)
    _, averages = cycle_average(t, v, period, step, stop)
    deviation = averages - final

    peak = int(np.argmax(np.abs(deviation)))
    first = float(deviation[peak])
    if abs(first) <= RING_FLOOR:
        raise MeasureError(f"no deviation above {RING_FLOOR:.4g} after the "
                           f"step at {step:.6g} s")

    # Next opposite lobe
    sign = np.sign(deviation) * (np.abs(deviation) > RING_FLOOR)
    after = sign[peak:]
    opposite = np.flatnonzero(after == -np.sign(first))
    second = 0.0
    if opposite.size:
        begin = peak + opposite[0]
        returns = np.flatnonzero(sign[begin:] == np.sign(first))
        end = begin + returns[0] if returns.size else sign.size
        lobe = deviation[begin:end]
        second = float(lobe[np.argmax(np.abs(lobe))])

    floor = max(RING_FRACTION * abs(first), RING_FLOOR)
    if abs(second) <= floor:
        return 0.0, first, 0.0
    return abs(second) / abs(first), first, second


# ----------------------------------------------------------------------------
# Extremes
# ----------------------------------------------------------------------------

def _inside(t, start, stop):
    start, stop = _window(t, start, stop)
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no time point between {start:.6g} and "
                           f"{stop:.6g} s")
    return inside


def _differences(t, nodes, pairs):
    """abs(v_a - v_b) of each pair, after checking every node's waveform."""
    t = np.asarray(t, dtype=float)
    if not pairs:
        raise MeasureError("no terminal pairs given")
    differences = []
    for first, second in pairs:
        for name in (first, second):
            if name not in nodes:
                raise MeasureError(f"no node {name}")
        _, a = _waveform(t, nodes[first])
        _, b = _waveform(t, nodes[second])
        differences.append(np.abs(a - b))
    return t, differences


def largest_pair(t, nodes, pairs, start=None, stop=None):
    """Largest abs(v_a - v_b) over the pairs, with its pair and time."""
    t, differences = _differences(t, nodes, pairs)
    inside = _inside(t, start, stop)
    largest = None
    for (first, second), difference in zip(pairs, differences):
        index = int(np.argmax(difference[inside]))
        if largest is None or difference[inside][index] > largest[0]:
            largest = (float(difference[inside][index]), (first, second),
                       float(t[inside][index]))
    return largest


def pair_envelope(t, nodes, pairs):
    """Largest abs(v_a - v_b) over the pairs at each time point."""
    _, differences = _differences(t, nodes, pairs)
    return np.max(differences, axis=0)


def largest(t, v, start=None, stop=None):
    """Largest value of v between start and stop."""
    t, v = _waveform(t, v)
    return float(np.max(v[_inside(t, start, stop)]))


def time_above(t, v, level, start=None, stop=None):
    """Total time that the piecewise-linear v spends above level."""
    t, v = _waveform(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise MeasureError(f"level {level} is not finite")
    start, stop = _window(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    low, high = values[:-1] - level, values[1:] - level
    span = np.diff(times)

    # Each segment counts whole above, not at all below, or to its crossing
    above = np.where((low > 0) & (high > 0), span, 0.0)
    crossing = (low > 0) != (high > 0)
    share = np.where(low > 0, low, high) / np.where(crossing, np.abs(high - low), 1.0)
    above = np.where(crossing, span * share, above)
    return float(np.sum(above))


def farthest_from(t, v, target, start=None, stop=None):
    """Largest abs(v - target) between start and stop."""
    t, v = _waveform(t, v)
    inside = _inside(t, start, stop)
    return float(np.max(np.abs(v[inside] - float(target))))


# ----------------------------------------------------------------------------
# Input edges
# ----------------------------------------------------------------------------

def falling_edge(t, v, floor):
    """First fall through half of the high level held before it.

    The high level is the running peak rather than the first point, because
    a uic run writes no row at 0 s and a pin behind a resistor is still
    climbing in the first rows.
    """
    t, v = _waveform(t, v)
    floor = _positive(floor, "floor")
    high = np.maximum.accumulate(v)
    below = np.flatnonzero((high >= floor) & (v < high / 2))
    if below.size == 0:
        raise MeasureError(f"no fall through half of a high level of at "
                           f"least {floor:.4g}")
    index = below[0]
    level = high[index] / 2
    return float(np.interp(level, v[[index, index - 1]],
                           t[[index, index - 1]]))


def rising_edge(t, v, floor, start=None):
    """First rise through half of the final level, after start."""
    t, v = _waveform(t, v)
    floor = _positive(floor, "floor")
    final = float(v[-1])
    if not final >= floor:
        raise MeasureError(f"final level {final:.4g} is below {floor:.4g}")
    level = final / 2
    start = t[0] if start is None else float(start)

    rises = np.flatnonzero((t[:-1] >= start) & (v[:-1] < level)
                           & (v[1:] >= level))
    if rises.size == 0:
        raise MeasureError(f"no rise through {level:.4g} after "
                           f"{start:.6g} s")
    index = rises[0]
    return float(np.interp(level, v[[index, index + 1]],
                           t[[index, index + 1]]))
