"""Edges, interpolation and averages on sampled waveforms."""

from meas.wrdata import DataError


def rising_edges(time, wave, threshold):
    """Times where wave crosses threshold upwards, linearly interpolated."""
    edges = []
    for index in range(1, len(wave)):
        before, after = wave[index - 1], wave[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def falling_edges(time, wave, threshold):
    return rising_edges(time, [-value for value in wave], -threshold)


def value_at(time, wave, when):
    """Linear interpolation of wave at time `when`; time is ascending."""
    if not time[0] <= when <= time[-1]:
        raise DataError(f"time {when:g} outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = 0.0 if span == 0 else (when - time[low]) / span
    return wave[low] + fraction * (wave[high] - wave[low])


def mean(time, wave, start, stop):
    """Time average of wave over [start, stop] by the trapezoid rule."""
    if not stop > start:
        raise DataError(f"empty averaging interval {start:g} to {stop:g}")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        total += (right - left) * (value_at(time, wave, left) + value_at(time, wave, right)) / 2
    return total / (stop - start)
