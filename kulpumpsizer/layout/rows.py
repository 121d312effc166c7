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
LINK = 800  # room beside the pfet ring of an island for the column that ties its n-well ring to the supply
SIDES = ("left", "right")

# island rings outside the ground ring: gap, n-well ring, gap, substrate ring
WELL_RING = tech.RULES["dnwell_nwell_inside"] + tech.RULES["dnwell_nwell_outside"]
SHELL = 2 * CLEARANCE + int(round(WELL_RING * 1000)) + RAIL

TERMINALS = (("G", "gate"), ("D", "drain"), ("S", "source"))


@dataclasses.dataclass
class Device:
    """One transistor. Its body is the ground of the block for an nfet and the supply for a pfet.

    body names that net for the netlist when it is not VSS for an nfet or VDD for a pfet; the
    device must then be drawn in a block whose ground or supply is that net.
    """

    name: str
    kind: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str = None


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


def _rails(devices, supply, ground):
    kinds = {device.kind for device in devices}
    return {net for net, kind in ((supply, "pfet"), (ground, "nfet")) if kind in kinds}


def _check(devices, ports, supply, ground, island=None):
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
        well = ground if device.kind == "nfet" else supply
        if device.body is not None and device.body != well:
            raise ValueError(f"device {device.name}: body {device.body} is not this block's {well}")
    rails = _rails(devices, supply, ground)
    wells_only = set(island or ())
    for net, count in pins.items():
        if count == 1 and net not in ports and net not in rails:
            raise ValueError(f"net {net} reaches one pin only and is not a port")
    for net in ports:
        if net not in pins and net not in rails | wells_only:
            raise ValueError(f"port {net} is on no device")
    if island is None:
        return
    tie, substrate = island
    if ground not in rails:
        raise ValueError("an isolated block needs at least one nfet")
    if len({ground, tie, substrate}) < 3:
        raise ValueError(f"ground {ground}, island tie {tie} and substrate {substrate} must be three nets")
    if substrate == supply:
        raise ValueError(f"supply {supply} can't be the substrate of an isolated block")
    # the tie net has no track of its own, it is reached through the supply rail or not at all
    for net in (tie, substrate):
        if net in pins and net not in rails:
            raise ValueError(f"net {net} of the island's rings is on a device")


def _ordered(devices, order):
    if order is None:
        return list(devices)
    named = {device.name: device for device in devices}
    if sorted(order) != sorted(named):
        raise ValueError(f"order must list every device once: {sorted(named)}")
    return [named[name] for name in order]


def _classes(devices, rails):
    """Sort key of each channel net, which puts nets of pfets only at the top of the channel and nets of nfets
    only at the bottom."""
    counts = {}
    for index, device in enumerate(devices):
        for _, field in TERMINALS:
            net = getattr(device, field)
            if net not in rails:
                entry = counts.setdefault(net, [0, 0, index])
                entry[device.kind == "nfet"] += 1
    classes = {}
    for net, (pfets, nfets, first) in counts.items():
        rank = 0 if not nfets else 4 if not pfets else 1 if nfets < pfets else 2 if nfets == pfets else 3
        classes[net] = (rank, first, net)
    return classes


class _Plan:
    """Heights of the rings, rows and channel lines, in nm, and where each net lands."""

    def __init__(self, slots, lines, assignment, supply, ground, isolated=False, pad=0):
        self.supply = supply
        self.lines = lines
        self.assignment = assignment
        self.ground = ground
        self.isolated = isolated
        self.kinds = {slot.device.kind for slot in slots}
        self.enclosure = mos.rule("nwell_ntap_enclosure")
        implant = mos.rule("implant_enclosure")
        self.ring_x = {"pfet": self.enclosure, "nfet": self.enclosure}
        if isolated:
            self.ring_x = {"pfet": self.enclosure + LINK, "nfet": implant + SHELL}
        self.bands = {}
        shell = SHELL if isolated else 0

        # nfet row in its ground ring, inside an island when isolated
        self.channel = 0
        self.n_bottom = 0
        if "nfet" in self.kinds:
            ring_y = implant + shell
            self.n_bottom = ring_y + RAIL + CLEARANCE
            n_top = self.n_bottom + max(slot.height() for slot in slots if not slot.mirror)
            inner_ground = n_top + CLEARANCE
            self.channel = inner_ground + RAIL + shell
            self.bands["ground"] = (ring_y, ring_y + RAIL)
            self.bands["inner_ground"] = (inner_ground, inner_ground + RAIL)

        # channel, then the pfet row in its n-well
        inner_supply = self.channel + (lines + 1) * TRACK_PITCH + pad
        self.height = inner_supply
        self.p_top = 0
        if "pfet" in self.kinds:
            if isolated:
                deep_top = self.bands["inner_ground"][1] + CLEARANCE + mos.rule("dnwell_nwell_inside")
                inner_supply = max(inner_supply, deep_top + mos.rule("dnwell_nwell_space") + self.enclosure)
            p_bottom = inner_supply + RAIL + CLEARANCE
            self.p_top = p_bottom + max(slot.height() for slot in slots if slot.mirror)
            outer_supply = self.p_top + CLEARANCE
            self.height = outer_supply + RAIL + self.enclosure
            self.bands["inner_supply"] = (inner_supply, inner_supply + RAIL)
            self.bands["supply"] = (outer_supply, outer_supply + RAIL)
        self.tracks = {net: self.channel + (lines - line) * TRACK_PITCH for net, line in assignment.items()}
        self.middle = {key: (low + high) // 2 for key, (low, high) in self.bands.items()}

    def rails(self):
        return {net for net, kind in ((self.supply, "pfet"), (self.ground, "nfet")) if kind in self.kinds}

    def width(self, rights):
        return max(rights[kind] + RAIL + self.ring_x[kind] for kind in rights)

    def target(self, slot, net):
        """Where a terminal's column lands as (y, on a ring), or None for a met1 strap to its own ring."""
        if net == self.supply and "pfet" in self.kinds:
            return None if slot.mirror else (self.middle["inner_supply"], True)
        if net == self.ground and "nfet" in self.kinds:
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
    """Place both rows from the left, always the row that lags behind; returns the right end of each row."""
    cursor = {kind: plan.ring_x[kind] + RAIL + CLEARANCE for kind in mos.KINDS}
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
    rights = {}
    for slot in slots:
        kind = slot.device.kind
        rights[kind] = max(rights.get(kind, 0), slot.right + CLEARANCE)
    return rights


def _reach(slots, ports, width, sides=None):
    """Left and right end of each track, out to the nearer edge (or the chosen one) for a port."""
    sides = sides or {}
    columns = {}
    for slot in slots:
        for vertical in slot.verticals:
            if not vertical.rail:
                columns.setdefault(vertical.net, []).append(vertical.x)
    reach = {}
    for net, xs in columns.items():
        low, high = min(xs), max(xs)
        if net in ports:
            side = sides.get(net) or ("left" if low <= width - high else "right")
            if side == "left":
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


def block(layout, name, devices, ports, supply="VDD", ground="VSS", order=None, sides=None,
          isolated=False, tie="VDD", substrate="VSS", height=None):
    """Draw devices in two rows, pfets on top, with their nets routed in a channel between the rows.

    Every net in ports gets a labelled met2 pin on the cell's edge. Supply
    and ground pins are rails along the top and bottom, and any other port
    is its track, carried out to the nearer side or to the side that sides
    names for it. A block may hold one kind of device only, and then has
    the one rail.

    With isolated set, the nfets sit in a p-well on ground inside a deep
    n-well, whose n-well ring is on tie and whose outer p-tap ring is on
    substrate. Substrate is the bottom rail, and ground and tie are met2
    strips across the whole cell over the bottom sides of their rings.

    With height (um), the channel is widened so that the cell is at least that tall, which lets
    blocks of one joined row share their supply rails.
    """
    if isinstance(ports, str):
        ports = ports.split()
    ports = list(dict.fromkeys(ports))
    devices = list(devices)
    island = (tie, substrate) if isolated else None
    if isolated:
        ports += [net for net in (ground, tie, substrate) if net not in ports]
    _check(devices, ports, supply, ground, island)
    devices = _ordered(devices, order)
    rails = _rails(devices, supply, ground)
    sides = dict(sides or {})
    for net, side in sides.items():
        if net not in ports or net in rails or net in (island or ()):
            raise ValueError(f"{net} is not a port carried on a track, so it has no side to choose")
        if side not in SIDES:
            raise ValueError(f"side of {net} must be one of {SIDES}, not {side!r}")
    if layout.has_cell(name):
        raise ValueError(f"{name} is already drawn in this layout")
    if layout.dbu != tech.DBU:
        raise ValueError(f"layout dbu {layout.dbu} is not {tech.DBU}")
    slots = [_Slot(layout, device) for device in devices]

    # one line for each net first, then shared lines, kept when the placement holds to them and the cell is smaller
    classes = _classes(devices, rails)
    single = {net: line for line, net in enumerate(sorted(classes, key=classes.get))}
    plan = _Plan(slots, len(single), single, supply, ground, isolated)
    rights = _place(slots, plan)
    assignment, lines = _pack(classes, _reach(slots, ports, plan.width(rights), sides))
    smaller = False
    for _ in range(ROUNDS):
        trial = _Plan(slots, lines, assignment, supply, ground, isolated)
        try:
            trial_rights = _place(slots, trial)
        except router.RouteError:
            break
        reach = _reach(slots, ports, trial.width(trial_rights), sides)
        if _fits(assignment, reach):
            smaller = trial.width(trial_rights) * trial.height < plan.width(rights) * plan.height
            break
        assignment, lines = _pack(classes, reach)
    if smaller:
        plan, rights = trial, trial_rights
    else:
        rights = _place(slots, plan)
    if height is not None and plan.height < _nm(height):
        pad = _nm(height) - plan.height
        plan = _Plan(slots, plan.lines, plan.assignment, supply, ground, isolated, pad + (-pad) % 5)
        rights = _place(slots, plan)
    return _draw(layout, name, slots, plan, plan.width(rights), ports, sides, island)


def _draw(layout, name, slots, plan, width, ports, sides, island):
    height = plan.height
    bands = plan.bands
    middle = plan.middle
    cell = layout.create_cell(name)
    for slot in slots:
        cell.insert(db.CellInstArray(slot.block.cell.cell_index(), slot.trans()))

    def opening(kind):
        return plan.ring_x[kind] + RAIL, width - plan.ring_x[kind] - RAIL

    def band(key):
        ring_x = plan.ring_x["pfet" if "supply" in key else "nfet"]
        low, high = bands[key]
        return ring_x, low, width - ring_x, high

    # tap rings, the island and the well
    island_ports = {}
    if "nfet" in plan.kinds:
        left, right = opening("nfet")
        bottom, top = bands["ground"][1], bands["inner_ground"][0]
        if island:
            usable = ((right - left - 2 * CLEARANCE) / 1000, (top - bottom - 2 * CLEARANCE) / 1000)
            well = wells.deep_nwell_island(layout, *usable, RAIL / 1000, CLEARANCE / 1000)
            origin = (left + CLEARANCE, bottom + CLEARANCE)
            cell.insert(db.CellInstArray(well.cell.cell_index(), db.Trans(*origin)))
            island_ports = {key: _nm_box(port.box.moved(origin[0] / 1000, origin[1] / 1000))
                            for key, port in well.ports.items()}
        else:
            ring = wells.tap_ring(layout, "ptap", (right - left) / 1000, (top - bottom) / 1000, RAIL / 1000)
            cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans(left, bottom)))
    if "pfet" in plan.kinds:
        left, right = opening("pfet")
        bottom, top = bands["inner_supply"][1], bands["supply"][0]
        ring = wells.tap_ring(layout, "ntap", (right - left) / 1000, (top - bottom) / 1000, RAIL / 1000)
        cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans(left, bottom)))
        well_bottom = bands["inner_supply"][0] - plan.enclosure
        tech.box(cell, "nwell", 0, well_bottom / 1000, width / 1000, height / 1000)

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
    for net, (low, high) in _reach(slots, ports, width, sides).items():
        y = plan.tracks[net]
        if low == -math.inf:
            low = half
            pins[net] = (0, y - half, PIN_LENGTH, y + half)
        elif high == math.inf:
            high = width - half
            pins[net] = (width - PIN_LENGTH, y - half, width, y + half)
        router.wire(cell, "met2", (low / 1000, y / 1000), (high / 1000, y / 1000), TRACK_WIDTH / 1000)

    # supply and ground rails on met2, out to the cell's edge, and the island's strips across the cell
    inset = _nm(router.CUTS[("met1", "met2")].lower)
    rails = []
    if "nfet" in plan.kinds and not island:
        rails.append((plan.ground, band("ground"), 0))
    if "pfet" in plan.kinds:
        rails.append((plan.supply, band("supply"), height))
    if island:
        tie, substrate = island
        rails += [(plan.ground, island_ports["VNEG"], None), (tie, island_ports["VDD"], None),
                  (substrate, island_ports["VSS"], 0)]
    for net, (left, low, right_end, high), edge in rails:
        router.stack(cell, "met1", "met2", _um_box((left + inset, low + inset, right_end - inset, high - inset)))
        rail = (0, low, width, high) if edge is None else (0, min(low, edge), width, max(high, edge))
        router.rect(cell, "met2", _um_box(rail))
        if net in ports:
            pins[net] = rail

    # the island's n-well ring on the supply rail, through a met3 column in the room left of the pfet ring
    if island and island[0] == plan.supply and "pfet" in plan.kinds:
        x = plan.enclosure + LINK // 2
        x -= x % 5
        low = (island_ports["VDD"][1] + island_ports["VDD"][3]) // 2
        high = middle["supply"]
        for y in (low, high):
            router.stack(cell, "met2", "met3", _landing(x, y))
        router.wire(cell, "met3", (x / 1000, low / 1000), (x / 1000, high / 1000), router.WIDTH["met3"])
        pins[island[0]] = (0, bands["supply"][0], width, height)

    block_ports = _pins(cell, ports, pins)

    # every net, pins included, traced on the drawn metal
    traced = {}
    for slot in slots:
        for terminal, _ in TERMINALS:
            port = Port(f"{slot.device.name}.{terminal}", "met1", _um_box(slot.port(terminal)))
            traced.setdefault(slot.net(terminal), []).append(port)
    for net, keys in ((plan.ground, ("ground", "inner_ground")), (plan.supply, ("supply", "inner_supply"))):
        if all(key in bands for key in keys):
            traced.setdefault(net, []).extend(Port(key, "met1", _um_box(band(key))) for key in keys)
    if island:
        for key, net in zip(("VDD", "VSS"), island):
            traced.setdefault(net, []).append(Port(key, "met1", _um_box(island_ports[key])))
    for net, port in block_ports.items():
        traced[net].append(port)
    router.check(cell, traced)
    return tech.Block(cell, block_ports)


class _Member:
    """A block in a joined row, with its pins and the sides that each pin reaches."""

    def __init__(self, block):
        self.block = block
        self.frame = _nm_box(block.cell.dbbox())
        self.x = 0
        self.pins = {}
        for net, port in block.ports.items():
            if port.layer != "met2":
                raise ValueError(f"{block.cell.name}: port {net} is on {port.layer}, not met2")
            box = _nm_box(port.box)
            touches = {side for side, hit in (("left", box[0] == self.frame[0]), ("right", box[2] == self.frame[2]))
                       if hit}
            if not touches:
                raise ValueError(f"{block.cell.name}: port {net} reaches neither side")
            self.pins[net] = (box, touches)
        region = db.Region(block.cell.begin_shapes_rec(tech.layer(block.cell.layout(), "met3")))
        self.met3 = _nm_box(region.bbox().to_dtype(tech.DBU)) if not region.is_empty() else None

    def margin(self, layer, side):
        """Distance from a side of the frame to the nearest shape on a layer, or None."""
        region = db.Region(self.block.cell.begin_shapes_rec(tech.layer(self.block.cell.layout(), layer)))
        if region.is_empty():
            return None
        box = _nm_box(region.bbox().to_dtype(tech.DBU))
        return box[0] - self.frame[0] if side == "left" else self.frame[2] - box[2]

    def reach(self, side):
        """Centre of the first column in the gap beside a side, clear of this block's met3."""
        pad = _pads()["met3"]
        space = _nm(router.SPACE["met3"])
        margin = self.margin("met3", side)
        return pad if margin is None else pad + max(0, space - margin)

    def edge(self, side):
        return self.x + (self.frame[0] if side == "left" else self.frame[2])


def _well_gap(left, right):
    """Least space between two neighbours for their n-wells and deep n-wells."""
    spaces = ((("nwell", "nwell"), "nwell_space"), (("dnwell", "nwell"), "dnwell_nwell_space"),
              (("nwell", "dnwell"), "dnwell_nwell_space"), (("dnwell", "dnwell"), "dnwell_space"))
    gap = 0
    for (first, second), rule in spaces:
        margins = left.margin(first, "right"), right.margin(second, "left")
        if None not in margins:
            gap = max(gap, mos.rule(rule) - sum(margins))
    return gap


def _snap_up(value):
    return -(-value // 5) * 5


def join(layout, name, blocks, ports, gap=1.0, wide=None):
    """Place blocks left to right with their bottoms level and wire the nets they share.

    Two facing pins of one net that overlap by a track width are bridged
    on met2. Any other shared net, and any port that no outer side of the
    row already brings out, gets a met2 track in a channel over the
    blocks, reached by met3 columns in the gaps beside its pins. Ports
    come out as labelled met2 pins on the left or right edge.

    wide gives a net the room of that many channel lines, for a supply
    that runs the length of the row.
    """
    wide = dict(wide or {})
    for net, count in wide.items():
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"{net} must take a whole number of channel lines, not {count!r}")
    if isinstance(ports, str):
        ports = ports.split()
    ports = list(dict.fromkeys(ports))
    blocks = list(blocks)
    if not blocks:
        raise ValueError("join needs blocks")
    if layout.has_cell(name):
        raise ValueError(f"{name} is already drawn in this layout")
    if len({block.cell.cell_index() for block in blocks}) != len(blocks):
        raise ValueError("a block appears twice")
    for block in blocks:
        if block.cell.layout() is not layout:
            raise ValueError(f"{block.cell.name} is drawn in another layout")
    members = [_Member(block) for block in blocks]
    nets = {}
    for index, member in enumerate(members):
        for net in member.pins:
            nets.setdefault(net, []).append(index)
    for net in ports:
        if net not in nets:
            raise ValueError(f"port {net} is on no block")

    # bridges between facing pins of one net, and the pieces they leave
    piece = {(index, net): (index, net) for net, indices in nets.items() for index in indices}

    def root(key):
        while piece[key] != key:
            key = piece[key]
        return key

    bridges = []
    for index in range(1, len(members)):
        left, right = members[index - 1], members[index]
        for net, (box, touches) in left.pins.items():
            if "right" not in touches or net not in right.pins or "left" not in right.pins[net][1]:
                continue
            other = right.pins[net][0]
            low, high = max(box[1], other[1]), min(box[3], other[3])
            if high - low >= TRACK_WIDTH:
                bridges.append((index, net, low, high))
                piece[root((index, net))] = root((index - 1, net))
    pieces = {}
    for net, indices in nets.items():
        for index in indices:
            pieces.setdefault(net, {}).setdefault(root((index, net)), []).append(index)

    def outer(net, indices):
        for index in indices:
            touches = members[index].pins[net][1]
            if index == 0 and "left" in touches:
                return index, "left"
            if index == len(members) - 1 and "right" in touches:
                return index, "right"
        return None

    tracked = [net for net in nets
               if len(pieces[net]) > 1 or (net in ports and outer(net, next(iter(pieces[net].values()))) is None)]

    # one column for each piece of a tracked net, in the gap on the side facing the rest of the net
    gaps = {index: {"left": [], "right": []} for index in range(len(members) + 1)}
    columns = []
    for net in tracked:
        middle = sum(nets[net]) / len(nets[net])
        for indices in pieces[net].values():
            options = [(abs(index + (0.5 if side == "right" else -0.5) - middle), index, side)
                       for index in indices for side in sorted(members[index].pins[net][1])]
            _, index, side = min(options)
            gap_index = index + (side == "right")
            owner = "left" if side == "right" else "right"
            gaps[gap_index][owner].append(len(columns))
            columns.append((net, index, side))

    # gap widths, then the blocks placed from the left
    pad = _pads()["met3"]
    pitch = 2 * pad + _nm(router.SPACE["met3"])
    least = _nm(gap)
    widths = []
    for gap_index in range(len(members) + 1):
        owners = gaps[gap_index]
        count = len(owners["left"]) + len(owners["right"])
        first = {"left": 0, "right": 0}
        if owners["left"]:
            first["left"] = members[gap_index - 1].reach("right")
        if owners["right"]:
            first["right"] = members[gap_index].reach("left")
        width = 0
        if count:
            width = first["left"] + first["right"] + (count - 1) * pitch
            if gap_index in (0, len(members)):
                width += pad
        if 0 < gap_index < len(members):
            width = max(width, least, _well_gap(members[gap_index - 1], members[gap_index]))
        widths.append(_snap_up(width))
    cursor = widths[0]
    for index, member in enumerate(members):
        member.x = cursor - member.frame[0]
        cursor = member.edge("right") + widths[index + 1]
    total = cursor

    xs = {}
    for gap_index in range(len(members) + 1):
        owners = gaps[gap_index]
        for position, column in enumerate(owners["left"]):
            start = members[gap_index - 1]
            xs[column] = start.edge("right") + start.reach("right") + position * pitch
        for position, column in enumerate(owners["right"]):
            start = members[gap_index]
            xs[column] = start.edge("left") - start.reach("left") - position * pitch

    cell = layout.create_cell(name)
    for member in members:
        cell.insert(db.CellInstArray(member.block.cell.cell_index(), db.Trans(member.x, 0)))

    def pin_box(index, net):
        box = members[index].pins[net][0]
        return box[0] + members[index].x, box[1], box[2] + members[index].x, box[3]

    for index, net, low, high in bridges:
        router.rect(cell, "met2", _um_box((members[index - 1].edge("right"), low, members[index].edge("left"), high)))

    # channel tracks over the blocks, one line each
    top = max(member.frame[3] for member in members)
    tracks, widths, used = {}, {}, 0
    for net in tracked:
        count = wide.get(net, 1)
        tracks[net] = top + int((used + (count + 1) / 2) * TRACK_PITCH)
        tracks[net] -= tracks[net] % 5
        widths[net] = (count - 1) * TRACK_PITCH + TRACK_WIDTH
        used += count
    height = top + (used + 1) * TRACK_PITCH if tracked else top
    spans = {}
    for column, (net, index, side) in enumerate(columns):
        x = xs[column]
        box = pin_box(index, net)
        y = (box[1] + box[3]) // 2
        y -= y % 5
        stub = (min(box[2], x), box[1], max(box[0], x), box[3]) if side == "right" else \
            (min(x, box[0]), box[1], max(x, box[0]), box[3])
        router.rect(cell, "met2", _um_box(stub))
        router.stack(cell, "met2", "met3", _landing(x, y))
        router.wire(cell, "met3", (x / 1000, y / 1000), (x / 1000, tracks[net] / 1000), router.WIDTH["met3"])
        router.stack(cell, "met2", "met3", _landing(x, tracks[net]))
        # two landings closer than a spacing leave a notch beside the column; fill it
        for metal in ("met2", "met3"):
            half = _pads()[metal]
            if abs(tracks[net] - y) < 2 * half + _nm(router.SPACE[metal]):
                router.rect(cell, metal, _um_box((x - half, min(y, tracks[net]) - half,
                                                   x + half, max(y, tracks[net]) + half)))
        spans.setdefault(net, []).append(x)

    # ports out to the nearer edge, on a track or on an outer pin carried across the outer gap
    pins = {}
    for net in tracked:
        low, high = min(spans[net]), max(spans[net])
        y = tracks[net]
        half = widths[net] // 2
        if net in ports:
            if low <= total - high:
                low = half
                pins[net] = (0, y - half, PIN_LENGTH, y + half)
            else:
                high = total - half
                pins[net] = (total - PIN_LENGTH, y - half, total, y + half)
        router.wire(cell, "met2", (low / 1000, y / 1000), (high / 1000, y / 1000), widths[net] / 1000)
    for net in ports:
        if net in pins:
            continue
        index, side = outer(net, nets[net])
        box = pin_box(index, net)
        if side == "left":
            pins[net] = (0, box[1], max(box[0], PIN_LENGTH), box[3])
        else:
            pins[net] = (min(box[2], total - PIN_LENGTH), box[1], total, box[3])
        router.rect(cell, "met2", _um_box(pins[net]))

    joined_ports = _pins(cell, ports, pins)

    # every shared net and port traced through the blocks
    traced = {}
    for net, indices in nets.items():
        if len(indices) > 1 or net in ports:
            traced[net] = [Port(f"{members[index].block.cell.name}.{net}", "met2", _um_box(pin_box(index, net)))
                           for index in indices]
    for net, port in joined_ports.items():
        traced[net].append(port)
    router.check(cell, traced)
    return tech.Block(cell, joined_ports)


def _pins(cell, ports, pins):
    """Labelled met2 pins of the ports, from their boxes in nm."""
    found = {}
    for net in ports:
        box = _um_box(pins[net])
        found[net] = Port(net, "met2", box)
        tech.label(cell, "met2", net, box.center().x, box.center().y)
    return found
