import os
from pathlib import Path

import klayout.db as kdb
import pytest

from opsizer import fingers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = (CASES / "fingers_pair.spice").read_text()
LAYOUT = (CASES / "fingers_pair_layout.spice").read_text()


def devices_reversed(text):
    """The device lines in the opposite order, every other line in place."""
    lines = text.splitlines()
    devices = iter([line for line in lines if line.startswith("X")][::-1])
    return "\n".join(next(devices) if line.startswith("X") else line for line in lines) + "\n"


def compare(layout, backwards):
    if backwards:
        return fingers.compare(devices_reversed(SCHEMATIC), devices_reversed(layout))
    return fingers.compare(SCHEMATIC, layout)


def changed(old, new):
    assert old in LAYOUT
    return LAYOUT.replace(old, new)


def box_gds(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "box.gds"
    layout.write(str(path))
    return path


# reading

def test_devices_expand_into_fingers():
    text = (".subckt cell a b vdd vss\n* bias\nXM a b vss vss sg13_hv_nmos w=6u l=0.5u ng=3 m=2\n"
            "XP a b vdd vdd sg13_hv_pmos w=4u\n+ l=1u\nXR a b vss rppd w=0.5u l=20u\n.ends cell\n")
    ports, found = fingers.read(text, "cell.spice")
    assert ports == ["a", "b", "vdd", "vss"]
    assert [finger.device for finger in found] == ["XM"] * 6 + ["XP", "XR"]
    assert all((finger.width, finger.length) == pytest.approx((2.0, 0.5)) for finger in found[:6])
    assert (found[6].width, found[6].length) == pytest.approx((4.0, 1.0))
    assert found[0].terminals == (("channel", "a"), ("gate", "b"), ("channel", "vss"), ("bulk", "vss"))
    assert found[7].terminals == (("end", "a"), ("end", "b"), ("bulk", "vss"))


def test_bare_numbers_are_metres():
    _, found = fingers.read("XM a b c d sg13_hv_nmos w=2e-6 l=500n\n", "cell.spice")
    assert (found[0].width, found[0].length) == pytest.approx((2.0, 0.5))


@pytest.mark.parametrize("line", ["XM a b vss sg13_hv_nmos w=2u l=1u", "XM a b vss vss sg13_hv_nmos l=1u",
                                  "XM a b vss vss sg13_hv_nmos w=two l=1u", "XM a b vss vss sg13_hv_nmos w=2u l=1u ng=0",
                                  "M1 a b vss vss nmos w=1u l=1u", "XQ a b c npn13G2 w=1u l=1u", ".include models.lib",
                                  "C1 a b 1f"])
def test_unparsed_line_fails(line):
    with pytest.raises(fingers.FingersError, match="cell.spice:2: unparsed line"):
        fingers.read(f"XB0 a b vss vss sg13_hv_nmos w=2u l=1u\n{line}\n", "cell.spice")


def test_dummies_and_parallel_fingers_group():
    _, found = fingers.read("XA a g s vss sg13_hv_nmos w=2u l=1u\nXB s g a vss sg13_hv_nmos w=2u l=1u\n"
                            "XD s s s vss sg13_hv_nmos w=2u l=1u\n", "layout")
    groups = fingers.groups(found)
    assert [group.names for group in groups] == [["XA", "XB"]]


# matching

@pytest.mark.parametrize("backwards", [False, True])
def test_hand_made_layout_matches(backwards):
    report, failures, devices = compare(LAYOUT, backwards)
    assert failures == [], report
    assert devices == 16
    assert any(set(line.split()[0].split("+")) == {"XC0", "XC1"} for line in report)


@pytest.mark.parametrize("backwards", [False, True])
def test_extra_finger_fails(backwards):
    layout = LAYOUT + "X28 a_100_200# ibias vss vss sg13_hv_nmos w=2u l=4u\n"
    report, failures, _ = compare(layout, backwards)
    assert failures == ["XT"]
    assert next(line for line in report if line.startswith("XT ")).endswith("netlist 2 x 2/4          layout 3 x 2/4          count differ")


@pytest.mark.parametrize("backwards", [False, True])
@pytest.mark.parametrize("width, good", [("2.004u", True), ("2.01u", False)])
def test_wider_finger_fails(backwards, width, good):
    layout = changed("X6 a_300_200# inp a_100_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
                     f"X6 a_300_200# inp a_100_200# vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w={width}")
    report, failures, _ = compare(layout, backwards)
    assert failures == ([] if good else ["XIP"]), report
    if not good:
        assert next(line for line in report if line.startswith("XIP ")).endswith("width differ")


@pytest.mark.parametrize("backwards", [False, True])
def test_split_twin_fails(backwards):
    # Only their own nets tell the twin branches apart, so the matcher picks which is which.
    layout = changed("X22 a_900_200# a_500_200# vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
                     "X22 a_900_200# a_500_200# vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u")
    layout += "X28 vdd a_500_200# a_900_200# vdd sg13_hv_pmos w=1u l=4u\n"
    report, failures, _ = compare(layout, backwards)
    assert len(failures) == 1 and failures[0] in ("XA1", "XD1"), report
    assert next(line for line in report if line.startswith(failures[0])).endswith("count and width differ")


@pytest.mark.parametrize("backwards", [False, True])
def test_twins_of_other_sizes_match(backwards):
    schematic = SCHEMATIC.replace("XD1 nd vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1", "XD1 nd vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=2")
    layout = changed("X20 a_700_200# a_500_200# vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
                     "X20 a_700_200# a_500_200# vdd vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u")
    layout += "X28 vdd a_500_200# a_700_200# vdd sg13_hv_pmos w=1u l=4u\n"
    if backwards:
        schematic, layout = devices_reversed(schematic), devices_reversed(layout)
    report, failures, _ = fingers.compare(schematic, layout)
    assert failures == [], report


@pytest.mark.parametrize("backwards", [False, True])
def test_longer_resistor_is_named(backwards):
    report, failures, _ = compare(changed("X25 a_1100_200# ibias vss rppd l=20u", "X25 a_1100_200# ibias vss rppd l=30u"), backwards)
    assert failures == ["XR1"], report
    assert next(line for line in report if line.startswith("XR1 ")).endswith("length differ")


@pytest.mark.parametrize("backwards", [False, True])
def test_unknown_finger_fails(backwards):
    report, failures, _ = compare(LAYOUT + "X28 out ibias vss vss sg13_hv_nmos w=2u l=8u\n", backwards)
    assert "X28" in failures
    assert "layout fingers X28 (sg13_hv_nmos 1 x 2/8) match no device" in report


def test_missing_pin_fails():
    report, failures, _ = fingers.compare(SCHEMATIC, LAYOUT.replace(" inn ", " a_1300_200# "))
    assert "inn" in failures and "the layout has no net inn" in report


# files and Magic

def test_garbled_extraction_fails():
    garbled = LAYOUT.replace("X18 out a_300_200# cap_cmim l=10u w=10u", "X18 out a_300_200# cap_cmim l=10u w=")
    with pytest.raises(fingers.FingersError, match="layout:20: unparsed line: X18"):
        fingers.compare(SCHEMATIC, garbled)
    with pytest.raises(fingers.FingersError, match="layout: no devices"):
        fingers.compare(SCHEMATIC, "* NGSPICE file created from flat.ext - technology: ihp-sg13g2\n")


def test_missing_files_fail(tmp_path, capsys):
    netlist = CASES / "fingers_pair.spice"
    assert fingers.main([str(netlist), str(tmp_path / "none.gds")]) == 1
    assert f"{tmp_path / 'none.gds'}: no such GDS" in capsys.readouterr().err
    assert fingers.main([str(tmp_path / "none.spice"), str(box_gds(tmp_path))]) == 1
    assert f"{tmp_path / 'none.spice'}: unreadable netlist" in capsys.readouterr().err
    (tmp_path / "junk.gds").write_bytes(b"not a stream")
    assert fingers.main([str(netlist), str(tmp_path / "junk.gds")]) == 1
    assert "junk.gds: unreadable GDS" in capsys.readouterr().err


def test_magic_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(fingers.FingersError, match="magic is not installed"):
        fingers.extract(box_gds(tmp_path), "top")


def test_magic_crash_fails(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "magic").write_text("#!/bin/sh\nkill -SEGV $$\n")
    (bin_folder / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(fingers.FingersError, match="Magic wrote no netlist"):
        fingers.extract(box_gds(tmp_path), "top")


def test_magic_timeout_and_empty_netlist_fail(tmp_path):
    gds = box_gds(tmp_path)
    with pytest.raises(fingers.FingersError, match="Magic took more than 0.01 s"):
        fingers.extract(gds, "top", seconds=0.01)
    with pytest.raises(fingers.FingersError, match="extracted: no devices"):
        fingers.check(CASES / "fingers_pair.spice", gds)


def test_opamp1_fingers_match_the_layout():
    netlist, gds = ROOT / "build" / "cells" / "opamp1.spice", ROOT / "build" / "gds" / "opamp1.gds"
    missing = [str(path) for path in (netlist, gds) if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make views first")
    assert fingers.main([str(netlist), str(gds)]) == 0


# one device of the real design drawn otherwise in the netlist, the GDS unchanged
@pytest.mark.parametrize("old, new, named", [
    ("XE3 eref eref vdd vdd sg13_hv_pmos w=4u l=4u ng=2", "XE3 eref eref vdd vdd sg13_hv_pmos w=4u l=4u ng=1", "XE3"),
    ("XT tail ibias vss vss sg13_hv_nmos w=2u l=4u ng=2 m=14", "XT tail ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 m=14", "XT"),
    ("XFN pn cmfb_in vdd vdd sg13_hv_pmos w=4u l=4u ng=2 m=8", "XFN pn cmfb_in vdd vdd sg13_hv_pmos w=4u l=4u ng=2 m=7", "XFN"),
])
def test_opamp1_with_one_device_changed_fails(tmp_path, old, new, named):
    netlist, gds = ROOT / "build" / "cells" / "opamp1.spice", ROOT / "build" / "gds" / "opamp1.gds"
    if not (netlist.is_file() and gds.is_file()):
        pytest.fail("build/cells/opamp1.spice or build/gds/opamp1.gds missing: run make views first")
    text = netlist.read_text()
    assert old in text
    changed = tmp_path / "opamp1.spice"
    changed.write_text(text.replace(old, new))
    _, failures, _ = fingers.check(changed, gds)
    assert failures == [named]
