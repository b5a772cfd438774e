import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# wrdata tables

def _header_names(header, width):
    # each name is written as " %-(width-1)s", so a longer name pushes the rest
    # right and only a single space is left before the next name
    names = []
    position = 0
    while position < len(header):
        if header[position] != " ":
            raise MeasureError(f"header cannot be split at column {position}: {header!r}")
        end = position + width
        if end < len(header) and header[end] != " ":
            end = header.find(" ", end)
            if end < 0:
                end = len(header)
        names.append(header[position + 1:end].strip())
        position = end
    if not all(names):
        raise MeasureError(f"empty name in header: {header!r}")
    return names


def _columns(names):
    # a complex vector is written as two columns, real then imaginary, under one name
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"vector {name!r} appears twice in the header")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index,)
            index += 1
    return columns


def read_table(path, names, strictly_increasing=True):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header without data")

    rows = [line.split() for line in lines[1:]]
    if not rows[0]:
        raise MeasureError(f"{path}:2: empty line")
    width = len(rows[0][0].lstrip("+-")) + 2
    header = _header_names(lines[0].rstrip(), width)
    if len(header) != len(rows[0]):
        raise MeasureError(f"{path}: header has {len(header)} names for {len(rows[0])} columns")

    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        for field in row:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite value {field!r}")
    data = np.array(rows, dtype=float)

    scale_name = header[0]
    columns = _columns(header)
    missing = [name for name in names if name not in columns and name != scale_name]
    if missing:
        raise MeasureError(f"{path}: header has no {', '.join(map(repr, missing))}")

    scale = data[:, 0]
    if strictly_increasing and not np.all(np.diff(scale) > 0):
        bad = int(np.argmin(np.diff(scale) > 0)) + 3
        raise MeasureError(f"{path}:{bad}: {scale_name} is not strictly increasing")

    table = {scale_name: scale}
    for name in names:
        if name == scale_name:
            continue
        index = columns[name]
        if len(index) == 2:
            table[name] = data[:, index[0]] + 1j * data[:, index[1]]
        else:
            table[name] = data[:, index[0]]
    return table


# waveforms

def _trace(t, v, scale="time", kind=float):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=kind)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{scale} and value shapes differ: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite sample")
    if not np.all(np.diff(t) > 0):
        raise MeasureError(f"{scale} is not strictly increasing")
    return t, v


def _window(t, v, start, stop):
    t, v = _trace(t, v)
    if not start < stop:
        raise MeasureError(f"window start {start:g} is not before stop {stop:g}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} is not covered by the record {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def settle_time(t, v, start, final, band, hold):
    t, v = _trace(t, v)
    if not band > 0:
        raise MeasureError(f"band must be positive, got {band:g}")
    if not t[0] <= start <= t[-1]:
        raise MeasureError(f"start {start:g} is outside the record {t[0]:g} to {t[-1]:g}")

    after = t > start
    times = np.concatenate(([start], t[after]))
    values = np.concatenate(([np.interp(start, t, v)], v[after]))
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError(
            f"never settles within {final:g} +- {band:g}, last value {values[-1]:g}")

    if not outside.any():
        entry = start
    else:
        last = int(np.flatnonzero(outside)[-1])
        edge = final + band if values[last] > final else final - band
        fraction = (edge - values[last]) / (values[last + 1] - values[last])
        entry = times[last] + fraction * (times[last + 1] - times[last])

    if t[-1] - entry < hold:
        raise MeasureError(
            f"record ends {t[-1] - entry:g} after settling, shorter than the hold of {hold:g}")
    return entry - start


def undershoot(t, v, start, stop, reference):
    _, values = _window(t, v, start, stop)
    return float(np.max(reference - values))


def overshoot(t, v, start, stop, reference):
    _, values = _window(t, v, start, stop)
    return float(np.max(values - reference))


def mean_between(t, v, start, stop):
    times, values = _window(t, v, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


# dc sweeps

def dropout(vin, vout, fall=0.02):
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise MeasureError(f"vin and vout shapes differ: {vin.shape} and {vout.shape}")
    if len(vin) < 3:
        raise MeasureError("fewer than three sweep points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("non-finite sweep point")
    if not 0 < fall < 1:
        raise MeasureError(f"fall must be a fraction, got {fall:g}")

    order = np.argsort(vin)[::-1]
    vin = vin[order]
    vout = vout[order]
    if not np.all(np.diff(vin) < 0):
        raise MeasureError("repeated vin in the sweep")

    regulated = vout[0]
    if not regulated > 0:
        raise MeasureError(f"output at the highest vin is {regulated:g} V")
    if abs(vout[0] - vout[1]) > fall / 4 * regulated:
        raise MeasureError(
            f"sweep does not start in regulation: {vout[0]:g} V and {vout[1]:g} V "
            f"at the two highest vin")

    threshold = regulated * (1 - fall)
    below = np.flatnonzero(vout < threshold)
    if len(below) == 0:
        raise MeasureError(f"output never falls below {threshold:g} V")
    index = int(below[0])
    fraction = (vout[index - 1] - threshold) / (vout[index - 1] - vout[index])
    crossing = vin[index - 1] + fraction * (vin[index] - vin[index - 1])
    return float(crossing - threshold)


def line_regulation(vin, vout, low, high):
    # output change per volt of input between low and high, read from a sweep in either order
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape:
        raise MeasureError(f"vin and vout shapes differ: {vin.shape} and {vout.shape}")
    if not low < high:
        raise MeasureError(f"low {low:g} V is not below high {high:g} V")
    order = np.argsort(vin)
    vin, vout = _trace(vin[order], vout[order], scale="vin")
    if vin[0] > low + 1e-9 or vin[-1] < high - 1e-9:
        raise MeasureError(f"sweep covers {vin[0]:g} to {vin[-1]:g} V, not {low:g} to {high:g} V")
    return float((np.interp(high, vin, vout) - np.interp(low, vin, vout)) / (high - low))


# loop gain

def phase_margin(freq, loop_gain):
    freq, loop_gain = _trace(freq, loop_gain, "frequency", complex)
    if not freq[0] > 0:
        raise MeasureError(f"frequency starts at {freq[0]:g}, not above zero")

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| starts at {magnitude[0]:g}, not above 1")
    # a loop gain of the wrong sign reads as a margin near 360 deg, so refuse it
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"loop gain phase is {phase[0]:.1f} deg at {freq[0]:g} Hz, expected near 0 "
            f"for a closed loop of 1/(1+T)")

    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise MeasureError(f"|T| never falls below 1 up to {freq[-1]:g} Hz")
    index = int(below[0])
    high = math.log(magnitude[index - 1])
    low = math.log(magnitude[index])
    fraction = high / (high - low)
    return float(180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1]))


# figures

def worst(values, side):
    if side not in ("max", "min"):
        raise MeasureError(f"side must be 'max' or 'min', got {side!r}")
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite value among {values}")
    return max(values) if side == "max" else min(values)


def percent_error(value, target):
    if not (math.isfinite(value) and math.isfinite(target)):
        raise MeasureError(f"non-finite value {value!r} or target {target!r}")
    if target == 0:
        raise MeasureError("target is zero")
    return 100.0 * (value - target) / target


def worst_magnitude(values):
    # the signed value farthest from zero
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"non-finite value among {values}")
    return max(values, key=abs)
