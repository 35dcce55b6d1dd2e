"""Known answers of the bias loop measurement."""

import math

import numpy as np
import pytest

from measure import bench, bias_loop, loop


def two_pole(gain, first, second, start=1e3, stop=1e10, per_decade=100):
    frequency = np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)
    s = 2j * np.pi * frequency
    return frequency, gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_answer(gain, first, second):
    """Unity-gain frequency and phase margin of a two-pole loop, in closed form."""
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    square = (-b + math.sqrt(b * b - 4 * c / (first * second) ** 2)) / (2 / (first * second) ** 2)
    crossover = math.sqrt(square)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def write_loop(path, frequency, gain, names=("frequency", "loop_gain", "loop_gain")):
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for point, value in zip(frequency, gain):
            file.write(f" {point:.10e} {value.real:.10e} {value.imag:.10e}\n")


def write_step(path, time, value):
    with open(path, "w") as file:
        file.write(" time v(xbias.core)\n")
        for point, level in zip(time, value):
            file.write(f" {point:.10e} {level:.10e}\n")


def second_order(damping, step_at=20e-9, natural=2 * np.pi * 50e6, stop=400e-9, start=0.9, change=0.01):
    time = np.linspace(0, stop, 40001)
    after = np.clip(time - step_at, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    angle = math.acos(damping)
    response = 1 - np.exp(-damping * natural * after) / math.sqrt(1 - damping ** 2) * np.sin(damped * after + angle)
    return time, start + change * np.where(time > step_at, response, 0.0)


# Loop gain

@pytest.mark.parametrize("gain, first, second", [(40, 1e6, 300e6), (100, 1e6, 100e6), (1000, 10e3, 20e6)])
def test_two_pole_margin_known(tmp_path, gain, first, second):
    path = tmp_path / "loop.txt"
    write_loop(path, *two_pole(gain, first, second))
    crossover, wanted = two_pole_answer(gain, first, second)
    found, at = loop.margin(*loop.read_loop(path))
    assert found == pytest.approx(wanted, abs=0.1)
    assert at == pytest.approx(crossover, rel=0.002)


def test_lower_second_pole_gives_lower_margin(tmp_path):
    high = loop.margin(*two_pole(100, 1e6, 300e6))[0]
    low = loop.margin(*two_pole(100, 1e6, 30e6))[0]
    assert low < 45 < 70 < high


def test_loop_under_one_has_no_crossover():
    with pytest.raises(bench.MeasureError, match="under one"):
        loop.margin(*two_pole(0.5, 1e6, 100e6))


def test_sweep_ending_above_one_has_no_crossover():
    with pytest.raises(bench.MeasureError, match="does not fall to one"):
        loop.margin(*two_pole(100, 1e6, 100e6, stop=10e6))


def test_positive_feedback_fails():
    frequency, gain = two_pole(100, 1e6, 100e6)
    with pytest.raises(bench.MeasureError, match="not negative"):
        loop.margin(frequency, -gain)


def test_second_crossing_fails():
    frequency, gain = two_pole(100, 1e6, 100e6)
    peak = 1 + 500 * np.exp(-((np.log10(frequency) - 8.5) / 0.1) ** 2)
    with pytest.raises(bench.MeasureError, match="crosses one 3 times"):
        loop.margin(frequency, gain * peak)


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="no data file"):
        loop.read_loop(tmp_path / "loop.txt")


def test_garbled_loop_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, *two_pole(100, 1e6, 100e6))
    text = path.read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(bench.MeasureError, match="garbled"):
        loop.read_loop(path)


def test_cut_row_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, *two_pole(100, 1e6, 100e6))
    text = path.read_text().split("\n")
    text[7] = text[7].rsplit(" ", 1)[0]
    path.write_text("\n".join(text))
    with pytest.raises(bench.MeasureError, match="unequal length"):
        loop.read_loop(path)


def test_loop_file_of_another_vector_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, *two_pole(100, 1e6, 100e6), names=("frequency", "v(iref)", "v(iref)"))
    with pytest.raises(bench.MeasureError, match="expected frequency"):
        loop.read_loop(path)


# Step response

@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_step_overshoot_known(tmp_path, damping):
    path = tmp_path / "step.txt"
    write_step(path, *second_order(damping))
    wanted = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert loop.overshoot(*loop.read_step(path, "v(xbias.core)"), 20e-9) == pytest.approx(wanted, abs=0.05)


def test_falling_step_reads_the_same_overshoot():
    time, value = second_order(0.5, change=-0.01)
    assert loop.overshoot(time, value, 20e-9) == pytest.approx(16.3, abs=0.05)


def test_overdamped_step_reads_no_overshoot():
    time, value = second_order(0.999)
    assert loop.overshoot(time, value, 20e-9) < 0.01


def test_unsettled_step_fails():
    time, value = second_order(0.02)
    with pytest.raises(bench.MeasureError, match="not settled"):
        loop.overshoot(time, value, 20e-9)


def test_flat_response_fails():
    time, value = second_order(0.5, change=0.0)
    with pytest.raises(bench.MeasureError, match="moved nothing"):
        loop.overshoot(time, value, 20e-9)


def test_step_file_without_the_vector_fails(tmp_path):
    path = tmp_path / "step.txt"
    write_step(path, *second_order(0.5))
    with pytest.raises(bench.MeasureError, match="expected time and v\\(core\\)"):
        loop.read_step(path, "v(core)")


# Loop break in the bias netlist

def test_open_copy_moves_the_follower_gate_and_keeps_a_replica():
    with open("cells/bias.spice") as file:
        text = bias_loop.open_copy(file.read())
    lines = {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("x")}
    assert text.startswith(".subckt bias_open iref vbnd vbnm vqb vblo vccbb vcc gnd en follower_gate")
    assert lines["xmhelp"][1:4] == ["vcc", "follower_gate", "core"]
    assert lines["xmhelp_replica"][1:4] == ["vcc", "refi", "core_replica"]
    assert lines["xmload_replica"][1:3] == ["core_replica", "core_replica"]
    assert "xmref_replica" not in lines
    assert lines["xmhelp_replica"][4:] == lines["xmhelp"][4:]
    assert text.rstrip().endswith(".ends bias_open")


def test_open_copy_without_the_follower_fails():
    text = ".subckt bias IREF VCC GND\nxmref refi refi GND GND sg13_hv_nmos w=20u l=1u\n.ends bias\n"
    with pytest.raises(bench.MeasureError, match="0 instances xmhelp"):
        bias_loop.open_copy(text)


def test_open_copy_of_a_missing_cell_fails():
    with pytest.raises(bench.MeasureError, match="no complete subcircuit"):
        bias_loop.open_copy("* nothing\n")


def test_command_without_header_or_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bias_loop.main() == 1
    assert "names no file" in capsys.readouterr().err
