# ----------------------------------------------------------------------
# trim_code.py
# FW gain trim code from a measured mean error
# ----------------------------------------------------------------------

import math

STEP_PCT = 0.4
CODES = range(-8, 8)


class TrimError(ValueError):
    pass


def figure(value):
    """A finite error in %, from a number or the text that a run printed."""
    if value is None or isinstance(value, bool):
        raise TrimError("no figure")
    if isinstance(value, str):
        try:
            value = float(value.strip())
        except ValueError:
            raise TrimError(f"not a number: {value!r}") from None
    elif not isinstance(value, (int, float)):
        raise TrimError(f"not a number: {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"not finite: {value}")
    return float(value)


def pick_code(error_pct, step_pct=STEP_PCT):
    """The signed code (-8..7) whose gain (1 + e)(1 + step k) lies closest to one.

    The gain is linear in the code, so the ends of the range are reached
    whenever the best code lies beyond them. A tie goes to the code nearer
    0000.
    """
    error = figure(error_pct) / 100
    step = figure(step_pct) / 100
    if step <= 0:
        raise TrimError(f"step of {step_pct}% is not positive")
    if error <= -1:
        raise TrimError(f"an error of {error_pct}% leaves no gain to trim")

    # Distances are compared in steps with a small tolerance, so that an
    # error lying halfway between two codes is a tie rather than a rounding.
    best, least = None, math.inf
    for code in sorted(CODES, key=abs):
        distance = abs((1 + error) * (1 + step * code) - 1) / step
        if distance < least - 1e-9:
            best, least = code, distance
    return best


def bits(code):
    """TRIM3..TRIM0 of a signed code, two's complement."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError(f"code {code} lies outside -8..7")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
