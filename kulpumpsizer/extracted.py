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


def _net(node):
    # resistance extraction splits a net into nodes named NET__PIECE
    return node.split("__", 1)[0].upper()


def coupling(path):
    """Wiring capacitance between each pair of nets, in fF, from a netlist's C lines.

    Net names are compared without case, as ngspice does, and the nodes of a net that
    resistance extraction split are taken together. Capacitors between two pieces of
    one net are dropped.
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
        first, second = _net(fields[1]), _net(fields[2])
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


# flying plates that swing in antiphase, and the bottom plates' load on the drivers, in fF
PLATE_PAIRS = (("TA", "TB"), ("TA", "NB"), ("TB", "NA"))
PLATE_COUPLING_MAX = 30.0
PLATE_GROUND_MAX = 280.0


def plate_figures(pairs):
    """Couplings TA-TB, TA-NB and TB-NA and the load of TA and TB to ground, in fF.

    A pair with no capacitor between two nets that are both in the netlist couples 0 fF,
    but a flying net missing from the netlist is an error.
    """
    present = {name for key in pairs for name in key}
    for net in ("TA", "TB", "NA", "NB"):
        if net not in present:
            raise ExtractedError(f"net {net} has no wiring capacitance in the netlist")
    figures = {f"{first}-{second}": pairs.get(frozenset((first, second)), 0.0) for first, second in PLATE_PAIRS}
    for net in ("TA", "TB"):
        figures[f"{net}-ground"] = net_total(pairs, net)[0]
    return figures


def plates_over(figures, coupling_max=PLATE_COUPLING_MAX, ground_max=PLATE_GROUND_MAX):
    """The figures above their bound, as text; empty when every one holds."""
    over = []
    for name, value in figures.items():
        limit = ground_max if name.endswith("-ground") else coupling_max
        if value > limit:
            over.append(f"{name} {value:.2f} fF is over {limit:g} fF")
    return over
