"""Known answers of the mixer-alone measurement."""

import numpy as np
import pytest

from measure import bench, mixer_alone, raw

F_IF = 380e6
FIRST, STEP, SETTLE = 10e-9, 26e-9, 15e-9
DECK = f"""* mixer alone
.param window_first={FIRST * 1e9:g}n
.param window_step={STEP * 1e9:g}n
.param window_settle={SETTLE * 1e9:g}n
xqfp vcc latp lop 0 npn13G2 Nx=1
.end
"""


def run_folder(path, wanted=0.14, feedthrough=0.0015, lo=0.3, deck=DECK, drop=None):
    """A run folder whose output is +wanted before the baseband reverses and -wanted after, both plus an LO feedthrough."""
    time = np.arange(0, FIRST + STEP + SETTLE + 4 / F_IF + 0.5e-9, 2e-12)
    sign = np.where(time < FIRST + STEP, 1.0, -1.0)
    carrier = np.cos(2 * np.pi * F_IF * time - 0.7)
    leak = np.cos(2 * np.pi * F_IF * time + 1.9)
    output = wanted * sign * carrier + feedthrough * leak
    square = lo * np.tanh(8 * np.sin(2 * np.pi * F_IF * time)) / np.tanh(8)
    vectors = {"time": time, "v(ifp)": 2.9 + output / 2, "v(ifn)": 2.9 - output / 2,
               "v(xdut.qbp)": 2.6 + square / 2, "v(xdut.qbn)": 2.6 - square / 2,
               "v(vcc)": np.full_like(time, 3.0), "v(lop)": 1.9 + square / 2}
    if drop:
        del vectors[drop]
    raw.write(path / "mixer_alone.raw", vectors)
    (path / "run.sp").write_text(deck)
    (path / "run.log").write_text("Initial Transient Solution\n")
    return path


def test_known_output_and_feedthrough(tmp_path):
    print("checking 140 mV of output beside 1.5 mV of LO feedthrough")
    figures, _ = mixer_alone.measure(run_folder(tmp_path))
    assert figures["out_mv"] == pytest.approx(140.0, rel=2e-3)
    assert figures["feedthrough_mv"] == pytest.approx(1.5, rel=2e-2)
    assert figures["lo_amp_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["vce_max_v"] == pytest.approx(3.0 - 1.9 + 0.15, abs=1e-3)


def test_feedthrough_does_not_reach_the_output_figure(tmp_path):
    print("checking that a large feedthrough of either sign leaves the output figure")
    for feedthrough in (0.05, -0.05):
        figures, _ = mixer_alone.measure(run_folder(tmp_path, feedthrough=feedthrough))
        assert figures["out_mv"] == pytest.approx(140.0, rel=2e-3)
        assert figures["feedthrough_mv"] == pytest.approx(50.0, rel=2e-3)


def test_output_and_feedthrough_are_not_exchanged(tmp_path):
    print("checking a small output beside a large feedthrough")
    figures, _ = mixer_alone.measure(run_folder(tmp_path, wanted=0.02, feedthrough=0.08))
    assert figures["out_mv"] == pytest.approx(20.0, rel=5e-3)
    assert figures["feedthrough_mv"] == pytest.approx(80.0, rel=2e-3)


def test_flat_output_fails(tmp_path):
    print("checking that a flat output fails")
    with pytest.raises(bench.MeasureError):
        mixer_alone.measure(run_folder(tmp_path, wanted=0.0, feedthrough=0.0))


def test_missing_raw_file_fails(tmp_path, capsys):
    print("checking that a run with no raw file fails")
    run_folder(tmp_path)
    (tmp_path / "mixer_alone.raw").unlink()
    assert bench.main(mixer_alone.measure, [str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path):
    print("checking that a raw file without a quad base fails")
    with pytest.raises(bench.MeasureError):
        mixer_alone.measure(run_folder(tmp_path, drop="v(xdut.qbn)"))


def test_missing_window_parameter_fails(tmp_path):
    print("checking that a deck without its window times fails")
    with pytest.raises(bench.MeasureError):
        mixer_alone.measure(run_folder(tmp_path, deck=DECK.replace(".param window_step", "* window_step")))


def test_garbled_raw_file_fails(tmp_path):
    print("checking that a cut raw file fails")
    run_folder(tmp_path)
    path = tmp_path / "mixer_alone.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(bench.MeasureError):
        mixer_alone.measure(tmp_path)
