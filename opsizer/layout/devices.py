"""The devices of a rendered netlist, as the layout reads them."""

import re
from dataclasses import dataclass

from .canvas import snap

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    return float(found[1]) * SCALE.get(found[2].lower(), 1.0)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict

    @property
    def count(self):
        return int(self.params.get("ng", 1)) * int(self.params.get("m", 1))

    @property
    def finger(self):
        return snap(self.params["w"] / int(self.params.get("ng", 1)), 0.01)


def parse(text):
    ports, devices = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = Device(words[0], nets.pop(), nets, {key: number(value) for key, value in params.items()})
    return ports, devices
