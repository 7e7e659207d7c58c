"""sum3, sinc4 and the Appendix A cancellation: Icarus testbenches against the numpy models."""
import re
import shutil
import subprocess
from math import comb
from pathlib import Path

import numpy as np
import pytest

from opsizer import modulator

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = RTL / "tb"
FAULT = ROOT / "tests" / "faults" / "generator_s2.patch"

PERIODS = modulator.PERIODS
DECIMATION = modulator.DECIMATION
SCALE = 2 ** 36
TIMEOUT = 300
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")

# DC inputs at the loop input in units of Vref, inside the +-2/3 that the input stage passes on
LEVELS = (0.0, 0.1234567, -0.3, 0.5, -0.62, 0.66)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def summary(output):
    found = [SUMMARY.match(line.strip()) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        pytest.fail(f"no single 'N passed, N failed' line in the testbench output:\n{output[-2000:]}")
    return int(found[0].group(1)), int(found[0].group(2))


def run_bench(folder, top, sources, parameters=None):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = folder / f"{top}.vvp"
    command = [iverilog, "-g2012", "-s", top, "-o", str(image)]
    command += [f"-I{folder}" for folder in dict.fromkeys(Path(source).parent for source in sources)]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(source) for source in sources]
    built = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    assert built.returncode == 0, built.stdout + built.stderr

    # a failed check ends the testbench with $fatal, so vvp exits with 1
    try:
        done = subprocess.run([vvp, "-N", str(image)], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{top} ran longer than {TIMEOUT} s")
    return done


def write_words(path, values, width):
    digits = (width + 3) // 4
    mask = (1 << width) - 1
    path.write_text("".join(f"{int(value) & mask:0{digits}x}\n" for value in values))


def write_bits(path, bits):
    path.write_text("".join(f"{int(bit)}\n" for bit in bits))


def rows(output, label):
    pattern = re.compile(rf"^{label}((?: -?\d+)+)$")
    found = [pattern.match(line.strip()) for line in output.splitlines()]
    return [tuple(int(field) for field in row.group(1).split()) for row in found if row]


# models


def test_triple_sums_follow_equation_2():
    bits = np.random.default_rng(3).integers(0, 2, 40)
    values = modulator.signs(bits)
    sums = modulator.triple_sums(bits)
    for n in range(1, 41):
        direct = sum(values[k] for m in range(n) for l in range(m) for k in range(l))
        assert sums[n - 1] == direct, n


def test_loop_follows_equation_1():
    loop = modulator.design_loop()
    bits, states = modulator.modulate(0.37, loop)
    totals = modulator.triple_sums(bits)
    for n in (3, 100, PERIODS):
        expected = loop.c2 * loop.c1 * loop.b * (0.37 * comb(n, 3) - totals[n - 1])
        assert states[n, 2] == pytest.approx(expected, abs=1e-9), n


def test_loop_states_stay_below_vref():
    # equation (3) holds only while the third integrator stays inside +-Vref
    loop = modulator.design_loop()
    assert loop.b == loop.c1 == loop.c2 == 0.25
    for level in np.linspace(-2 / 3, 2 / 3, 41):
        _, states = modulator.modulate(level, loop)
        assert np.abs(states).max() < 0.5, level


def test_sinc_model():
    taps = modulator.sinc_taps()
    assert len(taps) == 4 * (DECIMATION - 1) + 1
    assert taps.sum() == SCALE
    assert modulator.sinc_gain(0.0) == pytest.approx(1.0, abs=1e-12)
    notches = modulator.sinc_gain(np.arange(1, 5) / DECIMATION)
    assert np.all(np.abs(notches) < 1e-12)


# sum3


@pytest.fixture(scope="module")
def sum3_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sum3")
    loop = modulator.design_loop()
    streams = [
        np.random.default_rng(20).integers(0, 2, PERIODS),
        np.ones(PERIODS, dtype=np.uint8),
        np.zeros(PERIODS, dtype=np.uint8),
    ]
    streams += [modulator.modulate(level, loop)[0] for level in LEVELS]

    write_bits(folder / "sum3_bits.mem", np.concatenate(streams))
    write_words(folder / "sum3_expected.mem", np.concatenate([modulator.triple_sums(bits) for bits in streams]), 32)
    done = run_bench(folder, "sum3_tb", [BENCHES / "sum3_tb.v", RTL / "sum3.v"],
                     {"SEQUENCES": len(streams), "PERIODS": PERIODS})
    return streams, done


def test_sum3_bench_passes(sum3_run):
    streams, done = sum3_run
    passed, failed = summary(done.stdout)
    assert done.returncode == 0 and failed == 0, done.stdout[-3000:]

    # per stream: the clear, every step and the three periods without a step
    assert passed == len(streams) * (1 + PERIODS + 3)


def test_sum3_totals_match_python(sum3_run):
    streams, done = sum3_run
    totals = dict(rows(done.stdout, "total"))
    assert sorted(totals) == list(range(len(streams)))
    for number, bits in enumerate(streams):
        assert totals[number] == modulator.triple_sums(bits)[-1], number

    # the widest totals, all ones and all zeros
    assert totals[1] == comb(PERIODS, 3)
    assert totals[2] == -comb(PERIODS, 3)


@pytest.mark.parametrize("level", LEVELS)
def test_equation_2_recovers_dc_input(sum3_run, level):
    streams, done = sum3_run
    totals = dict(rows(done.stdout, "total"))
    number = 3 + LEVELS.index(level)
    assert number in totals, done.stdout[-3000:]
    error = modulator.estimate(totals[number]) - level
    assert abs(error) <= modulator.lsb(modulator.design_loop()) / 2, error


# sinc4


def sine(amplitude, frequency, phase=0.3):
    return np.round(amplitude * np.sin(2 * np.pi * frequency * np.arange(PERIODS) + phase)).astype(np.int64)


def run_sinc4(folder, sequences, input_width):
    samples = np.concatenate(sequences)
    expected = [value for sequence in sequences for value in modulator.sinc_outputs(sequence)]
    write_words(folder / "sinc4_samples.mem", samples, input_width)
    write_words(folder / "sinc4_expected.mem", expected, input_width + 36)
    done = run_bench(folder, "sinc4_tb", [BENCHES / "sinc4_tb.v", RTL / "sinc4.v"],
                     {"SEQUENCES": len(sequences), "INPUT_WIDTH": input_width})
    results = {}
    for number, output, value in rows(done.stdout, "result"):
        results.setdefault(number, []).append(value)
    return done, results


# samples of 16 bits: two constants, a sine on the first notch, one at half its frequency, noise
WIDE = {
    "dc": np.full(PERIODS, 12345),
    "dc_full_scale": np.full(PERIODS, -32768),
    "notch": sine(100, 1 / DECIMATION),
    "half_notch": sine(100, 1 / (2 * DECIMATION)),
    "noise": np.random.default_rng(30).integers(-32768, 32768, PERIODS),
}


@pytest.fixture(scope="module")
def sinc4_wide(tmp_path_factory):
    return run_sinc4(tmp_path_factory.mktemp("sinc4_wide"), list(WIDE.values()), 16)


@pytest.fixture(scope="module")
def sinc4_bits(tmp_path_factory):
    loop = modulator.design_loop()
    sequences = [modulator.signs(modulator.modulate(level, loop)[0]) for level in (0.5, -0.3)]
    sequences.append(modulator.signs(np.random.default_rng(40).integers(0, 2, PERIODS)))
    return run_sinc4(tmp_path_factory.mktemp("sinc4_bits"), sequences, 2), sequences


def sinc4_checks_per_sequence():
    # the clear, the pause, the strobe after every step, result and valid after every M steps
    return 1 + 5 + PERIODS + 2 * 4


def test_sinc4_bench_passes(sinc4_wide):
    done, _ = sinc4_wide
    passed, failed = summary(done.stdout)
    assert done.returncode == 0 and failed == 0, done.stdout[-3000:]
    assert passed == len(WIDE) * sinc4_checks_per_sequence()


def test_sinc4_matches_model(sinc4_wide):
    _, results = sinc4_wide
    for number, (name, samples) in enumerate(WIDE.items()):
        assert results.get(number) == modulator.sinc_outputs(samples), name


def test_sinc4_unity_dc_gain(sinc4_wide):
    _, results = sinc4_wide
    names = list(WIDE)
    for name in ("dc", "dc_full_scale"):
        value = results[names.index(name)][-1]
        assert value % SCALE == 0 and value // SCALE == WIDE[name][0], name


@pytest.mark.parametrize("name, frequency", [("notch", 1 / DECIMATION), ("half_notch", 1 / (2 * DECIMATION))])
def test_sinc4_sine_response(sinc4_wide, name, frequency):
    # The unrounded sine through H(z) of equation (4). Rounding the samples moves a unity-gain
    # filter with positive taps by 0.5 at most.
    _, results = sinc4_wide
    value = results[list(WIDE).index(name)][-1] / SCALE
    gain = modulator.sinc_gain(frequency)
    model = 100 * np.imag(gain * np.exp(1j * (2 * np.pi * frequency * (PERIODS - 1) + 0.3)))
    assert abs(value - model) <= 0.5, (value, model)
    if name == "notch":
        assert abs(gain) < 1e-12 and value == 0
    else:
        assert abs(model) > 1


def test_sinc4_on_the_bit_stream(sinc4_bits):
    (done, results), sequences = sinc4_bits
    passed, failed = summary(done.stdout)
    assert done.returncode == 0 and failed == 0, done.stdout[-3000:]
    assert passed == len(sequences) * sinc4_checks_per_sequence()
    for number, sequence in enumerate(sequences):
        assert results.get(number) == modulator.sinc_outputs(sequence), number
    for number, level in enumerate((0.5, -0.3)):
        assert abs(results[number][-1] / SCALE - level) < 2 ** -20, level


# Appendix A


def test_appendix_a_offset_cancels(tmp_path):
    done = run_bench(tmp_path, "appendix_a_tb", [BENCHES / "appendix_a_tb.v", RTL / "fractal.v"])
    passed, failed = summary(done.stdout)
    assert done.returncode == 0 and failed == 0, done.stdout[-3000:]

    # equation (6) at L0 = 1, then three outputs at every multiple of 8 L0 for L0 = 1, 4 and 64
    assert passed == 8 + 3 * (PERIODS // 8 + PERIODS // 32 + PERIODS // 512)


def test_generator_s2_fault_leaves_residue_at_third_integrator(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    patch = tool("patch")
    (tmp_path / "rtl" / "tb").mkdir(parents=True)
    shutil.copy(RTL / "fractal.v", tmp_path / "rtl" / "fractal.v")
    shutil.copy(BENCHES / "appendix_a_tb.v", tmp_path / "rtl" / "tb" / "appendix_a_tb.v")
    shutil.copy(BENCHES / "check.vh", tmp_path / "rtl" / "tb" / "check.vh")
    patched = subprocess.run([patch, "-p1", "--force", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    done = run_bench(tmp_path, "appendix_a_tb", [tmp_path / "rtl" / "tb" / "appendix_a_tb.v", tmp_path / "rtl" / "fractal.v"])
    passed, failed = summary(done.stdout)
    assert done.returncode != 0 and failed > 0

    # every miss is a residue at the third integrator, and there is one at every multiple
    misses = [line for line in done.stdout.splitlines() if line.startswith("FAIL")]
    assert len(misses) == failed
    assert all(re.search(r": v3 = -?[1-9]\d*$", line) for line in misses), misses[:5]
    assert failed == PERIODS // 8 + PERIODS // 32 + PERIODS // 512


# tools and output


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not installed"):
        run_bench(tmp_path, "sum3_tb", [BENCHES / "sum3_tb.v", RTL / "sum3.v"])


@pytest.mark.parametrize("output", ["", "12 passed, 0 failed\n3 passed, 1 failed\n", "12 passed\n"])
def test_unparsed_summary_fails(output):
    with pytest.raises(pytest.fail.Exception):
        summary(output)


@pytest.mark.parametrize("top, flops", [("sum3", 13 + 23 + 32), ("sinc4", 8 * 38 + 38 + 9 + 3 + 2)])
def test_synthesis_without_latches(tmp_path, top, flops):
    yosys = tool("yosys")
    script = "; ".join([
        f"read_verilog -sv {RTL / (top + '.v')}",
        f"synth -top {top}",
        "check -assert",
        "select -assert-none t:$*latch* t:$_DLATCH*",
        f"select -assert-count {flops} t:$_*DFF*",
    ])
    done = subprocess.run([yosys, "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True, timeout=TIMEOUT)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
