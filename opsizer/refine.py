"""The refine step: opamp1's branch currents, mirror unit and lengths chosen over batch ngspice runs."""

import copy
import csv
import math
import os
import random
import re
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import Bounds, minimize

from . import agree, design, gmid, netlist, sizes

# target: (figure, +1 for a floor or -1 for a ceiling, the scale that one unit of margin stands for)
TARGETS = {
    "dc_gain_db": ("ac.dc_gain_db", 1, 10.0),
    "ugb_mhz": ("ac.ugb_mhz", 1, 1.0),
    "phase_margin_deg": ("loop.pm_deg", 1, 10.0),
    "gain_margin_db": ("loop.gm_db", 1, 3.0),
    "input_noise_nv": ("noise.vn_100k", -1, 2.0),
    "cmfb_phase_margin_deg": ("cmloop.pm_deg", 1, 10.0),
    "cmfb_gain_margin_db": ("cmloop.gm_db", 1, 3.0),
    "supply_current_ua": ("supply.idd_ua", -1, 10.0),
    "saturation_margin_mv": ("saturation", 1, 100.0),
}
# the design step's figure for each bench figure; the model has none for the saturation margins
MODEL = {"ac.dc_gain_db": "dc_gain_db", "ac.ugb_mhz": "ugb_mhz", "loop.pm_deg": "pm_deg", "loop.gm_db": "gm_db",
         "noise.vn_100k": "vn_100k", "cmloop.pm_deg": "cmfb_pm_deg", "cmloop.gm_db": "cmfb_gm_db",
         "supply.idd_ua": "idd_ua"}
CURRENTS = ("tail", "sink", "output_sink", "error_tail", "bias_branch")
LENGTHS = {"input_length": "input", "cascode_length": "cascode", "pcascode_length": "pcascode",
           "nunit_length": "nunit", "punit_length": "punit"}
# grids of everything but the currents, which are whole counts of the unit device
STEPS = {"reference": 1, "negative_fingers": 2, "input_length": 0.1, "cascode_length": 0.05, "pcascode_length": 0.05,
         "nunit_length": 0.25, "punit_length": 0.25, "input_finger": 0.04, "cascode_finger": 0.04,
         "capacitor_side": 0.1, "second_width": 0.5, "triode_length": 1.0}
VARIABLES = ("reference", *CURRENTS, "negative_fingers", *LENGTHS, "input_finger", "cascode_finger",
             "capacitor_side", "second_width", "triode_length")
FAILED_MARGIN = -10.0
AREA_WEIGHT = 1e-5


class RefineError(Exception):
    pass


class BudgetSpent(Exception):
    pass


@dataclass
class Space:
    """The bounds of every variable, from the [refine.bounds] table of the design file."""
    bounds: dict
    ibias: float
    input_area: float

    @classmethod
    def read(cls, spec, path="design file"):
        table = spec.get("refine", {}).get("bounds")
        if not isinstance(table, dict):
            raise RefineError(f"{path}: no [refine.bounds] table")
        bounds = {}
        for name in VARIABLES:
            value = table.get(name)
            if (not isinstance(value, list) or len(value) != 2 or not all(isinstance(v, (int, float)) for v in value)
                    or not 0 < value[0] < value[1]):
                raise RefineError(f"{path}: refine bound {name} = {value!r} is not [low, high] with 0 < low < high")
            bounds[name] = (float(value[0]), float(value[1]))
        unknown = sorted(set(table) - set(VARIABLES))
        if unknown:
            raise RefineError(f"{path}: unknown refine bound {', '.join(unknown)}")
        return cls(bounds, spec["bias"]["ibias"], spec["targets"]["input_area_um2"])

    def normal(self, values):
        return np.array([(values[name] - self.bounds[name][0]) / (self.bounds[name][1] - self.bounds[name][0])
                         for name in VARIABLES])

    def actual(self, point):
        point = np.clip(np.asarray(point, float), 0.0, 1.0)
        return {name: self.bounds[name][0] + share * (self.bounds[name][1] - self.bounds[name][0])
                for name, share in zip(VARIABLES, point)}

    def snap(self, values, ng_input):
        """The nearest drawable choice inside the bounds: currents in whole unit devices, sizes on their grids."""
        low_reference, high_reference = self.bounds["reference"]
        reference = int(min(max(round(values["reference"]), math.ceil(low_reference)), math.floor(high_reference)))
        unit = self.ibias / reference
        drawn = {"reference": reference}
        for name in CURRENTS:
            # the tail splits into two equal halves and the error tail into two sides, so both take even counts
            size = 2 * unit if name in ("tail", "error_tail") else unit
            low, high = self.bounds[name]
            count = min(max(round(values[name] / size), math.ceil(low / size - 1e-9)), math.floor(high / size + 1e-9))
            if count < 1:
                raise RefineError(f"no whole count of {size:g} uA lies within the bounds of {name} ({low:g} to {high:g} uA)")
            drawn[name] = count * size
        for name, step in STEPS.items():
            if name == "reference":
                continue
            low, high = self.bounds[name]
            count = min(max(round(values[name] / step), math.ceil(low / step - 1e-9)), math.floor(high / step + 1e-9))
            drawn[name] = round(count * step, 4)
        drawn["negative_fingers"] = int(drawn["negative_fingers"])
        # the input pair keeps its gate area for offset
        floor = self.input_area / (drawn["input_length"] * ng_input)
        drawn["input_finger"] = max(drawn["input_finger"], round(math.ceil(floor / 0.04 - 1e-9) * 0.04, 4))
        return drawn


def choices(table):
    """The variables of a complete sizes table."""
    device, currents = table["device"], table["currents"]
    values = {"reference": table["multiplier"]["reference"], **{name: currents[name] for name in CURRENTS},
              "negative_fingers": device["negative_tail"]["ng"],
              **{name: device[entry]["l"] for name, entry in LENGTHS.items()},
              "input_finger": device["input"]["w"] / device["input"]["ng"],
              "cascode_finger": device["cascode"]["w"] / device["cascode"]["ng"],
              "capacitor_side": table["capacitor"]["ahuja"]["w"],
              "second_width": device["second"]["w"], "triode_length": device["triode"]["l"]}
    return {name: float(value) for name, value in values.items()}


def build(base, drawn, relaxed=False):
    """A complete sizes table: the base design with the drawn choices, every current from its mirrors.

    A relaxed table takes any current and any count of devices, as the model does not need whole ones.
    """
    table = {section: copy.deepcopy(base[section]) for section in design.SIZE_SECTIONS}
    bias, currents, multiplier, device = table["bias"], table["currents"], table["multiplier"], table["device"]
    whole = (lambda value: value) if relaxed else round
    unit = bias["ibias"] / drawn["reference"]
    bias["unit_current"] = unit
    multiplier["reference"] = drawn["reference"]
    share = base["multiplier"]["load_fixed"] / (base["multiplier"]["load_fixed"] + base["multiplier"]["load_cmfb"])
    for name in CURRENTS:
        multiplier[name] = whole(drawn[name] / unit)
        currents[name] = multiplier[name] * unit
    currents["input"] = currents["tail"] / 2
    currents["cascode"] = currents["input"] + currents["sink"]
    total = whole(currents["cascode"] / unit)
    fixed = total * share if relaxed else min(max(1, round(total * share)), total - 1)
    multiplier["load_fixed"], multiplier["load_cmfb"] = fixed, total - fixed
    currents["load_fixed"], currents["load_cmfb"] = fixed * unit, (total - fixed) * unit
    multiplier["error_load"] = multiplier["error_tail"] / 2 if relaxed else multiplier["error_tail"] // 2

    for name, entry in LENGTHS.items():
        device[entry]["l"] = drawn[name]
    tail = device["negative_tail"]
    finger = tail["w"] / tail["ng"]
    tail.update(ng=drawn["negative_fingers"], w=finger * drawn["negative_fingers"])
    ratio = (tail["w"] / tail["l"]) / (device["nunit"]["w"] / device["nunit"]["l"])
    currents["negative_tail"] = unit * ratio
    currents["second_stage"] = currents["output_sink"] + currents["negative_tail"]

    device["input"]["w"] = round(drawn["input_finger"] * device["input"]["ng"], 4)
    device["cascode"]["w"] = round(drawn["cascode_finger"] * device["cascode"]["ng"], 4)
    table["capacitor"]["ahuja"].update(w=drawn["capacitor_side"], l=drawn["capacitor_side"])
    device["second"]["w"] = drawn["second_width"]
    device["triode"]["l"] = drawn["triode_length"]
    if not relaxed:
        tail["w"] = round(tail["w"], 4)
        sizes.check_currents(table, "candidate")
    return table


def area(cell_text):
    """Gate, resistor and capacitor area of a rendered netlist in um^2, which only breaks ties."""
    total = 0.0
    for line in cell_text.splitlines():
        if line[:1] not in "xX":
            continue
        params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)u?\b", line))
        if "w" in params and "l" in params:
            total += float(params["w"]) * float(params["l"]) * float(params.get("m", 1))
    return total


def key(drawn):
    return tuple((name, drawn[name]) for name in VARIABLES)


@dataclass
class Result:
    """One candidate simulated at every point."""
    drawn: dict
    table: dict
    figures: dict = field(default_factory=dict)
    saturation: dict = field(default_factory=dict)
    failure: str = ""
    area: float = 0.0
    batch: int = 0
    runs: int = 0
    points: tuple = ()
    margins_all: dict = field(default_factory=dict)

    def margins(self, targets):
        """(normalized margin, target, point) of every target, the worst point of each."""
        found = {}
        for name, (figure, sense, scale) in TARGETS.items():
            if name == "saturation_margin_mv":
                values = {point: self.saturation.get(point, (None, None))[1] for point in self.points}
            else:
                values = {point: self.figures.get(point, {}).get(figure) for point in self.points}
            lost = [point for point, value in values.items() if value is None or not math.isfinite(value)]
            if lost or not values:
                # a run that failed or printed nothing reads as a large miss of every target it feeds
                found[name] = (FAILED_MARGIN, name, lost[0] if lost else "")
                continue
            point = min(values, key=lambda where: sense * values[where])
            found[name] = (sense * (values[point] - targets[name]) / scale, name, point)
        return found

    def worst(self, targets):
        return min(self.margins(targets).values())

    def feasible(self, targets):
        return not self.failure and self.worst(targets)[0] >= 0

    def current(self):
        found = [self.figures.get(point, {}).get("supply.idd_ua") for point in self.points]
        return max(found) if found and None not in found else math.inf


def better(one, other, targets):
    """True when one is the better candidate: feasible before infeasible, then the least current and area,
    and among infeasible ones the largest worst margin."""
    if other is None:
        return True
    if one.feasible(targets) != other.feasible(targets):
        return one.feasible(targets)
    if one.feasible(targets):
        return (round(one.current(), 2), one.area) < (round(other.current(), 2), other.area)
    return one.worst(targets)[0] > other.worst(targets)[0]


class Evaluator:
    """Runs the ac, loop, cmloop, noise and supply benches and the saturation operating point of a candidate
    at every point as one batch, one ngspice thread per run, and counts the runs against a budget."""

    def __init__(self, designer, work, budget_runs, jobs=None, runner=None):
        self.designer, self.work, self.budget = designer, Path(work), budget_runs
        self.jobs = jobs or max(1, len(os.sched_getaffinity(0)))
        self.runner = runner or gmid._ngspice
        self.runs, self.batches, self.results = 0, 0, {}

    @property
    def per_batch(self):
        return len(self.designer.points) * (len(agree.BENCHES) + 1)

    def evaluate(self, drawn, table):
        """The candidate's result, simulated unless it was simulated before."""
        found = self.results.get(key(drawn))
        if found:
            return found
        if self.runs + self.per_batch > self.budget:
            raise BudgetSpent
        self.batches += 1
        folder = self.work / f"batch_{self.batches:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        names = tuple(f"{point['corner']}_{point['temp']:g}" for point in self.designer.points)
        result = Result(drawn, table, batch=self.batches, runs=self.runs, points=names)
        self.results[key(drawn)] = result
        try:
            candidate = folder / "candidate.toml"
            candidate.write_text("\n".join(design._toml_tables(table)))
            cell = netlist.write(candidate, folder / "opamp1.spice")
        except (sizes.SizesError, jinja2.TemplateError, OSError) as error:
            result.failure = f"netlist: {error}"
            return result
        self.runs += self.per_batch
        result.runs = self.runs
        text = cell.read_text()
        result.area = area(text)
        devices = design.saturated_devices(text)
        jobs = [(point, bench) for point in self.designer.points for bench in (*agree.BENCHES, "saturation")]

        def run(job):
            point, bench = job
            name = f"{point['corner']}_{point['temp']:g}"
            where = folder / name / bench
            where.mkdir(parents=True, exist_ok=True)
            try:
                if bench == "saturation":
                    deck = design.saturation_deck(cell, point, devices, self.designer.spec["load"], table["bias"]["ibias"])
                    printed = self.runner(deck, where)
                    outputs = [gmid._printed(printed, node) for node in ("v(outp)", "v(outn)")]
                    vcm = self.designer.spec["load"]["vcm"]
                    if not all(abs(output - vcm) <= design.OUTPUT_WINDOW_V for output in outputs):
                        return name, bench, f"the saturation operating point has its outputs at {outputs[0]:.3f} V and {outputs[1]:.3f} V"
                    return name, bench, design.read_margins(printed, devices)
                deck = agree._deck(bench, cell, point["process"], point["temp"], point["res"], point["cap"])
                return name, bench, agree.read_bench(bench, self.runner(deck, where), where)
            except (gmid.TableError, design.DesignError, agree.AgreementError, OSError) as error:
                return name, bench, str(error)

        with ThreadPoolExecutor(self.jobs) as pool:
            done = list(pool.map(run, jobs))
        for name, bench, found in done:
            if isinstance(found, str):
                result.failure = result.failure or f"{bench} at {name}: {found}"
            elif bench == "saturation":
                result.saturation[name] = min(found.items(), key=lambda item: item[1])
                result.margins_all[name] = found
            else:
                result.figures.setdefault(name, {}).update(found)
        needed = [target[0] for target in TARGETS.values() if target[0] != "saturation"]
        for name in names:
            missing = [figure for figure in needed if figure not in result.figures.get(name, {})]
            if missing and not result.failure:
                result.failure = f"no {', '.join(missing)} at {name}"
        return result


# How vds - vdss of a device moves with the gate voltages of the devices around it. The node voltages
# of a stack follow from the diodes that bias it, and vdss follows the device's own gate voltage, so the
# margin changes by the change of this sum of gate voltages (magnitudes) between two candidates.
HEADROOM = {
    ("XLP", "XLN"): {"vcp_diode": 1, "pcascode": -1, "load": -1},
    ("XFP", "XFN"): {"vcp_diode": 1, "pcascode": -1, "cmfb": -1},
    ("XPCP", "XPCN"): {"second": 1, "vcp_diode": -1},
    ("XSP", "XSN"): {"vcn_upper": 1, "vcn_lower": 1, "cascode": -1, "sink": -1},
    ("XCP", "XCN"): {"second": -1, "vcn_upper": -1, "vcn_lower": -1},
    ("XIP", "XIN"): {"vcn_upper": 1, "vcn_lower": 1, "cascode": -1},
    ("XT",): {"input": -1, "sink": -1},
    ("XKP", "XKN"): {"output_sink": -1},
    ("XOP", "XON"): {"second": -1},
}
HEADS = {device: terms for devices, terms in HEADROOM.items() for device in devices}


def heads(ops):
    return {device: sum(sign * ops[name].vgs for name, sign in terms.items()) for device, terms in HEADS.items()}


class Model:
    """The design step's equations, corrected at each point by what ngspice read at a simulated candidate."""

    def __init__(self, designer):
        self.designer, self.cache = designer, {}

    def predict(self, drawn, table):
        """The model's figures at every point, or {} where the equations have no answer. drawn is None for a
        relaxed table, which is not kept."""
        found = self.cache.get(key(drawn)) if drawn else None
        if found is None:
            try:
                found = {}
                for point in self.designer.points:
                    spec = self.designer.spec
                    ops, _ = design.operating_points(table, spec["nodes"], spec["load"], point)
                    values = design.small_signal(table, spec["load"], ops, point, *point["passives"])
                    figures = design.figures(values)
                    found[f"{point['corner']}_{point['temp']:g}"] = {figure: figures[name] for figure, name in MODEL.items()}
                    found[f"{point['corner']}_{point['temp']:g}"]["heads"] = heads(ops)
            except (design.DesignError, gmid.TableError):
                found = {}
            if drawn:
                self.cache[key(drawn)] = found
        return found

    def correction(self, result):
        """ngspice less the model at every point and figure of a simulated candidate."""
        model = self.predict(result.drawn, result.table)
        if not model or result.failure:
            return None
        correction = {point: {figure: result.figures[point][figure] - model[point][figure] for figure in MODEL}
                      for point in model}
        # the saturation margins measured at this candidate, each less its own headroom sum
        for point in model:
            correction[point]["saturation"] = {device: margin / 1e3 - model[point]["heads"].get(device, 0.0)
                                               for device, margin in result.margins_all.get(point, {}).items()}
        return correction


def corrected_margins(model, correction, targets, guard):
    """The model's margin of every target, less the guard, at its worst point. vds - vdss of a device is
    the measured margin moved by its headroom sum, and stays as measured for a device that has none."""
    margins = []
    for name, (figure, sense, scale) in TARGETS.items():
        if not model:
            margins.append(FAILED_MARGIN)
            continue
        if figure == "saturation":
            found = [1e3 * (offset + model[point]["heads"].get(device, 0.0)) for point in model
                     for device, offset in correction[point]["saturation"].items()]
            if not found:
                margins.append(FAILED_MARGIN)
                continue
            margins.append((min(found) - targets[name]) / scale - guard)
            continue
        margins.append(min(sense * (model[point][figure] + correction[point][figure] - targets[name]) / scale
                           for point in model) - guard)
    return np.array(margins)


@dataclass
class Settings:
    evaluations: int
    seed: int
    guard: float = 0.05
    radius: float = 0.15
    smallest_radius: float = 0.01
    inner_steps: int = 200
    restarts: int = 3
    blind_step: float = 0.25


class Refiner:
    def __init__(self, targets_path, limits_path, tables_folder, start_path, work, settings, jobs=None, runner=None,
                 report=print):
        spec, points, limits = design.load_targets(targets_path, limits_path)
        self.space = Space.read(spec, targets_path)
        if settings.evaluations < 0:
            raise RefineError(f"a budget of {settings.evaluations} evaluations")
        self.start = sizes.load(start_path)
        self.targets = spec["targets"]
        self.settings, self.report = settings, report
        self.designer = design.Designer(spec, points, tables_folder, work)
        self.designer.attach_corners(limits)
        self.designer.measure_passives(self.start)
        self.model = Model(self.designer)
        self.evaluator = Evaluator(self.designer, Path(work) / "runs", 0, jobs, runner)
        self.evaluator.budget = settings.evaluations * self.evaluator.per_batch
        self.best, self.history = None, []

    def drawn(self, point):
        return self.space.snap(self.space.actual(point), self.start["device"]["input"]["ng"])

    def simulate(self, drawn):
        table = build(self.start, drawn)
        before = self.evaluator.runs
        result = self.evaluator.evaluate(drawn, table)
        if self.evaluator.runs != before:
            if better(result, self.best, self.targets):
                self.best = result
            self.history.append(result)
            margin, name, point = result.worst(self.targets)
            state = "meets every target" if result.feasible(self.targets) else f"fails: {result.failure or name}"
            self.report(f"batch {result.batch}: {result.runs} ngspice runs, {result.current():.2f} uA, worst margin "
                        f"{margin:+.3f} ({name} at {point or 'no point'}), {state}; best {self.best.current():.2f} uA"
                        + ("" if self.best.feasible(self.targets) else " (none meets the targets)"))
        return result

    def refine(self):
        """The trust-region loop: the corrected model chooses each candidate inside a box around the best one,
        and ngspice decides whether it is taken."""
        rng = np.random.default_rng(self.settings.seed)
        centre = self.space.normal(choices(self.start))
        try:
            best = self.simulate(self.drawn(centre))
            radius, restarts = self.settings.radius, 0
            while True:
                if radius < self.settings.smallest_radius:
                    # the box has shrunk onto the best candidate: start again from it with a new seeded
                    # start point, a fixed number of times
                    if restarts == self.settings.restarts:
                        break
                    radius, restarts = self.settings.radius, restarts + 1
                correction = self.model.correction(best)
                if correction is None:
                    break
                drawn = self.inner(self.space.normal(best.drawn), correction, radius, rng)
                if key(drawn) in self.evaluator.results:
                    radius /= 2
                    continue
                result = self.simulate(drawn)
                if better(result, best, self.targets):
                    best, radius = result, min(2 * radius, 0.5)
                else:
                    radius /= 2
        except BudgetSpent:
            pass
        return self.best

    def relaxed(self, point):
        values = self.space.actual(point)
        floor = self.space.input_area / (values["input_length"] * self.start["device"]["input"]["ng"])
        values["input_finger"] = max(values["input_finger"], floor)
        return values

    def inner(self, centre, correction, radius, rng):
        """COBYLA on the corrected model with every choice relaxed to a real number, inside the box, from a
        seeded point near the centre; then the cheapest rounding of the currents that the model still passes."""
        low, high = np.clip(centre - radius, 0, 1), np.clip(centre + radius, 0, 1)
        start = np.clip(centre + rng.uniform(-radius / 2, radius / 2, len(centre)), low, high)

        def judged(table, drawn=None):
            model = self.model.predict(drawn, table)
            return design.supply(table) + AREA_WEIGHT * area_of(table), corrected_margins(model, correction, self.targets, self.settings.guard)

        memo = {}

        def evaluate(point):
            index = tuple(np.round(point, 12))
            if index not in memo:
                memo[index] = judged(build(self.start, self.relaxed(point), relaxed=True))
            return memo[index]

        found = minimize(lambda point: evaluate(point)[0], start, method="COBYLA",
                         constraints=[{"type": "ineq", "fun": lambda point: evaluate(point)[1]}],
                         bounds=Bounds(low, high), options={"maxiter": self.settings.inner_steps, "rhobeg": radius / 2})
        values = self.relaxed(found.x)
        ng = self.start["device"]["input"]["ng"]
        roundings = []
        for corner in range(2 ** len(CURRENTS)):
            moved = dict(values)
            for bit, name in enumerate(CURRENTS):
                size = (2 if name in ("tail", "error_tail") else 1) * self.space.ibias / round(values["reference"])
                moved[name] = (math.ceil if corner >> bit & 1 else math.floor)(values[name] / size) * size
            try:
                drawn = self.space.snap(moved, ng)
                roundings.append((judged(build(self.start, drawn), drawn), drawn))
            except (RefineError, sizes.SizesError):
                continue
        passing = [(current, drawn) for (current, margins), drawn in roundings if np.all(margins >= 0)]
        if passing:
            return min(passing, key=lambda item: item[0])[1]
        return self.space.snap(values, ng)

    def blind(self):
        """The same optimiser from a seeded random start inside the bounds, on ngspice alone."""
        rng = np.random.default_rng(self.settings.seed)
        start = rng.uniform(0, 1, len(VARIABLES))

        def evaluate(point):
            result = self.simulate(self.drawn(point))
            # a failed run leaves a large miss on the targets that it feeds, and the others keep their margins
            margins = np.array([margin for margin, _, _ in result.margins(self.targets).values()])
            current = result.current()
            return (current if math.isfinite(current) else 200.0) + AREA_WEIGHT * result.area, margins

        try:
            minimize(lambda point: evaluate(point)[0], start, method="COBYLA",
                     constraints=[{"type": "ineq", "fun": lambda point: evaluate(point)[1]}],
                     bounds=Bounds(np.zeros(len(VARIABLES)), np.ones(len(VARIABLES))),
                     options={"maxiter": 10 * self.settings.evaluations + 10, "rhobeg": self.settings.blind_step})
        except BudgetSpent:
            pass
        return self.best


def area_of(table):
    """The tie-break area of a sizes table without rendering it."""
    device, multiplier = table["device"], table["multiplier"]
    gate = sum(entry["w"] * entry["l"] for entry in device.values())
    units = sum(multiplier.values())
    gate += units * (device["nunit"]["w"] * device["nunit"]["l"] + device["punit"]["w"] * device["punit"]["l"]) / 2
    capacitor = table["capacitor"]["ahuja"]
    return gate + 2 * capacitor["count"] * capacitor["w"] * capacitor["l"]


def write(result, path, command, settings, runs):
    """refined.toml: the sizes of the best candidate with what ngspice read at every point."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    simulated = {point: {figure.replace(".", "_"): round(value, 4) for figure, value in sorted(figures.items())
                         if figure in MODEL or figure == "noise.vn_10"}
                 for point, figures in result.figures.items()}
    for point, (device, margin) in result.saturation.items():
        simulated[point]["smallest_saturation_mv"] = round(margin, 1)
        simulated[point]["smallest_saturation_device"] = device
    body = {**result.table, "simulated": simulated}
    text = "\n".join([f"# Generated by `{command}`; do not edit.",
                      f"# Best candidate of {runs} ngspice runs (seed {settings.seed}), found at batch {result.batch}:",
                      "# the sizes, then the figures that the schematic benches read at every point.", "",
                      *design._toml_tables(body)])
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    sizes.load(partial)
    partial.replace(path)
    return path


def write_history(refiner, path, method):
    """One line per batch: the runs spent, the candidate's current and worst margin, and the best so far."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["method", "seed", "batch", "runs", "current_ua", "worst_margin", "worst_target", "feasible",
                      "best_feasible_ua"])
        best = math.inf
        for result in refiner.history:
            margin, name, _ = result.worst(refiner.targets)
            feasible = result.feasible(refiner.targets)
            if feasible:
                best = min(best, result.current())
            out.writerow([method, refiner.settings.seed, result.batch, result.runs, f"{result.current():.3f}",
                          f"{margin:.4f}", name, int(feasible), "none" if math.isinf(best) else f"{best:.3f}"])
    return path


def read_history(path):
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RefineError(f"{path}: {error}") from None
    if not rows:
        raise RefineError(f"{path}: no batches")
    try:
        return [{"method": row["method"], "seed": int(row["seed"]), "runs": int(row["runs"]),
                 "worst_margin": float(row["worst_margin"]), "worst_target": row["worst_target"],
                 "best": None if row["best_feasible_ua"] == "none" else float(row["best_feasible_ua"])} for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise RefineError(f"{path}: unreadable history ({error})") from None


def study(paths, within=0.02):
    """The comparison table: each run's least current that meets every target, or none with its best worst
    margin, and the runs it took to come within 2% of refine's best."""
    runs = [read_history(path) for path in paths]
    methods = {rows[0]["method"] for rows in runs}
    if "refine" not in methods:
        raise RefineError("no refine history among the files")
    reached = [rows[-1]["best"] for rows in runs if rows[0]["method"] == "refine" and rows[-1]["best"] is not None]
    if not reached:
        raise RefineError("no refine run met every target")
    goal = min(reached) * (1 + within)
    lines = [f"refine's best: {min(reached):.2f} uA; a run reaches it when its best is at most {goal:.2f} uA",
             "method  seed  runs  least current (uA)  worst margin  runs to reach"]
    needed = {}
    for rows in sorted(runs, key=lambda rows: (rows[0]["method"] != "refine", rows[0]["seed"])):
        first = rows[0]
        best = rows[-1]["best"]
        margin = max(row["worst_margin"] for row in rows)
        hit = next((row["runs"] for row in rows if row["best"] is not None and row["best"] <= goal), None)
        needed.setdefault(first["method"], []).append(hit)
        lines.append(f"{first['method']:<7} {first['seed']:>4} {rows[-1]['runs']:>5}  "
                     f"{'none' if best is None else f'{best:.2f}':>18}  {margin:+12.3f}  {'not reached' if hit is None else hit:>13}")
    for method, hits in sorted(needed.items()):
        if method == "refine":
            continue
        spent = [hit for hit in hits if hit is not None]
        mean_refine = np.mean([hit for hit in needed["refine"] if hit is not None])
        if len(spent) < len(hits):
            budget = max(rows[-1]["runs"] for rows in runs if rows[0]["method"] == method)
            lines.append(f"{method}: {len(hits) - len(spent)} of {len(hits)} runs never reached it within "
                         f"{budget} ngspice runs, more than {budget / mean_refine:.1f} times refine's mean of {mean_refine:.0f}")
        if spent:
            lines.append(f"{method}: {np.mean(spent) / mean_refine:.2f} times refine's runs, over the {len(spent)} runs that reached it")
    return lines


def settings_from(targets_path, evaluations=None, seed=None):
    try:
        table = tomllib.loads(Path(targets_path).read_text()).get("refine", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RefineError(f"{targets_path}: {error}") from None
    evaluations = table.get("evaluations") if evaluations is None else evaluations
    seed = table.get("seed") if seed is None else seed
    for name, value in (("evaluations", evaluations), ("seed", seed)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise RefineError(f"{targets_path}: refine {name} = {value!r} is not a whole number of 0 or more")
    return Settings(evaluations, seed)


def run(targets_path, limits_path, tables_folder, start_path, out_path, command, evaluations=None, seed=None,
        blind=False, history=None, jobs=None, work=None, runner=None, report=print):
    """refine (or the blind optimiser) within the budget; refined.toml only when a candidate meets every target."""
    settings = settings_from(targets_path, evaluations, seed)
    with tempfile.TemporaryDirectory() as scratch:
        refiner = Refiner(targets_path, limits_path, tables_folder, start_path, work or scratch, settings, jobs, runner, report)
        best = refiner.blind() if blind else refiner.refine()
        if history:
            write_history(refiner, history, "blind" if blind else "refine")
    spent = refiner.evaluator.runs
    if best is None:
        raise RefineError(f"no candidate was simulated within a budget of {settings.evaluations} evaluations")
    if not best.feasible(refiner.targets):
        for line in describe(best, refiner.targets):
            report(line)
        raise RefineError(f"no candidate of {spent} ngspice runs meets every target; the best one, above, misses "
                          + (best.failure or describe(best, refiner.targets)[1 + list(TARGETS).index(best.worst(refiner.targets)[1])]))
    path = write(best, out_path, command, settings, spent)
    for line in describe(best, refiner.targets):
        report(line)
    return path, best


def describe(result, targets):
    """A line for every target: the worst figure over the points, and where."""
    lines = [f"candidate of batch {result.batch}: {result.current():.2f} uA, area {result.area:.0f} um2 of devices"]
    if result.failure:
        return lines + [f"failed: {result.failure}"]
    for name, (margin, _, point) in result.margins(targets).items():
        figure, sense, scale = TARGETS[name]
        value = targets[name] + sense * margin * scale
        lines.append(f"{name}: {value:.4g} at {point} (target {targets[name]:g})")
    return lines
