import re
from pathlib import Path

import pytest

from opsizer import cli, netlist, sizes

ROOT = Path(__file__).resolve().parents[1]
NETWORK = ROOT / "designs" / "integrator1.sizes.toml"
KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "cparasitic"}


def edited(tmp_path, old, new):
    text = NETWORK.read_text()
    assert old in text
    path = tmp_path / "integrator1.sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_network_has_kit_devices_only():
    text = netlist.render(NETWORK, "integrator1")
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0]
    models = set()
    for line in body.splitlines()[1:]:
        if not line or line[0] in "*+":
            continue
        assert line[0] in "Xx", line
        found = [word for word in line.split()[1:] if word in KIT]
        assert found, line
        models.update(found)
    assert {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"} <= models


def test_network_ratio_follows_the_units():
    text = netlist.render(NETWORK, "integrator1")
    assert float(re.search(r"integrator1_g = (\S+)", text)[1]) == pytest.approx(4 / 13, rel=1e-5)
    first = text.split(".ends", 1)[0]
    assert len(re.findall(r"(?m)^XCp0_\d+ ", first)) == 4


@pytest.mark.parametrize("old, new, message", [
    ("input_units = 4", "input_units = 4.5", "not a whole count"),
    ("integrating_units = 13", "integrating_units = 0", "positive number"),
    ("nmos = { w = 1.0, l = 0.45, ng = 1 }", "nmos = { w = 1.0, l = 0.44, ng = 1 }", "under the kit's 0.45 um"),
    ("pmos = { w = 2.0, l = 0.4, ng = 1 }", "pmos = { w = 2.0, l = 0.39, ng = 1 }", "under the kit's 0.4 um"),
    ("nmos = { w = 1.0, l = 0.45, ng = 1 }", "nmos = { w = 0.29, l = 0.45, ng = 1 }", "not a multiple of 10 nm"),
    ("nmos = { w = 1.0, l = 0.45, ng = 1 }", "nmos = { w = 1.005, l = 0.45, ng = 1 }", "not a multiple of 10 nm"),
    ("[parasitic]", "[parasitics]", "missing section parasitic"),
    ("[switch.reset]", "[switch.other]", "no switch reset"),
])
def test_network_sizes_refused(tmp_path, old, new, message):
    with pytest.raises(sizes.SizesError, match=re.escape(message)):
        sizes.load_network(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("nmos = { w = 1.0, l = 0.45, ng = 1 }", "nmos = { w = 0.3, l = 0.45, ng = 1 }"),
    ("pmos = { w = 2.0, l = 0.4, ng = 1 }", "pmos = { w = 0.3, l = 0.4, ng = 1 }"),
])
def test_network_sizes_at_the_limits_are_taken(tmp_path, old, new):
    sizes.load_network(edited(tmp_path, old, new))


def test_network_missing_or_garbled_file_fails(tmp_path, capsys):
    out = tmp_path / "integrator1.spice"
    assert cli.main(["netlist", "--cell", "integrator1", str(tmp_path / "none.toml"), str(out)]) == 1
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(NETWORK.read_text().replace("[capacitor]", "[capacitor", 1))
    assert cli.main(["netlist", "--cell", "integrator1", str(garbled), str(out)]) == 1
    assert not out.exists()
    assert "garbled.toml" in capsys.readouterr().err
