from itertools import product
from pathlib import Path

import pytest

from opsizer import netlist
from opsizer.layout import opamp1
from opsizer.layout.canvas import Canvas
from opsizer.layout.devices import parse

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "opamp1.sizes.toml"


def widest(split, sinks_half, outputs_half, bias):
    lower, upper, output_lower, output_upper = split
    return max(2 * sinks_half + max(lower, upper), 2 * outputs_half + max(bias + output_lower, output_upper))


def best_by_hand(tail, sinks_half, outputs_half, bias):
    """Every way of putting the tail fingers in the four middles."""
    return min(widest(split, sinks_half, outputs_half, bias)
               for split in product(range(tail + 1), repeat=4) if sum(split) == tail)


# today's counts, the two halves exchanged, and a tail that fits in one row pair
@pytest.mark.parametrize("tail, sinks_half, outputs_half, bias", [
    (28, 6, 5, 6), (28, 5, 6, 6), (14, 6, 5, 6), (4, 8, 2, 2), (9, 3, 3, 0),
])
def test_tail_split_is_narrowest(tail, sinks_half, outputs_half, bias):
    split = opamp1.tail_split(tail, sinks_half, outputs_half, bias)
    assert sum(split) == tail and min(split) >= 0
    assert widest(split, sinks_half, outputs_half, bias) == best_by_hand(tail, sinks_half, outputs_half, bias)


def test_todays_tail():
    assert opamp1.tail_split(28, 6, 5, 6) == (8, 8, 2, 10)


def plan(text):
    _, devices = parse(text)
    return opamp1.plan(devices, Canvas("opamp1"))


def test_odd_pair_is_refused():
    text = netlist.render(SIZES)
    odd = text.replace("XSP xp ibias vss vss sg13_hv_nmos w=2u l=4u ng=2 m=5", "XSP xp ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 m=5")
    assert odd != text
    with pytest.raises(RuntimeError, match="XSP has 5 fingers, which do not split over two facing rows"):
        plan(odd)


# plan refuses a device whose fingers it did not all place
def test_todays_plan_places_every_finger():
    rows = plan(netlist.render(SIZES)).rows
    assert len(rows) == 17
