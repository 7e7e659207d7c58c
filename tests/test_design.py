import shutil
from pathlib import Path

import pytest

from opsizer import cli, design

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "designs" / "opamp1.toml"
LIMITS = ROOT / "signoff" / "opamp1.limits.toml"
TABLES = ROOT / "build" / "gmid"


def run(targets, tables, out):
    return cli.main(["design", str(targets), str(LIMITS), str(tables), str(out)])


def test_missing_targets_fail(tmp_path):
    out = tmp_path / "design.toml"
    assert run(tmp_path / "none.toml", TABLES, out) == 1
    assert not out.exists()


def test_garbled_targets_fail(tmp_path):
    bad = tmp_path / "opamp1.toml"
    bad.write_text(TARGETS.read_text().replace("[targets]", "[targets"))
    out = tmp_path / "design.toml"
    assert run(bad, TABLES, out) == 1
    assert not out.exists()


@pytest.mark.parametrize("key, value", [("input_noise_nv", "25.1"), ("phase_margin_deg", "59.9"), ("supply_current_ua", "100.1")])
def test_target_looser_than_limit_fails(tmp_path, key, value):
    text = TARGETS.read_text()
    start = text.index(f"\n{key} = ") + 1
    end = text.index("\n", start)
    loose = tmp_path / "opamp1.toml"
    loose.write_text(text[:start] + f"{key} = {value}" + text[end:])
    with pytest.raises(design.DesignError, match="looser than the limit"):
        design.load_targets(loose, LIMITS)


def test_target_at_limit_is_taken(tmp_path):
    text = TARGETS.read_text().replace("input_noise_nv = 20.0", "input_noise_nv = 25.0")
    edge = tmp_path / "opamp1.toml"
    edge.write_text(text)
    design.load_targets(edge, LIMITS)


def test_missing_table_fails(tmp_path):
    tables = tmp_path / "gmid"
    shutil.copytree(TABLES, tables)
    (tables / "pmos" / "ss_85.npz").unlink()
    out = tmp_path / "design.toml"
    assert run(TARGETS, tables, out) == 1
    assert not out.exists()


def test_failed_ngspice_run_fails(tmp_path, capsys):
    text = TARGETS.read_text()
    start = text.index("w = ", text.index("[resistor.sense]"))
    broken = tmp_path / "opamp1.toml"
    broken.write_text(text[:start] + "w = -0.5" + text[text.index("\n", start):])
    out = tmp_path / "design.toml"
    assert run(broken, TABLES, out) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not list(tmp_path.glob("design*"))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "design.toml"
    assert run(TARGETS, TABLES, out) == 1
    assert not out.exists()


def test_committed_sizes_meet_their_prediction():
    from opsizer import sizes
    table = sizes.load(ROOT / "designs" / "opamp1.sizes.toml")
    spec, _, _ = design.load_targets(TARGETS, LIMITS)
    targets = spec["targets"]
    for point, figures in table["predicted"].items():
        assert figures["vn_100k"] <= targets["input_noise_nv"], point
        assert figures["pm_deg"] >= targets["phase_margin_deg"], point
        assert figures["ugb_mhz"] >= targets["ugb_mhz"], point
        assert figures["cascode_ratio"] >= targets["cascode_ratio"], point


@pytest.mark.parametrize("threshold, found", [(1.0, 1.0), (2.52, 2.52), (2.5, 2.52), (5.0, 5.0), (5.01, None)])
def test_grid_search(threshold, found):
    result = design._bisect(1.0, 5.0, lambda value: value >= threshold - 1e-9, 0.04)
    assert result == (found if found is None else pytest.approx(found))
