"""Known answers of the enable measurement."""

import math

import numpy as np
import pytest

from measure import bench, enable, raw

F_LO = 1.52e9
F_IF = F_LO / 4
T_VDDD_OFF, T_VDDD_ON, T_ON, T_OFF, STOP = 10e-9, 25e-9, 40e-9, 240e-9, 300e-9
DECK = f"""* enable
.param t_vddd_off={T_VDDD_OFF * 1e9:g}n
.param t_vddd_on={T_VDDD_ON * 1e9:g}n
.param t_on={T_ON * 1e9:g}n
.param t_off={T_OFF * 1e9:g}n
.param stop={STOP * 1e9:g}n
xqfp vcc loip lo 0 npn13G2 Nx=1
.end
"""
FINALS = {"vbnd": 0.93, "vbnm": 0.63, "vqb": 2.63, "vblo": 2.67}


def rise(time, start, tau, final, initial=0.0):
    """initial before start, then an exponential approach to final with time constant tau."""
    after = np.clip(time - start, 0.0, None)
    return np.where(time < start, initial, final + (initial - final) * np.exp(-after / tau))


def run_folder(path, output_tau=20e-9, line_taus=None, divider_delay=20e-9, dips=None, standby=(3e-6, 3e-6, 3e-6),
               mirror_on=100e-6, deck=DECK, drop=None, stop=STOP, rises=None, disable_dips=None, disable_tau=5e-9):
    """A run folder of the enable bench with known settling, dips and standby currents."""
    line_taus = line_taus or {}
    dips = dips or {}
    rises = rises or {}
    disable_dips = disable_dips or {}
    time = np.arange(0, stop + 2.5e-12, 5e-12)
    on = (time >= T_ON) & (time < T_OFF)
    amplitude = np.where(on, 0.136 * (1 - np.exp(-np.clip(time - T_ON, 0, None) / output_tau)), 0.0)
    output = amplitude * np.cos(2 * np.pi * F_IF * time + 0.4)
    count = time >= T_ON + divider_delay
    divided = 0.3 * np.tanh(20 * np.sin(2 * np.pi * F_IF * (time - T_ON - divider_delay)))
    lo_i = np.where(count, divided, 0.3 * np.tanh(20 * np.sin(2 * np.pi * F_LO / 2 * time)))
    decay = -(17e-3 * np.exp(-np.clip(time - T_OFF, 0, None) / disable_tau) + standby[0])
    supply = np.select([time < T_VDDD_OFF, time < T_VDDD_ON, time < T_ON, time < T_OFF],
                       [-standby[0], -standby[1], -standby[2], -17e-3], decay)
    supply = supply + 50e-6 * np.sin(2 * np.pi * F_LO * time)
    vectors = {"time": time, "v(ifp)": 2.75 + output / 2, "v(ifn)": 2.75 - output / 2,
               "v(lo)": 0.316 * np.sin(2 * np.pi * F_LO * time), "v(xdut.loip)": 2.0 + lo_i / 2,
               "v(xdut.loin)": 2.0 - lo_i / 2, "i(vcc)": supply, "i(vddd)": np.full_like(time, -1e-9),
               "i(vimir)": np.where(on, mirror_on, 0.0), "v(iref)": np.where(on, 2.05, 3.0), "v(vcc)": np.full_like(time, 3.0)}
    for name, final in FINALS.items():
        start = 3.0 if name in enable.STRING else 0.0
        line = rise(time, T_ON, line_taus.get(name, 5e-9), final, start)
        if name in dips:
            line = line - dips[name] * np.exp(-((time - T_ON - 80e-9) / 5e-9) ** 2)
        if name in rises:
            line = line + rises[name] * np.exp(-((time - T_ON + 3e-9) / 1e-9) ** 2)
        if name in disable_dips:
            line = line - disable_dips[name] * np.exp(-((time - T_OFF - 5e-9) / 2e-9) ** 2)
        vectors[enable.LINES[name]] = line
    if drop:
        del vectors[drop]
    raw.write(path / "enable.raw", vectors)
    (path / "run.sp").write_text(deck)
    (path / "run.log").write_text("Initial Transient Solution\n")
    return path


def test_known_enable_time_from_the_output(tmp_path):
    print("an output settling with 20 ns reaches 0.5 dB after 2.88 time constants")
    figures, _ = enable.measure(run_folder(tmp_path, output_tau=20e-9))
    wanted = 20e-9 * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert figures["enable_output_ns"] == pytest.approx(1e9 * wanted, abs=1e9 / F_IF)
    assert figures["enable_ns"] == pytest.approx(figures["enable_output_ns"])
    assert figures["out_mv"] == pytest.approx(136, rel=0.01)


def test_line_settles_within_one_percent_after_known_time(tmp_path):
    print("a bias line from 0 V settles to 1% in 4.6 time constants")
    figures, _ = enable.measure(run_folder(tmp_path, line_taus={"vbnm": 15e-9}))
    assert figures["enable_vbnm_ns"] == pytest.approx(15 * math.log(100), abs=0.05)
    assert figures["enable_ns"] == pytest.approx(figures["enable_vbnm_ns"])


@pytest.mark.parametrize("slow", ["output", "vbnd", "divider"])
def test_enable_time_is_the_slowest_in_any_order(tmp_path, slow):
    print(f"the {slow} is made the slowest and must set the figure")
    settings = {"output": {"output_tau": 30e-9}, "vbnd": {"line_taus": {"vbnd": 30e-9}}, "divider": {"divider_delay": 150e-9}}
    figures, notes = enable.measure(run_folder(tmp_path, **settings[slow]))
    assert figures["enable_ns"] == pytest.approx(figures[f"enable_{slow}_ns"])
    assert figures["enable_ns"] == max(figures[f"enable_{name}_ns"] for name in ["output", "divider", *FINALS])
    assert f"slowest after the enable: {slow}" in notes


def test_divider_counting_time_known(tmp_path):
    print("a divider that divides by two until 150 ns after the enable")
    figures, _ = enable.measure(run_folder(tmp_path, divider_delay=150e-9))
    assert figures["enable_divider_ns"] == pytest.approx(150, abs=1e9 / F_IF + 0.1)


def test_standby_adds_the_mirror_current_and_keeps_signs(tmp_path):
    print("standby of 3 uA into VCC; the mirror's 100 uA while enabled stays out of standby")
    figures, _ = enable.measure(run_folder(tmp_path, standby=(2e-6, 3e-6, 4e-6)))
    assert figures["standby_en_low_ua"] == pytest.approx(2.0, abs=0.01)
    assert figures["standby_vddd_off_ua"] == pytest.approx(3.0, abs=0.01)
    assert figures["standby_vddd_return_ua"] == pytest.approx(4.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(17.0, rel=1e-3)


@pytest.mark.parametrize("currents, worst", [((2e-6, 3e-6, 7e-6), 7.0), ((7e-6, 3e-6, 2e-6), 7.0), ((2e-6, 7e-6, 3e-6), 7.0)])
def test_standby_is_the_worst_window_in_any_order(tmp_path, currents, worst):
    print(f"standby windows {currents}")
    figures, _ = enable.measure(run_folder(tmp_path, standby=currents))
    assert figures["standby_ua"] == pytest.approx(worst, abs=0.01)


def test_standby_counts_a_mirror_left_delivering(tmp_path):
    print("a mirror that keeps 100 uA flowing in standby must show in the figure")
    folder = run_folder(tmp_path)
    data = raw.read(folder / "enable.raw")
    data["i(vimir)"] = np.where(data["time"] < T_OFF, 100e-6, 0.0)
    raw.write(folder / "enable.raw", data)
    figures, _ = enable.measure(folder)
    assert figures["standby_vddd_off_ua"] == pytest.approx(103.0, abs=0.05)


@pytest.mark.parametrize("rises, wanted", [({"vqb": 0.5, "vblo": 0.2}, 500.0), ({"vqb": 0.2, "vblo": 0.5}, 500.0)])
def test_rise_above_vcc_is_the_worse_line_in_either_order(tmp_path, rises, wanted):
    print(f"VQB and VBLO kicked {rises} above VCC")
    figures, _ = enable.measure(run_folder(tmp_path, rises=rises))
    assert figures["bias_rise_mv"] == pytest.approx(wanted, abs=1.0)


def test_lines_at_vcc_in_standby_read_no_rise(tmp_path):
    print("VQB and VBLO sit at VCC in standby and fall to their levels: no rise")
    figures, _ = enable.measure(run_folder(tmp_path))
    assert figures["bias_rise_mv"] == pytest.approx(0.0, abs=0.01)


def test_dip_at_the_disable_edge_counts(tmp_path):
    print("VQB dips 40 mV under its enabled level as EN falls")
    figures, _ = enable.measure(run_folder(tmp_path, disable_dips={"vqb": 0.04}))
    assert figures["bias_dip_mv"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("dips, wanted", [({"vqb": 0.03, "vblo": 0.01}, 30.0), ({"vqb": 0.01, "vblo": 0.03}, 30.0)])
def test_bias_dip_is_the_worse_line_in_either_order(tmp_path, dips, wanted):
    print(f"dips of {dips} below the settled lines")
    figures, _ = enable.measure(run_folder(tmp_path, dips=dips))
    assert figures["bias_dip_mv"] == pytest.approx(wanted, abs=0.5)


def test_lines_falling_from_above_read_no_dip(tmp_path):
    print("VQB and VBLO come down from VCC to their settled levels and never undershoot")
    figures, _ = enable.measure(run_folder(tmp_path))
    assert figures["bias_dip_mv"] < 0.5


def test_output_still_rising_at_the_settled_window_fails(tmp_path):
    print("an output with a 150 ns time constant has not settled by the window")
    with pytest.raises(bench.MeasureError, match="settle"):
        enable.measure(run_folder(tmp_path, output_tau=150e-9))


def test_line_still_moving_at_the_settled_window_fails(tmp_path):
    print("a bias line with a 60 ns time constant has not settled by the window")
    with pytest.raises(bench.MeasureError, match="settle"):
        enable.measure(run_folder(tmp_path, line_taus={"vbnm": 60e-9}))


def test_divider_dividing_by_two_throughout_fails(tmp_path):
    print("a divider that never divides by four gives no figure")
    with pytest.raises(bench.MeasureError):
        enable.measure(run_folder(tmp_path, divider_delay=1e-6))


def test_missing_vector_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="no vector"):
        enable.measure(run_folder(tmp_path, drop="i(vimir)"))


def test_missing_parameter_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="t_off"):
        enable.measure(run_folder(tmp_path, deck=DECK.replace(".param t_off", "* t_off")))


def test_run_cut_short_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="ended"):
        enable.measure(run_folder(tmp_path, stop=STOP - 20e-9))


def test_failed_operating_point_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("Warning: transient op started\n")
    with pytest.raises(bench.MeasureError, match="operating point"):
        enable.measure(folder)


def test_settling_circuit_swaps_the_named_devices_only():
    print("the settling run holds VDDD, lets EN fall at 1 ns and stops the LO; every other line stays")
    text = "* circuit\nvddd vddd 0 pwl(0 1 9n 1 11n 0\n+ 270n 1 272n 0)\nven en_source 0 pwl(0 0 31n 0)\nvlo lo_source 0 sin(0 0.632 1.52g)\nrlo lo_source lo 50\n"
    lines = enable.circuit_lines(text, enable.SETTLE_LINES)
    assert lines[1] == enable.SETTLE_LINES["vddd"] and lines[2] == enable.SETTLE_LINES["ven"]
    assert lines[3] == "vlo lo_source 0 0" and lines[4] == "rlo lo_source lo 50" and len(lines) == len(text.split("\n")) - 1
    assert enable.circuit_lines(text) == text.split("\n")


def test_settling_circuit_without_a_named_device_fails():
    with pytest.raises(bench.MeasureError, match="vlo"):
        enable.circuit_lines("* circuit\nvddd vddd 0 1.2\nven en_source 0 0\n", enable.SETTLE_LINES)


def test_nodesets_carry_every_level():
    found = enable.nodesets({"xdut.vbnm": 0.0, "xdut.xlo.lemit": 2.6455})
    assert found == [".nodeset v(xdut.vbnm)=0.000000e+00", ".nodeset v(xdut.xlo.lemit)=2.645500e+00"]


@pytest.mark.parametrize("tau", [4e-9, 9e-9])
def test_disable_time_of_a_known_decay(tmp_path, tau):
    print(f"17 mA decaying with {tau * 1e9:g} ns after the logic supply falls crosses 100 uA after 5.17 time constants")
    figures, _ = enable.measure(run_folder(tmp_path, disable_tau=tau))
    wanted = tau * math.log(17e-3 / (enable.DISABLED_A - 3e-6))
    assert figures["disable_ns"] == pytest.approx(1e9 * wanted, abs=1e9 / F_LO)
    assert figures["standby_ua"] == pytest.approx(3.0, abs=0.01)


def test_current_left_at_the_end_of_the_run_fails(tmp_path):
    print("a decay of 30 ns is still over 100 uA when the run ends 60 ns after the disable")
    with pytest.raises(bench.MeasureError, match="at the end of the run"):
        enable.measure(run_folder(tmp_path, disable_tau=30e-9))


def test_mirror_left_delivering_after_the_disable_counts(tmp_path):
    print("the reference mirror keeps delivering 100 uA after the disable: never disabled")
    folder = run_folder(tmp_path)
    data = raw.read(folder / "enable.raw")
    data["i(vimir)"] = np.where(data["time"] >= T_ON, 100e-6, 0.0)
    raw.write(folder / "enable.raw", data)
    with pytest.raises(bench.MeasureError, match="at the end of the run"):
        enable.measure(folder)
