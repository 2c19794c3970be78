"""Measurements on sampled waveforms written by ngspice's wrdata."""

import math
from pathlib import Path


class WaveformError(Exception):
    pass


def read_table(path, columns=None):
    """Columns of a wrdata file, by the vector names on its first line, as lists of floats."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise WaveformError(f"{path} holds fewer than two samples")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path} has no line of vector names")
    table = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields for {len(names)} names")
        for name, field in zip(names, fields):
            if not _is_number(field):
                raise WaveformError(f"{path}, line {number}: {field!r} is not a number")
            value = float(field)
            if not math.isfinite(value):
                raise WaveformError(f"{path}, line {number}: {field!r} is not finite")
            table[name].append(value)
    for name in columns or ():
        if name not in table:
            raise WaveformError(f"{path} has no vector {name}")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def value_at(time, values, moment):
    """Linear interpolation of values at one moment inside the time axis."""
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= moment:
            start, end = time[index - 1], time[index]
            if end == start:
                return values[index]
            share = (moment - start) / (end - start)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(time, values, level, edge="rise", after=None):
    """First moment at which values cross level on the given edge ("rise" or "fall"), after a moment."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"unknown edge {edge!r}")
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if edge == "rise" and before < level <= now or edge == "fall" and before > level >= now:
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise WaveformError(f"no {edge} through {level:g}")


def slope(time, values, start, end):
    """Average slope between two moments."""
    if end <= start:
        raise WaveformError("the slope's window is empty")
    return (value_at(time, values, end) - value_at(time, values, start)) / (end - start)


def worst_error_pct(model, measured):
    """Largest relative error of model values against measured ones, in per cent."""
    if len(model) != len(measured) or not model:
        raise WaveformError("the model and the measurements must pair up")
    errors = []
    for predicted, actual in zip(model, measured):
        if actual == 0:
            raise WaveformError("a measured value of zero gives no relative error")
        errors.append(100 * abs(predicted - actual) / abs(actual))
    return max(errors)
