"""Port order of a d_cosim library against the instance that a deck places."""

import re
import sys
from pathlib import Path

# vlnggen writes inputs.h and outputs.h in Verilator's folder, a VL_DATA line per port in the order
# that d_cosim uses. Verilator does not always keep the Verilog declaration order: a top module that
# clocks a block from one of its own outputs lists that output first.
PORT = re.compile(r"VL_DATA\(\s*\d+\s*,\s*(\w+)\s*,\s*\d+\s*,\s*\d+\s*\)")


class CosimError(Exception):
    pass


def library_ports(folder, kind):
    """The port names of inputs.h or outputs.h, in order."""
    path = Path(folder) / f"{kind}.h"
    if not path.is_file():
        raise CosimError(f"{path}: no such file, so vlnggen did not write it")
    names = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("/*"):
            continue
        found = PORT.fullmatch(text)
        if not found:
            raise CosimError(f"{path}: line {number} is not a VL_DATA line: {text}")
        names.append(found.group(1))
    if not names:
        raise CosimError(f"{path}: no ports")
    return names


def deck_ports(deck, instance):
    """Input and output names of the d_cosim instance in a deck, without their d_ prefix."""
    path = Path(deck)
    if not path.is_file():
        raise CosimError(f"{path}: no such file")
    lines, joined = path.read_text(errors="replace").splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    placed = [line for line in joined if line.split() and line.split()[0].lower() == instance.lower()]
    if len(placed) != 1:
        raise CosimError(f"{path}: {len(placed)} lines place {instance}, not one")
    groups = re.findall(r"\[([^\]]*)\]", placed[0])
    if len(groups) != 2:
        raise CosimError(f"{path}: {instance} has {len(groups)} port lists, not an input and an output list")
    ports = []
    for group in groups:
        names = group.split()
        if not names or not all(name.startswith("d_") for name in names):
            raise CosimError(f"{path}: every port of {instance} must be a digital net named d_...")
        ports.append([name[2:] for name in names])
    return ports


def compare(folder, deck, instance="Acontrol"):
    inputs, outputs = deck_ports(deck, instance)
    for kind, expected in (("inputs", inputs), ("outputs", outputs)):
        built = library_ports(folder, kind)
        if built == expected:
            continue
        if len(built) != len(expected):
            raise CosimError(f"the library has {len(built)} {kind} and {instance} in {deck} has {len(expected)}")
        position = next(index for index, (left, right) in enumerate(zip(built, expected)) if left != right)
        raise CosimError(f"{kind} {position + 1} of the library is {built[position]} where {instance} in {deck} "
                         f"connects {expected[position]}")
    return len(inputs), len(outputs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m opsizer.cosim VERILATOR_FOLDER DECK", file=sys.stderr)
        return 2
    try:
        inputs, outputs = compare(*argv)
    except CosimError as error:
        print(f"opsizer.cosim: {error}", file=sys.stderr)
        return 1
    print(f"opsizer.cosim: {inputs} inputs and {outputs} outputs in the order of {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
