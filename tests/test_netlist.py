import re
import shutil
from pathlib import Path

import pytest

from opsizer import cli, netlist, sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "opamp1.sizes.toml"
PORTS = "inp inn outp outn vcm ibias cmfb_out cmfb_in vdd vss".split()
KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1].lower() == "x"]


def test_ports_in_order():
    text = netlist.render(SIZES)
    header = re.search(r"(?m)^\.subckt opamp1 (.*)$", text)
    assert header and header[1].split() == PORTS
    assert text.rstrip().endswith(".ends opamp1")


def test_kit_devices_only():
    text = netlist.render(SIZES)
    body = text.split(".subckt", 1)[1]
    elements = [line for line in body.splitlines()[1:] if line and line[0] not in "*.X"]
    assert elements == []
    models = {[word for word in words if "=" not in word][-1] for words in instances(text)}
    assert models == KIT


def test_sizes_reach_the_netlist(tmp_path):
    copy = tmp_path / "sizes.toml"
    text = re.sub(r"(\[device.input\]\nkind = \"nmos\"\nw = )[\d.]+", r"\g<1>120.0", SIZES.read_text())
    copy.write_text(text)
    wide = {words[0]: words for words in instances(netlist.render(copy))}
    plain = {words[0]: words for words in instances(netlist.render(SIZES))}
    assert wide["XIP"] != plain["XIP"]
    assert wide["XCP"] == plain["XCP"]


def test_render_is_repeatable(tmp_path):
    first = netlist.write(SIZES, tmp_path / "a.spice").read_text()
    second = netlist.write(SIZES, tmp_path / "b.spice").read_text()
    assert first == second


@pytest.mark.parametrize("finger, good", [(0.3, True), (0.29, False), (1.2, True), (1.205, False)])
def test_finger_limits(tmp_path, finger, good):
    copy = tmp_path / "sizes.toml"
    copy.write_text(SIZES.read_text() + f'\n[device.probe]\nkind = "nmos"\nw = {finger * 2}\nl = 1.0\nng = 2\n')
    if good:
        sizes.load(copy)
    else:
        with pytest.raises(sizes.SizesError):
            sizes.load(copy)


@pytest.mark.parametrize("finger, good", [(1.2, True), (1.16, False), (8.0, True), (8.02, False)])
def test_input_pair_finger_limits(tmp_path, finger, good):
    copy = tmp_path / "sizes.toml"
    copy.write_text(re.sub(r"(\[device.input\]\nkind = \"nmos\"\nw = )[\d.]+(\nl = [\d.]+\nng = )\d+", rf"\g<1>{finger * 4:g}\g<2>4", SIZES.read_text()))
    table = sizes.load(copy)
    if good:
        sizes.check_input_pair(table)
    else:
        with pytest.raises(sizes.SizesError):
            sizes.check_input_pair(table)


def test_committed_input_pair_keeps_the_rule():
    sizes.check_input_pair(sizes.load(SIZES))


def test_quarter_pair_still_draws(tmp_path):
    copy = tmp_path / "sizes.toml"
    text = SIZES.read_text()
    pair = sizes.load(SIZES)["device"]["input"]
    copy.write_text(re.sub(r"(\[device.input\]\nkind = \"nmos\"\nw = )[\d.]+", rf"\g<1>{pair['w'] / 4:g}", text))
    table = sizes.load(copy)
    assert table["device"]["input"]["w"] == pytest.approx(pair["w"] / 4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError):
        sizes.load(tmp_path / "none.toml")
    assert cli.main(["netlist", str(tmp_path / "none.toml"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "sizes.toml"
    bad.write_text("[device.input\nw = ")
    with pytest.raises(sizes.SizesError):
        sizes.load(bad)


def test_missing_section_fails(tmp_path):
    copy = tmp_path / "sizes.toml"
    copy.write_text(SIZES.read_text().replace("[capacitor.ahuja]", "[capacitor.other]"))
    with pytest.raises(Exception):
        netlist.render(copy)
