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


SCHEMATIC = """* cell
.subckt cell d g s
xpair s g d s sg13_hv_nmos w=20u l=1u ng=2 ; drawn as two fingers
xlong1 d g s s sg13_hv_nmos w=5u l=2u
xlong2 d g s s sg13_hv_nmos w=5u l=2u
.ends cell
"""

TURNED = """* cell, extracted by Magic
.subckt cell d g s
X0 d g s s sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u
X1 s g d s sg13_hv_nmos ad=5p pd=6u as=2p ps=8u w=10u l=1u
X2 d g s s sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=2u
.ends cell""".split("\n")


def sizes(line):
    return {key: float(merge_fingers.value(word)) for key, word in (word.split("=") for word in line.split()[6:]) if key != "ng"}


def test_unique_device_takes_schematic_name_and_drain():
    print("checking that the one schematic device on its nets and length names the merged one")
    merged, _, _ = merge_fingers.merge(TURNED)
    named, given = merge_fingers.rename(merged, merge_fingers.schematic_devices(SCHEMATIC, "cell"))
    assert given == ["X0 as xpair"]
    line = next(line for line in named if line.startswith("Xpair"))
    assert line.split()[1:6] == ["s", "g", "d", "s", "sg13_hv_nmos"]
    found = sizes(line)
    assert found["ad"] == pytest.approx(3e-12 + 5e-12)
    assert found["as"] == pytest.approx(1e-12 + 2e-12)
    assert found["pd"] == pytest.approx(4e-6 + 6e-6)
    assert found["ps"] == pytest.approx(2e-6 + 8e-6)
    assert found["w"] == pytest.approx(20e-6)


def test_devices_shared_by_two_schematic_names_keep_theirs():
    print("checking that two schematic devices on one set of nets and length name nothing")
    merged, _, _ = merge_fingers.merge(TURNED)
    named, _ = merge_fingers.rename(merged, merge_fingers.schematic_devices(SCHEMATIC, "cell"))
    assert any(line.startswith("X2 d g s s") and "l=2u" in line for line in named)
    assert not any(line.lower().startswith(("xlong1", "xlong2")) for line in named)


def test_device_of_another_length_is_not_named():
    print("checking that the schematic's length must agree")
    schematic = SCHEMATIC.replace("w=20u l=1u", "w=20u l=1.2u")
    merged, _, _ = merge_fingers.merge(TURNED)
    named, given = merge_fingers.rename(merged, merge_fingers.schematic_devices(schematic, "cell"))
    assert given == []
    assert named == merged


def test_schematic_without_the_cell_fails():
    with pytest.raises(ValueError):
        merge_fingers.schematic_devices(SCHEMATIC.replace("cell", "other"), "cell")


def test_name_already_in_the_netlist_fails():
    clash = TURNED[:-1] + ["Xpair d g 0 s sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=5u", ".ends cell"]
    merged, _, _ = merge_fingers.merge(clash)
    with pytest.raises(ValueError):
        merge_fingers.rename(merged, merge_fingers.schematic_devices(SCHEMATIC, "cell"))


def test_missing_or_foreign_file_fails(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    with pytest.raises(OSError):
        merge_fingers.main([str(tmp_path / "none.spice"), str(schematic), str(tmp_path / "out.spice")])
    (tmp_path / "extracted.spice").write_text("\n".join(TURNED))
    with pytest.raises(OSError):
        merge_fingers.main([str(tmp_path / "extracted.spice"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    (tmp_path / "plain.txt").write_text("no netlist here\n")
    assert merge_fingers.main([str(tmp_path / "plain.txt"), str(schematic), str(tmp_path / "out.spice")]) == 1


BODIES = """* cell, extracted by Magic
.subckt cell a b gnd
X0 a b gnd rppd l=10u w=2u b=0
Cw0 a net_body 2e-16
Cw1 net_body gnd 5e-15
Cw2 net_body net_other 1e-16
Cw3 b net_other 3e-16
Cw4 a b 1e-15
Rfloat0 net_body 0 1e15
Rfloat1 net_other 0 1e15
.ends cell""".split("\n")


def test_floating_bodies_fold_into_ground():
    print("checking that wires coupled to a resistor body couple to ground instead")
    out, count, dropped = merge_fingers.ground_floating(BODIES)
    assert count == 2
    assert dropped == pytest.approx(5e-15 + 1e-16)
    assert "Cw0 a 0 2e-16" in out and "Cw3 b 0 3e-16" in out and "Cw4 a b 1e-15" in out
    assert not any(line.startswith(("Cw1", "Cw2", "Rfloat")) for line in out)
    assert "X0 a b gnd rppd l=10u w=2u b=0" in out


def test_a_netlist_without_bodies_is_unchanged():
    print("checking that a netlist with no floating net passes through")
    out, count, dropped = merge_fingers.ground_floating(NETLIST)
    assert (out, count, dropped) == (NETLIST, 0, 0.0)
