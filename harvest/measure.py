"""Measurements on the waveforms of the model's characterisation decks."""

import bisect
import math
from pathlib import Path


class MeasurementError(RuntimeError):
    """A waveform that is missing or garbled, or an event that never happens."""


def read_vectors(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as a dict of lists.

    The header must name exactly `names` after the scale column, in that order. The scale is time for a
    transient and v-sweep for a DC sweep of a voltage source, and it must increase.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform written")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty waveform")
    header = lines[0].split()
    expected = [scale, *names]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise MeasurementError(f"{path}: columns {header}, expected {expected}")

    columns = {name: [] for name in expected}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(expected):
            raise MeasurementError(f"{path}:{number}: expected {len(expected)} columns, got {line!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite sample")
        points = columns[scale]
        if points and row[0] <= points[-1]:
            raise MeasurementError(f"{path}:{number}: {scale} does not increase")
        for name, value in zip(expected, row):
            columns[name].append(value)
    if len(columns[scale]) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    return columns


def _check(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("a waveform needs two or more samples, with a value for each time")


def value_at(times, values, t):
    """Linear interpolation of the waveform at time t, which must lie inside it."""
    _check(times, values)
    if not times[0] <= t <= times[-1]:
        raise MeasurementError(f"time {t:.6g} s lies outside the waveform, {times[0]:.6g} to {times[-1]:.6g} s")
    index = bisect.bisect_left(times, t)
    if times[index] == t:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)


def crossings(times, values, level, edge, start=None, stop=None):
    """Every time at which the waveform crosses level on a rising or falling edge, between start and stop."""
    _check(times, values)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    found = []
    first = max(1, bisect.bisect_left(times, start))
    last = min(len(times), bisect.bisect_right(times, stop) + 1)
    for k in range(first, last):
        v0, v1 = values[k - 1] - level, values[k] - level
        if edge == "rise" and not (v0 < 0 <= v1):
            continue
        if edge == "fall" and not (v0 > 0 >= v1):
            continue
        t = times[k - 1] + (times[k] - times[k - 1]) * v0 / (v0 - v1)
        if start <= t <= stop:
            found.append(t)
    return found


def crossing(times, values, level, edge, start=None, stop=None, last=False):
    """Time at which the waveform crosses level on a rising or falling edge, between start and stop.

    The first such crossing, or the last with last=True. A level never crossed is an error.
    """
    found = crossings(times, values, level, edge, start, stop)
    if not found:
        start = times[0] if start is None else start
        stop = times[-1] if stop is None else stop
        raise MeasurementError(f"no {edge} through {level:.6g} between {start:.6g} and {stop:.6g} s")
    return found[-1] if last else found[0]


def mean(times, values, start, stop):
    """Time average of the waveform from start to stop (trapezoids between interpolated ends)."""
    _check(times, values)
    if not stop > start:
        raise MeasurementError(f"empty window {start:.6g} to {stop:.6g} s")
    left = value_at(times, values, start)
    right = value_at(times, values, stop)
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    area = 0.0
    t_previous, v_previous = start, left
    for k in range(first, last):
        area += 0.5 * (values[k] + v_previous) * (times[k] - t_previous)
        t_previous, v_previous = times[k], values[k]
    area += 0.5 * (right + v_previous) * (stop - t_previous)
    return area / (stop - start)


def period_mean(times, values, centre, period, periods):
    """Mean over a whole number of periods centred on a time, so a ripple at that period cancels."""
    if periods < 1 or period <= 0:
        raise ValueError("period_mean needs a positive period and at least one of them")
    half = 0.5 * periods * period
    return mean(times, values, centre - half, centre + half)


def settle_time(times, values, tolerance, start, stop):
    """Last time in start..stop at which the waveform is more than tolerance from its value at stop."""
    _check(times, values)
    final = value_at(times, values, stop)
    settled = start
    for t, value in zip(times, values):
        if start <= t <= stop and abs(value - final) > tolerance:
            settled = t
    return settled


def delay(times, cause, cause_level, cause_edge, effect, effect_level, effect_edge, start=None, stop=None):
    """Time from the cause's first crossing in start..stop to the effect's first crossing in the same window.

    Both are searched from start, so an effect that leads its cause gives a negative delay.
    """
    t_cause = crossing(times, cause, cause_level, cause_edge, start, stop)
    t_effect = crossing(times, effect, effect_level, effect_edge, start, stop)
    return t_effect - t_cause


def held_mean(times, values, sweep, level, stop, period, periods, tolerance=0.01):
    """Mean over the whole periods that end at stop, where the sweep is held at level.

    A window in which the sweep strays more than tolerance from level is an error, since the mean
    would then belong to another point of the table.
    """
    centre = stop - 0.5 * periods * period
    start = stop - periods * period
    for t in (start, centre, stop):
        if abs(value_at(times, sweep, t) - level) > tolerance:
            raise MeasurementError(f"the sweep is not held at {level} V from {start:.6g} to {stop:.6g} s")
    return period_mean(times, values, centre, period, periods)
