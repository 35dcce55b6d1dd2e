"""Known answers of the trim search's arithmetic."""

import cmath
import math

import pytest

from measure import bench, trim

# Output phasor per code: Q lags I, and the Q DAC is a little stronger
RESPONSE_I = 0.8e-3 * cmath.exp(0.3j)
RESPONSE_Q = 1.05e-3 * cmath.exp(1j * (0.3 - math.pi / 2 + 0.02))
STEP = 20


def carriers(code_i, code_q, step=STEP, response_i=RESPONSE_I, response_q=RESPONSE_Q):
    """P(0,0), P(step,0) and P(0,step) of a linear DAC whose codes code_i and code_q cancel the carrier."""
    zero = -(code_i * response_i + code_q * response_q)
    return zero, zero + step * response_i, zero + step * response_q


@pytest.mark.parametrize("code_i, code_q", [(17.2, -41.6), (-41.6, 17.2), (5.4, 0.3), (-0.3, -62.8)])
def test_known_codes(code_i, code_q):
    print(f"checking that a carrier cancelled at ({code_i}, {code_q}) solves to it")
    found = trim.solve(*carriers(code_i, code_q), STEP)
    assert found.exact_i == pytest.approx(code_i, abs=1e-9)
    assert found.exact_q == pytest.approx(code_q, abs=1e-9)
    assert (found.code_i, found.code_q) == (round(code_i), round(code_q))
    assert found.in_range


def test_negative_step():
    print("checking the same codes from steps of -20")
    found = trim.solve(*carriers(17.2, -41.6, step=-STEP), -STEP)
    assert (found.code_i, found.code_q) == (17, -42)


def test_inverted_dac_is_followed():
    print("checking that a DAC of the opposite sense gives the opposite code")
    found = trim.solve(*carriers(17.2, -41.6, response_i=-RESPONSE_I), STEP)
    assert (found.code_i, found.code_q) == (17, -42)
    zero = -(17.2 * RESPONSE_I - 41.6 * RESPONSE_Q)
    found = trim.solve(zero, zero - STEP * RESPONSE_I, zero + STEP * RESPONSE_Q, STEP)
    assert (found.code_i, found.code_q) == (-17, -42)


def test_halves_round_away_from_zero():
    print("checking rounding of 2.5 and -2.5")
    assert trim.nearest(2.5) == 3 and trim.nearest(-2.5) == -3
    assert trim.nearest(2.49) == 2 and trim.nearest(-2.51) == -3
    assert trim.nearest(-0.4) == 0


@pytest.mark.parametrize("code_i, code_q, kept", [(70.4, 3.0, (70, 3)), (3.0, -64.6, (3, -65)), (-100.0, 80.0, (-100, 80))])
def test_code_beyond_range_is_reported_not_clipped(code_i, code_q, kept):
    print(f"checking that ({code_i}, {code_q}) is flagged out of range and kept as solved")
    found = trim.solve(*carriers(code_i, code_q), STEP)
    assert not found.in_range
    assert (found.code_i, found.code_q) == kept


def test_full_scale_is_in_range():
    print("checking that -64.4 and 63.4 round into range")
    found = trim.solve(*carriers(-64.4, 63.4), STEP)
    assert found.in_range and (found.code_i, found.code_q) == (-64, 63)


@pytest.mark.parametrize("response_q", [1.7 * RESPONSE_I, -0.4 * RESPONSE_I, RESPONSE_I * cmath.exp(0.05j)])
def test_parallel_responses_fail(response_q):
    print("checking that parallel, opposite and nearly parallel responses fail")
    with pytest.raises(trim.TrimError):
        trim.solve(*carriers(10.0, 5.0, response_q=response_q), STEP)


def test_nearly_quadrature_responses_solve():
    print("checking that responses 30 degrees apart still solve")
    response_q = RESPONSE_I * cmath.exp(-0.52j)
    found = trim.solve(*carriers(10.0, -5.0, response_q=response_q), STEP)
    assert (found.code_i, found.code_q) == (10, -5)


@pytest.mark.parametrize("which", [1, 2])
def test_zero_response_fails(which):
    print("checking that a DAC that leaves the carrier where it was fails")
    found = list(carriers(10.0, 5.0))
    found[which] = found[0]
    with pytest.raises(trim.TrimError):
        trim.solve(*found, STEP)


@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("bad", [None, float("nan"), complex(float("inf"), 0), "garbled"])
def test_missing_or_garbled_phasor_fails(position, bad):
    print(f"checking that a phasor {bad!r} in place {position} fails")
    found = list(carriers(10.0, 5.0))
    found[position] = bad
    with pytest.raises(trim.TrimError):
        trim.solve(*found, STEP)


@pytest.mark.parametrize("step", [0, 64, 2.5, None, True])
def test_bad_step_fails(step):
    print(f"checking that a code step of {step!r} fails")
    with pytest.raises(trim.TrimError):
        trim.solve(*carriers(10.0, 5.0), step)


def test_errors_are_measurement_errors():
    print("checking that a trim error stops a bench like any measurement error")
    assert issubclass(trim.TrimError, bench.MeasureError)


@pytest.mark.parametrize("code, levels", [(0, (0, 0, 0, 0, 0, 0, 0)), (5, (0, 0, 0, 0, 1, 0, 1)),
                                          (-5, (1, 1, 1, 1, 0, 1, 1)), (32, (0, 1, 0, 0, 0, 0, 0)),
                                          (-63, (1, 0, 0, 0, 0, 0, 1)), (-64, (1, 0, 0, 0, 0, 0, 0)),
                                          (-1, (1, 1, 1, 1, 1, 1, 1)), (46, (0, 1, 0, 1, 1, 1, 0))])
def test_pins(code, levels):
    print(f"checking the pin levels of code {code}")
    assert trim.pins(code) == levels


@pytest.mark.parametrize("code", [64, -65, 3.0, None])
def test_pins_refuse_codes_beyond_range(code):
    print(f"checking that code {code!r} has no pin levels")
    with pytest.raises(trim.TrimError):
        trim.pins(code)
