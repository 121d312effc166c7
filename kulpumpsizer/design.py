import json
import math
import os
import pathlib

KIT_DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

SWITCHES = ("MPA", "MPB", "MNA", "MNB")
CLAMPS = ("MCPA", "MCPB", "MCNA", "MCNB")
COUPLING = ("CPA", "CPB", "CNA", "CNB")

# kind each instance must have
EXPECTED_DEVICE = {
    "MPA": "pfet_01v8", "MPB": "pfet_01v8",
    "MNA": "nfet_01v8", "MNB": "nfet_01v8",
    "MCPA": "pfet_01v8", "MCPB": "pfet_01v8",
    "MCNA": "nfet_01v8", "MCNB": "nfet_01v8",
}

MIN_FINGER_W = 0.42
MIN_L = 0.15
MIM_MIN_SIDE = 1.0
MIM_MAX_SIDE = 40.0


class DesignError(ValueError):
    """A design file or kit setting that can't be used."""


def kit_path(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so the kit can't be found")
    path = pathlib.Path(root) / kit
    if not path.is_dir():
        raise DesignError(f"kit {kit!r} not found under $PDK_ROOT ({path})")
    return path


def _number(where, value, low=None, high=None, low_open=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}: expected a number, got {value!r}")
    if low is not None and (value < low or (low_open and value == low)):
        raise DesignError(f"{where}: {value} is below {low}")
    if high is not None and value > high:
        raise DesignError(f"{where}: {value} is above {high}")
    return float(value)


def _count(where, value, low=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{where}: expected a whole number, got {value!r}")
    if value < low:
        raise DesignError(f"{where}: {value} is below {low}")
    return value


def _table(where, data, key):
    if not isinstance(data, dict) or key not in data:
        raise DesignError(f"{where}: missing {key!r}")
    return data[key]


def _device(where, entry, expected):
    if not isinstance(entry, dict):
        raise DesignError(f"{where}: expected a table, got {entry!r}")
    device = _table(where, entry, "device")
    if device != expected:
        raise DesignError(f"{where}: device {device!r} where {expected!r} is needed")
    fingers = _count(f"{where}.fingers", _table(where, entry, "fingers"))
    width = _number(f"{where}.w_um", _table(where, entry, "w_um"), 0, low_open=True)
    length = _number(f"{where}.l_um", _table(where, entry, "l_um"), MIN_L)
    if width / fingers < MIN_FINGER_W:
        raise DesignError(f"{where}: finger width {width / fingers:.3f} um is below {MIN_FINGER_W} um")
    return {"device": device, "w_um": width, "l_um": length, "fingers": fingers}


def validate(data):
    """Check a parsed design and return it with every number as a float or int."""
    if not isinstance(data, dict):
        raise DesignError("the design file must hold one JSON object")
    design = {"kit": _table("design", data, "kit")}
    if not isinstance(design["kit"], str) or not design["kit"]:
        raise DesignError(f"design.kit: expected a kit name, got {design['kit']!r}")
    design["stages"] = _count("design.stages", _table("design", data, "stages"))
    if design["stages"] != 1:
        raise DesignError("design.stages: this release draws the single-stage pump only")
    design["supply_v"] = _number("design.supply_v", _table("design", data, "supply_v"), 0, 2.0, low_open=True)
    design["load_ua"] = _number("design.load_ua", _table("design", data, "load_ua"), 0)
    design["clock_mhz"] = _number("design.clock_mhz", _table("design", data, "clock_mhz"), 0, low_open=True)

    flying = _table("design", data, "flying")
    unit = _number("flying.unit_um", _table("flying", flying, "unit_um"), MIM_MIN_SIDE, MIM_MAX_SIDE)
    units = _count("flying.units", _table("flying", flying, "units"))
    rows = _count("flying.rows", _table("flying", flying, "rows"))
    columns = _count("flying.columns", _table("flying", flying, "columns"))
    if rows * columns != 2 * units:
        raise DesignError(f"flying: {rows} x {columns} array can't hold 2 x {units} units")
    design["flying"] = {
        "unit_um": unit, "units": units, "rows": rows, "columns": columns,
        "gap_um": _number("flying.gap_um", _table("flying", flying, "gap_um"), 0, low_open=True),
        "dummy_um": _number("flying.dummy_um", _table("flying", flying, "dummy_um"), MIM_MIN_SIDE),
    }

    output = _table("design", data, "output")
    design["output"] = {
        "unit_um": _number("output.unit_um", _table("output", output, "unit_um"), MIM_MIN_SIDE, MIM_MAX_SIDE),
        "units": _count("output.units", _table("output", output, "units")),
        "rows": _count("output.rows", _table("output", output, "rows")),
        "columns": _count("output.columns", _table("output", output, "columns")),
        "gap_um": _number("output.gap_um", _table("output", output, "gap_um"), 0, low_open=True),
    }
    if design["output"]["rows"] * design["output"]["columns"] != design["output"]["units"]:
        raise DesignError(f"output: {design['output']['rows']} x {design['output']['columns']} array can't hold "
                          f"{design['output']['units']} units")

    oscillator = _table("design", data, "oscillator")
    design["oscillator"] = {
        "stages": _count("oscillator.stages", _table("oscillator", oscillator, "stages"), 3),
        "resistor_l_um": _number("oscillator.resistor_l_um", _table("oscillator", oscillator, "resistor_l_um"),
                                 MIN_L),
    }
    if design["oscillator"]["stages"] % 2 == 0:
        raise DesignError(f"oscillator.stages: a ring needs an odd count, not {design['oscillator']['stages']}")

    for group, names in (("switches", SWITCHES), ("clamps", CLAMPS)):
        table = _table("design", data, group)
        design[group] = {
            name: _device(f"{group}.{name}", _table(group, table, name), EXPECTED_DEVICE[name])
            for name in names
        }
        # the layout draws each A and B device as one interdigitated pair from the A entry
        for first, second in zip(names[0::2], names[1::2]):
            if design[group][first] != design[group][second]:
                raise DesignError(f"{group}.{second}: must match {first}, because the two are drawn as one pair")

    plate = _table("design", data, "plate_driver")
    design["plate_driver"] = {
        side: _number(f"plate_driver.{side}", _table("plate_driver", plate, side), MIN_FINGER_W)
        for side in ("n_um", "p_um")
    }

    coupling = _table("design", data, "coupling")
    design["coupling"] = {}
    for name in COUPLING:
        entry = _table("coupling", coupling, name)
        design["coupling"][name] = {
            side: _number(f"coupling.{name}.{side}", _table(f"coupling.{name}", entry, side),
                          MIM_MIN_SIDE, MIM_MAX_SIDE)
            for side in ("w_um", "l_um")
        }
    return design


def load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"can't read design file {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
    return validate(data)
