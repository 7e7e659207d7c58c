import math
import shutil
from itertools import product
from pathlib import Path

import pytest

from opsizer import characterise, gmid

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "standin_opamp1.spice"
CELL = ROOT / "build" / "cells" / "opamp1.spice"


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    # the machine's default PDK is another kit
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def run(tmp_path, netlist, *points):
    out = tmp_path / "values.csv"
    status = characterise.main([str(netlist), str(out), "--points", *points, "--work", str(tmp_path / "runs")])
    return status, out


def test_values_round_trip(tmp_path):
    chosen = characterise.choose(characterise.points(), ["tt:27", "ff:0"])
    values = {(row, point.where): 1.5 + n / 7 for n, (row, point) in enumerate(product(characterise.ROWS, chosen))}
    path = characterise.write_values(tmp_path / "values.csv", values, chosen)

    lines = path.read_text().splitlines()
    assert lines[0] == "row,where,value,unit,netlist"
    assert lines[1] == "slew_rise,tt temp=27,1.5000,V/us,layout"
    assert characterise.read_values(path) == pytest.approx(values, abs=1e-4)
    assert [entry.name for entry in tmp_path.iterdir()] == ["values.csv"]


def test_where_is_signoff_form():
    assert [point.where for point in characterise.points()] == [
        f"{corner} temp={temp}" for corner in ("tt", "ss", "ff") for temp in (0, 27, 85)]
    ss = characterise.choose(characterise.points(), ["ss:85"])[0]
    assert (ss.process, ss.res, ss.cap) == ("ss", "wcs", "wcs")


def test_unknown_point_fails(tmp_path, capsys):
    status, out = run(tmp_path, CELL, "tt:30")
    assert status == 1 and not out.exists()
    assert "no point tt:30" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    status, out = run(tmp_path, tmp_path / "absent.spice", "tt:27")
    assert status == 1 and not out.exists()
    assert "no such netlist" in capsys.readouterr().err


def test_silent_bench_fails(tmp_path, monkeypatch):
    gmid.choose_kit(characterise.LIMITS)
    monkeypatch.setattr(gmid, "_ngspice", lambda deck, folder: "")
    point = characterise.choose(characterise.points(), ["tt:27"])[0]
    with pytest.raises(characterise.CharacteriseError, match="step at tt temp=27: no slew_rise_v_per_us"):
        characterise.measure("step", STANDIN, point, tmp_path)


def test_standin_writes_no_values(tmp_path, capsys):
    # the stand-in's common mode is vcm itself, so the cm_bandwidth bench finds no corner
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    status, out = run(tmp_path, STANDIN, "tt:27")
    assert status == 1 and not out.exists()
    assert "cm_bandwidth at tt temp=27" in capsys.readouterr().err


def test_schematic_figures(tmp_path):
    if not CELL.is_file():
        pytest.fail(f"{CELL} is missing: run make netlist first")
    status, out = run(tmp_path, CELL, "tt:27")
    assert status == 0
    values = characterise.read_values(out)
    assert sorted(values) == sorted((row, "tt temp=27") for row in characterise.ROWS)
    for key, value in values.items():
        assert math.isfinite(value) and value > 0, key
