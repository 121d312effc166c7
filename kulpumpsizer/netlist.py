import pathlib

from kulpumpsizer import design as design_file
from kulpumpsizer.layout import mos as mos_layout

GENERATOR = "python3 -m kulpumpsizer netlist"

CORE_PORTS = ("VDD", "VSS", "VNEG", "TA", "TB", "SPA", "SPB", "SNA", "SNB")

# drain gate source body of each device in the core
CORE_DEVICES = {
    "MPA": ("NA", "GPA", "VSS", "VSS"),
    "MPB": ("NB", "GPB", "VSS", "VSS"),
    "MNA": ("NA", "GNA", "VNEG", "VNEG"),
    "MNB": ("NB", "GNB", "VNEG", "VNEG"),
    "MCPA": ("GPA", "GPB", "VSS", "VSS"),
    "MCPB": ("GPB", "GPA", "VSS", "VSS"),
    "MCNA": ("GNA", "GNB", "VNEG", "VNEG"),
    "MCNB": ("GNB", "GNA", "VNEG", "VNEG"),
}

# top plate first, bottom plate on the driven side
CORE_CAPS = {
    "CA": ("NA", "TA"),
    "CB": ("NB", "TB"),
    "CPA": ("GPA", "SPA"),
    "CPB": ("GPB", "SPB"),
    "CNA": ("GNA", "SNA"),
    "CNB": ("GNB", "SNB"),
}


def _value(number):
    return f"{number:.6g}"


def _mos(name, nodes, entry):
    model = design_file.KIT_DEVICES[entry["device"]]
    finger = entry["w_um"] / entry["fingers"]
    # every device is drawn as one half of an ABBA pair, A for the names ending in A
    owners = [owner for owner in mos_layout.abba(entry["fingers"]) for _ in range(2)]
    junction = mos_layout.diffusion(finger, owners)[name[-1]]
    line = f"X{name} {' '.join(nodes)} {model} W={_value(finger)} L={_value(entry['l_um'])}"
    line += "".join(f" {key}={_value(junction[key])}" for key in ("ad", "as", "pd", "ps"))
    if entry["fingers"] > 1:
        line += f" m={entry['fingers']}"
    return line


def _mim(name, nodes, width, length, count=1):
    line = f"X{name} {' '.join(nodes)} {design_file.MIM} W={_value(width)} L={_value(length)}"
    if count > 1:
        line += f" m={count}"
    return line


def core(design, source="design/negpump.json"):
    devices = {**design["switches"], **design["clamps"]}
    flying = design["flying"]
    lines = [
        f"* written by `{GENERATOR}` from {source}; do not edit",
        f".subckt negpump_core {' '.join(CORE_PORTS)}",
        "",
        "* flying capacitors",
        _mim("CA", CORE_CAPS["CA"], flying["unit_um"], flying["unit_um"], flying["units"]),
        _mim("CB", CORE_CAPS["CB"], flying["unit_um"], flying["unit_um"], flying["units"]),
        "",
        "* switches",
    ]
    lines += [_mos(name, CORE_DEVICES[name], devices[name]) for name in design_file.SWITCHES]
    lines += ["", "* gate shifters"]
    for name in design_file.COUPLING:
        size = design["coupling"][name]
        lines.append(_mim(name, CORE_CAPS[name], size["w_um"], size["l_um"]))
    lines += [_mos(name, CORE_DEVICES[name], devices[name]) for name in design_file.CLAMPS]
    lines += ["", ".ends negpump_core", ""]
    return "\n".join(lines)


def device_line(device, nodes=None):
    """One rows.Device as a kit instance, with the junctions of its drawn fingers."""
    model = design_file.KIT_DEVICES[f"{device.kind}_01v8"]
    finger = device.w / device.fingers
    junction = mos_layout.diffusion(finger, ["A"] * device.fingers)["A"]
    body = device.body or ("VSS" if device.kind == "nfet" else "VDD")
    nodes = nodes or (device.drain, device.gate, device.source, body)
    line = f"X{device.name} {' '.join(nodes)} {model} W={_value(finger)} L={_value(device.l)}"
    line += "".join(f" {key}={_value(junction[key])}" for key in ("ad", "as", "pd", "ps"))
    if device.fingers > 1:
        line += f" m={device.fingers}"
    return line


def osc(design, source="design/negpump.json"):
    from kulpumpsizer import oscillator

    settings = design["oscillator"]
    devices = oscillator.circuit(settings["resistor_l_um"], settings["stages"])
    return _flat("negpump_osc", oscillator.PORTS, devices, source)


def _flat(name, ports, devices, source):
    lines = [
        f"* written by `{GENERATOR}` from {source}; do not edit",
        f".subckt {name} {' '.join(ports)}",
        "",
    ]
    lines += [device_line(device) for device in devices]
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def phases(design, source="design/negpump.json"):
    from kulpumpsizer import phases as generator

    return _flat("negpump_phases", generator.PORTS, generator.circuit(plate_widths(design)), source)


def plate_widths(design):
    """(nfet, pfet) width of the plate driver's last stage."""
    return design["plate_driver"]["n_um"], design["plate_driver"]["p_um"]


def gates():
    from kulpumpsizer import phases as generator

    return {f"{name}.spice": _flat(name, ports, build(), "kulpumpsizer/phases.py")
            for name, (ports, build) in generator.GATES.items()}


def write_all(design_path, out_dir):
    """Write every cell netlist, or nothing when the design or kit can't be used."""
    design = design_file.load(design_path)
    design_file.kit_path(design["kit"])
    texts = {
        "negpump_core.spice": core(design, source=_display(design_path)),
        "negpump_osc.spice": osc(design, source=_display(design_path)),
        "negpump_phases.spice": phases(design, source=_display(design_path)),
        **gates(),
    }

    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        target = out_dir / name
        partial = target.with_suffix(".spice.partial")
        partial.write_text(text)
        partial.replace(target)
        written.append(target)
    return written


def _display(path):
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(pathlib.Path.cwd().resolve()))
    except ValueError:
        return path.name
