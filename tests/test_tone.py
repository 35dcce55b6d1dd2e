"""Known answers of the tone bench's measurement."""

import math

import numpy as np
import pytest

from measure import bench, signal, tone

TONE = 10e6
START = 15e-9
W_C = 2 * np.pi * signal.F_IF
W_B = 2 * np.pi * TONE


def axis():
    return np.arange(0, START + 1 / TONE + 1e-9, 2e-12)


def modulated(cubic=0.0, peak=1.3, q_sign=1.0, gain=0.15):
    """An I/Q modulator whose paths compress (or expand) as u + cubic u^3, with I = cos and Q = sin."""
    time = axis()
    path = lambda u: u + cubic * u ** 3
    drive_i = path(peak * np.cos(W_B * time))
    drive_q = path(q_sign * peak * np.sin(W_B * time))
    return time, gain * np.real((drive_i - 1j * drive_q) * np.exp(1j * W_C * time))


def third_order_dbc(cubic, peak):
    """cos^3 = (3 cos + cos 3x) / 4, so the third-order tone is cubic a^2 / 4 of a wanted 1 + 3 cubic a^2 / 4."""
    return 20 * math.log10(abs(1 + 0.75 * cubic * peak ** 2) / abs(0.25 * cubic * peak ** 2))


def test_three_tones_give_their_levels():
    print("tone: three known tones")
    time = axis()
    output = (0.2 * np.cos((W_C - W_B) * time + 0.4) + 0.002 * np.cos((W_C + W_B) * time)
              + 0.0005 * np.cos((W_C + 3 * W_B) * time - 1.0) + 0.02 * np.cos(W_C * time))
    found = tone.figures(time, output, START, TONE)
    assert found["wanted_mv"] == pytest.approx(200, rel=1e-3)
    assert found["image_dbc"] == pytest.approx(40, abs=0.05)
    assert found["sideband3_dbc"] == pytest.approx(20 * math.log10(400), abs=0.05)
    assert found["carrier_dbc"] == pytest.approx(20, abs=0.05)


@pytest.mark.parametrize("cubic", [-0.06, 0.03])
def test_cubic_term_gives_its_sideband_above_the_carrier(cubic):
    print(f"tone: cubic term {cubic}")
    found = tone.figures(*modulated(cubic), START, TONE)
    assert found["sideband3_dbc"] == pytest.approx(third_order_dbc(cubic, 1.3), abs=0.05)
    assert found["sideband3_lower_dbc"] > 100
    assert found["image_dbc"] > 100
    assert found["wanted_mv"] == pytest.approx(150 * 1.3 * abs(1 + 0.75 * cubic * 1.3 ** 2), rel=1e-3)


def test_swapped_q_moves_the_tone_to_the_upper_side():
    print("tone: Q of the wrong sign")
    found = tone.figures(*modulated(-0.06, q_sign=-1.0), START, TONE)
    assert found["image_dbc"] < -100


def test_window_outside_the_run_fails():
    print("tone: window past the end of the run")
    time, output = modulated()
    with pytest.raises(bench.MeasureError):
        tone.figures(time[: len(time) // 2], output[: len(time) // 2], START, TONE)


def test_tone_that_does_not_divide_the_carrier_fails():
    print("tone: 21 MHz tone")
    with pytest.raises(bench.MeasureError):
        tone.figures(*modulated(), START, 21e6)


def test_missing_run_fails(tmp_path):
    print("tone: empty run folder")
    assert bench.main(tone.measure, [str(tmp_path)]) == 1
