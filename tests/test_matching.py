import math
from pathlib import Path

import klayout.db as kdb
import pytest

from opsizer import matching

ROOT = Path(__file__).resolve().parents[1]
ACTIV, GATPOLY = (1, 0), (5, 0)


def transistor(layout, name, fingers, width=2.0, length=1.0, pitch=2.0):
    """A cell with one Activ strip and a GatPoly finger every pitch, the first one centred on x = 0."""
    cell = layout.create_cell(name)
    um = 1000
    cell.shapes(layout.layer(*ACTIV)).insert(kdb.Box(-um, 0, int((fingers - 1) * pitch * um + um), int(width * um)))
    for index in range(fingers):
        x = index * pitch
        cell.shapes(layout.layer(*GATPOLY)).insert(kdb.Box(int((x - length / 2) * um), -300, int((x + length / 2) * um), int(width * um + 300)))
    return cell


def write(tmp_path, placements, stray=None):
    """placements: (cell fingers, x, y, devices or None, mirrored); stray: (x, y) of a gate with no instance."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for index, (count, x, y, devices, flipped) in enumerate(placements):
        cell = transistor(layout, f"t{index}", count)
        trans = kdb.Trans(kdb.Trans.M90 if flipped else kdb.Trans.R0, kdb.Vector(int(x * 1000), int(y * 1000)))
        array = kdb.CellInstArray(cell.cell_index(), trans)
        if devices is None:
            top.insert(array)
        else:
            top.insert(array, layout.properties_id([(matching.DEVICES_PROPERTY, ",".join(devices))]))
    if stray:
        cell = transistor(layout, "stray", 1)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(kdb.Vector(int(stray[0] * 1000), int(stray[1] * 1000)))))
    path = tmp_path / "layout.gds"
    layout.write(str(path))
    return path


def test_centroids_by_hand(tmp_path):
    # fingers at x = 10, 12, 14, 16 (gates 1 um x 2 um over Activ), ABBA, and one more A finger at x = 40, y = 5
    path = write(tmp_path, [(4, 10, 0, ["A", "B", "B", "A"], False), (1, 40, 5, ["A"], False)])
    found = matching.gate_centroids(path)
    # A: gates at (10, 1), (16, 1), (40, 6), each 2 um^2; B: (12, 1), (14, 1)
    assert found["A"] == pytest.approx(((10 + 16 + 40) / 3, (1 + 1 + 6) / 3, 6.0))
    assert found["B"] == pytest.approx((13.0, 1.0, 4.0))


def test_mirrored_instance_reverses_its_devices(tmp_path):
    # Mirrored about the y axis, the first finger of the list lands on the right.
    path = write(tmp_path, [(2, 20, 0, ["A", "B"], True)])
    found = matching.gate_centroids(path)
    assert found["A"][0] == pytest.approx(20.0)
    assert found["B"][0] == pytest.approx(18.0)


@pytest.mark.parametrize("apart, good", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("a_first", [True, False])
def test_centroid_bound(tmp_path, apart, good, a_first):
    x_a, x_b = (0.0, apart) if a_first else (apart, 0.0)
    path = write(tmp_path, [(1, x_a, 0, ["A"], False), (1, x_b, 0, ["B"], False)])
    lines, misses = matching.placement(path, [("A", "B")])
    assert (misses == []) == good, lines


def test_bound_in_y(tmp_path):
    path = write(tmp_path, [(1, 0, 0, ["A"], False), (1, 0, 1.01, ["B"], False)])
    _, misses = matching.placement(path, [("A", "B")])
    assert misses


def test_missing_device_fails(tmp_path):
    path = write(tmp_path, [(2, 0, 0, ["A", "A"], False)])
    with pytest.raises(matching.MatchingError, match="no gates of B"):
        matching.placement(path, [("A", "B")])


def test_gate_without_device_fails(tmp_path):
    path = write(tmp_path, [(1, 0, 0, ["A"], False), (1, 5, 0, ["B"], False)], stray=(20, 0))
    with pytest.raises(matching.MatchingError, match="belong to no named device"):
        matching.placement(path, [("A", "B")])


def test_wrong_name_count_fails(tmp_path):
    path = write(tmp_path, [(2, 0, 0, ["A"], False)])
    with pytest.raises(matching.MatchingError, match="has 2 gates and names 1"):
        matching.gate_centroids(path)


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(matching.MatchingError, match="no such GDS"):
        matching.placement(tmp_path / "none.gds", [("A", "B")])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream at all")
    with pytest.raises(matching.MatchingError, match="not a GDS"):
        matching.placement(garbled, [("A", "B")])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(write(tmp_path, [(1, 0, 0, ["A"], False)]).read_bytes()[:60])
    with pytest.raises(matching.MatchingError):
        matching.placement(cut, [("A", "B")])


# wiring

NETLIST = """* extracted
.subckt opamp1 inp inn vss
X1 a inp vss vss sg13_hv_nmos w=1u l=1u
Cw1 inp vss 10f
Cw2 inp__a_1 inp 4f
Cw3 inp__a_1 inn 2e-15
Cw4 inn vss {inn}
Rw1 inp inp__a_1 12
.ends
"""


def netlist(tmp_path, inn="10f", text=NETLIST):
    path = tmp_path / "opamp1.spice"
    path.write_text(text.format(inn=inn))
    return path


def test_wiring_by_hand(tmp_path):
    # inp: 10 fF to vss and 2 fF to inn; the 4 fF between two pieces of inp is no wiring load
    totals = matching.wiring_capacitance(netlist(tmp_path, "10f"))
    assert totals["inp"] == pytest.approx(12.0)
    assert totals["inn"] == pytest.approx(12.0)
    assert totals["vss"] == pytest.approx(20.0)


@pytest.mark.parametrize("inn, good", [("10.9f", True), ("11.1f", False), ("9.1f", True), ("8.9f", False)])
def test_absolute_bound(tmp_path, inn, good):
    # inp holds 12 fF and inn 2 fF + the value, so 1 fF is the larger bound here
    _, misses = matching.symmetry(netlist(tmp_path, inn), [("inp", "inn")])
    assert (misses == []) == good


@pytest.mark.parametrize("order", [("inp", "inn"), ("inn", "inp")])
@pytest.mark.parametrize("inn, good", [("110f", True), ("110.4f", False)])
def test_relative_bound(tmp_path, order, inn, good):
    # inp 110 fF against inn 2 fF + the value (112 or 112.4 fF): 2% of the larger, 2.24 or 2.25 fF, is the bound
    text = NETLIST.replace("Cw1 inp vss 10f", "Cw1 inp vss 108f")
    _, misses = matching.symmetry(netlist(tmp_path, inn, text), [order])
    assert (misses == []) == good


def test_missing_net_fails(tmp_path):
    with pytest.raises(matching.MatchingError, match="no wiring capacitance on outp"):
        matching.symmetry(netlist(tmp_path), [("outp", "outn")])


@pytest.mark.parametrize("line", ["Cw5 inp", "Cw5 inp vss ten", "Cw5 inp vss 1x", "Cw5 inp vss -1f", "Cw5 inp vss nan"])
def test_garbled_capacitor_fails(tmp_path, line):
    text = NETLIST.replace(".ends", line + "\n.ends")
    with pytest.raises(matching.MatchingError):
        matching.wiring_capacitance(netlist(tmp_path, text=text))


def test_missing_netlist_and_subcircuit_fail(tmp_path):
    with pytest.raises(matching.MatchingError, match="no such netlist"):
        matching.wiring_capacitance(tmp_path / "none.spice")
    with pytest.raises(matching.MatchingError, match="no subcircuit"):
        matching.wiring_capacitance(netlist(tmp_path, text=NETLIST.replace("opamp1", "other")))


def test_opamp1_layout_has_common_centroids():
    from opsizer.layout import opamp1
    gds = ROOT / "build" / "gds" / "opamp1.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make views first")
    lines, misses = matching.placement(gds, opamp1.MATCHED)
    assert misses == [], misses
    assert len(lines) == len(opamp1.MATCHED)


@pytest.mark.parametrize("apart, code", [(0.5, 0), (2.0, 1)])
def test_command_exit(tmp_path, monkeypatch, apart, code):
    from opsizer import cli
    from opsizer.layout import opamp1
    monkeypatch.setattr(opamp1, "MATCHED", [("A", "B")])
    path = write(tmp_path, [(1, 0, 0, ["A"], False), (1, apart, 0, ["B"], False)])
    assert cli.main(["placement", str(path)]) == code


def test_command_fails_on_missing_netlist(tmp_path):
    from opsizer import cli
    assert cli.main(["symmetry", str(tmp_path / "none.spice")]) == 1
