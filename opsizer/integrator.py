"""Figures of the first integrator from the run pairs of its benches."""

import sys
from pathlib import Path

import numpy as np

# Every integrator1 bench runs an "on" and an "off" copy of the integrator from one control and
# writes two files into its run folder:
#
#   integrator1.data   wrdata of VECTORS, a time column before each value column
#   integrator1.par    lines "name value" for PARAMETERS
#
# od and sd are v(out_p) - v(out_n) and v(sum_p) - v(sum_n) on the integrator side of the INV
# swap, and the markers and phases swing from 0 to the supply. A period ends at a rising edge of
# step. clock is the fast clock period in seconds, width, delay and dead the control's phase
# parameters in fast cycles, and first the time at which A must rise first.

DATA = "integrator1.data"
PARAMETERS_FILE = "integrator1.par"
VECTORS = ("od_on", "sd_on", "od_off", "sd_off", "inv", "step", "sel0", "sel1", "sel2", "a", "b")
STEP_PARAMETERS = ("g", "vin", "vdac", "big")
PARAMETERS = STEP_PARAMETERS + ("clock", "width", "delay", "dead", "first")
FIGURES = {"offset": "residue_pct", "step": "error_pct", "dac": "error_pct", "rotation": "error_pct"}
PERIODS_NEEDED = {"offset": 32, "step": 24, "dac": 24, "rotation": 24}
OFFSET_CHECKS = (8, 16, 24, 32)
ROTATION_POSITIONS = ("011", "110", "101")


class IntegratorError(Exception):
    pass


class RunRefused(IntegratorError):
    """The data are read, but the run did not do what the control's parameters say, so no figure."""


def read_data(path):
    """Time and the nine vectors of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise IntegratorError(f"{path}: no such file, so the bench did not write it")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    # `set wr_vecnames` adds a line of names, which we accept when it names our vectors
    if lines and [word for word in lines[0][1] if word.lower() != "time"] == list(VECTORS):
        lines = lines[1:]
    if len(lines) < 2:
        raise IntegratorError(f"{path}: {len(lines)} rows of data, too few for a transient")

    columns = 2 * len(VECTORS)
    for number, words in lines:
        if len(words) != columns:
            raise IntegratorError(f"{path}: line {number} has {len(words)} columns, not the {columns} of "
                                  f"{len(VECTORS)} vectors with their time")
    try:
        table = np.array([words for _, words in lines], dtype=float)
    except ValueError:
        number = next(number for number, words in lines if not all(_is_number(word) for word in words))
        raise IntegratorError(f"{path}: line {number} holds something that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise IntegratorError(f"{path}: NaN or infinite values")

    time = table[:, 0]
    if np.any(table[:, 2::2] != time[:, None]):
        raise IntegratorError(f"{path}: the time columns disagree, so the vectors do not share one scale")
    if np.any(np.diff(time) < 0):
        raise IntegratorError(f"{path}: the time falls between some rows")

    # wrdata prints nine significant digits, so the shortest time steps after a switch edge can
    # give rows of equal time. We keep the last row of each run, so the interpolation sees rising time.
    last = np.append(time[1:] != time[:-1], True)
    return time[last], dict(zip(VECTORS, table[last, 1::2].T))


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_parameters(path):
    """The values of a .par file, each of PARAMETERS present."""
    path = Path(path)
    if not path.is_file():
        raise IntegratorError(f"{path}: no such file, so the bench did not write it")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise IntegratorError(f"{path}: line {number} is not 'name value'")
        try:
            values[words[0].lower()] = float(words[1])
        except ValueError:
            raise IntegratorError(f"{path}: line {number} gives {words[0]} no number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise IntegratorError(f"{path}: no value for {', '.join(missing)}")
    if not all(np.isfinite(values[name]) for name in PARAMETERS):
        raise IntegratorError(f"{path}: every value must be finite")
    positive = ("g", "big", "clock", "width", "delay", "dead")
    if any(values[name] <= 0 for name in positive):
        raise IntegratorError(f"{path}: {', '.join(positive)} must be positive")
    cycles = ("width", "delay", "dead")
    if any(values[name] != round(values[name]) for name in cycles) or values["delay"] >= values["width"]:
        raise IntegratorError(f"{path}: width, delay and dead must be whole fast cycles, with delay below width")
    return values


def edges(time, level, falling=False, threshold=None):
    """Times where level crosses the threshold (half its high level), rising or falling."""
    threshold = level.max() / 2 if threshold is None else threshold
    if threshold <= 0:
        return np.array([])
    above = level >= threshold
    crossing = np.flatnonzero((above[:-1] & ~above[1:]) if falling else (~above[:-1] & above[1:])) + 1
    share = (threshold - level[crossing - 1]) / (level[crossing] - level[crossing - 1])
    return time[crossing - 1] + share * (time[crossing] - time[crossing - 1])


def period_ends(time, step):
    """Times of the rising edges of the step marker, at half its high level."""
    return edges(time, step)


def check_timing(time, vectors, parameters):
    """Every edge of A, B and step where the control's parameters put it.

    A period is 2 (width + delay + dead) fast cycles from the first rise of A: A is high for width
    cycles, B rises delay + dead cycles after A falls, and step rises dead cycles before the period
    ends. A control that slips by a fast cycle, or a period with a cycle too many or too few, moves
    an edge by a whole cycle, and a quarter cycle is refused.
    """
    clock, width, delay, dead = (parameters[name] for name in ("clock", "width", "delay", "dead"))
    half = width + delay + dead
    period = 2 * half * clock
    tolerance = clock / 4
    threshold = max(vectors["step"].max(), vectors["a"].max(), vectors["b"].max()) / 2
    offsets = {("a", False): 0, ("a", True): width, ("b", False): half, ("b", True): half + width,
               ("step", False): 2 * half - dead}
    for (name, falling), cycles in offsets.items():
        found = edges(time, vectors[name], falling, threshold)
        start = parameters["first"] + cycles * clock
        count = int(np.floor((time[-1] - tolerance - start) / period)) + 1 if time[-1] - tolerance >= start else 0
        expected = start + period * np.arange(count)
        found = found[found < time[-1] - tolerance]
        label = f"{name} {'falling' if falling else 'rising'}"
        if len(found) != len(expected):
            raise RunRefused(f"{len(found)} edges of {label} where the control's timing gives {len(expected)}")
        if len(found):
            late = found - expected
            worst = int(np.argmax(np.abs(late)))
            if abs(late[worst]) > tolerance:
                raise RunRefused(f"{label} edge {worst + 1} at {found[worst] * 1e6:.4f} us, "
                                 f"{late[worst] / clock:+.2f} fast cycles from the control's timing: "
                                 f"the control slipped")


def period_samples(time, vectors):
    """Every vector at the end of periods 0 to N, and the markers of periods 1 to N as bits.

    Period 0 ends one period before the first edge (or at the first sample). That is while the
    reset still holds or just after it, before A has moved any charge, and away from the start
    of the transient, where a bench may still settle.
    """
    ends = period_ends(time, vectors["step"])
    if len(ends) == 0:
        return {name: np.array([]) for name in VECTORS}, {}
    start = max(ends[0] - (ends[1] - ends[0]), time[0]) if len(ends) > 1 else time[0]
    at = np.concatenate(([start], ends))
    samples = {name: np.interp(at, time, values) for name, values in vectors.items()}
    threshold = vectors["step"].max() / 2
    markers = {name: samples[name][1:] >= threshold for name in ("inv", "sel0", "sel1", "sel2")}
    return samples, markers


def check_periods(count, needed):
    if count < needed:
        raise IntegratorError(f"{count} periods, and the figure needs {needed}")


def check_coverage(inv, selections):
    """Both INV states and all three rotation positions among the judged periods.

    selections holds the sel0, sel1 and sel2 bits of each period in its rows.
    """
    states = set(np.asarray(inv, bool).tolist())
    if states != {False, True}:
        raise RunRefused(f"INV stays {'high' if True in states else 'low'} in every judged period")
    seen = {"".join("1" if bit else "0" for bit in reversed(row)) for row in np.asarray(selections, bool)}
    missing = [position for position in ROTATION_POSITIONS if position not in seen]
    if missing:
        raise RunRefused(f"rotation position {', '.join(missing)} (vin_select) never comes in the judged periods")


def step_differences(on, off):
    """Each period's step of the "on" run less that of the "off" run, from ends of periods 0 to N."""
    return np.diff(np.asarray(on, float)) - np.diff(np.asarray(off, float))


def largest_deviation(measured, expected):
    """Percent, the largest |measured / expected - 1|; a step of the wrong sign reads 100% or more."""
    if expected == 0:
        raise IntegratorError("the expected step is zero")
    return 100 * float(np.max(np.abs(np.asarray(measured) / expected - 1)))


def offset_residue(integrated_on, integrated_off):
    """Percent, from the voltage across the integrating capacitors at the ends of periods 1 to 32."""
    check_periods(len(integrated_on), PERIODS_NEEDED["offset"])
    change = (np.asarray(integrated_on) - np.asarray(integrated_off))[:PERIODS_NEEDED["offset"]]
    largest = np.max(np.abs(change))
    if largest == 0:
        raise IntegratorError("the planted offset changes nothing across the integrating capacitors")
    return 100 * max(abs(change[n - 1]) for n in OFFSET_CHECKS) / largest


def step_error(od_on, od_off, expected):
    differences = step_differences(od_on, od_off)
    check_periods(len(differences), PERIODS_NEEDED["step"])
    return largest_deviation(differences, expected)


def dac_error(od_on, od_off, expected):
    halves = step_differences(od_on, od_off) / 2
    check_periods(len(halves), PERIODS_NEEDED["dac"])
    return largest_deviation(halves, expected)


def window_means(differences):
    return np.convolve(differences, np.ones(3) / 3, mode="valid")


def rotation_error(od_on, od_off, expected):
    differences = step_differences(od_on, od_off)
    check_periods(len(differences), PERIODS_NEEDED["rotation"])
    return largest_deviation(window_means(differences), expected)


def expected_step(kind, parameters):
    g, vin, vdac, big = (parameters[name] for name in STEP_PARAMETERS)
    return {"step": 2 * g * vin, "dac": -3 * g * vdac, "rotation": 2 / 3 * g * (2 + big) * vin}[kind]


def figure(kind, folder):
    folder = Path(folder)
    data_path, parameters_path = folder / DATA, folder / PARAMETERS_FILE
    parameters = read_parameters(parameters_path)
    if kind != "offset" and expected_step(kind, parameters) == 0:
        raise IntegratorError(f"{parameters_path}: the expected {kind} step is zero "
                              f"({', '.join(f'{name} = {parameters[name]:g}' for name in STEP_PARAMETERS)})")
    time, vectors = read_data(data_path)

    try:
        check_timing(time, vectors, parameters)
        samples, markers = period_samples(time, vectors)
        if kind == "offset":
            return offset_residue((samples["od_on"] - samples["sd_on"])[1:],
                                  (samples["od_off"] - samples["sd_off"])[1:])
        # A stuck rotation must still read as a number in its own figure, so only the
        # step and DAC figures insist on seeing every INV state and rotation position.
        if kind in ("step", "dac"):
            check_periods(len(markers.get("inv", ())), PERIODS_NEEDED[kind])
            selections = np.column_stack([markers["sel0"], markers["sel1"], markers["sel2"]])
            check_coverage(markers["inv"], selections)
        judge = {"step": step_error, "dac": dac_error, "rotation": rotation_error}[kind]
        return judge(samples["od_on"], samples["od_off"], expected_step(kind, parameters))
    except IntegratorError as error:
        raise type(error)(f"{data_path}: {error}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in FIGURES:
        print(f"usage: python3 -m opsizer.integrator KIND FOLDER  (KIND is {', '.join(FIGURES)})", file=sys.stderr)
        return 2
    kind, folder = argv
    # A refused run prints no figure, so its row fails, while input that cannot be read is an error.
    try:
        value = figure(kind, folder)
    except RunRefused as error:
        print(f"opsizer.integrator {kind}: no figure, the run is refused: {error}")
        return 0
    except IntegratorError as error:
        print(f"opsizer.integrator {kind}: {error}", file=sys.stderr)
        return 1
    print(f"{FIGURES[kind]} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
