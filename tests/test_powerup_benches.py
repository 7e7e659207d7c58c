import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The stand-in drives outp and outn from vcm with a prescribed differential waveform (a pwl,
# so that every peak is a breakpoint) and a fixed common-mode offset.
STANDIN = """* Stand-in for opamp1 with a prescribed output, for bench tests only.
.subckt opamp1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss
Vw w vss pwl(0 0 {points})
Bp outp vss V = v(vcm) + {offset} + 0.5 * v(w)
{outn}
Rbias ibias vss 100k noisy=0
Rcm cmfb_out vss 1meg noisy=0
Rload vdd vss 33k noisy=0
.ends opamp1
"""
OUTN = "Bn outn vss V = v(vcm) + {offset} - 0.5 * v(w)"

END_WINDOWS = {"powerup_slow": 1.07e-3, "powerup_slow_vcm": 1.07e-3, "powerup_fast": 55e-6, "powerup_late_bias": 75e-6}


def peaks(*events):
    """pwl points for triangular pulses (time in s, differential peak in V) of 2 us each."""
    points = []
    for time, volts in events:
        points += [f"{time - 1e-6:.9g} 0", f"{time:.9g} {volts}", f"{time + 1e-6:.9g} 0"]
    return " ".join(points) if points else "1 0"


def standin(events=(), offset=0.0, outn=True):
    return STANDIN.format(points=peaks(*events), offset=offset, outn=OUTN.format(offset=offset) if outn else "")


def run_bench(bench, tmp_path, model, replace=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    for old, new in replace:
        assert old in body
        body = body.replace(old, new)
    (tmp_path / "standin.spice").write_text(model)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.temp 27\n.include standin.spice\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            pass
    return figures, done.stdout + done.stderr


@pytest.mark.parametrize("bench", ["powerup_slow", "powerup_slow_vcm"])
@pytest.mark.parametrize("volts", [0.3, 0.0105, -0.0105])
def test_slow_ramp_reads_largest_differential_output(bench, volts, tmp_path):
    figures, _ = run_bench(bench, tmp_path, standin([(700e-6, volts)]))
    assert figures["od_ramp_mv"] == pytest.approx(abs(volts) * 1000, rel=1e-3)
    assert figures["od_end_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.012, -0.015), (-0.015, 0.012), (0.015, -0.012)])
def test_slow_ramp_picks_the_larger_peak_in_either_order(first, second, tmp_path):
    figures, _ = run_bench("powerup_slow", tmp_path, standin([(600e-6, first), (800e-6, second)]))
    assert figures["od_ramp_mv"] == pytest.approx(15, rel=1e-3)


def test_slow_ramp_ignores_output_below_1v5(tmp_path):
    figures, _ = run_bench("powerup_slow", tmp_path, standin([(400e-6, 0.3), (470e-6, 0.004)]))
    assert figures["od_ramp_mv"] == pytest.approx(4, rel=1e-3)


@pytest.mark.parametrize("bench", sorted(END_WINDOWS))
def test_end_window_reads_late_differential_output(bench, tmp_path):
    figures, _ = run_bench(bench, tmp_path, standin([(END_WINDOWS[bench], -0.0105)]))
    assert figures["od_end_mv"] == pytest.approx(10.5, rel=1e-3)


@pytest.mark.parametrize("bench", sorted(END_WINDOWS))
@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_common_mode_reads_offset_from_vcm(bench, offset, tmp_path):
    figures, _ = run_bench(bench, tmp_path, standin(offset=offset))
    assert figures["cm_end_mv"] == pytest.approx(offset * 1000, abs=0.01)


@pytest.mark.parametrize("bench, run, short", [("powerup_slow", ".tran 2u 1.1m", ".tran 2u 1.09m"),
                                               ("powerup_slow_vcm", ".tran 2u 1.1m", ".tran 2u 0.9m"),
                                               ("powerup_fast", ".tran 0.2u 60u", ".tran 0.2u 59u"),
                                               ("powerup_late_bias", ".tran 0.2u 80u", ".tran 0.2u 79u")])
def test_run_that_stops_early_prints_no_figures(bench, run, short, tmp_path):
    figures, log = run_bench(bench, tmp_path, standin(), replace=[(run, short)])
    assert not {"od_ramp_mv", "od_end_mv", "cm_end_mv"} & set(figures)
    assert "failed" in log


def test_undriven_output_reads_far_past_the_limit(tmp_path):
    figures, _ = run_bench("powerup_fast", tmp_path, standin(outn=False))
    assert figures["od_end_mv"] > 1000


# A differential tank near 4 MHz across the outputs (with the bench's 5 pF loads), whose net
# conductance turns negative between two times and saturates at 0.1 V. With the window and the
# conductance below, an oscillation grows from a 20 nA kick to 60 mV (gear) and 65 mV (trap) in
# runs at a 5 ns largest step, while gear at a 2 us or a 50 ns largest step damped it to 4.2 mV,
# under the rows' 10 mV.
TANK = """* Stand-in for opamp1: a weakly growing oscillation near 4 MHz, for bench tests only.
.subckt opamp1 inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss
Lp outp mid 316.6u
Ln mid outn 316.6u
Rcp outp vcm 100k noisy=0
Rcn outn vcm 100k noisy=0
Bg outp outn I = (time > {start} && time < {stop} ? -{conductance} : 2u) * 0.1 * tanh((v(outp) - v(outn)) / 0.1)
Rbias ibias vss 100k noisy=0
Rcm cmfb_out vss 1meg noisy=0
Rload vdd vss 33k noisy=0
.ends opamp1
"""


@pytest.mark.parametrize("bench", ["powerup_slow", "powerup_slow_vcm"])
def test_slow_ramp_sees_a_weakly_growing_oscillation(bench, tmp_path):
    figures, _ = run_bench(bench, tmp_path, TANK.format(start="700u", stop="790u", conductance="5.5u"))
    assert figures["od_ramp_mv"] == pytest.approx(62, rel=0.15)
