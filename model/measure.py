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

def fit_lobes(sweep, inner=3e-3, outer=10e-3, least=5):
    """Fit y = gain_p * (x - offset) + error above and y = gain_n * (offset - x) + error below.

    sweep holds (x, y) pairs with x the input about VCM and y the output
    about VCM, both in volts. A straight line is fitted over inner..outer
    on each side, and the two lines give the lobes' gains, the vertex
    (offset) and the output there (error).
    """
    lines = []
    for side in (1.0, -1.0):
        points = [(x, y) for x, y in sweep if inner <= side * x <= outer]
        if len(points) < least:
            raise MeasureError(f"{len(points)} sweep points on the {'positive' if side > 0 else 'negative'} side, need {least}")
        lines.append(fit_line(points))
    (slope_p, level_p), (slope_n, level_n) = lines
    gain_p, gain_n = slope_p, -slope_n
    if gain_p <= 0 or gain_n <= 0:
        raise MeasureError(f"fitted lobe gains {gain_p:g} and {gain_n:g} are not both positive")
    offset = (level_n - level_p) / (gain_p + gain_n)
    if abs(offset) >= inner:
        raise MeasureError(f"fitted offset {offset * 1e3:g} mV reaches the fit window")
    error = level_p + gain_p * offset
    model = lambda x: (gain_p * (x - offset) if x > offset else gain_n * (offset - x)) + error
    residual = max(abs(model(x) - y) for x, y in sweep if inner <= abs(x) <= outer)
    return {"gain_p": gain_p, "gain_n": gain_n, "offset": offset, "error": error, "residual": residual}


def fit_line(points):
    """Least-squares slope and intercept of (x, y) pairs."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise MeasureError("no spread in x for a line fit")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def level_at(sweep, where):
    """Output at input `where`, interpolated between the two nearest sweep points."""
    ordered = sorted(sweep)
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if x0 <= where <= x1 and x1 > x0:
            return y0 + (y1 - y0) * (where - x0) / (x1 - x0)
    raise MeasureError(f"{where * 1e3:g} mV is outside the sweep")


def crossing_span(near_sweep, far_sweep, offset, near=0.5e-3, far=10e-3):
    """Input span X of a node that follows asinh((x - offset) / X), from its swings over +-near and +-far.

    The Z node's swing over +-far against its swing over +-near is
    asinh(far / X) / asinh(near / X), which falls from far / near to 1 as
    X shrinks, so X is found by bisection on a log scale.
    """
    swing_near = level_at(near_sweep, offset + near) - level_at(near_sweep, offset - near)
    swing_far = level_at(far_sweep, offset + far) - level_at(far_sweep, offset - far)
    if swing_near <= 0 or swing_far <= swing_near:
        raise MeasureError(f"node swings {swing_near:g} V and {swing_far:g} V do not grow with the input")
    ratio = swing_far / swing_near
    if ratio >= far / near * 0.999:
        raise MeasureError(f"node swing grows linearly up to {far * 1e3:g} mV, no crossing span")
    low, high = near * 1e-4, far * 1e2
    for _ in range(200):
        middle = math.sqrt(low * high)
        if math.asinh(far / middle) / math.asinh(near / middle) > ratio:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def side_level(sweep, side, inner=3e-3, outer=10e-3, least=5):
    """Mean output over inner..outer on one side: a half-wave's level where it does not conduct."""
    values = [y for x, y in sweep if inner <= side * x <= outer]
    if len(values) < least:
        raise MeasureError(f"{len(values)} sweep points on side {side:+g}, need {least}")
    return sum(values) / len(values)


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


def second_pole(frequencies, gains, tau):
    """Time constant of a pole that, with a known pole tau, puts the -3 dB point where the record does."""
    corner = corner_frequency(frequencies, gains)
    omega = 2 * math.pi * corner
    square = 2 / (1 + (omega * tau) ** 2) - 1
    if square <= 0:
        raise MeasureError(f"the known pole {tau:g} s alone is below the corner at {corner:g} Hz")
    return math.sqrt(square) / omega


def lead_for_gain(gain, omega, tau):
    """Lead T of H = 1 + s T / (1 + s tau) with abs(H) = gain at omega."""
    square = gain ** 2 * (1 + (omega * tau) ** 2) - 1
    if square < 0:
        raise MeasureError(f"a gain of {gain:g} at {omega / (2 * math.pi):g} Hz needs a lag, not a lead")
    return math.sqrt(square) / omega - tau
