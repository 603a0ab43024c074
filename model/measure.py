# ----------------------------------------------------------------------
# measure.py
# Model parameter fits and waveform measurements
# ----------------------------------------------------------------------
"""Measurements shared by the transistor runs and the model runs.

Every function raises MeasureError on input that it cannot judge, so a
caller never prints a figure from a short, empty or garbled record.
"""

import math


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def read_table(path, columns):
    """Rows of `columns` floats from a whitespace table (ngspice wrdata, the model dump)."""
    rows = []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def uniform_grid(times):
    """Step of a uniform time grid, or an error when the grid is not uniform."""
    if len(times) < 3:
        raise MeasureError("fewer than three time points")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0:
        raise MeasureError("time does not increase")
    for earlier, later in zip(times, times[1:]):
        if abs((later - earlier) - step) > 1e-3 * step:
            raise MeasureError(f"time grid not uniform near {earlier:g}")
    return step


# ----------------------------------------------------------------------
# DC sweep fit
# ----------------------------------------------------------------------

def fit_rectified(sweep, inner=3e-3, outer=10e-3, least=5):
    """Fit y = gain * abs(x - offset) + error over inner..outer on each side.

    sweep holds (x, y) pairs with x the input about VCM and y the output
    about VCM, both in volts. With s the side (+1 or -1) the model is
    linear in gain, error and gain * offset:
        y = gain * (s * x) + error - (gain * offset) * s
    """
    points = []
    for x, y in sweep:
        if inner <= abs(x) <= outer:
            points.append((1.0 if x > 0 else -1.0, x, y))
    for side in (1.0, -1.0):
        count = sum(1 for s, _, _ in points if s == side)
        if count < least:
            raise MeasureError(f"{count} sweep points on the {'positive' if side > 0 else 'negative'} side, need {least}")

    # normal equations for regressors (s x, 1, -s)
    rows = [(s * x, 1.0, -s, y) for s, x, y in points]
    matrix = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    vector = [sum(r[i] * r[3] for r in rows) for i in range(3)]
    gain, error, product = solve3(matrix, vector)
    if gain <= 0:
        raise MeasureError(f"fitted gain {gain:g} is not positive")
    offset = product / gain
    if abs(offset) >= inner:
        raise MeasureError(f"fitted offset {offset * 1e3:g} mV reaches the fit window")
    residual = max(abs(gain * abs(x - offset) + error - y) for _, x, y in points)
    return {"gain": gain, "offset": offset, "error": error, "residual": residual}


def side_level(sweep, side, inner=3e-3, outer=10e-3, least=5):
    """Mean output over inner..outer on one side: a half-wave's level where it does not conduct."""
    values = [y for x, y in sweep if inner <= side * x <= outer]
    if len(values) < least:
        raise MeasureError(f"{len(values)} sweep points on side {side:+g}, need {least}")
    return sum(values) / len(values)


def solve3(matrix, vector):
    """Solve a 3x3 system by Cramer's rule."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(matrix)
    scale = max(abs(value) for row in matrix for value in row)
    if abs(whole) <= 1e-12 * scale ** 3:
        raise MeasureError("singular fit")
    result = []
    for column in range(3):
        replaced = [row[:column] + [vector[i]] + row[column + 1:] for i, row in enumerate(matrix)]
        result.append(det(replaced) / whole)
    return result


# ----------------------------------------------------------------------
# Transient waveforms
# ----------------------------------------------------------------------

def window_mean(times, values, start, stop):
    """Mean over [start, stop) on a uniform grid, so whole periods average exactly."""
    step = uniform_grid(times)
    first = round((start - times[0]) / step)
    last = round((stop - times[0]) / step)
    if first < 0 or last > len(times) - 1 or last - first < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record")
    part = values[first:last]
    return sum(part) / len(part)


def wake_time(times, values, released, period, peak, share=0.02):
    """Time after `released` from which the output stays within share * peak of its settled waveform.

    The settled waveform is the record's last whole period. Every earlier
    sample from the release on is compared with the sample a whole number
    of periods later inside that last period.
    """
    step = uniform_grid(times)
    per = round(period / step)
    if abs(per * step - period) > 1e-3 * step:
        raise MeasureError("the period is not a whole number of grid steps")
    end = len(times) - 1
    settled_from = end - per
    start = round((released - times[0]) / step)
    if start < 0 or settled_from - start < per:
        raise MeasureError("the record holds less than one period between release and its last period")
    limit = share * peak
    last_out = None
    for index in range(start, settled_from):
        partner = settled_from + (index - settled_from) % per
        if abs(values[index] - values[partner]) > limit:
            last_out = index
    if last_out is None:
        return 0.0
    if settled_from - last_out <= per:
        raise MeasureError("the output is still outside the band within a period of the record's end")
    return times[last_out + 1] - released


def corner_frequency(frequencies, gains):
    """First frequency where the gain falls to 1/sqrt(2) of its first value, interpolated on a log scale."""
    if len(frequencies) < 3 or gains[0] <= 0:
        raise MeasureError("no usable AC record")
    target = gains[0] / math.sqrt(2)
    for (f0, g0), (f1, g1) in zip(zip(frequencies, gains), zip(frequencies[1:], gains[1:])):
        if g0 >= target > g1:
            share = (g0 - target) / (g0 - g1)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    raise MeasureError("the gain never falls by 3 dB in the record")
