import math
from pathlib import Path

import klayout.db as kdb
import pytest

from opsizer import cli, guardring

REPO = Path(__file__).resolve().parent.parent
OPAMP_GDS = REPO / "build" / "gds" / "opamp1.gds"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)

# toy ring in um: inner edge of the Activ ring, ring width, contact size
INNER = (-2.0, -2.0, 7.0, 7.0)
WIDTH = 0.6
CONTACT = 0.16

# ring layer and how far its edges sit out from the Activ ring
RING = {ACTIV: 0.0, PSD: 0.1, METAL1: -0.05}


def arms(grow):
    left, bottom, right, top = INNER
    outer = (left - WIDTH - grow, bottom - WIDTH - grow, right + WIDTH + grow, top + WIDTH + grow)
    inner = (left + grow, bottom + grow, right - grow, top - grow)
    return {
        "left": kdb.DBox(outer[0], outer[1], inner[0], outer[3]),
        "right": kdb.DBox(inner[2], outer[1], outer[2], outer[3]),
        "bottom": kdb.DBox(outer[0], outer[1], outer[2], inner[1]),
        "top": kdb.DBox(outer[0], inner[3], outer[2], outer[3]),
    }


def contact_centres(side, pitch):
    left, bottom, right, top = INNER
    middle = WIDTH / 2
    if side in ("left", "right"):
        start, end = bottom, top
    else:
        start, end = left, right

    # centred on the side, so both end gaps are below half a pitch
    count = math.floor((end - start) / pitch) + 1
    first = start + (end - start - (count - 1) * pitch) / 2
    along = [round(first + number * pitch, 3) for number in range(count)]

    across = {"left": left - middle, "right": right + middle, "bottom": bottom - middle, "top": top + middle}[side]
    if side in ("left", "right"):
        return [(across, position) for position in along]
    return [(position, across) for position in along]


def write_gds(path, gap=None, bare_side=None, pitches=None, ring_in_cell=True, pair_name="input_pair", angle=0.0):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("opamp1")
    pair = layout.create_cell(pair_name)
    layer = {spec: layout.layer(*spec) for spec in (ACTIV, GATPOLY, CONT, METAL1, PSD)}

    # devices: two diffusions with two gates each
    for x in (0.0, 3.0):
        pair.shapes(layer[ACTIV]).insert(kdb.DBox(x, 0.0, x + 2.0, 4.0))
        for gate in (0.5, 1.3):
            pair.shapes(layer[GATPOLY]).insert(kdb.DBox(x + gate, -0.3, x + gate + 0.2, 4.3))

    placement = kdb.DCplxTrans(1.0, angle, False, 40.0, 25.0)
    top.insert(kdb.DCellInstArray(pair.cell_index(), placement))
    if ring_in_cell:
        target, shift = pair, kdb.DCplxTrans()
    else:
        target, shift = top, placement

    # ring as four overlapping rectangles, with an optional 0.2 um cut in the left arm
    for spec, grow in RING.items():
        for side, box in arms(grow).items():
            if spec == gap and side == "left":
                middle = box.center().y
                pieces = [kdb.DBox(box.left, box.bottom, box.right, middle - 0.1),
                          kdb.DBox(box.left, middle + 0.1, box.right, box.top)]
            else:
                pieces = [box]
            for piece in pieces:
                target.shapes(layer[spec]).insert(piece.transformed(shift))

    # contacts on the centre line of every arm
    for side in ("left", "right", "bottom", "top"):
        if side == bare_side:
            continue
        pitch = (pitches or {}).get(side, 0.36)
        for x, y in contact_centres(side, pitch):
            square = kdb.DBox(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            target.shapes(layer[CONT]).insert(square.transformed(shift))

    layout.write(str(path))
    return path


@pytest.mark.parametrize("angle", [0.0, 90.0])
@pytest.mark.parametrize("ring_in_cell", [True, False])
def test_clean_ring_passes(tmp_path, ring_in_cell, angle):
    lines = guardring.report(write_gds(tmp_path / "clean.gds", ring_in_cell=ring_in_cell, angle=angle))
    text = "\n".join(lines)
    for name in ("Activ", "pSD", "Metal1"):
        assert f"{name:7} ring closed" in text
    for side in ("left", "right", "bottom", "top"):
        assert f"{side:7} side" in text


@pytest.mark.parametrize("layer, name", [(ACTIV, "Activ"), (PSD, "pSD"), (METAL1, "Metal1")])
@pytest.mark.parametrize("ring_in_cell", [True, False])
def test_gap_in_one_layer_fails(tmp_path, layer, name, ring_in_cell):
    path = write_gds(tmp_path / "gap.gds", gap=layer, ring_in_cell=ring_in_cell, angle=90.0)
    with pytest.raises(guardring.GuardRingError, match=f"no closed {name} ring"):
        guardring.report(path)


def test_side_without_contacts_fails(tmp_path):
    path = write_gds(tmp_path / "bare.gds", bare_side="top")
    with pytest.raises(guardring.GuardRingError, match="no contacts on the top side"):
        guardring.report(path)


def test_sparse_contacts_fail(tmp_path):
    pitch = guardring.MAX_PITCH_UM + 0.05
    path = write_gds(tmp_path / "sparse.gds", pitches={"right": pitch})
    with pytest.raises(guardring.GuardRingError, match="right side has a 2.050 um gap"):
        guardring.report(path)


def test_contacts_just_under_pitch_pass(tmp_path):
    pitch = guardring.MAX_PITCH_UM - 0.05
    lines = guardring.report(write_gds(tmp_path / "dense.gds", pitches={"right": pitch}))
    assert any("right   side" in line and "largest gap 1.950 um" in line for line in lines)


def test_pitch_limit_can_be_changed(tmp_path):
    path = write_gds(tmp_path / "clean.gds")
    with pytest.raises(guardring.GuardRingError, match="more than 0.3 um"):
        guardring.report(path, max_pitch_um=0.3)


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "renamed.gds", pair_name="diff_pair")
    with pytest.raises(guardring.GuardRingError, match="no cell named input_pair"):
        guardring.report(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(guardring.GuardRingError, match="no such GDS file"):
        guardring.report(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    with pytest.raises(guardring.GuardRingError, match="not a GDS stream"):
        guardring.report(path)


def test_command_exits_nonzero(tmp_path, capsys):
    assert cli.main(["guardring", str(write_gds(tmp_path / "bare.gds", bare_side="left"))]) == 1
    assert "no contacts on the left side" in capsys.readouterr().err
    assert cli.main(["guardring", str(write_gds(tmp_path / "clean.gds"))]) == 0


# The layout is built before the tests in CI, so a missing file is a failure.
def test_opamp1_layout():
    assert OPAMP_GDS.is_file(), f"{OPAMP_GDS} is missing, run make layout first"
    guardring.report(OPAMP_GDS)
