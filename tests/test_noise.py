"""Known answers of the noise measurement."""

import numpy as np
import pytest

from measure import bench, noise, raw

KELVIN = 300.15


def operating_point(pairs=None, clock=0.26, checks=(260.0, 125.0), current=1e-6):
    values = {"v(xdut.ckp)": 2.15, "v(xdut.ckn)": 2.15 - clock,
              "v(check_rppd)": checks[0] * current, "v(check_rsil)": checks[1] * current}
    for latch, level in (pairs or {"m1": 0.38, "s1": 0.30, "m2": 0.38, "s2": 0.30}).items():
        values[f"v(xdut.xdiv.{latch}p)"] = 3.0 + min(level, 0.0)
        values[f"v(xdut.xdiv.{latch}n)"] = 3.0 - max(level, 0.0)
    return values


def flat(density, start=1e6, stop=1e9, points=61):
    frequency = np.logspace(np.log10(start), np.log10(stop), points)
    return frequency, np.full(points, density)


def thermal(resistance):
    return float(np.sqrt(4 * noise.BOLTZMANN * KELVIN * resistance))


def answer(pairs=None, output=flat(10e-9), latch=flat(5e-9), checks=None):
    checks = checks or {"rppd": flat(thermal(260.0), 1e8, 4e8, 3), "rsil": flat(thermal(125.0), 1e8, 4e8, 3)}
    return noise.figures(operating_point(pairs), output, latch, checks, KELVIN, 1e-6)


# Densities and units

def test_power_law_interpolation():
    frequency = np.logspace(6, 9, 31)
    density = 1e-8 * (frequency / 1e6) ** -0.5
    assert noise.density_at(frequency, density, 380e6) == pytest.approx(1e-8 * 380 ** -0.5, rel=1e-9)


def test_dbm_of_one_nanovolt():
    assert noise.dbm_per_hz(1e-9) == pytest.approx(-166.99, abs=0.01)
    assert noise.dbm_per_hz(2e-9) - noise.dbm_per_hz(1e-9) == pytest.approx(6.02, abs=0.01)


def test_thermal_ratio_of_1k():
    assert noise.thermal_ratio(4.07e-9, 1000.0, 300.0) == pytest.approx(1.0, abs=0.002)
    assert noise.thermal_ratio(2 * 4.07e-9, 1000.0, 300.0) == pytest.approx(2.0, abs=0.004)


def test_frequency_outside_sweep_fails():
    with pytest.raises(bench.MeasureError, match="outside"):
        noise.density_at(*flat(1e-9, 1e6, 1e8), 380e6)


def test_nonpositive_density_fails():
    frequency, density = flat(1e-9)
    density[10] = 0.0
    with pytest.raises(bench.MeasureError, match="not positive"):
        noise.density_at(frequency, density, 380e6)


# Figures

def test_figures_known():
    found = answer()
    assert found["if_nv"] == pytest.approx(10.0, rel=1e-9)
    assert found["latch_nv"] == pytest.approx(5.0, rel=1e-9)
    assert found["if_dbm_hz"] == pytest.approx(-146.99, abs=0.01)
    assert found["latch_dbm_hz"] == pytest.approx(-153.01, abs=0.01)
    assert found["rppd_noise_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert found["clock_v"] == pytest.approx(0.26)


@pytest.mark.parametrize("pairs, weakest", [({"m1": 0.38, "s1": 0.29, "m2": 0.38, "s2": 0.31}, 0.29),
                                            ({"m1": 0.38, "s1": 0.31, "m2": 0.38, "s2": 0.29}, 0.29),
                                            ({"m1": -0.25, "s1": 0.30, "m2": 0.38, "s2": 0.30}, 0.25)])
def test_weakest_latch_either_order(pairs, weakest):
    assert answer(pairs)["latch_min_v"] == pytest.approx(weakest)


def test_metastable_latch_fails():
    with pytest.raises(bench.MeasureError, match="not latched"):
        answer({"m1": 0.0, "s1": 0.30, "m2": 0.38, "s2": 0.30})


def test_silent_resistor_fails():
    checks = {"rppd": flat(thermal(260.0) * 1e-3, 1e8, 4e8, 3), "rsil": flat(thermal(125.0), 1e8, 4e8, 3)}
    with pytest.raises(bench.MeasureError, match="rppd makes 0.00 times"):
        answer(checks=checks)


def test_resistor_at_twice_thermal_noise_fails():
    checks = {"rppd": flat(thermal(260.0), 1e8, 4e8, 3), "rsil": flat(2 * thermal(125.0), 1e8, 4e8, 3)}
    with pytest.raises(bench.MeasureError, match="rsil"):
        answer(checks=checks)


def test_missing_latch_vector_fails():
    values = operating_point()
    del values["v(xdut.xdiv.s2n)"]
    with pytest.raises(bench.MeasureError, match="s2n"):
        noise.latch_pairs(values)


# Held transient

def held(tmp_path, drift=0.0, stop=80e-9):
    time = np.linspace(0, stop, 801)
    vectors = {"time": time}
    for latch in noise.LATCHES:
        vectors[f"v(xdut.xdiv.{latch}p)"] = np.full_like(time, 3.0) + drift * time / stop
        vectors[f"v(xdut.xdiv.{latch}n)"] = np.full_like(time, 2.7)
    vectors["v(xdut.xdiv.xm1.xhold.ea)"] = np.full_like(time, 1.9)
    vectors["v(n.xdut.xdiv.xm1.xq1#ci)"] = np.full_like(time, 1.0)
    raw.write(tmp_path / "hold.raw", vectors)
    return bench.vectors(str(tmp_path), "hold.raw")


def test_held_state_levels(tmp_path):
    levels = noise.held_state(held(tmp_path), 80e-9)
    assert levels["xdut.xdiv.m1p"] == pytest.approx(3.0)
    assert levels["xdut.xdiv.xm1.xhold.ea"] == pytest.approx(1.9)
    assert not any("#" in node for node in levels)


def test_moving_latch_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="still moves"):
        noise.held_state(held(tmp_path, drift=0.5), 80e-9)


def test_short_transient_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="before"):
        noise.held_state(held(tmp_path, stop=40e-9), 80e-9)


def levels_of(values):
    return {name[2:-1]: value for name, value in values.items()}


def test_open_slaves_at_their_held_level():
    held = operating_point()
    found = operating_point({"m1": 0.45, "s1": 0.303, "m2": 0.45, "s2": 0.30})
    assert noise.check_open_slaves(found, levels_of(held)) == pytest.approx(0.003)


@pytest.mark.parametrize("slave", ["s1", "s2"])
def test_open_slave_off_its_held_level_fails(slave):
    held = operating_point()
    pairs = {"m1": 0.38, "s1": 0.30, "m2": 0.38, "s2": 0.30}
    pairs[slave] = 0.25
    with pytest.raises(bench.MeasureError, match="50 mV"):
        noise.check_open_slaves(operating_point(pairs), levels_of(held))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="no raw file"):
        noise.spectrum(str(tmp_path), "noise_if.raw")


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "noise_if.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n")
    with pytest.raises(bench.MeasureError):
        noise.spectrum(str(tmp_path), "noise_if.raw")
