"""Known answers of the datasheet plots' readers, and drawings from small runs."""

import importlib.util
import os
import shutil

import numpy as np
import pytest

from measure import raw

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")

specification = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

TONES = {"tt": {1.3: (249.0, 60.1, 47.2), 0.5: (96.0, 61.0, 70.3), 1.0: (191.0, 60.5, 52.8)},
         "ss_cold": {0.5: (83.0, 59.0, 68.0), 1.3: (215.0, 58.7, 44.1)}}


def run_folder(tmp_path, values=None, divider="divider.spice", others=("mixer.spice", "lo_input.spice")):
    run = tmp_path / "datasheet_run"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    for netlist in (divider, *others):
        if netlist:
            (run / "netlists" / netlist).write_text("* block\n")
    if values:
        shutil.copy(os.path.join(CASES, values), run / "spec" / "values.csv")
    return run


def tone_run(tmp_path, tones=TONES, post=None):
    run = run_folder(tmp_path)
    for corner, points in tones.items():
        for peak, (wanted, image, third) in points.items():
            folder = run / "spec" / "tone" / f"{corner}_peak_{peak}"
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text(f"* run at {corner[:2]}, 3 V, 27 C\n.param peak={peak}\n.param tone=20meg\n"
                                           f".param common=1.5\n.param peak=1.3\n.param peak={peak}\n.end\n")
            (folder / "post.log").write_text(post or f"# note\nwanted_mv = {wanted}\nimage_dbc = {image}\n"
                                                     f"sideband3_dbc = {third}\nvce_max_v = 1.2\n")
    return run


# values.csv

def test_division_points_sorted_by_frequency(tmp_path):
    points = plots.division_points(plots.read_values(run_folder(tmp_path, "division_values.csv")))
    assert [frequency for frequency, _ in points["tt"]] == [0.5, 1.0, 1.52, 2.4, 3.2, 4.0, 5.0, 6.0]
    assert dict(points["ff_hot"])[6.0] == pytest.approx(3.5)
    assert dict(points["ss_cold"])[1.52] == pytest.approx(4.0001)


def test_mismatch_points_sorted_by_sample(tmp_path):
    series = plots.mismatch_points(plots.read_values(run_folder(tmp_path, "mismatch_values.csv")))
    assert series["image suppression"] == [(1.0, 50.0), (2.0, 41.5), (3.0, 60.0)]
    assert series["carrier leakage"] == [(1.0, 44.5), (2.0, 52.0), (3.0, 48.0)]


def test_place_with_parameters():
    assert plots.parse_where("ss_cold fin_ghz=0.5 lo_dbm=-6.0", "here") == ("ss_cold", {"fin_ghz": 0.5, "lo_dbm": -6.0})
    assert plots.parse_where("tt sample 7", "here") == ("tt", {"sample": 7.0})


def test_statistic_place_fails_when_selected(tmp_path):
    rows = plots.read_values(run_folder(tmp_path, "mismatch_values.csv"))
    with pytest.raises(plots.PlotError, match="sigma"):
        plots.select(rows, "quadrature_mismatch")


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no values file"):
        plots.read_values(run_folder(tmp_path))


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\ndivision,tt fin_ghz=0.5,four,,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ndivision,tt fin_ghz=0.5,4.0\n", "3 fields"),
    ("row,place,value,unit,netlist\ndivision,tt fin_ghz=0.5,4.0,,schematic\n", "header"),
    ("row,where,value,unit,netlist\n", "no rows"),
    ("row,where,value,unit,netlist\ndivision,tt fin_ghz=0.5,nan,,schematic\n", "not finite"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, text, message):
    run = run_folder(tmp_path)
    (run / "spec" / "values.csv").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(run)


def test_run_without_the_row_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no row division"):
        plots.division_points(plots.read_values(run_folder(tmp_path, "mismatch_values.csv")))


def test_garbled_place_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndivision,tt fin_ghz,4.0,,schematic\n")
    with pytest.raises(plots.PlotError, match="fin_ghz"):
        plots.division_points(plots.read_values(run))


# Source of the drawn blocks

@pytest.mark.parametrize("divider, others, source", [
    ("divider.spice", ("mixer.spice", "lo_input.spice"), "extracted divider, mixer, lo_input"),
    ("divider.spice", ("mixer.schematic.spice", "lo_input.spice"), "extracted divider, lo_input; schematic mixer"),
    ("divider.schematic.spice", ("mixer.schematic.spice", "lo_input.schematic.spice"), "schematic divider, mixer, lo_input")])
def test_drawn_source(tmp_path, divider, others, source):
    assert plots.source_line(run_folder(tmp_path, divider=divider, others=others)) == f"{source}, run datasheet_run"


def test_no_block_netlist_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no divider netlist"):
        plots.drawn_source(run_folder(tmp_path / "a", divider=None))
    with pytest.raises(plots.PlotError, match="no mixer netlist"):
        plots.drawn_source(run_folder(tmp_path / "b", others=("lo_input.spice",)))


# Tone runs

def test_tone_points_leave_out_other_common_modes(tmp_path):
    print("tone runs at a 1.4 V common mode beside the 1.5 V ones are left out of the curves")
    run = tone_run(tmp_path)
    folder = run / "spec" / "tone" / "tt_common_1.4_peak_1.3"
    folder.mkdir()
    (folder / "run.sp").write_text("* run at tt, 3 V, 27 C\n.param peak=1.3\n.param common=1.5\n.param common=1.4\n.end\n")
    (folder / "post.log").write_text("wanted_mv = 240\nimage_dbc = 59\nsideband3_dbc = 40\n")
    points = plots.tone_points(run)
    assert [peak for peak, _ in points["tt"]] == [0.5, 1.0, 1.3]
    assert dict(points["tt"])[1.3]["sideband3_dbc"] == pytest.approx(47.2)


def test_two_tone_runs_at_one_point_fail(tmp_path):
    run = tone_run(tmp_path)
    folder = run / "spec" / "tone" / "tt_peak_1.3_again"
    folder.mkdir()
    (folder / "run.sp").write_text("* run at tt, 3 V, 27 C\n.param peak=1.3\n.param common=1.5\n.end\n")
    (folder / "post.log").write_text("wanted_mv = 1\nimage_dbc = 2\nsideband3_dbc = 3\n")
    with pytest.raises(plots.PlotError, match="a second run"):
        plots.tone_points(run)


def test_tone_points_by_corner_and_peak(tmp_path):
    points = plots.tone_points(tone_run(tmp_path))
    assert [peak for peak, _ in points["tt"]] == [0.5, 1.0, 1.3]
    assert points["tt"][2][1] == {"wanted_mv": 249.0, "image_dbc": 60.1, "sideband3_dbc": 47.2}
    assert points["ss_cold"][0][1]["sideband3_dbc"] == pytest.approx(68.0)


def test_tone_without_a_figure_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="sideband3_dbc"):
        plots.tone_points(tone_run(tmp_path, post="wanted_mv = 191\nimage_dbc = 60\n"))


def test_garbled_tone_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.tone_points(tone_run(tmp_path, post="wanted_mv = 191\nmeasurement failed: no raw file\n"))


def test_folder_with_no_known_corner_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="names none of the corners"):
        plots.tone_points(tone_run(tmp_path, tones={"typical": {1.0: (191.0, 60.5, 52.8)}}))


def test_no_tone_runs_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no run folders"):
        plots.tone_points(run_folder(tmp_path))


# Ramp traces

def test_envelope_of_a_sine():
    time = np.linspace(0, 1e-6, 200001)
    value = 1.0 + 0.3 * np.sin(2 * np.pi * 380e6 * time)
    middle, lower, upper = plots.envelope(time, value, bins=100)
    assert len(middle) == 100
    assert np.all(upper == pytest.approx(1.3, abs=1e-3))
    assert np.all(lower == pytest.approx(0.7, abs=1e-3))


def test_ramp_without_raw_fails(tmp_path):
    run = run_folder(tmp_path)
    folder = run / "spec" / "ramp" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 3 V, 27 C\n.param ramp_time=1u\n")
    with pytest.raises(plots.PlotError, match="no raw file"):
        plots.ramp_traces(run)


# Drawings, which need matplotlib

def small_png(path):
    with open(path, "rb") as file:
        assert file.read(8) == b"\x89PNG\r\n\x1a\n"
    assert os.path.getsize(path) < 80 * 1024


def divider_runs(run, swings=None):
    for corner in ("tt", "ss_cold", "ff_hot"):
        for frequency, swing in (swings or {0.5: 0.29, 3.2: 0.28, 6.0: 0.21}).items():
            folder = run / "spec" / "divider" / f"{corner}_fin_ghz_{frequency}_lo_dbm_0.0"
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text(f"* run at {corner[:2]}, 3 V, 27 C\n.param fin_ghz={frequency}\n.param fin_ghz=1.52\n"
                                           f".param fin_ghz={frequency}\n.end\n")
            (folder / "post.log").write_text(f"ratio = 4\nswing_min_v = {swing}\n")
    return run


def test_divider_swings_by_frequency(tmp_path):
    run = divider_runs(run_folder(tmp_path), {6.0: 0.21, 0.5: 0.29, 3.2: 0.28})
    found = plots.run_points(run, "divider", "fin_ghz", ("swing_min_v",))
    assert [(frequency, values["swing_min_v"]) for frequency, values in found["ss_cold"]] == [(0.5, 0.29), (3.2, 0.28), (6.0, 0.21)]


def test_draw_division(tmp_path):
    path = tmp_path / "division.png"
    plots.draw_division(divider_runs(run_folder(tmp_path, "division_values.csv")), path)
    small_png(path)


def test_division_without_run_folders_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no run folders"):
        plots.draw_division(run_folder(tmp_path, "division_values.csv"), tmp_path / "division.png")


def test_draw_mismatch(tmp_path):
    path = tmp_path / "mismatch.png"
    plots.draw_mismatch(run_folder(tmp_path, "mismatch_values.csv"), path)
    small_png(path)


def test_draw_tone(tmp_path):
    path = tmp_path / "tone.png"
    plots.draw_tone(tone_run(tmp_path), path)
    small_png(path)


def test_draw_ramp(tmp_path):
    run = run_folder(tmp_path)
    folder = run / "spec" / "ramp" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 3 V, 27 C\n.param ramp_time=1u\n")
    time = np.linspace(0, 1.04e-6, 20001)
    supply = np.clip(time / 1e-6, 0, 1) * 3.0
    square = np.sign(np.sin(2 * np.pi * 380e6 * time))
    raw.write(folder / "ramp.raw", {"time": time, "v(vcc)": supply, "v(xdut.loip)": supply - 0.9 + 0.15 * square,
                                    "v(xdut.loin)": supply - 0.9 - 0.15 * square, "v(xdut.loqp)": supply - 0.9,
                                    "v(xdut.loqn)": supply - 0.9})
    path = tmp_path / "ramp.png"
    plots.draw_ramp(run, path)
    small_png(path)


def test_garbled_run_draws_nothing(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndivision,tt fin_ghz=0.5,x,,schematic\n")
    path = tmp_path / "division.png"
    assert plots.main(["division", str(run), str(path)]) == 1
    assert not path.exists()


def test_unknown_plot_is_refused(tmp_path):
    assert plots.main(["spectrum", str(tmp_path), str(tmp_path / "x.png")]) == 2
