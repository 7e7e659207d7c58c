import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from opsizer import cli, design, gmid, netlist, sizes

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "designs" / "opamp1.toml"
LIMITS = ROOT / "signoff" / "opamp1.limits.toml"
TABLES = ROOT / "build" / "gmid"


@pytest.fixture(autouse=True)
def kit_in_environment(monkeypatch):
    # the machine's default PDK is another kit
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def run(targets, tables, out, limits=LIMITS):
    return cli.main(["design", str(targets), str(limits), str(tables), str(out)])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The design step on the real targets, run once for the tests below."""
    out = tmp_path_factory.mktemp("built") / "design.toml"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        code = run(TARGETS, TABLES, out)
    return code, out


def test_real_targets_are_met(built):
    code, out = built
    assert code == 0
    assert "missed" not in out.read_text()
    sizes.load(out)


def with_target(tmp_path, key, value):
    text = TARGETS.read_text()
    start = text.index(f"\n{key} = ") + 1
    changed = tmp_path / "opamp1.toml"
    changed.write_text(text[:start] + f"{key} = {value}" + text[text.index("\n", start):])
    return changed


def test_target_just_past_the_prediction_fails(built, tmp_path, capsys):
    # The step does not size for the DC gain, so the design stays the same and only the check moves.
    code, out = built
    assert code == 0
    predicted = sizes.load(out)["predicted"]
    point = min(predicted, key=lambda name: predicted[name]["dc_gain_db"])
    worst = predicted[point]["dc_gain_db"]
    result = tmp_path / "design.toml"
    assert run(with_target(tmp_path, "dc_gain_db", f"{worst + 0.01:.6g}"), TABLES, result) == 1
    error = capsys.readouterr().err
    assert re.search(rf"target missed in prediction: dc_gain_db: predicted [\d.]+ at {point} against the target", error), error
    assert not list(tmp_path.glob("design*"))


def test_cmfb_gain_margin_missed_fails(tmp_path, capsys):
    result = tmp_path / "design.toml"
    assert run(with_target(tmp_path, "cmfb_gain_margin_db", "30.0"), TABLES, result) == 1
    error = capsys.readouterr().err
    assert re.search(r"cmfb_gain_margin_db: predicted [\d.]+ at [a-z]+_\d+ against the target 30", error), error
    assert not list(tmp_path.glob("design*"))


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


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "design.toml"
    assert run(TARGETS, TABLES, out) == 1
    assert f"is not installed under {tmp_path / 'nokit'}" in capsys.readouterr().err
    assert not out.exists()


def limits_with_kit(tmp_path, kit):
    limits = tmp_path / "opamp1.limits.toml"
    limits.write_text(LIMITS.read_text().replace('kit = "ihp-sg13g2"', f'kit = "{kit}"', 1))
    return limits


@pytest.mark.parametrize("environment", [None, "nokit"])
def test_kit_not_installed_fails(tmp_path, monkeypatch, capsys, environment):
    if environment is None:
        monkeypatch.delenv("PDK")
    else:
        monkeypatch.setenv("PDK", environment)
    out = tmp_path / "design.toml"
    assert run(TARGETS, TABLES, out, limits_with_kit(tmp_path, "nokit")) == 1
    assert "kit nokit is not installed under" in capsys.readouterr().err
    assert not out.exists()


def test_kit_other_than_pdk_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    out = tmp_path / "design.toml"
    assert run(TARGETS, TABLES, out) == 1
    assert "names kit ihp-sg13g2, but PDK is nokit" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("bad", [b"not a table", "truncated"])
def test_corrupt_table_names_its_file(tmp_path, capsys, bad):
    tables = tmp_path / "gmid"
    for device in gmid.DEVICES:
        (tables / device).mkdir(parents=True)
        for table in (TABLES / device).glob("*.npz"):
            (tables / device / table.name).symlink_to(table)
    broken = tables / "nmos" / gmid.table_name("tt", 0.0)
    broken.unlink()
    if bad == "truncated":
        with open(TABLES / "nmos" / broken.name, "rb") as source:
            bad = source.read(1 << 20)
    broken.write_bytes(bad)
    out = tmp_path / "design.toml"
    assert run(TARGETS, tables, out) == 1
    error = capsys.readouterr().err
    assert f"gm/ID table {broken} is unreadable" in error and "rebuild it with `opsizer gmid`" in error, error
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


def test_saturation_target_looser_than_floor_fails(tmp_path):
    loose = tmp_path / "opamp1.toml"
    loose.write_text(TARGETS.read_text().replace("saturation_margin_mv = 100.0", "saturation_margin_mv = 99.9"))
    with pytest.raises(design.DesignError, match="saturation_margin_mv = 99.9 is looser than the floor"):
        design.load_targets(loose, LIMITS)
    loose.write_text(TARGETS.read_text().replace("saturation_margin_mv = 100.0\n", ""))
    with pytest.raises(design.DesignError, match="no target saturation_margin_mv"):
        design.load_targets(loose, LIMITS)


def test_saturation_target_at_floor_is_taken():
    spec, _, _ = design.load_targets(TARGETS, LIMITS)
    assert spec["targets"]["saturation_margin_mv"] == design.SATURATION_FLOOR_MV


@pytest.mark.parametrize("margin, missed", [(100.1, False), (100.0, False), (99.9, True), (float("nan"), True)])
def test_saturation_bound(margin, missed):
    misses = design.saturation_misses({"ss_85": {"XT": 300.0, "XE0": margin}, "tt_27": {"XE0": 250.0}}, 100.0)
    assert [miss[:2] for miss in misses] == ([("ss_85", "XE0")] if missed else [])


@pytest.mark.parametrize("first, second", [(40.0, 90.0), (90.0, 40.0)])
def test_saturation_smallest_miss_first(first, second):
    misses = design.saturation_misses({"ss_85": {"XE0": first}, "ss_27": {"XE5": second}}, 100.0)
    worst = ("ss_85", "XE0", first) if first < second else ("ss_27", "XE5", second)
    assert len(misses) == 2 and misses[0] == worst


@pytest.mark.parametrize("first, second", [(140.0, 160.0), (160.0, 140.0)])
def test_smallest_margin_per_point(first, second):
    smallest = design.smallest_margins({"ff_0": {"XLP": first, "XE0": second}, "ss_85": {"XE0": 286.0}})
    assert smallest["ff_0"] == (("XLP", first) if first < second else ("XE0", second))
    assert smallest["ss_85"] == ("XE0", 286.0)


def printed(values):
    return "\n".join(f"@n.xdut.{name.lower()}.nsg13_hv_{kind}mos[{quantity}] = {value:e}"
                     for name, kind, vds, vdss in values for quantity, value in (("vds", vds), ("vdss", vdss)))


def test_margins_read_from_ngspice():
    text = "v(outp) = 1.655e+00\n" + printed([("XE0", "n", 0.3094, 0.2916), ("XE4", "p", 1.061, 0.3036)])
    margins = design.read_margins(text, [("XE0", "sg13_hv_nmos"), ("XE4", "sg13_hv_pmos")])
    assert margins == {"XE0": pytest.approx(17.8), "XE4": pytest.approx(757.4)}


def test_device_missing_from_ngspice_fails():
    text = printed([("XE0", "n", 0.7, 0.3)])
    with pytest.raises(design.DesignError, match="no vds and vdss of XE5"):
        design.read_margins(text, [("XE0", "sg13_hv_nmos"), ("XE5", "sg13_hv_nmos")])
    with pytest.raises(design.DesignError, match="no vds and vdss of XE0"):
        design.read_margins(text.split("\n")[0], [("XE0", "sg13_hv_nmos")])


@pytest.mark.parametrize("line", ["@n.xdut.xe0.nsg13_hv_nmos[vdss] = 2.9e-0x1", "@n.xdut.xe0.nsg13_hv_nmos[vdss] =",
                                  "@n.xdut.xe0.nsg13_hv_nmos[vdss] = nan", "@n.xdut.xe0.nsg13_hv_nmos[vdss] 2.9e-01"])
def test_garbled_ngspice_line_fails(line):
    text = printed([("XE0", "n", 0.7, 0.3)]) + "\n" + line
    with pytest.raises(design.DesignError, match="unreadable ngspice line"):
        design.read_margins(text, [("XE0", "sg13_hv_nmos")])


def test_saturated_devices_leave_out_the_triode_pair():
    devices = dict(design.saturated_devices(netlist.render(TARGETS)))
    assert "XRP" not in devices and "XRN" not in devices
    assert devices["XE5"] == "sg13_hv_nmos" and devices["XE4"] == "sg13_hv_pmos"
    assert len(devices) == 36


def test_design_with_old_error_pair_is_refused(tmp_path, capsys):
    text = TARGETS.read_text()
    start = text.index("w = ", text.index("[device.error_pair]"))
    old = tmp_path / "opamp1.toml"
    old.write_text(text[:start] + "w = 1.0" + text[text.index("\n", start):])
    out = tmp_path / "design.toml"
    assert run(old, TABLES, out) == 1
    assert re.search(r"vds - vdss below the target of 100 mV: XE0 [\d.]+ mV at ss_85", capsys.readouterr().err)
    assert not list(tmp_path.glob("design*"))


CHECKS = {"dc_gain_db": ("dc_gain_db", 1), "ugb_mhz": ("ugb_mhz", 1), "phase_margin_deg": ("pm_deg", 1),
          "gain_margin_db": ("gm_db", 1), "input_noise_nv": ("vn_100k", -1),
          "cmfb_phase_margin_deg": ("cmfb_pm_deg", 1), "cmfb_gain_margin_db": ("cmfb_gm_db", 1),
          "supply_current_ua": ("idd_ua", -1)}


class FixedFigures:
    """Stands in for the Designer, with the figures of each point given outright."""

    def __init__(self, figures):
        self.figures = figures
        self.points = [{"corner": name.split("_")[0], "temp": float(name.split("_")[1])} for name in figures]

    def values(self, design, point):
        return dict(self.figures[f"{point['corner']}_{point['temp']:g}"], cc=1.0)


def fixed_predict(monkeypatch, changes):
    monkeypatch.setattr(design, "figures", dict)
    targets = tomllib.loads(TARGETS.read_text())["targets"]
    passing = {figure: targets[key] + sense for key, (figure, sense) in CHECKS.items()}
    passing.update(cascode_ratio=3.0, gm1_us=100.0, cmfb_constant_us=1.0)
    figures = {name: dict(passing, **changes.get(name, {})) for name in ("ss_85", "tt_27", "ff_0")}
    return design.predict(FixedFigures(figures), {}, targets), targets


def test_prediction_inside_every_target_passes(monkeypatch):
    assert fixed_predict(monkeypatch, {})[0]["misses"] == []


@pytest.mark.parametrize("key", CHECKS)
def test_prediction_at_target_passes_and_just_past_misses(monkeypatch, key):
    figure, sense = CHECKS[key]
    targets = tomllib.loads(TARGETS.read_text())["targets"]
    result, _ = fixed_predict(monkeypatch, {"tt_27": {figure: targets[key]}})
    assert result["misses"] == []
    result, _ = fixed_predict(monkeypatch, {"tt_27": {figure: targets[key] - sense * 0.01}})
    assert len(result["misses"]) == 1
    assert result["misses"][0].startswith(f"{key}: predicted ") and " at tt_27 against the target " in result["misses"][0]


@pytest.mark.parametrize("key", ["ugb_mhz", "input_noise_nv"])
@pytest.mark.parametrize("order", [0, 1])
def test_miss_names_the_worst_point(monkeypatch, key, order):
    figure, sense = CHECKS[key]
    targets = tomllib.loads(TARGETS.read_text())["targets"]
    near, far = targets[key] - sense * 0.1, targets[key] - sense * 0.5
    first, second = (near, far) if order == 0 else (far, near)
    result, _ = fixed_predict(monkeypatch, {"ss_85": {figure: first}, "ff_0": {figure: second}})
    worst = "ss_85" if first == far else "ff_0"
    assert result["misses"] == [f"{key}: predicted {far:.4g} at {worst} against the target {targets[key]:g}"]


def test_prediction_with_no_number_misses(monkeypatch):
    result, _ = fixed_predict(monkeypatch, {"ff_0": {"pm_deg": math.nan}, "ss_85": {"pm_deg": 10.0}})
    assert result["misses"] == ["phase_margin_deg: predicted nan at ff_0 against the target 65"]


def test_written_design_refuses_misses(tmp_path):
    out = tmp_path / "design.toml"
    result = {"misses": ["ugb_mhz: predicted 3.41 at ss_85 against the target 3.5"], "saturation": {}}
    with pytest.raises(design.DesignError, match="ugb_mhz: predicted 3.41 at ss_85"):
        design.write({}, result, out, "opsizer design")
    assert not list(tmp_path.iterdir())


class OnePoint:
    """Stands in for the Designer at tt, 27 C, with the load of the real targets."""

    def __init__(self):
        # load_targets also chooses the kit from the limits file
        self.spec = design.load_targets(TARGETS, LIMITS)[0]
        self.points = [{"corner": "tt", "process": "tt", "temp": 27.0, "res": "typ", "cap": "typ"}]


def printed_op(outp, outn):
    devices = design.saturated_devices(netlist.render(TARGETS))
    lines = [f"v(outp) = {outp}", f"v(outn) = {outn}"]
    lines += [f"@n.xdut.{name.lower()}.n{model}[{quantity}] = {value}" for name, model in devices
              for quantity, value in (("vds", 1.0), ("vdss", 0.5))]
    return "\n".join(lines)


# The second unity-feedback state at ss, 0 C has both outputs near 0.98 V, and its margins mean nothing.
@pytest.mark.parametrize("shift, refused", [(0.0, False), (0.099, False), (-0.099, False), (0.101, True),
                                            (-0.101, True), (-0.67, True)])
def test_saturation_point_off_vcm_is_refused(tmp_path, monkeypatch, shift, refused):
    designer = OnePoint()
    vcm = designer.spec["load"]["vcm"]
    monkeypatch.setattr(gmid, "_ngspice", lambda deck, folder: printed_op(vcm + shift, vcm))
    table = sizes.load(ROOT / "designs" / "opamp1.sizes.toml")
    if refused:
        with pytest.raises(design.DesignError, match="from vcm"):
            design.saturation(designer, table, tmp_path)
    else:
        margins = design.saturation(designer, table, tmp_path)
        assert margins["tt_27"]["XIP"] == pytest.approx(500.0)
