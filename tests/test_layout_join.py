import pytest

from kulpumpsizer.layout import rows, tech
from kulpumpsizer.layout.rows import Device


def drawn(layout):
    plain = [
        Device("MP1", "pfet", 1.0, 0.15, 1, "N1", "A", "VDD"),
        Device("MN1", "nfet", 0.5, 0.15, 1, "N1", "A", "VSS"),
        Device("MP2", "pfet", 1.0, 0.15, 1, "EN", "N1", "VDD"),
        Device("MN2", "nfet", 0.5, 0.15, 1, "EN", "N1", "VSS"),
    ]
    tracker = [
        Device("MNA", "nfet", 1.0, 0.3, 1, "T1", "EN", "VNEG"),
        Device("MNB", "nfet", 1.0, 0.3, 1, "T2", "T1", "VNEG"),
        Device("MNC", "nfet", 0.5, 0.3, 1, "T1", "T2", "VNEG"),
    ]
    well = [
        Device("MPA", "pfet", 1.0, 0.15, 1, "T2", "B", "X"),
        Device("MPB", "pfet", 1.0, 0.15, 1, "T2", "B", "X"),
    ]
    return [
        rows.block(layout, "join_plain", plain, ["VDD", "VSS", "A", "EN"], sides={"EN": "right"}),
        rows.block(layout, "join_iso", tracker, ["EN", "T2"], ground="VNEG", isolated=True,
                   sides={"EN": "left", "T2": "right"}),
        rows.block(layout, "join_well", well, ["X", "B", "T2"], supply="X", sides={"T2": "left"}),
    ]


def test_joined_ports_on_the_edge():
    layout = tech.new_layout()
    ports = ["VDD", "VSS", "VNEG", "X", "A", "B", "T2"]
    joined = rows.join(layout, "joined", drawn(layout), ports)
    frame = joined.cell.dbbox()
    assert list(joined.ports) == ports
    for port in joined.ports.values():
        assert port.layer == "met2"
        assert port.box.left == pytest.approx(0) or port.box.right == pytest.approx(frame.right), port.name


def test_unknown_port_raises():
    layout = tech.new_layout()
    with pytest.raises(ValueError):
        rows.join(layout, "joined", drawn(layout), ["VDD", "NOWHERE"])
