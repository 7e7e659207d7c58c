"""Agreement of the design step's predictions with ngspice on the schematic at the typical corner."""

import math
import re
from pathlib import Path

from . import gmid, loopgain

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("ac", "loop", "cmloop", "noise", "supply")

# figure: (bench figure, how a prediction is judged, bound)
TOLERANCES = {
    "dc_gain_db": ("ac.dc_gain_db", "difference", 6.0),
    "ugb_mhz": ("ac.ugb_mhz", "ratio", 2.0),
    "pm_deg": ("loop.pm_deg", "difference", 10.0),
    "gm_db": ("loop.gm_db", "difference", 3.0),
    "vn_100k": ("noise.vn_100k", "power ratio", 1.6),
    "idd_ua": ("supply.idd_ua", "ratio", 1.1),
    "cmfb_pm_deg": ("cmloop.pm_deg", "difference", 10.0),
    "cmfb_gm_db": ("cmloop.gm_db", "difference", 3.0),
}


class AgreementError(Exception):
    pass


def _deck(bench, netlist, corner="tt", temp=27, res="typ", cap="typ", cell=None):
    """A bench with the kit's corner and the opamp: a netlist to include, or cell, a line that brings it."""
    models = gmid._models() / "models"
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    head = [title, f".lib {models}/cornerMOShv.lib mos_{corner}", f".lib {models}/cornerRES.lib res_{res}",
            f".lib {models}/cornerCAP.lib cap_{cap}", f".temp {temp}", cell or f".include {Path(netlist).resolve()}"]
    return "\n".join(head) + "\n" + body


def simulate(netlist, work):
    """The figures of the ac, loop, cmloop, noise and supply benches on one schematic netlist at tt, 27 C."""
    found = {}
    for bench in BENCHES:
        folder = Path(work) / bench
        folder.mkdir(parents=True, exist_ok=True)
        try:
            text = gmid._ngspice(_deck(bench, netlist), folder)
        except gmid.TableError as error:
            raise AgreementError(f"bench {bench}: {error}") from None
        found |= read_bench(bench, text, folder)
    missing = [figure for figure, _, _ in TOLERANCES.values() if figure not in found]
    if missing:
        raise AgreementError(f"the benches printed no {', '.join(missing)}")
    return found


def read_bench(bench, text, folder):
    """The figures that one bench printed, with the margins of a loop bench from its wrdata files."""
    if re.search(r"(?im)^\s*\.?meas\w*.*failed|^error", text):
        raise AgreementError(f"bench {bench}: a measure failed, see {folder}/deck.log")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        found[f"{bench}.{name.lower()}"] = float(value)
    if bench in ("loop", "cmloop"):
        try:
            found[f"{bench}.pm_deg"], found[f"{bench}.gm_db"] = loopgain.margins(*loopgain.load(folder, bench))
        except loopgain.LoopGainError as error:
            raise AgreementError(f"bench {bench}: {error}") from None
    return found


def judge(figure, predicted, simulated):
    """(agrees, a line that says by how much) for one predicted figure against its simulation."""
    _, kind, bound = TOLERANCES[figure]
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or (kind != "difference" and min(predicted, simulated) <= 0):
        return False, f"{figure}: predicted {predicted:.4g}, simulated {simulated:.4g}, not comparable"
    if kind == "difference":
        off = abs(predicted - simulated)
        return off <= bound, f"{figure}: predicted {predicted:.4g}, simulated {simulated:.4g}, off by {off:.3g} (at most {bound:g})"
    ratio = predicted / simulated
    if kind == "power ratio":
        ratio **= 2
    spread = max(ratio, 1 / ratio)
    return spread <= bound, f"{figure}: predicted {predicted:.4g}, simulated {simulated:.4g}, {kind} {ratio:.3g} (within {bound:g} times)"


def compare(predicted, simulated):
    """Every figure judged, as {figure: (agrees, line)}."""
    return {figure: judge(figure, predicted[figure], simulated[bench]) for figure, (bench, _, _) in TOLERANCES.items()}
