"""The design step: opamp1 sized from its targets with the gm/ID tables, and its predicted figures."""

import copy
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import gmid, loopgain, netlist, sizes

BOLTZMANN = 1.380649e-23
DC_HZ = 1e-3
NOISE_HZ = 1e5
FREQUENCIES = np.logspace(-3, 10, 13 * 50 + 1)

# target key: (row of the limits file, which side of it the target must lie on)
TARGET_ROWS = {
    "dc_gain_db": ("dc_gain", "min"),
    "ugb_mhz": ("unity_gain_bandwidth", "min"),
    "phase_margin_deg": ("phase_margin", "min"),
    "gain_margin_db": ("gain_margin", "min"),
    "input_noise_nv": ("input_noise", "max"),
    "cmfb_phase_margin_deg": ("cmfb_phase_margin", "min"),
    "cmfb_gain_margin_db": ("cmfb_gain_margin", "min"),
    "supply_current_ua": ("supply_current", "max"),
}
SATURATION_FLOOR_MV = 100.0
NODESETS = Path(__file__).resolve().parents[1] / "benches" / "opamp1.nodeset"
TRIODE_DEVICES = ("XRP", "XRN")
OUTPUT_WINDOW_V = 0.1
FIGURES = ("dc_gain_db", "ugb_mhz", "pm_deg", "gm_db", "cmfb_pm_deg", "cmfb_gm_db", "vn_100k", "idd_ua")
SIZE_SECTIONS = ("bias", "currents", "device", "multiplier", "resistor", "capacitor")


class DesignError(Exception):
    pass


def load_targets(path, limits_path):
    """The design file, checked against the locked limits: no target may be looser than its row."""
    path = Path(path)
    try:
        spec = tomllib.loads(path.read_text())
        limits = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError as error:
        raise DesignError(f"{error.filename}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    gmid.choose_kit(limits_path)
    for section in ("targets", "load", "nodes", "search", *SIZE_SECTIONS):
        if section not in spec:
            raise DesignError(f"{path}: no [{section}] section")
    rows = {row["name"]: row for row in limits.get("spec", [])}
    for key, (row, side) in TARGET_ROWS.items():
        if key not in spec["targets"]:
            raise DesignError(f"{path}: no target {key}")
        if row not in rows or side not in rows[row]:
            raise DesignError(f"{limits_path}: no {side} limit on row {row}")
        target, limit = spec["targets"][key], rows[row][side]
        if (target < limit) if side == "min" else (target > limit):
            raise DesignError(f"{path}: target {key} = {target:g} is looser than the limit {limit:g} of row {row}")
    margin = spec["targets"].get("saturation_margin_mv")
    if margin is None:
        raise DesignError(f"{path}: no target saturation_margin_mv")
    if not margin >= SATURATION_FLOOR_MV:
        raise DesignError(f"{path}: target saturation_margin_mv = {margin:g} is looser than the floor of {SATURATION_FLOOR_MV:g} mV")
    if "degeneration" not in spec["resistor"]:
        raise DesignError(f"{path}: no [resistor.degeneration] section")
    tails = spec["multiplier"].get("error_tail")
    if not isinstance(tails, int) or tails < 2 or tails % 2:
        raise DesignError(f"{path}: multiplier error_tail = {tails} must be an even count, as each side of the error pair takes half")
    return spec, gmid.points(limits_path), limits


@dataclass
class Operating:
    vgs: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cdd: float
    cgd: float
    cgs: float
    gmid: float


def bias(table, width, length, current, vds, vsb, diode=False, finger=gmid.WIDTH):
    """Operating point of a device of the given total width, drawn in fingers of the given width, at a
    drain current in uA."""
    current *= 1e-6

    def density(vgs):
        return table.point(length, vgs, vgs if diode else vds, vsb, ("ids",), finger)["ids"] * width

    low, high = (gmid.VDS[0], gmid.VDS[-1]) if diode else (gmid.VGS[1], gmid.VGS[-1])
    if not density(low) < current < density(high):
        raise DesignError(f"{table.device} W/L = {width:g}/{length:g} um can't carry {current * 1e6:g} uA "
                          f"at {table.corner}, {table.temp:g} C")
    if diode:
        # vds follows vgs, and the current depends on vds only weakly, so this settles in a few rounds
        vgs = math.sqrt(low * high)
        for _ in range(60):
            found = table.vgs_for_current(length, vgs, vsb, current / width, finger)
            if found is None:
                raise DesignError(f"{table.device} W/L = {width:g}/{length:g} um can't carry {current * 1e6:g} uA "
                                  f"as a diode at {table.corner}, {table.temp:g} C")
            if abs(found - vgs) < 1e-12:
                vgs = found
                break
            vgs = found
    else:
        vgs = table.vgs_for_current(length, vds, vsb, current / width, finger)
    values = table.point(length, vgs, vgs if diode else vds, vsb, finger=finger)
    # PSP reports intrinsic capacitances, so the overlaps and the drain junction are added here.
    gate = values["cgg"] + values["cgsol"] + values["cgdol"]
    drain = values["cjd"] + values["cgdol"] + max(values["cdd"], 0.0)
    miller = values["cgdol"] + abs(values["cgd"])
    source = values["cgsol"] + abs(values["cgs"])
    return Operating(vgs, values["gm"] * width, values["gds"] * width, values["gmb"] * width, gate * width,
                     drain * width, miller * width, source * width, values["gm"] / values["ids"])


def passives(point, design, work):
    """Resistance of one sense segment, capacitance per um^2 of cap_cmim, substrate capacitance of one sense
    segment and resistance of one degeneration segment at one corner, from ngspice."""
    corner, process, temp = point["corner"], point["process"], point["temp"]
    models = gmid._models() / "models"
    segment, degeneration = design["resistor"]["sense"], design["resistor"]["degeneration"]
    deck = "\n".join([
        f"* passives at {corner}, {temp:g} C",
        f".lib {models}/cornerRES.lib res_{point['res']}", f".lib {models}/cornerCAP.lib cap_{point['cap']}",
        f".temp {temp:g}",
        "vr r 0 dc 0 ac 1", f"xr r 0 0 rppd w={segment['w']:g}u l={segment['l']:g}u",
        "vs s 0 dc 0 ac 1", f"xs s s 0 rppd w={segment['w']:g}u l={segment['l']:g}u",
        "vc c 0 dc 0 ac 1", "xc c 0 cap_cmim w=50u l=50u",
        "vd d 0 dc 0 ac 1", f"xd d 0 0 rppd w={degeneration['w']:g}u l={degeneration['l']:g}u",
        ".control", "set num_threads=1", "ac lin 1 1k 1k", "let conductance = real(-i(vr))", "let susceptance = imag(-i(vc))",
        "let substrate = imag(-i(vs))", "let degeneration = real(-i(vd))",
        "print conductance susceptance substrate degeneration", ".endc", ".end", ""])
    folder = Path(work) / f"passives_{corner}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = gmid._ngspice(deck, folder)
        conductance, susceptance = gmid._printed(text, "conductance"), gmid._printed(text, "susceptance")
        substrate, degenerating = gmid._printed(text, "substrate"), gmid._printed(text, "degeneration")
    except gmid.TableError as error:
        raise DesignError(str(error)) from None
    omega = 2 * math.pi * 1e3
    return 1 / conductance, susceptance / omega / 2500.0, substrate / omega, 1 / degenerating


def operating_points(design, nodes, load, point):
    """Every signal device at one point, with the node voltages that they set."""
    nmos, pmos = point["tables"]["nmos"], point["tables"]["pmos"]
    device, currents, multiplier = design["device"], design["currents"], design["multiplier"]
    vdd, vcm = load["vdd"], load["vcm"]
    source, drain = nodes["cascode_source"], nodes["load_drain"]

    def size(name, m=1):
        entry = device[name]
        return entry["w"] * m, entry["l"]

    def finger(name):
        return device[name]["w"] / device[name]["ng"]

    ops = {}
    tail = vcm - 0.7
    for _ in range(6):
        ops["input"] = bias(nmos, *size("input"), currents["input"], source - tail, tail, finger=finger("input"))
        tail = vcm - ops["input"].vgs
    ops["second"] = bias(pmos, *size("second"), currents["second_stage"], vdd - vcm, 0.0, finger=finger("second"))
    first = vdd - ops["second"].vgs
    ops["cascode"] = bias(nmos, *size("cascode"), currents["cascode"], first - source, source, finger=finger("cascode"))
    ops["sink"] = bias(nmos, *size("nunit", multiplier["sink"]), currents["sink"], source, 0.0, finger=finger("nunit"))
    ops["pcascode"] = bias(pmos, *size("pcascode"), currents["cascode"], drain - first, vdd - drain, finger=finger("pcascode"))
    ops["load"] = bias(pmos, *size("punit", multiplier["load_fixed"]), currents["load_fixed"], vdd - drain, 0.0, finger=finger("punit"))
    ops["cmfb"] = bias(pmos, *size("punit", multiplier["load_cmfb"]), currents["load_cmfb"], vdd - drain, 0.0, finger=finger("punit"))
    ops["output_sink"] = bias(nmos, *size("nunit", multiplier["output_sink"]), currents["output_sink"], vcm, 0.0, finger=finger("nunit"))
    common = vcm - 0.7
    for _ in range(6):
        ops["negative_pair"] = bias(nmos, *size("negative_pair"), currents["negative_tail"], vcm - common, common, finger=finger("negative_pair"))
        common = vcm - ops["negative_pair"].vgs
    width, length = size("triode")
    triode = nmos.point(length, vdd - common, gmid.VDS[0], common, finger=finger("triode"))
    ops["triode_conductance"] = triode["gds"] * width
    half = currents["error_tail"] / 2
    ops["error_load"] = bias(pmos, *size("punit", multiplier["error_load"]), half, 0.0, 0.0, diode=True, finger=finger("punit"))
    etail = vcm - 1.2
    for _ in range(6):
        ops["error_pair"] = bias(nmos, *size("error_pair"), half, vdd - ops["error_load"].vgs - etail, etail, finger=finger("error_pair"))
        etail = vcm - ops["error_pair"].vgs
    currents_bias = currents["bias_branch"]
    ops["vcp_diode"] = bias(pmos, *size("vcp_diode"), currents_bias, 0.0, 0.0, diode=True, finger=finger("vcp_diode"))
    ops["vcn_lower"] = bias(nmos, *size("vcn_diode"), currents_bias, 0.0, 0.0, diode=True, finger=finger("vcn_diode"))
    ops["vcn_upper"] = bias(nmos, *size("vcn_diode"), currents_bias, 0.0, ops["vcn_lower"].vgs, diode=True, finger=finger("vcn_diode"))
    nodes_found = {"tail": tail, "first": first, "negative_source": common, "error_tail": etail,
                   "cmfb": vdd - ops["error_load"].vgs}
    return ops, nodes_found


def small_signal(design, load, ops, point, resistance, carea, segment_capacitance, degeneration_segment):
    """The values the predictions are made from, per half circuit."""
    device, multiplier = design["device"], design["multiplier"]
    segment_count = 2 * design["resistor"]["sense"]["segments"]
    capacitor = design["capacitor"]["ahuja"]
    gneg = ops["negative_pair"].gm / (1 + ops["negative_pair"].gm / ops["triode_conductance"])
    # Each error-pair device sees half of the string between the two sources, with its body effect.
    error, half_string = ops["error_pair"], design["resistor"]["degeneration"]["count"] * degeneration_segment / 2
    gm_error = error.gm / (1 + (error.gm + error.gmb) * half_string)
    gr = 1 / (segment_count * resistance)
    pc = ops["pcascode"]
    pmos_side = (ops["load"].gds + ops["cmfb"].gds) * pc.gds / (pc.gm + pc.gmb + pc.gds)
    kelvin = point["temp"] + 273.15

    terms = []
    for name, op, entry, m in (("sink", ops["sink"], "nunit", multiplier["sink"]),
                               ("load", ops["load"], "punit", multiplier["load_fixed"]),
                               ("cmfb", ops["cmfb"], "punit", multiplier["load_cmfb"])):
        table = point["tables"][device[entry]["kind"]]
        found = table.noise_at(device[entry]["l"], op.gmid)
        area = device[entry]["w"] * m * device[entry]["l"]
        terms.append((op.gm, found["gamma"], found["flicker"] / area))
    pair = point["tables"]["nmos"].noise_at(device["input"]["l"], ops["input"].gmid)
    return {
        "kelvin": kelvin,
        "gm1": ops["input"].gm, "gmc": ops["cascode"].gm + ops["cascode"].gmb, "gmc_gate": ops["cascode"].gm,
        "gdsc": ops["cascode"].gds,
        "gm2": ops["second"].gm,
        "gx": ops["input"].gds + ops["sink"].gds, "gx_common": ops["input"].gds + ops["sink"].gds,
        "g1": pmos_side,
        "go": gr + ops["second"].gds + ops["output_sink"].gds + ops["negative_pair"].gds - gneg,
        "go_common": ops["second"].gds + ops["output_sink"].gds + ops["negative_pair"].gds,
        "cx": ops["input"].cdd + ops["sink"].cdd + ops["cascode"].cgg,
        "c1": ops["second"].cgg + ops["cascode"].cdd + pc.cdd,
        "co": (load["capacitance_pf"] * 1e-12 + ops["second"].cdd + ops["output_sink"].cdd + ops["input"].cgg
               + ops["negative_pair"].cdd + ops["negative_pair"].cgg + segment_count * segment_capacitance / 2),
        "cgd2": ops["second"].cgd,
        "cc": capacitor["count"] * capacitor["w"] * capacitor["l"] * carea,
        "gneg": gneg, "gr": gr,
        "gm_error": gm_error, "gm_error_load": ops["error_load"].gm,
        "cascode_gs": ops["cascode"].cgs, "cascode_gd": ops["cascode"].cgd, "cascode_gate": ops["cascode"].cgg,
        "cx_ground": ops["input"].cdd + ops["sink"].cdd, "pcascode_gate": pc.cgg,
        "pcascode_gm": pc.gm, "pcascode_gmb": pc.gmb, "pcascode_gds": pc.gds,
        "pcascode_gs": pc.cgs, "pcascode_gd": pc.cgd,
        "load_gds": ops["load"].gds + ops["cmfb"].gds, "load_drain": ops["load"].cdd + ops["cmfb"].cdd,
        "vcp_conductance": ops["vcp_diode"].gm, "vcp_capacitance": ops["vcp_diode"].cgg,
        "vcn_conductance": 1 / (1 / ops["vcn_upper"].gm + 1 / ops["vcn_lower"].gm),
        "vcn_capacitance": ops["vcn_upper"].cgg,
        "gm_cmfb": ops["cmfb"].gm,
        "c_cmfb": ops["error_load"].cgg + ops["error_load"].cdd + ops["error_pair"].cdd + 2 * ops["cmfb"].cgg,
        "r_sense": segment_count * resistance,
        "c_sense": segment_count * segment_capacitance / 2 + ops["error_pair"].cgg / 2,
        "gamma1": pair["gamma"], "flicker1": pair["flicker"] / (device["input"]["w"] * device["input"]["l"]),
        "noise_terms": terms,
        "idd_ua": supply(design),
    }


def supply(design):
    currents = design["currents"]
    return (design["bias"]["ibias"] + 3 * currents["bias_branch"] + currents["tail"] + 2 * currents["sink"]
            + 2 * currents["second_stage"] + currents["error_tail"])


def _network(values, frequencies, gx, go, inject):
    """Node voltages of the three-node half circuit (cascode source, first-stage output, output)."""
    s = 2j * math.pi * np.asarray(frequencies)
    gmc, gdsc, cc, cgd = values["gmc"], values["gdsc"], values["cc"], values["cgd2"]
    matrix = np.zeros((len(s), 3, 3), complex)
    matrix[:, 0, 0] = gx + gmc + gdsc + s * (values["cx"] + cc)
    matrix[:, 0, 1] = -gdsc
    matrix[:, 0, 2] = -s * cc
    matrix[:, 1, 0] = -(gmc + gdsc)
    matrix[:, 1, 1] = gdsc + values["g1"] + s * (values["c1"] + cgd)
    matrix[:, 1, 2] = -s * cgd
    matrix[:, 2, 0] = -s * cc
    matrix[:, 2, 1] = values["gm2"] - s * cgd
    matrix[:, 2, 2] = go + s * (values["co"] + cc + cgd)
    source = np.zeros((len(s), 3, 1), complex)
    source[:, inject[0], 0] = inject[1]
    return np.linalg.solve(matrix, source)[:, :, 0]


def differential_gain(values, frequencies=FREQUENCIES):
    """Open-loop differential gain vout / vin, which is also the loop gain in unity feedback."""
    return _network(values, frequencies, values["gx"], values["go"], (0, -values["gm1"]))[:, 2]


def _common_network(values, frequencies):
    """Output of the common-mode half circuit for a unit current into the pMOS load node.

    The cascode gates (vcn, vcp) come from one diode stack each for both sides, so in common mode
    they are not AC grounds: each half sees twice the bias impedance, and the cascodes' Cgs and Cgd
    move the gates. Nodes: cascode source, first-stage output, output, pMOS load node, vcn, vcp.
    """
    s = 2j * math.pi * np.asarray(frequencies)
    v = values
    gmc, gmb_c, gdsc = v["gmc_gate"], v["gmc"] - v["gmc_gate"], v["gdsc"]
    gmp, gmbp, gdsp = v["pcascode_gm"], v["pcascode_gmb"], v["pcascode_gds"]
    cgs_c, cgd_c, cgs_p, cgd_p = v["cascode_gs"], v["cascode_gd"], v["pcascode_gs"], v["pcascode_gd"]
    x, first, out, load, vcn, vcp = range(6)
    matrix = np.zeros((len(s), 6, 6), complex)

    def conductance(a, b, value):
        matrix[:, a, a] += value
        if b is not None:
            matrix[:, b, b] += value
            matrix[:, a, b] -= value
            matrix[:, b, a] -= value

    def transconductance(into, away, plus, minus, value):
        # current value * (v(plus) - v(minus)) leaving node `away` and entering node `into`
        for node, sign in ((away, 1), (into, -1)):
            if node is None:
                continue
            if plus is not None:
                matrix[:, node, plus] += sign * value
            if minus is not None:
                matrix[:, node, minus] -= sign * value

    # nMOS cascode: drain first, gate vcn, source x
    transconductance(x, first, vcn, x, gmc)
    transconductance(x, first, None, x, gmb_c)
    conductance(first, x, gdsc)
    conductance(vcn, x, s * cgs_c)
    conductance(vcn, first, s * cgd_c)
    # pMOS cascode: source load, gate vcp, drain first
    transconductance(first, load, load, vcp, gmp)
    transconductance(first, load, load, None, gmbp)
    conductance(load, first, gdsp)
    conductance(vcp, load, s * cgs_p)
    conductance(vcp, first, s * cgd_p)
    # second stage and the Ahuja capacitor
    transconductance(None, out, first, None, v["gm2"])
    conductance(first, out, s * v["cgd2"])
    conductance(out, x, s * v["cc"])
    # node loads
    conductance(x, None, v["gx_common"] + s * v["cx_ground"])
    conductance(first, None, s * (v["c1"] - cgd_c - cgd_p))
    conductance(out, None, v["go_common"] + s * v["co"])
    conductance(load, None, v["load_gds"] + s * v["load_drain"])
    conductance(vcn, None, v["vcn_conductance"] / 2 + s * (v["vcn_capacitance"] / 2 + v["cascode_gate"] - cgs_c - cgd_c))
    conductance(vcp, None, v["vcp_conductance"] / 2 + s * (v["vcp_capacitance"] / 2 + v["pcascode_gate"] - cgs_p - cgd_p))
    source = np.zeros((len(s), 6, 1), complex)
    source[:, load, 0] = 1.0
    return np.linalg.solve(matrix, source)[:, out, 0]


def common_mode_loop(values, frequencies=FREQUENCIES):
    """Loop gain of the common-mode feedback, broken between cmfb_out and cmfb_in."""
    s = 2j * math.pi * np.asarray(frequencies)
    transfer = _common_network(values, frequencies)
    error = (values["gm_error"] / 2) / (values["gm_error_load"] + s * values["c_cmfb"])
    sense = 1 / (1 + s * values["r_sense"] * values["c_sense"])
    return -transfer * values["gm_cmfb"] * error * sense


def input_noise(values):
    """Differential input-referred density at 100 kHz in nV/rtHz, thermal and flicker of every device that adds."""
    four_kt = 4 * BOLTZMANN * values["kelvin"]
    gm1 = values["gm1"]
    current = four_kt * values["gamma1"] * gm1 + gm1 ** 2 * values["flicker1"]
    for gm, gamma, flicker in values["noise_terms"]:
        current += four_kt * gamma * gm + gm ** 2 * flicker
    return math.sqrt(2 * current) / gm1 * 1e9


def figures(values):
    """Every predicted figure from the small-signal values of one point."""
    gain = differential_gain(values)
    level = 20 * np.log10(np.abs(gain))
    below = np.flatnonzero(level < 0)
    if len(below) == 0 or below[0] == 0:
        raise DesignError("the predicted gain never crosses 0 dB")
    k = below[0]
    share = level[k - 1] / (level[k - 1] - level[k])
    ugb = 10 ** (np.log10(FREQUENCIES[k - 1]) + share * (np.log10(FREQUENCIES[k]) - np.log10(FREQUENCIES[k - 1])))
    try:
        pm, gm = loopgain.margins(FREQUENCIES, gain)
        cm_pm, cm_gm = loopgain.margins(FREQUENCIES, common_mode_loop(values))
    except loopgain.LoopGainError as error:
        raise DesignError(f"predicted loop: {error}") from None
    return {"dc_gain_db": float(level[0]), "ugb_mhz": float(ugb / 1e6), "pm_deg": pm, "gm_db": gm,
            "cmfb_pm_deg": cm_pm, "cmfb_gm_db": cm_gm, "vn_100k": input_noise(values), "idd_ua": values["idd_ua"],
            "gm1_us": values["gm1"] * 1e6, "gmc_us": values["gmc"] * 1e6, "gm2_us": values["gm2"] * 1e6,
            "cascode_ratio": values["gmc_gate"] / values["gm1"],
            "cmfb_constant_us": values["gm_cmfb"] * values["gm_error"] / 2 / values["gm_error_load"] * 1e6,
            "gneg_us": values["gneg"] * 1e6, "gr_us": values["gr"] * 1e6}


class Designer:
    """Holds the targets, the tables and the passives of every point while the sizes are chosen."""

    def __init__(self, spec, points, tables_folder, work):
        self.spec, self.work = spec, work
        self.points = [{"corner": corner, "process": process, "temp": temp,
                        "tables": {device: gmid.Table.load(tables_folder, device, corner, temp) for device in gmid.DEVICES}}
                       for corner, process, temp in points]

    def attach_corners(self, limits):
        for entry in self.points:
            corner = next(c for c in limits["corner"] if c["name"] == entry["corner"])
            entry["res"], entry["cap"] = corner.get("res", "typ"), corner.get("cap", "typ")

    def values(self, design, point):
        ops, _ = operating_points(design, self.spec["nodes"], self.spec["load"], point)
        return small_signal(design, self.spec["load"], ops, point, *point["passives"])

    def all_values(self, design):
        return [self.values(design, point) for point in self.points]

    def measure_passives(self, design):
        for point in self.points:
            point["passives"] = passives(point, design, self.work)


def _fingered(entry, finger, fingers=None):
    fingers = fingers or entry["ng"]
    entry["ng"] = fingers
    entry["w"] = round(finger * fingers, 4)


def _bisect(low, high, good, step):
    """Smallest value on a grid of step between low and high for which good() holds; good must rise with it."""
    low, high = round(low / step), round(high / step)
    if good(low * step):
        return low * step
    if not good(high * step):
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if good(middle * step):
            high = middle
        else:
            low = middle
    return high * step


def solve(targets_path, limits_path, tables_folder, work):
    """Sizes of opamp1 that meet every target in prediction, with the predictions at every point."""
    spec, points, limits = load_targets(targets_path, limits_path)
    targets = spec["targets"]
    designer = Designer(spec, points, tables_folder, work)
    designer.attach_corners(limits)
    design = {section: copy.deepcopy(spec[section]) for section in SIZE_SECTIONS}
    designer.measure_passives(design)
    size(designer, design)

    result = predict(designer, design, targets)
    if result["misses"]:
        raise DesignError("target missed in prediction: " + "; ".join(result["misses"]))
    result["saturation"] = saturation(designer, design, work)
    misses = saturation_misses(result["saturation"], targets["saturation_margin_mv"])
    if misses:
        raise DesignError(f"vds - vdss below the target of {targets['saturation_margin_mv']:g} mV: "
                          + ", ".join(f"{device} {margin:.1f} mV at {point}" for point, device, margin in misses))
    return design, result


def size(designer, design):
    """The five sizes that the step chooses, set in design from its currents, lengths and unit devices."""
    targets, search = designer.spec["targets"], designer.spec["search"]

    # input pair from the noise target and the area floor
    entry = design["device"]["input"]
    area_floor = targets["input_area_um2"] / (entry["l"] * entry["ng"])

    def quiet(finger):
        _fingered(entry, finger)
        return all(input_noise(v) <= targets["input_noise_nv"] for v in designer.all_values(design))

    start = max(search["input_finger"][0], math.ceil(area_floor / 0.04) * 0.04)
    finger = _bisect(start, search["input_finger"][1], quiet, 0.04)
    if finger is None:
        raise DesignError(f"no input finger up to {search['input_finger'][1]:g} um meets {targets['input_noise_nv']:g} nV/rtHz")
    _fingered(entry, finger)

    # Ahuja capacitor from the bandwidth target at the slowest point, as square cmim units
    capacitor = design["capacitor"]["ahuja"]
    area = min(v["gm1"] / (2 * math.pi * targets["ugb_mhz"] * 1e6) / point["passives"][1]
               for v, point in zip(designer.all_values(design), designer.points))
    typical_carea = sorted(point["passives"][1] for point in designer.points)[len(designer.points) // 2]
    count = max(1, math.ceil(area * typical_carea / (search["capacitor_largest_pf"] * 1e-12)))
    side = math.floor(math.sqrt(area / count) * 100) / 100
    capacitor.update(count=count, w=side, l=side)

    # The second stage sets the first-stage output voltage, which moves the cascode's gm, so the
    # last three choices are made twice.
    for _ in range(2):
        # cascode from the ratio gmc / gm1 at every point
        cascode = design["device"]["cascode"]

        def strong(finger):
            _fingered(cascode, finger, search["cascode_fingers"])
            return all(v["gmc_gate"] >= targets["cascode_ratio"] * v["gm1"] for v in designer.all_values(design))

        finger = _bisect(*search["cascode_finger"], strong, 0.04)
        if finger is None:
            raise DesignError(f"no cascode finger up to {search['cascode_finger'][1]:g} um reaches gmc = {targets['cascode_ratio']:g} x gm1")
        _fingered(cascode, finger, search["cascode_fingers"])

        # triode length for the negative-conductance share at the typical point
        triode = design["device"]["triode"]
        typical = next((p for p in designer.points if p["process"] == "tt" and p["temp"] == 27), designer.points[0])

        def small(length):
            triode["l"] = length
            v = designer.values(design, typical)
            return v["gneg"] <= targets["negative_share"] * v["gr"]

        length = _bisect(*search["triode_lengths"], small, 1.0)
        if length is None:
            raise DesignError(f"no triode length up to {search['triode_lengths'][1]:g} um keeps Gneg under {targets['negative_share']:g} x GR")
        triode["l"] = length

        # second stage from the phase and gain margins
        second = design["device"]["second"]
        for width in search["second_widths"]:
            second.update(w=float(width), ng=search["second_fingers"])
            try:
                found = [figures(v) for v in designer.all_values(design)]
            except DesignError:
                continue
            if all(f["pm_deg"] >= targets["phase_margin_deg"] and f["gm_db"] >= targets["gain_margin_db"] for f in found):
                break
        else:
            raise DesignError("no second-stage width meets the phase and gain margin targets")
    return design


def predict(designer, design, targets=None):
    predicted, halved, misses = {}, {}, []
    for point in designer.points:
        name = f"{point['corner']}_{point['temp']:g}"
        values = designer.values(design, point)
        predicted[name] = figures(values)
        values["cc"] /= 2
        halved[name] = {key: figures(values)[key] for key in ("pm_deg", "gm_db", "ugb_mhz")}
    if targets:
        checks = {"dc_gain_db": ("dc_gain_db", 1), "ugb_mhz": ("ugb_mhz", 1), "phase_margin_deg": ("pm_deg", 1),
                  "gain_margin_db": ("gm_db", 1), "input_noise_nv": ("vn_100k", -1),
                  "cmfb_phase_margin_deg": ("cmfb_pm_deg", 1), "cmfb_gain_margin_db": ("cmfb_gm_db", 1),
                  "supply_current_ua": ("idd_ua", -1)}
        for key, (figure, sense) in checks.items():
            # a figure that is no number is the worst of all
            name = min(predicted, key=lambda point: (not math.isnan(predicted[point][figure]), sense * predicted[point][figure]))
            worst = predicted[name][figure]
            if not sense * worst >= sense * targets[key]:
                misses.append(f"{key}: predicted {worst:.4g} at {name} against the target {targets[key]:g}")
        for name, f in predicted.items():
            if not f["cascode_ratio"] >= targets["cascode_ratio"]:
                misses.append(f"cascode_ratio: {f['cascode_ratio']:.3g} at {name} against {targets['cascode_ratio']:g}")
            if not f["cmfb_constant_us"] <= targets["cmfb_constant"] * f["cascode_ratio"] * f["gm1_us"]:
                misses.append(f"cmfb_constant: K = {f['cmfb_constant_us']:.3g} uS at {name} against "
                              f"{targets['cmfb_constant']:g} x gmc = {targets['cmfb_constant'] * f['cascode_ratio'] * f['gm1_us']:.3g} uS")
    return {"predicted": predicted, "cc_half": halved, "misses": misses}


def saturated_devices(text):
    """(name, model) of every MOS of the cell that must stay in saturation, from its netlist."""
    found = []
    for line in text.split(".subckt", 1)[-1].splitlines():
        words = line.split()
        models = [word for word in words if word in gmid.DEVICES.values()]
        if words and words[0][0] in "xX" and models and words[0].upper() not in TRIODE_DEVICES:
            found.append((words[0].upper(), models[0]))
    return found


def saturation_deck(cell, point, devices, load, ibias):
    """One operating point in unity feedback as in the supply bench, printing vds and vdss of every device."""
    models = gmid._models() / "models"
    vcm = load["vcm"]
    probes = [f"print @n.xdut.{name.lower()}.n{model}[{quantity}]" for name, model in devices for quantity in ("vds", "vdss")]
    return "\n".join([
        f"* saturation margins at {point['corner']}, {point['temp']:g} C",
        f".lib {models}/cornerMOShv.lib mos_{point['process']}", f".lib {models}/cornerRES.lib res_{point['res']}",
        f".lib {models}/cornerCAP.lib cap_{point['cap']}", f".temp {point['temp']:g}", f".include {Path(cell).resolve()}",
        f"Vdd vdd 0 {load['vdd']:g}", f"Vcm vcm 0 {vcm:g}", f"Ib vdd ibias {ibias:g}u",
        "Xdut inp inn outp outn vcm ibias cmfb cmfb vdd 0 opamp1",
        "Rfp outp inn 1G", "Rfn outn inp 1G",
        f"Clp outp 0 {load['capacitance_pf']:g}p", f"Cln outn 0 {load['capacitance_pf']:g}p",
        # The benches' starting guesses as well: in unity feedback the amplifier has a second state with
        # both outputs near 1 V, where the input common mode starves the tail, and with fewer guesses
        # ngspice's transient fallback ends there at ss, 0 C.
        f".nodeset v(outp)={vcm:g} v(outn)={vcm:g} v(inp)={vcm:g} v(inn)={vcm:g} v(cmfb)=2.27",
        f".include {NODESETS}",
        ".control", "set num_threads=1", "op", "print v(outp) v(outn)", *probes, ".endc", ".end", ""])


PRINTED = re.compile(r"@n\.xdut\.(\w+)\.nsg13_hv_[np]mos\[(vds|vdss)\]\s*=\s*(\S+)")


def read_margins(text, devices):
    """vds - vdss in mV of every listed device, from the lines that ngspice printed."""
    found = {}
    for line in text.splitlines():
        line = line.strip().lower()
        if not line.startswith("@n.xdut."):
            continue
        match = PRINTED.fullmatch(line)
        try:
            value = float(match[3])
        except (TypeError, ValueError):
            raise DesignError(f"unreadable ngspice line: {line}") from None
        if not math.isfinite(value):
            raise DesignError(f"unreadable ngspice line: {line}")
        found[match[1].upper(), match[2]] = value
    margins = {}
    for name, _ in devices:
        if (name, "vds") not in found or (name, "vdss") not in found:
            raise DesignError(f"ngspice printed no vds and vdss of {name}")
        margins[name] = (found[name, "vds"] - found[name, "vdss"]) * 1e3
    return margins


def saturation_misses(margins, bound):
    """(point, device, margin) of every margin below the bound, the smallest first; a value that is no number misses."""
    misses = [(point, device, margin) for point, found in margins.items() for device, margin in found.items()
              if not margin >= bound]
    return sorted(misses, key=lambda miss: (not math.isnan(miss[2]), miss[2]))


def smallest_margins(margins):
    """(device, margin) with the smallest margin at every point."""
    return {point: min(found.items(), key=lambda item: item[1]) for point, found in margins.items()}


def saturation(designer, design, work):
    """vds - vdss in mV of every device meant to be in saturation, at every point, from one ngspice .op each."""
    folder = Path(work) / "saturation"
    folder.mkdir(parents=True, exist_ok=True)
    candidate = folder / "candidate.toml"
    candidate.write_text("\n".join(_toml_tables(design)))
    try:
        cell = netlist.write(candidate, folder / "opamp1.spice")
    except (sizes.SizesError, jinja2.TemplateError) as error:
        raise DesignError(f"candidate netlist: {error}") from None
    devices = saturated_devices(cell.read_text())
    if not devices:
        raise DesignError(f"{cell}: no MOS devices")
    load, ibias = designer.spec["load"], design["bias"]["ibias"]

    def measure(point):
        name = f"{point['corner']}_{point['temp']:g}"
        run = folder / name
        run.mkdir()
        try:
            text = gmid._ngspice(saturation_deck(cell, point, devices, load, ibias), run)
            outputs = [gmid._printed(text, node) for node in ("v(outp)", "v(outn)")]
        except gmid.TableError as error:
            raise DesignError(f"saturation at {name}: {error}") from None
        # An operating point with the outputs away from vcm is not the unity-feedback state (or did not
        # converge), so its margins would mean nothing.
        if not all(abs(output - load["vcm"]) <= OUTPUT_WINDOW_V for output in outputs):
            raise DesignError(f"saturation at {name}: the operating point has the outputs at {outputs[0]:.3f} V and "
                              f"{outputs[1]:.3f} V, more than {OUTPUT_WINDOW_V:g} V from vcm")
        return name, read_margins(text, devices)

    jobs = max(1, min(len(designer.points), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(measure, designer.points))


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        return f"{value:.6g}" if ("e" in f"{value:.6g}" or "." in f"{value:.6g}") else f"{value:.6g}.0"
    return str(value)


def _toml_tables(table, prefix=""):
    lines, nested = [], []
    for key, value in table.items():
        if isinstance(value, dict):
            nested.append((key, value))
        else:
            lines.append(f"{key} = {_toml_value(value)}")
    out = []
    if lines:
        out += ([f"[{prefix}]"] if prefix else []) + lines + [""]
    for key, value in nested:
        out += _toml_tables(value, f"{prefix}.{key}" if prefix else key)
    return out


def write(design, result, path, command):
    """design.toml: a complete sizes file with the predicted figures, written whole or not at all."""
    if result["misses"]:
        raise DesignError("target missed in prediction: " + "; ".join(result["misses"]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    saturated = {point: {device: round(margin, 1) for device, margin in found.items()}
                 for point, found in result["saturation"].items()}
    body = {**design, "predicted": result["predicted"], "cc_half": result["cc_half"], "saturation": saturated}
    text = "\n".join([f"# Generated by `{command}`; do not edit.",
                      "# Sizes solved from the targets with the gm/ID tables, then the predicted figures at every",
                      "# point, the margins with the Ahuja capacitors halved, and vds - vdss in mV of every device",
                      "# in saturation from an ngspice operating point of the netlist.", "", *_toml_tables(body)])
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    sizes.check_input_pair(sizes.load(partial), partial)
    partial.replace(path)
    return path


def run(targets_path, limits_path, tables_folder, out_path, command):
    with tempfile.TemporaryDirectory() as work:
        design, result = solve(targets_path, limits_path, tables_folder, work)
    return write(design, result, out_path, command), result
