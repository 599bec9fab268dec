"""Reading ngspice wrdata output and judging whether the reservoir rises."""

import math
from pathlib import Path


class WaveformError(RuntimeError):
    """A waveform that is missing, garbled or too short to judge."""


def read_wrdata(path):
    """Time and value columns of a single-vector wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform written")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise WaveformError(f"{path}:{number}: expected time and value, got {line!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveformError(f"{path}:{number}: non-finite sample")
        if times and time <= times[-1]:
            raise WaveformError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return times, values


def _interpolate(times, values, t, start):
    # index of the first sample at or after t, searching forward from start
    index = start
    while times[index] < t:
        index += 1
    if times[index] == t or index == 0:
        return values[index], index
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0), index


def cycle_means(times, values, period, cycles):
    """Mean of the waveform over each of the last `cycles` whole periods, oldest first.

    The trapezoid integral runs between interpolated period boundaries, so the RF ripple cancels
    whatever the simulator's time points are.
    """
    t_end = times[-1]
    t_start = t_end - cycles * period
    if t_start < times[0] - 1e-6 * period:
        raise WaveformError(f"waveform spans {t_end - times[0]:.4g} s, shorter than {cycles} periods")
    t_start = max(t_start, times[0])

    means = []
    v_left, index = _interpolate(times, values, t_start, 0)
    left = t_start
    for cycle in range(cycles):
        right = min(t_start + (cycle + 1) * period, t_end)
        v_right, right_index = _interpolate(times, values, right, index)
        area = 0.0
        t_previous, v_previous = left, v_left
        for k in range(index, right_index):
            area += 0.5 * (values[k] + v_previous) * (times[k] - t_previous)
            t_previous, v_previous = times[k], values[k]
        area += 0.5 * (v_right + v_previous) * (right - t_previous)
        means.append(area / (right - left))
        left, v_left, index = right, v_right, right_index
    return means


def rise(times, values, period, v_start, cycles=100):
    """How far the reservoir's mean over the last `cycles` periods stands above its starting level.

    The mean is taken against the start and not as a slope, because a probe well above the
    sensitivity charges the reservoir into the clamp, where the mean stops rising.
    """
    means = cycle_means(times, values, period, cycles)
    return sum(means) / len(means) - v_start


def rises(times, values, period, v_start, cycles=100):
    """True when the reservoir's mean over the last `cycles` periods ends above its starting level."""
    return rise(times, values, period, v_start, cycles) > 0.0
