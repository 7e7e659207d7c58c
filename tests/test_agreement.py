import copy
import tempfile
from pathlib import Path

import pytest

from opsizer import agree, design, netlist, sizes

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "build" / "opamp1" / "design.toml"
TARGETS = ROOT / "designs" / "opamp1.toml"
LIMITS = ROOT / "signoff" / "opamp1.limits.toml"
TABLES = ROOT / "build" / "gmid"

# Figures whose prediction misses its tolerance today. Each stays listed in signoff/pending
# under adc:sizer:prediction_agreement with the figures seen.
MISSES = {}


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Prediction inputs at tt, 27 C and the ngspice figures of the same design."""
    if not DESIGN.is_file():
        pytest.fail(f"{DESIGN} is missing: run make design first")
    work = tmp_path_factory.mktemp("agreement")
    table = sizes.load(DESIGN)
    spec, points, limits = design.load_targets(TARGETS, LIMITS)
    designer = design.Designer(spec, [p for p in points if p[1] == "tt" and p[2] == 27.0], TABLES, work)
    designer.attach_corners(limits)
    sized = {section: table[section] for section in design.SIZE_SECTIONS}
    designer.measure_passives(sized)
    values = designer.values(sized, designer.points[0])
    cell = netlist.write(DESIGN, work / "opamp1.spice")
    return values, table["predicted"]["tt_27"], agree.simulate(cell, work)


@pytest.mark.parametrize("figure", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES else name
    for name in agree.TOLERANCES])
def test_prediction_agrees(typical, figure):
    _, predicted, simulated = typical
    agrees, line = agree.judge(figure, predicted[figure], simulated[agree.TOLERANCES[figure][0]])
    assert agrees, line


def test_written_prediction_is_the_model(typical):
    values, predicted, _ = typical
    again = design.figures(values)
    for figure in agree.TOLERANCES:
        assert again[figure] == pytest.approx(predicted[figure], rel=1e-3)


def test_halved_gm1_fails(typical):
    values, _, simulated = typical
    halved = copy.deepcopy(values)
    halved["gm1"] /= 2
    judged = agree.compare(design.figures(halved), simulated)
    assert not all(agrees for agrees, _ in judged.values()), [line for _, line in judged.values()]
    assert not judged["vn_100k"][0]


@pytest.mark.parametrize("figure, predicted, simulated, agrees", [
    ("vn_100k", 20.0, 20.0 * 1.26, True), ("vn_100k", 20.0, 20.0 * 1.27, False), ("vn_100k", 20.0 * 1.27, 20.0, False),
    ("dc_gain_db", 100.0, 105.9, True), ("dc_gain_db", 100.0, 106.1, False), ("dc_gain_db", 106.1, 100.0, False),
    ("ugb_mhz", 4.0, 7.9, True), ("ugb_mhz", 4.0, 8.1, False), ("ugb_mhz", 8.1, 4.0, False),
    ("idd_ua", 80.0, float("nan"), False), ("ugb_mhz", 0.0, 4.0, False),
])
def test_judge_limits(figure, predicted, simulated, agrees):
    assert agree.judge(figure, predicted, simulated)[0] is agrees


def test_missing_design_fails(tmp_path):
    with pytest.raises(sizes.SizesError):
        sizes.load(tmp_path / "design.toml")
