import argparse
import sys

from kulpumpsizer.design import DesignError
from kulpumpsizer.devices import DeviceError
from kulpumpsizer.extracted import ExtractedError
from kulpumpsizer.measure import MeasureError
from kulpumpsizer.model import ModelError
from kulpumpsizer.oscillator import OscillatorError
from kulpumpsizer.overhead import OverheadError
from kulpumpsizer.sizing import SizingError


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


def _characterise(args):
    from kulpumpsizer import characterise

    path = characterise.write_table(args.limits, args.design, args.wiring, args.out, args.jobs, args.osc_wiring,
                                    args.overhead)
    print(f"wrote {path}")


def _overhead(args):
    from kulpumpsizer import overhead

    print(f"wrote {overhead.write(args.limits, args.design, args.out, not args.no_draw, args.jobs)}")


def _size(args):
    from kulpumpsizer import sizing

    limits, evaluator = sizing.load_inputs(args.limits, args.devices, args.kit)
    load = args.load_ua * 1e-6
    vdd_range = (args.vdd_min, args.vdd_max) if args.vdd_min is not None or args.vdd_max is not None else None
    if vdd_range is not None and None in vdd_range:
        raise sizing.SizingError("give both --vdd-min and --vdd-max")
    if args.pareto:
        print("| area (um2) | efficiency at tt (%) | flying units | output units | MPA (um) | MNA (um) | clock (MHz) |")
        print("|---|---|---|---|---|---|---|")
        for key, candidate, score in sizing.pareto(evaluator, load, vdd_range):
            print(f"| {key} | {score:.1f} | {candidate.flying_units} | {candidate.output_units} | "
                  f"{candidate.pfet_um:g} | {candidate.nfet_um:g} | {candidate.clock_mhz:g} |")
        return 0
    chosen = sizing.size(evaluator, load, vdd_range)
    data = sizing.design_data(chosen, load, args.kit, evaluator.devices)
    for line in sizing.report(evaluator, chosen, load, vdd_range):
        print(line)
    print(f"wrote {sizing.write_design(data, args.out)}")
    return 0


def _predict(args):
    from kulpumpsizer import design as design_file, sizing

    limits, evaluator = sizing.load_inputs(args.limits, args.devices, None)
    design = design_file.load(args.design)
    if args.corner not in limits["corners"]:
        raise sizing.SizingError(f"{args.limits}: no corner named {args.corner!r}")
    candidate = sizing.candidate_of(design)
    vdd = args.vdd if args.vdd is not None else limits["corners"][args.corner]["vdd"]
    load = (design["load_ua"] if args.load_ua is None else args.load_ua) * 1e-6
    freq = None if args.freq_mhz is None else args.freq_mhz * 1e6
    cout = None if args.cout_pf is None else args.cout_pf * 1e-12
    figures = evaluator.figures(candidate, args.corner, vdd, load, freq=freq, cout=cout)
    print(f"corner = {args.corner}")
    print(f"vdd_v = {vdd:g}")
    print(f"freq_mhz = {figures['freq_mhz']:.4g}")
    print(f"load_ua = {load * 1e6:g}")
    print(f"dropout_ua = {figures['dropout_ua']:.4g}")
    if not figures["start"]:
        print(f"no start: the load of {load * 1e6:g} uA is above the {figures['dropout_ua']:.3g} uA that soft start delivers")
        return 1
    print(f"vout_max_v = {figures['vout_max_v']:.4f}")
    print(f"vout_mean_v = {figures['vout_mean_v']:.4f}")
    print(f"ripple_mv = {figures['ripple_mv']:.2f}")
    print(f"idd_ua = {figures['idd_ua']:.3f}")
    if "overhead_ua" in figures:
        print(f"overhead_ua = {figures['overhead_ua']:.3f}")
    print(f"efficiency_pct = {figures['efficiency_pct']:.2f}")
    return 0


def _plot(args):
    from kulpumpsizer import plots

    print(f"wrote {plots.efficiency_plot(args.design, args.limits, args.devices, args.out)}")


def _bench(args):
    from kulpumpsizer import benches

    benches.main(args.name)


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

    characterise = commands.add_parser("characterise", help="simulate single devices at every corner into the device table")
    characterise.add_argument("--limits", default="signoff/negpump.limits.toml")
    characterise.add_argument("--design", default="design/negpump.json")
    characterise.add_argument("--wiring", default="tests/cases/negpump_core_wiring.spice")
    characterise.add_argument("--osc-wiring", default="tests/cases/negpump_osc_wiring.spice")
    characterise.add_argument("--overhead", default="design/overhead.csv",
                              help="measured table of the oscillator and phase generator (kulpumpsizer overhead)")
    characterise.add_argument("--out", default="design/devices.csv")
    characterise.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the core count)")
    characterise.set_defaults(run=_characterise)

    overhead = commands.add_parser("overhead", help="measure the oscillator and phase generator per unit on extracted variants")
    overhead.add_argument("--limits", default="signoff/negpump.limits.toml")
    overhead.add_argument("--design", default="design/negpump.json")
    overhead.add_argument("--out", default="design/overhead.csv")
    overhead.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the core count)")
    overhead.add_argument("--no-draw", action="store_true", help="reuse the variants already extracted under build/overhead")
    overhead.set_defaults(run=_overhead)

    size = commands.add_parser("size", help="choose the macro's sizes from the limits and the device table")
    size.add_argument("--limits", default="signoff/negpump.limits.toml")
    size.add_argument("--devices", default="design/devices.csv")
    size.add_argument("--kit", default="sky130A")
    size.add_argument("--out", default="design/negpump.json")
    size.add_argument("--load-ua", type=float, default=10.0)
    size.add_argument("--vdd-min", type=float, default=None)
    size.add_argument("--vdd-max", type=float, default=None)
    size.add_argument("--pareto", action="store_true", help="print the front of area against efficiency at tt")
    size.set_defaults(run=_size)

    predict = commands.add_parser("predict", help="predicted figures of the design at one corner")
    predict.add_argument("--corner", required=True)
    predict.add_argument("--design", default="design/negpump.json")
    predict.add_argument("--limits", default="signoff/negpump.limits.toml")
    predict.add_argument("--devices", default="design/devices.csv")
    predict.add_argument("--freq-mhz", type=float, default=None)
    predict.add_argument("--load-ua", type=float, default=None)
    predict.add_argument("--vdd", type=float, default=None)
    predict.add_argument("--cout-pf", type=float, default=None)
    predict.set_defaults(run=_predict)

    plot = commands.add_parser("plot", help="efficiency against clock of the design for the manual")
    plot.add_argument("--design", default="design/negpump.json")
    plot.add_argument("--limits", default="signoff/negpump.limits.toml")
    plot.add_argument("--devices", default="design/devices.csv")
    plot.add_argument("--out", default="doc/model_efficiency.png")
    plot.set_defaults(run=_plot)

    bench = commands.add_parser("bench", help="a bench command that signoff runs at each corner")
    bench.add_argument("name")
    bench.set_defaults(run=_bench)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except (DesignError, ExtractedError, SizingError, DeviceError, ModelError, OscillatorError, MeasureError,
            OverheadError) as error:
        print(f"kulpumpsizer: error: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"kulpumpsizer: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return status or 0
