"""negpump_osc: a ring of current-starved stages on a beta-multiplier bias, and its equations.

Each ring stage is a pfet source of one bias unit onto its node and an nfet sink of two units
that the stage input switches, so the node rises at I and falls at about I. The stage delay is
t = C_node VDD / (2 I) and the clock f = 1 / (2 N t), times a factor k taken from one run of
the schematic ring at tt.
"""

from kulpumpsizer.layout.rows import Device

PORTS = ("VDD", "VSS", "EN", "KEEP", "CLK")

# three stages: the ring's static current grows as the square of the stage count at a given clock
STAGES = 3

# bias resistor length of the device table's bias runs, in um
REFERENCE_L_UM = 10.0
RESISTOR_W_UM = 0.42
# a coarse step keeps the resistor from hunting between two lengths as its own wiring moves
RESISTOR_STEP_UM = 0.5
RESISTOR_L_RANGE = (2.0, 40.0)

# ring stage: pfet source unit, nfet sink unit (two in parallel), switch and node load
SOURCE = (2.0, 1.0)
SINK = (1.0, 1.0)
SWITCH = (0.42, 0.3)

# frequency runs of the bench: skipped and measured periods
SETTLE_PERIODS = 3
MEASURED_PERIODS = 8

# supplies at which the table holds the bias current
SUPPLIES = (1.62, 1.8, 1.95)


class OscillatorError(ValueError):
    """An oscillator that can't be sized or predicted."""


def _mos(name, kind, w, l, drain, gate, source, count=1):
    return Device(name, kind, round(w * count, 4), l, count, drain, gate, source)


def circuit(resistor_l_um, stages=STAGES):
    """Every device of negpump_osc, for the netlist writer and the layout alike."""
    if stages < 3 or stages % 2 == 0:
        raise OscillatorError(f"a ring needs an odd number of stages of at least 3, not {stages}")
    small_p, small_n = 0.84, 0.42
    devices = [
        # run control: RUNB = NOR(EN, KEEP), RUN its inverse
        _mos("MPOR1", "pfet", small_p, 0.3, "OR1", "EN", "VDD"),
        _mos("MPOR2", "pfet", small_p, 0.3, "RUNB", "KEEP", "OR1"),
        _mos("MNOR1", "nfet", small_n, 0.3, "RUNB", "EN", "VSS"),
        _mos("MNOR2", "nfet", small_n, 0.3, "RUNB", "KEEP", "VSS"),
        _mos("MPRUN", "pfet", small_p, 0.3, "RUN", "RUNB", "VDD"),
        _mos("MNRUN", "nfet", small_n, 0.3, "RUN", "RUNB", "VSS"),

        # beta multiplier, 1:4 pfet pair over a 1:1 nfet mirror, triode pfet as its resistor
        _mos("MR1", "pfet", RESISTOR_W_UM, resistor_l_um, "VR", "RUNB", "VDD"),
        _mos("MP1", "pfet", 2.0, 1.0, "VBP", "VBP", "VDD"),
        _mos("MP2", "pfet", 2.0, 1.0, "VBN", "VBP", "VR", count=4),
        _mos("MN1", "nfet", 1.0, 1.0, "VBP", "VBN", "VSS"),
        _mos("MN2", "nfet", 1.0, 1.0, "VBN", "VBN", "VSS"),
        _mos("MCBP", "nfet", 4.0, 4.0, "VSS", "VBP", "VSS"),
        _mos("MCBN", "pfet", 4.0, 4.0, "VDD", "VBN", "VDD"),

        # shut-off
        _mos("MPOFF", "pfet", small_p, 0.3, "VBP", "RUN", "VDD"),
        _mos("MNOFF", "nfet", small_n, 0.3, "VBN", "RUNB", "VSS"),

        # start-up: KICK = NOR(SENSE, RUNB) until a copy of the bias current has charged SENSE
        _mos("MPCOPY", "pfet", 0.42, 4.0, "SENSE", "VBP", "VDD"),
        _mos("MNCLEAR", "nfet", small_n, 0.3, "SENSE", "RUNB", "VSS"),
        _mos("MPKS1", "pfet", small_p, 0.3, "KS1", "SENSE", "VDD"),
        _mos("MPKS2", "pfet", small_p, 0.3, "KICK", "RUNB", "KS1"),
        _mos("MNKS1", "nfet", small_n, 0.3, "KICK", "SENSE", "VSS"),
        _mos("MNKS2", "nfet", small_n, 0.3, "KICK", "RUNB", "VSS"),
        _mos("MNKICK", "nfet", 1.0, 0.3, "VBP", "KICK", "VSS"),
        _mos("MNKICKN", "nfet", 1.0, 0.3, "VDD", "KICK", "VBN"),
        _mos("MCSENSE", "nfet", 2.0, 2.0, "VSS", "SENSE", "VSS"),
    ]

    # ring, stage 1 switched by RUN as well
    for stage in range(1, stages + 1):
        node, previous, sink = f"R{stage}", f"R{stage - 1 if stage > 1 else stages}", f"N{stage}"
        devices.append(_mos(f"MPS{stage}", "pfet", *SOURCE, node, "VBP", "VDD"))
        devices.append(_mos(f"MNS{stage}", "nfet", *SINK, node, "VBN", sink, count=2))
        if stage == 1:
            devices.append(_mos("MNR1", "nfet", *SWITCH, sink, previous, "E1"))
            devices.append(_mos("MNE1", "nfet", *SWITCH, "E1", "RUN", "VSS"))
        else:
            devices.append(_mos(f"MNR{stage}", "nfet", *SWITCH, sink, previous, "VSS"))
        if stage < stages:
            devices.append(_mos(f"MC{stage}", "nfet", *SWITCH, "VSS", node, "VSS"))

    # buffer: ring stages at twice the current, the second a NAND with RUN, and an inverter
    last = f"R{stages}"
    devices += [
        _mos("MPSB1", "pfet", *SOURCE, "B1", "VBP", "VDD", count=2),
        _mos("MNSB1", "nfet", *SINK, "B1", "VBN", "NB1", count=4),
        _mos("MNB1", "nfet", *SWITCH, "NB1", last, "VSS"),
        _mos("MPSB2", "pfet", *SOURCE, "PB2", "VBP", "VDD", count=2),
        _mos("MPB2", "pfet", *SWITCH, "B2", "B1", "PB2"),
        _mos("MPB2E", "pfet", *SWITCH, "B2", "RUN", "VDD"),
        _mos("MNB2", "nfet", *SWITCH, "B2", "B1", "EB2"),
        _mos("MNB2E", "nfet", *SWITCH, "EB2", "RUN", "NB2"),
        _mos("MNSB2", "nfet", *SINK, "NB2", "VBN", "VSS", count=2),
        _mos("MPB3", "pfet", 0.84, 0.3, "CLK", "B2", "VDD"),
        _mos("MNB3", "nfet", 0.42, 0.3, "CLK", "B2", "VSS"),
    ]
    return devices


# equations

def node_capacitance(table, corner, wiring_f=0.0):
    """Charge-based capacitance of one ring node: next switch gate, node load gate, sink and source drains."""
    gate = table.cgate(corner, "nfet_01v8", SWITCH[1]) * SWITCH[0]
    drains = table.cjunction(corner, "nfet_01v8") * 2 * SINK[0] + table.cjunction(corner, "pfet_01v8") * SOURCE[0]
    return 2 * gate + drains + wiring_f


def bias_current(table, corner, vdd, resistor_l_um):
    """Reference current at a supply, from the table's runs at the reference resistor length."""
    currents = table.osc_bias(corner)
    supplies = sorted(currents)
    if not supplies[0] - 1e-6 <= vdd <= supplies[-1] + 1e-6:
        raise OscillatorError(f"supply {vdd} V is outside the bias runs ({supplies[0]} to {supplies[-1]} V)")
    low = max(v for v in supplies if v <= vdd + 1e-9)
    high = min(v for v in supplies if v >= vdd - 1e-9)
    current = currents[low] if high == low else currents[low] + (currents[high] - currents[low]) * (vdd - low) / (high - low)
    # the triode resistor's conductance goes as W / L
    return current * REFERENCE_L_UM / resistor_l_um


def frequency(table, corner, vdd, resistor_l_um, stages=STAGES, wiring_f=0.0):
    """f = k / (2 N t) with t = C_node VDD / (2 I)."""
    current = bias_current(table, corner, vdd, resistor_l_um)
    delay = node_capacitance(table, corner, wiring_f) * vdd / (2 * current)
    return table.osc_k / (2 * stages * delay)


def resistor_for(table, clock_hz, vdd=1.8, corner="tt", wiring_f=0.0):
    """Resistor length, on its grid, that puts the typical clock nearest to clock_hz."""
    exact = REFERENCE_L_UM * frequency(table, corner, vdd, REFERENCE_L_UM, wiring_f=wiring_f) / clock_hz
    length = round(round(exact / RESISTOR_STEP_UM) * RESISTOR_STEP_UM, 4)
    if not RESISTOR_L_RANGE[0] <= length <= RESISTOR_L_RANGE[1]:
        raise OscillatorError(f"a clock of {clock_hz / 1e6:g} MHz needs a {length} um resistor, outside "
                              f"{RESISTOR_L_RANGE[0]} to {RESISTOR_L_RANGE[1]} um")
    return length


def spread(table, corners, supplies, wiring_f=0.0, reference=("tt", 1.8)):
    """Clock at each corner and supply against the typical, which does not depend on the resistor."""
    base = frequency(table, *reference, REFERENCE_L_UM, wiring_f=wiring_f)
    return {(corner, vdd): frequency(table, corner, vdd, REFERENCE_L_UM, wiring_f=wiring_f) / base
            for corner in corners for vdd in supplies}


def predict_corner(corner, vdd, design_path="design/negpump.json", devices_path="design/devices.csv"):
    """Predicted clock in Hz of the design's oscillator at a corner and supply."""
    from kulpumpsizer import design as design_file
    from kulpumpsizer.devices import Devices

    design = design_file.load(design_path)
    table = Devices.load(devices_path)
    settings = design["oscillator"]
    return frequency(table, corner, vdd, settings["resistor_l_um"], settings["stages"], table.osc_wiring_f)


def check_window(clocks, window=(2.0e6, 4.5e6), ratio=2.0):
    """Failures of a set of clocks against the window and the spread; empty when both hold."""
    failures = [f"{name}: {value / 1e6:.3f} MHz outside {window[0] / 1e6:g} to {window[1] / 1e6:g} MHz"
                for name, value in clocks.items() if not window[0] <= value <= window[1]]
    values = list(clocks.values())
    if values and max(values) > ratio * min(values):
        failures.append(f"spread {max(values) / min(values):.2f} is over {ratio:g} to 1")
    return failures


def supply_current(table, corner, vdd, resistor_l_um):
    """Supply current of the running oscillator, its bias current times the ratio of the typical run."""
    return table.osc_supply_ratio * bias_current(table, corner, vdd, resistor_l_um)
