"""opsizer command line: one step a command."""

import argparse
import sys

from . import design, gmid, guardring, matching, netlist, refine, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="opsizer")
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("gmid", help="sweep both devices at every corner and temperature into gm/ID tables")
    step.add_argument("limits")
    step.add_argument("out")
    step.add_argument("--jobs", type=int, default=None)

    step = steps.add_parser("design", help="size the opamp from its targets with the gm/ID tables")
    step.add_argument("targets")
    step.add_argument("limits")
    step.add_argument("tables")
    step.add_argument("out")

    step = steps.add_parser("refine", help="choose the branch currents, mirror unit and lengths over batch ngspice runs")
    step.add_argument("targets")
    step.add_argument("limits")
    step.add_argument("tables")
    step.add_argument("start", help="the design step's result")
    step.add_argument("out")
    step.add_argument("--evaluations", type=int, default=None, help="budget in batches of ngspice runs")
    step.add_argument("--seed", type=int, default=None)
    step.add_argument("--blind", action="store_true", help="the same optimiser from a random start, without the equations")
    step.add_argument("--history", default=None, help="CSV file with a line per batch")
    step.add_argument("--jobs", type=int, default=None)
    step.add_argument("--work", default=None, help="keep the ngspice run folders here")

    step = steps.add_parser("study", help="compare refine with the blind optimiser from their history files")
    step.add_argument("histories", nargs="+")

    step = steps.add_parser("netlist", help="render the schematic netlist from a sizes file")
    step.add_argument("sizes")
    step.add_argument("out")
    step.add_argument("--cell", choices=sorted(netlist.LOADERS), default="opamp1")

    step = steps.add_parser("layout", help="draw the layout and its LEF abstract from a sizes file")
    step.add_argument("sizes")
    step.add_argument("gds")
    step.add_argument("lef")

    step = steps.add_parser("guardring", help="check the guard ring around the input pair in a GDS")
    step.add_argument("gds")

    step = steps.add_parser("placement", help="check that each matched device pair of opamp1 has a common centroid in a GDS")
    step.add_argument("gds")

    step = steps.add_parser("symmetry", help="check the wiring capacitance of opamp1's differential net pairs in an extracted netlist")
    step.add_argument("netlist")

    args = parser.parse_args(argv)
    try:
        if args.step == "gmid":
            for path, device, corner, temp in gmid.build_all(args.limits, args.out, args.jobs):
                print(f"{path}: {device} at {corner}, {temp:g} C", flush=True)
        elif args.step == "design":
            command = "opsizer design " + " ".join([args.targets, args.limits, args.tables, args.out])
            path, result = design.run(args.targets, args.limits, args.tables, args.out, command)
            print(path)
            for point, (device, margin) in design.smallest_margins(result["saturation"]).items():
                print(f"smallest vds - vdss at {point}: {margin:.1f} mV ({device})")
        elif args.step == "refine":
            command = "opsizer refine " + " ".join([args.targets, args.limits, args.tables, args.start, args.out])
            command += "".join(f" --{name} {value}" for name, value in (("evaluations", args.evaluations), ("seed", args.seed)) if value is not None)
            command += " --blind" if args.blind else ""
            path, _ = refine.run(args.targets, args.limits, args.tables, args.start, args.out, command, args.evaluations,
                                 args.seed, args.blind, args.history, args.jobs, args.work,
                                 report=lambda line: print(line, flush=True))
            print(path)
        elif args.step == "study":
            for line in refine.study(args.histories):
                print(line)
        elif args.step == "netlist":
            netlist.write(args.sizes, args.out, args.cell)
        elif args.step == "layout":
            from . import layout
            layout.build(args.sizes, args.gds, args.lef)
        elif args.step == "guardring":
            for line in guardring.report(args.gds):
                print(line)
        elif args.step in ("placement", "symmetry"):
            from .layout import opamp1
            if args.step == "placement":
                lines, misses = matching.placement(args.gds, opamp1.MATCHED)
            else:
                lines, misses = matching.symmetry(args.netlist, opamp1.NET_PAIRS)
            for line in lines:
                print(line)
            if misses:
                print(f"opsizer {args.step}: {len(misses)} of {len(lines)} pairs miss their bound", file=sys.stderr)
                return 1
    except (sizes.SizesError, guardring.GuardRingError, gmid.TableError, design.DesignError, matching.MatchingError, refine.RefineError, OSError) as error:
        print(f"opsizer {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
