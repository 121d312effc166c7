import dataclasses
import math

import klayout.db as db

from kulpumpsizer.layout import tech

METALS = ("li", "met1", "met2", "met3", "met4", "met5")


@dataclasses.dataclass(frozen=True)
class Cut:
    layer: str
    size: float
    space: float
    lower: float  # enclosure by the metal below, every side
    upper: float  # enclosure by the metal above, every side


# the larger of each one- and two-side enclosure rule is used on every side
CUTS = {
    ("li", "met1"): Cut("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): Cut("via", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): Cut("via2", 0.2, 0.2, 0.085, 0.065),
    ("met3", "met4"): Cut("via3", 0.2, 0.2, 0.09, 0.065),
    ("met4", "met5"): Cut("via4", 0.8, 0.8, 0.19, 0.31),
}

MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}


class RouteError(RuntimeError):
    """A net that the router could not complete, or two nets that touch."""


def _grid_floor(value):
    return math.floor(round(value / 0.005, 6)) * 0.005


def cut_array(cell, lower, upper, area):
    """Fill a box (um) with cuts from metal `lower` to `upper`, with both metals over it.

    The box is the region the cuts may occupy; each metal is drawn over it grown by its enclosure.
    Returns the metal box of the upper layer.
    """
    cut = CUTS[(lower, upper)]
    pitch = cut.size + cut.space
    columns = int((area.width() - cut.size + 1e-6) // pitch) + 1
    rows = int((area.height() - cut.size + 1e-6) // pitch) + 1
    if area.width() < cut.size - 1e-6 or area.height() < cut.size - 1e-6:
        raise RouteError(f"{cut.layer} area {area} holds no cut")
    used_w = cut.size + (columns - 1) * pitch
    used_h = cut.size + (rows - 1) * pitch
    x0 = tech.snap(area.left + _grid_floor((area.width() - used_w) / 2))
    y0 = tech.snap(area.bottom + _grid_floor((area.height() - used_h) / 2))
    shapes = cell.shapes(tech.layer(cell.layout(), cut.layer))
    for i in range(columns):
        for j in range(rows):
            x = tech.snap(x0 + i * pitch)
            y = tech.snap(y0 + j * pitch)
            shapes.insert(db.DBox(x, y, x + cut.size, y + cut.size))
    cuts = db.DBox(x0, y0, x0 + used_w, y0 + used_h)
    for metal, enclosure in ((lower, cut.lower), (upper, cut.upper)):
        grown = cuts.enlarged(enclosure, enclosure) + area
        cell.shapes(tech.layer(cell.layout(), metal)).insert(_widened(grown, metal))
    return cuts.enlarged(cut.upper, cut.upper) + area


def _widened(box, metal):
    width = WIDTH[metal]
    if box.width() < width:
        grow = (width - box.width()) / 2
        box = db.DBox(box.left - grow, box.bottom, box.right + grow, box.top)
    if box.height() < width:
        grow = (width - box.height()) / 2
        box = db.DBox(box.left, box.bottom - grow, box.right, box.top + grow)

    # a landing pad grows square until it meets the least area
    side = math.sqrt(MIN_AREA[metal]) + 0.01
    if box.width() * box.height() < MIN_AREA[metal]:
        grow_x = max(0.0, (side - box.width()) / 2)
        grow_y = max(0.0, (side - box.height()) / 2)
        box = db.DBox(box.left - grow_x, box.bottom - grow_y, box.right + grow_x, box.top + grow_y)
    return db.DBox(tech.snap(box.left), tech.snap(box.bottom), tech.snap(box.right), tech.snap(box.top))


def stack(cell, lower, upper, area):
    """Cuts from metal `lower` up to metal `upper` through every metal between, over one box."""
    low = METALS.index(lower)
    high = METALS.index(upper)
    if high <= low:
        raise RouteError(f"no stack from {lower} up to {upper}")
    for index in range(low, high):
        cut_array(cell, METALS[index], METALS[index + 1], area)
    return area


def wire(cell, metal, start, end, width):
    """A straight wire between two points (um) on one metal, square ends grown by half the width."""
    if width < WIDTH[metal]:
        raise RouteError(f"{metal} wire of {width} um is below the least width {WIDTH[metal]} um")
    (x1, y1), (x2, y2) = start, end
    if x1 != x2 and y1 != y2:
        raise RouteError(f"{metal} wire from {start} to {end} is neither horizontal nor vertical")
    half = width / 2
    shape = db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    shape = db.DBox(tech.snap(shape.left), tech.snap(shape.bottom), tech.snap(shape.right), tech.snap(shape.top))
    cell.shapes(tech.layer(cell.layout(), metal)).insert(shape)
    return shape


def rect(cell, metal, shape):
    cell.shapes(tech.layer(cell.layout(), metal)).insert(_widened(shape, metal))
    return shape


# connectivity check

_CONDUCTORS = ("li", "met1", "met2", "met3", "capm", "met4", "met5")


def extract(cell):
    """Metal connectivity of a cell, flattened, as a klayout LayoutToNetlist."""
    layout = tech.new_layout()
    flat = layout.create_cell(cell.name)
    flat.copy_tree(cell)
    flat.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    regions = {name: l2n.make_layer(tech.layer(layout, name), name) for name in _CONDUCTORS}
    cuts = {name: l2n.make_layer(tech.layer(layout, name), name) for name in ("mcon", "via", "via2", "via3", "via4")}

    # a via3 on capm reaches the top plate, any other via3 reaches met3
    via3_top = cuts["via3"] & regions["capm"]
    via3_plain = cuts["via3"] - regions["capm"]
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_plain, "via3_plain")

    for name in _CONDUCTORS:
        l2n.connect(regions[name])
    for via, lower, upper in (
        (cuts["mcon"], "li", "met1"),
        (cuts["via"], "met1", "met2"),
        (cuts["via2"], "met2", "met3"),
        (via3_plain, "met3", "met4"),
        (via3_top, "capm", "met4"),
        (cuts["via4"], "met4", "met5"),
    ):
        l2n.connect(via)
        l2n.connect(via, regions[lower])
        l2n.connect(via, regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def check(cell, nets):
    """Fail unless every net's ports touch one piece of metal and no two nets share a piece.

    `nets` maps a net name to a list of tech.Port in the cell's frame. Returns a dict of
    net name to extracted net id.
    """
    l2n, regions = extract(cell)
    found = {}
    for name, ports in nets.items():
        pieces = set()
        for port in ports:
            if port.layer not in regions:
                raise RouteError(f"net {name}: port {port.name} on {port.layer}, which is not a routing layer")
            centre = port.box.center()
            net = l2n.probe_net(regions[port.layer], centre)
            if net is None:
                raise RouteError(f"net {name}: no {port.layer} at port {port.name} ({centre})")
            pieces.add(net.cluster_id)
        if len(pieces) != 1:
            raise RouteError(f"net {name} is open: its ports lie on {len(pieces)} separate pieces")
        found[name] = pieces.pop()
    owners = {}
    for name, piece in found.items():
        if piece in owners:
            raise RouteError(f"nets {owners[piece]} and {name} are shorted")
        owners[piece] = name
    return found
