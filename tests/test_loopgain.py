import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from opsizer import loopgain

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(-2, 10, 601)
DECADES = np.linspace(-2, 10, 601)


def write_wrdata(path, frequency, vectors):
    """A file as ngspice writes it with wr_singlescale and wr_vecnames set."""
    header = ["frequency"] + [name for name in vectors for _ in range(2)]
    lines = [" ".join(f"{word:<15}" for word in header)]
    for k, value in enumerate(frequency):
        row = [value] + [part for vector in vectors.values() for part in (vector[k].real, vector[k].imag)]
        lines.append(" ".join(f"{number: .8e}" for number in row))
    path.write_text("\n".join(lines) + "\n")


def write_runs(folder, gain, bench="loop", frequency=FREQUENCY):
    """Probe data of a bilateral break with loop gain T = (Y12 - Y21) / (Y11 + 2 Y21 + Y22)."""
    s = 2j * np.pi * frequency
    y11, y21, y22 = 1e-3 + s * 1e-12, 2e-5, 3e-4 + s * 4e-12
    y12 = y21 + gain * (y11 + 2 * y21 + y22)
    total = y11 + y12 + y21 + y22
    write_wrdata(folder / f"{bench}_vinj.dat", frequency, {"vx": -(y12 + y22) / total, "vy": (y11 + y21) / total})
    write_wrdata(folder / f"{bench}_iinj.dat", frequency, {"ix": (y11 + y12) / total, "iy": (y21 + y22) / total})


def figures(folder, capsys, bench="loop"):
    code = loopgain.main([bench, str(folder)])
    out, err = capsys.readouterr()
    assert code == 0, err
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    assert set(found) == {"pm_deg", "gm_db"}
    return float(found["pm_deg"]), float(found["gm_db"])


def poles(frequency, gain, *corners):
    response = gain * np.ones_like(frequency, dtype=complex)
    for corner in corners:
        response = response / (1 + 1j * frequency / corner)
    return response


def bisect(function, low, high):
    """Root of a function of log10 frequency that changes sign between low and high."""
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def piecewise(level_points, phase_points):
    """A loop gain drawn as straight lines of dB and degrees over decades, corners on the grid."""
    level = np.interp(DECADES, *zip(*level_points))
    phase = np.interp(DECADES, *zip(*phase_points))
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


# level dips under 0 dB at 1 MHz, comes back above it at 5 MHz and leaves for good near 13.5 MHz
DIP = [(-2, 120), (2, 120), (6, 0), (6.4, -6), (7, 6), (8, -40), (10, -60)]
CROSSINGS = (6.0, 6.7, 7 + 6 / 46)


@pytest.mark.parametrize("phase_points, smallest", [
    ([(-2, 0), (2, -90), (6, -93), (6.3, -190), (6.7, -170), (8, -208), (10, -300)], "later"),
    ([(-2, 0), (2, -90), (6, -170), (6.7, -93), (8, -141), (10, -300)], "first"),
])
def test_smallest_margin_wins_in_either_order(tmp_path, capsys, phase_points, smallest):
    write_runs(tmp_path, piecewise(DIP, phase_points))
    pm, gm = figures(tmp_path, capsys)

    each = [180 + np.interp(x, *zip(*phase_points)) for x in CROSSINGS]
    assert (each.index(min(each)) == 0) == (smallest == "first")
    assert pm == pytest.approx(min(each), abs=1e-3)

    # every place above the first crossover where the phase passes -180 deg, on a fine grid
    fine = np.linspace(CROSSINGS[0], 10, 400001)
    lag = np.interp(fine, *zip(*phase_points)) + 180
    passes = fine[np.flatnonzero((lag[:-1] > 0) != (lag[1:] > 0))]
    assert len(passes) == (3 if smallest == "later" else 1)
    assert gm == pytest.approx(min(-np.interp(passes, *zip(*DIP))), abs=1e-3)


def test_gain_margin_at_largest_lag_when_phase_stays_above_180(tmp_path, capsys):
    # two poles and a zero: the lag peaks between the second pole and the zero, then falls back to 90 deg
    s = 1j * FREQUENCY
    gain = poles(FREQUENCY, 1e5, 100, 1e6) * (1 + s / 1.5e8)
    write_runs(tmp_path, gain)
    pm, gm = figures(tmp_path, capsys)

    lag = lambda x: math.degrees(math.atan(10 ** x / 100) + math.atan(10 ** x / 1e6) - math.atan(10 ** x / 1.5e8))
    deepest = bisect(lambda x: lag(x + 1e-6) - lag(x - 1e-6), 6, 7.9)
    f = 10 ** deepest
    expected = -20 * math.log10(abs(1e5 * (1 + 1j * f / 1.5e8) / ((1 + 1j * f / 100) * (1 + 1j * f / 1e6))))
    assert lag(deepest) < 175
    assert gm == pytest.approx(expected, abs=0.02)
    assert 0 < pm < 90


@pytest.mark.parametrize("target", [59.9, 60.1])
def test_phase_margin_near_limit(tmp_path, capsys, target):
    f_cross, first, third = 1.3e6, 10.0, 1e9
    lag = 180 - target - math.degrees(math.atan(f_cross / first) + math.atan(f_cross / third))
    second = f_cross / math.tan(math.radians(lag))
    gain = abs((1 + 1j * f_cross / first) * (1 + 1j * f_cross / second) * (1 + 1j * f_cross / third))
    write_runs(tmp_path, poles(FREQUENCY, gain, first, second, third))
    pm, _ = figures(tmp_path, capsys)
    assert pm == pytest.approx(target, abs=0.02)
    assert (pm >= 60) == (target > 60)


@pytest.mark.parametrize("target", [5.9, 6.1])
def test_gain_margin_near_limit(tmp_path, capsys, target):
    corners = (10.0, 1e6, 5e6)
    lag = lambda x: sum(math.degrees(math.atan(10 ** x / corner)) for corner in corners)
    f_180 = 10 ** bisect(lambda x: lag(x) - 180, 5, 8)
    gain = abs(np.prod([1 + 1j * f_180 / corner for corner in corners])) * 10 ** (-target / 20)
    write_runs(tmp_path, poles(FREQUENCY, gain, *corners))
    _, gm = figures(tmp_path, capsys)
    assert gm == pytest.approx(target, abs=0.02)
    assert (gm >= 6) == (target > 6)


def good_loop():
    return poles(FREQUENCY, 1e4, 100, 3e6, 1e8)


def spoil_missing(folder):
    (folder / "loop_iinj.dat").unlink()


def spoil_garbled(folder):
    path = folder / "loop_vinj.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")


def spoil_short(folder):
    path = folder / "loop_iinj.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:6]) + "\n")


def spoil_cut_row(folder):
    path = folder / "loop_vinj.dat"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:3])
    path.write_text("\n".join(lines) + "\n")


def spoil_nan(folder):
    path = folder / "loop_vinj.dat"
    lines = path.read_text().splitlines()
    words = lines[300].split()
    words[1] = "nan"
    lines[300] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def spoil_no_names(folder):
    path = folder / "loop_iinj.dat"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")


def spoil_empty(folder):
    (folder / "loop_vinj.dat").write_text("")


@pytest.mark.parametrize("spoil", [spoil_missing, spoil_garbled, spoil_short, spoil_cut_row, spoil_nan,
                                   spoil_no_names, spoil_empty])
def test_bad_ngspice_output_fails(tmp_path, capsys, spoil):
    write_runs(tmp_path, good_loop())
    spoil(tmp_path)
    assert loopgain.main(["loop", str(tmp_path)]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert "opsizer.loopgain loop:" in err


@pytest.mark.parametrize("gain", [
    poles(FREQUENCY, 0.5, 100, 3e6),
    poles(FREQUENCY, 1e6, 1e5),
    -good_loop(),
    poles(FREQUENCY, 1e4, 1e3, 1e9),
], ids=["never_crosses", "above_0dB_at_top", "turned_round", "lag_grows_to_top"])
def test_undecidable_loop_fails(tmp_path, capsys, gain):
    write_runs(tmp_path, gain)
    assert loopgain.main(["loop", str(tmp_path)]) != 0
    out, err = capsys.readouterr()
    assert out == "" and err


def test_runs_on_other_grids_fail(tmp_path, capsys):
    write_runs(tmp_path, good_loop())
    path = tmp_path / "loop_iinj.dat"
    path.write_text(path.read_text().replace("1.00000000e+10", "1.10000000e+10"))
    assert loopgain.main(["loop", str(tmp_path)]) != 0
    assert "frequency grid" in capsys.readouterr().err


# Ideal stand-in for the hand calculation. Differential path: vid -> two poles (5 and 20 MHz) -> output
# transconductors into 1 MOhm and the bench's 5 pF, with 2 pF on every input. Common-mode path: output
# average -> two poles (10 and 30 MHz) -> cmfb_out, and cmfb_in -> equal currents into both outputs.
IDEAL = {"g1": 1e-3, "r1": 1e3, "c1": 31.831e-12, "r2": 1e3, "c2": 7.9577e-12, "g2": 1e-3, "gmo": 65e-6, "ro": 1e6,
         "cin": 2e-12, "load": 5e-12, "ge": 1e-3, "re1": 1e3, "ce1": 15.915e-12, "re2": 1e3, "ce2": 5.3052e-12,
         "gc": 1e-4}
IDEAL_CELL = """* ideal stand-in for the loop benches
.subckt opamp1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss
G1 0 a1 inp inn {g1}
R1 a1 0 {r1}
C1 a1 0 {c1}
G2 0 a2 a1 0 {g2}
R2 a2 0 {r2}
C2 a2 0 {c2}
Gp 0 outp a2 0 {gmo}
Gn outn 0 a2 0 {gmo}
Rp outp vcm {ro}
Rn outn vcm {ro}
Cip inp 0 {cin}
Cin inn 0 {cin}
Gsp 0 cms outp 0 0.5
Gsn 0 cms outn 0 0.5
Rs cms 0 1
Ge1 0 e1 vcm cms {ge}
Re1 e1 0 {re1}
Ce1 e1 0 {ce1}
Ge2 0 cmfb_out e1 0 {ge}
Re2 cmfb_out 0 {re2}
Ce2 cmfb_out 0 {ce2}
Gcp 0 outp cmfb_in 0 {gc}
Gcn 0 outn cmfb_in 0 {gc}
Rb ibias 0 1k
Rd vdd 0 1k
.ends opamp1
"""


def ideal_loop(bench, frequency, scale=1.0):
    p, s = IDEAL, 2j * np.pi * frequency
    if bench == "loop":
        forward = p["g1"] * p["r1"] / (1 + s * p["r1"] * p["c1"]) * p["g2"] * p["r2"] / (1 + s * p["r2"] * p["c2"])
        output = p["ro"] / (1 + s * p["ro"] * (p["load"] + p["cin"]))
        return scale * 2 * p["gmo"] * forward * output
    sense = p["ge"] * p["re1"] / (1 + s * p["re1"] * p["ce1"]) * p["ge"] * p["re2"] / (1 + s * p["re2"] * p["ce2"])
    return scale * sense * p["gc"] * p["ro"] / (1 + s * p["ro"] * p["load"])


def hand_margins(bench, scale=1.0):
    """Phase margin and gain margin of the stand-in, from its transfer function alone."""
    at = lambda x: ideal_loop(bench, np.array([10.0 ** x]), scale)[0]
    x_cross = bisect(lambda x: abs(at(x)) - 1, 3, 9)
    # three poles: T turns negative real where its phase passes -180 deg
    x_180 = bisect(lambda x: at(x).imag, x_cross, 9)
    return 180 + math.degrees(np.angle(at(x_cross))), -20 * math.log10(abs(at(x_180)))


@pytest.mark.parametrize("bench", ["loop", "cmloop"])
def test_bench_agrees_with_hand_calculation(tmp_path, bench):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "ideal.spice").write_text(IDEAL_CELL.format(**IDEAL))
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    (tmp_path / f"{bench}.sp").write_text(f"{title}\n.include ideal.spice\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env=os.environ | {"PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout + done.stderr

    post = subprocess.run([sys.executable, "-m", "opsizer.loopgain", bench, str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", post.stdout))
    pm, gm = float(found["pm_deg"]), float(found["gm_db"])

    hand_pm, hand_gm = hand_margins(bench)
    assert pm == pytest.approx(hand_pm, abs=0.5)
    assert gm == pytest.approx(hand_gm, abs=0.2)

    # the tolerance must be far tighter than what a factor of 2 in the loop gain moves
    double_pm, double_gm = hand_margins(bench, scale=2.0)
    assert abs(double_pm - hand_pm) > 5 and abs(double_gm - hand_gm) > 5


def notched(depth_db):
    """good_loop with a sharp notch near 120 MHz whose floor lies depth_db below 0 dB."""
    gain = good_loop()
    floor = 10 ** (depth_db / 20)
    near = np.abs(np.log10(FREQUENCY / 1.2e8)) < 0.03
    phase = np.where(FREQUENCY < 1.2e8, 0.0, 150.0)
    shaped = np.where(near, floor * np.exp(1j * np.radians(np.angle(gain, deg=True) + phase)), gain * np.exp(1j * np.radians(phase)))
    return shaped


def test_notch_far_below_0db_is_followed(tmp_path, capsys):
    write_runs(tmp_path, good_loop())
    plain = figures(tmp_path, capsys)
    write_runs(tmp_path, notched(-120))
    assert figures(tmp_path, capsys)[0] == pytest.approx(plain[0], abs=1e-6)


def test_phase_jump_near_0db_fails(tmp_path, capsys):
    write_runs(tmp_path, notched(-20))
    assert loopgain.main(["loop", str(tmp_path)]) != 0
    assert "too fast to follow" in capsys.readouterr().err
