"""opsizer command line: one step a command."""

import argparse
import sys

from . import design, gmid, guardring, netlist, sizes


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

    step = steps.add_parser("netlist", help="render the schematic netlist from a sizes file")
    step.add_argument("sizes")
    step.add_argument("out")

    step = steps.add_parser("layout", help="draw the layout and its LEF abstract from a sizes file")
    step.add_argument("sizes")
    step.add_argument("gds")
    step.add_argument("lef")

    step = steps.add_parser("guardring", help="check the guard ring around the input pair in a GDS")
    step.add_argument("gds")

    args = parser.parse_args(argv)
    try:
        if args.step == "gmid":
            for path in gmid.build_all(args.limits, args.out, args.jobs):
                print(path)
        elif args.step == "design":
            command = "opsizer design " + " ".join([args.targets, args.limits, args.tables, args.out])
            path, result = design.run(args.targets, args.limits, args.tables, args.out, command)
            print(path)
            for point, (device, margin) in design.smallest_margins(result["saturation"]).items():
                print(f"smallest vds - vdss at {point}: {margin:.1f} mV ({device})")
            for miss in result["misses"]:
                print(f"target missed in prediction: {miss}")
        elif args.step == "netlist":
            netlist.write(args.sizes, args.out)
        elif args.step == "layout":
            from . import layout
            layout.build(args.sizes, args.gds, args.lef)
        elif args.step == "guardring":
            for line in guardring.report(args.gds):
                print(line)
    except (sizes.SizesError, guardring.GuardRingError, gmid.TableError, design.DesignError, OSError) as error:
        print(f"opsizer {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
