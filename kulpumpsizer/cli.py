import argparse
import sys

from kulpumpsizer.design import DesignError
from kulpumpsizer.extracted import ExtractedError


def _netlist(args):
    from kulpumpsizer import netlist

    for path in netlist.write_all(args.design, args.out):
        print(f"wrote {path}")


def _layout(args):
    from kulpumpsizer.layout import build

    for path in build.write_all(args.design, args.out):
        print(f"wrote {path}")


def _parasitics(args):
    from kulpumpsizer import extracted

    pairs = extracted.coupling(args.netlist)
    print("| net | to ground (fF) | largest couplings (fF) |")
    print("|---|---|---|")
    for net in args.net:
        ground, others = extracted.net_total(pairs, net, grounds=args.ground)
        largest = ", ".join(f"{name} {value:.1f}" for name, value in list(others.items())[:3])
        print(f"| {net} | {ground:.1f} | {largest} |")


def _plates(args):
    from kulpumpsizer import extracted

    figures = extracted.plate_figures(extracted.coupling(args.netlist))
    print("| figure | fF |")
    print("|---|---|")
    for name, value in figures.items():
        print(f"| {name} | {value:.1f} |")
    over = extracted.plates_over(figures)
    for line in over:
        print(f"kulpumpsizer: {line}", file=sys.stderr)
    return 1 if over else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kulpumpsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the cell netlists")
    netlist.add_argument("--design", default="design/negpump.json")
    netlist.add_argument("--out", default="cells")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw the cells as GDS")
    layout.add_argument("--design", default="design/negpump.json")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)

    parasitics = commands.add_parser("parasitics", help="wiring capacitance of nets in an extracted netlist")
    parasitics.add_argument("netlist")
    parasitics.add_argument("--net", action="append", required=True)
    parasitics.add_argument("--ground", action="append", default=["VSS", "0"])
    parasitics.set_defaults(run=_parasitics)

    plates = commands.add_parser("plates", help="flying plate couplings against their bounds")
    plates.add_argument("netlist")
    plates.set_defaults(run=_plates)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except (DesignError, ExtractedError) as error:
        print(f"kulpumpsizer: error: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"kulpumpsizer: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return status or 0
