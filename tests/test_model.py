"""Known answers of the real-number model, its fit and its bench."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import bench, model, phasor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAMPLE_HZ = 2 * model.LO_HZ
RECORD = round(SAMPLE_HZ / model.TONE_HZ)

IDEAL = dict(GAIN_I=0.19, PHASE_I_DEG=0.0, GAIN_RATIO=1.0, QUADRATURE_ERROR_DEG=0.0, OFFSET_I=0.0, OFFSET_Q=0.0,
             C3_I=0.0, C5_I=0.0, C3_Q=0.0, C5_Q=0.0, LEAKAGE_RE=0.0, LEAKAGE_IM=0.0)
STEPS = dict(TRIM_STEP_I=4e-4, TRIM_STEP_Q=-3.5e-4)
SKEWED = IDEAL | dict(PHASE_I_DEG=37.0, GAIN_RATIO=1.01, QUADRATURE_ERROR_DEG=0.7, OFFSET_I=0.004, OFFSET_Q=-0.003,
                      C3_I=-0.04, C5_I=0.006, C3_Q=0.02, C5_Q=-0.003, LEAKAGE_RE=1e-4, LEAKAGE_IM=-2e-4)


def windows(parameters, transconductance=(1e-3, -2e-3), curvature=1e-4):
    """Phasors and drain currents of a modulator that follows the model's equations exactly."""
    phasors = {window: model.response(parameters, *window) for window in model.WINDOWS}
    currents = {}
    for window in model.WINDOWS:
        u_i = window[0] + parameters["OFFSET_I"]
        u_q = window[1] + parameters["OFFSET_Q"]
        currents[window] = {"i": transconductance[0] * u_i + curvature * u_i ** 3,
                            "q": transconductance[1] * u_q - curvature * u_q ** 3}
    return phasors, currents


def image_closed_form(ratio, error_deg):
    turned = ratio * np.exp(1j * math.radians(error_deg))
    return 20 * math.log10(abs(1 + turned) / abs(1 - turned))


def sideband3_closed_form(c3, c5, amplitude):
    square = amplitude ** 2
    wanted = 1 + 0.75 * c3 * square + 0.625 * c5 * square ** 2
    third = 0.25 * c3 * square + 0.3125 * c5 * square ** 2
    return 20 * math.log10(abs(wanted / third))


def tone_samples(parameters, amplitude, q_sign=1.0):
    """Samples of the model's equations at two a LO period, I = cos and Q = q_sign sin."""
    step = np.arange(RECORD)
    time = step / SAMPLE_HZ
    angle = 2 * np.pi * model.TONE_HZ * time
    output = np.array([model.response(parameters, amplitude * math.cos(a), q_sign * amplitude * math.sin(a)) for a in angle])
    return time, (output * np.exp(1j * np.pi / 4 * (step + 3))).real


# Fit

@pytest.mark.parametrize("changes", [
    {},
    dict(C3_I=0.05, C3_Q=0.05, C5_I=-0.01, C5_Q=-0.01),
    dict(QUADRATURE_ERROR_DEG=-0.7, GAIN_RATIO=0.99, OFFSET_I=-0.006, OFFSET_Q=0.002),
    dict(PHASE_I_DEG=-150.0, LEAKAGE_RE=-3e-4),
])
def test_fit_recovers_known_parameters(changes):
    print("fit of synthetic windows", changes)
    known = SKEWED | changes
    found = model.fit(*windows(known))
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


@pytest.mark.parametrize("steps", [STEPS, dict(TRIM_STEP_I=-2.5e-4, TRIM_STEP_Q=5e-4)])
def test_trim_steps_recovered_with_their_signs_and_paths(steps):
    print("trim steps of", steps)
    known = SKEWED | steps
    fitted = model.fit(*windows(known))
    zero = model.response(known, 0.0, 0.0)
    coded = {"i": model.response(known, 0.0, 0.0, model.TRIM_CODE, 0), "q": model.response(known, 0.0, 0.0, 0, model.TRIM_CODE)}
    found = model.trim_steps(fitted, zero, coded)
    for name, value in steps.items():
        assert found[name] == pytest.approx(value, rel=2e-3), name


def test_trim_step_of_a_dead_dac_or_missing_window_fails():
    fitted = model.fit(*windows(SKEWED))
    zero = model.response(SKEWED, 0.0, 0.0)
    with pytest.raises(bench.MeasureError, match="moves no carrier"):
        model.trim_steps(fitted, zero, {"i": zero, "q": zero})
    with pytest.raises(bench.MeasureError, match="no trim window"):
        model.trim_steps(fitted, zero, {"i": zero * 1.1})


def test_trim_runs_set_one_code_each_from_their_own_operating_point():
    timing = dict(window_first=12e-9, window_step=18.7e-9, window_settle=8e-9, edge=1e-9, common=1.5)
    text = model.transistor_deck("header.spice", "cells.spice", timing, 3.0, [])
    control = text.split(".control")[1]
    assert control.count("reset") == 2 and control.count("tran ") == 3
    first = control.index("write trim_i.raw")
    assert control.rindex("alterparam ti5=1", 0, first) > control.index("write transistors.raw")
    assert control.index("alterparam tq5=1") > first and control.index("alterparam ti5=0") > first
    assert "vti5 ti5_source 0 {ti5*1.2}" in text and ".param tq5=0" in text
    assert " vddd en 0 ti5 0 0 0 0 0 0 tq5 0 0 0 0 0 islquad" in text


def test_fit_of_each_compression_sign():
    print("c3 of either sign")
    for c3 in (-0.03, 0.03):
        found = model.fit(*windows(IDEAL | dict(C3_I=c3, C3_Q=2 * c3)))
        assert found["C3_I"] == pytest.approx(c3, rel=1e-6)
        assert found["C3_Q"] == pytest.approx(2 * c3, rel=1e-6)


def test_fitted_model_reproduces_transistor_image_at_1v():
    print("the model's DC image at 1.0 V equals the phasor bench's")
    phasors, currents = windows(SKEWED)
    rng = np.random.default_rng(3)
    bent = {window: value * (1 + 0.01 * rng.standard_normal()) for window, value in phasors.items()}
    found = model.fit(bent, currents)
    p_i = (bent[(1.0, 0.0)] - bent[(-1.0, 0.0)]) / 2
    p_q = (bent[(0.0, 1.0)] - bent[(0.0, -1.0)]) / 2
    m_i = (model.response(found, 1.0, 0.0) - model.response(found, -1.0, 0.0)) / 2
    m_q = (model.response(found, 0.0, 1.0) - model.response(found, 0.0, -1.0)) / 2
    assert m_i == pytest.approx(p_i, rel=1e-9)
    assert m_q == pytest.approx(p_q, rel=1e-9)
    assert model.response(found, 0.0, 0.0) == pytest.approx(bent[(0.0, 0.0)], abs=1e-12)


def test_quadrature_sign_follows_q():
    print("Q lagging less than 90 degrees against more")
    late = model.fit(*windows(IDEAL | dict(QUADRATURE_ERROR_DEG=2.0)))
    early = model.fit(*windows(IDEAL | dict(QUADRATURE_ERROR_DEG=-2.0)))
    assert late["QUADRATURE_ERROR_DEG"] == pytest.approx(2.0, abs=1e-9)
    assert early["QUADRATURE_ERROR_DEG"] == pytest.approx(-2.0, abs=1e-9)
    swapped = model.fit(*windows(IDEAL | dict(QUADRATURE_ERROR_DEG=180.0)))
    assert abs(swapped["QUADRATURE_ERROR_DEG"]) == pytest.approx(180.0, abs=1e-9)


def test_offset_is_drain_current_zero_crossing():
    print("offsets from the drain currents, either sign")
    for offset in (0.008, -0.008):
        levels = (0.0, 0.5, -0.5, 1.0, -1.0, 1.3, -1.3)
        currents = {level: 1e-3 * (level + offset) - 2e-4 * (level + offset) ** 3 for level in levels}
        assert model.zero_crossing(currents) == pytest.approx(offset, abs=1e-9)


def test_offset_takes_crossing_nearest_zero_in_either_order():
    levels = (0.0, 0.5, -0.5, 1.0, -1.0, 1.3, -1.3)
    for near, far in ((0.01, -0.3), (-0.01, 0.3)):
        currents = {level: 1e-3 * (level - near) * (level - far) for level in levels}
        assert model.zero_crossing(currents) == pytest.approx(-near, abs=1e-9)


def test_offset_fails_without_crossing():
    with pytest.raises(bench.MeasureError, match="cross zero"):
        model.zero_crossing({level: 1e-3 + 1e-6 * level for level in (0.0, 0.5, -0.5)})
    with pytest.raises(bench.MeasureError, match="too few"):
        model.zero_crossing({0.0: 0.0, 0.5: 1.0})


def test_fit_fails_on_missing_window_or_dead_path():
    phasors, currents = windows(SKEWED)
    del phasors[(0.0, 1.3)]
    with pytest.raises(bench.MeasureError, match="no result"):
        model.fit(phasors, currents)
    phasors, currents = windows(SKEWED)
    for window in phasors:
        if window[0] == 0.0:
            phasors[window] = 1e-3 + 0j
    with pytest.raises(bench.MeasureError, match="no output"):
        model.fit(phasors, currents)


def test_missing_vector_or_window_fails():
    with pytest.raises(bench.MeasureError, match="no vector"):
        model.current({"time": np.zeros(3)}, model.DRAIN_CURRENTS["i"][0])
    data = {"v(@n.xdut.xmi.xm1.nsg13_hv_nmos[ids])": np.ones(3)}
    assert model.current(data, model.DRAIN_CURRENTS["i"][0])[0] == 1.0
    time = np.linspace(0, 100e-9, 1001)
    drains = {"i": np.zeros_like(time), "q": np.zeros_like(time)}
    timing = dict(window_first=12e-9, window_step=15.7e-9, window_settle=5e-9)
    with pytest.raises(bench.MeasureError, match="outside"):
        model.window_results(time, np.zeros_like(time), drains, model.window_starts(timing))


# Spectrum of the tone runs

def test_spectrum_wanted_lower_sideband_and_its_swap():
    print("wanted sideband below the carrier; Q inverted moves it above")
    time, samples = tone_samples(IDEAL, 1.0)
    found = model.sidebands(time, samples)
    assert abs(found["wanted"]) == pytest.approx(0.19, rel=1e-9)
    assert abs(found["image"]) < 1e-12
    time, samples = tone_samples(IDEAL, 1.0, q_sign=-1.0)
    found = model.sidebands(time, samples)
    assert abs(found["image"]) == pytest.approx(0.19, rel=1e-9)
    assert abs(found["wanted"]) < 1e-12


def test_spectrum_known_image_and_third_order():
    print("image of a gain and phase error, third order of c3 and c5")
    parameters = IDEAL | dict(GAIN_RATIO=1.02, QUADRATURE_ERROR_DEG=1.0, C3_I=-0.05, C3_Q=-0.05, C5_I=0.004, C5_Q=0.004)
    time, samples = tone_samples(parameters, 1.3)
    found = model.sidebands(time, samples)
    assert model.ratio_db(found["wanted"], found["image"]) == pytest.approx(image_closed_form(1.02, 1.0), abs=1e-6)
    square = 1.3 ** 2
    wanted = 0.19 * 1.3 * (1 + 0.75 * -0.05 * square + 0.625 * 0.004 * square ** 2) * abs(1 + 1.02 * np.exp(1j * math.radians(1.0))) / 2
    assert abs(found["wanted"]) == pytest.approx(wanted, rel=1e-9)
    parameters = IDEAL | dict(C3_I=-0.05, C3_Q=-0.05, C5_I=0.004, C5_Q=0.004)
    found = model.sidebands(*tone_samples(parameters, 1.3))
    assert model.ratio_db(found["wanted"], found["third"]) == pytest.approx(sideband3_closed_form(-0.05, 0.004, 1.3), abs=1e-6)


def test_spectrum_carrier_of_offset_and_residual():
    parameters = IDEAL | dict(OFFSET_I=0.01, OFFSET_Q=-0.005, LEAKAGE_RE=0.001, LEAKAGE_IM=-0.003)
    found = model.sidebands(*tone_samples(parameters, 1.0))
    expected = abs(0.19 * 0.01 + -1j * 0.19 * -0.005 + 0.001 - 0.003j)
    assert abs(found["carrier"]) == pytest.approx(expected, rel=1e-9)


def test_spectrum_refuses_partial_periods_and_uneven_steps():
    time, samples = tone_samples(IDEAL, 1.0)
    with pytest.raises(bench.MeasureError, match="whole number"):
        model.sidebands(time[:-7], samples[:-7])
    bent = time.copy()
    bent[100] += 0.1 / SAMPLE_HZ
    with pytest.raises(bench.MeasureError, match="evenly"):
        model.sidebands(bent, samples)


# Samples file

def write_samples(path, time, samples, amplitude=1.0, header="step time bb_i bb_q if_out"):
    angle = 2 * np.pi * model.TONE_HZ * time
    with open(path, "w") as file:
        file.write(header + "\n")
        for index, (point, value) in enumerate(zip(time, samples)):
            drive_i, drive_q = amplitude * math.cos(angle[index]), amplitude * math.sin(angle[index])
            file.write(f"{index} {float(point)!r} {drive_i!r} {drive_q!r} {float(value)!r}\n")


def test_samples_file_round_trip(tmp_path):
    time, samples = tone_samples(IDEAL, 1.0)
    path = tmp_path / "tone.txt"
    write_samples(path, time, samples)
    read_time, read_samples = model.read_samples(str(path), 1.0)
    assert np.allclose(read_time, time, rtol=0, atol=1e-20)
    assert np.allclose(read_samples, samples, rtol=1e-15, atol=0)


@pytest.mark.parametrize("damage, match", [
    (lambda lines: lines[:-3], "samples"),
    (lambda lines: lines[:50] + ["50 garbled"] + lines[51:], "fields|garbled"),
    (lambda lines: lines[:50] + ["50 1e-9 0.5 0.5 zero"] + lines[51:], "garbled"),
    (lambda lines: lines[:50] + [lines[50].rsplit(" ", 1)[0] + " nan"] + lines[51:], "NaN"),
    (lambda lines: ["time if_out"] + lines[1:], "header"),
    (lambda lines: [], "header"),
])
def test_damaged_samples_file_fails(tmp_path, damage, match):
    time, samples = tone_samples(IDEAL, 1.0)
    path = tmp_path / "tone.txt"
    write_samples(path, time, samples)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(damage(lines)))
    with pytest.raises(bench.MeasureError, match=match):
        model.read_samples(str(path), 1.0)


def test_missing_samples_file_or_wrong_drive_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="no samples file"):
        model.read_samples(str(tmp_path / "none.txt"), 1.0)
    time, samples = tone_samples(IDEAL, 1.0)
    path = tmp_path / "tone.txt"
    write_samples(path, time, samples, amplitude=1.3)
    with pytest.raises(bench.MeasureError, match="peaks"):
        model.read_samples(str(path), 1.0)


# Figures

def test_image_error_is_magnitude_in_both_orders():
    print("model image above and below the transistors'")
    time, samples = tone_samples(IDEAL | dict(GAIN_RATIO=1.02), 1.0)
    run = model.sidebands(time, samples)
    model_image = model.ratio_db(run["wanted"], run["image"])
    above, _ = model.figures(IDEAL | STEPS | dict(GAIN_RATIO=1.02), model_image - 1.25, run, run)
    below, _ = model.figures(IDEAL | STEPS | dict(GAIN_RATIO=1.02), model_image + 0.5, run, run)
    assert above["image_error_db"] == pytest.approx(1.25, abs=1e-9)
    assert below["image_error_db"] == pytest.approx(0.5, abs=1e-9)
    assert above["gain_ratio_db"] == pytest.approx(20 * math.log10(1.02), abs=1e-12)


def test_noise_floor_note_only_when_both_images_are_high():
    run = model.sidebands(*tone_samples(IDEAL | dict(GAIN_RATIO=1.0001), 1.0))
    model_image = model.ratio_db(run["wanted"], run["image"])
    assert model_image > 80
    _, notes = model.figures(IDEAL | STEPS, model_image + 3, run, run)
    assert any("simulation noise" in note for note in notes)
    _, notes = model.figures(IDEAL | STEPS, 40.0, run, run)
    assert not notes


def test_transistor_image_uses_phasor_bench_definition():
    phasors, _ = windows(SKEWED | dict(C3_I=0.0, C5_I=0.0, C3_Q=0.0, C5_Q=0.0))
    p_i = (phasors[(1.0, 0.0)] - phasors[(-1.0, 0.0)]) / 2
    p_q = (phasors[(0.0, 1.0)] - phasors[(0.0, -1.0)]) / 2
    assert phasor.image_dbc(p_i, p_q) == pytest.approx(image_closed_form(1.01, 0.7), abs=1e-9)


# Deck

def test_first_five_windows_are_the_phasor_bench_windows():
    timing = dict(window_first=12e-9, window_step=15.7e-9, window_settle=5e-9, edge=200e-12, common=1.5)
    assert model.WINDOWS[:5] == ((0.0, 0.0), (1.0, 0.0), (-1.0, 0.0), (0.0, 1.0), (0.0, -1.0))
    waveform = model.pin_waveform([window[0] for window in model.WINDOWS], 1, timing)
    points = [float(word) for word in waveform[4:-1].split()]
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[:5] == [(0.0, 1.5), (pytest.approx(27.7e-9), 1.5), (pytest.approx(27.9e-9), 2.0),
                         (pytest.approx(43.4e-9), 2.0), (pytest.approx(43.6e-9), 1.0)]
    assert model.window_starts(timing)[:2] == [pytest.approx(17e-9), pytest.approx(32.7e-9)]


# Icarus

def need_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def test_model_testbench_in_icarus(tmp_path):
    print("tb_islquad in Icarus")
    need_icarus()
    program = tmp_path / "tb_islquad.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), os.path.join(ROOT, "model/islquad.sv"),
                    os.path.join(ROOT, "model/tb_islquad.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    print(done.stdout)
    failed = [line for line in done.stdout.splitlines() if "FAIL" in line]
    assert not failed, failed
    assert done.returncode == 0, done.stderr
    assert "PASS tb_islquad" in done.stdout


def test_fitted_model_in_icarus(tmp_path, monkeypatch):
    print("fit, then the model's tones in Icarus")
    need_icarus()
    monkeypatch.chdir(ROOT)
    parameters = model.fit(*windows(IDEAL | dict(GAIN_RATIO=1.02, QUADRATURE_ERROR_DEG=-1.0, C3_I=-0.05, C3_Q=-0.05,
                                                  OFFSET_I=0.003, LEAKAGE_IM=2e-4))) | STEPS
    program = model.compile_model(str(tmp_path), parameters)
    image_run = model.tone(str(tmp_path), program, 1.0, parameters)
    sideband_run = model.tone(str(tmp_path), program, 1.3, parameters)
    assert model.ratio_db(image_run["wanted"], image_run["image"]) == pytest.approx(image_closed_form(1.02, -1.0), abs=1e-3)
    assert model.ratio_db(sideband_run["wanted"], sideband_run["third"]) == pytest.approx(
        sideband3_closed_form(-0.05, 0.0, 1.3), abs=0.1)
    assert abs(image_run["wanted"]) == pytest.approx(0.19 * (1 - 0.0375) * abs(1 + 1.02 * np.exp(-1j * math.radians(1.0))) / 2,
                                                   rel=1e-3)


def test_icarus_error_fails(tmp_path, monkeypatch):
    need_icarus()
    monkeypatch.chdir(ROOT)
    broken = tmp_path / "broken.sv"
    broken.write_text("module islquad(input logic lo);\n  real x = ;\nendmodule\n")
    monkeypatch.setattr(model, "MODEL", str(broken))
    with pytest.raises(bench.MeasureError, match="error|code"):
        model.compile_model(str(tmp_path), IDEAL | STEPS)
    with pytest.raises(bench.MeasureError, match="not installed"):
        model.run(["no-such-tool"], str(tmp_path), "none.log")


def test_parameter_echo_must_match():
    text = "\n".join(f"parameter {name} {value!r}" for name, value in (IDEAL | STEPS).items())
    model.echoed(text, IDEAL | STEPS)
    with pytest.raises(bench.MeasureError, match="GAIN_RATIO"):
        model.echoed(text, IDEAL | STEPS | dict(GAIN_RATIO=1.5))
    with pytest.raises(bench.MeasureError, match="echo"):
        model.echoed(text.replace("C5_Q", "C5"), IDEAL | STEPS)
    with pytest.raises(bench.MeasureError, match="garbled"):
        model.echoed(text.replace("parameter GAIN_I 0.19", "parameter GAIN_I 0.1.9"), IDEAL | STEPS)
