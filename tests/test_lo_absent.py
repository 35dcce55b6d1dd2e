"""Known answers of the LO-absent measurement."""

import numpy as np
import pytest

from measure import bench, lo_absent, raw

START, STOP = 15e-9, 40e-9
TIME = np.linspace(0, STOP, 400001)


def square(frequency, amplitude=0.3, level=0.0):
    return level + amplitude * np.sign(np.sin(2 * np.pi * frequency * TIME + 0.3))


def run(lo_i, lo_q=None, output=None, sides=None, clock=None):
    lo_q = square(1.45e9, level=0.0) if lo_q is None else lo_q
    output = np.zeros_like(TIME) if output is None else output
    sides = sides or [np.full_like(TIME, 2.1)] * 4
    clock = np.full_like(TIME, 0.26) if clock is None else clock
    return lo_absent.figures(TIME, output, lo_i, lo_q, sides, clock, START, STOP)


# Spectral amplitude

@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_amplitude_of_two_tones(first, second):
    value = first * np.cos(2 * np.pi * 380e6 * TIME + 0.4) + second * np.sin(2 * np.pi * 5.8e9 * TIME) + 0.05
    assert lo_absent.amplitude(TIME, value, START, STOP, 380e6) == pytest.approx(first, rel=0.01)
    assert lo_absent.amplitude(TIME, value, START, STOP, 5.8e9) == pytest.approx(second, rel=0.01)


def test_amplitude_window_outside_run_fails():
    with pytest.raises(bench.MeasureError, match="outside"):
        lo_absent.amplitude(TIME, np.zeros_like(TIME), START, 50e-9, 380e6)


# Running and stopped divider

def test_free_running_frequency():
    found = run(square(1.45e9), output=0.02 * np.cos(2 * np.pi * 1.45e9 * TIME))
    assert found["free_ghz"] == pytest.approx(1.45, rel=0.002)
    assert found["lo_periods"] == pytest.approx(1.45e9 * (STOP - START), abs=1.5)
    assert found["if_free_mv"] == pytest.approx(20.0, rel=0.01)
    assert found["if_380_mv"] < 0.5


def test_stopped_divider_prints_no_frequency():
    found = run(np.full_like(TIME, 0.298), lo_q=np.full_like(TIME, -0.298), output=np.full_like(TIME, 0.19))
    assert found["lo_periods"] == 0
    assert "free_ghz" not in found and "if_free_mv" not in found
    assert found["lo_i_mean_v"] == pytest.approx(0.298)
    assert found["lo_q_mean_v"] == pytest.approx(-0.298)
    assert found["if_dc_mv"] == pytest.approx(190.0)
    assert found["if_380_mv"] < 1e-3


def test_few_periods_print_no_frequency():
    found = run(square(0.2e9))
    assert 0 < found["lo_periods"] < lo_absent.PERIODS
    assert "free_ghz" not in found


@pytest.mark.parametrize("order", [(0.30, 0.25, 0.28, 0.29), (0.29, 0.28, 0.25, 0.30)])
def test_swings_either_order(order):
    sides = [2.0 + level * np.sin(2 * np.pi * 1.45e9 * TIME) for level in order]
    found = run(square(1.45e9), sides=sides)
    assert found["swing_min_v"] == pytest.approx(2 * 0.25, rel=0.002)
    assert found["swing_max_v"] == pytest.approx(2 * 0.30, rel=0.002)


def test_clock_sign_follows_its_rest_level():
    assert run(square(1.45e9), clock=np.full_like(TIME, -0.26))["clock_mean_v"] == pytest.approx(-0.26)


# Run folder

def test_missing_run_log_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="run.log"):
        lo_absent.measure(str(tmp_path))


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "run.log").write_text("ok\n")
    (tmp_path / "run.sp").write_text("* deck\n.param window_start=15n\n.param stop=40n\n")
    (tmp_path / "lo_absent.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(bench.MeasureError):
        lo_absent.measure(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    (tmp_path / "run.log").write_text("ok\n")
    (tmp_path / "run.sp").write_text("* deck\n.param window_start=15n\n.param stop=40n\n")
    raw.write(tmp_path / "lo_absent.raw", {"time": TIME[::100], "v(ifp)": np.zeros(len(TIME[::100]))})
    with pytest.raises(bench.MeasureError, match="no vector"):
        lo_absent.measure(str(tmp_path))
