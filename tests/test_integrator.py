import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from opsizer import integrator

ROOT = Path(__file__).resolve().parents[1]
IDEAL_DECK = ROOT / "tests" / "cases" / "integrator1_ideal.sp"
KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
# the limit of each kind, from the row that reads its pair bench
LIMITS = {row["figure"].split("_pair.")[0]: row["max"]
          for row in tomllib.loads((ROOT / "signoff" / "integrator1.limits.toml").read_text())["spec"]}

# control timing of the benches, in fast cycles of 100 ns
FAST_CYCLE = 100e-9
WIDTH, DELAY, DEAD = 10, 1, 2
HALF = WIDTH + DELAY + DEAD
PERIOD = 2 * HALF
STEP_AT = PERIOD - DEAD
FIRST_EDGE = 3
VDD = 3.3
ROTATION = ("011", "110", "101")
G = 0.3


def sequence(periods, stuck=False):
    """INV (S3, L0 = 4) and vin_select of periods 1 to N."""
    inv = [bin(n // 4 & 7).count("1") % 2 for n in range(periods)]
    select = [ROTATION[0] if stuck else ROTATION[n % 3] for n in range(periods)]
    return np.array(inv, bool), select


def select_bits(select):
    """Rows of sel0, sel1, sel2 from vin_select strings."""
    return np.array([[position[2 - k] == "1" for k in range(3)] for position in select])


# synthetic bench files

def write_run(folder, integrated_on, integrated_off, sd_on=0.0, sd_off=0.0, inv=None, select=None,
              vin=0.1, vdac=0.06, big=1.0, slip_at=None, slip=0.0):
    """Bench files of a run pair whose od - sd reaches integrated_on[n] and integrated_off[n] at the
    end of period n, with sd_on and sd_off given per period.

    od moves during B and is flat at the step edge. sd and the markers move in the gap after it,
    so a reader that samples after the edge takes the next period's values. From fast cycle slip_at
    on, A, B and step come slip cycles early.
    """
    periods = len(integrated_on) - 1
    default_inv, default_select = sequence(periods)
    inv = default_inv if inv is None else np.asarray(inv, bool)
    select = default_select if select is None else select
    sd_on, sd_off = (np.broadcast_to(value, periods).astype(float) for value in (sd_on, sd_off))

    cycle = np.arange(4 * (FIRST_EDGE + PERIOD * periods + 2)) / 4 - FIRST_EDGE
    count = cycle % PERIOD
    ramp_at = np.ravel([[PERIOD * n + HALF, PERIOD * n + HALF + WIDTH] for n in range(periods)])
    staircase = lambda levels: np.interp(cycle, ramp_at, np.repeat(levels, 2)[1:-1])
    role = np.clip(np.floor((cycle - STEP_AT - 0.5) / PERIOD) + 1, 0, periods - 1).astype(int)
    swapped = np.clip(np.floor((cycle - STEP_AT - 1) / PERIOD) + 1, 0, periods - 1).astype(int)
    bits = select_bits(select)[role]
    phase = cycle + (slip if slip_at is None else np.where(cycle >= slip_at, slip, 0.0))
    count = phase % PERIOD
    step = (phase >= 0) & (phase < PERIOD * periods) & (count >= STEP_AT) & (count < STEP_AT + 1)

    # the phases go on after the last judged period, as the control's do
    a = (phase >= 0) & (count < WIDTH)
    b = (phase >= 0) & (count >= HALF) & (count < HALF + WIDTH)

    columns = [staircase(integrated_on) + sd_on[swapped], sd_on[swapped], staircase(integrated_off) + sd_off[swapped],
               sd_off[swapped], VDD * inv[role], VDD * step, *(VDD * bits.T), VDD * a, VDD * b]
    time = (cycle + FIRST_EDGE) * FAST_CYCLE
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(folder / integrator.DATA, table, fmt="% .8e")
    (folder / integrator.PARAMETERS_FILE).write_text(parameter_text(vin=vin, vdac=vdac, big=big))


def parameter_text(**values):
    """A .par file with the control's timing of write_run and the given values."""
    values = {"g": G, "vin": 0.1, "vdac": 0.06, "big": 1.0, "clock": FAST_CYCLE, "width": WIDTH, "delay": DELAY,
              "dead": DEAD, "first": FIRST_EDGE * FAST_CYCLE} | values
    return "".join(f"{name} {value:g}\n" for name, value in values.items() if value is not None)


def staircase_of(steps, start=0.0):
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def figure(folder, kind, capsys):
    code = integrator.main([kind, str(folder)])
    out, err = capsys.readouterr()
    assert code == 0, err
    found = re.fullmatch(r"(\w+) = (\S+)\n", out)
    assert found and found.group(1) == integrator.FIGURES[kind], out
    return float(found.group(2))


def refusal(folder, kind, capsys):
    code = integrator.main([kind, str(folder)])
    out, err = capsys.readouterr()
    assert code == 0 and err == "", err
    assert out.startswith(f"opsizer.integrator {kind}: no figure, the run is refused: {folder}") and "=" not in out
    return out


def failure(folder, kind, capsys):
    code = integrator.main([kind, str(folder)])
    out, err = capsys.readouterr()
    assert code == 1 and out == "", out
    assert err.startswith(f"opsizer.integrator {kind}: {folder}")
    return err


def deviations(count, first, second):
    """Zero deviations but two, early and late."""
    planted = np.zeros(count)
    planted[4], planted[19] = first, second
    return planted


def offset_case(periods, residues, offset=5e-3):
    """The offset's integral across the integrating capacitors and sd, with residues at periods 8 and 24."""
    inv, _ = sequence(periods)
    sd = np.where(inv, offset, -offset)
    integrated = 3 * G * np.cumsum(sd)
    integrated[7] += residues[0]
    integrated[23] += residues[1]
    return np.concatenate(([0.0], integrated)), sd


def step_case(periods, planted, expected=2 * G * 0.1):
    off = staircase_of(np.tile([1e-6, -1e-6], periods)[:periods], start=-0.2)
    return off + staircase_of(expected * (1 + planted)), off


def dac_case(periods, planted, expected=-3 * G * 0.06):
    common = staircase_of(np.full(periods, 2e-6))
    return common + staircase_of(expected * (1 + planted)), common - staircase_of(expected * (1 + planted))


def rotation_case(periods, planted, big=1.05):
    sizes = np.array([big, 1.0, 1.0])
    _, select = sequence(periods)
    steps = G * 0.1 * (select_bits(select) @ sizes)
    expected = 2 / 3 * G * (2 + big) * 0.1
    return staircase_of(steps + 3 * expected * planted), np.zeros(periods + 1)


@pytest.mark.parametrize("order", ["larger_first", "larger_last"])
@pytest.mark.parametrize("kind", ["offset", "step", "dac", "rotation"])
@pytest.mark.parametrize("side", [-0.01, 0.01], ids=["inside", "past"])
def test_figure_near_its_limit(tmp_path, capsys, kind, side, order):
    limit = LIMITS[kind]
    target, other = limit * (1 + side), limit / 2
    pair = (target, -other) if order == "larger_first" else (-other, target)
    if kind == "offset":
        largest = 4 * 3 * G * 5e-3
        integrated, sd = offset_case(34, [largest * value / 100 for value in pair])
        write_run(tmp_path, integrated, np.zeros(35), sd_on=sd)
    elif kind == "step":
        write_run(tmp_path, *step_case(34, deviations(34, *pair) / 100))
    elif kind == "dac":
        write_run(tmp_path, *dac_case(34, deviations(34, *pair) / 100))
    else:
        write_run(tmp_path, *rotation_case(34, deviations(34, *pair) / 100), big=1.05)
    value = figure(tmp_path, kind, capsys)
    assert value == pytest.approx(target, abs=1e-4)
    assert (value > limit) == (side > 0)


def test_markers_and_values_are_read_at_the_edge(tmp_path):
    on, off = step_case(34, np.zeros(34))
    write_run(tmp_path, on, off)
    samples, markers = integrator.period_samples(*integrator.read_data(tmp_path / integrator.DATA))
    inv, select = sequence(34)
    assert np.array_equal(markers["inv"], inv)
    assert np.array_equal(np.column_stack([markers[f"sel{k}"] for k in range(3)]), select_bits(select))
    assert np.allclose(samples["od_on"], on, atol=1e-12) and np.allclose(samples["od_off"], off, atol=1e-12)


def test_edge_and_values_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    step = np.array([0.0, 0.45, 2.85, 3.3, 0.0])
    ends = integrator.period_ends(time, step)
    assert ends == pytest.approx([1.5])
    assert np.interp(ends, time, [0.0, 1.0, 5.0, 5.0, 5.0]) == pytest.approx([3.0])


def test_names_line_and_rows_of_equal_time_are_accepted(tmp_path, capsys):
    write_run(tmp_path, *step_case(34, deviations(34, 0.004, 0.0)))
    plain = figure(tmp_path, "step", capsys)
    path = tmp_path / integrator.DATA
    lines = path.read_text().splitlines()
    names = " ".join(f"time {name}" for name in integrator.VECTORS)
    path.write_text("\n".join([names] + lines[:500] + [lines[499]] + lines[500:]) + "\n")
    assert figure(tmp_path, "step", capsys) == plain


# A step of the wrong sign is a measured step, and its deviation is 100% or more.
@pytest.mark.parametrize("kind", ["step", "dac", "rotation"])
@pytest.mark.parametrize("where", ["every", "one"])
def test_step_of_wrong_sign_reads_far_past_the_limit(tmp_path, capsys, kind, where):
    planted = np.full(34, -2.0) if where == "every" else deviations(34, 0.0, -2.0)
    case = {"step": step_case, "dac": dac_case, "rotation": rotation_case}[kind]
    write_run(tmp_path, *case(34, planted / (3 if kind == "rotation" else 1)))
    value = figure(tmp_path, kind, capsys)
    # the window of three periods takes a third of a single period's deviation
    largest = 200 / 3 if kind == "rotation" and where == "one" else 200
    assert value == pytest.approx(largest, rel=0.02)


@pytest.mark.parametrize("kind", ["offset", "step", "dac", "rotation"])
def test_fewer_periods_than_needed_fail(tmp_path, capsys, kind):
    needed = integrator.PERIODS_NEEDED[kind]
    for periods in (needed, needed - 1):
        if kind == "offset":
            integrated, sd = offset_case(periods, [0.0, 0.0])
            write_run(tmp_path, integrated, np.zeros(periods + 1), sd_on=sd)
        else:
            case = {"step": step_case, "dac": dac_case, "rotation": rotation_case}[kind]
            write_run(tmp_path, *case(periods, np.zeros(periods)))
        if periods == needed:
            figure(tmp_path, kind, capsys)
        else:
            assert f"{periods} periods" in failure(tmp_path, kind, capsys)


@pytest.mark.parametrize("kind", ["step", "dac"])
@pytest.mark.parametrize("missing", ["inv_low", "inv_high", "rotation"])
def test_periods_without_every_inv_state_or_position_fail(tmp_path, capsys, kind, missing):
    on, off = (step_case if kind == "step" else dac_case)(34, np.zeros(34))
    inv, select = sequence(34, stuck=missing == "rotation")
    if missing != "rotation":
        inv = np.full(34, missing == "inv_high")
    write_run(tmp_path, on, off, inv=inv, select=select)
    assert ("INV stays" if missing != "rotation" else "rotation position 110, 101") in refusal(tmp_path, kind, capsys)


def test_stuck_rotation_still_reads_its_figure(tmp_path, capsys):
    sizes, big = np.array([1.05, 1.0, 1.0]), 1.05
    _, select = sequence(34, stuck=True)
    steps = G * 0.1 * (select_bits(select) @ sizes)
    write_run(tmp_path, staircase_of(steps), np.zeros(35), select=select, big=big)
    assert figure(tmp_path, "rotation", capsys) == pytest.approx(100 * (2.05 / (2 / 3 * 3.05) - 1), abs=1e-4)


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


SPOILS = {
    "no_data": lambda folder: (folder / integrator.DATA).unlink(),
    "no_parameters": lambda folder: (folder / integrator.PARAMETERS_FILE).unlink(),
    "empty_data": lambda folder: (folder / integrator.DATA).write_text(""),
    "text_line": lambda folder: replace_line(folder / integrator.DATA, 300, "Error: timestep too small"),
    "short_row": lambda folder: replace_line(folder / integrator.DATA, -1, "1.0e-05 0.1 1.0e-05"),
    "nan": lambda folder: replace_line(folder / integrator.DATA, 40, " ".join(["1e-6", "nan"] * 11)),
    "time_falls": lambda folder: replace_line(folder / integrator.DATA, 40, " ".join(["0.0", "0.0"] * 11)),
    "no_vin": lambda folder: (folder / integrator.PARAMETERS_FILE).write_text(parameter_text(vin=None)),
    "no_first": lambda folder: (folder / integrator.PARAMETERS_FILE).write_text(parameter_text(first=None)),
    "garbled_parameter": lambda folder: (folder / integrator.PARAMETERS_FILE).write_text(
        parameter_text().replace("vin 0.1", "vin 100m")),
    "zero_input": lambda folder: (folder / integrator.PARAMETERS_FILE).write_text(parameter_text(vin=0)),
    "half_cycle_width": lambda folder: (folder / integrator.PARAMETERS_FILE).write_text(parameter_text(width=9.5)),
    "zero_clock": lambda folder: (folder / integrator.PARAMETERS_FILE).write_text(parameter_text(clock=0)),
}


@pytest.mark.parametrize("spoil", SPOILS, ids=list(SPOILS))
def test_bad_bench_output_fails(tmp_path, capsys, spoil):
    write_run(tmp_path, *step_case(34, np.zeros(34)))
    SPOILS[spoil](tmp_path)
    failure(tmp_path, "step", capsys)


# control timing: the edges of the synthetic files cross half the supply an eighth of a cycle
# before the nominal edge, between two samples a quarter cycle apart

@pytest.mark.parametrize("kind", ["offset", "step"])
@pytest.mark.parametrize("slip_at", [0.5, 12 * PERIOD + 3, 33 * PERIOD + 20], ids=["first", "middle", "last"])
def test_control_that_slips_a_cycle_fails(tmp_path, capsys, kind, slip_at):
    if kind == "offset":
        integrated, sd = offset_case(34, [0.0, 0.0])
        write_run(tmp_path, integrated, np.zeros(35), sd_on=sd, slip_at=slip_at, slip=1.0)
    else:
        write_run(tmp_path, *step_case(34, np.zeros(34)), slip_at=slip_at, slip=1.0)
    error = refusal(tmp_path, kind, capsys)
    assert "slipped" in error or "edges of" in error


@pytest.mark.parametrize("late", [-0.26, -0.24, 0.24, 0.26])
def test_edges_just_inside_and_past_a_quarter_cycle(tmp_path, capsys, late):
    write_run(tmp_path, *step_case(34, np.zeros(34)))
    first = (FIRST_EDGE - 0.125 - late) * FAST_CYCLE
    (tmp_path / integrator.PARAMETERS_FILE).write_text(parameter_text(first=first))
    if abs(late) < 0.25:
        figure(tmp_path, "step", capsys)
    else:
        assert f"{late:+.2f} fast cycles" in refusal(tmp_path, "step", capsys)


@pytest.mark.parametrize("cycles", [-1, 1], ids=["short", "long"])
def test_period_with_a_cycle_too_few_or_too_many_fails(tmp_path, capsys, cycles):
    write_run(tmp_path, *step_case(34, np.zeros(34)), slip_at=20 * PERIOD + 2, slip=-cycles)
    assert "slipped" in refusal(tmp_path, "step", capsys)


@pytest.mark.parametrize("phase", ["a", "b", "step"])
def test_missing_phase_fails(tmp_path, capsys, phase):
    write_run(tmp_path, *step_case(34, np.zeros(34)))
    path = tmp_path / integrator.DATA
    table = np.loadtxt(path)
    column = 2 * integrator.VECTORS.index(phase) + 1
    table[len(table) // 2:, column] = 0.0
    np.savetxt(path, table, fmt="% .8e")
    assert "edges of" in refusal(tmp_path, "step", capsys)


def test_zero_dac_voltage_fails(tmp_path, capsys):
    write_run(tmp_path, *dac_case(34, np.zeros(34)), vdac=0.0)
    assert "expected dac step is zero" in failure(tmp_path, "dac", capsys)


def test_offset_that_changes_nothing_fails(tmp_path, capsys):
    write_run(tmp_path, np.zeros(35), np.zeros(35))
    assert "changes nothing" in failure(tmp_path, "offset", capsys)


def test_unknown_kind_is_a_usage_error(tmp_path, capsys):
    assert integrator.main(["gain", str(tmp_path)]) == 2
    assert "usage" in capsys.readouterr().err


# second simulation: ideal switches, opamp and capacitors

def control_levels(periods, stuck=False, exchange="both"):
    """Enables and markers at every half fast cycle, with the control's timing and sequence."""
    cycle = np.arange(2 * (FIRST_EDGE + PERIOD * periods + 1)) / 2 - FIRST_EDGE
    count = cycle % PERIOD
    running = (cycle >= 0) & (cycle < PERIOD * periods)
    window = lambda first, length: running & (count >= first) & (count < first + length)
    a, ad, b, bd = window(0, WIDTH), window(DELAY, WIDTH), window(HALF, WIDTH), window(HALF + DELAY, WIDTH)
    # A rises again at the run's end, as the control's does
    a |= (cycle >= PERIOD * periods) & (count < WIDTH)

    # INV and the roles move on the falling edge inside the step cycle
    role = np.clip(np.floor((cycle - STEP_AT - 0.5) / PERIOD) + 1, 0, periods - 1).astype(int)
    inv_of, select_of = sequence(periods, stuck)
    inv, select = inv_of[role], select_bits(select_of)[role]
    switch_ad = np.where(inv, bd, ad) if exchange != "none" else ad
    switch_dac = np.where(inv, ad, bd) if exchange == "both" else bd

    # the opening side follows INV, the closing side one fast cycle later
    settled = np.concatenate(([False, False], inv[:-2]))
    levels = {"a": a, "b": b, "straight": ~inv & ~settled, "crossed": inv & settled, "rst": cycle < 0,
              "inv": inv, "step": window(STEP_AT, 1)}
    for k in range(3):
        levels |= {f"in{k}": switch_ad & select[:, k], f"cm{k}": switch_ad & ~select[:, k], f"dac{k}": switch_dac,
                   f"sel{k}": select[:, k]}
    return levels, (cycle[-1] + FIRST_EDGE) * FAST_CYCLE


def pwl_source(name, high):
    points = [f"0 {VDD * high[0]:g}"]
    for index in np.flatnonzero(high[1:] != high[:-1]) + 1:
        time = index * FAST_CYCLE / 2
        points += [f"{time:.9g} {VDD * high[index - 1]:g}", f"{time + 1e-9:.9g} {VDD * high[index]:g}"]
    return f"V{name} {name} 0 pwl({' '.join(points)})"


IDEAL_RUNS = {
    "offset": ({"vos_on": 5e-3}, {"vin": 0.0, "vdac": 0.0}),
    "step": ({"vin_on": 0.1}, {"vin": 0.1, "vdac": 0.0}),
    "dac": ({"dac_on": 0.06, "dac_off": -0.06}, {"vin": 0.0, "vdac": 0.06}),
    "rotation": ({"vin_on": 0.1, "big0": 1.05}, {"vin": 0.1, "vdac": 0.0, "big": 1.05}),
}


def run_ideal(folder, kind, periods=34, changes=None, **control):
    """One ideal run pair of a kind into folder, with its data and parameter files."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck, parameters = IDEAL_RUNS[kind]
    values = {"vos_on": 0, "vos_off": 0, "vin_on": 0, "vin_off": 0, "dac_on": 0, "dac_off": 0,
              "big0": 1, "big1": 1, "big2": 1} | deck | (changes or {})
    levels, stop = control_levels(periods, **control)
    lines = [".param " + " ".join(f"{name}={value:g}" for name, value in values.items()), f".tran 2n {stop:.9g}"]
    folder.mkdir(exist_ok=True)
    (folder / "control.spice").write_text("\n".join(lines + [pwl_source(name, high) for name, high in levels.items()])
                                          + "\n")
    (folder / integrator.PARAMETERS_FILE).write_text(parameter_text(**parameters))
    shutil.copy(IDEAL_DECK, folder)
    shutil.copy(KIT_SPICEINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", IDEAL_DECK.name], cwd=folder, capture_output=True, text=True,
                          timeout=300, env=os.environ | {"PDK": "ihp-sg13g2"})
    assert done.returncode == 0 and (folder / integrator.DATA).is_file(), done.stdout[-3000:] + done.stderr

    post = subprocess.run([sys.executable, "-m", "opsizer.integrator", kind, str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    found = re.fullmatch(rf"{integrator.FIGURES[kind]} = (\S+)\n", post.stdout)
    return (float(found.group(1)) if post.returncode == 0 and found else None), post.stderr


def hand_periods(folder):
    """od and sd of both runs at the first sample and after every step edge, read without the post script."""
    table = np.loadtxt(folder / integrator.DATA)
    step = table[:, 11]
    after = np.flatnonzero((step[:-1] < VDD / 2) & (step[1:] >= VDD / 2)) + 1
    at = np.concatenate(([0], after))
    return {name: table[at, 2 * k + 1] for k, name in enumerate(("od_on", "sd_on", "od_off", "sd_off"))}


def test_ideal_deck_has_the_tests_gain():
    constants = dict(re.findall(r"(\w+)=([\d.]+)p\b", IDEAL_DECK.read_text()))
    assert float(constants["c"]) / float(constants["ci"]) == pytest.approx(G)


# The ideal runs read about 0.004% on the step figures, from the 10 to 40 ppm that the finite gain,
# ron and ngspice's time steps leave in each step. The offset figure reads 0.03%, mostly leakage
# through roff (0.003% at roff = 1e15). A factor of 2 or a swapped sign moves them by 50% or more.
IDEAL_TOLERANCE = {"offset": 0.1, "step": 0.01, "dac": 0.01, "rotation": 0.01}


@pytest.mark.parametrize("kind", ["offset", "step", "dac", "rotation"])
def test_ideal_run_agrees_with_hand_values(tmp_path, kind):
    value, error = run_ideal(tmp_path, kind)
    assert value is not None, error
    assert value < IDEAL_TOLERANCE[kind]

    found = hand_periods(tmp_path)
    steps = np.diff(found["od_on"]) - np.diff(found["od_off"])
    if kind == "offset":
        integrated = found["od_on"] - found["sd_on"] - found["od_off"] + found["sd_off"]
        assert abs(integrated[4]) == pytest.approx(4 * 3 * G * 5e-3, rel=0.1)
    elif kind == "step":
        assert np.allclose(steps, 2 * G * 0.1, rtol=1e-3, atol=0)
    elif kind == "dac":
        assert np.allclose(steps / 2, -3 * G * 0.06, rtol=1e-3, atol=0)
    else:
        means = np.convolve(steps, np.ones(3) / 3, mode="valid")
        assert np.allclose(means, 2 / 3 * G * 3.05 * 0.1, rtol=1e-3, atol=0)


@pytest.mark.parametrize("big, reading", [("big0", 100 * (2.05 / (2 / 3 * 3.05) - 1)),
                                          ("big2", 100 * (2.0 / (2 / 3 * 3.05) - 1))],
                         ids=["always_selected", "never_selected"])
def test_ideal_stuck_rotation(tmp_path, big, reading):
    value, error = run_ideal(tmp_path, "rotation", changes={"big0": 1, big: 1.05}, stuck=True)
    assert value is not None, error
    assert value == pytest.approx(abs(reading), abs=0.1)

    found = hand_periods(tmp_path)
    steps = np.diff(found["od_on"]) - np.diff(found["od_off"])
    mean = np.mean(steps[:33]) / (2 / 3 * G * 3.05 * 0.1) - 1
    assert 100 * mean == pytest.approx(reading, abs=0.1)
    assert reading == pytest.approx(0.8 if big == "big0" else -1.6, abs=0.05)


@pytest.mark.parametrize("exchange", ["input", "none"], ids=["dac_charge", "ad_and_bd"])
def test_ideal_dac_without_the_exchange_fails(tmp_path, exchange):
    value, error = run_ideal(tmp_path, "dac", exchange=exchange)
    assert value is not None and value > LIMITS["dac"], (value, error)


def test_pair_include_has_the_control_parameters():
    include = (ROOT / "benches" / "integrator1_pair.inc").read_text()
    rtl = (ROOT / "rtl" / "integrator1_control.v").read_text()
    for name in ("WIDTH", "DELAY", "DEAD"):
        built = re.search(rf"parameter integer {name} = (\d+)", rtl)
        written = re.search(rf"(?m)^\.param clock=\S+ .*\b{name.lower()}=(\d+)", include)
        assert built and written and built.group(1) == written.group(1), name
