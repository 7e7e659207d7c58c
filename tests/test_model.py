import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from opsizer import loopgain

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "opamp1_model.spice"
SUPPLY = 3.3
VCM = 1.65
SLEW_TOLERANCE = 0.05

SOURCES = f"""Vdd vdd 0 {SUPPLY}
Vcm vcm 0 {VCM}
Ib vdd ibias 2u
"""
LOADS = """Clp outp 0 5p
Cln outn 0 5p
"""


@pytest.fixture(scope="module")
def parameters(model_osdi):
    """The defaults of the model's subcircuit, once `make model` has built the .osdi."""
    header = re.search(r"(?ms)^\.subckt opamp1 .*?\n(?!\+)", MODEL.read_text()).group(0)
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", header)}


def simulate(folder, body, title="* opamp1 model check"):
    """The log of a deck on the model, which fails on any error line."""
    deck = folder / "deck.sp"
    deck.write_text(f"{title}\n.include {MODEL}\n.control\nset num_threads=1\n.endc\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2", "ROOT": str(ROOT)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b|error:)", log), log
    return log


def run_bench(folder, bench, settings=""):
    """A bench from benches/ with the model in place of the netlist and settings on its instance."""
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    instance = "vdd 0 opamp1\n"
    assert instance in body
    return simulate(folder, body.replace(instance, f"vdd 0 opamp1 {settings}\n"), title)


def figures_of(log):
    figures = {}
    for name, value in re.findall(r"(?m)^\s*([\w()]+)\s*=\s*(\S+)", log):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            pass
    return figures


def settings_of(values):
    return " ".join(f"{name}={value:g}" for name, value in values.items())


def ceiling(parameters):
    """The asymptote of the model's tanh output limit."""
    return parameters["swing"] / 2 / math.sqrt(1 - 1e4 / 10 ** (parameters["gain_db"] / 20))


# operating point

@pytest.mark.parametrize("offset", [0.0, 2.5e-3])
def test_operating_point_without_nodesets(parameters, tmp_path, offset):
    log = simulate(tmp_path, SOURCES + LOADS + f"""Xdut outn outp outp outn vcm ibias cmfb cmfb vdd 0 opamp1 vos={offset}
.control
op
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let supply = -i(Vdd)
print differential common supply v(ibias) v(cmfb)
.endc
.end
""")
    assert not re.search(r"gmin|source stepping", log, re.IGNORECASE), log
    figures = figures_of(log)
    assert figures["differential"] == pytest.approx(offset, abs=1e-6)
    assert figures["common"] == pytest.approx(VCM, abs=1e-3)
    assert figures["supply"] == pytest.approx(parameters["idd"], rel=1e-3)
    assert figures["v(ibias)"] == pytest.approx(parameters["vbias"], abs=1e-3)
    assert figures["v(cmfb)"] == pytest.approx(2.27, abs=0.01)


@pytest.mark.parametrize("drive", [3.0, -0.5, 1e-3])
def test_open_loop_output_stays_at_its_limit(parameters, tmp_path, drive):
    log = simulate(tmp_path, SOURCES + LOADS + f"""Vp inp 0 {VCM + drive / 2}
Vn inn 0 {VCM - drive / 2}
Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
.control
op
let differential = v(outp) - v(outn)
print differential
.endc
.end
""")
    limit = ceiling(parameters)
    output = figures_of(log)["differential"]
    assert math.copysign(1, output) == math.copysign(1, drive)
    assert 0.99 * limit < abs(output) < 1.01 * limit


# small signal

@pytest.mark.parametrize("changes", [{}, {"gain_db": 90, "ugb": 10e6, "pm": 55}])
def test_ac_figures_are_the_parameters(parameters, tmp_path, changes):
    expected = parameters | changes
    settings = settings_of(changes)

    (tmp_path / "ac").mkdir()
    figures = figures_of(run_bench(tmp_path / "ac", "ac", settings))
    assert figures["dc_gain_db"] == pytest.approx(expected["gain_db"], abs=0.1)
    assert figures["ugb_mhz"] * 1e6 == pytest.approx(expected["ugb"], rel=0.01)

    (tmp_path / "loop").mkdir()
    run_bench(tmp_path / "loop", "loop", settings)
    phase_margin, _ = loopgain.margins(*loopgain.load(tmp_path / "loop", "loop"))
    assert phase_margin == pytest.approx(expected["pm"], abs=0.5)


def test_swing_edges_are_the_parameter(parameters, tmp_path):
    edge = parameters["swing"] / 2
    drives = [side * (edge + step * 0.01) for side in (1, -1) for step in range(-3, 4)]
    log = simulate(tmp_path, SOURCES + LOADS + f"""Vd vd 0 dc 0 ac 1
Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
Rfp outp fbp 1G
Rfn outn fbn 1G
Cfp fbp 0 1k
Cfn fbn 0 1k
Ep inp fbn vd 0 0.5
En inn fbp vd 0 -0.5
.control
foreach drive {" ".join(f"{drive:.4f}" for drive in drives)}
  alter vd dc = $drive
  op
  let output = v(outp) - v(outn)
  echo output $&output
  ac lin 1 1 1
  let gain = mag(v(outp) - v(outn))
  echo gain $&gain
end
.endc
.end
""")
    outputs = [float(value) for value in re.findall(r"(?m)^output (\S+)", log)]
    gains = [20 * math.log10(float(value)) for value in re.findall(r"(?m)^gain (\S+)", log)]
    assert len(outputs) == len(gains) == len(drives)

    # 80 dB crossing on each side
    for side in (slice(0, 7), slice(7, 14)):
        level, output = np.array(gains[side]), np.abs(outputs[side])
        assert level[0] > 80 > level[-1]
        assert np.interp(-80, -level, output) == pytest.approx(edge, abs=2e-3)


def test_common_mode_bandwidth_and_input_capacitance(parameters, tmp_path):
    log = simulate(tmp_path, LOADS + f"""Vdd vdd 0 {SUPPLY}
Vcm vcm 0 dc {VCM} ac 1
Ib vdd ibias 2u
Vp inp 0 dc {VCM} ac 1
Vn inn 0 {VCM}
Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
.control
ac dec 100 1k 100meg
let common = db((v(outp) + v(outn)) / 2)
meas ac corner when common=-3.0103
let capacitance = mag(i(Vp)) / (2 * pi * frequency)
meas ac input find capacitance at=1meg
.endc
.end
""")
    figures = figures_of(log)
    assert figures["corner"] == pytest.approx(parameters["cm_bandwidth"], rel=0.01)
    assert figures["input"] == pytest.approx(parameters["cin"], rel=0.01)


# slew

def slew_rate(time, voltage, start, stop):
    """Slope between the 20% and 80% points of one output's move from start to stop."""
    window = (time >= start) & (time < stop)
    time, voltage = time[window], voltage[window]
    share = (voltage - voltage[0]) / (voltage[-1] - voltage[0])
    low, high = (crossing(time, share, level) for level in (0.2, 0.8))
    return 0.6 * (voltage[-1] - voltage[0]) / (high - low)


def crossing(time, share, level):
    """Time of the first crossing of level, between the two samples around it."""
    index = int(np.argmax(share >= level))
    return np.interp(level, share[index - 1:index + 1], time[index - 1:index + 1])


def slew_errors(measured, rise, fall, tolerance=SLEW_TOLERANCE):
    """Edges whose rate is off rise (rising) or fall (falling) by more than tolerance."""
    errors = []
    for edge, rate in measured.items():
        expected = rise if rate > 0 else -fall
        if abs(rate / expected - 1) > tolerance:
            errors.append(f"{edge}: {rate / 1e6:.3f} V/us against {expected / 1e6:.3f} V/us")
    return errors


STEP = 1e-6
RELEASE = 6e-6
END = 12e-6


def step_response(tmp_path, settings=""):
    """Slew rates of both outputs for a 1 V differential step in unity feedback and its release."""
    edges = f"0 0 {STEP:g} 0 {STEP + 1e-9:g} {{level}} {RELEASE:g} {{level}} {RELEASE + 1e-9:g} 0"
    simulate(tmp_path, SOURCES + LOADS + f"""Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1 {settings}
Vp inn outp pwl({edges.format(level=-0.5)})
Vn inp outn pwl({edges.format(level=0.5)})
.control
set wr_singlescale
set wr_vecnames
tran 2n {END:g}
wrdata step.dat v(outp) v(outn)
.endc
.end
""")
    table = np.loadtxt(tmp_path / "step.dat", skiprows=1)
    time = table[:, 0]
    return {f"{name} {part}": slew_rate(time, table[:, column], start, stop)
            for column, name in ((1, "outp"), (2, "outn"))
            for part, start, stop in (("step", STEP / 2, RELEASE), ("release", RELEASE, END))}


def test_slew_rates_are_the_parameters(parameters, tmp_path):
    measured = step_response(tmp_path)
    rise, fall = parameters["slew_rise"], parameters["slew_fall"]
    assert slew_errors(measured, rise, fall) == []
    assert measured["outp step"] > 0 > measured["outn step"]


def test_slew_check_fails_on_a_wrong_rate(parameters, tmp_path):
    measured = step_response(tmp_path)
    rise, fall = parameters["slew_rise"], parameters["slew_fall"]
    assert slew_errors(measured, 2 * rise, fall)
    assert slew_errors(measured, rise, fall / 2)
    assert slew_errors(measured, fall, rise)


def test_slew_check_fails_on_swapped_parameters(parameters, tmp_path):
    rise, fall = parameters["slew_rise"], parameters["slew_fall"]
    measured = step_response(tmp_path, f"slew_rise={fall:g} slew_fall={rise:g}")
    assert slew_errors(measured, rise, fall)
    assert slew_errors(measured, fall, rise) == []


# switched-capacitor integrator

def test_switched_capacitor_integrator(parameters, tmp_path):
    # four 0.6 pF input capacitors and 1.95 pF integrating capacitor per side, 4/13 as in integrator1
    log = simulate(tmp_path, SOURCES + LOADS + """.param c=0.6p ci=1.95p vin=0.05
Vinp vinp 0 {1.65 + vin / 2}
Vinn vinn 0 {1.65 - vin / 2}
Va a 0 pulse(0 3.3 0.1u 1n 1n 2.3u 5u)
Vb b 0 pulse(0 3.3 2.6u 1n 1n 2.3u 5u)
Vrst rst 0 pwl(0 3.3 50n 3.3 51n 0)
.model switch sw vt=1.65 vh=0.1 ron=100 roff=1e13

.subckt branch in node vcm a b c=0.6p
S1 left in a 0 switch
S2 left vcm b 0 switch
S3 right vcm a 0 switch
S4 right node b 0 switch
C1 left right {c}
.ends branch

Xp1 vinp sump vcm a b branch c={c}
Xp2 vinp sump vcm a b branch c={c}
Xp3 vinp sump vcm a b branch c={c}
Xp4 vinp sump vcm a b branch c={c}
Xn1 vinn sumn vcm a b branch c={c}
Xn2 vinn sumn vcm a b branch c={c}
Xn3 vinn sumn vcm a b branch c={c}
Xn4 vinn sumn vcm a b branch c={c}
CIp sump outn {ci}
CIn sumn outp {ci}
Srp sump outn rst 0 switch
Srn sumn outp rst 0 switch
Xdut sump sumn outp outn vcm ibias cmfb cmfb vdd 0 opamp1
.control
tran 10n 50.1u
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran half find differential at=25u
meas tran full find differential at=50u
meas tran common_end find common at=50u
.endc
.end
""")
    figures = figures_of(log)
    step = -4 * 0.6 / 1.95 * 0.05
    assert figures["half"] == pytest.approx(5 * step, rel=0.005)
    assert figures["full"] == pytest.approx(10 * step, rel=0.005)
    assert figures["common_end"] == pytest.approx(VCM, abs=1e-3)


# supply ramp

@pytest.mark.parametrize("start", ["", "uic"])
def test_supply_ramp(parameters, tmp_path, start):
    log = simulate(tmp_path, LOADS + f"""Vdd vdd 0 pwl(0 0 10u {SUPPLY})
Vcm vcm 0 pwl(0 0 10u {VCM})
Ib vdd ibias 2u
Xdut outn outp outp outn vcm ibias cmfb cmfb vdd 0 opamp1
.control
tran 0.1u 20u {start}
let differential = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - v(vcm)
let supply = -i(Vdd)
meas tran differential_end find differential at=20u
meas tran common_end find common at=20u
meas tran supply_end find supply at=20u
.endc
.end
""")
    figures = figures_of(log)
    assert figures["differential_end"] == pytest.approx(0, abs=1e-3)
    assert figures["common_end"] == pytest.approx(0, abs=1e-3)
    assert figures["supply_end"] == pytest.approx(parameters["idd"], rel=1e-3)
