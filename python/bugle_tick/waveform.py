# ---------------------------------------------------------------------------
# waveform.py  wrdata reader and oscillator waveform figures
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError

__all__ = [
    "MeasurementError",
    "read_wrdata",
    "crossings",
    "periods",
    "frequency",
    "duty",
    "dead_time",
    "ramp_minimum",
    "wake_time",
    "check_periods_after",
    "next_pause",
    "settle_time",
    "moving_average",
    "high_pulses",
    "phases",
]

EDGES = ("rise", "fall")
TAIL_FRACTION = 0.05


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def read_wrdata(path, names=None, header=True):
    """Read an ngspice wrdata file into a dict of arrays keyed by vector name.

    The first column is returned as 'time'. Without a header, names must list
    every column after time in file order (a leading 'time' is accepted).
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    requested = None if names is None else list(names)

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # column names
    if header:
        columns = lines[0][1]
        rows = lines[1:]
        if _all_numeric(columns):
            raise MeasurementError(
                f"{path}: no header line (set wr_vecnames before wrdata)")
    else:
        if not requested:
            raise ValueError("header=False needs the names of every column")
        columns = requested if requested[0] == "time" else ["time"] + requested
        rows = lines
    if len(set(columns)) != len(columns):
        raise MeasurementError(
            f"{path}: repeated vector names {columns} "
            "(set wr_singlescale before wrdata)")
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    # data rows
    for number, fields in rows:
        if len(fields) != len(columns):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, "
                f"expected {len(columns)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            if not _all_numeric(fields):
                raise MeasurementError(
                    f"{path}:{number}: non-numeric field in {fields}") from None
        raise MeasurementError(f"{path}: unreadable numbers") from None
    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        number = rows[int(np.argmin(finite))][0]
        raise MeasurementError(f"{path}:{number}: non-finite value")

    time = data[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        number = rows[int(np.argmax(step <= 0)) + 1][0]
        raise MeasurementError(
            f"{path}:{number}: time is not strictly increasing "
            "(raise numdgt if the steps are below the printed precision)")

    # requested vectors
    result = {"time": time.copy()}
    exact = {name: index for index, name in enumerate(columns)}
    folded = {}
    for index, name in enumerate(columns):
        folded.setdefault(name.lower(), []).append(index)
    for name in (columns[1:] if requested is None else requested):
        if name in exact:
            index = exact[name]
        elif len(folded.get(name.lower(), [])) == 1:
            index = folded[name.lower()][0]
        else:
            raise MeasurementError(
                f"{path}: no vector {name!r} among {columns[1:]}")
        result[name] = data[:, index].copy()
    return result


def _all_numeric(fields):
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(
            f"time {time.shape} and value {value.shape} differ in shape")
    if len(time) < 2:
        raise MeasurementError("fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def _count(skip, name="skip"):
    if isinstance(skip, bool) or int(skip) != skip or skip < 0:
        raise ValueError(f"{name} must be a non-negative integer, not {skip!r}")
    return int(skip)


# ---------------------------------------------------------------------------
# Edges and periods
# ---------------------------------------------------------------------------

def _edges(time, value, level, edge):
    # A sample exactly at the level counts as high, so rises and falls
    # always alternate and a touch from below gives a rise and a fall.
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _trace(time, value)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, not {level!r}")

    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    start, stop = time[index], time[index + 1]
    before, after = value[index], value[index + 1]
    return index, start + (level - before) * (stop - start) / (after - before)


def crossings(time, value, level, edge):
    """Interpolated times at which value crosses level on the given edge."""
    return _edges(time, value, level, edge)[1]


def periods(time, value, level):
    """Rise-to-rise periods."""
    return np.diff(crossings(time, value, level, "rise"))


def frequency(time, value, level, skip=0):
    """Inverse of the mean period after the first skip periods."""
    rises = crossings(time, value, level, "rise")[_count(skip):]
    if len(rises) < 2:
        raise MeasurementError(
            f"{len(rises)} rising edges after skipping {skip}, need 2")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(time, value, level, skip=0):
    """Mean high time over period in percent, whole cycles after skip."""
    rise_index, rises = _edges(time, value, level, "rise")
    fall_index, falls = _edges(time, value, level, "fall")
    skip = _count(skip)
    rise_index, rises = rise_index[skip:], rises[skip:]
    if len(rises) < 2:
        raise MeasurementError(
            f"{len(rises)} rising edges after skipping {skip}, need 2")

    # pair by segment so a zero-width pulse stays in order
    follow = np.searchsorted(fall_index, rise_index[:-1], side="right")
    high = falls[follow] - rises[:-1]
    return 100.0 * float(np.mean(high / np.diff(rises)))


# ---------------------------------------------------------------------------
# Ramp figures
# ---------------------------------------------------------------------------

def dead_time(time, ramp, reset, ramp_level, reset_level, skip=0):
    """Mean time from the ramp crossing ramp_level to the reset release."""
    rises = crossings(time, ramp, ramp_level, "rise")[_count(skip):]
    releases = crossings(time, reset, reset_level, "fall")
    if len(rises) == 0:
        raise MeasurementError(
            f"no ramp crossing of {ramp_level} V after skipping {skip}")

    follow = np.searchsorted(releases, rises, side="left")
    complete = follow < len(releases)

    # only the last crossing may lack a release, cut off by the record end
    if not np.all(complete[:-1]):
        raise MeasurementError("ramp crosses twice without a reset release")
    release = releases[follow[complete]]
    if np.any(release[:len(rises) - 1] >= rises[1:]):
        raise MeasurementError("ramp crosses twice without a reset release")
    if len(release) == 0:
        raise MeasurementError("no reset release after the ramp crossing")
    return float(np.mean(release - rises[:len(release)]))


def ramp_minimum(time, ramp, skip=0):
    """Mean of the per-cycle ramp minima, cycles cut at mid-span rises."""
    time, ramp = _trace(time, ramp)
    low, high = ramp.min(), ramp.max()
    if high <= low:
        raise MeasurementError("ramp is flat")

    index, _ = _edges(time, ramp, low + 0.5 * (high - low), "rise")
    index = index[_count(skip):]
    if len(index) < 2:
        raise MeasurementError(
            f"{len(index)} ramp cycle boundaries after skipping {skip}, need 2")
    minima = np.minimum.reduceat(ramp, index + 1)[:-1]
    return float(np.mean(minima))


def resets(time, reset, clock, ramp, level, skip=0):
    """(width, ramp at release, clock edges) of each reset pulse after skip.

    The clock's edges are counted from a reset's rise to the next reset's
    rise, so the last whole pulse, which has no next rise, is left out.
    """
    starts, widths = high_pulses(time, reset, level)
    skip = _count(skip)
    starts, widths = starts[skip:], widths[skip:]
    if len(starts) < 2:
        raise MeasurementError(f"{len(starts)} reset pulses after skipping {skip}, need 2")

    edges = np.sort(np.concatenate([crossings(time, clock, level, "rise"),
                                    crossings(time, clock, level, "fall")]))
    counts = np.diff(np.searchsorted(edges, starts, side="left"))
    release = starts[:-1] + widths[:-1]
    return widths[:-1], np.interp(release, *_trace(time, ramp)), counts


# ---------------------------------------------------------------------------
# Start-up figures
# ---------------------------------------------------------------------------

def wake_time(time, clock, level, t_enable, tolerance=0.01, settled_periods=4):
    """Time from t_enable to the end of the first period that stays settled."""
    settled_periods = _count(settled_periods, "settled_periods")
    if settled_periods < 1:
        raise ValueError("settled_periods must be at least 1")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance!r}")

    rises = crossings(time, clock, level, "rise")
    rises = rises[rises > t_enable]
    if len(rises) < settled_periods + 2:
        raise MeasurementError(
            f"{len(rises)} rising edges after enable, "
            f"need {settled_periods + 2}")

    period = np.diff(rises)
    settled = np.median(period[-settled_periods:])
    inside = np.abs(period / settled - 1.0) <= tolerance
    if not inside[-1]:
        raise MeasurementError("clock period does not settle in the record")

    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if len(outside) else 0
    return float(rises[first + 1] - t_enable)


def check_periods_after(time, clock, level, instant, needed, what):
    """Raise unless needed whole periods follow instant, so that a settled
    period was measured after what settled and not across it."""
    rises = crossings(time, clock, level, "rise")
    after = int(np.count_nonzero(rises > instant + 1e-12))
    if after < needed:
        raise MeasurementError(f"{after} periods after {what}, need {needed}; the record is too short")


def next_pause(rises, needed, now, spare=0.25):
    """Time at which a paused transient should look again for needed rises.

    With two rises or more, the last period seen is taken to last: the pause
    falls spare of a period past the rise still missing. With fewer, the
    record is doubled. None once needed rises are in.
    """
    rises = np.asarray(rises, dtype=float)
    needed = _count(needed, "needed")
    if not (math.isfinite(now) and now > 0):
        raise MeasurementError(f"now must be finite and positive, not {now!r}")
    if len(rises) >= needed:
        return None
    if len(rises) < 2:
        return 2 * now
    period = rises[-1] - rises[-2]
    if not period > 0:
        raise MeasurementError("rises must be in order")
    return max(float(rises[-1] + (needed - len(rises) + spare) * period), now + period * spare)


def settle_time(time, value, t_start, tolerance):
    """Time from t_start until value stays near its final value."""
    time, value = _trace(time, value)
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance!r}")

    tail = max(1, int(np.ceil(TAIL_FRACTION * len(value))))
    final = float(np.mean(value[-tail:]))
    if final == 0:
        raise MeasurementError("final value is zero, relative band undefined")
    band = tolerance * abs(final)

    start = int(np.searchsorted(time, t_start, side="left"))
    if start >= len(time):
        raise MeasurementError(f"t_start {t_start} is after the record end")
    outside = np.flatnonzero(np.abs(value[start:] - final) > band)
    if len(outside) == 0:
        return 0.0
    last = start + outside[-1]
    if last == len(time) - 1:
        raise MeasurementError("value does not settle before the record end")

    # interpolate onto the band edge it re-enters through
    before, after = value[last], value[last + 1]
    edge = final + np.copysign(band, before - final)
    entry = time[last] + (edge - before) * (time[last + 1] - time[last]) / (
        after - before)
    return float(entry - t_start)


def moving_average(time, value, window):
    """Mean of value over the preceding window, from time[0] + window on.

    A running oscillator's supply and bias nodes carry a ripple at the clock
    rate, so their settling is judged on the mean over one output period.
    """
    time, value = _trace(time, value)
    if not window > 0:
        raise ValueError(f"window must be positive, not {window!r}")
    if time[-1] - time[0] <= window:
        raise MeasurementError(f"record of {time[-1] - time[0]} s is not longer than the window {window} s")

    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    keep = time >= time[0] + window
    behind = np.interp(time[keep] - window, time, integral)
    return time[keep], (integral[keep] - behind) / window


def high_pulses(time, value, level):
    """(start, width) of every whole high pulse: a rise followed by a fall."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    follow = np.searchsorted(falls, rises, side="right")
    whole = follow < len(falls)
    starts = rises[whole]
    return starts, falls[follow[whole]] - starts


def phases(time, clock, level, instants):
    """Fraction of a clock period from the last rise before each instant.

    The period is the one that ends at that rise, so a clock that stops
    after the instant is still measured.
    """
    rises = crossings(time, clock, level, "rise")
    try:
        instants = np.asarray(instants, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("instants must be numbers") from None
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise MeasurementError("instants must be a list of finite times")

    last = np.searchsorted(rises, instants, side="right") - 1
    if np.any(last < 1):
        raise MeasurementError("fewer than 2 clock rises before an instant")
    period = rises[last] - rises[last - 1]
    return (instants - rises[last]) / period
