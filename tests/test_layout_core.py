import pathlib

import klayout.db as db
import pytest

from kulpumpsizer import area, design
from kulpumpsizer.layout import build, core, mim, router, tech

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn():
    return build.draw(design.load(ROOT / "design" / "negpump.json"))


@pytest.mark.parametrize("rows, columns, gap", [(4, 7, 1.5), (8, 3, 1.48), (4, 1, 2.0)])
def test_area_model_matches_drawn_array(rows, columns, gap):
    layout = tech.new_layout()
    array = mim.flying_array(layout, unit=30.0, rows=rows, columns=columns, gap=gap, dummy=2.0)
    frame = array.cell.dbbox()
    width, height = area.flying_size(rows, columns, 30.0, gap, dummy=2.0)
    assert frame.width() == pytest.approx(width, abs=0.01)
    assert frame.height() == pytest.approx(height, abs=0.01)


def test_core_ports_on_bottom_edge(drawn):
    layout, block = drawn["negpump_core"]
    assert set(block.ports) == set(core.PORTS)
    frame = block.cell.dbbox()
    assert frame.bottom == pytest.approx(0.0)
    for port in block.ports.values():
        assert port.box.bottom == pytest.approx(0.0)
        assert frame.contains(port.box.p1) and frame.contains(port.box.p2)


def test_core_labels_every_port(drawn):
    layout, block = drawn["negpump_core"]
    found = {}
    for metal, (number, datatype) in tech.LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in block.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = metal
    ports = {name: port.layer for name, port in block.ports.items()}
    assert {name: metal for name, metal in found.items() if name in ports} == ports
    # the probed inner nets are labelled too, and are not ports
    assert set(found) - set(ports) == set(core.PROBED)


def test_core_is_deterministic(drawn):
    again = build.draw(design.load(ROOT / "design" / "negpump.json"))
    first = drawn["negpump_core"][0]
    second = again["negpump_core"][0]
    assert db.LayoutDiff().compare(first, second, db.LayoutDiff.Verbose * 0)


def _two_wires():
    layout = tech.new_layout()
    cell = layout.create_cell("wires")
    router.wire(cell, "met1", (0, 0), (10, 0), 0.3)
    router.wire(cell, "met2", (10, 0), (10, 10), 0.3)
    router.cut_array(cell, "met1", "met2", db.DBox(9.85, -0.15, 10.15, 0.15))
    router.wire(cell, "met1", (0, 5), (5, 5), 0.3)
    ports = {
        "a": tech.Port("a", "met1", db.DBox(0, -0.1, 0.1, 0.1)),
        "b": tech.Port("b", "met2", db.DBox(9.9, 9.9, 10.1, 10.1)),
        "c": tech.Port("c", "met1", db.DBox(1, 4.9, 1.1, 5.1)),
    }
    return layout, cell, ports


def test_router_check_passes_joined_nets():
    layout, cell, ports = _two_wires()
    found = router.check(cell, {"A": [ports["a"], ports["b"]], "B": [ports["c"]]})
    assert found["A"] != found["B"]


def test_router_check_finds_open():
    layout, cell, ports = _two_wires()
    with pytest.raises(router.RouteError, match="open"):
        router.check(cell, {"A": [ports["a"], ports["c"]]})


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_router_check_finds_short(order):
    layout, cell, ports = _two_wires()
    nets = {"A": [ports["a"]], "B": [ports["b"]]}
    with pytest.raises(router.RouteError, match="shorted"):
        router.check(cell, {name: nets[name] for name in order})


def test_router_check_port_without_metal():
    layout, cell, ports = _two_wires()
    stray = tech.Port("d", "met3", db.DBox(0, -0.1, 0.1, 0.1))
    with pytest.raises(router.RouteError, match="no met3"):
        router.check(cell, {"A": [ports["a"], stray]})


def test_router_check_port_on_unknown_layer():
    layout, cell, ports = _two_wires()
    stray = tech.Port("d", "poly", db.DBox(0, -0.1, 0.1, 0.1))
    with pytest.raises(router.RouteError, match="not a routing layer"):
        router.check(cell, {"A": [stray]})


def test_via3_on_capm_reaches_top_plate_only():
    layout = tech.new_layout()
    unit = mim.mim_cap(layout, 5.0, 5.0)
    nets = {"TOP": [unit.ports["TOP"]], "BOT": [unit.ports["BOT"]]}
    router.check(unit.cell, nets)


def test_wire_rejects_narrow_and_diagonal():
    layout = tech.new_layout()
    cell = layout.create_cell("bad")
    with pytest.raises(router.RouteError):
        router.wire(cell, "met3", (0, 0), (5, 0), 0.295)
    with pytest.raises(router.RouteError):
        router.wire(cell, "met1", (0, 0), (5, 5), 0.3)


def test_landing_meets_least_area():
    layout = tech.new_layout()
    cell = layout.create_cell("stack")
    router.stack(cell, "met1", "met4", db.DBox(0, 0, 0.2, 0.2))
    for metal in ("met1", "met2", "met3", "met4"):
        region = db.Region(cell.shapes(tech.layer(layout, metal))).merged()
        assert region.area() * layout.dbu ** 2 >= router.MIN_AREA[metal]
