import klayout.db as db
import pytest

from kulpumpsizer.layout import mos, tech, wells

BUILDERS = {
    "nfet": lambda layout: mos.mos(layout, "nfet", w=1.5, l=0.3, fingers=3),
    "pfet": lambda layout: mos.mos(layout, "pfet", w=2, l=0.15, fingers=2),
    "pfet_pair": lambda layout: mos.mos_pair(layout, "pfet", w=24, l=0.3, fingers=8, well=False),
    "nfet_pair": lambda layout: mos.mos_pair(layout, "nfet", w=8, l=0.3, fingers=4),
    "ptap_ring": lambda layout: wells.tap_ring(layout, "ptap", 3, 2),
    "island": lambda layout: wells.deep_nwell_island(layout, 12.6, 4.1),
    "pfet_well": lambda layout: wells.pfet_well(layout, 16.3, 5.1),
}

PORTS = {
    "nfet": {"G", "S", "D"},
    "pfet": {"G", "S", "D"},
    "pfet_pair": {"GA", "GB", "DA", "DB", "S"},
    "nfet_pair": {"GA", "GB", "DA", "DB", "S"},
    "ptap_ring": {"RING"},
    "island": {"VDD", "VNEG", "VSS"},
    "pfet_well": {"WELL", "VSS"},
}


def port_boxes(block):
    return {name: (port.layer, str(port.box)) for name, port in block.ports.items()}


@pytest.mark.parametrize("kind", sorted(BUILDERS))
def test_same_parameters_same_cell(kind):
    first_layout = tech.new_layout()
    first = BUILDERS[kind](first_layout)
    cells = first_layout.cells()
    again = BUILDERS[kind](first_layout)
    assert again.cell.cell_index() == first.cell.cell_index()
    assert first_layout.cells() == cells
    assert port_boxes(again) == port_boxes(first)

    second_layout = tech.new_layout()
    second = BUILDERS[kind](second_layout)
    assert second.cell.name == first.cell.name
    assert port_boxes(second) == port_boxes(first)
    assert second.cell.dbbox() == first.cell.dbbox()


@pytest.mark.parametrize("kind", sorted(BUILDERS))
def test_ports_lie_on_their_metal(kind):
    layout = tech.new_layout()
    block = BUILDERS[kind](layout)
    assert set(block.ports) == PORTS[kind]
    for port in block.ports.values():
        assert port.layer in ("met1", "met2")
        metal = db.Region(block.cell.begin_shapes_rec(tech.layer(layout, port.layer)))
        pad = db.Region(port.box.to_itype(layout.dbu))
        assert (pad - metal).is_empty(), port.name


@pytest.mark.parametrize("call", [
    lambda layout: mos.mos(layout, "nfet", w=1, l=0.3, fingers=0),
    lambda layout: mos.mos(layout, "nfet", w=1, l=0.3, fingers=-2),
    lambda layout: mos.mos(layout, "nfet", w=0, l=0.3),
    lambda layout: mos.mos(layout, "pfet", w=-1, l=0.3),
    lambda layout: mos.mos(layout, "nfet", w=0.4, l=0.3),
    lambda layout: mos.mos(layout, "nfet", w=1.6, l=0.3, fingers=4),
    lambda layout: mos.mos(layout, "nfet", w=1, l=0.1),
    lambda layout: mos.mos(layout, "nfet", w=1.0001, l=0.3),
    lambda layout: mos.mos(layout, "bjt", w=1, l=0.3),
    lambda layout: mos.mos_pair(layout, "nfet", w=3, l=0.3, fingers=3),
    lambda layout: mos.mos_pair(layout, "nfet", w=1, l=0.3, fingers=0),
    lambda layout: wells.tap_ring(layout, "ptap", 0, 2),
    lambda layout: wells.tap_ring(layout, "ntap", 2, 2, rail=0.2),
    lambda layout: wells.tap_ring(layout, "diff", 2, 2),
    lambda layout: wells.deep_nwell_island(layout, -1, 2),
    lambda layout: wells.pfet_well(layout, 2, 0),
])
def test_impossible_sizes_raise(call):
    with pytest.raises(ValueError):
        call(tech.new_layout())


def test_different_parameters_different_cells():
    layout = tech.new_layout()
    names = {
        mos.mos(layout, "nfet", w=1, l=0.3).cell.name,
        mos.mos(layout, "nfet", w=1, l=0.3, fingers=2).cell.name,
        mos.mos(layout, "nfet", w=2, l=0.3).cell.name,
        mos.mos(layout, "pfet", w=1, l=0.3).cell.name,
        mos.mos(layout, "pfet", w=1, l=0.3, well=False).cell.name,
        mos.mos_pair(layout, "nfet", w=1, l=0.3, fingers=2).cell.name,
        mos.mos_pair(layout, "nfet", w=1, l=0.35, fingers=2).cell.name,
        wells.tap_ring(layout, "ptap", 2, 2).cell.name,
        wells.tap_ring(layout, "ntap", 2, 2).cell.name,
        wells.pfet_well(layout, 4, 4).cell.name,
        wells.pfet_well(layout, 4, 4, tie=False).cell.name,
    }
    assert len(names) == 11

    # two wells of one size share their ring cells
    drawn = [cell.name for cell in layout.each_cell()]
    assert len(drawn) == 13
    assert not any("$" in name for name in drawn)


def test_pair_order_is_common_centroid():
    for groups in (4, 8, 12):
        order = mos.abba(groups)
        a = [index for index, owner in enumerate(order) if owner == "A"]
        b = [index for index, owner in enumerate(order) if owner == "B"]
        assert len(a) == len(b)
        assert sum(a) == sum(b)
    assert mos.abba(4) == list("ABBA")


def test_diffusion_by_hand():
    owners = [owner for owner in mos.abba(4) for _ in range(2)]
    junction = mos.diffusion(6, owners)

    # drain columns of 0.28 um split between two fingers, end source columns of 0.285 um
    assert junction["A"]["ad"] == pytest.approx(6 * 0.14)
    assert junction["A"]["pd"] == pytest.approx(6 + 0.28)
    assert junction["A"]["as"] == pytest.approx((2 * 6 * 0.285 + 2 * 6 * 0.14) / 4)
    assert junction["B"]["as"] == pytest.approx(6 * 0.14)
    assert junction["B"]["ps"] == pytest.approx(6 + 0.28)


@pytest.mark.parametrize("kind, w, fingers", [("pfet", 24, 4), ("nfet", 1, 2)])
def test_diffusion_matches_drawn_pair(kind, w, fingers):
    layout = tech.new_layout()
    block = mos.mos_pair(layout, kind, w=w, l=0.3, fingers=fingers, well=False)
    diff = db.Region(block.cell.begin_shapes_rec(tech.layer(layout, "diff")))
    poly = db.Region(block.cell.begin_shapes_rec(tech.layer(layout, "poly")))
    pieces = sorted((diff - poly).each_merged(), key=lambda piece: piece.bbox().left)
    drains = pieces[1::2]

    owners = [owner for owner in mos.abba(fingers) for _ in range(2)]
    junction = mos.diffusion(w / fingers, owners)
    area = sum(fingers * (entry["ad"] + entry["as"]) for entry in junction.values())
    drain_area = sum(fingers * entry["ad"] for entry in junction.values())
    perimeter = sum(fingers * (entry["pd"] + entry["ps"]) for entry in junction.values())
    um2 = layout.dbu ** 2
    assert len(pieces) == 2 * fingers + 1
    assert area == pytest.approx(sum(piece.area() for piece in pieces) * um2)
    assert drain_area == pytest.approx(sum(piece.area() for piece in drains) * um2)
    assert perimeter == pytest.approx(sum(piece.perimeter() for piece in pieces) * layout.dbu)


@pytest.mark.parametrize("finger, owners", [(6, []), (0, ["A", "A"]), (-1, ["A"])])
def test_diffusion_rejects_garbled_input(finger, owners):
    with pytest.raises(ValueError):
        mos.diffusion(finger, owners)
