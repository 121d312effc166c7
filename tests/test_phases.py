import collections

import pytest

from kulpumpsizer import netlist, phases
from kulpumpsizer.layout.rows import Device

INPUTS = {"CLK", "EN", "VDD", "VSS", "VSR", "HOLD", "VDDP"}


def connections(devices):
    gates, channels = collections.Counter(), collections.Counter()
    for device in devices:
        gates[device.gate] += 1
        channels[device.drain] += 1
        channels[device.source] += 1
    return gates, channels


def test_every_gate_is_driven_and_no_net_hangs():
    devices = phases.circuit()
    gates, channels = connections(devices)
    undriven = [net for net in gates if net not in channels and net not in INPUTS]
    assert undriven == []
    hanging = [net for net in channels if gates[net] + channels[net] < 2 and net not in phases.PORTS]
    assert hanging == []


def test_names_are_unique_and_ports_are_reached():
    devices = phases.circuit()
    names = [device.name for device in devices]
    assert len(names) == len(set(names))
    _, channels = connections(devices)
    gates, _ = connections(devices)
    for port in phases.PORTS:
        assert port in channels or port in gates, port


def test_plate_stage_takes_its_widths_and_refuses_a_narrow_one():
    devices = {device.name: device for device in phases.circuit((5.0, 10.0))}
    assert (devices["DTA_HN"].w, devices["DTA_RN"].w, devices["DTA_PUP"].w, devices["DTA_RP"].w) == (5.0, 5.0, 10.0, 10.0)
    with pytest.raises(phases.PhasesError):
        phases.circuit((0.3, 10.0))


def test_drivers_keep_long_channels_and_the_plate_stage_sits_on_the_rail():
    devices = {device.name: device for device in phases.circuit()}
    for side in ("DTA", "DTB"):
        assert devices[f"{side}_RN"].source == "VSR" and devices[f"{side}_RP"].source == "VSR"
        assert devices[f"{side}_HN"].source == "VSS"
        assert devices[f"{side}_PUP"].source == "VDDP"
        assert devices[f"{side}_RN"].gate == f"{side}_RAIL_N"
        assert devices[f"{side}_HN"].gate == f"{side}_HOLD_N"
        assert all(devices[f"{side}_{name}"].l >= 0.3 for name in ("PUP", "RN", "RP", "HN"))
    big = [device for device in devices.values() if device.w >= 2.0 and device.name.startswith("D")]
    assert big and all(device.l >= 0.3 for device in big)


def _level(devices, out, inputs):
    """Logic level of out in a static gate, from which network conducts."""
    def conducts(node, rail, kind, seen=()):
        if node == rail:
            return True
        for device in devices:
            on = inputs[device.gate] == (device.kind == "nfet")
            if device.kind != kind or not on:
                continue
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == node and there not in seen and conducts(there, rail, kind, seen + (node,)):
                    return True
        return False
    down, up = conducts(out, "VSS", "nfet"), conducts(out, "VDD", "pfet")
    assert down != up, f"{out} is {'fought over' if down else 'floating'} at {inputs}"
    return up


@pytest.mark.parametrize("a", [False, True])
@pytest.mark.parametrize("b", [False, True])
@pytest.mark.parametrize("c", [False, True])
def test_and_or_invert_truth_table(a, b, c):
    _, build = phases.GATES["phases_and_or_invert"]
    assert _level(build(), "Y", {"A": a, "B": b, "C": c}) == (not (a and b or c))


def test_precharge_turns_on_mpa_alone():
    devices = {device.name: device for device in phases.circuit()}
    assert devices["DSPA_N1"].gate == "MPA_OFF"
    assert devices["MPAOFF_NC"].gate == "PRE"
    assert devices["DSNB_N1"].gate == "P3"
    # PRE is high for RUN_A without RUN_B while CLK is low (CLOCK_B high)
    def gate(prefix):
        return [device for name, device in devices.items() if name.startswith(prefix)]

    for run_a in (False, True):
        for run_b in (False, True):
            for clock_b in (False, True):
                levels = {"RUN_AB": not run_a, "RUN_B": run_b, "CLOCK_B": clock_b}
                levels["PRE_RUN"] = _level(gate("PRER_"), "PRE_RUN", levels)
                levels["PRE_N"] = _level(gate("PREN_"), "PRE_N", levels)
                assert _level(gate("PRE_"), "PRE", levels) == (run_a and not run_b and clock_b)


def test_delay_buffer_has_two_steps_a_side():
    devices = phases.circuit()
    loads = sorted(device.name for device in devices if device.name.endswith("_LOAD"))
    assert loads == ["DLYA1_LOAD", "DLYA2_LOAD", "DLYB1_LOAD", "DLYB2_LOAD"]


@pytest.mark.parametrize("name", sorted(phases.GATES))
def test_gate_cell_netlist_names_only_its_ports(name):
    ports, build = phases.GATES[name]
    text = netlist.gates()[f"{name}.spice"]
    assert f".subckt {name} {' '.join(ports)}" in text
    gates, channels = connections(build())
    inner = (set(gates) | set(channels)) - set(ports)
    assert all(net.startswith("X_") for net in inner), inner


# placement of the layout

def _chain(names):
    # each group drives the next through one switching net, and BIAS feeds them all
    devices = []
    for index, group in enumerate(names):
        devices.append(Device(f"{group}_N", "nfet", 0.42, 0.18, 1, f"NET{index + 1}", f"NET{index}", "VSS"))
        devices.append(Device(f"{group}_P", "pfet", 0.42, 0.18, 1, f"NET{index + 1}", f"NET{index}", "VDD"))
    devices.append(Device("BIAS_N", "nfet", 0.42, 8.0, 1, "VBN", "VBN", "VSS"))
    return devices


def _groups(order):
    found = []
    for name in order:
        group = name.split("_")[0]
        if not found or found[-1] != group:
            found.append(group)
    return found


@pytest.mark.parametrize("given", [["A", "C", "B", "D"], ["D", "B", "C", "A"]])
def test_placement_puts_a_chain_in_order_from_either_start(given):
    chain = ["A", "B", "C", "D"]
    devices = [device for device in _chain(chain) if device.name.split("_")[0] in given + ["BIAS"]]
    # the devices come in the scrambled group order, with the chain's nets unchanged
    devices.sort(key=lambda device: (given + ["BIAS"]).index(device.name.split("_")[0]))
    groups = _groups(phases.placement(devices))
    assert groups[-1] == "BIAS"
    assert groups[:-1] in (chain, chain[::-1])


def test_placement_keeps_every_device_and_group_whole_and_shortens_the_cell_wiring():
    devices = phases.circuit()
    order = phases.placement(devices)
    assert sorted(order) == sorted(device.name for device in devices)
    groups = _groups(order)
    assert len(groups) == len(set(groups))
    assert groups[-2:] == ["POR", "BIAS"]

    def cost(names):
        _, nets, widths = phases.groups_and_nets(devices)
        return phases.wiring(_groups(names), nets, widths)

    circuit_order = [device.name for device in devices]
    late = [name for name in circuit_order if name.startswith(phases.PLACED_LAST)]
    plain = [name for name in circuit_order if name not in late] + late
    assert cost(order) < 0.8 * cost(plain)


def test_quiet_nets_weigh_less():
    assert phases._weight("RESET") == phases.QUIET_WEIGHT
    assert phases._weight("SYNC1_MASTER") == phases.QUIET_WEIGHT
    assert phases._weight("CLOCK_B") == 1.0
    assert phases._weight("P4_N") == 1.0


# blocks of the layout

def test_blocks_hold_every_device_once_and_bring_out_the_shared_nets():
    devices = phases.circuit()
    found = phases.blocks(devices)
    assert [name for name, _, _ in found] == [name for name, _ in phases.BLOCKS]
    names = [device.name for _, members, _ in found for device in members]
    assert sorted(names) == sorted(device.name for device in devices)
    where = {device.name: name for name, members, _ in found for device in members}
    for name, members, ports in found:
        assert ports[:2] == ["VDD", "VSS"]
        own = {net for device in members for net in (device.drain, device.gate, device.source)}
        for device in devices:
            if where[device.name] == name:
                continue
            for net in own & {device.drain, device.gate, device.source}:
                assert net in ports, (name, net)
    # the plate A driver's inner nets stay inside its block, and its plate is a port
    plate_a = dict((name, ports) for name, _, ports in found)["plate_a"]
    assert "TA" in plate_a and "PLATE_A" in plate_a and "DTA_1" not in plate_a


def test_a_group_in_no_block_or_in_two_fails(monkeypatch):
    devices = phases.circuit()
    blocks = dict(phases.BLOCKS)
    missing = tuple((name, tuple(group for group in groups if group != "POR")) for name, groups in blocks.items())
    monkeypatch.setattr(phases, "BLOCKS", missing)
    with pytest.raises(phases.PhasesError, match="POR_"):
        phases.blocks(devices)
    twice = tuple((name, groups + (("DTA",) if name == "plate_b" else ())) for name, groups in blocks.items())
    monkeypatch.setattr(phases, "BLOCKS", twice)
    with pytest.raises(phases.PhasesError, match="DTA"):
        phases.blocks(devices)


def test_a_block_group_without_devices_fails(monkeypatch):
    devices = phases.circuit()
    original = phases.BLOCKS
    named = tuple((name, groups + (("NOWHERE",) if name == "control" else ())) for name, groups in original)
    monkeypatch.setattr(phases, "BLOCKS", named)
    with pytest.raises(phases.PhasesError, match="NOWHERE"):
        phases.blocks(devices)
    empty = original + (("spare", ()),)
    monkeypatch.setattr(phases, "BLOCKS", empty)
    with pytest.raises(phases.PhasesError, match="spare"):
        phases.blocks(devices)
