"""Tests of the start-up noise generator."""

import importlib.util
import os

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
spec = importlib.util.spec_from_file_location("kick", os.path.join(HERE, "..", "benches", "kick.py"))
kick = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kick)


def test_bursts_hold_the_noise_and_stop_between():
    print("kick: burst timing and level")
    corners = np.array(kick.points(length=200e-9))
    times, values = corners[:, 0], corners[:, 1]
    steps = np.diff(times)
    assert np.all(steps > 0)
    gaps = np.flatnonzero(steps > 2 * kick.SAMPLE_S)
    assert len(gaps) == 9
    assert steps[gaps] == pytest.approx(kick.PERIOD_S - kick.BURST_S + kick.SAMPLE_S)
    assert np.all(values[gaps] == 0) and np.all(values[gaps + 1] == 0)
    assert times[0] == 0 and values[0] == 0 and values[-1] == 0
    rms = np.sqrt(np.mean(values[values != 0] ** 2))
    assert rms == pytest.approx(kick.RMS_A, rel=0.1)


def test_same_seed_same_noise_other_seed_other_noise():
    print("kick: fixed seed")
    assert kick.points(length=40e-9) == kick.points(length=40e-9)
    assert kick.points(seed=2, length=40e-9) != kick.points(length=40e-9)


def test_deck_lines_are_one_pwl_source():
    print("kick: deck lines")
    lines = kick.deck_lines([(0.0, 0.0), (1e-11, 2e-6), (2e-11, 0.0)])
    assert lines[0] == f"ikick 0 {kick.NODE} pwl("
    assert lines[1] == "+ 0 0 1e-11 2e-06 2e-11 0)"


def test_usage_without_output_fails(capsys):
    print("kick: usage")
    assert kick.main([]) == 2
