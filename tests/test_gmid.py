import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from opsizer import cli, gmid

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
LIMITS = ROOT / "signoff" / "opamp1.limits.toml"


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    # the machine's default PDK is another kit
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    gmid.choose_kit(LIMITS)


def table(device="nmos", corner="tt", temp=27.0):
    return gmid.Table.load(TABLES, device, corner, temp)


def direct(device, length, vgs, vds, vsb, tmp_path, width=10.0):
    """One ngspice operating point of a single-finger device, 10 um wide unless given, for comparison with the table."""
    sign = 1 if device == "nmos" else -1
    name = gmid.DEVICES[device]
    deck = "\n".join([
        f"* direct operating point of {name}",
        f".lib {gmid._models()}/models/cornerMOShv.lib mos_tt", ".temp 27",
        f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}", f"vb b 0 {-sign * vsb}",
        f"xm d g 0 b {name} w={width:g}u l={length}u ng=1",
        ".control", "op", *(f"print @n.xm.n{name}[{q}]" for q in ("ids", "gm", "gds")), ".endc", ".end", ""])
    text = gmid._ngspice(deck, tmp_path)
    return {q: abs(gmid._printed(text, f"[{q}]")) / width for q in ("ids", "gm", "gds")}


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


# a unit nMOS finger of the mirrors, and a pMOS load finger between two swept widths
@pytest.mark.parametrize("device, point, width", [
    ("nmos", (4.0, 0.85, 1.3, 0.0), 1.0),
    ("pmos", (4.0, 1.0, 0.45, 0.0), 2.0),
    ("pmos", (4.0, 1.0, 0.45, 0.0), 1.5),
    ("nmos", (8.0, 1.2, 1.5, 0.45), 2.0),
])
def test_lookup_of_narrow_fingers(tmp_path, device, point, width):
    looked = table(device).point(*point, finger=width)
    wide = table(device).point(*point)
    simulated = direct(device, *point, tmp_path, width)
    assert looked["ids"] == pytest.approx(simulated["ids"], rel=0.006)
    # without the correction the lookup misses by more than the correction leaves
    assert abs(wide["ids"] / simulated["ids"] - 1) > 2 * abs(looked["ids"] / simulated["ids"] - 1)
    for quantity in ("gm", "gds"):
        assert looked[quantity] == pytest.approx(simulated[quantity], rel=0.04), quantity


def test_current_inverse_of_narrow_fingers():
    pmos = table("pmos")
    vgs = pmos.vgs_for_current(4.0, 0.45, 0.0, 0.5e-6, 2.0)
    assert pmos.point(4.0, vgs, 0.45, 0.0, ("ids",), 2.0)["ids"] == pytest.approx(0.5e-6, rel=1e-6)
    assert vgs > pmos.vgs_for_current(4.0, 0.45, 0.0, 0.5e-6, 1.0)


def test_finger_off_the_table_fails():
    with pytest.raises(gmid.TableError, match="finger width = 0.4 lies off the table"):
        table().point(4.0, 0.85, 1.3, 0.0, finger=0.4)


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
    with pytest.raises(gmid.TableError, match="no gm/ID table .*tt_27.npz: build it with `opsizer gmid`"):
        gmid.Table.load(tmp_path, "nmos", "tt", 27.0)


def test_table_of_another_corner_fails(tmp_path):
    (tmp_path / "nmos").mkdir()
    shutil.copy(TABLES / "nmos" / gmid.table_name("tt", 27.0), tmp_path / "nmos" / gmid.table_name("ss", 85.0))
    with pytest.raises(gmid.TableError, match="ss_85.npz holds nmos at tt, 27 C, not nmos at ss, 85 C: rebuild it"):
        gmid.Table.load(tmp_path, "nmos", "ss", 85.0)


def bad_table(tmp_path, content):
    path = tmp_path / "nmos" / gmid.table_name("tt", 27.0)
    path.parent.mkdir()
    path.write_bytes(content)
    return path


def real_table():
    return (TABLES / "nmos" / gmid.table_name("tt", 27.0)).read_bytes()


@pytest.mark.parametrize("content", [
    lambda: b"not a table",
    lambda: real_table()[:1 << 20],
    lambda: real_table()[:len(real_table()) // 2] + b"x" * 100 + real_table()[len(real_table()) // 2 + 100:],
    lambda: b"",
])
def test_unreadable_table_names_its_file(tmp_path, content):
    path = bad_table(tmp_path, content())
    with pytest.raises(gmid.TableError) as error:
        gmid.Table.load(tmp_path, "nmos", "tt", 27.0)
    assert str(error.value).startswith(f"gm/ID table {path} is unreadable (")
    assert str(error.value).endswith("rebuild it with `opsizer gmid`")


def test_array_in_place_of_table_fails(tmp_path):
    path = tmp_path / "nmos" / gmid.table_name("tt", 27.0)
    path.parent.mkdir()
    with open(path, "wb") as file:
        np.save(file, np.zeros(3))
    with pytest.raises(gmid.TableError, match="is unreadable .*not an .npz archive"):
        gmid.Table.load(tmp_path, "nmos", "tt", 27.0)


def small_table(path, leave_out=(), **changes):
    """A table with the right names and axes whose columns are single values."""
    entries = {"device": "nmos", "corner": "tt", "process": "tt", "temp": 27.0, "lengths": gmid.LENGTHS,
               "vgs": gmid.VGS, "vds": gmid.VDS, "vsb": gmid.VSB, "noise_lengths": gmid.NOISE_LENGTHS,
               "noise_gmid": gmid.NOISE_GMID, "fingers": gmid.FINGERS, "finger_vgs": gmid.FINGER_VGS,
               "finger_vds": gmid.FINGER_VDS}
    entries.update({key: np.zeros(1) for key in gmid.TABLE_KEYS if key not in entries})
    entries.update(changes)
    path.parent.mkdir(exist_ok=True)
    with open(path, "wb") as file:
        np.savez(file, **{key: value for key, value in entries.items() if key not in leave_out})


@pytest.mark.parametrize("leave_out", [("q_gds",), ("noise_flicker",), ("process", "temp"), ("f_ids",), ("fingers",)])
def test_table_without_a_column_fails(tmp_path, leave_out):
    path = tmp_path / "nmos" / gmid.table_name("tt", 27.0)
    small_table(path, leave_out)
    with pytest.raises(gmid.TableError, match=f"{path} has no {', '.join(leave_out)}: rebuild it with `opsizer gmid`"):
        gmid.Table.load(tmp_path, "nmos", "tt", 27.0)


def on_grid(**changes):
    """Columns and noise points of the sweep's shape, with some entries replaced."""
    shape = (len(gmid.LENGTHS), len(gmid.VSB), len(gmid.VDS), len(gmid.VGS))
    noise = np.zeros((len(gmid.NOISE_LENGTHS), len(gmid.NOISE_GMID)))
    narrow = (len(gmid.FINGERS), len(gmid.LENGTHS), len(gmid.FINGER_VDS), len(gmid.FINGER_VGS))
    entries = {f"q_{name}": np.zeros(shape, np.float32) for name in gmid.QUANTITIES}
    entries |= {f"f_{name}": np.zeros(narrow, np.float32) for name in gmid.QUANTITIES}
    return entries | {"noise_gamma": noise, "noise_flicker": noise} | changes


@pytest.mark.parametrize("changes", [
    {"vgs": gmid.VGS[:-1]}, {"lengths": (0.4,) + gmid.LENGTHS[1:]}, {"noise_gmid": gmid.NOISE_GMID[:-1]},
    {"q_gm": np.zeros((len(gmid.LENGTHS), len(gmid.VSB), len(gmid.VDS), len(gmid.VGS) - 1))},
    {"noise_flicker": np.zeros((len(gmid.NOISE_LENGTHS), len(gmid.NOISE_GMID) + 1))},
    {"fingers": gmid.FINGERS[1:]},
    {"f_ids": np.zeros((len(gmid.FINGERS) - 1, len(gmid.LENGTHS), len(gmid.FINGER_VDS), len(gmid.FINGER_VGS)))},
])
def test_table_on_another_grid_fails(tmp_path, changes):
    path = tmp_path / "nmos" / gmid.table_name("tt", 27.0)
    small_table(path, **on_grid(**changes))
    with pytest.raises(gmid.TableError, match=f"{path} was swept on another grid: rebuild it with `opsizer gmid`"):
        gmid.Table.load(tmp_path, "nmos", "tt", 27.0)


def test_table_on_the_grid_loads(tmp_path):
    path = tmp_path / "nmos" / gmid.table_name("tt", 27.0)
    small_table(path, **on_grid())
    assert gmid.Table.load(tmp_path, "nmos", "tt", 27.0).process == "tt"


def test_garbled_limits_fail(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]\nname = ")
    with pytest.raises(gmid.TableError):
        gmid.points(bad)


def limits_with_kit(tmp_path, kit):
    limits = tmp_path / "opamp1.limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "ihp-sg13g2"', kit, 1))
    return limits


def test_kit_follows_the_limits_file(monkeypatch, tmp_path):
    monkeypatch.setattr(gmid, "_kit", None)
    with pytest.raises(gmid.TableError, match="no kit chosen"):
        gmid._models()
    assert gmid.choose_kit(LIMITS) == "ihp-sg13g2"
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert gmid._models() == root / "ihp-sg13g2" / "libs.tech" / "ngspice"


def test_kit_other_than_pdk_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(gmid.TableError, match="names kit ihp-sg13g2, but PDK is nokit"):
        gmid.choose_kit(LIMITS)


def test_kit_without_pdk_is_taken(monkeypatch):
    monkeypatch.delenv("PDK")
    assert gmid.choose_kit(LIMITS) == "ihp-sg13g2"


@pytest.mark.parametrize("line, message", [
    ('kit = "nokit"', "kit nokit is not installed under"), ('kit = "../nokit"', "is not the name of a kit"),
    ('kit = 3', "is not the name of a kit"), ("", "is not the name of a kit"),
])
def test_bad_kit_fails(monkeypatch, tmp_path, line, message):
    monkeypatch.delenv("PDK")
    chosen = gmid._kit
    with pytest.raises(gmid.TableError, match=message):
        gmid.choose_kit(limits_with_kit(tmp_path, line))
    assert gmid._kit == chosen


def test_kit_without_ngspice_models_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(gmid.TableError, match="has no libs.tech/ngspice/.spiceinit"):
        gmid.choose_kit(LIMITS)


def pretend_build(device, corner, process, temp, out_folder):
    # runs in a worker of the pool, which must have been handed the kit
    gmid._models()
    return Path(out_folder) / device / gmid.table_name(corner, temp)


def test_gmid_step_refuses_a_kit_not_installed(monkeypatch, tmp_path, capsys):
    # a check that lets the kit through must not start the real sweeps
    monkeypatch.setattr(gmid, "build", pretend_build)
    monkeypatch.setenv("PDK", "nokit")
    out = tmp_path / "gmid"
    assert cli.main(["gmid", str(limits_with_kit(tmp_path, 'kit = "nokit"')), str(out)]) == 1
    assert "kit nokit is not installed under" in capsys.readouterr().err
    assert not out.exists()


def test_gmid_step_refuses_a_kit_other_than_pdk(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(gmid, "build", pretend_build)
    monkeypatch.setenv("PDK", "nokit")
    out = tmp_path / "gmid"
    assert cli.main(["gmid", str(LIMITS), str(out)]) == 1
    assert "names kit ihp-sg13g2, but PDK is nokit" in capsys.readouterr().err
    assert not out.exists()


def test_gmid_step_prints_each_table_as_it_goes(monkeypatch, tmp_path, capsys):
    def tables(limits, out, jobs):
        yield Path(out) / "nmos" / "tt_27.npz", "nmos", "tt", 27.0
        assert capsys.readouterr().out == f"{tmp_path}/nmos/tt_27.npz: nmos at tt, 27 C\n"
        yield Path(out) / "pmos" / "ss_85.npz", "pmos", "ss", 85.0

    monkeypatch.setattr(gmid, "build_all", tables)
    assert cli.main(["gmid", str(LIMITS), str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"{tmp_path}/pmos/ss_85.npz: pmos at ss, 85 C\n"


def test_every_table_is_reported_once(monkeypatch, tmp_path):
    monkeypatch.setattr(gmid, "build", pretend_build)
    found = list(gmid.build_all(LIMITS, tmp_path, jobs=2))
    expected = {(tmp_path / device / gmid.table_name(corner, temp), device, corner, temp)
                for corner, _, temp in gmid.points(LIMITS) for device in gmid.DEVICES}
    assert len(found) == 18 and set(found) == expected
