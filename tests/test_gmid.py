import os
import shutil
import subprocess
from pathlib import Path

import pytest

from opsizer import gmid

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
LIMITS = ROOT / "signoff" / "opamp1.limits.toml"


def table(device="nmos", corner="tt", temp=27.0):
    return gmid.Table.load(TABLES, device, corner, temp)


def direct(device, length, vgs, vds, vsb, tmp_path):
    """One ngspice operating point of a 10 um device, for comparison with the table."""
    sign = 1 if device == "nmos" else -1
    name = gmid.DEVICES[device]
    deck = "\n".join([
        f"* direct operating point of {name}",
        f".lib {gmid._models()}/models/cornerMOShv.lib mos_tt", ".temp 27",
        f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}", f"vb b 0 {-sign * vsb}",
        f"xm d g 0 b {name} w=10u l={length}u ng=1",
        ".control", "op", *(f"print @n.xm.n{name}[{q}]" for q in ("ids", "gm", "gds")), ".endc", ".end", ""])
    text = gmid._ngspice(deck, tmp_path)
    return {q: abs(gmid._printed(text, f"[{q}]")) / 10 for q in ("ids", "gm", "gds")}


def test_nine_points():
    found = gmid.points(LIMITS)
    assert len(found) == 9
    assert {(corner, temp) for corner, _, temp in found} == {(c, t) for c in ("tt", "ss", "ff") for t in (0.0, 27.0, 85.0)}


@pytest.mark.parametrize("device, point", [
    ("nmos", (1.25, 0.7125, 1.03, 0.225)),
    ("nmos", (2.5, 0.85, 0.5, 0.8)),
    ("pmos", (1.25, 0.8125, 0.77, 0.225)),
    ("pmos", (5.0, 1.1125, 1.33, 0.0)),
])
def test_lookup_between_grid_points(tmp_path, device, point):
    looked = table(device).point(*point)
    simulated = direct(device, *point, tmp_path)
    for quantity in ("ids", "gm", "gds"):
        assert looked[quantity] == pytest.approx(simulated[quantity], rel=0.04), quantity


def test_gmid_inverse():
    nmos = table()
    vgs = nmos.vgs_for_gmid(2.0, 15.0, 0.6, 0.8)
    values = nmos.point(2.0, vgs, 0.6, 0.8)
    assert values["gm"] / values["ids"] == pytest.approx(15.0, rel=1e-3)


@pytest.mark.parametrize("point", [(0.45, 0.7, 1.0, 0.0), (1.0, 3.35, 1.0, 0.0), (1.0, 0.7, 0.04, 0.0),
                                   (1.0, 0.7, 1.0, 1.51), (81.0, 0.7, 1.0, 0.0)])
def test_off_grid_fails(point):
    with pytest.raises(gmid.TableError, match="off the table"):
        table().point(*point)


def test_unreachable_gmid_fails():
    with pytest.raises(gmid.TableError):
        table().vgs_for_gmid(1.0, 60.0, 1.0, 0.0)


def test_noise_off_grid_fails():
    with pytest.raises(gmid.TableError):
        table().noise_at(0.4, 10.0)
    with pytest.raises(gmid.TableError):
        table().noise_at(2.0, 25.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no gm/ID table"):
        gmid.Table.load(tmp_path, "nmos", "tt", 27.0)


def test_table_of_another_corner_fails(tmp_path):
    (tmp_path / "nmos").mkdir()
    shutil.copy(TABLES / "nmos" / gmid.table_name("tt", 27.0), tmp_path / "nmos" / gmid.table_name("ss", 85.0))
    with pytest.raises(gmid.TableError, match="not nmos at ss"):
        gmid.Table.load(tmp_path, "nmos", "ss", 85.0)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "nmos").mkdir()
    (tmp_path / "nmos" / gmid.table_name("tt", 27.0)).write_text("not a table")
    with pytest.raises(gmid.TableError, match="unreadable"):
        gmid.Table.load(tmp_path, "nmos", "tt", 27.0)


def test_garbled_limits_fail(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]\nname = ")
    with pytest.raises(gmid.TableError):
        gmid.points(bad)
