"""Known answers of the LO-input-alone measurement."""

import numpy as np
import pytest

from measure import bench, lo_input_alone, raw

PERIOD = 2e-9
HALF_SWING = 0.25
DECK = "* lo input alone\nxq vcc ckp ckn 0 npn13G2 Nx=1\n.end\n"


def trapezoid(time, rises, falls, start=0.1e-9):
    """CKP - CKN: a clock of the given rising and falling slopes (V/s), one of each a period, cycling through the lists."""
    corners, values = [], []
    for period in range(int(time[-1] / PERIOD) + 1):
        begin = start + period * PERIOD
        rise = rises[period % len(rises)]
        fall = falls[period % len(falls)]
        corners += [begin, begin + 2 * HALF_SWING / rise, begin + PERIOD / 2, begin + PERIOD / 2 + 2 * HALF_SWING / fall]
        values += [-HALF_SWING, HALF_SWING, HALF_SWING, -HALF_SWING]
    return np.interp(time, corners, values)


def run_folder(path, rises=(8e9,), falls=(5e9,), swap=False, drop=None, flat=False):
    """A run folder with a clock of the given edges on CKP and CKN, and one npn13G2 from VCC to CKN."""
    time = np.arange(0, 20e-9, 1e-12)
    clock = np.zeros_like(time) if flat else trapezoid(time, rises, falls)
    if swap:
        clock = -clock
    vectors = {"time": time, "v(ckp)": 2.0 + clock / 2, "v(ckn)": 2.0 - clock / 2, "v(vcc)": np.full_like(time, 3.0)}
    if drop:
        del vectors[drop]
    raw.write(path / "lo_input_alone.raw", vectors)
    (path / "run.sp").write_text(DECK)
    (path / "run.log").write_text("Initial Transient Solution\n")
    return path


def test_known_edges(tmp_path):
    print("checking 8 V/ns rising and 5 V/ns falling edges and the collector-emitter figure")
    figures, _ = lo_input_alone.measure(run_folder(tmp_path))
    assert figures["edge_rise_v_per_ns"] == pytest.approx(8.0, rel=1e-3)
    assert figures["edge_fall_v_per_ns"] == pytest.approx(5.0, rel=1e-3)
    assert figures["edge_v_per_ns"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vce_max_v"] == pytest.approx(3.0 - 2.0 + HALF_SWING / 2, abs=1e-3)


def test_swapped_outputs_swap_the_edges(tmp_path):
    print("checking that CKP and CKN swapped turn each edge into the other")
    figures, _ = lo_input_alone.measure(run_folder(tmp_path, swap=True))
    assert figures["edge_rise_v_per_ns"] == pytest.approx(5.0, rel=1e-3)
    assert figures["edge_fall_v_per_ns"] == pytest.approx(8.0, rel=1e-3)
    assert figures["edge_v_per_ns"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(9e9, 6e9), (6e9, 9e9)])
def test_least_edge_in_either_direction(tmp_path, rise, fall):
    print(f"checking {rise * 1e-9:g} V/ns rising against {fall * 1e-9:g} V/ns falling")
    figures, _ = lo_input_alone.measure(run_folder(tmp_path, (rise,), (fall,)))
    assert figures["edge_v_per_ns"] == pytest.approx(6.0, rel=1e-3)


@pytest.mark.parametrize("rises", [(8e9, 8e9, 3e9, 8e9, 8e9, 8e9, 8e9, 8e9, 8e9, 8e9),
                                   (8e9, 8e9, 8e9, 8e9, 8e9, 8e9, 8e9, 8e9, 8e9, 3e9)])
def test_one_slow_edge_early_or_late(tmp_path, rises):
    print("checking that one slow rising edge sets the figure wherever it falls after the start")
    figures, _ = lo_input_alone.measure(run_folder(tmp_path, rises, (7e9,)))
    assert figures["edge_rise_v_per_ns"] == pytest.approx(3.0, rel=1e-3)
    assert figures["edge_v_per_ns"] == pytest.approx(3.0, rel=1e-3)


def test_slow_edge_before_the_start_is_ignored(tmp_path):
    print("checking that the first edge, before the bench has settled, is not counted")
    figures, _ = lo_input_alone.measure(run_folder(tmp_path, (1e9,) + (8e9,) * 9, (5e9,)))
    assert figures["edge_rise_v_per_ns"] == pytest.approx(8.0, rel=1e-3)


def test_flat_clock_fails(tmp_path):
    print("checking that a clock that never crosses zero fails")
    with pytest.raises(bench.MeasureError, match="crosses zero 0 times"):
        lo_input_alone.measure(run_folder(tmp_path, flat=True))


def test_missing_raw_file_fails(tmp_path, capsys):
    print("checking that a run with no raw file fails")
    run_folder(tmp_path)
    (tmp_path / "lo_input_alone.raw").unlink()
    assert bench.main(lo_input_alone.measure, [str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().err


def test_missing_clock_vector_fails(tmp_path):
    print("checking that a raw file without CKN fails")
    with pytest.raises(bench.MeasureError):
        lo_input_alone.measure(run_folder(tmp_path, drop="v(ckn)"))


def test_garbled_raw_file_fails(tmp_path):
    print("checking that a raw file cut short fails")
    run_folder(tmp_path)
    path = tmp_path / "lo_input_alone.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(bench.MeasureError):
        lo_input_alone.measure(tmp_path)
