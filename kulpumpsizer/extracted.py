import pathlib
import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)(?:f)?$", re.IGNORECASE)


class ExtractedError(ValueError):
    """An extracted netlist that can't be read."""


def _farads(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ExtractedError(f"{where}: can't read capacitance {text!r}")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)
    if value < 0:
        raise ExtractedError(f"{where}: negative capacitance {text!r}")
    return value


def _lines(text):
    """Logical lines, with continuation lines joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not joined:
                raise ExtractedError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def coupling(path):
    """Wiring capacitance between each pair of nets, in fF, from a netlist's C lines.

    Net names are compared without case, as ngspice does. Capacitors between two
    pieces of one net are dropped.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractedError(f"can't read {path}: {error.strerror}") from None
    pairs = {}
    seen = 0
    for number, line in _lines(text):
        stripped = line.strip()
        if not stripped.lower().startswith("c"):
            continue
        fields = stripped.split()
        where = f"{path.name} line {number}"
        if len(fields) < 4:
            raise ExtractedError(f"{where}: capacitor line with {len(fields)} fields")
        first, second = fields[1].upper(), fields[2].upper()
        value = _farads(fields[3], where) * 1e15
        seen += 1
        if first == second:
            continue
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + value
    if not seen:
        raise ExtractedError(f"{path} holds no capacitor")
    return pairs


def net_total(pairs, net, grounds=("VSS", "0")):
    """A net's capacitance to its grounds and to every other net, in fF."""
    net = net.upper()
    grounds = {name.upper() for name in grounds}
    touched = {key: value for key, value in pairs.items() if net in key}
    if not touched:
        raise ExtractedError(f"net {net} has no wiring capacitance in the netlist")
    to_ground = sum(value for key, value in touched.items() if (key - {net}) <= grounds)
    others = {next(iter(key - {net})): value for key, value in touched.items() if not (key - {net}) <= grounds}
    return to_ground, dict(sorted(others.items(), key=lambda item: -item[1]))
