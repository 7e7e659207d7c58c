"""Reading the sizes file that the netlist and the layout share."""

import tomllib
from pathlib import Path


class SizesError(Exception):
    pass


REQUIRED = ("device", "multiplier", "resistor", "capacitor", "currents")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None


def load(path):
    path, table = _read(path)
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
    check_currents(table, path)
    return table


NETWORK_SWITCHES = ("bottom", "top", "swap_input", "swap_output", "reset")
NETWORK_CAPACITOR = ("unit_w", "unit_l", "input_units", "integrating_units", "large_unit_l")


def load_network(path):
    """The sizes of integrator1's switched-capacitor network: cap_cmim units and transmission gates."""
    path, table = _read(path)
    for section in ("capacitor", "parasitic", "switch"):
        if section not in table:
            raise SizesError(f"{path}: missing section {section}")
    capacitor = table["capacitor"]
    for key in NETWORK_CAPACITOR:
        if not isinstance(capacitor.get(key), (int, float)) or capacitor[key] <= 0:
            raise SizesError(f"{path}: capacitor {key} must be a positive number")
    for key in ("input_units", "integrating_units"):
        if not isinstance(capacitor[key], int):
            raise SizesError(f"{path}: capacitor {key} = {capacitor[key]!r} is not a whole count of units")
    for key in ("bottom_plate_per_unit", "top_plate"):
        if not isinstance(table["parasitic"].get(key), (int, float)) or table["parasitic"][key] < 0:
            raise SizesError(f"{path}: parasitic {key} must be a number of fF, 0 or more")
    for name in NETWORK_SWITCHES:
        gate = table["switch"].get(name)
        if gate is None:
            raise SizesError(f"{path}: no switch {name}")
        for kind in ("nmos", "pmos"):
            device = gate.get(kind)
            if device is None or any(key not in device for key in ("w", "l", "ng")):
                raise SizesError(f"{path}: switch {name} needs {kind} with w, l and ng")
            finger = device["w"] / device["ng"]
            if finger < 0.3 - 1e-9 or abs(round(finger * 100) - finger * 100) > 1e-6:
                raise SizesError(f"{path}: switch {name} {kind} has fingers of {finger:g} um, not a multiple of 10 nm of 0.3 um or more")
            shortest = 0.45 if kind == "nmos" else 0.4
            if device["l"] < shortest - 1e-9:
                raise SizesError(f"{path}: switch {name} {kind} is {device['l']:g} um long, under the kit's {shortest:g} um")
    return table


def _ratio(device):
    return device["w"] / device["l"]


def check_currents(table, path="sizes"):
    """Every branch current follows from the reference and the mirror counts of the netlist.

    The reference ibias runs through XB0, made of multiplier.reference unit nMOS devices, so each unit
    device of a mirror carries ibias / reference. The negative-conductance tails are devices of their own
    on the same gate, and carry the unit current scaled by their W/L against the unit device's.
    """
    try:
        bias, currents, multiplier, device = table["bias"], table["currents"], table["multiplier"], table["device"]
        unit = bias["unit_current"]
        expected = {
            "unit_current": bias["ibias"] / multiplier["reference"],
            "tail": multiplier["tail"] * unit,
            "input": currents["tail"] / 2,
            "sink": multiplier["sink"] * unit,
            "cascode": currents["input"] + currents["sink"],
            "load_fixed": multiplier["load_fixed"] * unit,
            "load_cmfb": multiplier["load_cmfb"] * unit,
            "output_sink": multiplier["output_sink"] * unit,
            "negative_tail": unit * _ratio(device["negative_tail"]) / _ratio(device["nunit"]),
            "second_stage": currents["output_sink"] + currents["negative_tail"],
            "error_tail": multiplier["error_tail"] * unit,
            "bias_branch": multiplier["bias_branch"] * unit,
        }
        found = {name: (bias[name] if name == "unit_current" else currents[name]) for name in expected}
        # The CMFB loads mirror the error amplifier's diode XE4, which carries half the error tail.
        cmfb = multiplier["load_cmfb"] / multiplier["error_load"] * currents["error_tail"] / 2
        load = currents["load_fixed"] + currents["load_cmfb"]
    except KeyError as error:
        raise SizesError(f"{path}: no {error.args[0]} for the branch currents") from None
    except (TypeError, ZeroDivisionError) as error:
        raise SizesError(f"{path}: unreadable branch currents ({error})") from None
    for name, count in multiplier.items():
        if not isinstance(count, int) or count < 1:
            raise SizesError(f"{path}: multiplier {name} = {count!r} is not a whole count of devices")
    checks = [(name, found[name], value) for name, value in expected.items()]
    checks += [("load_cmfb from the error amplifier", currents["load_cmfb"], cmfb), ("cascode from the pMOS loads", currents["cascode"], load)]
    for name, written, value in checks:
        # sizes files keep six significant digits
        if not abs(written - value) <= 1e-4 * abs(value):
            raise SizesError(f"{path}: current {name} = {written:g} uA, but the mirrors give {value:g} uA")


def check_input_pair(table, path="sizes"):
    """A designed input pair has fingers on a 40 nm grid of 1.2 um or more.

    The shrunk-pair fault divides the finger by 4, which must still draw on the 10 nm grid. The
    views take any finger that the PCells draw, so that the fault itself can be built.
    """
    pair = table["device"]["input"]
    finger = pair["w"] / pair["ng"]
    if finger < 1.2 - 1e-9 or abs(round(finger / 0.04) - finger / 0.04) > 1e-6:
        raise SizesError(f"{path}: input-pair fingers of {finger:g} um are not a multiple of 40 nm of 1.2 um or more")
