import pytest

from opsizer import cosim

OUTPUTS = ["a", "a_n", "b", "b_n", "inv"]
DECK = """* deck
Acontrol [d_clock d_reset] [d_a d_a_n
+ d_b d_b_n d_inv] control
.model control d_cosim(simulation="control.so")
"""


def library(folder, inputs=("clock", "reset"), outputs=OUTPUTS):
    folder.mkdir(exist_ok=True)
    for kind, names in (("inputs", inputs), ("outputs", outputs)):
        lines = ["/* Generated code: do not edit. */"] + [f"VL_DATA(8,{name},0,0)" for name in names]
        (folder / f"{kind}.h").write_text("\n".join(lines) + "\n")
    return folder


def deck(tmp_path, text=DECK):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_same_order_passes(tmp_path):
    assert cosim.compare(library(tmp_path / "lib"), deck(tmp_path)) == (2, 5)
    assert cosim.main([str(tmp_path / "lib"), str(tmp_path / "deck.sp")]) == 0


@pytest.mark.parametrize("order", [["b", "b_n", "a", "a_n", "inv"], ["a", "a_n", "b", "inv", "b_n"]],
                         ids=["first_pair", "last_pair"])
def test_exchanged_outputs_fail(tmp_path, order):
    with pytest.raises(cosim.CosimError, match="outputs [14] of the library is (b|inv) where"):
        cosim.compare(library(tmp_path / "lib", outputs=order), deck(tmp_path))


def test_exchanged_inputs_fail(tmp_path):
    with pytest.raises(cosim.CosimError, match="inputs 1 of the library is reset where"):
        cosim.compare(library(tmp_path / "lib", inputs=("reset", "clock")), deck(tmp_path))


@pytest.mark.parametrize("outputs", [OUTPUTS[:-1], OUTPUTS + ["step"]], ids=["fewer", "more"])
def test_other_port_count_fails(tmp_path, outputs):
    with pytest.raises(cosim.CosimError, match="the library has"):
        cosim.compare(library(tmp_path / "lib", outputs=outputs), deck(tmp_path))


def test_missing_header_fails(tmp_path):
    folder = library(tmp_path / "lib")
    (folder / "outputs.h").unlink()
    with pytest.raises(cosim.CosimError, match="no such file"):
        cosim.compare(folder, deck(tmp_path))


def test_garbled_header_fails(tmp_path):
    folder = library(tmp_path / "lib")
    (folder / "outputs.h").write_text("VL_DATA(8,a,0,0)\nVL_DATA(8,a_n\n")
    with pytest.raises(cosim.CosimError, match="line 2 is not a VL_DATA line"):
        cosim.compare(folder, deck(tmp_path))


@pytest.mark.parametrize("text, message", [
    ("* deck\n", "0 lines place Acontrol"),
    ("* deck\nAcontrol [d_clock d_reset] control\n", "1 port lists"),
    ("* deck\nAcontrol [d_clock d_reset] [a a_n b b_n inv] control\n", "digital net"),
], ids=["no_instance", "one_list", "analog_names"])
def test_deck_without_a_readable_instance_fails(tmp_path, text, message):
    with pytest.raises(cosim.CosimError, match=message):
        cosim.compare(library(tmp_path / "lib"), deck(tmp_path, text))


def test_main_names_the_problem(tmp_path, capsys):
    library(tmp_path / "lib", outputs=["b", "b_n", "a", "a_n", "inv"])
    assert cosim.main([str(tmp_path / "lib"), str(deck(tmp_path))]) == 1
    assert "outputs 1 of the library is b" in capsys.readouterr().err
    assert cosim.main([]) == 2
