"""negpump_phases: the four phases of the core from CLK, with the enable synchroniser, the phase
delay buffer, the power-on reset and the plate and shifter drivers.

Every device comes from the gate builders below, which are also drawn and checked on their own as
the project's logic cells (GATES). CLK high is the A half period (MNA and MPB on, TA low) and CLK
low the B half period. The circuit is the schematic of the phase study (benches/study/phases),
written here as a flat list of devices so that the netlist writer and the layout share it.
"""

from kulpumpsizer.layout.rows import Device

PORTS = ("VDD", "VSS", "CLK", "EN", "TA", "TB", "SPA", "SPB", "SNA", "SNB", "KEEP", "VSR", "HOLD", "VDDP")

# logic devices: width, length in um
LOGIC_W = 0.42
LOGIC_L = 0.18
# delay step: slow stage limiter, its gate load, square stage limiter
SLOW = (0.42, 1.0)
LOAD = (0.42, 0.5)
SQUARE = (0.84, 0.5)
# delay bias: stack of long pfets into an nfet diode, mirrored into a pfet diode
BIAS_STACK = 3
BIAS_STACK_SIZE = (0.42, 16.0)
BIAS_MIRROR_SIZE = (0.42, 8.0)
# drivers: (nfet W, pfet W) of each stage, all at L 0.3 um; the plate driver's last stage comes
# from the design file
DRIVER_L = 0.3
PLATE_STAGES = ((0.5, 1.0), (1.0, 2.0))
PLATE_LAST = (10.0, 20.0)
# nfet over pfet width of the last stage, and the pfet widths at which its charge is measured
PLATE_RATIO = 0.5
PLATE_WIDTHS = (10.0, 20.0)
SHIFTER_STAGES = ((0.42, 0.84), (1.0, 2.0))
# gates of the plate driver's last stage: (nfet W, pfet W), L
GATE_SIZE = ((1.0, 2.0), DRIVER_L)


class PhasesError(ValueError):
    """A phase generator that can't be built."""


class _Circuit:
    """Collects devices; every builder names its devices and inner nets under a prefix."""

    def __init__(self):
        self.devices = []

    def mos(self, name, kind, w, l, drain, gate, source):
        fingers = max(1, round(w / 5.0)) if w > 5.0 else 1
        self.devices.append(Device(name, kind, round(w, 4), l, fingers, drain, gate, source))

    def inverter(self, prefix, a, out, w=LOGIC_W, l=LOGIC_L):
        self.mos(f"{prefix}_N", "nfet", w, l, out, a, "VSS")
        self.mos(f"{prefix}_P", "pfet", w, l, out, a, "VDD")

    def nand(self, prefix, a, b, out, size=None):
        (wn, wp), l = size or ((LOGIC_W, LOGIC_W), LOGIC_L)
        self.mos(f"{prefix}_PA", "pfet", wp, l, out, a, "VDD")
        self.mos(f"{prefix}_PB", "pfet", wp, l, out, b, "VDD")
        self.mos(f"{prefix}_NA", "nfet", wn, l, out, a, f"{prefix}_S")
        self.mos(f"{prefix}_NB", "nfet", wn, l, f"{prefix}_S", b, "VSS")

    def nor(self, prefix, a, b, out, size=None):
        (wn, wp), l = size or ((LOGIC_W, LOGIC_W), LOGIC_L)
        self.mos(f"{prefix}_PA", "pfet", wp, l, f"{prefix}_S", a, "VDD")
        self.mos(f"{prefix}_PB", "pfet", wp, l, out, b, f"{prefix}_S")
        self.mos(f"{prefix}_NA", "nfet", wn, l, out, a, "VSS")
        self.mos(f"{prefix}_NB", "nfet", wn, l, out, b, "VSS")

    def and_or_invert(self, prefix, a, b, c, out):
        """out = not (a and b or c)."""
        self.mos(f"{prefix}_PA", "pfet", LOGIC_W, LOGIC_L, f"{prefix}_H", a, "VDD")
        self.mos(f"{prefix}_PB", "pfet", LOGIC_W, LOGIC_L, f"{prefix}_H", b, "VDD")
        self.mos(f"{prefix}_PC", "pfet", LOGIC_W, LOGIC_L, out, c, f"{prefix}_H")
        self.mos(f"{prefix}_NA", "nfet", LOGIC_W, LOGIC_L, out, a, f"{prefix}_S")
        self.mos(f"{prefix}_NB", "nfet", LOGIC_W, LOGIC_L, f"{prefix}_S", b, "VSS")
        self.mos(f"{prefix}_NC", "nfet", LOGIC_W, LOGIC_L, out, c, "VSS")

    def transmission(self, prefix, a, b, on, off):
        """Conducts while on is high and off is low."""
        self.mos(f"{prefix}_N", "nfet", LOGIC_W, LOGIC_L, a, on, b)
        self.mos(f"{prefix}_P", "pfet", LOGIC_W, LOGIC_L, a, off, b)

    def register(self, prefix, d, clock, clock_b, reset, resetb, q, qb):
        """Master-slave register: takes d on the rising edge of clock, reset high clears q.

        clock_b is the complement of clock, shared by every register of the cell. The master is
        cleared through a NAND on resetb, so q stays low when reset falls while clock is high.
        """
        net = lambda name: f"{prefix}_{name}"  # noqa: E731
        # master, open while clock is low
        self.transmission(net("MIN"), d, net("MASTER"), clock_b, clock)
        self.nand(net("MNAND"), net("MASTER"), resetb, net("MASTER_B"))
        self.inverter(net("MBACK"), net("MASTER_B"), net("MASTER_F"))
        self.transmission(net("MHOLD"), net("MASTER_F"), net("MASTER"), clock, clock_b)
        # slave, open while clock is high
        self.transmission(net("SIN"), net("MASTER_B"), net("SLAVE"), clock, clock_b)
        self.nor(net("SNOR"), net("SLAVE"), reset, q)
        self.inverter(net("SBACK"), q, qb)
        self.transmission(net("SHOLD"), qb, net("SLAVE"), clock_b, clock)

    def limited_inverter(self, prefix, a, out, size):
        """Inverter whose pull-up and pull-down currents are set by VBP and VBN."""
        w, l = size
        self.mos(f"{prefix}_PL", "pfet", w, l, f"{prefix}_HIGH", "VBP", "VDD")
        self.mos(f"{prefix}_PS", "pfet", LOGIC_W, LOGIC_L, out, a, f"{prefix}_HIGH")
        self.mos(f"{prefix}_NS", "nfet", LOGIC_W, LOGIC_L, out, a, f"{prefix}_LOW")
        self.mos(f"{prefix}_NL", "nfet", w, l, f"{prefix}_LOW", "VBN", "VSS")

    def delay(self, prefix, a, out):
        """One delay step: a slow stage on a gate load and a stronger stage that squares its edge."""
        slow = f"{prefix}_SLOW"
        self.limited_inverter(f"{prefix}_SL", a, slow, SLOW)
        self.mos(f"{prefix}_LOAD", "nfet", *LOAD, "VSS", slow, "VSS")
        self.limited_inverter(f"{prefix}_SQ", slow, out, SQUARE)

    def bias(self, prefix):
        """Bias of the delay steps: VBN from a long pfet stack into an nfet diode, VBP mirrored."""
        top = "VDD"
        for index in range(1, BIAS_STACK + 1):
            bottom = "VBN" if index == BIAS_STACK else f"{prefix}_S{index}"
            self.mos(f"{prefix}_S{index}", "pfet", *BIAS_STACK_SIZE, top, "VSS", bottom)
            top = bottom
        self.mos(f"{prefix}_ND", "nfet", *BIAS_MIRROR_SIZE, "VBN", "VBN", "VSS")
        self.mos(f"{prefix}_NM", "nfet", *BIAS_MIRROR_SIZE, "VBP", "VBN", "VSS")
        self.mos(f"{prefix}_PD", "pfet", *BIAS_MIRROR_SIZE, "VBP", "VBP", "VDD")

    def power_on_reset(self, prefix, reset, resetb):
        """RESET stays high until HOLD, charged from the delay bias, passes the sense inverter."""
        hold = f"{prefix}_HOLD"
        self.mos(f"{prefix}_CHARGE", "pfet", 0.42, 8.0, hold, "VBP", "VDD")
        self.mos(f"{prefix}_CAP", "nfet", 4.0, 4.0, "VSS", hold, "VSS")
        self.mos(f"{prefix}_SENSEP", "pfet", 0.42, 1.0, reset, hold, "VDD")
        self.mos(f"{prefix}_SENSEN", "nfet", 0.42, 1.0, reset, hold, "VSS")
        self.mos(f"{prefix}_FEEDBACK", "pfet", 0.42, 0.5, hold, reset, "VDD")
        self.inverter(f"{prefix}_OUT", reset, resetb)

    def driver(self, prefix, a, out, stages):
        """Tapered inverter chain at L 0.3 um."""
        node = a
        for index, (wn, wp) in enumerate(stages, start=1):
            target = out if index == len(stages) else f"{prefix}_{index}"
            self.mos(f"{prefix}_N{index}", "nfet", wn, DRIVER_L, target, node, "VSS")
            self.mos(f"{prefix}_P{index}", "pfet", wp, DRIVER_L, target, node, "VDD")
            node = target

    def plate_driver(self, prefix, a, out, last=PLATE_LAST):
        """Plate high while a is low; low to VSR through a transmission gate, or to VSS in hold.

        An nfet alone to VSR has almost no gate drive while the rail sits near VDD, and a pfet
        alone none near VSS, so both are used. HOLD may change only while VSR is at VSS, because
        the rail nfet turns on one gate delay before the hold nfet turns off. The pull-up's
        source is VDDP, so that a bench can tell the last stage's current from the logic's.
        """
        (n1, p1), (n2, p2) = PLATE_STAGES
        nout, pout = last
        first, second = f"{prefix}_1", f"{prefix}_2"
        self.mos(f"{prefix}_N1", "nfet", n1, DRIVER_L, first, a, "VSS")
        self.mos(f"{prefix}_P1", "pfet", p1, DRIVER_L, first, a, "VDD")
        self.mos(f"{prefix}_N2", "nfet", n2, DRIVER_L, second, first, "VSS")
        self.mos(f"{prefix}_P2", "pfet", p2, DRIVER_L, second, first, "VDD")
        self.mos(f"{prefix}_PUP", "pfet", pout, DRIVER_L, out, second, "VDDP")

        # gates of the low side
        rail_n, rail_p, hold_n = f"{prefix}_RAIL_N", f"{prefix}_RAIL_P", f"{prefix}_HOLD_N"
        self.nor(f"{prefix}_GRN", first, "HOLD", rail_n, GATE_SIZE)
        self.nand(f"{prefix}_GRP", second, "HOLD_B", rail_p, GATE_SIZE)
        self.nor(f"{prefix}_GHN", first, "HOLD_B", hold_n, GATE_SIZE)

        self.mos(f"{prefix}_RN", "nfet", nout, DRIVER_L, out, rail_n, "VSR")
        self.mos(f"{prefix}_RP", "pfet", pout, DRIVER_L, out, rail_p, "VSR")
        self.mos(f"{prefix}_HN", "nfet", nout, DRIVER_L, out, hold_n, "VSS")


def circuit(plate=PLATE_LAST):
    """Every device of negpump_phases, for the netlist writer and the layout alike.

    plate is the (nfet, pfet) width of the plate driver's last stage in um.
    """
    if len(plate) != 2 or min(plate) < LOGIC_W:
        raise PhasesError(f"plate driver widths {plate!r} must be two widths of at least {LOGIC_W} um")
    c = _Circuit()
    c.power_on_reset("POR", "RESET", "RESETB")
    c.bias("BIAS")

    # clock phases
    c.inverter("CLKB", "CLK", "CLOCK_B")
    c.inverter("CLKI", "CLOCK_B", "CLOCK_I")

    # enable synchroniser and phase register; run_a changes on the falling clock edge and run_b
    # on the rising edge, each while its own gate input is low. RUNA is clocked by CLOCK_B, which
    # leads CLOCK_I by one inverter, so run_a settles only because the register is slower than
    # CLKI: at ff_cold the margin is about 1.2 ns (review finding E4)
    c.register("SYNC1", "EN", "CLOCK_I", "CLOCK_B", "RESET", "RESETB", "SYNC_1", "SYNC_1B")
    c.register("SYNC2", "SYNC_1", "CLOCK_I", "CLOCK_B", "RESET", "RESETB", "ENABLE", "ENABLE_B")
    c.register("RUNA", "ENABLE", "CLOCK_B", "CLOCK_I", "RESET", "RESETB", "RUN_A", "RUN_AB")
    c.register("RUNB", "RUN_A", "CLOCK_I", "CLOCK_B", "RESET", "RESETB", "RUN_B", "RUN_BB")
    c.nand("HALFAN", "RUN_A", "CLOCK_I", "HALF_A_N")
    c.inverter("HALFA", "HALF_A_N", "HALF_A")
    c.nand("HALFBN", "RUN_B", "CLOCK_B", "HALF_B_N")
    c.inverter("HALFB", "HALF_B_N", "HALF_B")

    # ring request
    c.nor("KEEP1", "SYNC_1", "ENABLE", "KEEP_1")
    c.nor("KEEP2", "RUN_A", "RUN_B", "KEEP_2")
    c.nand("KEEPO", "KEEP_1", "KEEP_2", "KEEP")

    # phase delay buffer
    c.delay("DLYA1", "HALF_A", "LATE_A")
    c.delay("DLYA2", "LATE_A", "LATER_A")
    c.delay("DLYB1", "HALF_B", "LATE_B")
    c.delay("DLYB2", "LATE_B", "LATER_B")

    # switch phases P4 and P3
    c.nand("P4N", "HALF_A", "LATER_A", "P4_N")
    c.inverter("P4", "P4_N", "P4")
    c.nand("P3N", "HALF_B", "LATER_B", "P3_N")
    c.inverter("P3", "P3_N", "P3")

    # precharge: in the idle half period before the first A half MPA alone sets NA to VSS, because
    # after a long idle NA rests well below VSS and the first fall of TA would take it below VNEG.
    # MNB stays off, so VNEG is not shared with NB; MPB sets NB in the A half that follows.
    c.nor("PRER", "RUN_AB", "RUN_B", "PRE_RUN")
    c.nand("PREN", "PRE_RUN", "CLOCK_B", "PRE_N")
    c.inverter("PRE", "PRE_N", "PRE")
    c.and_or_invert("MPAOFF", "HALF_B", "LATER_B", "PRE", "MPA_OFF")

    # plate phases, both plates low during reset
    c.inverter("LATEAN", "LATE_A", "LATE_AN")
    c.nand("PLATEA", "LATE_AN", "RESETB", "PLATE_A")
    c.inverter("LATEBN", "LATE_B", "LATE_BN")
    c.nand("PLATEB", "LATE_BN", "RESETB", "PLATE_B")

    # drivers: the plate follows the inverse of its phase, between VDDP and VSR, or VSS in hold
    c.inverter("HOLDB", "HOLD", "HOLD_B")
    c.plate_driver("DTA", "PLATE_A", "TA", plate)
    c.plate_driver("DTB", "PLATE_B", "TB", plate)
    c.driver("DSPA", "MPA_OFF", "SPA", SHIFTER_STAGES)
    c.driver("DSNB", "P3", "SNB", SHIFTER_STAGES)
    c.driver("DSPB", "P4_N", "SPB", SHIFTER_STAGES)
    c.driver("DSNA", "P4", "SNA", SHIFTER_STAGES)
    return c.devices


# long-channel bias and reset devices would push one row far ahead of the other, which stretches
# every net of the logic placed after them, so they go to the right end of the cell
PLACED_LAST = ("BIAS_", "POR_")


# nets that hold still while the pump runs; their wiring costs area but no supply current
QUIET = ("RESET", "RESETB", "VBP", "VBN", "HOLD", "HOLD_B", "VSR", "VDDP", "EN", "KEEP", "KEEP_1", "KEEP_2",
         "SYNC_1", "SYNC_1B", "ENABLE", "ENABLE_B", "RUN_A", "RUN_AB", "RUN_B", "RUN_BB", "PRE_RUN", "PRE_N", "PRE")
QUIET_GROUPS = ("SYNC1", "SYNC2", "RUNA", "RUNB", "KEEP1", "KEEP2", "KEEPO", "PRER", "PREN", "PRE", "POR", "BIAS")
QUIET_WEIGHT = 0.1


def _group(name):
    return name.split("_")[0]


def _weight(net):
    if net in QUIET or _group(net) in QUIET_GROUPS:
        return QUIET_WEIGHT
    return 1.0


def groups_and_nets(devices):
    """The builders' groups of devices, the groups each channel net joins, and each group's width."""
    members = {}
    for device in devices:
        members.setdefault(_group(device.name), []).append(device)
    widths = {group: sum(device.fingers for device in found) / 2 for group, found in members.items()}
    nets = {}
    for group, found in members.items():
        for device in found:
            for net in (device.drain, device.gate, device.source):
                if net not in ("VDD", "VSS"):
                    nets.setdefault(net, set()).add(group)
    nets = {net: groups for net, groups in nets.items() if len(groups) > 1 or net in PORTS}
    return members, nets, widths


def wiring(order, nets, widths):
    """Sum of each net's span over the groups it joins, weighted by how often it switches."""
    centre, x = {}, 0.0
    for group in order:
        centre[group] = x + widths[group] / 2
        x += widths[group]
    total = 0.0
    for net, groups in nets.items():
        places = [centre[group] for group in groups]
        span = max(places) - min(places)
        # a port's track also runs out to the nearer side of the cell
        if net in PORTS:
            span += min(min(places), x - max(places))
        total += _weight(net) * span
    return total


def placement(devices):
    """Device names in the order the layout places them.

    The builders' groups of devices stay whole. Their order is improved from the circuit's by
    moving one group at a time to wherever it shortens the switching nets most, until no move
    helps, so that a gate sits beside the gates it drives.
    """
    members, nets, widths = groups_and_nets(devices)
    late = [group for group in members if group + "_" in PLACED_LAST]
    order = [group for group in members if group not in late]
    best = wiring(order + late, nets, widths)
    improved = True
    while improved:
        improved = False
        for group in list(order):
            rest = [other for other in order if other != group]
            for index in range(len(rest) + 1):
                trial = rest[:index] + [group] + rest[index:]
                cost = wiring(trial + late, nets, widths)
                if cost < best - 1e-9:
                    best, order, improved = cost, trial, True
    return [device.name for group in order + late for device in members[group]]


# the layout's blocks, left to right, each drawn on its own and joined: the plate driver of TA,
# the A side (delay steps, phase gates and shifter drivers), the registers, clock, bias and
# reset, the B side and the plate driver of TB. A block's own nets stay inside its short
# channel, and only the clocks, the plate phases, the quiet control nets and the ports cross
# between blocks. Of the splits tried, this one put the least wiring on the switching nets.
BLOCKS = (
    ("plate_a", ("DTA",)),
    ("side_a", ("HALFAN", "HALFA", "DLYA1", "DLYA2", "P4N", "P4", "LATEAN", "PLATEA", "DSPB", "DSNA")),
    ("control", ("CLKB", "CLKI", "SYNC1", "SYNC2", "RUNA", "RUNB", "KEEP1", "KEEP2", "KEEPO", "PRER", "PREN",
                 "PRE", "HOLDB", "BIAS", "POR")),
    ("side_b", ("HALFBN", "HALFB", "DLYB1", "DLYB2", "P3N", "P3", "LATEBN", "PLATEB", "MPAOFF", "DSNB", "DSPA")),
    ("plate_b", ("DTB",)),
)


def blocks(devices, supplies=("VDD", "VSS")):
    """The devices of each layout block and the nets it must bring to its edge, in BLOCKS order.

    A block's ports are the supplies, the cell's ports it touches and every net it shares with
    another block. Every builder group must be in exactly one block.
    """
    where = {}
    for name, groups in BLOCKS:
        for group in groups:
            if group in where:
                raise PhasesError(f"group {group} is in blocks {where[group]} and {name}")
            where[group] = name
    users = {}
    for device in devices:
        group = _group(device.name)
        if group not in where:
            raise PhasesError(f"device {device.name} is in no layout block")
        for net in (device.drain, device.gate, device.source):
            users.setdefault(net, set()).add(where[group])
    unused = sorted(set(where) - {_group(device.name) for device in devices})
    if unused:
        raise PhasesError(f"block group {unused[0]} has no devices")
    found = []
    for name, _ in BLOCKS:
        members = [device for device in devices if where[_group(device.name)] == name]
        if not members:
            raise PhasesError(f"layout block {name} has no devices")
        nets = dict.fromkeys(net for device in members for net in (device.drain, device.gate, device.source))
        ports = [net for net in supplies if net in nets]
        ports += [net for net in nets if net not in supplies and (net in PORTS or len(users[net]) > 1)]
        found.append((name, members, ports))
    return found


def _gate(build, ports):
    def devices():
        c = _Circuit()
        build(c)
        return c.devices
    return ports, devices


# the project's logic cells, drawn and checked on their own from the same builders
GATES = {
    "phases_inverter": _gate(lambda c: c.inverter("X", "A", "Y"), ("A", "Y", "VDD", "VSS")),
    "phases_nand": _gate(lambda c: c.nand("X", "A", "B", "Y"), ("A", "B", "Y", "VDD", "VSS")),
    "phases_nor": _gate(lambda c: c.nor("X", "A", "B", "Y"), ("A", "B", "Y", "VDD", "VSS")),
    "phases_and_or_invert": _gate(lambda c: c.and_or_invert("X", "A", "B", "C", "Y"),
                                  ("A", "B", "C", "Y", "VDD", "VSS")),
    "phases_register": _gate(lambda c: c.register("X", "D", "CLOCK", "CLOCK_B", "RESET", "RESETB", "Q", "QB"),
                             ("D", "CLOCK", "CLOCK_B", "RESET", "RESETB", "Q", "QB", "VDD", "VSS")),
    "phases_limited_inverter": _gate(lambda c: c.limited_inverter("X", "A", "Y", SLOW),
                                     ("A", "Y", "VBP", "VBN", "VDD", "VSS")),
}
