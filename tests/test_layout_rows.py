import klayout.db as db
import pytest

from kulpumpsizer.layout import rows, tech
from kulpumpsizer.layout.rows import Device


def inverter():
    devices = [
        Device("MP", "pfet", 1.0, 0.15, 1, "Y", "A", "VDD"),
        Device("MN", "nfet", 0.5, 0.15, 1, "Y", "A", "VSS"),
    ]
    return devices, ["VDD", "VSS", "A", "Y"]


def starved_chain(stages=5):
    devices = [
        Device("MPB", "pfet", 1.0, 0.3, 1, "PBIAS", "PBIAS", "VDD"),
        Device("MNR", "nfet", 0.42, 0.3, 1, "PBIAS", "VDD", "VSS"),
        Device("MPF", "pfet", 1.0, 0.3, 1, "NBIAS", "PBIAS", "VDD"),
        Device("MNB", "nfet", 1.0, 0.3, 1, "NBIAS", "NBIAS", "VSS"),
    ]
    for stage in range(stages):
        a = "A" if stage == 0 else f"S{stage}"
        y = "Y" if stage == stages - 1 else f"S{stage + 1}"
        devices += [
            Device(f"MPS{stage}", "pfet", 2.0, 0.3, 2, f"P{stage}", "PBIAS", "VDD"),
            Device(f"MP{stage}", "pfet", 1.0, 0.15, 1, y, a, f"P{stage}"),
            Device(f"MN{stage}", "nfet", 0.5, 0.15, 1, y, a, f"N{stage}"),
            Device(f"MNS{stage}", "nfet", 1.0, 0.3, 1, f"N{stage}", "NBIAS", "VSS"),
        ]
    return devices, ["VDD", "VSS", "A", "Y"]


CIRCUITS = {"inverter": inverter, "starved_chain": starved_chain}


def draw(circuit, **options):
    devices, ports = CIRCUITS[circuit]()
    layout = tech.new_layout()
    return layout, rows.block(layout, circuit, devices, ports, **options)


def labels(block):
    layout = block.cell.layout()
    found = {}
    for metal, (number, datatype) in tech.LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in block.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (metal, shape.text.bbox().center())
    return found


@pytest.mark.parametrize("circuit", sorted(CIRCUITS))
def test_draws_with_pins_on_the_edge(circuit):
    layout, block = draw(circuit)
    _, ports = CIRCUITS[circuit]()
    assert list(block.ports) == ports
    frame = block.cell.dbbox()
    assert frame.p1 == db.DPoint(0, 0)
    for port in block.ports.values():
        assert port.layer == "met2"
        assert frame.contains(port.box.p1) and frame.contains(port.box.p2)
        sides = (port.box.left, port.box.bottom, port.box.right, port.box.top)
        edges = (0.0, frame.right, frame.top)
        assert any(side == pytest.approx(edge) for side in sides for edge in edges), port.name


@pytest.mark.parametrize("circuit", sorted(CIRCUITS))
def test_same_inputs_same_gds(circuit, tmp_path):
    written = []
    for index in range(2):
        layout, _ = draw(circuit)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        path = tmp_path / f"{circuit}_{index}.gds"
        layout.write(str(path), options)
        written.append(path.read_bytes())
    assert written[0] == written[1]


@pytest.mark.parametrize("circuit", sorted(CIRCUITS))
def test_every_port_labelled_on_metal(circuit):
    layout, block = draw(circuit)
    found = labels(block)
    assert set(found) == set(block.ports)
    for name, (metal, point) in found.items():
        assert metal == block.ports[name].layer
        shapes = db.Region(block.cell.begin_shapes_rec(tech.layer(layout, metal))).merged()
        pad = db.Region(db.Box(point, point).enlarged(1, 1))
        assert not shapes.interacting(pad).is_empty(), name
        assert block.ports[name].box.contains(point.to_dtype(layout.dbu))


def test_order_sets_the_rows():
    devices = []
    for stage, (wp, wn) in enumerate([(1.0, 0.5), (1.5, 0.75), (2.0, 1.0)]):
        devices += [
            Device(f"MP{stage}", "pfet", wp, 0.15, 1, f"N{stage + 1}", f"N{stage}", "VDD"),
            Device(f"MN{stage}", "nfet", wn, 0.15, 1, f"N{stage + 1}", f"N{stage}", "VSS"),
        ]
    order = [device.name for device in reversed(devices)]
    layout = tech.new_layout()
    block = rows.block(layout, "reversed", devices, ["VDD", "VSS", "N0", "N3"], order=order)
    placed = {"pfet": [], "nfet": []}
    for instance in block.cell.each_inst():
        kind = instance.cell.name[:4]
        if kind in placed:
            placed[kind].append((instance.dbbox().left, instance.cell.name))
    widths = {"pfet": ["2", "1p5", "1"], "nfet": ["1", "0p75", "0p5"]}
    for kind, names in placed.items():
        assert [name for _, name in sorted(names)] == [f"{kind}_w{w}_l0p15_f1" for w in widths[kind]]


def test_single_pin_port_is_routed():
    devices = [
        Device("MP", "pfet", 1.0, 0.15, 1, "Y", "A", "VDD"),
        Device("MN", "nfet", 0.5, 0.15, 1, "Y", "B", "VSS"),
    ]
    layout = tech.new_layout()
    block = rows.block(layout, "split", devices, ["VDD", "VSS", "A", "B", "Y"])
    assert set(block.ports) == {"VDD", "VSS", "A", "B", "Y"}


@pytest.mark.parametrize("devices, ports", [
    ([Device("MX", "bjt", 1.0, 0.15, 1, "Y", "A", "VSS"), Device("MP", "pfet", 1.0, 0.15, 1, "Y", "A", "VDD")],
     ["A", "Y"]),
    ([Device("MN", "nfet", 1.0, 0.15, 1, "Y", "A", "X"), Device("MP", "pfet", 1.0, 0.15, 1, "Y", "A", "VDD")],
     ["A", "Y"]),
    ([Device("MN", "nfet", 0, 0.15, 1, "Y", "A", "VSS"), Device("MP", "pfet", 1.0, 0.15, 1, "Y", "A", "VDD")],
     ["A", "Y"]),
    ([Device("MN", "nfet", 1.0, 0.15, 1, "Y", "A", "VSS"), Device("MN", "pfet", 1.0, 0.15, 1, "Y", "A", "VDD")],
     ["A", "Y"]),
    ([Device("MN", "nfet", 1.0, 0.15, 1, "Y", "A", "VSS"), Device("MP", "pfet", 1.0, 0.15, 1, "Y", "A", "VDD")],
     ["A", "Y", "Z"]),
    ([Device("MN", "nfet", 1.0, 0.15, 1, "Y", "A", "VSS"), Device("MM", "nfet", 1.0, 0.15, 1, "Y", "A", "VSS")],
     ["A", "Y", "VDD"]),
])
def test_bad_devices_raise(devices, ports):
    with pytest.raises(ValueError):
        rows.block(tech.new_layout(), "bad", devices, ports)


def test_order_must_name_every_device():
    devices, ports = inverter()
    with pytest.raises(ValueError):
        rows.block(tech.new_layout(), "bad", devices, ports, order=["MP"])


def tracker():
    return [
        Device("MNA", "nfet", 1.0, 0.3, 1, "T1", "EN", "VNEG"),
        Device("MNB", "nfet", 1.0, 0.3, 1, "T2", "T1", "VNEG"),
        Device("MNC", "nfet", 0.5, 0.3, 1, "T1", "T2", "VNEG"),
    ]


def test_single_row_blocks():
    layout = tech.new_layout()
    nfets = rows.block(layout, "nfets", tracker(), ["EN", "T2", "VNEG"], ground="VNEG")
    pfets = rows.block(layout, "pfets", [Device("MP", "pfet", 1.0, 0.15, 1, "Y", "A", "X"),
                                         Device("MQ", "pfet", 1.0, 0.15, 1, "Y", "B", "X")], ["A", "B", "Y", "X"],
                       supply="X")
    assert set(nfets.ports) == {"EN", "T2", "VNEG"}
    assert pfets.ports["X"].box.top == pytest.approx(pfets.cell.dbbox().top)
    assert db.Region(nfets.cell.begin_shapes_rec(tech.layer(layout, "nwell"))).is_empty()


def test_isolated_block_keeps_the_island_rules():
    layout = tech.new_layout()
    devices = tracker() + [Device("MP", "pfet", 1.0, 0.15, 1, "T2", "EN", "VDD")]
    block = rows.block(layout, "island", devices, ["EN", "T2"], ground="VNEG", isolated=True)
    assert set(block.ports) == {"EN", "T2", "VDD", "VNEG", "VSS"}
    deep = db.Region(block.cell.begin_shapes_rec(tech.layer(layout, "dnwell")))
    wells = db.Region(block.cell.begin_shapes_rec(tech.layer(layout, "nwell"))).merged()
    unrelated = wells.not_interacting(deep)
    assert not unrelated.is_empty()
    assert deep.separation_check(unrelated, 4500).is_empty()


def test_side_is_chosen():
    layout = tech.new_layout()
    block = rows.block(layout, "sided", tracker(), ["EN", "T2", "VNEG"], ground="VNEG",
                       sides={"EN": "right", "T2": "left"})
    assert block.ports["EN"].box.right == pytest.approx(block.cell.dbbox().right)
    assert block.ports["T2"].box.left == pytest.approx(0)


@pytest.mark.parametrize("sides", [{"EN": "top"}, {"VNEG": "left"}, {"Q": "left"}])
def test_side_that_does_not_exist_raises(sides):
    with pytest.raises(ValueError):
        rows.block(tech.new_layout(), "bad", tracker(), ["EN", "T2", "VNEG"], ground="VNEG", sides=sides)


def test_isolated_ring_net_on_a_device_raises():
    devices = tracker() + [Device("MND", "nfet", 1.0, 0.3, 1, "VSS", "EN", "VNEG")]
    with pytest.raises(ValueError):
        rows.block(tech.new_layout(), "bad", devices, ["EN", "T2"], ground="VNEG", isolated=True)


def test_body_on_the_block_well_is_taken():
    layout = tech.new_layout()
    devices = [Device("MN", "nfet", 1.0, 0.3, 1, "Y", "A", "VNEG", body="VNEG"),
               Device("MP", "pfet", 1.0, 0.3, 1, "Y", "A", "VSR", body="VSR")]
    block = rows.block(layout, "floating", devices, ["A", "Y", "VSR"], supply="VSR", ground="VNEG",
                       isolated=True)
    assert {"VSR", "VNEG"} <= set(block.ports)


@pytest.mark.parametrize("body", ["VNEG", "VDD"])
def test_body_off_the_block_well_raises(body):
    devices = [Device("MN", "nfet", 1.0, 0.3, 1, "Y", "A", "VSS", body=body),
               Device("MP", "pfet", 1.0, 0.3, 1, "Y", "A", "VDD")]
    with pytest.raises(ValueError, match="body"):
        rows.block(tech.new_layout(), "bad", devices, ["A", "Y"])
