"""Finger count, width and length of every device, rendered netlist against the GDS as Magic extracts it."""

import contextlib
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

TOLERANCE_UM = 0.005
MAGIC_SECONDS = 120
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

MOS = re.compile(r"sg13_(hv|lv)_[np]mos")
RESISTORS = {"rppd", "rsil", "rhigh"}
CAPACITORS = {"cap_cmim"}

# SPICE reads a bare number as metres, so a value is taken in metres and given in um.
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")

# Magic writes a line per finger only with merging off, which the script sets rather than trusts.
SCRIPT = """crashbackups stop
drc off
if {[catch {
gds read flat.gds
if {[cellname list exists flat] eq 0} { error {no cell flat in flat.gds} }
load flat
select top cell
expand
extract do local
foreach part {capacitance coupling resistance adjust} { extract no $part }
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice merge none
ext2spice -o fingers.spice
} problem]} { puts "FINGERS FAILED: $problem" } else { puts "FINGERS EXTRACTED" }
quit -noprompt
"""


class FingersError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    model: str
    terminals: tuple
    width: float
    length: float

    # LVS drops a device whose drain, gate and source are one net, whatever its bulk.
    @property
    def dummy(self):
        return len({net for role, net in self.terminals if role != "bulk"}) == 1


@dataclass
class Group:
    """Fingers in parallel: one model and the same nets on the same terminals."""
    key: tuple
    fingers: list

    @property
    def model(self):
        return self.key[0]

    @property
    def names(self):
        return list(dict.fromkeys(finger.device for finger in self.fingers))

    @property
    def sizes(self):
        return sorted((finger.width, finger.length) for finger in self.fingers)

    @property
    def lengths(self):
        return tuple(sorted({round(finger.length / TOLERANCE_UM) for finger in self.fingers}))


def micrometres(text):
    found = VALUE.fullmatch(text.lower())
    if not found:
        raise ValueError(text)
    return float(found[1]) * SCALE.get(found[2], 1.0) * 1e6


def terminals(model, nets):
    """(role, net) pairs: drain and source, or the two ends of a passive, share a role, so their order is free."""
    if MOS.fullmatch(model) and len(nets) == 4:
        return (("channel", nets[0]), ("gate", nets[1]), ("channel", nets[2]), ("bulk", nets[3]))
    if model in RESISTORS and len(nets) in (2, 3):
        return (("end", nets[0]), ("end", nets[1])) + tuple(("bulk", net) for net in nets[2:])
    if model in CAPACITORS and len(nets) == 2:
        return (("end", nets[0]), ("end", nets[1]))
    return None


def lines(text):
    """(line number, words) of every SPICE line, continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].startswith("+") and joined:
            joined[-1][1].extend(" ".join(words)[1:].split())
        elif words and not words[0].startswith("*"):
            joined.append((number, words))
    return joined


def read(text, source):
    """(ports, fingers): each device of NG fingers and M copies gives NG*M fingers of W/NG."""
    ports, fingers, subcircuits = [], [], 0
    for number, words in lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            ports, subcircuits = words[2:], subcircuits + 1
            continue
        if keyword in (".ends", ".end"):
            continue
        try:
            if keyword[0] != "x":
                raise ValueError
            nets = [word for word in words[1:] if "=" not in word]
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
            model = nets.pop()
            roles = terminals(model, nets)
            if roles is None:
                raise ValueError
            ng, copies = int(params.get("ng", "1")), int(params.get("m", "1"))
            width, length = micrometres(params["w"]), micrometres(params["l"])
            if ng < 1 or copies < 1 or not width > 0 or not length > 0:
                raise ValueError
        except (ValueError, KeyError, IndexError):
            raise FingersError(f"{source}:{number}: unparsed line: {' '.join(words)}") from None
        fingers += [Finger(words[0], model, roles, width / ng, length)] * (ng * copies)
    if subcircuits > 1:
        raise FingersError(f"{source}: {subcircuits} subcircuits, not one")
    if not fingers:
        raise FingersError(f"{source}: no devices")
    return ports, fingers


def groups(fingers):
    """Parallel groups in the order of their first finger, dummies dropped."""
    found = {}
    for finger in fingers:
        if not finger.dummy:
            key = (finger.model, tuple(sorted(Counter(finger.terminals).items())))
            found.setdefault(key, Group(key, [])).fingers.append(finger)
    return list(found.values())


# matching

def colours(sides, pins, lengths, picks):
    """Device and net colours of both sides, refined on the device-net graph until the partition holds
    still. A pin keeps the colour of its name, and a device that is alone in its colour on each side keeps
    that pairing from then on, so that a difference between the sides stays near where it is instead of
    recolouring the whole graph."""
    incident = []
    for side in sides:
        nets = defaultdict(list)
        for index, group in enumerate(side):
            for (role, net), times in group.key[1]:
                nets[net] += [(role, index)] * times
        incident.append(nets)

    palette = {}

    def paint(signature):
        return palette.setdefault(signature, len(palette))

    devices = [{index: paint((group.model, group.lengths if lengths else None, picks.get((number, index))))
                for index, group in enumerate(side)} for number, side in enumerate(sides)]
    nets = [{net: paint(("pin", net) if net in pins else ("net",)) for net in side} for side in incident]
    anchors, count = {}, 0
    while True:
        palette = {}
        for number, side in enumerate(incident):
            nets[number] = {net: paint(("pin", net) if net in pins else
                                       (nets[number][net], tuple(sorted((role, devices[number][index]) for role, index in near))))
                            for net, near in side.items()}
        for number, side in enumerate(sides):
            devices[number] = {index: paint(("anchor", anchors[number, index]) if (number, index) in anchors else
                                            (devices[number][index], wiring(group, nets[number])))
                               for index, group in enumerate(side)}
        for left, right in members(devices).values():
            if len(left) == len(right) == 1 and (0, left[0]) not in anchors:
                anchors[0, left[0]] = anchors[1, right[0]] = len(anchors)
        if len(palette) == count:
            return devices, nets
        count = len(palette)


def wiring(group, nets):
    return tuple(sorted((role, nets[net], times) for (role, net), times in group.key[1]))


def members(colours):
    """{colour: (keys on the first side, keys on the second)}"""
    found = defaultdict(lambda: ([], []))
    for number, side in enumerate(colours):
        for key, colour in side.items():
            found[colour][number].append(key)
    return found


def match(schematic, layout, pins, lengths=True):
    """([(schematic groups, layout groups)] of one colour each, net colours of both sides). Where the
    graph cannot tell groups apart (a symmetry of the circuit), one schematic group is paired with one
    layout group and the colouring runs again. The pair is the one that the sizes decide best: a group
    with the fewest layout groups of its own sizes, first by its nets."""
    picks = {}
    while True:
        devices, nets = colours([schematic, layout], pins, lengths, picks)
        classes = members(devices).values()
        ties = [(left, right) for left, right in classes if len(left) == len(right) > 1]
        if not ties:
            return [([schematic[index] for index in left], [layout[index] for index in right]) for left, right in classes], nets
        options = []
        for left, right in ties:
            for index in left:
                fits = [other for other in right if not differences(schematic[index], layout[other])]
                partner = min(fits or right, key=lambda other: layout[other].key)
                options.append((not fits, len(fits), schematic[index].key, index, partner))
        *_, first, partner = min(options)
        picks[0, first] = picks[1, partner] = len(picks)


# report

def describe(group):
    """Fingers as count x width/length in um, e.g. 14 x 2/4."""
    if group is None:
        return "none"
    counts = Counter((round(width, 3), round(length, 3)) for width, length in group.sizes)
    return " + ".join(f"{count} x {width:g}/{length:g}" for (width, length), count in sorted(counts.items()))


def differences(drawn, laid):
    """What differs between two groups of fingers: count, width, length. Lists of equal length are compared
    in sorted order, others by their values alone."""
    found = [] if len(drawn.fingers) == len(laid.fingers) else ["count"]
    for position, name in enumerate(("width", "length")):
        left, right = (sorted(size[position] for size in group.sizes) for group in (drawn, laid))
        if found:
            same = all(any(close(one, other) for other in right) for one in left) and all(any(close(one, other) for other in left) for one in right)
        else:
            same = all(close(one, other) for one, other in zip(left, right))
        if not same:
            found.append(name)
    return found


def close(left, right):
    return abs(left - right) <= TOLERANCE_UM + 1e-9


def compare(schematic_text, layout_text, schematic_source="netlist", layout_source="layout"):
    """(lines, failures, devices): a line per group of parallel schematic devices, then the layout fingers
    that match none or several. A first match that is not whole is run again without lengths in the graph,
    so that a device drawn at another length is named."""
    ports, drawn = read(schematic_text, schematic_source)
    _, laid = read(layout_text, layout_source)
    schematic, layout = groups(drawn), groups(laid)
    pins = set(ports)
    for lengths in (True, False):
        classes, nets = match(schematic, layout, pins, lengths)
        partners = {id(left[0]): right[0] for left, right in classes if len(left) == len(right) == 1}
        strays = [(left, right) for left, right in classes if not len(left) == len(right) == 1]
        unequal = {colour for colour, (left, right) in members(nets).items() if len(left) != len(right)}
        rewired = {id(group) for group in schematic if id(group) in partners and (
            wiring(group, nets[0]) != wiring(partners[id(group)], nets[1]) or {nets[0][net] for (_, net), _ in group.key[1]} & unequal)}
        if not strays and not rewired:
            break

    report, failures = [], []
    for group in schematic:
        partner = partners.get(id(group))
        name = "+".join(group.names)
        line = f"{name:<11} {group.model:<13} netlist {describe(group):<16} layout {describe(partner):<16}"
        if partner is None:
            problems = ["no fingers in the layout"]
        else:
            problems = differences(group, partner) + ["nets"] * (id(group) in rewired)
            problems = [f"{' and '.join(problems)} differ"] if problems else []
        report.append(" ".join([line, *problems]).rstrip())
        if problems:
            failures.append(name)
    for left, right in strays:
        for group in right:
            fingers = " ".join(finger.device for finger in group.fingers)
            whom = f"match {', '.join('+'.join(one.names) for one in left)} alike" if left else "match no device"
            report.append(f"layout fingers {fingers} ({group.model} {describe(group)}) {whom}")
            failures.append(group.fingers[0].device)
    layout_nets = {net for group in layout for (_, net), _ in group.key[1]}
    for port in ports:
        if port not in layout_nets and any(net == port for group in schematic for (_, net), _ in group.key[1]):
            report.append(f"the layout has no net {port}")
            failures.append(port)
    if not lengths and not failures:
        report.append("the layout matches only with the lengths left out of the graph")
        failures.append("lengths")
    return report, failures, sum(len(group.names) for group in schematic)


# extraction

def flatten(gds, cell, folder):
    """The cell of gds as one flat cell named flat. Magic finds a device only where its layers share a
    cell, and the labels of the cells below would name nets of their own (sub!, well), so they go."""
    path = Path(gds)
    if not path.is_file():
        raise FingersError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FingersError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    top = layout.cell(cell) if layout.has_cell(cell) else tops[0] if len(tops) == 1 else None
    if top is None:
        raise FingersError(f"{path}: no cell {cell} and {len(tops)} top cells")
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(kdb.Shapes.STexts)
    top.flatten(True)
    top.name = "flat"
    top.write(str(folder / "flat.gds"))


def extract(gds, cell, seconds=MAGIC_SECONDS):
    """Magic's netlist of the cell, a line per finger, from a folder of its own that is removed afterwards."""
    with tempfile.TemporaryDirectory(prefix="opsizer_fingers_") as name:
        folder = Path(name)
        flatten(gds, cell, folder)
        magic = shutil.which("magic")
        if magic is None:
            raise FingersError(f"{gds}: magic is not installed to extract it")
        if not MAGICRC.is_file():
            raise FingersError(f"{MAGICRC}: no such Magic setup")
        (folder / "fingers.tcl").write_text(SCRIPT)
        # Magic runs in a session of its own, so that a timeout ends it with whatever it started.
        run = subprocess.Popen([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "fingers.tcl"], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               errors="replace", start_new_session=True, env=os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT)})
        try:
            output, _ = run.communicate(timeout=seconds)
        except subprocess.TimeoutExpired:
            with contextlib.suppress(ProcessLookupError):
                os.killpg(run.pid, signal.SIGKILL)
            run.communicate()
            raise FingersError(f"{gds}: Magic took more than {seconds} s to extract it") from None
        netlist = folder / "fingers.spice"
        if run.returncode != 0 or "FINGERS EXTRACTED" not in output or not netlist.is_file() or netlist.stat().st_size == 0:
            tail = " | ".join(output.strip().splitlines()[-3:])
            raise FingersError(f"{gds}: Magic wrote no netlist (exit {run.returncode}): {tail}")
        return netlist.read_text(errors="replace")


def check(netlist, gds, seconds=MAGIC_SECONDS):
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FingersError(f"{path}: unreadable netlist ({error})") from None
    read(text, str(path))
    cell = next((words[1] for _, words in lines(text) if words[0].lower() == ".subckt" and len(words) > 1), "")
    return compare(text, extract(gds, cell, seconds), str(path), f"{gds} extracted")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m opsizer.fingers NETLIST GDS", file=sys.stderr)
        return 2
    try:
        report, failures, devices = check(*argv)
    except FingersError as error:
        print(f"opsizer.fingers: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    if failures:
        print(f"opsizer.fingers: {argv[1]} differs from {argv[0]} in {len(failures)} places: {' '.join(failures)}")
        return 1
    print(f"opsizer.fingers: every one of the {devices} devices of {argv[0]} is drawn in {argv[1]} with its fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
