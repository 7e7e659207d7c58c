"""Loop gain and stability margins from a two-run loop-probe simulation."""

import sys
from pathlib import Path

import numpy as np

# A deck with a loop probe writes two wrdata files into its run folder, with
# `set wr_singlescale` and `set wr_vecnames` so that one frequency column leads
# and a header line names every column. Complex vectors take two columns each,
# real part then imaginary part, under the same name:
#
#   BENCH_vinj.dat   frequency vx vx vy vy   voltage injected, no current
#   BENCH_iinj.dat   frequency ix ix iy iy   current injected, no voltage
#
# x is the side of the break that the loop drives (an amplifier output) and y
# the side that feeds the rest of the loop. The series source sets v(y) - v(x),
# and the current source pushes into x. ix and iy are the currents that leave
# the probe into the x side and into the y side of the network.

VOLTAGE_RUN = ("vinj", ("vx", "vy"))
CURRENT_RUN = ("iinj", ("ix", "iy"))
FEWEST_POINTS = 20
LARGEST_PHASE_STEP = 90.0
NEGLIGIBLE_DB = -60.0
LARGEST_START_PHASE = 90.0


class LoopGainError(Exception):
    pass


def read_wrdata(path, names):
    """Frequencies and the complex vectors of one wrdata file, checked against the names it must hold."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path}: no such file, so the deck did not write it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise LoopGainError(f"{path}: empty file")

    header, rows = [word.lower() for word in lines[0]], lines[1:]
    if header[:1] != ["frequency"]:
        raise LoopGainError(f"{path}: the header does not start with 'frequency' (was `set wr_vecnames` given?)")
    if len(header) % 2 == 0 or header[1::2] != header[2::2]:
        raise LoopGainError(f"{path}: the header {' '.join(header)} does not hold complex vectors in column pairs")
    columns = header[1::2]
    missing = [name for name in names if name not in columns]
    if missing:
        raise LoopGainError(f"{path}: no vector {', '.join(missing)} among {', '.join(columns)}")

    if len(rows) < FEWEST_POINTS:
        raise LoopGainError(f"{path}: {len(rows)} frequency points, fewer than {FEWEST_POINTS}")
    try:
        table = np.array([[float(word) for word in row] for row in rows if len(row) == len(header)])
    except ValueError as error:
        raise LoopGainError(f"{path}: unreadable number ({error})") from None
    if len(table) != len(rows):
        raise LoopGainError(f"{path}: {len(rows) - len(table)} rows do not have the {len(header)} columns of the header")
    if not np.all(np.isfinite(table)):
        raise LoopGainError(f"{path}: NaN or infinite values")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: frequencies are not positive and rising")
    vectors = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(columns)}
    return frequency, {name: vectors[name] for name in names}


def loop_gain(vx, vy, ix, iy):
    """T from the voltage-injection run (vx, vy) and the current-injection run (ix, iy).

    This is Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -vx / vy and
    Ti = ix / iy, multiplied out so that an ideal unilateral break (iy = 0) needs
    no special case. It is exact for a bilateral break, and T is positive at low
    frequency for negative feedback.
    """
    numerator = -(vx * ix + vy * iy)
    denominator = vy * ix - vx * iy + 2 * vy * iy
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = numerator / denominator
    if not np.all(np.isfinite(gain)):
        raise LoopGainError("the probe data give no finite loop gain at some frequency")
    return gain


def load(folder, bench):
    """Frequencies and loop gain from the two files that the bench's deck wrote into folder."""
    folder = Path(folder)
    (frequency, voltages), (other, currents) = [read_wrdata(folder / f"{bench}_{suffix}.dat", names)
                                                for suffix, names in (VOLTAGE_RUN, CURRENT_RUN)]
    if len(frequency) != len(other) or not np.allclose(frequency, other, rtol=1e-9, atol=0):
        raise LoopGainError(f"{folder}: the two runs of {bench} do not share one frequency grid")
    return frequency, loop_gain(voltages["vx"], voltages["vy"], currents["ix"], currents["iy"])


def _phase(frequency, gain):
    """Continuous phase in degrees, starting in (-180, 180]."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= LARGEST_START_PHASE:
        raise LoopGainError(f"the loop gain has {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, which is not negative "
                            "feedback at the bottom of the sweep (is the probe turned round?)")
    # A notch far below 0 dB can turn the phase faster than any sweep follows. It moves no
    # margin that a limit could see, so only steps where the loop gain is larger are refused.
    level = 20 * np.log10(np.abs(gain))
    step = np.abs(np.diff(phase)) * (np.maximum(level[:-1], level[1:]) > NEGLIGIBLE_DB)
    if step.max() > LARGEST_PHASE_STEP:
        at = frequency[step.argmax()]
        raise LoopGainError(f"the phase moves {step.max():.0f} deg between two points near {at:.3g} Hz, "
                            "too fast to follow: use more points per decade")
    return phase


def margins(frequency, gain):
    """Phase margin (smallest over every 0 dB crossing) and gain margin, in deg and dB.

    The gain margin is the attenuation where the phase reaches -180 deg above the first
    crossover (the smallest one if it does so more than once), or else the attenuation
    at the largest phase lag above the first crossover.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < FEWEST_POINTS:
        raise LoopGainError(f"{len(frequency)} frequency points, fewer than {FEWEST_POINTS}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise LoopGainError("the loop gain holds NaN, infinite or zero values")

    decades = np.log10(frequency)
    level = 20 * np.log10(np.abs(gain))
    phase = _phase(frequency, gain)
    if level[-1] >= 0:
        raise LoopGainError(f"the loop gain is still {level[-1]:.1f} dB at the top of the sweep ({frequency[-1]:.3g} Hz), "
                            "so a crossing may lie above it")

    # zero crossings of the level
    above = level > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise LoopGainError("the loop gain never crosses 0 dB inside the sweep")
    share = level[crossings] / (level[crossings] - level[crossings + 1])
    crossing_phase = phase[crossings] + share * (phase[crossings + 1] - phase[crossings])
    phase_margin = float(np.min((crossing_phase + 360) % 360 - 180))

    # phase reaching -180 deg (mod 360) above the first crossover
    first, start = crossings[0], share[0]
    segment_decades = np.concatenate(([decades[first] + start * (decades[first + 1] - decades[first])], decades[first + 1:]))
    segment_level = np.concatenate(([0.0], level[first + 1:]))
    segment_phase = np.concatenate(([crossing_phase[0]], phase[first + 1:]))
    turns = np.floor((segment_phase + 180) / 360)
    attenuations = []
    for k in np.flatnonzero(turns[:-1] != turns[1:]):
        low, high = sorted((turns[k], turns[k + 1]))
        for turn in np.arange(low + 1, high + 1):
            line = 360 * turn - 180
            fraction = (line - segment_phase[k]) / (segment_phase[k + 1] - segment_phase[k])
            attenuations.append(-(segment_level[k] + fraction * (segment_level[k + 1] - segment_level[k])))
    if attenuations:
        return phase_margin, float(min(attenuations))

    deepest = int(np.argmin(segment_phase))
    if deepest == len(segment_phase) - 1:
        raise LoopGainError(f"the phase never reaches -180 deg and its lag still grows at the top of the sweep "
                            f"({segment_phase[-1]:.1f} deg at {frequency[-1]:.3g} Hz), so the gain margin is unknown")
    if deepest == 0:
        return phase_margin, 0.0

    # The lag peaks between samples, so we take the vertex of a parabola through the three
    # deepest points. The level falls fast there, and the nearest sample alone can be off by 0.3 dB.
    near = slice(deepest - 1, deepest + 2)
    curve = np.polyfit(segment_decades[near], segment_phase[near], 2)
    vertex = -curve[1] / (2 * curve[0]) if curve[0] > 0 else segment_decades[deepest]
    vertex = min(max(vertex, segment_decades[deepest - 1]), segment_decades[deepest + 1])
    return phase_margin, float(-np.interp(vertex, segment_decades, segment_level))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m opsizer.loopgain BENCH FOLDER  (BENCH is loop or cmloop)", file=sys.stderr)
        return 2
    bench, folder = argv
    try:
        phase_margin, gain_margin = margins(*load(folder, bench))
    except LoopGainError as error:
        print(f"opsizer.loopgain {bench}: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {phase_margin:.4f}")
    print(f"gm_db = {gain_margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
