"""Slew, settling, common-mode bandwidth and input capacitance of an opamp1 netlist at the signoff points."""

import argparse
import csv
import math
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import agree, gmid

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "opamp1.limits.toml"
WORK = ROOT / "build" / "characterise" / "runs"
JOBS = 3
HEADER = ["row", "where", "value", "unit", "netlist"]

# row: (bench, printed figure, unit)
ROWS = {
    "slew_rise": ("step", "slew_rise_v_per_us", "V/us"),
    "slew_fall": ("step", "slew_fall_v_per_us", "V/us"),
    "settle": ("step", "settle_us", "us"),
    "cm_bandwidth": ("cm_bandwidth", "cm_bandwidth_mhz", "MHz"),
    "input_capacitance": ("input_cap", "cin_ff", "fF"),
}
BENCHES = tuple(dict.fromkeys(bench for bench, _, _ in ROWS.values()))


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    res: str
    cap: str
    temp: int | float

    @property
    def where(self):
        # signoff writes the temperature as the limits file gives it, so 27 and not 27.0
        return f"{self.corner} temp={self.temp}"

    @property
    def folder(self):
        return f"{self.corner}_{self.temp}"


def points(limits_path=LIMITS):
    """Every corner of the limits file at every temperature that its rows name."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{limits_path}: {error}") from None
    temps = sorted({temp for row in limits.get("spec", []) for temp in row.get("at", {}).get("temp", [])})
    found = [Point(corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"), temp)
             for corner in limits.get("corner", []) for temp in temps or [corner["temp"]]]
    if not found:
        raise CharacteriseError(f"{limits_path}: no corners")
    return found


def choose(available, names):
    """The points named as CORNER:TEMP, in the order given."""
    chosen = []
    for name in names:
        corner, _, temp = name.partition(":")
        try:
            match = [point for point in available if point.corner == corner and point.temp == float(temp)]
        except ValueError:
            match = []
        if not match:
            raise CharacteriseError(f"no point {name} in {LIMITS.name}, which has "
                                    f"{' '.join(f'{point.corner}:{point.temp}' for point in available)}")
        chosen += match
    return list(dict.fromkeys(chosen))


def measure(bench, netlist, point, folder):
    """{row: value} of one bench at one point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = agree._deck(bench, netlist, corner=point.process, temp=point.temp, res=point.res, cap=point.cap)
    try:
        printed = agree.read_bench(bench, gmid._ngspice(deck, folder), folder)
    except (gmid.TableError, agree.AgreementError, subprocess.TimeoutExpired) as error:
        raise CharacteriseError(f"{bench} at {point.where}: {error}") from None

    found = {}
    for row, (source, figure, _) in ROWS.items():
        if source != bench:
            continue
        value = printed.get(f"{bench}.{figure}")
        if value is None:
            raise CharacteriseError(f"{bench} at {point.where}: no {figure} printed, see {folder}/deck.log")
        if not math.isfinite(value):
            raise CharacteriseError(f"{bench} at {point.where}: {figure} = {value}, see {folder}/deck.log")
        found[row] = value
    return found


def characterise(netlist, chosen, work=WORK, jobs=JOBS):
    """{(row, where): value} of every row at every chosen point."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no such netlist")
    try:
        gmid.choose_kit(LIMITS)
    except gmid.TableError as error:
        raise CharacteriseError(str(error)) from None

    # the long step runs go first, so the short ones fill in behind them
    tasks = [(bench, point) for bench in BENCHES for point in chosen]
    jobs = max(1, min(jobs, JOBS, len(os.sched_getaffinity(0))))
    values, failures = {}, []
    with ProcessPoolExecutor(jobs, initializer=gmid._set_kit, initargs=(gmid._kit,)) as pool:
        futures = {pool.submit(measure, bench, netlist, point, Path(work) / point.folder / bench): (bench, point)
                   for bench, point in tasks}
        for future in as_completed(futures):
            bench, point = futures[future]
            try:
                found = future.result()
            except CharacteriseError as error:
                failures.append(str(error))
                continue
            except Exception as error:
                failures.append(f"{bench} at {point.where}: {type(error).__name__}: {error}")
                continue
            values |= {(row, point.where): value for row, value in found.items()}
    if failures:
        raise CharacteriseError("\n".join(sorted(failures)))

    missing = [f"{ROWS[row][0]} at {point.where}: no {row}" for row in ROWS for point in chosen
               if (row, point.where) not in values]
    if missing:
        raise CharacteriseError("\n".join(missing))
    return values


def write_values(path, values, chosen):
    """The rows as signoff writes spec/values.csv, put in place only once whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    try:
        with partial.open("w", newline="") as handle:
            table = csv.writer(handle)
            table.writerow(HEADER)
            for row, (_, _, unit) in ROWS.items():
                for point in chosen:
                    table.writerow([row, point.where, f"{values[row, point.where]:.4f}", unit, "layout"])
        partial.replace(path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return path


def read_values(path):
    """{(row, where): value} of a values.csv."""
    try:
        with Path(path).open(newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise CharacteriseError(f"{path}: the header is not {','.join(HEADER)}")
    try:
        return {(row, where): float(value) for row, where, value, _, _ in lines[1:]}
    except ValueError as error:
        raise CharacteriseError(f"{path}: unreadable row ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opsizer.characterise",
                                     description="Slew, settling, common-mode bandwidth and input capacitance of opamp1.")
    parser.add_argument("netlist", help="the opamp1 netlist, normally the one that signoff extracted")
    parser.add_argument("out", help="the values.csv to write")
    parser.add_argument("--points", nargs="+", metavar="CORNER:TEMP", help="these points only, as tt:27")
    parser.add_argument("--work", default=WORK, help=f"run folders (default {WORK.relative_to(ROOT)})")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        available = points()
        chosen = choose(available, args.points) if args.points else available
        values = characterise(args.netlist, chosen, args.work)
        write_values(args.out, values, chosen)
    except CharacteriseError as error:
        for line in str(error).splitlines():
            print(f"opsizer.characterise: {line}", file=sys.stderr)
        return 1

    for point in chosen:
        print(f"{point.where}: " + ", ".join(f"{row} {values[row, point.where]:.4g} {unit}"
                                              for row, (_, _, unit) in ROWS.items()))
    print(f"opsizer.characterise: {len(ROWS)} rows at {len(chosen)} points in {args.out}, "
          f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
