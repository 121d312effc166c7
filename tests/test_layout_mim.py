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


def networks(block):
    """Metal of each flying net, traced from its trunk: met4 for NA and NB, met2 and the met3 plates for TA and TB."""
    layout = block.cell.layout()
    met2, met3, met4 = (region(block.cell, name) for name in ("met2", "met3", "met4"))
    via2 = region(block.cell, "via2")
    found = {}
    for name in ("NA", "NB"):
        found[name] = met4.interacting(port_region(layout, block.ports[name]))
    for name in ("TA", "TB"):
        strips = met2.interacting(port_region(layout, block.ports[name]))
        found[name] = strips + met3.interacting(via2.interacting(strips))
    return found


def units(block):
    """Split the array's units into A and B by the nets their top vias and bottom plates are on."""
    nets = networks(block)
    sides = {"A": [], "B": []}
    for instance in block.cell.each_inst():
        child = instance.cell
        if region(child, "capm").is_empty():
            continue
        trans = instance.cplx_trans
        capm = region(child, "capm").transformed(trans)
        via3 = region(child, "via3").transformed(trans)
        top = [name for name in ("NA", "NB") if not (via3 & nets[name]).is_empty()]
        bottom = [name for name in ("TA", "TB") if not (capm & nets[name]).is_empty()]
        assert len(top) == 1 and len(bottom) == 1
        assert top[0][1] == bottom[0][1]
        sides[top[0][1]].append(capm)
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


@pytest.mark.parametrize("rows, columns", [(4, 7), (8, 3)])
def test_array_is_common_centroid(rows, columns):
    layout = tech.new_layout()
    block = mim.flying_array(layout, rows=rows, columns=columns)
    sides = units(block)
    count = rows * columns // 2
    assert len(sides["A"]) == count
    assert len(sides["B"]) == count

    grid = round(0.005 / layout.dbu)
    for axis in ("x", "y"):
        centres = {side: [getattr(capm.bbox().center(), axis) for capm in found] for side, found in sides.items()}
        assert abs(sum(centres["A"]) - sum(centres["B"])) / count <= grid


@pytest.mark.parametrize("rows, columns", [(4, 7), (8, 3)])
def test_no_unit_under_the_other_net(rows, columns):
    layout = tech.new_layout()
    block = mim.flying_array(layout, rows=rows, columns=columns)
    nets = networks(block)
    for side, other in (("A", "B"), ("B", "A")):
        for capm in units(block)[side]:
            assert (capm & nets["N" + other]).is_empty()
            assert (capm & nets["T" + other]).is_empty()


def test_pattern_rows():
    assert mim.flying_pattern(4, 7) == ["AAAAAAA", "BBBBBBB", "BBBBBBB", "AAAAAAA"]
    assert mim.flying_pattern(8, 1) == list("ABBAABBA")
    for rows in (2, 6):
        with pytest.raises(ValueError):
            mim.flying_pattern(rows, 7)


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


def test_unit_gap_limit():
    layout = tech.new_layout()
    mim.flying_array(layout, unit_gap=0.84)
    with pytest.raises(ValueError):
        mim.flying_array(layout, unit_gap=0.835)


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
