import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = RTL / "tb"
MODULES = ["fractal", "phases", "rotate3", "invswap"]
SUMMARY = re.compile(r"(?m)^(\d+) passed, (\d+) failed$")

# testbench, the modules it needs, parameter overrides
BENCH_RUNS = {
    "fractal": ("fractal_tb", ["fractal"], {}),
    "phases": ("phases_tb", ["phases", "fractal", "invswap"], {}),
    "rotate3": ("rotate3_tb", ["rotate3"], {}),
    "invswap": ("invswap_tb", ["invswap"], {}),
    "control_l0_64": ("control_tb", MODULES, {"L0": 64, "PERIODS": 2048}),
    "control_l0_4": ("control_tb", MODULES, {"L0": 4, "PERIODS": 40}),
    "integrator1_control": ("integrator1_control_tb", MODULES + ["integrator1_control"], {}),
}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


# Icarus 12 ignores $error in a generate block, so the parameter checks need 13 or newer.
def test_icarus_is_13_or_newer():
    done = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True, timeout=60)
    version = re.search(r"Icarus Verilog version (\d+)\.", done.stdout)
    assert version, done.stdout + done.stderr
    assert int(version.group(1)) >= 13, done.stdout.splitlines()[0]


def compile_bench(bench, modules, overrides, tmp_path, rtl=RTL):
    image = tmp_path / f"{bench}.vvp"
    benches = rtl / "tb"
    command = [tool("iverilog"), "-g2012", "-I", str(benches), "-s", bench, "-o", str(image)]
    for name, value in overrides.items():
        command += ["-P", f"{bench}.{name}={value}"]
    command += [str(benches / f"{bench}.v")] + [str(rtl / f"{module}.v") for module in modules]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return image


def simulate(bench, modules, overrides, tmp_path, rtl=RTL):
    image = compile_bench(bench, modules, overrides, tmp_path, rtl)
    done = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    summaries = SUMMARY.findall(done.stdout)
    assert len(summaries) == 1, f"no single summary line\n{done.stdout}{done.stderr}"
    passed, failed = (int(count) for count in summaries[0])
    return done, passed, failed


@pytest.mark.parametrize("run", list(BENCH_RUNS))
def test_bench_passes(run, tmp_path):
    bench, modules, overrides = BENCH_RUNS[run]
    done, passed, failed = simulate(bench, modules, overrides, tmp_path)
    assert done.returncode == 0 and failed == 0 and passed > 0, done.stdout + done.stderr


# The joint testbench must see the hazard when fractal is clocked on the wrong edge.
@pytest.mark.parametrize("fault", ["inv_clock_rising", "inv_on_b_fall"])
def test_control_bench_sees_inv_outside_gap(fault, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(RTL, copy / "rtl")
    patched = subprocess.run([tool("patch"), "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    overrides = {"L0": 4, "PERIODS": 40}
    done, passed, failed = simulate("control_tb", MODULES, overrides, tmp_path, copy / "rtl")
    assert done.returncode != 0 and failed > 0, done.stdout
    assert re.search(r"(?m)^FAIL .*INV changes outside the all-low gap$", done.stdout), done.stdout


# The planted integrator1 faults must already show in the Icarus bench of the top module.
TOP_FAULTS = {
    "invswap_no_exchange": "in and cm are not on Ad with INV low and Bd with INV high",
    "invswap_no_dac_exchange": "dac is not on Bd with INV low and Ad with INV high",
    "rotate3_stuck": "periods off the rotation",
    "integrator1_inv_on_b_fall": "INV changes outside the all-low gap",
}


@pytest.mark.parametrize("fault", list(TOP_FAULTS))
def test_top_bench_sees_integrator1_fault(fault, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(RTL, copy / "rtl")
    patched = subprocess.run([tool("patch"), "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done, passed, failed = simulate("integrator1_control_tb", MODULES + ["integrator1_control"], {}, tmp_path,
                                    copy / "rtl")
    assert done.returncode != 0 and failed > 0, done.stdout
    assert re.search(rf"(?m)^FAIL .*{re.escape(TOP_FAULTS[fault])}", done.stdout), done.stdout


ELABORATION_FAILURES = [
    ("fractal", "L0", 0, "L0 must be 1 or more"),
    ("fractal", "M", 0, "M must be 1 or more"),
    ("fractal", "M", 5, "M must not exceed INDEX_WIDTH"),
    ("phases", "WIDTH", 0, "WIDTH must be 1 or more"),
    ("phases", "DELAY", 0, "DELAY must be 1 or more"),
    ("phases", "DELAY", 6, "DELAY must be below WIDTH"),
    ("phases", "DEAD", 0, "DEAD must be 1 or more"),
]

# the smallest legal values next to each failure
ELABORATION_LIMITS = [
    ("fractal", "L0", 1),
    ("fractal", "M", 1),
    ("fractal", "M", 4),
    ("phases", "DELAY", 5),
    ("phases", "DEAD", 1),
]


def elaborate(module, parameter, value, tmp_path):
    image = tmp_path / f"{module}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", module, "-P", f"{module}.{parameter}={value}", "-o", str(image),
               str(RTL / f"{module}.v")]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return done, image


@pytest.mark.parametrize("module, parameter, value, message", ELABORATION_FAILURES)
def test_parameter_out_of_range_stops_elaboration(module, parameter, value, message, tmp_path):
    done, image = elaborate(module, parameter, value, tmp_path)
    assert done.returncode != 0, done.stdout + done.stderr
    assert message in done.stdout + done.stderr
    assert not image.exists()


@pytest.mark.parametrize("module, parameter, value", ELABORATION_LIMITS)
def test_parameter_at_limit_elaborates(module, parameter, value, tmp_path):
    done, image = elaborate(module, parameter, value, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert image.exists()


@pytest.mark.parametrize("module, parameter, value, message", ELABORATION_FAILURES)
def test_parameter_out_of_range_stops_synthesis(module, parameter, value, message, tmp_path):
    script = f"read_verilog -sv {RTL / module}.v; chparam -set {parameter} {value} {module}; synth -top {module}"
    done = subprocess.run([tool("yosys"), "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode != 0, done.stdout + done.stderr
    assert message in done.stdout + done.stderr


@pytest.mark.parametrize("module", MODULES)
def test_module_synthesizes_without_latches(module, tmp_path):
    report = tmp_path / "stat.json"
    script = (f"read_verilog -sv {RTL / module}.v; synth -top {module}; check -assert; "
              f"select -assert-none t:*latch* t:*LATCH*; tee -q -o {report} stat -json")
    done = subprocess.run([tool("yosys"), "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    cells = json.loads(report.read_text())["design"]["num_cells_by_type"]
    assert cells, "synthesis left no cells"
    assert not [cell for cell in cells if "LATCH" in cell.upper()]
    flops = sum(count for cell, count in cells.items() if "DFF" in cell.upper())
    if module == "invswap":
        assert flops == 0
    else:
        assert flops > 0


def test_top_module_synthesizes_without_latches(tmp_path):
    sources = " ".join(str(RTL / f"{module}.v") for module in MODULES + ["integrator1_control"])
    script = (f"read_verilog -sv {sources}; synth -top integrator1_control; check -assert; "
              "select -assert-none t:*latch* t:*LATCH*")
    done = subprocess.run([tool("yosys"), "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr


# With one dead cycle the closing terminal switch would move after A has risen.
@pytest.mark.parametrize("dead, passes", [(1, False), (2, True)])
def test_top_module_needs_two_dead_cycles(dead, passes, tmp_path):
    image = tmp_path / "top.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "integrator1_control", "-P", f"integrator1_control.DEAD={dead}",
               "-o", str(image)] + [str(RTL / f"{module}.v") for module in MODULES + ["integrator1_control"]]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert (done.returncode == 0) == passes, done.stdout + done.stderr
    assert image.exists() == passes
    if not passes:
        assert "DEAD must be 2 or more" in done.stdout + done.stderr
