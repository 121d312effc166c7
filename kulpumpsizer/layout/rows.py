import dataclasses
import functools
import itertools
import math

import klayout.db as db

from kulpumpsizer.layout import mos, router, tech, wells
from kulpumpsizer.layout.tech import Port

# lengths in nm
RAIL = 340  # tap ring band
CLEARANCE = 300  # devices to the tap ring opening
DEVICE_GAP = 200
TRACK_WIDTH = 300
TRACK_PITCH = 500
STEP = 50
REACH = 1500  # farthest a source strap is stretched to reach a free column
OVERHANG = 30  # a landing pad may pass the end of a strap by this much
PIN_LENGTH = 500
LANDING = 200
SEARCH = 2000  # positions tried for one device before giving up
ROUNDS = 6  # placements tried with shared channel lines

TERMINALS = (("G", "gate"), ("D", "drain"), ("S", "source"))


@dataclasses.dataclass
class Device:
    """One transistor. Its body is the ground of the block for an nfet and the supply for a pfet."""

    name: str
    kind: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str


@dataclasses.dataclass
class _Vertical:
    net: str
    x: int
    y: int
    target: int
    rail: bool
    shapes: tuple


class _Slot:
    """One device cell in its row, placed by the left edge of its frame."""

    def __init__(self, layout, device):
        self.device = device
        self.block = mos.mos(layout, device.kind, device.w, device.l, device.fingers, well=False)
        self.mirror = device.kind == "pfet"
        self.frame = _nm_box(self.block.cell.dbbox())
        self.dx = 0
        self.dy = 0
        self.verticals = []
        self.stretch = None
        self.right = 0

    def net(self, terminal):
        return getattr(self.device, dict(TERMINALS)[terminal])

    def height(self):
        return self.frame[3] - self.frame[1]

    def seat(self, x, bottom, top):
        """An nfet stands on the bottom of its row, and a pfet is mirrored and hangs from the top of its row."""
        left, lower, _, upper = self.frame
        self.dx = x - left
        self.dy = top + lower if self.mirror else bottom - lower

    def port(self, terminal):
        left, bottom, right, top = _nm_box(self.block.ports[terminal].box)
        if self.mirror:
            return left + self.dx, self.dy - top, right + self.dx, self.dy - bottom
        return left + self.dx, bottom + self.dy, right + self.dx, top + self.dy

    def outward(self, terminal):
        """+1 when a strap faces up, away from the diffusion."""
        return 1 if (terminal == "D") == (self.device.kind == "nfet") else -1

    def trans(self):
        return db.Trans(db.Trans.M0 if self.mirror else db.Trans.R0, self.dx, self.dy)


def _nm(value):
    return int(round(value * 1000))


def _nm_box(box):
    return _nm(box.left), _nm(box.bottom), _nm(box.right), _nm(box.top)


def _um_box(box):
    return db.DBox(*(value / 1000 for value in box))


def _landing(x, y):
    half = LANDING // 2
    return _um_box((x - half, y - half, x + half, y + half))


@functools.cache
def _pads():
    """Half sides of the pads that a met1 to met3 stack leaves on each metal."""
    layout = tech.new_layout()
    cell = layout.create_cell("pad")
    router.stack(cell, "met1", "met3", _landing(0, 0))
    return {
        metal: cell.bbox_per_layer(tech.layer(layout, metal)).width() // 2
        for metal in ("met1", "met2", "met3")
    }


def _near(first, second, space):
    return (first[0] < second[2] + space and second[0] < first[2] + space
            and first[1] < second[3] + space and second[1] < first[3] + space)


def _overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def _clear(net, shapes, taken):
    """True when met3 shapes keep their space to every other net.

    Shapes of one net may overlap, except landing pads: two pads that are not
    one and the same would put their cuts and met2 too close.
    """
    space = _nm(router.SPACE["met3"])
    for other_net, other, other_pad in taken:
        for box, pad in shapes:
            if not _near(box, other, space):
                continue
            if other_net != net:
                return False
            if pad and other_pad:
                if box != other:
                    return False
            elif not _overlap(box, other):
                return False
    return True


def _column_shapes(x, y, target):
    pad = _pads()["met3"]
    half = _nm(router.WIDTH["met3"]) // 2
    low, high = sorted((y, target))
    return (
        ((x - pad, y - pad, x + pad, y + pad), True),
        ((x - half, low - half, x + half, high + half), False),
        ((x - pad, target - pad, x + pad, target + pad), True),
    )


def _span(start, stop, reverse=False):
    if stop < start:
        middle = (start + stop) // 2
        middle -= middle % 5
        return [middle]
    values = list(range(start, stop + 1, STEP))
    if values[-1] != stop:
        values.append(stop)
    return values[::-1] if reverse else values


def _outward_first(start, stop):
    middle = (start + stop) // 2
    middle -= middle % 5
    if stop < start:
        return [middle]
    values = [middle]
    for offset in range(STEP, stop - start + STEP, STEP):
        values += [value for value in (middle + offset, middle - offset) if start <= value <= stop]
    return values


def _check(devices, ports, supply, ground):
    if not devices:
        raise ValueError("a block needs devices")
    if supply == ground:
        raise ValueError(f"supply and ground are both {supply!r}")
    names = set()
    pins = {}
    for device in devices:
        if device.name in names:
            raise ValueError(f"device {device.name!r} appears twice")
        names.add(device.name)
        if device.kind not in mos.KINDS:
            raise ValueError(f"device {device.name}: kind must be one of {mos.KINDS}, not {device.kind!r}")
        try:
            mos.check_size(device.kind, device.w, device.l, device.fingers)
        except ValueError as error:
            raise ValueError(f"device {device.name}: {error}") from error
        for _, field in TERMINALS:
            net = getattr(device, field)
            if not isinstance(net, str) or not net:
                raise ValueError(f"device {device.name}: {field} must name a net, not {net!r}")
            pins[net] = pins.get(net, 0) + 1
    for net, count in pins.items():
        if count == 1 and net not in ports and net not in (supply, ground):
            raise ValueError(f"net {net} reaches one pin only and is not a port")
    for net in ports:
        if net not in pins and net not in (supply, ground):
            raise ValueError(f"port {net} is on no device")
    kinds = {device.kind for device in devices}
    if kinds != set(mos.KINDS):
        raise ValueError("a block needs at least one nfet and one pfet")


def _ordered(devices, order):
    if order is None:
        return list(devices)
    named = {device.name: device for device in devices}
    if sorted(order) != sorted(named):
        raise ValueError(f"order must list every device once: {sorted(named)}")
    return [named[name] for name in order]


def _classes(devices, supply, ground):
    """Sort key of each channel net, which puts nets of pfets only at the top of the channel and nets of nfets
    only at the bottom."""
    counts = {}
    for index, device in enumerate(devices):
        for _, field in TERMINALS:
            net = getattr(device, field)
            if net not in (supply, ground):
                entry = counts.setdefault(net, [0, 0, index])
                entry[device.kind == "nfet"] += 1
    classes = {}
    for net, (pfets, nfets, first) in counts.items():
        rank = 0 if not nfets else 4 if not pfets else 1 if nfets < pfets else 2 if nfets == pfets else 3
        classes[net] = (rank, first, net)
    return classes


class _Plan:
    """Heights of the rings, rows and channel lines, in nm, and where each net lands."""

    def __init__(self, slots, lines, assignment, supply, ground):
        self.supply = supply
        self.ground = ground
        self.enclosure = mos.rule("nwell_ntap_enclosure")
        self.ring_x = self.enclosure
        ring_y = mos.rule("implant_enclosure")
        self.n_bottom = ring_y + RAIL + CLEARANCE
        n_top = self.n_bottom + max(slot.height() for slot in slots if not slot.mirror)
        inner_ground = n_top + CLEARANCE
        self.channel = inner_ground + RAIL
        inner_supply = self.channel + (lines + 1) * TRACK_PITCH
        p_bottom = inner_supply + RAIL + CLEARANCE
        self.p_top = p_bottom + max(slot.height() for slot in slots if slot.mirror)
        outer_supply = self.p_top + CLEARANCE
        self.height = outer_supply + RAIL + self.enclosure
        self.tracks = {net: self.channel + (lines - line) * TRACK_PITCH for net, line in assignment.items()}
        self.bands = {
            "ground": (ring_y, ring_y + RAIL),
            "inner_ground": (inner_ground, inner_ground + RAIL),
            "inner_supply": (inner_supply, inner_supply + RAIL),
            "supply": (outer_supply, outer_supply + RAIL),
        }
        self.middle = {key: (low + high) // 2 for key, (low, high) in self.bands.items()}

    def target(self, slot, net):
        """Where a terminal's column lands as (y, on a ring), or None for a met1 strap to its own ring."""
        if net == self.supply:
            return None if slot.mirror else (self.middle["inner_supply"], True)
        if net == self.ground:
            return (self.middle["inner_ground"], True) if slot.mirror else None
        return self.tracks[net], False


def _fit(slot, x, taken, plan):
    """Columns for one device with its frame at x, or None when one can't be found."""
    slot.seat(x, plan.n_bottom, plan.p_top)
    pads = _pads()
    chosen = []
    stretch = None
    for terminal, _ in TERMINALS:
        net = slot.net(terminal)
        goal = plan.target(slot, net)
        if goal is None:
            continue
        left, bottom, right, top = slot.port(terminal)
        if terminal == "G":
            y = (bottom + top) // 2
            candidates = _outward_first(left + pads["met1"], right - pads["met1"])
        else:
            y = bottom + pads["met1"] if slot.outward(terminal) > 0 else top - pads["met1"]
            candidates = _span(left + pads["met1"] - OVERHANG, right - pads["met1"] + OVERHANG,
                               reverse=terminal == "D")
            if terminal == "S":
                # a source column may sit past the strap, which is stretched to it on met1
                reach = max(candidates)
                candidates += list(range(reach + STEP, reach + REACH + 1, STEP))
        y -= y % 5
        near = taken + [(vertical.net, *shape) for vertical in chosen for shape in vertical.shapes]
        for column in candidates:
            shapes = _column_shapes(column, y, goal[0])
            if _clear(net, shapes, near):
                chosen.append(_Vertical(net, column, y, goal[0], goal[1], shapes))
                if terminal == "S" and column + pads["met1"] > right + OVERHANG:
                    stretch = (right - pads["met1"], bottom, column + pads["met1"], top)
                break
        else:
            return None
    slot.verticals = chosen
    slot.stretch = stretch
    slot.right = slot.frame[2] + slot.dx
    if stretch:
        slot.right = max(slot.right, stretch[2] + pads["met2"] - pads["met1"])
    return slot


def _place(slots, plan):
    """Place both rows from the left, always the row that lags behind; returns the right end of the devices."""
    start = plan.ring_x + RAIL + CLEARANCE
    cursor = {kind: start for kind in mos.KINDS}
    queue = {kind: [slot for slot in slots if slot.device.kind == kind] for kind in mos.KINDS}
    taken = []
    while queue["pfet"] or queue["nfet"]:
        kind = min((kind for kind in ("pfet", "nfet") if queue[kind]), key=lambda kind: cursor[kind])
        slot = queue[kind].pop(0)
        for attempt in range(SEARCH):
            if _fit(slot, cursor[kind] + attempt * STEP, taken, plan):
                break
        else:
            raise router.RouteError(f"no free columns for {slot.device.name}")
        taken += [(vertical.net, *shape) for vertical in slot.verticals for shape in vertical.shapes]
        cursor[kind] = slot.right + DEVICE_GAP
    return max(slot.right for slot in slots) + CLEARANCE


def _reach(slots, ports, width):
    """Left and right end of each track, out to the nearer edge for a port."""
    columns = {}
    for slot in slots:
        for vertical in slot.verticals:
            if not vertical.rail:
                columns.setdefault(vertical.net, []).append(vertical.x)
    reach = {}
    for net, xs in columns.items():
        low, high = min(xs), max(xs)
        if net in ports:
            if low <= width - high:
                low = -math.inf
            else:
                high = math.inf
        reach[net] = (low, high)
    return reach


def _apart(first, second):
    space = 2 * _pads()["met3"] + _nm(router.SPACE["met3"])
    return first[1] + space <= second[0] or second[1] + space <= first[0]


def _pack(classes, reach):
    """Share channel lines between nets of one class whose tracks don't meet, left edge first."""
    lines = []
    for net in sorted(reach, key=lambda net: (classes[net][0], reach[net], classes[net])):
        rank = classes[net][0]
        for line_rank, members in lines:
            if line_rank == rank and all(_apart(reach[net], reach[other]) for other in members):
                members.append(net)
                break
        else:
            lines.append((rank, [net]))
    return {net: index for index, (_, members) in enumerate(lines) for net in members}, len(lines)


def _fits(assignment, reach):
    lines = {}
    for net, line in assignment.items():
        lines.setdefault(line, []).append(net)
    return all(_apart(reach[first], reach[second])
               for members in lines.values() for first, second in itertools.combinations(members, 2))


def block(layout, name, devices, ports, supply="VDD", ground="VSS", order=None):
    """Draw devices in two rows, pfets on top, with their nets routed in a channel between the rows.

    Every net in ports gets a labelled met2 pin on the cell's edge. Supply
    and ground pins are rails along the top and bottom, and any other port
    is its track, carried out to the nearer side.
    """
    if isinstance(ports, str):
        ports = ports.split()
    ports = list(dict.fromkeys(ports))
    devices = list(devices)
    _check(devices, ports, supply, ground)
    devices = _ordered(devices, order)
    if layout.has_cell(name):
        raise ValueError(f"{name} is already drawn in this layout")
    if layout.dbu != tech.DBU:
        raise ValueError(f"layout dbu {layout.dbu} is not {tech.DBU}")
    slots = [_Slot(layout, device) for device in devices]

    # one line for each net first, then shared lines, kept when the placement holds to them and the cell is smaller
    classes = _classes(devices, supply, ground)
    single = {net: line for line, net in enumerate(sorted(classes, key=classes.get))}
    plan = _Plan(slots, len(single), single, supply, ground)
    right = _place(slots, plan)
    assignment, lines = _pack(classes, _reach(slots, ports, _width(plan, right)))
    smaller = False
    for _ in range(ROUNDS):
        trial = _Plan(slots, lines, assignment, supply, ground)
        try:
            trial_right = _place(slots, trial)
        except router.RouteError:
            break
        reach = _reach(slots, ports, _width(trial, trial_right))
        if _fits(assignment, reach):
            smaller = _width(trial, trial_right) * trial.height < _width(plan, right) * plan.height
            break
        assignment, lines = _pack(classes, reach)
    if smaller:
        plan, right = trial, trial_right
    else:
        right = _place(slots, plan)
    return _draw(layout, name, slots, plan, right, ports)


def _width(plan, right):
    return right + RAIL + plan.enclosure


def _draw(layout, name, slots, plan, right, ports):
    width = _width(plan, right)
    height = plan.height
    bands = plan.bands
    middle = plan.middle
    cell = layout.create_cell(name)
    for slot in slots:
        cell.insert(db.CellInstArray(slot.block.cell.cell_index(), slot.trans()))

    # tap rings and the well
    opening_x = plan.ring_x + RAIL
    inner_width = right - opening_x
    rings = (("ptap", bands["ground"][1], bands["inner_ground"][0]),
             ("ntap", bands["inner_supply"][1], bands["supply"][0]))
    for kind, bottom, top in rings:
        ring = wells.tap_ring(layout, kind, inner_width / 1000, (top - bottom) / 1000, RAIL / 1000)
        cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans(opening_x, bottom)))
    well_bottom = bands["inner_supply"][0] - plan.enclosure
    tech.box(cell, "nwell", 0, well_bottom / 1000, width / 1000, height / 1000)

    def band(key):
        low, high = bands[key]
        return plan.ring_x, low, width - plan.ring_x, high

    # rail nets on met1, straight to the ring on their side
    for slot in slots:
        for terminal, _ in TERMINALS:
            if plan.target(slot, slot.net(terminal)) is not None:
                continue
            left, bottom, right_end, top = slot.port(terminal)
            if terminal == "S":
                ring = middle["supply"] if slot.mirror else middle["ground"]
            else:
                ring = middle["inner_supply"] if slot.mirror else middle["inner_ground"]
            router.rect(cell, "met1", _um_box((left, min(bottom, ring), right_end, max(top, ring))))
        if slot.stretch:
            router.rect(cell, "met1", _um_box(slot.stretch))

    # columns on met3, landing on a track or on the other row's ring
    for slot in slots:
        for vertical in slot.verticals:
            router.stack(cell, "met1", "met3", _landing(vertical.x, vertical.y))
            router.wire(cell, "met3", (vertical.x / 1000, vertical.y / 1000),
                        (vertical.x / 1000, vertical.target / 1000), router.WIDTH["met3"])
            router.stack(cell, "met1" if vertical.rail else "met2", "met3", _landing(vertical.x, vertical.target))

    # tracks, out to the nearer edge for a port
    pins = {}
    half = TRACK_WIDTH // 2
    for net, (low, high) in _reach(slots, ports, width).items():
        y = plan.tracks[net]
        if low == -math.inf:
            low = half
            pins[net] = (0, y - half, PIN_LENGTH, y + half)
        elif high == math.inf:
            high = width - half
            pins[net] = (width - PIN_LENGTH, y - half, width, y + half)
        router.wire(cell, "met2", (low / 1000, y / 1000), (high / 1000, y / 1000), TRACK_WIDTH / 1000)

    # supply and ground rails on met2, out to the cell's edge
    inset = _nm(router.CUTS[("met1", "met2")].lower)
    for net, key, edge in ((plan.ground, "ground", 0), (plan.supply, "supply", height)):
        left, low, right_end, high = band(key)
        router.stack(cell, "met1", "met2", _um_box((left + inset, low + inset, right_end - inset, high - inset)))
        rail = (0, min(low, edge), width, max(high, edge))
        router.rect(cell, "met2", _um_box(rail))
        if net in ports:
            pins[net] = rail

    block_ports = {}
    for net in ports:
        box = _um_box(pins[net])
        block_ports[net] = Port(net, "met2", box)
        tech.label(cell, "met2", net, box.center().x, box.center().y)

    # every net, pins included, traced on the drawn metal
    traced = {}
    for slot in slots:
        for terminal, _ in TERMINALS:
            port = Port(f"{slot.device.name}.{terminal}", "met1", _um_box(slot.port(terminal)))
            traced.setdefault(slot.net(terminal), []).append(port)
    for net, keys in ((plan.ground, ("ground", "inner_ground")), (plan.supply, ("supply", "inner_supply"))):
        traced.setdefault(net, []).extend(Port(key, "met1", _um_box(band(key))) for key in keys)
    for net, port in block_ports.items():
        traced[net].append(port)
    router.check(cell, traced)
    return tech.Block(cell, block_ports)
