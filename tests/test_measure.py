"""Known answers of the measurement scripts."""

import math
import os

import numpy as np
import pytest

from measure import bench, divider, netlist, phasor, ramp, raw, signal

F_LO = 1.52e9
W = 2 * np.pi * signal.F_IF
STEP = 2e-12


def axis(stop):
    return np.arange(0, stop, STEP)


# Phasor bench

def modulator(q_delay_deg=90.0, q_gain=1.0, leak=1e-3, gain=0.1, q_sign=1.0):
    """Output of an ideal modulator through the five windows, with its LOs and supply current."""
    first, step, settle = 20e-9, 20e-9, 8e-9
    time = axis(first + 5 * step + 1e-9)
    lo_i = 0.3 * np.cos(W * time)
    lo_q = q_sign * 0.3 * np.cos(W * time - np.radians(q_delay_deg))
    window = np.clip(((time - first) // step).astype(int), -1, 4)
    drive_i = np.select([window == 1, window == 2], [1.0, -1.0], 0.0)
    drive_q = np.select([window == 3, window == 4], [1.0, -1.0], 0.0)
    output = gain * drive_i * lo_i / 0.3 + q_gain * gain * drive_q * lo_q / 0.3 + leak * np.cos(W * time + 0.7)
    supply = -12.3e-3 + 1e-3 * np.sin(2 * np.pi * F_LO * time)
    starts = [first + index * step + settle for index in range(5)]
    return time, output, lo_i, lo_q, supply, starts


def test_quadrature_lagging_gives_large_positive_image():
    found = phasor.figures(*modulator())
    assert found["image_dbc"] > 60
    assert abs(found["lo_error_deg"]) < 0.01


def test_quadrature_leading_gives_negative_image():
    found = phasor.figures(*modulator(q_delay_deg=-90.0))
    assert found["image_dbc"] < -60


def test_one_degree_error_gives_known_image_and_phase():
    found = phasor.figures(*modulator(q_delay_deg=91.0))
    assert found["image_dbc"] == pytest.approx(20 * math.log10(1 / math.tan(math.radians(0.5))), abs=0.05)
    assert found["lo_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert found["lo_error_abs_deg"] == pytest.approx(1.0, abs=0.02)
    found = phasor.figures(*modulator(q_delay_deg=89.0))
    assert found["lo_error_deg"] == pytest.approx(-1.0, abs=0.02)
    assert found["lo_error_abs_deg"] == pytest.approx(1.0, abs=0.02)


def test_gain_error_gives_known_image():
    found = phasor.figures(*modulator(q_gain=1.1))
    assert found["image_dbc"] == pytest.approx(20 * math.log10(2.1 / 0.1), abs=0.05)
    assert found["gain_q_db"] == pytest.approx(20 * math.log10(1.1), abs=0.01)


def test_inverted_q_reads_near_180_degrees():
    found = phasor.figures(*modulator(q_sign=-1.0))
    assert found["lo_error_deg"] == pytest.approx(180.0, abs=0.05)
    assert found["image_dbc"] < -60


def test_output_leakage_and_current_have_their_scale():
    found = phasor.figures(*modulator(gain=0.1, leak=1e-3))
    plus_i = abs(0.1 + 1e-3 * np.exp(0.7j))
    assert found["out_mv"] == pytest.approx(1000 * plus_i, rel=0.002)
    assert found["leakage_dbc"] == pytest.approx(20 * math.log10(plus_i / 1e-3), abs=0.02)
    assert found["idd_ma"] == pytest.approx(12.3, abs=0.01)
    assert found["lo_amp_i_v"] == pytest.approx(0.3, rel=0.01)
    assert found["lo_slew_i_vns"] == pytest.approx(0.3 * W * 1e-9, rel=0.01)


def test_offsets_split_between_mixers():
    p_i, p_q = 0.1 + 0j, -0.1j
    offset_i, offset_q = phasor.offsets(0.002 * p_i - 0.003 * p_q, p_i, p_q)
    assert offset_i == pytest.approx(0.002)
    assert offset_q == pytest.approx(-0.003)


def test_window_outside_run_fails():
    time, output, lo_i, lo_q, supply, starts = modulator()
    starts[-1] += 50e-9
    with pytest.raises(bench.MeasureError):
        phasor.figures(time, output, lo_i, lo_q, supply, starts)


def test_missing_parameter_fails():
    with pytest.raises(bench.MeasureError):
        bench.parameters(".param window_first=20n\n", ["window_first", "window_step"])
    assert bench.parameters(".param window_first=20n\n.param window_step=1.5u\n", ["window_first", "window_step"]) == {
        "window_first": pytest.approx(20e-9), "window_step": pytest.approx(1.5e-6)}
    with pytest.raises(bench.MeasureError):
        bench.parameters(".param window_first={2*x}\n", ["window_first"])


# Divider bench

def divided(ratio_wanted, stop=80e-9):
    time = axis(stop)
    lo = 0.3 * np.sin(2 * np.pi * F_LO * time)
    output = 0.3 * np.tanh(20 * np.sin(2 * np.pi * F_LO / ratio_wanted * time + 0.3))
    return time, lo, output


def test_ratio_four_and_two():
    assert divider.ratio(*divided(4)) == pytest.approx(4.0)
    assert divider.ratio(*divided(2)) == pytest.approx(2.0)


def test_ratio_of_flat_output_fails():
    time, lo, _ = divided(4)
    with pytest.raises(bench.MeasureError):
        divider.ratio(time, lo, np.full_like(time, 0.01))


def test_phase_swings_pick_the_least_in_either_order():
    time = axis(40e-9)
    clock = np.sin(2 * np.pi * 1e9 * time)
    high = np.sin(2 * np.pi * 1e9 * time) > 0
    for first, second in ((0.30, 0.25), (0.25, 0.30)):
        latch = np.where(high, first, second)
        sample, hold = divider.phase_swings(time, clock, latch, 2e-9, True)
        assert (sample, hold) == (pytest.approx(first), pytest.approx(second))
        sample, hold = divider.phase_swings(time, clock, latch, 2e-9, False)
        assert (sample, hold) == (pytest.approx(second), pytest.approx(first))


# Ramp bench

def started(ramp_end, delay, divide=4, stop=None, amplitude=0.3):
    """Divider outputs that grow to full swing delay seconds after ramp_end."""
    stop = stop or ramp_end + 40e-9
    time = axis(stop)
    lo = 0.3 * np.sin(2 * np.pi * F_LO * time)
    envelope = amplitude * np.clip((time - (ramp_end - 20e-9)) / (20e-9 + delay), 0.05, 1.0)
    phase = 2 * np.pi * F_LO / divide * time
    outputs = [2.9 + sign * envelope * np.tanh(10 * np.sin(phase - shift)) / 2
               for shift in (0, np.pi / 2) for sign in (1, -1)]
    return time, lo, outputs


def test_settle_time_known():
    time, lo, outputs = started(100e-9, 5e-9)
    seconds, settled = ramp.settle(time, lo, outputs, 100e-9)
    assert 2.5e-9 < seconds < 5.5e-9
    assert min(settled) == pytest.approx(0.3, rel=0.02)


def test_settled_before_ramp_end_reads_zero():
    time, lo, outputs = started(100e-9, -15e-9)
    seconds, _ = ramp.settle(time, lo, outputs, 100e-9)
    assert seconds == 0.0


def test_flat_output_gives_no_settle_figure():
    time = axis(140e-9)
    lo = 0.3 * np.sin(2 * np.pi * F_LO * time)
    with pytest.raises(bench.MeasureError):
        ramp.settle(time, lo, [np.full_like(time, 2.9)] * 4, 100e-9)


def test_divide_by_two_gives_no_settle_figure():
    time, lo, outputs = started(100e-9, 5e-9, divide=2)
    with pytest.raises(bench.MeasureError):
        ramp.settle(time, lo, outputs, 100e-9)


def test_small_swing_gives_no_settle_figure():
    time, lo, outputs = started(100e-9, 5e-9, amplitude=0.3)
    outputs[2] = 2.9 + (outputs[2] - 2.9) * 0.5
    with pytest.raises(bench.MeasureError):
        ramp.settle(time, lo, outputs, 100e-9)


def settled_window(time, lo, outputs):
    return ramp.divider_edges(time, lo, outputs)[1][-(ramp.PERIODS + 1):]


def test_bias_lag_known_in_both_directions():
    time, lo, outputs = started(100e-9, 5e-9)
    window = settled_window(time, lo, outputs)
    assert window[0] > 110e-9
    below = np.where(time < 100e-9, 0.95, 1.0)
    assert 1000 * ramp.lag(time, below, 100e-9, window) == pytest.approx(-50.0, abs=0.1)
    assert 1000 * ramp.lag(time, 2.0 - below, 100e-9, window) == pytest.approx(50.0, abs=0.1)


def test_bias_lag_of_an_exponential_tail():
    time, lo, outputs = started(100e-9, 5e-9)
    line = 1.0 - 0.04 * np.exp(-(time - 100e-9) / 2e-9)
    wanted = -0.04 * (math.e - 1)
    assert ramp.lag(time, line, 100e-9, settled_window(time, lo, outputs)) == pytest.approx(wanted, rel=0.01)


def test_bias_lag_outside_the_run_fails():
    time, lo, outputs = started(100e-9, 5e-9)
    with pytest.raises(signal.SignalError):
        ramp.lag(time, np.ones_like(time), 1e-9, settled_window(time, lo, outputs))


# Netlists and raw files

CELLS = """* test cells
.subckt pair a b tail gnd
xq1 a inp tail gnd npn13G2 Nx=1 ; a reason
xq2 b
+ inn tail gnd npn13G2 Nx=1
.ends pair
.subckt top vcc gnd out
xp out n1 x1t gnd pair
xr vcc out gnd rppd w=1u l=1u
.ends top
"""
DECK = "* bench\nxdut vcc 0 out top\n"


def test_transistors_are_flattened():
    found = netlist.transistors([CELLS, DECK])
    assert found == [("xdut.xp.xq1", "out", "xdut.x1t"), ("xdut.xp.xq2", "xdut.n1", "xdut.x1t")]


def test_terminals_keep_the_base():
    found = netlist.terminals([CELLS, DECK])
    assert found == [("xdut.xp.xq1", "out", "xdut.xp.inp", "xdut.x1t"), ("xdut.xp.xq2", "xdut.n1", "xdut.xp.inn", "xdut.x1t")]


def test_vbc_max_picks_the_worst_in_either_order():
    time = np.linspace(0, 1e-9, 11)
    for first, second in ((0.2, 0.35), (0.35, 0.2)):
        data = {"time": time, "v(out)": np.full(11, 2.0), "v(xdut.n1)": np.full(11, 2.0),
                "v(xdut.xp.inp)": np.full(11, 2.0 + first), "v(xdut.xp.inn)": np.full(11, 2.0 + second)}
        worst, where = bench.vbc_max(data, [CELLS, DECK], "xdut")
        assert worst == pytest.approx(0.35)
        assert where == ("xdut.xp.xq1" if first > second else "xdut.xp.xq2")


def test_vbc_max_reads_base_over_collector_not_the_reverse():
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "v(out)": np.full(11, 2.0), "v(xdut.n1)": np.full(11, 2.0),
            "v(xdut.xp.inp)": np.full(11, 1.5), "v(xdut.xp.inn)": np.full(11, 1.6)}
    worst, _ = bench.vbc_max(data, [CELLS, DECK], "xdut")
    assert worst == pytest.approx(-0.4)


def test_vbc_max_fails_without_devices_or_vectors():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(bench.MeasureError):
        bench.vbc_max({"time": time}, [CELLS, DECK], "xother")
    with pytest.raises(bench.MeasureError):
        bench.vbc_max({"time": time, "v(out)": np.zeros(11)}, [CELLS, DECK], "xdut")


def test_netlist_port_count_mismatch_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.transistors([CELLS, "* bench\nxdut vcc out top\n"])


def test_vce_max_picks_the_worst_in_either_order():
    time = np.linspace(0, 1e-9, 11)
    for first, second in ((1.2, 1.4), (1.4, 1.2)):
        data = {"time": time, "v(out)": np.full(11, first), "v(xdut.n1)": np.full(11, second), "v(xdut.x1t)": np.zeros(11)}
        worst, where, count = bench.vce_max(data, [CELLS, DECK])
        assert worst == pytest.approx(1.4)
        assert where == ("xdut.xp.xq1" if first > second else "xdut.xp.xq2")
        assert count == 2


def test_vce_missing_node_fails():
    data = {"time": np.zeros(2), "v(out)": np.zeros(2)}
    with pytest.raises(bench.MeasureError):
        bench.vce_max(data, [CELLS, DECK])


def test_raw_round_trip_and_garbled(tmp_path):
    path = tmp_path / "a.raw"
    raw.write(path, {"time": np.array([0.0, 1.0]), "v(a)": np.array([2.0, 3.0])})
    assert raw.read(path)["v(a)"].tolist() == [2.0, 3.0]
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.RawError):
        raw.read(path)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "missing.raw")
    (tmp_path / "b.raw").write_text("Title: x\nnothing else\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "b.raw")


def test_measurement_without_run_folder_fails(tmp_path, capsys):
    assert bench.main(phasor.measure, [str(tmp_path / "none")]) == 1
    assert bench.main(phasor.measure, [str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().err


def test_transient_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\nTransient op finished successfully\n")
    with pytest.raises(bench.MeasureError):
        bench.check_operating_point(tmp_path)
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    bench.check_operating_point(tmp_path)


def test_headroom_picks_the_least_in_either_order():
    print("phasor: pair headroom and tail Vds, least of two sides")
    time = axis(60e-9)
    dip = np.where((time > 12e-9) & (time < 13e-9), 0.2, 0.0)
    for first, second in ((dip, 0 * dip), (0 * dip, dip)):
        drains = [np.full_like(time, 1.8) - first, np.full_like(time, 1.8) - second]
        sources = [np.full_like(time, 0.3), np.full_like(time, 0.3) - 0.05 * (time > 40e-9)]
        saturation = [np.full_like(time, 0.4), np.full_like(time, 0.4)]
        assert phasor.headroom(time, drains, sources, saturation, 10e-9, 30e-9) == (pytest.approx(0.9), pytest.approx(0.3))
        assert phasor.headroom(time, drains, sources, saturation, 40e-9, 60e-9) == (pytest.approx(1.1), pytest.approx(0.25))


def test_headroom_outside_the_run_fails():
    time = axis(20e-9)
    flat = [np.ones_like(time), np.ones_like(time)]
    with pytest.raises(bench.MeasureError):
        phasor.headroom(time, flat, flat, flat, 30e-9, 40e-9)


def test_ratio_ignores_divider_edges_after_the_last_lo_edge():
    time, lo, output = divided(4, stop=80e-9)
    last = signal.rising(time, output)[-1]
    lo[time > last - 0.1e-9] = -0.3
    assert divider.ratio(time, lo, output) == pytest.approx(4.0)


def test_unknown_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.transistors([CELLS, "* bench\nxdut vcc 0 out top\nxother a b missing_cell\n"])


def test_includes_are_listed():
    assert netlist.includes('* deck\n.include cells/islquad.spice\n.INCLUDE "build/a.inc"\n.lib x y\n') == [
        "cells/islquad.spice", "build/a.inc"]


def test_settle_ignores_divider_edges_after_the_last_lo_edge():
    time, lo, outputs = started(100e-9, 5e-9, stop=145e-9)
    last = signal.rising(time, outputs[0] - outputs[1])[-1]
    lo[time > last - 0.1e-9] = -0.3
    seconds, _ = ramp.settle(time, lo, outputs, 100e-9)
    assert 2.5e-9 < seconds < 5.5e-9
