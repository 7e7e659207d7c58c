"""The opamp1 model against a transistor netlist in the same benches at tt, 27 C."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import agree, gmid

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "opamp1.limits.toml"
BENCHES = ("ac", "loop", "step", "swing", "supply")
PARALLEL = 3

# figure: (bench, how it is judged, bound)
TOLERANCES = {
    "dc_gain_db": ("ac", "difference", 1.0),
    "ugb_mhz": ("ac", "relative", 0.10),
    "pm_deg": ("loop", "difference", 3.0),
    "slew_rise_v_per_us": ("step", "relative", 0.10),
    "slew_fall_v_per_us": ("step", "relative", 0.10),
    "settle_us": ("step", "relative", 0.10),
    "vout_pp_v": ("swing", "relative", 0.10),
    "idd_ua": ("supply", "relative", 0.02),
}

# Figures that the model misses today, each listed under adc:view:veriloga in signoff/pending. A listed
# figure that comes to agree fails the check until it leaves this list.
LISTED = {"settle_us": "the model's slew ends without the overshoot that the transistor netlist shows"}


def judge(figure, model, extracted):
    """(agrees, line) for one figure of the model against the extracted netlist."""
    _, kind, bound = TOLERANCES[figure]
    if model is None or extracted is None:
        side = "model" if model is None else "extracted netlist"
        return False, f"{figure}: MISS, no value from the {side}"
    if not (math.isfinite(model) and math.isfinite(extracted)) or (kind == "relative" and extracted == 0):
        return False, f"{figure}: MISS, model {model:.4g}, extracted {extracted:.4g}, not comparable"
    off = abs(model - extracted)
    if kind == "difference":
        agrees = off <= bound
        by = f"off by {off:.3g} (at most {bound:g})"
    else:
        agrees = off <= bound * abs(extracted)
        by = f"off by {100 * off / abs(extracted):.3g}% (at most {100 * bound:g}%)"
    return agrees, f"{figure}: {'ok' if agrees else 'MISS'}, model {model:.4g}, extracted {extracted:.4g}, {by}"


def model_cell(lib, section):
    return f".lib {Path(lib).resolve()} {section}"


def _bench(bench, folder, netlist, cell):
    """The figures that one bench printed, and its error if it failed."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = gmid._ngspice(agree._deck(bench, netlist, cell=cell), folder)
        found = agree.read_bench(bench, text, folder)
    except (gmid.TableError, agree.AgreementError) as error:
        return {}, f"bench {bench}: {error}"
    except subprocess.TimeoutExpired:
        return {}, f"bench {bench}: ngspice timed out in {folder}"
    return found, None


def _collect(runs):
    found, errors = {}, []
    for figures, error in runs:
        found |= figures
        if error:
            errors.append(error)
    return {figure: found.get(f"{bench}.{figure}") for figure, (bench, _, _) in TOLERANCES.items()}, errors


def measure(work, netlist=None, cell=None):
    """The figures of every bench on one opamp, as ({figure: value}, [errors]), one folder per bench."""
    with ThreadPoolExecutor(PARALLEL) as pool:
        return _collect(pool.map(lambda bench: _bench(bench, Path(work) / bench, netlist, cell), BENCHES))


def compare(netlist, lib, section, work):
    """The lines to print and whether every figure agrees."""
    lines = [f"{path}: no such file" for path in (netlist, lib) if not Path(path).is_file()]
    if lines:
        return lines, False
    try:
        gmid.choose_kit(LIMITS)
    except gmid.TableError as error:
        return [str(error)], False

    # both sides in one pool, the slower extracted benches first
    sides = {"extracted": (netlist, None), "model": (None, model_cell(lib, section))}
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {side: [pool.submit(_bench, bench, Path(work) / side / bench, *opamp) for bench in BENCHES]
                   for side, opamp in sides.items()}
        (extracted, extracted_errors), (model, model_errors) = (
            _collect(future.result() for future in futures[side]) for side in sides)

    lines = [f"model: {error}" for error in model_errors] + [f"extracted: {error}" for error in extracted_errors]
    verdicts = {figure: judge(figure, model[figure], extracted[figure]) for figure in TOLERANCES}
    for figure, (agrees, line) in verdicts.items():
        if figure in LISTED:
            line += ", now agrees: take it off the listed misses" if agrees else f", listed miss: {LISTED[figure]}"
        lines.append(line)
    agreeing = sum(agrees for agrees, _ in verdicts.values())
    expected = all(agrees != (figure in LISTED) for figure, (agrees, _) in verdicts.items())
    passed = expected and not (model_errors or extracted_errors)
    lines.append(f"model {section} {'agrees' if passed else 'does not agree'} with {netlist}: "
                 f"{agreeing} of {len(verdicts)} figures within tolerance, {len(LISTED)} listed as missed")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opsizer.modelcheck",
                                     description="Compares the opamp1 model with an extracted netlist at tt, 27 C.")
    parser.add_argument("netlist")
    parser.add_argument("lib")
    parser.add_argument("--section", default="tt_27")
    parser.add_argument("--work", default=str(ROOT / "build" / "modelcheck"))
    arguments = parser.parse_args(argv)

    lines, passed = compare(arguments.netlist, arguments.lib, arguments.section, arguments.work)
    for line in lines:
        print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
