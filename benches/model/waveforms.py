"""Waveform tables and threshold crossings"""

import math


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Read a wrdata table with one time column and return {name: [values]}."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no waveform")

    # header: time and the vectors asked for
    header = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    columns = {name: header.index(name) for name in wanted}

    # rows: numbers only, time strictly rising
    table = {"time": []}
    table.update({name: [] for name in names})
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        if table["time"] and values[0] <= table["time"][-1]:
            raise MeasureError(f"{path}:{number}: time does not rise")
        table["time"].append(values[0])
        for name, wanted_name in zip(names, wanted):
            table[name].append(values[columns[wanted_name]])
    return table


def crossing(time, values, level, direction, after=None):
    """First time that values cross level going 'rise' or 'fall', interpolated."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("waveform too short")
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if direction == "rise" and not (before < level <= now):
            continue
        if direction == "fall" and not (before > level >= now):
            continue
        share = (level - before) / (now - before)
        moment = time[index - 1] + share * (time[index] - time[index - 1])
        if after is None or moment > after:
            return moment
    raise MeasureError(f"no {direction} through {level:g}")


def replay(name, node, time, values, start):
    """Behavioural source that repeats a waveform from start on, with start as time zero."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("waveform too short")
    first = level_at(time, values, start)
    points = [(0.0, first)] + [(moment - start, value) for moment, value in zip(time, values) if moment > start]
    text = ", ".join(f"{moment:.6e}, {value:.6f}" for moment, value in points)
    return f"{name} {node} 0 v=pwl(time, {text})"


def latest(moments):
    """Latest of a set of named times, returned as (name, time)."""
    if not moments:
        raise MeasureError("no times to compare")
    name = max(moments, key=lambda key: moments[key])
    return name, moments[name]


def level_at(time, values, moment):
    """Value at a moment inside the waveform, interpolated."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s is outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]
