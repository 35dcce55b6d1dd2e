"""Known answers of the serial control chain bench."""

import cmath
import math
import os
import re
import shutil

import numpy as np
import pytest

from measure import bench, chain, raw, trim

F_LO = 1.52e9
F_IF = F_LO / 4
LOGIC = 1.2
TEXTS = ["* chain\nxq1 qc qb qe 0 npn13G2 Nx=1\n.end\n"]
ZERO = 40e-6 * cmath.exp(0.7j)
STEP = 1.8e-3 * cmath.exp(-2.1j)
DIVIDER = 0.38 * cmath.exp(-0.14j)


def pwl_points(text):
    words = re.fullmatch(r"pwl\((.*)\)", text)[1].split()
    return np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)


def level(text, time):
    times, values = pwl_points(text)
    return np.interp(time, times, values)


def source(lines, name):
    return next(line.split(None, 3)[3] for line in lines if line.split()[0] == name)


def carrier(time, phasor):
    return np.real(phasor * np.exp(2j * np.pi * F_IF * time))


def direct_run(path, name, carrier_phasor, divider=DIVIDER):
    time = np.arange(0, 16.5e-9, 5e-12)
    output = carrier(time, carrier_phasor)
    lo_i = carrier(time, divider)
    raw.write(path / f"{name}.raw", {"time": time, "v(ifp)": 2.75 + output / 2, "v(ifn)": 2.75 - output / 2,
                                     "v(xdut.loip)": 2.0 + lo_i / 2, "v(xdut.loin)": 2.0 - lo_i / 2,
                                     "v(qc)": np.full_like(time, 2.9), "v(qe)": np.full_like(time, 1.6)})


def serial_run(path, zero=ZERO, step=STEP, divider=DIVIDER, standby=2e-6, divider_delay=150e-9, stuck=None, stop=None):
    """A serial run whose carrier and pins follow both writes, with the divider counting divider_delay after the first."""
    timing = chain.serial_timing()
    first, second = timing["first_write"], timing["second_write"]
    time = np.arange(0, (stop or timing["stop"]) + 20e-12, 20e-12)
    on = time >= first
    after = time >= second
    settling = 1 - np.exp(-np.clip(time - second, 0, None) / 5e-9)
    phasor = np.where(on, zero, 0) + np.where(after, step * settling, 0)
    output = carrier(time, phasor)
    counting = time >= first + divider_delay
    lo_i = np.where(counting, carrier(time, divider), 0.3 * np.sin(2 * np.pi * F_LO / 2 * time))
    vectors = {"time": time, "v(ifp)": 2.75 + output / 2, "v(ifn)": 2.75 - output / 2,
               "v(xdut.loip)": 2.0 + lo_i / 2, "v(xdut.loin)": 2.0 - lo_i / 2,
               "v(lo)": 0.316 * np.sin(2 * np.pi * F_LO * time),
               "i(vcc)": np.where(on, -17e-3, -standby) + 50e-6 * np.sin(2 * np.pi * F_LO * time),
               "i(vimir)": np.where(on, 100e-6, 0.0)}
    for name, final in {"vbnd": 0.93, "vbnm": 0.63, "vqb": 2.63, "vblo": 2.67}.items():
        vectors[chain.LINES[name]] = np.where(on, final * (1 - np.exp(-np.clip(time - first, 0, None) / 10e-9)), 0.0)
    for pin in chain.PINS:
        written = [chain.pin_levels(*write)[pin] for write in chain.WRITES]
        bits = np.select([time < first + 3e-9, time < second + 3e-9], [0, written[0]], written[1])
        vectors[f"v({pin})"] = LOGIC * bits * (pin != stuck)
    vectors["v(qc)"] = np.full_like(time, 3.1)
    vectors["v(qe)"] = np.full_like(time, 1.6)
    raw.write(path / "serial.raw", vectors)


def run_folder(path, serial=None, direct_step=STEP):
    direct_run(path, "direct_zero", ZERO)
    direct_run(path, "direct_step", ZERO + direct_step)
    serial_run(path, **(serial or {}))
    return path


def test_write_frames_are_msb_first():
    print("EN=1, TI=+32, TQ=0 is 1 1 0100000 0000000; EN=0, TI=-1, TQ=+5 is 1 0 1111111 0000101")
    assert chain.frame(1, 32, 0) == [1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    assert chain.frame(0, -1, 5) == [1, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert chain.pin_levels(1, 32, 0)["ti5"] == 1 and sum(chain.pin_levels(1, 32, 0).values()) == 2


def test_code_beyond_the_range_is_refused():
    with pytest.raises(trim.TrimError):
        chain.frame(1, 64, 0)


def test_serial_lines_hold_each_bit_across_its_rising_edge():
    print("SDI set on falling edges reads back each frame's bits at SCLK's rising edges, with CSB low")
    words = [chain.frame(1, 0, 0), chain.frame(1, 32, -5)]
    lines = chain.serial_pins(3.0, "islquad_ctrl.vvp", words)
    sdi, csb, resetn = (source(lines, name) for name in ("vsdi", "vcsb", "vresetn"))
    hold = chain.SCLK_PERIOD / 2 - chain.INPUT_EDGE
    for word, edges in zip(words, chain.frame_edges(len(words))):
        for shift in (-hold, 0.0, hold):
            read = [int(level(sdi, edge + shift) > LOGIC / 2) for edge in edges]
            assert read == word
            assert all(level(csb, edge + shift) == 0 for edge in edges)
        assert all(level(resetn, edge + shift) == pytest.approx(LOGIC) for edge in edges for shift in (-hold, hold))
    between = chain.frame_edges(2)[0][-1] + chain.SCLK_PERIOD
    assert level(csb, between) == pytest.approx(LOGIC)


def test_sclk_rises_on_every_frame_edge_at_25_mhz():
    lines = chain.serial_pins(3.0, "islquad_ctrl.vvp", [chain.frame(*write) for write in chain.WRITES])
    words = re.fullmatch(r"pulse\((.*)\)", source(lines, "vsclk"))[1].split()
    low, high, delay, rise, fall, width, period, count = map(float, words)
    assert (low, high, period) == (0.0, pytest.approx(LOGIC), pytest.approx(40e-9))
    edges = delay + rise / 2 + period * np.arange(int(count))
    wanted = [edge for frame in chain.frame_edges(len(chain.WRITES)) for edge in frame]
    assert np.min(np.abs(edges[:, None] - np.array(wanted)[None, :]), axis=0) == pytest.approx(0, abs=1e-15)
    assert delay + rise + width + fall / 2 == pytest.approx(edges[0] + period / 2)


def test_known_step_ratio_and_phase():
    print("a serial step 1.05 times the direct one, turned by 4 degrees")
    moved = STEP * 1.05 * cmath.exp(1j * math.radians(4))
    found = chain.step_figures((ZERO, ZERO + moved, DIVIDER), (ZERO, ZERO + STEP, DIVIDER))
    assert found["chain_step_ratio"] == pytest.approx(1.05)
    assert found["chain_step_phase_deg"] == pytest.approx(4.0)
    assert found["direct_step_mv"] == pytest.approx(1.8)
    assert found["chain_step_mv"] == pytest.approx(1.8 * 1.05)


@pytest.mark.parametrize("turns", [1, 2, 3])
def test_divider_started_apart_is_referred_away(turns):
    print(f"a divider started {turns} LO periods apart turns the carrier and the divider alike")
    turn = cmath.exp(-0.5j * math.pi * turns)
    found = chain.step_figures((ZERO * turn, (ZERO + STEP) * turn, DIVIDER * turn), (ZERO, ZERO + STEP, DIVIDER))
    assert found["chain_step_ratio"] == pytest.approx(1.0)
    assert found["chain_step_phase_deg"] == pytest.approx(0.0, abs=1e-9)


def figures_of(moved, standby=2.0, pins=0):
    found = chain.step_figures((ZERO, ZERO + moved, DIVIDER), (ZERO, ZERO + STEP, DIVIDER))
    return found | {"standby_before_write_ua": standby, "pin_errors": pins}


def test_swapped_sign_fails():
    print("a step of the opposite sign reads 180 degrees and fails")
    found = figures_of(-STEP)
    assert abs(found["chain_step_phase_deg"]) == pytest.approx(180.0)
    assert not chain.passed(found)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    found = figures_of(factor * STEP)
    assert found["chain_step_ratio"] == pytest.approx(factor)
    assert not chain.passed(found)


@pytest.mark.parametrize("moved, standby, pins, wanted", [(STEP * 1.09, 2.0, 0, True), (STEP * cmath.exp(0.19j), 2.0, 0, False),
                                                         (STEP, 120.0, 0, False), (STEP, 2.0, 1, False)])
def test_pass_limits(moved, standby, pins, wanted):
    assert chain.passed(figures_of(moved, standby, pins)) is wanted


@pytest.mark.parametrize("value", [None, "garbled", float("nan"), complex(0, float("inf"))])
def test_garbled_phasor_fails(value):
    with pytest.raises(chain.ChainError):
        chain.step_figures((ZERO, value, DIVIDER), (ZERO, ZERO + STEP, DIVIDER))


def test_no_direct_step_or_no_divider_fails():
    with pytest.raises(chain.ChainError, match="does not move"):
        chain.step_figures((ZERO, ZERO + STEP, DIVIDER), (ZERO, ZERO, DIVIDER))
    with pytest.raises(chain.ChainError, match="exactly zero"):
        chain.step_figures((ZERO, ZERO + STEP, 0j), (ZERO, ZERO + STEP, DIVIDER))


def test_run_folder_known_answer(tmp_path):
    print("a serial step 0.95 times the direct one at -6 degrees, 2 uA in standby, the divider counting at 150 ns")
    moved = STEP * 0.95 * cmath.exp(1j * math.radians(-6))
    found, notes = chain.evaluate(run_folder(tmp_path, serial={"step": moved}), LOGIC, TEXTS)
    assert found["chain_step_ratio"] == pytest.approx(0.95, rel=2e-3)
    assert found["chain_step_phase_deg"] == pytest.approx(-6.0, abs=0.1)
    assert found["standby_before_write_ua"] == pytest.approx(2.0, abs=0.01)
    assert found["enable_after_write_ns"] == pytest.approx(150, abs=1e9 / F_IF + 0.1)
    assert found["step_settle_pct"] < 0.1
    assert found["pin_errors"] == 0 and found["chain_pass"] == 1
    assert found["vce_max_v"] == pytest.approx(1.5)
    assert notes == ["largest collector-emitter voltage at xq1, of 1 npn13G2"]


def test_run_folder_divider_turned_and_sign_swapped(tmp_path):
    turn = cmath.exp(-0.5j * math.pi)
    folder = run_folder(tmp_path, serial={"zero": ZERO * turn, "step": -STEP * turn, "divider": DIVIDER * turn})
    found, _ = chain.evaluate(folder, LOGIC, TEXTS)
    assert found["chain_step_ratio"] == pytest.approx(1.0, rel=2e-3)
    assert abs(found["chain_step_phase_deg"]) == pytest.approx(180.0, abs=0.1)
    assert found["chain_pass"] == 0


def test_stuck_pin_and_standby_are_caught(tmp_path):
    print("TI5 stuck low and 150 uA drawn before the write")
    found, notes = chain.evaluate(run_folder(tmp_path, serial={"stuck": "ti5", "standby": 150e-6}), LOGIC, TEXTS)
    assert found["pin_errors"] == 1 and found["chain_pass"] == 0
    assert found["standby_before_write_ua"] == pytest.approx(150.0, abs=0.05)
    assert notes[0].startswith("TI5 at 0.000 V")


def test_short_or_missing_run_fails(tmp_path):
    run_folder(tmp_path, serial={"stop": chain.serial_timing()["step"][0]})
    with pytest.raises(chain.ChainError, match="ended at"):
        chain.evaluate(tmp_path, LOGIC, TEXTS)
    os.remove(tmp_path / "serial.raw")
    with pytest.raises(bench.MeasureError, match="no raw file"):
        chain.evaluate(tmp_path, LOGIC, TEXTS)


def test_garbled_raw_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "direct_step.raw").write_bytes(b"Title: test\nNo. Variables: 2\ngarbage")
    with pytest.raises(bench.MeasureError):
        chain.evaluate(tmp_path, LOGIC, TEXTS)


def test_missing_inputs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(chain.ChainError, match="SIGNOFF_VDD"):
        chain.measure(str(tmp_path), "header.spice", "cells.spice")


def test_register_builds_with_equal_unit_and_precision(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(chain.REGISTER, tmp_path / chain.REGISTER)
    program = chain.compile_register(str(tmp_path))
    assert program == str(tmp_path / chain.PROGRAM)
    assert " .timescale -9 -9;" in open(program).read()
    assert sorted(os.listdir(tmp_path / "build" / "chain")) == ["islquad_ctrl.vvp"]


def test_broken_register_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / chain.REGISTER).write_text("module islquad_ctrl (input logic A;\nendmodule\n")
    with pytest.raises(chain.ChainError, match="could not build"):
        chain.compile_register(str(tmp_path))


@pytest.mark.parametrize("line", ["Instance: aregister   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
                                  "/work/main/build/chain/islquad_ctrl.vvp: Unable to open input file."])
def test_register_left_out_of_the_run_fails(tmp_path, line):
    (tmp_path / "serial.log").write_text(f"Circuit: * islquad chain, serial\n{line}\nInitial Transient Solution\n")
    with pytest.raises(chain.ChainError, match="d_cosim"):
        chain.check_cosim(str(tmp_path), "serial")
    (tmp_path / "serial.log").write_text("Circuit: * islquad chain, serial\nInitial Transient Solution\n")
    chain.check_cosim(str(tmp_path), "serial")


def test_serial_run_reaches_its_stop():
    print("the transient's stop, as written in the deck, lies no earlier than the last window needs")
    timing = chain.serial_timing()
    stop = bench.number(chain.serial_control(timing)[0].split()[2])
    assert stop >= timing["stop"] * (1 - 1e-9)
    assert stop > timing["step"][1]
