"""Known answers of the control register's testbench and its bench script."""

import os
import shutil
import subprocess

import pytest

from measure import bench, ctrl_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ctrl")
FAULT = os.path.join(ROOT, "tests", "faults", "ctrl_lost_bit.patch")


def case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


def copy_of_sources(tmp_path):
    """The register and its testbench in a scratch project."""
    (tmp_path / "rtl").mkdir()
    for source in ctrl_bench.SOURCES:
        shutil.copy(os.path.join(ROOT, source), tmp_path / source)
    run = tmp_path / "run"
    run.mkdir()
    return str(run)


# Parser

def test_counts_of_a_passing_and_a_failing_log():
    print("counts of typed-in testbench logs")
    assert ctrl_bench.counts(case("tb_pass.log")) == {"checks": 3682, "failures": 0, "unknown_after_reset": 0}
    assert ctrl_bench.counts(case("tb_fail.log")) == {"checks": 3682, "failures": 2, "unknown_after_reset": 1}


@pytest.mark.parametrize("name, message", [
    ("tb_garbled.log", "garbled"),
    ("tb_missing.log", "did not print unknown_after_reset"),
    ("tb_twice.log", "failures twice"),
    ("tb_no_checks.log", "no check"),
])
def test_missing_or_garbled_counts_fail(name, message):
    print(f"{name} must fail")
    with pytest.raises(bench.MeasureError, match=message):
        ctrl_bench.counts(case(name))


def test_error_line_fails():
    print("a log with an error line must fail, though its counts are clean")
    with pytest.raises(bench.MeasureError, match="reported"):
        ctrl_bench.counts("ERROR: rtl/tb_islquad_ctrl.sv:12: a planted error\n" + case("tb_pass.log"))


def test_empty_log_fails():
    print("an empty log must fail")
    with pytest.raises(bench.MeasureError, match="did not print"):
        ctrl_bench.counts("")


# Testbench in Icarus

def test_register_passes_its_testbench(tmp_path):
    print("the register as committed: no failure and no unknown output")
    figures, notes = ctrl_bench.measure(copy_of_sources(tmp_path), str(tmp_path))
    assert figures["failures"] == 0 and figures["unknown_after_reset"] == 0, notes
    assert figures["checks"] > 3000


def test_planted_lost_bit_is_caught(tmp_path):
    print("the planted lost bit must give failures")
    run = copy_of_sources(tmp_path)
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", FAULT], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures, notes = ctrl_bench.measure(run, str(tmp_path))
    assert figures["failures"] > 0
    assert any("outputs" in note for note in notes)


def test_compile_error_fails(tmp_path):
    print("a register that does not compile must fail the bench")
    run = copy_of_sources(tmp_path)
    source = tmp_path / "rtl" / "islquad_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(bench.MeasureError, match="iverilog stopped"):
        ctrl_bench.measure(run, str(tmp_path))


def test_run_time_error_fails(tmp_path):
    print("an error that Icarus reports while running must fail the bench")
    run = copy_of_sources(tmp_path)
    source = tmp_path / "rtl" / "tb_islquad_ctrl.sv"
    source.write_text(source.read_text().replace('$display("checks = %0d", checks);',
                                                 '$error("a planted error"); $display("checks = %0d", checks);'))
    with pytest.raises(bench.MeasureError, match="reported 'ERROR"):
        ctrl_bench.measure(run, str(tmp_path))


def test_missing_source_fails(tmp_path):
    print("a missing testbench must fail the bench")
    run = copy_of_sources(tmp_path)
    os.remove(tmp_path / "rtl" / "tb_islquad_ctrl.sv")
    with pytest.raises(bench.MeasureError, match="iverilog stopped"):
        ctrl_bench.measure(run, str(tmp_path))


def test_check_option_exits_on_failures(tmp_path, monkeypatch, capsys):
    print("--check exits 1 on a failing testbench, and the counts are still printed")
    failing = {"checks": 10, "failures": 2, "unknown_after_reset": 0}
    monkeypatch.setattr(ctrl_bench, "measure", lambda place: (failing, []))
    assert ctrl_bench.main([str(tmp_path), "--check"]) == 1
    assert ctrl_bench.main([str(tmp_path)]) == 0
    assert "failures = 2" in capsys.readouterr().out


def test_no_run_folder_fails(monkeypatch):
    print("no folder and no SIGNOFF_DIR must fail")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl_bench.main([]) == 1
