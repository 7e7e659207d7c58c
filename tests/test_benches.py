import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "standin_opamp1.spice"


def run_bench(bench, tmp_path, temp=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.temp {temp}\n.include {STANDIN}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            pass
    return figures


def test_noise_bench_reads_input_resistor(tmp_path):
    figures = run_bench("noise", tmp_path)
    kelvin = 27 + 273.15
    expected = math.sqrt(4 * 1.380649e-23 * kelvin * 10e3) * 1e9
    assert figures["vn_100k"] == pytest.approx(expected, rel=0.01)


def test_ac_bench_reads_gain_and_unity_frequency(tmp_path):
    figures = run_bench("ac", tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(100.0, abs=0.05)
    assert figures["ugb_mhz"] == pytest.approx(1e-3 / (2 * math.pi * 31.831e-12) / 1e6, rel=0.01)


def test_supply_bench_counts_reference(tmp_path):
    figures = run_bench("supply", tmp_path)
    assert figures["idd_ua"] == pytest.approx(3.3 / 33e3 * 1e6 + 2.0, rel=1e-3)
