import collections

import pytest

from kulpumpsizer import netlist, phases

INPUTS = {"CLK", "EN", "VDD", "VSS", "VSR"}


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


def test_drivers_keep_long_channels_and_the_plate_stage_sits_on_the_rail():
    devices = {device.name: device for device in phases.circuit()}
    for name in ("DTA_N3", "DTB_N3"):
        assert devices[name].source == "VSR"
        assert devices[name].l >= 0.3
    big = [device for device in devices.values() if device.w >= 2.0 and device.name.startswith("D")]
    assert big and all(device.l >= 0.3 for device in big)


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
