import copy
import math
import re
import tomllib
from pathlib import Path

import pytest

from opsizer import cli, design, gmid, refine, sizes

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "designs" / "opamp1.toml"
LIMITS = ROOT / "signoff" / "opamp1.limits.toml"
TABLES = ROOT / "build" / "gmid"
SIZES = ROOT / "designs" / "opamp1.sizes.toml"
START = ROOT / "build" / "opamp1" / "design.toml"
SPEC = tomllib.loads(TARGETS.read_text())


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    gmid.choose_kit(LIMITS)


def table():
    return sizes.load(SIZES)


# currents against the mirrors

def test_committed_sizes_agree_with_their_mirrors():
    sizes.check_currents(table())


@pytest.mark.parametrize("name", ["tail", "sink", "output_sink", "error_tail", "bias_branch", "load_fixed", "load_cmfb",
                                  "negative_tail", "second_stage", "input", "cascode"])
@pytest.mark.parametrize("factor, good", [(1 + 5e-5, True), (1 + 2e-4, False), (1 - 2e-4, False)])
def test_current_off_its_mirrors(name, factor, good):
    sized = table()
    sized["currents"][name] *= factor
    if good:
        sizes.check_currents(sized)
    else:
        with pytest.raises(sizes.SizesError, match=name):
            sizes.check_currents(sized)


def test_multiplier_changed_alone_is_refused():
    sized = table()
    sized["multiplier"]["sink"] += 1
    with pytest.raises(sizes.SizesError, match="sink"):
        sizes.check_currents(sized)


@pytest.mark.parametrize("count", [2.5, 0, -1, "4"])
def test_multiplier_not_a_whole_count_is_refused(count):
    sized = table()
    sized["multiplier"]["error_load"] = count
    with pytest.raises(sizes.SizesError):
        sizes.check_currents(sized)


def test_missing_reference_is_refused(tmp_path):
    bad = tmp_path / "sizes.toml"
    bad.write_text(SIZES.read_text().replace("reference = 1\n", ""))
    with pytest.raises(sizes.SizesError, match="reference"):
        sizes.load(bad)


# bounds and drawable choices

def space(**changes):
    spec = copy.deepcopy(SPEC)
    spec["refine"]["bounds"].update(changes)
    return refine.Space.read(spec)


def test_missing_bounds_fail():
    spec = copy.deepcopy(SPEC)
    del spec["refine"]
    with pytest.raises(refine.RefineError, match="refine.bounds"):
        refine.Space.read(spec)


@pytest.mark.parametrize("value", [[4.0, 2.0], [0.0, 2.0], [1.0], "garbled", [1.0, "x"]])
def test_garbled_bound_fails(value):
    with pytest.raises(refine.RefineError, match="tail"):
        space(tail=value)


def test_unknown_bound_fails():
    with pytest.raises(refine.RefineError, match="unknown"):
        space(nokit=[1.0, 2.0])


@pytest.mark.parametrize("reference, unit", [(1, 2.0), (2, 1.0)])
def test_snapped_currents_are_whole_units(reference, unit):
    found = space().snap({**refine.choices(table()), "reference": reference, "tail": 21.3, "sink": 6.6,
                          "output_sink": 5.1, "error_tail": 3.1, "bias_branch": 1.4}, 12)
    assert found["reference"] == reference
    assert found["tail"] / (2 * unit) == round(found["tail"] / (2 * unit))
    assert found["error_tail"] / (2 * unit) == round(found["error_tail"] / (2 * unit))
    for name in ("sink", "output_sink", "bias_branch"):
        assert found[name] / unit == round(found[name] / unit)
    assert abs(found["tail"] - 21.3) <= unit
    sizes.check_currents(refine.build(table(), found))


def test_snap_stays_inside_the_bounds():
    found = space().snap({**refine.choices(table()), "tail": 1000.0, "sink": 0.1, "capacitor_side": 5.0}, 12)
    assert found["tail"] == 40.0
    assert found["sink"] == 2.0
    assert found["capacitor_side"] == 20.0


def test_snap_keeps_the_input_area():
    found = space().snap({**refine.choices(table()), "input_finger": 1.2, "input_length": 1.0}, 12)
    assert found["input_finger"] * 12 * found["input_length"] >= SPEC["targets"]["input_area_um2"] - 1e-9


def test_start_is_drawn_as_it_is():
    start = table()
    found = space().snap(refine.choices(start), start["device"]["input"]["ng"])
    built = refine.build(start, found)
    for section in ("currents", "multiplier"):
        assert built[section] == pytest.approx(start[section])


def test_no_whole_count_inside_the_bounds_fails():
    with pytest.raises(refine.RefineError, match="tail"):
        space(tail=[1.0, 3.0]).snap({**refine.choices(table()), "tail": 2.0}, 12)


# judging candidates

POINTS = ("tt_27", "ss_85")
GOOD = {"ac.dc_gain_db": 101.0, "ac.ugb_mhz": 4.0, "loop.pm_deg": 70.0, "loop.gm_db": 10.0, "noise.vn_100k": 19.0,
        "cmloop.pm_deg": 60.0, "cmloop.gm_db": 10.0, "supply.idd_ua": 70.0}


def result(first=None, second=None, saturation=(150.0, 150.0), current=70.0, area=1000.0, failure=""):
    base = dict(GOOD, **{"supply.idd_ua": current})
    figures = {POINTS[0]: dict(base, **(first or {})), POINTS[1]: dict(base, **(second or {}))}
    return refine.Result({}, {}, figures, {POINTS[0]: ("XA", saturation[0]), POINTS[1]: ("XB", saturation[1])},
                         failure, area, points=POINTS)


TARGET = SPEC["targets"]


@pytest.mark.parametrize("values, worst", [((100.5, 102.0), "tt_27"), ((102.0, 100.5), "ss_85")])
def test_floor_target_worst_point_in_both_orders(values, worst):
    found = result({"ac.dc_gain_db": values[0]}, {"ac.dc_gain_db": values[1]}).margins(TARGET)["dc_gain_db"]
    assert found[2] == worst
    assert found[0] == pytest.approx((100.5 - 100) / 10)


@pytest.mark.parametrize("values, worst", [((19.8, 18.0), "tt_27"), ((18.0, 19.8), "ss_85")])
def test_ceiling_target_worst_point_in_both_orders(values, worst):
    found = result({"noise.vn_100k": values[0]}, {"noise.vn_100k": values[1]}).margins(TARGET)["input_noise_nv"]
    assert found[2] == worst
    assert found[0] == pytest.approx((20 - 19.8) / 2)


@pytest.mark.parametrize("figure, target, inside, past", [
    ("ac.dc_gain_db", "dc_gain_db", 100.01, 99.99), ("noise.vn_100k", "input_noise_nv", 19.99, 20.01),
    ("loop.pm_deg", "phase_margin_deg", 65.01, 64.99), ("supply.idd_ua", "supply_current_ua", 79.99, 80.01)])
def test_targets_just_inside_and_just_past(figure, target, inside, past):
    assert result({figure: inside}).feasible(TARGET)
    assert not result({figure: past}).feasible(TARGET)
    assert result({figure: past}).worst(TARGET)[1] == target


def test_saturation_just_past_fails():
    assert result(saturation=(100.1, 150.0)).feasible(TARGET)
    assert not result(saturation=(150.0, 99.9)).feasible(TARGET)
    assert result(saturation=(150.0, 99.9)).worst(TARGET)[1:] == ("saturation_margin_mv", "ss_85")


def test_failed_run_never_passes():
    failed = result(failure="noise at ss_85: ngspice failed")
    assert not failed.feasible(TARGET)


def test_missing_figure_reads_as_a_failed_target():
    missing = result()
    del missing.figures["ss_85"]["loop.pm_deg"]
    margins = missing.margins(TARGET)
    assert margins["phase_margin_deg"] == (refine.FAILED_MARGIN, "phase_margin_deg", "ss_85")
    assert margins["dc_gain_db"][0] > 0


@pytest.mark.parametrize("first, second", [(60.0, 70.0), (70.0, 60.0)])
def test_least_current_wins_in_both_orders(first, second):
    one, other = result(current=first), result(current=second)
    assert refine.better(one, other, TARGET) == (first < second)
    assert refine.better(other, one, TARGET) == (second < first)


@pytest.mark.parametrize("first, second", [(900.0, 1000.0), (1000.0, 900.0)])
def test_area_breaks_a_tie_in_both_orders(first, second):
    one, other = result(area=first), result(area=second)
    assert refine.better(one, other, TARGET) == (first < second)
    assert refine.better(other, one, TARGET) == (second < first)


def test_meeting_the_targets_beats_less_current():
    good, cheap = result(current=75.0), result({"loop.pm_deg": 50.0}, current=40.0)
    assert refine.better(good, cheap, TARGET)
    assert not refine.better(cheap, good, TARGET)


@pytest.mark.parametrize("first, second", [(50.0, 60.0), (60.0, 50.0)])
def test_infeasible_ones_by_their_worst_margin(first, second):
    one, other = result({"loop.pm_deg": first}), result({"loop.pm_deg": second})
    assert refine.better(one, other, TARGET) == (first > second)
    assert refine.better(other, one, TARGET) == (second > first)


# the comparison table

def history(path, method, seed, rows):
    lines = ["method,seed,batch,runs,current_ua,worst_margin,worst_target,feasible,best_feasible_ua"]
    for batch, (runs, margin, best) in enumerate(rows, 1):
        lines.append(f"{method},{seed},{batch},{runs},70.0,{margin},dc_gain_db,{int(best != 'none')},{best}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("bests", [(60.0, 62.0), (62.0, 60.0)])
def test_study_takes_the_least_refine_current_in_both_orders(tmp_path, bests):
    files = [history(tmp_path / f"refine_{seed}.csv", "refine", seed, [(54, 0.1, "70.0"), (108, 0.1, f"{best}")])
             for seed, best in enumerate(bests, 1)]
    files.append(history(tmp_path / "blind_1.csv", "blind", 1, [(54, -1.0, "none"), (108, 0.2, "61.0"), (162, 0.2, "61.0")]))
    lines = refine.study(files)
    assert lines[0].startswith("refine's best: 60.00 uA")
    blind = next(line for line in lines if line.startswith("blind "))
    assert blind.split()[-1] == "108"
    assert any("times refine's runs" in line for line in lines)


def test_study_blind_that_never_reaches(tmp_path):
    files = [history(tmp_path / "refine_1.csv", "refine", 1, [(54, 0.1, "60.0")]),
             history(tmp_path / "blind_1.csv", "blind", 1, [(54, -2.0, "none"), (108, -0.5, "none")])]
    lines = refine.study(files)
    blind = next(line for line in lines if line.startswith("blind "))
    assert "none" in blind and blind.endswith("not reached")
    assert "-0.500" in blind
    assert any("never reached it within 108 ngspice runs" in line for line in lines)


def test_study_without_a_feasible_refine_fails(tmp_path):
    files = [history(tmp_path / "refine_1.csv", "refine", 1, [(54, -0.1, "none")])]
    with pytest.raises(refine.RefineError, match="met every target"):
        refine.study(files)


def test_study_of_garbled_and_missing_files_fails(tmp_path):
    bad = tmp_path / "refine_1.csv"
    bad.write_text("method,seed,batch\nrefine,one,1\n")
    with pytest.raises(refine.RefineError):
        refine.study([bad])
    with pytest.raises(refine.RefineError):
        refine.study([tmp_path / "none.csv"])
    empty = tmp_path / "refine_2.csv"
    empty.write_text("method,seed,batch,runs,current_ua,worst_margin,worst_target,feasible,best_feasible_ua\n")
    with pytest.raises(refine.RefineError, match="no batches"):
        refine.study([empty])


# the step from the command line

def run(targets, out, *options):
    return cli.main(["refine", str(targets), str(LIMITS), str(TABLES), str(START), str(out), *options])


def test_bad_target_file_fails(tmp_path, capsys):
    bad = tmp_path / "opamp1.toml"
    bad.write_text(TARGETS.read_text().replace("tail = [8.0, 40.0]", "tail = [40.0, 8.0]"))
    out = tmp_path / "refined.toml"
    assert run(bad, out, "--evaluations", "1") == 1
    assert not out.exists()
    assert "tail" in capsys.readouterr().err


def test_garbled_target_file_fails(tmp_path):
    bad = tmp_path / "opamp1.toml"
    bad.write_text(TARGETS.read_text().replace("[refine.bounds]", "[refine.bounds"))
    out = tmp_path / "refined.toml"
    assert run(bad, out, "--evaluations", "1") == 1
    assert not out.exists()


def test_budget_of_zero_fails(tmp_path, capsys):
    out = tmp_path / "refined.toml"
    assert run(TARGETS, out, "--evaluations", "0") == 1
    assert not out.exists()
    assert "no candidate was simulated" in capsys.readouterr().err


def test_negative_budget_fails(tmp_path):
    out = tmp_path / "refined.toml"
    assert run(TARGETS, out, "--evaluations", "-1") == 1
    assert not out.exists()


def test_failed_ngspice_run_is_a_failed_candidate(tmp_path):
    def runner(deck, folder):
        if "noise" in deck.splitlines()[0]:
            raise gmid.TableError(f"ngspice failed in {folder}: a made-up failure")
        return ""

    with pytest.raises(refine.RefineError, match="no candidate of 54 ngspice runs meets every target"):
        refine.run(TARGETS, LIMITS, TABLES, START, tmp_path / "refined.toml", "test", evaluations=1, jobs=2,
                   runner=runner, report=lambda line: None)
    assert not (tmp_path / "refined.toml").exists()


def test_failure_of_one_run_fails_the_candidate(tmp_path):
    start = sizes.load(START)
    spec, points, limits = design.load_targets(TARGETS, LIMITS)
    designer = design.Designer(spec, points[:1], TABLES, tmp_path)
    designer.attach_corners(limits)

    def runner(deck, folder):
        raise gmid.TableError(f"ngspice failed in {folder}: a made-up failure")

    evaluator = refine.Evaluator(designer, tmp_path / "runs", 6, jobs=2, runner=runner)
    drawn = refine.Space.read(spec).snap(refine.choices(start), start["device"]["input"]["ng"])
    found = evaluator.evaluate(drawn, refine.build(start, drawn))
    assert found.failure and not found.feasible(spec["targets"])
    assert evaluator.runs == 6
    with pytest.raises(refine.BudgetSpent):
        evaluator.evaluate({**drawn, "sink": drawn["sink"] + 2}, refine.build(start, {**drawn, "sink": drawn["sink"] + 2}))


# one real batch: the design step's result at all nine points

@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    if not START.is_file():
        pytest.fail(f"{START} is missing: run make design first")
    folder = tmp_path_factory.mktemp("refine")
    lines = []
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        path, best = refine.run(TARGETS, LIMITS, TABLES, START, folder / "refined.toml", "test", evaluations=1,
                                history=folder / "history.csv", report=lines.append)
    return path, best, lines, folder


def test_smoke_run_writes_the_start(smoke):
    path, best, lines, folder = smoke
    written = sizes.load(path)
    start = sizes.load(START)
    assert written["currents"] == pytest.approx(start["currents"])
    assert set(written["simulated"]) == {f"{corner}_{temp}" for corner in ("tt", "ss", "ff") for temp in (0, 27, 85)}
    assert lines[0].startswith("batch 1: 54 ngspice runs")
    assert (folder / "history.csv").read_text().count("\n") == 2


def test_smoke_current_against_the_branch_sum(smoke):
    # the sum of the branch currents that the mirrors set, counted by hand from the sizes file:
    # ibias + 3 bias branches + tail + 2 sinks + 2 second stages + error tail
    _, best, _, _ = smoke
    start = sizes.load(START)
    currents = start["currents"]
    hand = (start["bias"]["ibias"] + 3 * currents["bias_branch"] + currents["tail"] + 2 * currents["sink"]
            + 2 * currents["second_stage"] + currents["error_tail"])
    assert hand == pytest.approx(73.0)
    assert best.current() == pytest.approx(hand, rel=0.02)


def test_unreachable_target_ends_with_the_best_figures(tmp_path, capsys):
    strict = tmp_path / "opamp1.toml"
    strict.write_text(TARGETS.read_text().replace("dc_gain_db = 100.0", "dc_gain_db = 140.0"))
    out = tmp_path / "refined.toml"
    assert run(strict, out, "--evaluations", "1") == 1
    assert not out.exists()
    captured = capsys.readouterr()
    assert re.search(r"dc_gain_db: [\d.]+ at \w+ \(target 140\)", captured.out)
    assert "dc_gain_db" in captured.err
