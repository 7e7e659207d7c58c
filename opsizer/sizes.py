"""Reading the sizes file that the netlist and the layout share."""

import tomllib
from pathlib import Path


class SizesError(Exception):
    pass


REQUIRED = ("device", "multiplier", "resistor", "capacitor", "currents")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None
    missing = [key for key in REQUIRED if key not in table]
    if missing:
        raise SizesError(f"{path}: missing section {', '.join(missing)}")
    for name, dev in table["device"].items():
        for key in ("kind", "w", "l", "ng"):
            if key not in dev:
                raise SizesError(f"{path}: device {name} has no {key}")
        if dev["kind"] not in ("nmos", "pmos"):
            raise SizesError(f"{path}: device {name} has kind {dev['kind']!r}")
        finger = dev["w"] / dev["ng"]
        if finger < 0.3 - 1e-9 or abs(round(finger * 100) - finger * 100) > 1e-6:
            raise SizesError(f"{path}: device {name} has fingers of {finger:g} um, not a multiple of 10 nm of 0.3 um or more")
    if "input" not in table["device"]:
        raise SizesError(f"{path}: no device input")
    return table


def check_input_pair(table, path="sizes"):
    """A designed input pair has fingers on a 40 nm grid of 1.2 um or more.

    The shrunk-pair fault divides the finger by 4, which must still draw on the 10 nm grid. The
    views take any finger that the PCells draw, so that the fault itself can be built.
    """
    pair = table["device"]["input"]
    finger = pair["w"] / pair["ng"]
    if finger < 1.2 - 1e-9 or abs(round(finger / 0.04) - finger / 0.04) > 1e-6:
        raise SizesError(f"{path}: input-pair fingers of {finger:g} um are not a multiple of 40 nm of 1.2 um or more")
