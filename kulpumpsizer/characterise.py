import concurrent.futures
import csv
import dataclasses
import io
import math
import os
import pathlib
import re
import shutil
import subprocess
import tomllib

import numpy

from kulpumpsizer import area, design, devices, extracted, netlist, oscillator

RUNS = pathlib.Path("build/characterise")
LIBRARY = "libs.tech/combined/sky130.lib.spice"

WIDTH = 10.0
DRIVES = (0.8, 1.0, 1.2, 1.4, 1.62, 1.8, 1.95)
LENGTHS = (0.15, 0.3)
RON_VDS = 0.05
SWEEP_WIDTH = 2.0
SWEEP_DRIVE = 1.8
SWEEP_SPAN = 0.025
MIM_SIDES = (30.0, 10.0)
RAMP = 1e-9
SETTLE = 1e-9
MINUTES = 10

# drain, gate and charge sign of each device in its on direction
SENSE = {"nfet_01v8": 1.0, "pfet_01v8": -1.0}

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                    r"Unable to open|no such command|is not available or has zero length", re.MULTILINE)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)


class CharacteriseError(RuntimeError):
    """A corner, kit file or simulation that leaves the device table undecided."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


@dataclasses.dataclass
class Run:
    name: str
    deck: str
    names: tuple
    rows: object


def corners(path):
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CharacteriseError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CharacteriseError(f"{path} holds no [[corner]] entry")
    found = []
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name) or name == devices.EXTRACTED:
            raise CharacteriseError(f"{path}: corner name {name!r} can't be used")
        if name in [corner.name for corner in found]:
            raise CharacteriseError(f"{path}: corner {name} is given twice")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise CharacteriseError(f"{path}: corner {name} has no {key}")
        passives = [entry.get(key) for key in ("res", "cap")]
        for key, value in zip(("res", "cap"), passives):
            if value not in (None, "low", "high"):
                raise CharacteriseError(f"{path}: corner {name}: {key} is low or high, not {value!r}")
        if (passives[0] is None) != (passives[1] is None):
            raise CharacteriseError(f"{path}: corner {name}: the kit moves res and cap together, so give both")
        vdd, temp = entry["vdd"], entry["temp"]
        numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (vdd, temp))
        if not numbers or vdd <= 0:
            raise CharacteriseError(f"{path}: corner {name}: vdd and temp must be numbers, vdd positive")
        found.append(Corner(name, str(entry["process"]), float(vdd), float(temp), *passives))
    return found


def _section(path, name):
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"can't read model library {path}: {error.strerror}") from None
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise CharacteriseError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner, kit):
    """The kit's cards for a corner, built as sign-off builds them."""
    text = "\n".join(_section(pathlib.Path(kit) / LIBRARY, corner.process))
    if corner.res:
        # the kit pairs its passive corners with typical transistors only, so they are swapped in here
        if "res_nom" not in text:
            raise CharacteriseError(f"section {corner.process} of {LIBRARY} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


def _mos(name, device, drain, gate, source, width, length, extra=""):
    junction_area = round(0.14 * width, 6)
    perimeter = round(width + 0.28, 6)
    return (f"x{name} {drain} {gate} {source} 0 {design.KIT_DEVICES[device]} W={width:g} L={length:g} "
            f"ad={junction_area:g} as={junction_area:g} pd={perimeter:g} ps={perimeter:g}{extra}")


def _tag(device, *numbers):
    return "_".join([device[0], *(f"{number:g}".replace(".", "p") for number in numbers)])


def _row(corner, quantity, device, value, l_um=None, bias_v=None):
    return {"corner": corner.name, "quantity": quantity, "device": device, "l_um": l_um, "bias_v": bias_v,
            "value": value, "unit": devices.QUANTITIES[quantity]}


def _deck(title, models, corner, body, control):
    return "\n".join([f"* {title}", *models, f".temp {corner.temp:g}", "", *body, "",
                      ".control", "set num_threads=1", "set numdgt=10", *control, ".endc", ".end", ""])


def _positive(run, what, value):
    if not (math.isfinite(value) and value > 0):
        raise CharacteriseError(f"run {run}: {what} is {value:g}, where a positive figure is expected")
    return value


def _op_control(tags):
    lets = [f"let i_{tag} = i(vd_{tag})" for tag in tags]
    return ["op", *lets, "print " + " ".join(f"i_{tag}" for tag in tags)]


def _charge_control(tags):
    stop = RAMP + SETTLE
    measures = [f"meas tran q_{tag} integ i(v_{tag}) from=0 to={stop:g}" for tag in tags]
    return [f"tran {RAMP / 200:g} {stop:g}", *measures, "print " + " ".join(f"q_{tag}" for tag in tags)]


def _ramp(tag, node, swing):
    return f"v_{tag} {node} 0 pwl(0 0 {RAMP:g} {swing:g})"


def _ron(corner, models):
    name = f"{corner.name}_ron"
    body, probes = [], []
    for device, sense in SENSE.items():
        for drive in DRIVES:
            tag = _tag(device, drive)
            body += [f"vd_{tag} d_{tag} 0 {sense * RON_VDS:g}", f"vg_{tag} g_{tag} 0 {sense * drive:g}",
                     _mos(tag, device, f"d_{tag}", f"g_{tag}", "0", WIDTH, devices.RON_LENGTH)]
            probes.append((tag, device, drive))

    def rows(values):
        result = []
        for tag, device, drive in probes:
            ron = -SENSE[device] * RON_VDS / values[f"i_{tag}"] * WIDTH
            result.append(_row(corner, "ron_ohm_um", device, _positive(name, tag, ron), devices.RON_LENGTH, drive))
        return result

    tags = [tag for tag, _, _ in probes]
    title = f"on-resistance at {corner.name} with the drain {RON_VDS:g} V off the source"
    return Run(name, _deck(title, models, corner, body, _op_control(tags)), tuple(f"i_{tag}" for tag in tags), rows)


def _sweep(corner, models):
    # a second figure of the on-resistance, from the slope about Vds = 0 of a narrow device in another bin
    name = f"{corner.name}_sweep"
    body, control, names = [], [], []
    for device, sense in SENSE.items():
        tag = _tag(device, SWEEP_DRIVE)
        body += [f"vd_{tag} d_{tag} 0 0", f"vg_{tag} g_{tag} 0 {sense * SWEEP_DRIVE:g}",
                 _mos(tag, device, f"d_{tag}", f"g_{tag}", "0", SWEEP_WIDTH, devices.RON_LENGTH)]
        control += [f"dc vd_{tag} {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_SPAN / 5:g}",
                    f"meas dc low_{tag} find i(vd_{tag}) at={-SWEEP_SPAN:g}",
                    f"meas dc high_{tag} find i(vd_{tag}) at={SWEEP_SPAN:g}",
                    f"print low_{tag} high_{tag}"]
        names += [f"low_{tag}", f"high_{tag}"]

    def rows(values):
        result = []
        for device in SENSE:
            tag = _tag(device, SWEEP_DRIVE)
            slope = (values[f"high_{tag}"] - values[f"low_{tag}"]) / (2 * SWEEP_SPAN)
            ron = _positive(name, tag, -SWEEP_WIDTH / slope)
            result.append(_row(corner, "ron_sweep_ohm_um", device, ron, devices.RON_LENGTH, SWEEP_DRIVE))
        return result

    title = f"on-resistance at {corner.name} from drain sweeps of {SWEEP_WIDTH:g} um devices"
    return Run(name, _deck(title, models, corner, body, control), tuple(names), rows)


def _cgate(corner, models):
    name = f"{corner.name}_cgate"
    body, probes = [], []
    for device, sense in SENSE.items():
        for length in LENGTHS:
            tag = _tag(device, length)
            body += [_ramp(tag, f"g_{tag}", sense * corner.vdd), _mos(tag, device, "0", f"g_{tag}", "0", WIDTH, length)]
            probes.append((tag, device, length))

    def rows(values):
        result = []
        for tag, device, length in probes:
            capacitance = -values[f"q_{tag}"] / (SENSE[device] * corner.vdd) / WIDTH
            result.append(_row(corner, "cgate_f_per_um", device, _positive(name, tag, capacitance), length, corner.vdd))
        return result

    tags = [tag for tag, _, _ in probes]
    title = f"gate charge at {corner.name} over a {corner.vdd:g} V swing in the on direction"
    return Run(name, _deck(title, models, corner, body, _charge_control(tags)), tuple(f"q_{tag}" for tag in tags), rows)


def _cjunction(corner, models):
    name = f"{corner.name}_cjunction"
    body, probes = [], []
    for device, sense in SENSE.items():
        tag = _tag(device, devices.RON_LENGTH)
        body += [_ramp(tag, f"d_{tag}", sense * corner.vdd),
                 _mos(tag, device, f"d_{tag}", "0", "0", WIDTH, devices.RON_LENGTH)]
        probes.append((tag, device))

    def rows(values):
        result = []
        for tag, device in probes:
            capacitance = _positive(name, tag, -values[f"q_{tag}"] / (SENSE[device] * corner.vdd) / WIDTH)
            result.append(_row(corner, "cjunction_f_per_um", device, capacitance, devices.RON_LENGTH, corner.vdd))
        return result

    tags = [tag for tag, _ in probes]
    title = f"drain charge at {corner.name} over a {corner.vdd:g} V reverse swing with the device off"
    return Run(name, _deck(title, models, corner, body, _charge_control(tags)), tuple(f"q_{tag}" for tag in tags), rows)


def _leakage(corner, models):
    name = f"{corner.name}_leakage"
    # gmin across every junction would add about 1 pA a device at the default of 1e-12 S, more than
    # the cold corners leak, so it is set far below. The drain and source resistances are dropped too,
    # because a current through a few ohms at the full drain voltage is resolved only to about 0.1 fA.
    body, probes = [".option gmin=1e-20"], []
    for device, sense in SENSE.items():
        for length in LENGTHS:
            tag = _tag(device, length)
            body += [f"vd_{tag} d_{tag} 0 {sense * corner.vdd:g}",
                     _mos(tag, device, f"d_{tag}", "0", "0", WIDTH, length, " nrd=0 nrs=0")]
            probes.append((tag, device, length))

    def rows(values):
        result = []
        for tag, device, length in probes:
            current = _positive(name, tag, -SENSE[device] * values[f"i_{tag}"] / WIDTH)
            result.append(_row(corner, "leakage_a_per_um", device, current, length, corner.vdd))
        return result

    tags = [tag for tag, _, _ in probes]
    title = f"off leakage at {corner.name} with the drain at {corner.vdd:g} V and the gate on the source"
    return Run(name, _deck(title, models, corner, body, _op_control(tags)), tuple(f"i_{tag}" for tag in tags), rows)


def _mim(corner, models):
    name = f"{corner.name}_mim"
    body, probes = [], []
    for side in MIM_SIDES:
        tag = f"m_{side:g}".replace(".", "p")
        body += [_ramp(tag, f"t_{tag}", corner.vdd), f"x{tag} t_{tag} 0 {design.MIM} W={side:g} L={side:g}"]
        probes.append((tag, side))

    # two squares give the area term and the edge term, with the corner term folded into both
    def rows(values):
        sizes = numpy.array([[side * side, 4 * side] for _, side in probes])
        charges = numpy.array([_positive(name, tag, -values[f"q_{tag}"] / corner.vdd) for tag, _ in probes])
        per_area, per_edge = (float(value) for value in numpy.linalg.solve(sizes, charges))
        per_area, per_edge = _positive(name, "area term", per_area), _positive(name, "edge term", per_edge)
        return [_row(corner, "mim_area_f_per_um2", devices.MIM, per_area, bias_v=corner.vdd),
                _row(corner, "mim_perimeter_f_per_um", devices.MIM, per_edge, bias_v=corner.vdd)]

    tags = [tag for tag, _ in probes]
    title = f"MIM charge at {corner.name} over a {corner.vdd:g} V swing"
    return Run(name, _deck(title, models, corner, body, _charge_control(tags)), tuple(f"q_{tag}" for tag in tags), rows)


def _osc_copies(corner, models, resistor_l_um):
    """The oscillator at each of its table supplies, with a sense source on the bias resistor."""
    lines = [f".subckt osc_sensed {' '.join(oscillator.PORTS)}"]
    for device in oscillator.circuit(resistor_l_um):
        if device.name == "MR1":
            lines += [netlist.device_line(device, ("VRS", device.gate, device.source, "VDD")), "vsense VRS VR 0"]
        else:
            lines.append(netlist.device_line(device))
    lines.append(".ends osc_sensed")
    for index, vdd in enumerate(oscillator.SUPPLIES):
        lines += [f"vs{index} s{index} 0 {vdd:g}", f"ve{index} e{index} 0 pwl(0 0 20n {vdd:g})",
                  f"xosc{index} s{index} 0 e{index} 0 c{index} osc_sensed"]
    return lines


OSC_STOP = 8e-6
OSC_WINDOW = (5e-6, 8e-6)


def _osc(corner, models):
    # the bias at every table supply, and at tt the ring's clock for the factor k
    name = f"{corner.name}_osc"
    body = _osc_copies(corner, models, oscillator.REFERENCE_L_UM)
    names = [f"i_{index}" for index in range(len(oscillator.SUPPLIES))]
    control = [f"tran 2n {OSC_STOP:g}"]
    control += [f"meas tran i_{index} avg i(v.xosc{index}.vsense) from={OSC_WINDOW[0]:g} to={OSC_WINDOW[1]:g}"
                for index in range(len(oscillator.SUPPLIES))]
    typical = oscillator.SUPPLIES.index(1.8)
    if corner.name == "tt":
        control += [f"meas tran t_first when v(c{typical})=0.9 rise=4",
                    f"meas tran t_last when v(c{typical})=0.9 rise=10",
                    f"meas tran i_supply avg i(vs{typical}) from={OSC_WINDOW[0]:g} to={OSC_WINDOW[1]:g}"]
        names += ["t_first", "t_last", "i_supply"]

    def rows(values):
        result = []
        for index, vdd in enumerate(oscillator.SUPPLIES):
            current = _positive(name, f"bias current at {vdd:g} V", abs(values[f"i_{index}"]))
            result.append(_row(corner, "osc_bias_a", devices.OSC, current, oscillator.REFERENCE_L_UM, vdd))
        if corner.name == "tt":
            period = _positive(name, "ring period", (values["t_last"] - values["t_first"]) / 6)
            result.append({**_row(corner, "osc_k", devices.OSC, 1 / period, oscillator.REFERENCE_L_UM, 1.8),
                           "pending": "clock"})
            bias = abs(values[f"i_{typical}"])
            supply = _positive(name, "supply current", abs(values["i_supply"]))
            result.append(_row(corner, "osc_supply_ratio", devices.OSC, supply / bias))
        return result

    title = f"oscillator bias at {corner.name} and every table supply"
    return Run(name, _deck(title, models, corner, body, control), tuple(names), rows)


MEASUREMENTS = (_ron, _sweep, _cgate, _cjunction, _leakage, _mim, _osc)


def osc_factor(rows):
    """k = f 2 N t with t = C_node VDD / (2 I), from the typical run's clock and the table's capacitances."""
    typical = [row for row in rows if row["corner"] == "tt"]

    def one(quantity, device, l_um=None):
        found = [row["value"] for row in typical if row["quantity"] == quantity and row["device"] == device
                 and (l_um is None or row["l_um"] == l_um)]
        if len(found) != 1:
            raise CharacteriseError(f"the typical corner has {len(found)} {quantity} rows of {device}")
        return found[0]

    gate = one("cgate_f_per_um", "nfet_01v8", oscillator.SWITCH[1]) * oscillator.SWITCH[0]
    drains = (one("cjunction_f_per_um", "nfet_01v8") * 2 * oscillator.SINK[0]
              + one("cjunction_f_per_um", "pfet_01v8") * oscillator.SOURCE[0])
    current = [row["value"] for row in typical if row["quantity"] == "osc_bias_a" and row["bias_v"] == 1.8][0]
    clock = [row for row in typical if row.get("pending") == "clock"][0]
    delay = (2 * gate + drains) * 1.8 / (2 * current)
    clock.pop("pending")
    clock["value"] = clock["value"] * 2 * oscillator.STAGES * delay
    clock["l_um"] = None
    clock["bias_v"] = None
    return rows


def osc_wiring_rows(wiring):
    """Mean wiring capacitance of the ring nodes, every coupling taken to ground.

    The coupling of a node to its own sink node is left out, because the sink node follows
    the ring node through the starving device and carries little of its charge.
    """
    pairs = extracted.coupling(wiring)
    totals = []
    for stage in range(1, oscillator.STAGES + 1):
        ground, others = extracted.net_total(pairs, f"R{stage}")
        totals.append(ground + sum(value for net, value in others.items() if net != f"N{stage}"))
    return [{"corner": devices.EXTRACTED, "quantity": "osc_wiring_f", "device": devices.OSC, "l_um": None,
             "bias_v": None, "value": sum(totals) / len(totals) * 1e-15, "unit": "F", "source": str(wiring)}]


def values(run, log):
    """The printed values of a run's log, or an error naming the run."""
    found = ERRORS.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise CharacteriseError(f"run {run.name}: ngspice reports {line[:200]!r}")
    printed = {}
    for match in VALUE.finditer(log):
        printed[match[1].lower()] = float(match[2])
    missing = [name for name in run.names if name not in printed]
    if missing:
        raise CharacteriseError(f"run {run.name}: ngspice printed no {', '.join(missing[:3])}")
    return {name: printed[name] for name in run.names}


def simulate(run, folder):
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        (folder / "deck.sp").write_text(run.deck)
    except OSError as error:
        raise CharacteriseError(f"run {run.name}: can't write {folder}: {error.strerror}") from None
    # ngspice prefers SPICE_USERINIT_DIR to the current folder for .spiceinit
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"run {run.name}: ngspice took more than {MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / "deck.out").write_text(log)
    if result.returncode:
        raise CharacteriseError(f"run {run.name}: ngspice exited with status {result.returncode} "
                                f"(log in {folder / 'deck.out'})")
    return run.rows(values(run, log))


def extracted_rows(wiring, flying):
    pairs = extracted.coupling(wiring)
    figures = extracted.plate_figures(pairs)
    rows = []

    def add(quantity, device, femtofarads):
        rows.append({"corner": devices.EXTRACTED, "quantity": quantity, "device": device, "l_um": None, "bias_v": None,
                     "value": femtofarads * 1e-15, "unit": devices.QUANTITIES[quantity], "source": str(wiring)})

    for net in ("TA", "TB"):
        add("cbottom_f", net, figures[f"{net}-ground"])
    add("ctt_f", "TA-TB", figures["TA-TB"])

    # the top plate's coupling to its own bottom plate is part of the flying capacitor
    for net, bottom in (("NA", "TA"), ("NB", "TB")):
        ground, others = extracted.net_total(pairs, net)
        add("ctop_f", net, ground + sum(value for other, value in others.items() if other != bottom))

    flying_pf = area.unit_capacitance(flying["unit_um"], flying["unit_um"], "nominal") * flying["units"]
    bottom = (figures["TA-ground"] + figures["TB-ground"]) / 2
    rows.append({"corner": devices.EXTRACTED, "quantity": "alpha", "device": "flying", "l_um": None, "bias_v": None,
                 "value": bottom * 1e-15 / (flying_pf * 1e-12), "unit": "1", "source": str(wiring)})
    return rows


def _text(value, digits=None):
    if value is None:
        return ""
    return f"{value:.{digits}g}" if digits else f"{value:g}"


def table_text(rows, order, sources):
    position = {name: index for index, name in enumerate(order)}
    quantity_position = {name: index for index, name in enumerate(devices.QUANTITIES)}

    def key(row):
        return (position.get(row["corner"], len(position)), quantity_position[row["quantity"]], row["device"],
                -1 if row["l_um"] is None else row["l_um"], -1 if row["bias_v"] is None else row["bias_v"])

    buffer = io.StringIO()
    names = ", ".join(map(str, sources))
    buffer.write(f"# written by python3 -m kulpumpsizer characterise from {names}; do not edit\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(devices.COLUMNS)
    for row in sorted(rows, key=key):
        writer.writerow([row["corner"], row["quantity"], row["device"], _text(row["l_um"]), _text(row["bias_v"]),
                         _text(row["value"], 5), row["unit"], row["source"]])
    return buffer.getvalue()


CIRCUITS_LINE = "# circuits "


def overhead_rows(path, circuits=None):
    """Rows of the measured overhead table, which `kulpumpsizer overhead` writes from extracted variants.

    With circuits, the table's digest of the variants it was measured on must match it.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"can't read overhead table {path}: {error.strerror}") from None
    if circuits is not None:
        found = [line[len(CIRCUITS_LINE):].strip() for line in text if line.startswith(CIRCUITS_LINE)]
        if len(found) != 1:
            raise CharacteriseError(f"{path} names no circuits it was measured on; run make overhead")
        if found[0] != circuits:
            raise CharacteriseError(f"{path} was measured on other circuits ({found[0]}, now {circuits}); "
                                    "run make overhead")
    lines = [line for line in text if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or tuple(header) != devices.COLUMNS:
        raise CharacteriseError(f"{path}: columns must be {', '.join(devices.COLUMNS)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(devices.COLUMNS):
            raise CharacteriseError(f"{path} row {number}: {len(fields)} fields where {len(devices.COLUMNS)} are expected")
        row = dict(zip(devices.COLUMNS, fields))
        if row["quantity"] not in OVERHEAD_QUANTITIES:
            raise CharacteriseError(f"{path} row {number}: {row['quantity']!r} is not an overhead figure")
        try:
            numbers = {key: float(row[key]) if row[key] else None for key in ("l_um", "bias_v", "value")}
        except ValueError:
            raise CharacteriseError(f"{path} row {number}: a number is garbled") from None
        if numbers["value"] is None:
            raise CharacteriseError(f"{path} row {number}: no value")
        rows.append({**row, **numbers, "source": f"{path.name}:{row['source']}"})
    if not rows:
        raise CharacteriseError(f"{path} holds no rows")
    return rows


OVERHEAD_QUANTITIES = ("osc_supply_a", "logic_static_a", "logic_charge_c", "plate_charge_c_per_um",
                       "plate_min_um", "plate_max_um")


def write_table(limits, design_path, wiring, out, jobs=None, osc_wiring=None, overhead=None):
    jobs = os.cpu_count() if jobs is None else jobs
    if jobs < 1:
        raise CharacteriseError(f"--jobs must be 1 or more, not {jobs}")
    if not shutil.which("ngspice"):
        raise CharacteriseError("ngspice is not on PATH")
    found = corners(limits)
    chosen = design.load(design_path)
    kit = design.kit_path(chosen["kit"])
    rows = extracted_rows(wiring, chosen["flying"])
    if osc_wiring is not None:
        rows += osc_wiring_rows(osc_wiring)
    if overhead is not None:
        from kulpumpsizer import overhead as overhead_table

        rows += overhead_rows(overhead, overhead_table.circuits_digest())

    runs = []
    for corner in found:
        models = model_lines(corner, kit)
        runs += [measure(corner, models) for measure in MEASUREMENTS]

    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, RUNS / run.name): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            try:
                for row in future.result():
                    rows.append({**row, "source": futures[future].name})
            except CharacteriseError as error:
                failures.append(str(error))
    if failures:
        failures.sort()
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise CharacteriseError(f"{failures[0]}{more}; {out} is left as it was")

    rows = osc_factor(rows)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    sources = (limits, design_path, wiring) + tuple(path for path in (osc_wiring, overhead) if path is not None)
    partial.write_text(table_text(rows, [corner.name for corner in found], sources))
    try:
        devices.Devices.load(partial).require([corner.name for corner in found])
    except devices.DeviceError as error:
        partial.unlink()
        raise CharacteriseError(f"the new table fails its own reader: {error}") from None
    partial.replace(out)
    return out
