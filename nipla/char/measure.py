import math
from bisect import bisect_left
from pathlib import Path


class MeasureError(Exception):
    pass


class Waves:
    """Vectors of one ngspice run, read from a wrdata file with a single time scale."""

    def __init__(self, time, vectors):
        if len(time) < 2:
            raise MeasureError("the waveform has fewer than two points")
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise MeasureError("the time scale does not increase")
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MeasureError(f"no vector {name} in the waveform") from None

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no waveform file")
        lines = path.read_text().splitlines()
        if not lines:
            raise MeasureError(f"{path}: empty waveform file")
        names = [name.lower() for name in lines[0].split()]
        if not names or names[0] != "time":
            raise MeasureError(f"{path}: the first column is not time")
        columns = [[] for _ in names]
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: a value is not finite")
            for column, value in zip(columns, values):
                column.append(value)
        return cls(columns[0], dict(zip(names[1:], columns[1:])))


def crossing(time, values, level, edge, start=0.0, end=None):
    """First time after start at which values cross level going up (rise) or down (fall)."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    first = max(bisect_left(time, start), 1)
    for index in range(first, len(time)):
        if end is not None and time[index - 1] > end:
            break
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if edge == "rise" else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if moment >= start and (end is None or moment <= end):
                return moment
    raise MeasureError(f"no {edge} through {level:.4g} between {start:.4g} and {end if end is not None else 'the end'}")


def delay(time, source, target, vdd, source_edge, target_edge, start, end=None, share=0.5):
    """From the source's crossing of share*vdd to the target's, both searched from start."""
    level = share * vdd
    return crossing(time, target, level, target_edge, start, end) - crossing(time, source, level, source_edge, start, end)


def slew(time, values, vdd, edge, start, end=None, low=0.2, high=0.8):
    """Transition time between the low and high thresholds."""
    first, second = (low, high) if edge == "rise" else (high, low)
    begin = crossing(time, values, first * vdd, edge, start, end)
    return crossing(time, values, second * vdd, edge, begin, end) - begin


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} lies outside the waveform")
    index = bisect_left(time, moment)
    if time[index] == moment:
        return values[index]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def integral(time, values, start, end):
    """Trapezoidal integral of values from start to end."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} lies outside the waveform")
    points = [(start, value_at(time, values, start))]
    index = bisect_left(time, start)
    while index < len(time) and time[index] < end:
        if time[index] > start:
            points.append((time[index], values[index]))
        index += 1
    points.append((end, value_at(time, values, end)))
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))


def extreme(time, values, start, end, highest=True):
    inside = [value for moment, value in zip(time, values) if start <= moment <= end]
    if not inside:
        raise MeasureError(f"no point between {start:.4g} and {end:.4g}")
    return max(inside) if highest else min(inside)
