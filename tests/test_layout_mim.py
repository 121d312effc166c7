import klayout.db as db
import pytest

from kulpumpsizer.layout import mim, tech


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()


def port_region(layout, port):
    return db.Region(port.box.to_itype(layout.dbu))


def gds_bytes(tmp_path, name):
    layout = tech.new_layout()
    block = mim.flying_array(layout)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    path = tmp_path / name
    layout.write(str(path), options)
    return layout, block, path.read_bytes()


def units(block):
    """Split the array's units into A and B by the nets their vias land on."""
    layout = block.cell.layout()
    nets = {}
    for name, metal in (("NA", "met4"), ("NB", "met4"), ("TA", "met2"), ("TB", "met2")):
        nets[name] = region(block.cell, metal).interacting(port_region(layout, block.ports[name]))

    sides = {"A": [], "B": []}
    for instance in block.cell.each_inst():
        child = instance.cell
        if region(child, "capm").is_empty():
            continue
        trans = instance.cplx_trans
        capm = region(child, "capm").transformed(trans)
        via3 = region(child, "via3").transformed(trans)
        via2 = region(child, "via2").transformed(trans)
        top = [name for name in ("NA", "NB") if not (via3 & nets[name]).is_empty()]
        bottom = [name for name in ("TA", "TB") if not (via2 & nets[name]).is_empty()]
        assert len(top) == 1 and len(bottom) == 1
        assert top[0][1] == bottom[0][1]
        sides[top[0][1]].append(capm.bbox().center())
    return sides


def test_array_is_deterministic(tmp_path):
    layout, first, first_bytes = gds_bytes(tmp_path, "first.gds")
    _, second, second_bytes = gds_bytes(tmp_path, "second.gds")
    assert first_bytes == second_bytes
    assert first.ports == second.ports

    count = layout.cells()
    again = mim.flying_array(layout)
    assert again.cell.cell_index() == first.cell.cell_index()
    assert layout.cells() == count


def test_array_is_common_centroid():
    layout = tech.new_layout()
    block = mim.flying_array(layout)
    sides = units(block)
    assert len(sides["A"]) == 14
    assert len(sides["B"]) == 14

    grid = round(0.005 / layout.dbu)
    for axis in ("x", "y"):
        a = sum(getattr(point, axis) for point in sides["A"]) / 14
        b = sum(getattr(point, axis) for point in sides["B"]) / 14
        assert abs(a - b) <= grid


def test_pattern_rows():
    assert mim.flying_pattern(4, 7) == ["ABBABBA", "BAABAAB", "BAABAAB", "ABBABBA"]
    with pytest.raises(ValueError):
        mim.flying_pattern(2, 7)


def test_capm_side_limit():
    layout = tech.new_layout()
    block = mim.flying_array(layout)
    for polygon in region(block.cell, "capm").each():
        assert polygon.is_box()
        box = polygon.bbox().to_dtype(layout.dbu)
        assert max(box.width(), box.height()) <= tech.CAPM_MAX

    mim.mim_unit(layout, 40.0, 40.0)
    with pytest.raises(ValueError):
        mim.mim_unit(layout, 40.005, 30.0)
    with pytest.raises(ValueError):
        mim.flying_array(layout, unit=40.005)


def test_plate_gap_limit():
    layout = tech.new_layout()
    mim.flying_array(layout, gap=1.48)
    with pytest.raises(ValueError):
        mim.flying_array(layout, gap=1.475)


@pytest.mark.parametrize("maker", ["array", "cap", "unit"])
def test_ports_on_named_metal(maker):
    layout = tech.new_layout()
    if maker == "array":
        block = mim.flying_array(layout)
        names = {"NA": "met4", "NB": "met4", "TA": "met2", "TB": "met2", "VSS": "met3"}
    elif maker == "cap":
        block = mim.mim_cap(layout, 14.0, 14.0)
        names = {"TOP": "met4", "BOT": "met3"}
    else:
        block = mim.mim_unit(layout, 30.0, 30.0, via_band=(2.5, 12.5), bottom_access=True)
        names = {"TOP": "met4", "BOT": "met2"}

    assert set(block.ports) == set(names)
    for name, metal in names.items():
        port = block.ports[name]
        assert port.layer == metal
        box = port_region(layout, port)
        assert (box - region(block.cell, metal)).is_empty(), name
