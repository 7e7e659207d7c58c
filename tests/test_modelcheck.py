from pathlib import Path

import pytest

from opsizer import gmid, modelcheck

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "modelcheck_opamp1.lib"
FIGURES = list(modelcheck.TOLERANCES)


def edge(figure, extracted, side, past):
    """A model value just inside (past < 1) or just outside (past > 1) the tolerance of a figure."""
    _, kind, bound = modelcheck.TOLERANCES[figure]
    step = bound * past * (1 if kind == "difference" else extracted)
    return extracted + side * step


# judge

@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("side", [1, -1])
def test_judge_at_the_tolerance_edge(figure, side):
    extracted = 4.6
    assert modelcheck.judge(figure, edge(figure, extracted, side, 0.999), extracted)[0]
    assert not modelcheck.judge(figure, edge(figure, extracted, side, 1.001), extracted)[0]


def test_twice_the_unity_gain_frequency_fails():
    assert not modelcheck.judge("ugb_mhz", 9.2, 4.6)[0]
    assert not modelcheck.judge("ugb_mhz", 2.3, 4.6)[0]


def test_swapped_slew_rates_fail():
    extracted = {"slew_rise_v_per_us": 1.58, "slew_fall_v_per_us": 0.44}
    model = {"slew_rise_v_per_us": 0.44, "slew_fall_v_per_us": 1.58}
    for figure in extracted:
        agrees, line = modelcheck.judge(figure, model[figure], extracted[figure])
        assert not agrees and "MISS" in line


@pytest.mark.parametrize("model, extracted", [(None, 67.5), (67.5, None), (float("nan"), 67.5)])
def test_a_missing_figure_fails(model, extracted):
    agrees, line = modelcheck.judge("pm_deg", model, extracted)
    assert not agrees and "MISS" in line


def test_a_missing_file_fails(tmp_path, capsys):
    assert modelcheck.main([str(tmp_path / "none.spice"), str(STANDIN), "--work", str(tmp_path)]) == 1
    assert modelcheck.main([str(STANDIN), str(tmp_path / "none.lib"), "--work", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().out


# benches on the model

@pytest.fixture(scope="module")
def model_built(model_osdi):
    gmid.choose_kit(modelcheck.LIMITS)


def test_model_benches_give_every_figure(model_built, tmp_path):
    found, errors = modelcheck.measure(tmp_path, cell=modelcheck.model_cell(STANDIN, "tt_27"))
    assert errors == []
    assert found["dc_gain_db"] == pytest.approx(104.1, abs=0.1)
    assert found["ugb_mhz"] == pytest.approx(4.61, rel=0.01)
    assert found["pm_deg"] == pytest.approx(67.5, abs=0.5)
    assert found["slew_rise_v_per_us"] == pytest.approx(1.5, rel=0.05)
    assert found["slew_fall_v_per_us"] == pytest.approx(0.5, rel=0.05)
    assert 0 < found["settle_us"] < 3.4
    assert found["vout_pp_v"] == pytest.approx(5.66, abs=0.02)
    assert found["idd_ua"] == pytest.approx(73.4, rel=1e-3)


@pytest.fixture
def model_netlist(tmp_path):
    """The stand-in as a netlist to include, so that both sides run the model."""
    path = tmp_path / "model.spice"
    path.write_text(f"* opamp1 model as a netlist\n.lib {STANDIN} tt_27\n")
    return path


def test_the_model_agrees_with_itself(model_built, model_netlist, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(modelcheck, "LISTED", {})
    assert modelcheck.main([str(model_netlist), str(STANDIN), "--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(FIGURES) + 1 and " agrees " in lines[-1]


# a listed figure that misses leaves the check passing, and one that agrees fails it
@pytest.mark.parametrize("settle, passes, says", [(1.16, True, "listed miss: a reason"),
                                                  (0.97, False, "now agrees: take it off the listed misses")])
def test_listed_miss(monkeypatch, tmp_path, settle, passes, says):
    figures = {figure: 1.0 for figure in modelcheck.TOLERANCES}
    sides = {"extracted": figures, "model": figures | {"settle_us": settle}}
    monkeypatch.setattr(modelcheck, "LISTED", {"settle_us": "a reason"})
    monkeypatch.setattr(modelcheck.gmid, "choose_kit", lambda limits: None)
    monkeypatch.setattr(modelcheck, "_bench", lambda bench, folder, netlist, cell: (
        {f"{bench}.{figure}": value for figure, value in sides["model" if cell else "extracted"].items()}, None))
    for name in ("netlist.spice", "model.lib"):
        (tmp_path / name).write_text("* stand-in\n")
    lines, passed = modelcheck.compare(tmp_path / "netlist.spice", tmp_path / "model.lib", "tt_27", tmp_path)
    assert passed is passes
    assert any(line.startswith("settle_us:") and line.endswith(says) for line in lines)


def test_an_ngspice_error_fails(model_built, model_netlist, tmp_path, capsys):
    assert modelcheck.main([str(model_netlist), str(STANDIN), "--section", "ss_85", "--work", str(tmp_path)]) == 1
    assert "model: bench ac: ngspice failed" in capsys.readouterr().out
