"""Known answers of the finger merge of an extracted netlist."""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* cell, extracted by Magic
.subckt cell d g s
X0 d g s s sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u
X1 s g d s sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=1u
X2 d g s s sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=2u
Cw0 d s 1e-15
.ends cell""".split("\n")


def test_parallel_fingers_join_with_summed_sizes():
    print("checking that two parallel fingers join and a longer one stays")
    merged, fingers, devices = merge_fingers.merge(NETLIST)
    assert (fingers, devices) == (3, 2)
    first = next(line for line in merged if line.startswith("X0"))
    words = dict(word.split("=") for word in first.split()[6:])
    assert float(words["w"]) == pytest.approx(20e-6)
    assert words["ng"] == "2"
    assert float(words["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert float(words["as"]) == pytest.approx(3e-12 + 5e-12)
    assert float(words["ps"]) == pytest.approx(4e-6 + 6e-6)
    assert not any(line.startswith("X1") for line in merged)
    assert any(line.startswith("X2") and "l=2u" in line for line in merged)
    assert "Cw0 d s 1e-15" in merged


def test_unreadable_size_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 d g s s sg13_hv_nmos ad=big pd=2u as=3p ps=4u w=10u l=1u"])


def test_device_with_fingers_already_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 d g s s sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u ng=2"])


def test_missing_or_foreign_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    (tmp_path / "plain.txt").write_text("no netlist here\n")
    assert merge_fingers.main([str(tmp_path / "plain.txt"), str(tmp_path / "out.spice")]) == 1
