import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "standin_opamp1.spice"
BOLTZMANN = 1.380649e-23


def simulate(bench, tmp_path, temp=27, standin=STANDIN, params=None):
    """The log of a bench run on a stand-in, with the stand-in's parameters set first."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    settings = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.temp {temp}\n{settings}.include {standin}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2", "ROOT": str(ROOT)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log

    # signoff voids a run with any of these lines
    assert not re.search(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b|error:)", log), log
    return done.stdout


def figures_of(log):
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            pass
    return figures


def run_bench(bench, tmp_path, temp=27, standin=STANDIN, params=None):
    return figures_of(simulate(bench, tmp_path, temp, standin, params))


def resistor_noise(ohms, celsius=27):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms) * 1e9


def test_noise_bench_reads_input_resistor(tmp_path):
    figures = run_bench("noise", tmp_path)
    for name in ("vn_10", "vn_1k", "vn_100k"):
        assert figures[name] == pytest.approx(resistor_noise(10e3), rel=0.01), name


def test_noise_bench_reads_each_frequency(tmp_path):
    # 10 kOhm shunted by a 1 kHz corner: flat at 10 Hz, 3 dB down at 1 kHz, 40 dB down at 100 kHz
    figures = run_bench("noise", tmp_path, standin=CASES / "standin_noise_shaped.spice")
    flat = resistor_noise(10e3)
    for name, hertz in (("vn_10", 10), ("vn_1k", 1e3), ("vn_100k", 100e3)):
        assert figures[name] == pytest.approx(flat / math.hypot(1, hertz / 1e3), rel=0.01), name


def test_ac_bench_reads_gain_and_unity_frequency(tmp_path):
    figures = run_bench("ac", tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(100.0, abs=0.05)
    assert figures["ugb_mhz"] == pytest.approx(1e-3 / (2 * math.pi * 31.831e-12) / 1e6, rel=0.01)


def test_supply_bench_counts_reference(tmp_path):
    figures = run_bench("supply", tmp_path)
    assert figures["idd_ua"] == pytest.approx(3.3 / 33e3 * 1e6 + 2.0, rel=1e-3)


@pytest.mark.parametrize("planted_mv", [2.5, -1.5])
def test_offset_bench_reads_planted_offset(tmp_path, planted_mv):
    figures = run_bench("offset", tmp_path, standin=CASES / "standin_offset.spice",
                        params={"standin_vos": f"{planted_mv}m"})
    assert figures["vos_mv"] == pytest.approx(planted_mv, rel=1e-3)


SWING_GRID = 0.5 / 64
SWING_POLE = math.hypot(1, 1 / 100)


def swing_edge(gain, clip):
    """|vod| where A (1 - (vod / V)^2) falls to 1e4 (80 dB)."""
    return clip * math.sqrt(1 - 1e4 / gain)


def swing_gain(gain, clip, drive):
    """The stand-in's gain at 1 Hz with vd at drive, from vod = V tanh(A (vd - vod) / V)."""
    low, high = 0.0, drive
    for _ in range(100):
        middle = (low + high) / 2
        if middle < clip * math.tanh(gain * (drive - middle) / clip):
            low = middle
        else:
            high = middle
    return gain * (1 - (low / clip) ** 2) / SWING_POLE


def swing_clip(gain, drive):
    """The clip that puts the 80 dB edge of the stand-in at this drive."""
    ratio = math.sqrt(1 - 1e4 * SWING_POLE / gain)
    return drive / (ratio + math.atanh(ratio) / gain)


def swing_runs(gain, high, low):
    """ac runs of the bench's search on the stand-in: one at zero, then each side in turn."""
    def level(value):
        return 20 * math.log10(value / 1e4) if value > 1e3 else -20

    runs, start, stride = 1, 2.75, 0.0625
    for clip in (high, low):
        held, lost, kept, lower = 0, 0, 0, 0
        upper = level(swing_gain(gain, clip, 0))
        drive = start
        while drive:
            value = swing_gain(gain, clip, drive)
            runs += 1
            if value >= 1e4:
                held, upper = drive, level(value)
                lower /= 2 if kept == 1 else 1
                kept = 1
            else:
                lost, lower = drive, level(value)
                upper /= 2 if kept == -1 else 1
                kept = -1
            if not lost:
                drive, stride = min(held + stride, 3.3) * (held < 3.3), 2 * stride
            else:
                estimate = held + (lost - held) * upper / (upper - lower)
                drive = math.floor(estimate / SWING_GRID) * SWING_GRID
                drive = min(max(drive, held + SWING_GRID), math.ceil(lost / SWING_GRID) * SWING_GRID - SWING_GRID)
                drive *= lost - held > SWING_GRID
        start, stride = max(held, SWING_GRID), SWING_GRID
    return runs


def swing(tmp_path, gain, high, low):
    params = {"standin_gain": gain, "standin_high": high, "standin_low": low}
    return simulate("swing", tmp_path, standin=CASES / "standin_swing.spice", params=params)


@pytest.mark.parametrize("high, low", [(2.2, 1.6), (1.6, 2.2), (3.3, 1.6)])
def test_swing_bench_reads_both_edges(tmp_path, high, low):
    figures = figures_of(swing(tmp_path, 1e5, high, low))

    # each edge is the last drive that kept 80 dB, at most 7.8 mV inside
    upper, lower = swing_edge(1e5, high), -swing_edge(1e5, low)
    assert upper - 0.01 < figures["vout_high_v"] < upper + 0.001
    assert lower - 0.001 < figures["vout_low_v"] < lower + 0.01
    assert figures["vout_pp_v"] == pytest.approx(figures["vout_high_v"] - figures["vout_low_v"], abs=2e-5)
    assert upper - lower - 0.02 < figures["vout_pp_v"] < upper - lower + 0.002


@pytest.mark.parametrize("past", [1e-3, -1e-3])
def test_swing_bench_keeps_the_grid_point_inside_the_edge(tmp_path, past):
    # edge 1 mV past or short of the grid point at 2.75 V
    clip = swing_clip(1e5, 2.75 + past)
    figures = figures_of(swing(tmp_path, 1e5, clip, clip))
    kept = 2.75 if past > 0 else 2.75 - SWING_GRID
    assert figures["vout_high_v"] == pytest.approx(kept, abs=2e-4)
    assert figures["vout_low_v"] == pytest.approx(-kept, abs=2e-4)
    assert figures["vout_high_v"] < kept


def test_swing_bench_run_count(tmp_path):
    # a symmetric edge near 2.77 V, as at the corners: the run at zero, 2.75 V, 2.8125 V and two grid points
    # around the estimate on the high side, the mirrored pair on the low side
    log = swing(tmp_path, 1e5, 2.92, 2.92)
    assert log.count("Doing analysis") == swing_runs(1e5, 2.92, 2.92) == 7


def test_swing_bench_run_count_off_the_guess(tmp_path):
    log = swing(tmp_path, 1e5, 2.2, 1.6)
    assert log.count("Doing analysis") == swing_runs(1e5, 2.2, 1.6)


def test_swing_bench_reads_a_narrow_range(tmp_path):
    figures = figures_of(swing(tmp_path, 1.05e4, 2, 2))
    edge = swing_edge(1.05e4, 2)
    assert edge - 0.01 < figures["vout_high_v"] < edge + 0.001
    assert -edge - 0.001 < figures["vout_low_v"] < -edge + 0.01


def test_swing_bench_prints_nothing_below_80_db(tmp_path):
    log = swing(tmp_path, 0.95e4, 2, 2)
    assert not {"vout_pp_v", "vout_high_v", "vout_low_v"} & set(figures_of(log))
    assert "the gain at zero output is below 80 dB" in log


def test_swing_bench_prints_nothing_without_an_edge(tmp_path):
    log = swing(tmp_path, 1e5, 100, 100)
    assert not {"vout_pp_v", "vout_high_v", "vout_low_v"} & set(figures_of(log))
    assert "the gain holds 80 dB out to vdd" in log
