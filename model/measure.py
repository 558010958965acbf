import math
import os

import numpy as np


class MeasureError(ValueError):
    pass


def _series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains nan or inf")
    return array


def _waveform(time, value):
    time = _series(time, "time")
    value = _series(value, "value")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points and value {value.size}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    return time, value


def _positive(number, name):
    if not (isinstance(number, (int, float)) and math.isfinite(number) and number > 0):
        raise MeasureError(f"{name} must be a positive number")
    return number


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Reads ngspice wrdata text into {name: (time, value)}.

    A file written with wr_vecnames carries its names (paired or single
    scale). A file without them holds time and value pairs, named by names
    in order. Raises on a missing file, a missing column or a garbled number.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = None
    numeric = [_is_number(token) for token in lines[0]]
    if not any(numeric):
        header = lines.pop(0)
    elif not all(numeric):
        raise MeasureError(f"{path}: line 1: garbled number")
    if not lines:
        raise MeasureError(f"{path}: no data")

    rows = []
    for number, tokens in enumerate(lines, start=2 if header else 1):
        if len(tokens) != len(lines[0]):
            raise MeasureError(f"{path}: line {number} has {len(tokens)} columns, expected {len(lines[0])}")
        try:
            row = [float(token) for token in tokens]
        except ValueError as error:
            raise MeasureError(f"{path}: line {number}: garbled number") from error
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}: line {number}: nan or inf")
        rows.append(row)
    data = np.array(rows)
    columns = data.shape[1]

    # column pairs of scale and value
    if header is not None:
        if columns < 2:
            raise MeasureError(f"{path}: no value column")
        if len(header) != columns:
            raise MeasureError(f"{path}: {len(header)} names for {columns} columns")
        if header.count(header[0]) == 1:
            pairs = [(0, i) for i in range(1, columns)]
        else:
            pairs = [(i, i + 1) for i in range(0, columns, 2)]
        labels = [header[v] for _, v in pairs]
    else:
        if columns < 2 or columns % 2:
            raise MeasureError(f"{path}: {columns} columns are not time and value pairs")
        pairs = [(i, i + 1) for i in range(0, columns, 2)]
        if names is None:
            labels = [str(i) for i in range(len(pairs))]
        elif len(names) != len(pairs):
            raise MeasureError(f"{path}: {len(pairs)} signals, {len(names)} names given")
        else:
            labels = list(names)

    signals = {}
    for label, (t, v) in zip(labels, pairs):
        signals[label] = _waveform(data[:, t], data[:, v])
    if header is not None and names is not None:
        missing = [name for name in names if name not in signals]
        if missing:
            raise MeasureError(f"{path}: no column for {', '.join(missing)}")
        signals = {name: signals[name] for name in names}
    return signals


def crossings(time, value, threshold, edge="rising"):
    """Times at which value crosses threshold, linearly interpolated."""
    time, value = _waveform(time, value)
    if not math.isfinite(threshold):
        raise MeasureError("threshold must be finite")
    if edge == "rising":
        index = np.nonzero((value[:-1] < threshold) & (value[1:] >= threshold))[0]
    elif edge == "falling":
        index = np.nonzero((value[:-1] > threshold) & (value[1:] <= threshold))[0]
    else:
        raise MeasureError(f"edge must be rising or falling, not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def periods(edges):
    edges = _series(edges, "edges")
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    difference = np.diff(edges)
    if np.any(difference <= 0):
        raise MeasureError("edges are not increasing")
    return difference


def phase_errors(reference_edges, feedback_edges):
    """Each feedback edge against the nearest reference edge, positive when feedback is late.

    Returns the feedback edge times and their errors in seconds. Feedback
    edges more than half a reference period outside the reference edges are
    left out.
    """
    reference = _series(reference_edges, "reference edges")
    feedback = _series(feedback_edges, "feedback edges")
    spacing = periods(reference)
    if np.any(np.diff(feedback) <= 0):
        raise MeasureError("feedback edges are not increasing")
    half_first, half_last = spacing[0] / 2, spacing[-1] / 2
    inside = (feedback >= reference[0] - half_first) & (feedback <= reference[-1] + half_last)
    feedback = feedback[inside]
    if feedback.size == 0:
        raise MeasureError("no feedback edge near the reference edges")
    after = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    before = after - 1
    late = feedback - reference[before]
    early = feedback - reference[after]
    errors = np.where(np.abs(late) <= np.abs(early), late, early)
    return feedback, errors


def averaged(times, errors, span):
    """Phase error averaged over span edges (one limit-cycle period), at the mean time of each span."""
    times, errors = _waveform(times, errors)
    if not isinstance(span, int) or span < 1:
        raise MeasureError("span must be a whole number of edges, at least 1")
    if errors.size < span:
        raise MeasureError(f"{errors.size} errors, fewer than one span of {span}")
    kernel = np.ones(span) / span
    return np.convolve(times, kernel, "valid"), np.convolve(errors, kernel, "valid")


def settling_time(times, errors, window, span, start=0.0):
    """Time from start after which the averaged phase error stays inside +-window.

    Interpolated between the last average outside and the first inside.
    Returns 0 when it never leaves the window after start and None when
    the last average is still outside.
    """
    _positive(window, "window")
    mean_times, means = averaged(times, errors, span)
    keep = mean_times >= start
    mean_times, means = mean_times[keep], means[keep]
    if mean_times.size == 0:
        raise MeasureError("no averaged phase error after start")
    outside = np.nonzero(np.abs(means) > window)[0]
    if outside.size == 0:
        return 0.0
    j = outside[-1]
    if j == means.size - 1:
        return None
    a, b = abs(means[j]), abs(means[j + 1])
    crossing = mean_times[j] + (a - window) / (a - b) * (mean_times[j + 1] - mean_times[j])
    return float(crossing - start)


def locked(flag_time, flag_value, times, errors, window, cycles, threshold=0.9):
    """Lock flag high at the end and the last cycles phase errors inside +-window."""
    flag_time, flag_value = _waveform(flag_time, flag_value)
    times, errors = _waveform(times, errors)
    _positive(window, "window")
    if not isinstance(cycles, int) or cycles < 1:
        raise MeasureError("cycles must be a whole number, at least 1")
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} phase errors, fewer than {cycles}")
    flag_high = flag_value[-1] > threshold
    return bool(flag_high and np.all(np.abs(errors[-cycles:]) <= window))


def period_jitter(edges, start=None, stop=None):
    """Peak-to-peak spread of the periods whose both edges lie in [start, stop]."""
    edges = _series(edges, "edges")
    start = edges[0] if start is None else start
    stop = edges[-1] if stop is None else stop
    if not stop > start:
        raise MeasureError("stop must be after start")
    span = edges[(edges >= start) & (edges <= stop)]
    if span.size < 3:
        raise MeasureError("period jitter needs at least two periods in the span")
    spread = periods(span)
    return float(spread.max() - spread.min())


def mean_value(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop], its ends interpolated."""
    time, value = _waveform(time, value)
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasureError("stop must be after start")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the span reaches outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))


def limit_cycle_span(errors):
    """Limit-cycle period in whole cycles, twice the mean length of the complete runs of equal signs."""
    errors = _series(errors, "errors")
    late = errors > 0
    changes = np.nonzero(late[1:] != late[:-1])[0]
    if changes.size < 3:
        raise MeasureError(f"{changes.size} sign changes, too few for a limit-cycle period")
    # whole periods only, so that a run pulled long by an offset is paired with its short neighbour
    runs = np.diff(changes)
    runs = runs[:runs.size // 2 * 2]
    return int(round(2 * float(runs.mean())))


def failed_log(text):
    """True when an ngspice log reports an error or an analysis that gave up."""
    lowered = text.lower()
    return any(line.lstrip().startswith("error") for line in lowered.splitlines()) or "timestep too small" in lowered


def bisect(passes, low, high, steps):
    """Highest frequency found to pass, by geometric bisection between low and high.

    low must pass. The answer lies within a factor (high / low) ** (1 / 2 ** steps) below the true edge.
    """
    if not passes(low):
        raise MeasureError(f"fails already at {low / 1e9:.3f} GHz")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def signoff_environment():
    """Header, netlist, run folder and supply that the sign-off tool gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"sign-off environment incomplete: {error}") from None
