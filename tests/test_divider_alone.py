"""Known answers of the divider-alone measurement."""

import numpy as np
import pytest

from measure import bench, divider_alone, raw

F_CLOCK = 3.2e9
DECK = "* divider alone\nxq vcc ckp loip 0 npn13G2 Nx=1\n.end\n"


def run_folder(path, i_ratio=4.0, q_ratio=4.0, drop=None):
    """A run folder with a clock, I and Q outputs that divide by the given ratios, and one npn13G2."""
    time = np.arange(0, 30e-9, 2e-12)
    clock = 0.13 * np.tanh(5 * np.sin(2 * np.pi * F_CLOCK * time))
    i_out = 0.15 * np.tanh(20 * np.sin(2 * np.pi * F_CLOCK / i_ratio * time + 0.3))
    q_out = 0.15 * np.tanh(20 * np.sin(2 * np.pi * F_CLOCK / q_ratio * time - 0.5 * np.pi / q_ratio * 4 + 0.3))
    vectors = {"time": time, "v(ckp)": 2.0 + clock, "v(ckn)": 2.0 - clock,
               "v(loip)": 1.8 + i_out, "v(loin)": 1.8 - i_out, "v(loqp)": 1.8 + q_out, "v(loqn)": 1.8 - q_out,
               "v(vcc)": np.full_like(time, 3.0)}
    if drop:
        del vectors[drop]
    raw.write(path / "divider_alone.raw", vectors)
    (path / "run.sp").write_text(DECK)
    (path / "run.log").write_text("Initial Transient Solution\n")
    return path


def test_divide_by_four_known(tmp_path):
    print("checking division by four and the collector-emitter figure")
    figures, _ = divider_alone.measure(run_folder(tmp_path))
    assert figures["ratio"] == pytest.approx(4.0, abs=1e-3)
    assert figures["ratio_i"] == pytest.approx(4.0, abs=1e-3)
    assert figures["ratio_q"] == pytest.approx(4.0, abs=1e-3)
    assert figures["vce_max_v"] == pytest.approx(3.0 - 1.8 + 0.15, abs=1e-3)


@pytest.mark.parametrize("i_ratio, q_ratio", [(2.0, 4.0), (4.0, 2.0)])
def test_divide_by_two_on_either_output_is_reported(tmp_path, i_ratio, q_ratio):
    print(f"checking I at {i_ratio:g} and Q at {q_ratio:g}")
    figures, _ = divider_alone.measure(run_folder(tmp_path, i_ratio, q_ratio))
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-3)


def test_worst_ratio_in_either_order():
    assert divider_alone.worst_ratio([4.0, 3.5]) == 3.5
    assert divider_alone.worst_ratio([4.6, 4.0]) == 4.6


def test_missing_raw_file_fails(tmp_path, capsys):
    print("checking that a run with no raw file fails")
    run_folder(tmp_path)
    (tmp_path / "divider_alone.raw").unlink()
    assert bench.main(divider_alone.measure, [str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().err


def test_missing_output_vector_fails(tmp_path):
    print("checking that a raw file without the Q output fails")
    with pytest.raises(bench.MeasureError):
        divider_alone.measure(run_folder(tmp_path, drop="v(loqp)"))


def test_garbled_raw_file_fails(tmp_path):
    run_folder(tmp_path)
    path = tmp_path / "divider_alone.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(bench.MeasureError):
        divider_alone.measure(tmp_path)
