import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "build" / "cells" / "opamp1.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def make_range(tmp_path, cell):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return subprocess.run(["make", "-s", "input-range", "RANGE_POINTS=tt:typ:27", f"RANGE_CELL={cell}",
                           f"RANGE_DIR={tmp_path}"], cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"PDK": "ihp-sg13g2"})


def operating_point(tmp_path):
    """vgs and vdss of the input device, vdss of the tail and the cascode source at vcm, tt, 27 C."""
    shutil.copy(MODELS / ".spiceinit", tmp_path / ".spiceinit")
    probes = "@n.xdut.xip.nsg13_hv_nmos[vgs] @n.xdut.xip.nsg13_hv_nmos[vdss] @n.xdut.xt.nsg13_hv_nmos[vdss]"
    deck = "\n".join([
        "* operating point at vcm", f".lib {MODELS}/models/cornerMOShv.lib mos_tt", f".lib {MODELS}/models/cornerRES.lib res_typ",
        f".lib {MODELS}/models/cornerCAP.lib cap_typ", ".temp 27", f".include {CELL}",
        "Vdd vdd 0 3.3", "Vcm vcm 0 1.65", "Ib vdd ibias 2u", "Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1",
        "Rfp outp inn 1G", "Rfn outn inp 1G", f".include {ROOT / 'benches' / 'opamp1.nodeset'}",
        ".control", "op", f"print v(xdut.xp) {probes}", ".endc", ".end", ""])
    (tmp_path / "op.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    values = [float(value) for value in re.findall(r"(?m)^\S+\s*=\s*([-+0-9.eE]+)$", done.stdout)]
    assert len(values) == 4, done.stdout + done.stderr
    return dict(zip(("xp", "vgs", "pair_vdss", "tail_vdss"), values))


def test_range_agrees_with_hand_estimate(tmp_path):
    if not CELL.is_file():
        pytest.fail(f"{CELL} is missing: run make netlist first")
    done = make_range(tmp_path / "range", CELL)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {name: float(value) for name, value in re.findall(r"(\w+_v) = (\S+)", done.stdout)}

    # The tail leaves saturation when the input falls below vgs + vdss(tail), and the pair when
    # it rises above v(xp) + vgs - vdss(pair). The vgs at vcm leaves out the body effect, which
    # moves each edge by about 0.1 V.
    op = operating_point(tmp_path)
    assert found["icm_low_v"] == pytest.approx(op["vgs"] + op["tail_vdss"], abs=0.2)
    assert found["icm_high_v"] == pytest.approx(op["xp"] + op["vgs"] - op["pair_vdss"], abs=0.2)
    assert abs(found["output_cm_low_v"] - 1.65) < 0.05 and abs(found["output_cm_high_v"] - 1.65) < 0.05


def test_netlist_without_the_devices_fails(tmp_path):
    done = make_range(tmp_path / "range", ROOT / "tests" / "cases" / "standin_opamp1.spice")
    assert done.returncode != 0
    assert "no input range" in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = make_range(tmp_path / "range", tmp_path / "none.spice")
    assert done.returncode != 0
