import functools
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "integrator1_control_cosim.sp"
LIBRARY = ROOT / "build" / "integrator1" / "integrator1_control.so"

# column order of the wrdata line in the deck, which is the port order of integrator1_control
PORTS = ("a a_n b b_n in0 in0_n in1 in1_n in2 in2_n cm0 cm0_n cm1 cm1_n cm2 cm2_n dac0 dac0_n dac1 dac1_n "
         "dac2 dac2_n straight straight_n crossed crossed_n straight_out straight_out_n crossed_out crossed_out_n "
         "rst rst_n inv step sel0 sel1 sel2").split()

VDD = 3.3
CYCLE = 100e-9
WIDTH, DELAY, DEAD = 10, 1, 2
HALF = (WIDTH + DELAY + DEAD) * CYCLE
PERIODS = 3

# The dac_bridge ramps take 1 ns and the crossings are interpolated between time points, so edges
# are compared to 2 ns and levels to 1 mV.
EDGE = 2e-9
LEVEL = 1e-3


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")


@functools.cache
def cosim_run(folder):
    tool("make")
    tool("ngspice")
    built = subprocess.run(["make", "control"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    if built.returncode != 0 or not LIBRARY.is_file():
        pytest.fail(f"no {LIBRARY.relative_to(ROOT)}\n{built.stdout}{built.stderr}")

    deck = folder / DECK.name
    deck.write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    data = folder / "integrator1_control.data"
    if done.returncode != 0 or not data.is_file():
        pytest.fail(f"ngspice failed\n{done.stdout}{done.stderr}")

    table = np.loadtxt(data)
    assert table.shape[1] == 2 * len(PORTS), table.shape
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(PORTS)}


# Called from each test rather than from a fixture, so that a missing tool or library fails the test.
def waves(tmp_path_factory):
    return cosim_run(tmp_path_factory.getbasetemp())


def crossings(time, wave):
    """Rising and falling times at VDD / 2, interpolated between time points."""
    above = wave > VDD / 2
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        moment = t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)
        (rising if above[index + 1] else falling).append(moment)
    return np.array(rising), np.array(falling)


def pulses(time, wave):
    rising, falling = crossings(time, wave)
    falling = falling[falling > rising[0]] if len(rising) else falling
    count = min(len(rising), len(falling))
    return rising[:count], falling[:count]


def test_bridge_levels_are_the_supply_rails(tmp_path_factory):
    time, wave = waves(tmp_path_factory)
    # the middle of every clock half, away from the edges
    probes = np.arange(25e-9, time[-1] - 25e-9, CYCLE / 2)
    for name in PORTS:
        values = np.interp(probes, time, wave[name])
        off_rail = np.minimum(np.abs(values), np.abs(values - VDD))
        assert off_rail.max() < LEVEL, f"{name} reads {values[off_rail.argmax()]:.4f} V"
        assert wave[name].min() > -LEVEL and wave[name].max() < VDD + LEVEL, name
    for name in ("a", "a_n", "b", "in0", "cm0", "dac0", "step", "rst"):
        assert wave[name].min() < LEVEL and wave[name].max() > VDD - LEVEL, name


def test_phases_have_their_width_and_period(tmp_path_factory):
    time, wave = waves(tmp_path_factory)
    a_rise, a_fall = pulses(time, wave["a"])
    b_rise, b_fall = pulses(time, wave["b"])
    assert len(a_rise) == PERIODS and len(b_rise) == PERIODS, (a_rise, b_rise)
    assert np.allclose(a_fall - a_rise, WIDTH * CYCLE, atol=EDGE), a_fall - a_rise
    assert np.allclose(b_fall - b_rise, WIDTH * CYCLE, atol=EDGE), b_fall - b_rise
    assert np.allclose(np.diff(a_rise), 2 * HALF, atol=EDGE), np.diff(a_rise)
    assert np.allclose(b_rise - a_rise, HALF, atol=EDGE), b_rise - a_rise


def test_phases_never_overlap(tmp_path_factory):
    time, wave = waves(tmp_path_factory)
    assert np.minimum(wave["a"], wave["b"]).max() < LEVEL
    a_rise, a_fall = pulses(time, wave["a"])
    b_rise, b_fall = pulses(time, wave["b"])
    assert np.all(b_rise - a_fall > (DELAY + DEAD) * CYCLE - EDGE), b_rise - a_fall
    assert np.all(a_rise[1:] - b_fall[:-1] > (DELAY + DEAD) * CYCLE - EDGE), a_rise[1:] - b_fall[:-1]


def test_bottom_plates_follow_the_delayed_phases(tmp_path_factory):
    # INV stays low for the first L0 = 4 periods, so the input is taken on Ad and the DAC on Bd.
    time, wave = waves(tmp_path_factory)
    assert wave["inv"].max() < LEVEL
    a_rise, _ = pulses(time, wave["a"])
    b_rise, _ = pulses(time, wave["b"])
    for k in range(3):
        sample_rise, sample_fall = pulses(time, np.maximum(wave[f"in{k}"], wave[f"cm{k}"]))
        dac_rise, dac_fall = pulses(time, wave[f"dac{k}"])
        assert np.allclose(sample_rise - a_rise, DELAY * CYCLE, atol=EDGE), sample_rise - a_rise
        assert np.allclose(sample_fall - sample_rise, WIDTH * CYCLE, atol=EDGE)
        assert np.allclose(dac_rise - b_rise, DELAY * CYCLE, atol=EDGE), dac_rise - b_rise
        assert np.allclose(dac_fall - dac_rise, WIDTH * CYCLE, atol=EDGE)
        plates = np.vstack([wave[f"in{k}"], wave[f"cm{k}"], wave[f"dac{k}"]])
        assert (plates > VDD / 2).sum(axis=0).max() <= 1, k


def test_reset_releases_with_the_first_phase(tmp_path_factory):
    time, wave = waves(tmp_path_factory)
    a_rise, _ = pulses(time, wave["a"])
    _, rst_fall = crossings(time, wave["rst"])
    assert len(rst_fall) == 1 and abs(rst_fall[0] - a_rise[0]) < EDGE, (rst_fall, a_rise[0])
    assert wave["straight"][time > a_rise[0]].min() > VDD - LEVEL
    assert wave["crossed"].max() < LEVEL
    assert wave["straight_out"][time > a_rise[0]].min() > VDD - LEVEL
    assert wave["crossed_out"].max() < LEVEL
