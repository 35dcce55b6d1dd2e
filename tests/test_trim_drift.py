"""Known answers of the trim drift bench."""

import numpy as np
import pytest

from measure import bench, signal, trim, trim_drift
from measure.trim_bench import PROBE_CODE

STEP_I = 0.136 * 0.4e-3
STEP_Q = -1j * 0.136 * 0.4e-3


def steps(zero):
    return zero, zero + PROBE_CODE * STEP_I, zero + PROBE_CODE * STEP_Q


def test_drift_of_known_residuals_in_both_orders():
    print("a residual of +3 I steps and -2 Q steps wants codes -3 and +2, and the reverse")
    zero = 0.004 - 0.002j
    assert trim_drift.drift(3 * STEP_I - 2 * STEP_Q, *steps(zero)) == pytest.approx((-3.0, 2.0))
    assert trim_drift.drift(-2 * STEP_I + 3 * STEP_Q, *steps(zero)) == pytest.approx((2.0, -3.0))


def test_drift_uses_step_size_not_twice_it():
    print("half a step of residual reads half a step")
    assert trim_drift.drift(0.5 * STEP_I, *steps(0j)) == pytest.approx((-0.5, 0.0))


def test_drift_refuses_a_missing_phasor():
    print("a missing search phasor fails")
    with pytest.raises(trim.TrimError):
        trim_drift.drift(0.001, None, 0.002, 0.003)


def test_leakage_of_a_known_ratio():
    print("a carrier 1000 times under the driven output reads 60 dBc")
    assert trim_drift.leakage(0.136e-3, 0.136) == pytest.approx(60.0)
    with pytest.raises(bench.MeasureError):
        trim_drift.leakage(0j, 0.136)


def test_header_copy_changes_only_its_temperature(tmp_path):
    print("the header copy keeps the seed and corner and takes the new temperature")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.option seed=7 method=gear\n.temp 27\n.param vdd=3\n")
    copy = trim_drift.header_at(str(header), -40, str(tmp_path))
    text = open(copy).read()
    assert ".temp -40\n" in text and ".temp 27" not in text
    assert ".option seed=7 method=gear" in text and ".param vdd=3" in text


@pytest.mark.parametrize("text", ["* no temperature\n.option seed=1\n", ".temp 27\n.temp 85\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    print("a header with no .temp line or with two fails")
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(bench.MeasureError):
        trim_drift.header_at(str(header), 85, str(tmp_path))


def run(carrier, divider_degrees, lo_amplitude=0.3):
    """Vectors of a run whose output and divider both turn by the same angle."""
    time = np.linspace(0, 20e-9, 20001)
    turn = np.exp(1j * np.radians(divider_degrees))
    output = np.real(carrier * turn * np.exp(2j * np.pi * signal.F_IF * time))
    lo = np.real(lo_amplitude * turn * np.exp(2j * np.pi * signal.F_IF * time))
    return {"time": time, "v(ifp)": output / 2, "v(ifn)": -output / 2,
            "v(xdut.loip)": lo / 2, "v(xdut.loin)": -lo / 2}


def test_runs_whose_dividers_start_apart_compare_alike(monkeypatch):
    print("a run whose divider started a quarter period later reads the same carrier once referred")
    runs = {"early.raw": run(0.001 - 0.002j, 0), "late.raw": run(0.001 - 0.002j, -90)}
    monkeypatch.setattr(bench, "vectors", lambda place, name: runs[name])
    early, _ = trim_drift.referred("place", "early.raw")
    late, _ = trim_drift.referred("place", "late.raw")
    assert late == pytest.approx(early, abs=1e-6)
    assert abs(early) == pytest.approx(abs(0.001 - 0.002j), rel=1e-3)


def test_referred_carrier_keeps_its_angle_to_the_divider(monkeypatch):
    print("a carrier 30 degrees ahead of its divider reads 30 degrees, not -30 or 60")
    runs = {"ahead.raw": run(0.002 * np.exp(1j * np.radians(30)), 45)}
    monkeypatch.setattr(bench, "vectors", lambda place, name: runs[name])
    carrier, _ = trim_drift.referred("place", "ahead.raw")
    assert np.degrees(np.angle(carrier)) == pytest.approx(30, abs=0.1)


def test_run_without_divider_vectors_fails(monkeypatch):
    print("a run that saved no LO vectors fails")
    data = run(0.001, 0)
    del data["v(xdut.loip)"]
    monkeypatch.setattr(bench, "vectors", lambda place, name: data)
    with pytest.raises(bench.MeasureError):
        trim_drift.referred("place", "bare.raw")
