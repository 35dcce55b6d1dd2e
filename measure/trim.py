"""Trim codes that cancel the zero-input carrier."""

import math
from collections import namedtuple

from .bench import MeasureError

# Two's complement codes of seven bits
FULL_SCALE = 63
LOWEST = -64
BITS = 6

# Refuse responses less than about 6 degrees from parallel: there a small error in the measured
# carrier moves the solved codes by ten times as much.
LEAST_SINE = 0.1


class TrimError(MeasureError):
    pass


Solution = namedtuple("Solution", "exact_i exact_q code_i code_q in_range")


def checked_phasor(name, value):
    if value is None:
        raise TrimError(f"no {name} phasor")
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise TrimError(f"the {name} phasor {value!r} is not a number") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise TrimError(f"the {name} phasor is not finite")
    return value


def responses(zero, plus_i, plus_q, step):
    """Output phasor per code of the I and of the Q DAC, from the carrier at (0, 0), (step, 0) and (0, step)."""
    if isinstance(step, bool) or not isinstance(step, int) or step == 0 or abs(step) > FULL_SCALE:
        raise TrimError(f"the code step {step!r} is not a whole number from 1 to {FULL_SCALE} of either sign")
    zero, plus_i, plus_q = (checked_phasor(name, value) for name, value in (("zero", zero), ("I step", plus_i), ("Q step", plus_q)))
    response_i = (plus_i - zero) / step
    response_q = (plus_q - zero) / step
    for name, response in (("I", response_i), ("Q", response_q)):
        if response == 0:
            raise TrimError(f"the {name} DAC does not move the carrier")
    sine = (response_i.conjugate() * response_q).imag / (abs(response_i) * abs(response_q))
    if abs(sine) < LEAST_SINE:
        raise TrimError(f"the I and Q responses are {math.degrees(math.asin(min(1.0, abs(sine)))):.1f} degrees from parallel")
    return zero, response_i, response_q


def nearest(value):
    """The nearest whole code, halves away from zero."""
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def solve(zero, plus_i, plus_q, step):
    """Codes for which P(0,0) + cI r_I + cQ r_Q = 0 in both its real and imaginary parts.

    Codes beyond the range are kept as solved and flagged, never clipped."""
    zero, response_i, response_q = responses(zero, plus_i, plus_q, step)
    determinant = response_i.real * response_q.imag - response_q.real * response_i.imag
    exact_i = (-zero.real * response_q.imag + zero.imag * response_q.real) / determinant
    exact_q = (-zero.imag * response_i.real + zero.real * response_i.imag) / determinant
    code_i, code_q = nearest(exact_i), nearest(exact_q)
    in_range = all(LOWEST <= code <= FULL_SCALE for code in (code_i, code_q))
    return Solution(exact_i, exact_q, code_i, code_q, in_range)


def pins(code):
    """Levels of C6 to C0 for a code in two's complement: C6 high for a negative code."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimError(f"the code {code!r} is not a whole number")
    if not LOWEST <= code <= FULL_SCALE:
        raise TrimError(f"the code {code} lies beyond the range {LOWEST} to {FULL_SCALE}")
    word = code & (2 ** (BITS + 1) - 1)
    return tuple((word >> bit) & 1 for bit in reversed(range(BITS + 1)))
