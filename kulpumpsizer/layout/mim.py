import math

import klayout.db as db

from kulpumpsizer.layout import tech
from kulpumpsizer.layout.tech import Block, Port, snap

GRID = 0.005

# via2 row under a plate edge, kept a little over capm.8 from the capm
ACCESS_SPACE = tech.CAPM_VIA2_SPACE + 0.01
ACCESS_DROP = snap(ACCESS_SPACE + tech.VIA2_SIZE + tech.VIA2_ENCLOSURE)

# via3 onto a dummy plate outside its capm
TIE_SPACE = tech.CAPM_VIA3_SPACE + 0.01
TIE_OUT = snap(TIE_SPACE + tech.VIA3_SIZE + tech.VIA3_MET3_ENCLOSURE)

TRUNK_CLEARANCE = 1.0


def _tag(value):
    return f"{snap(value):g}".replace(".", "p").replace("-", "m")


def _on_grid(value, name):
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise ValueError(f"{name} = {value} um is off the {GRID} um grid")
    return snap(value)


def _check_side(value, name):
    value = _on_grid(value, name)
    if value < tech.CAPM_MIN:
        raise ValueError(f"{name} = {value} um is under the capm width of {tech.CAPM_MIN} um")
    if value > tech.CAPM_MAX:
        raise ValueError(f"{name} = {value} um is over the capm side limit of {tech.CAPM_MAX} um")
    return value


def _floor(value):
    return math.floor(value / GRID + 1e-6) * GRID


def _cuts(cell, name, area, size, space):
    """Fill a DBox with a centred array of square cuts and return the box the cuts span."""
    pitch = size + space
    columns = int((area.width() + space) / pitch + 1e-6)
    rows = int((area.height() + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {name} cut in {area}")
    left = snap(area.left + _floor((area.width() - columns * pitch + space) / 2))
    bottom = snap(area.bottom + _floor((area.height() - rows * pitch + space) / 2))
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * pitch)
            y = snap(bottom + row * pitch)
            tech.box(cell, name, x, y, snap(x + size), snap(y + size))
    return db.DBox(left, bottom, snap(left + columns * pitch - space), snap(bottom + rows * pitch - space))


def _draw(cell, name, area):
    tech.box(cell, name, area.left, area.bottom, area.right, area.top)


def _find(layout, name):
    if layout.has_cell(name):
        return layout.cell(name)
    return None


def mim_unit(layout, w, l, via_band=None, bottom_access=False):
    """One cap_mim_m3_1 with its capm at (0, 0) to (w, l).

    via_band limits the via3 array to a horizontal band (bottom, top) in um. With
    bottom_access the plate reaches below the capm for a via2 row onto met2, and
    "BOT" is that met2 pad.
    """
    w = _check_side(w, "w")
    l = _check_side(l, "l")
    capm = db.DBox(0, 0, w, l)
    band = db.DBox(0, 0, w, l) if via_band is None else db.DBox(0, _on_grid(via_band[0], "band"), w, _on_grid(via_band[1], "band"))
    band = band & capm
    if band.empty() or band.height() < tech.VIA3_SIZE + 2 * tech.VIA3_MET4_ENCLOSURE:
        raise ValueError(f"via band {via_band} leaves no room for via3 on a {w} x {l} um capm")

    enclosure = tech.CAPM_MET3_ENCLOSURE
    drop = ACCESS_DROP if bottom_access else enclosure
    plate = db.DBox(-enclosure, -drop, snap(w + enclosure), snap(l + enclosure))

    # via3 inside the capm and the band
    via_area = db.DBox(
        tech.CAPM_VIA3_ENCLOSURE,
        max(tech.CAPM_VIA3_ENCLOSURE, snap(band.bottom + tech.VIA3_MET4_ENCLOSURE)),
        snap(w - tech.CAPM_VIA3_ENCLOSURE),
        min(snap(l - tech.CAPM_VIA3_ENCLOSURE), snap(band.top - tech.VIA3_MET4_ENCLOSURE)),
    )
    top = db.DBox(0, band.bottom, w, band.top)

    access = None
    if bottom_access:
        row = db.DBox(0, snap(-ACCESS_SPACE - tech.VIA2_SIZE), w, snap(-ACCESS_SPACE))
        access = row.enlarged(tech.VIA2_ENCLOSURE, tech.VIA2_ENCLOSURE)
        access = db.DBox(snap(access.left), snap(access.bottom), snap(access.right), snap(access.top))

    name = f"mim_unit_{_tag(w)}x{_tag(l)}"
    if via_band is not None:
        name += f"_band{_tag(band.bottom)}to{_tag(band.top)}"
    if bottom_access:
        name += "_access"

    ports = {"TOP": Port("TOP", "met4", top)}
    ports["BOT"] = Port("BOT", "met2", access) if bottom_access else Port("BOT", "met3", plate)

    cell = _find(layout, name)
    if cell is not None:
        return Block(cell, ports)
    cell = layout.create_cell(name)

    _draw(cell, "capm", capm)
    _draw(cell, "met3", plate)
    _cuts(cell, "via3", via_area, tech.VIA3_SIZE, tech.VIA3_SPACE)
    _draw(cell, "met4", top)

    if bottom_access:
        via_row = access.enlarged(-tech.VIA2_ENCLOSURE, -tech.VIA2_ENCLOSURE)
        _cuts(cell, "via2", via_row, tech.VIA2_SIZE, tech.VIA2_SPACE)
        _draw(cell, "met2", access)

    return Block(cell, ports)


def mim_cap(layout, w, l):
    """A stand-alone cap_mim_m3_1, "TOP" on met4 over the capm and "BOT" on the met3 plate."""
    unit = mim_unit(layout, w, l)
    return Block(unit.cell, dict(unit.ports))


def flying_pattern(rows, columns):
    """Rows of "A" and "B", bottom row first, ABBA in both directions."""
    row_pattern = ["A" if column % 3 == 0 else "B" for column in range(columns)]
    other = ["B" if side == "A" else "A" for side in row_pattern]
    pattern = [row_pattern if row % 4 in (0, 3) else other for row in range(rows)]

    # every arrangement asked for must be balanced and common-centroid
    places = {"A": [], "B": []}
    for row, sides in enumerate(pattern):
        for column, side in enumerate(sides):
            places[side].append((column, row))
    if len(places["A"]) != len(places["B"]):
        raise ValueError(f"{rows} x {columns} units give {len(places['A'])} A and {len(places['B'])} B")
    for axis in (0, 1):
        if sum(place[axis] for place in places["A"]) != sum(place[axis] for place in places["B"]):
            raise ValueError(f"{rows} x {columns} units are not common-centroid")
    return ["".join(sides) for sides in pattern]


def _dummy_ties(cell, capm, outward, along):
    """Tie a dummy capm to its own plate with via3 on the capm, met4, and via3 on met3 outside."""
    low, high = along
    inner = capm.enlarged(-tech.CAPM_VIA3_ENCLOSURE, -tech.CAPM_VIA3_ENCLOSURE)
    horizontal = outward in ("down", "up")
    if horizontal:
        on_capm = db.DBox(max(low, inner.left), inner.bottom, min(high, inner.right), inner.top)
        if outward == "down":
            outside = db.DBox(low, snap(capm.bottom - TIE_SPACE - tech.VIA3_SIZE), high, snap(capm.bottom - TIE_SPACE))
        else:
            outside = db.DBox(low, snap(capm.top + TIE_SPACE), high, snap(capm.top + TIE_SPACE + tech.VIA3_SIZE))
    else:
        on_capm = db.DBox(inner.left, max(low, inner.bottom), inner.right, min(high, inner.top))
        if outward == "left":
            outside = db.DBox(snap(capm.left - TIE_SPACE - tech.VIA3_SIZE), low, snap(capm.left - TIE_SPACE), high)
        else:
            outside = db.DBox(snap(capm.right + TIE_SPACE), low, snap(capm.right + TIE_SPACE + tech.VIA3_SIZE), high)

    spans = [
        _cuts(cell, "via3", on_capm, tech.VIA3_SIZE, tech.VIA3_SPACE),
        _cuts(cell, "via3", outside, tech.VIA3_SIZE, tech.VIA3_SPACE),
    ]
    metal = spans[0] + spans[1]
    metal = metal.enlarged(tech.VIA3_MET4_ENCLOSURE, tech.VIA3_MET4_ENCLOSURE)
    _draw(cell, "met4", db.DBox(snap(metal.left), snap(metal.bottom), snap(metal.right), snap(metal.top)))


def flying_array(layout, unit=30.0, rows=4, columns=7, gap=1.5, dummy=2.0, strap=2.0, top_strap=10.0, trunk=5.0):
    """CA and CB as one common-centroid array of square units, ringed by dummy capm on VSS.

    Top plates are met4 strips over each row (NA upper half, NB lower half) into met4
    trunks (NA left, NB right). Bottom plates reach a via2 row on met2 strips along
    the row edges (TA at the top of a row, TB at the bottom) into met2 trunks under
    the met4 trunks. The cell's lower left corner is at the origin.
    """
    unit = _check_side(unit, "unit")
    gap = _on_grid(gap, "gap")
    dummy = _check_side(dummy, "dummy")
    strap = _on_grid(strap, "strap")
    top_strap = _on_grid(top_strap, "top_strap")
    trunk = _on_grid(trunk, "trunk")
    if gap < tech.CAPM_PLATE_GAP:
        raise ValueError(f"gap = {gap} um is under {tech.CAPM_PLATE_GAP:.2f} um between capm on different plates")
    if strap < 1.0 or strap > unit / 3:
        raise ValueError(f"strap = {strap} um is outside 1 um to a third of the unit")
    if top_strap < 1.0 or top_strap > unit / 2 - 1.0:
        raise ValueError(f"top_strap = {top_strap} um is outside 1 um to half the unit less 1 um")
    if trunk < 1.0:
        raise ValueError(f"trunk = {trunk} um is under 1 um")
    pattern = flying_pattern(rows, columns)

    # units are the B orientation, A is the same cell mirrored
    quarter = snap(unit / 4)
    half_band = snap(top_strap / 2)
    band_b = (snap(quarter - half_band), snap(quarter + half_band))
    band_a = (snap(unit - band_b[1]), snap(unit - band_b[0]))
    cell_unit = mim_unit(layout, unit, unit, via_band=band_b, bottom_access=True)

    gap_y = max(gap, snap(ACCESS_DROP + tech.CAPM_MET3_SPACE))
    pitch_x = snap(unit + gap)
    pitch_y = snap(unit + gap_y)
    span_x = snap(columns * pitch_x - gap)
    span_y = snap(rows * pitch_y - gap_y)

    ring = snap(dummy + TIE_OUT)
    x0 = snap(trunk + TRUNK_CLEARANCE + ring + gap)
    y0 = snap(ring + gap_y)
    width = snap(2 * x0 + span_x)
    height = snap(2 * y0 + span_y)

    name = (
        f"flying_array_{_tag(unit)}_{rows}x{columns}_gap{_tag(gap)}_dummy{_tag(dummy)}"
        f"_strap{_tag(strap)}_{_tag(top_strap)}_trunk{_tag(trunk)}"
    )

    left_trunk = db.DBox(0, 0, trunk, height)
    right_trunk = db.DBox(snap(width - trunk), 0, width, height)
    bottom_ring = db.DBox(snap(trunk + TRUNK_CLEARANCE), 0, snap(width - trunk - TRUNK_CLEARANCE), snap(y0 - gap_y + tech.CAPM_MET3_ENCLOSURE))
    ports = {
        "NA": Port("NA", "met4", left_trunk),
        "TA": Port("TA", "met2", left_trunk),
        "NB": Port("NB", "met4", right_trunk),
        "TB": Port("TB", "met2", right_trunk),
        "VSS": Port("VSS", "met3", bottom_ring),
    }

    cell = _find(layout, name)
    if cell is not None:
        return Block(cell, ports)
    cell = layout.create_cell(name)

    # units
    for row, sides in enumerate(pattern):
        y = snap(y0 + row * pitch_y)
        for column, side in enumerate(sides):
            x = snap(x0 + column * pitch_x)
            if side == "A":
                trans = db.DTrans(db.DTrans.M0, db.DVector(x, snap(y + unit)))
            else:
                trans = db.DTrans(db.DTrans.R0, db.DVector(x, y))
            cell.insert(db.DCellInstArray(cell_unit.cell.cell_index(), trans))

    # row straps
    right_edge = snap(x0 + span_x)
    for row in range(rows):
        y = snap(y0 + row * pitch_y)
        _draw(cell, "met4", db.DBox(0, snap(y + band_a[0]), right_edge, snap(y + band_a[1])))
        _draw(cell, "met4", db.DBox(x0, snap(y + band_b[0]), width, snap(y + band_b[1])))
        tb_bottom = snap(y - ACCESS_DROP)
        ta_top = snap(y + unit + ACCESS_DROP)
        _draw(cell, "met2", db.DBox(0, snap(ta_top - strap), right_edge, ta_top))
        _draw(cell, "met2", db.DBox(x0, tb_bottom, width, snap(tb_bottom + strap)))

    # trunks
    for box in (left_trunk, right_trunk):
        _draw(cell, "met4", box)
        _draw(cell, "met2", box)

    # dummy ring, capm pieces no longer than a unit on one met3 ring
    outer = db.DBox(snap(x0 - gap - dummy), snap(y0 - gap_y - dummy), snap(x0 + span_x + gap + dummy), snap(y0 + span_y + gap_y + dummy))
    plates = [
        db.DBox(snap(outer.left - TIE_OUT), snap(outer.bottom - TIE_OUT), snap(outer.right + TIE_OUT), snap(outer.bottom + dummy + tech.CAPM_MET3_ENCLOSURE)),
        db.DBox(snap(outer.left - TIE_OUT), snap(outer.top - dummy - tech.CAPM_MET3_ENCLOSURE), snap(outer.right + TIE_OUT), snap(outer.top + TIE_OUT)),
        db.DBox(snap(outer.left - TIE_OUT), snap(outer.bottom - TIE_OUT), snap(outer.left + dummy + tech.CAPM_MET3_ENCLOSURE), snap(outer.top + TIE_OUT)),
        db.DBox(snap(outer.right - dummy - tech.CAPM_MET3_ENCLOSURE), snap(outer.bottom - TIE_OUT), snap(outer.right + TIE_OUT), snap(outer.top + TIE_OUT)),
    ]
    for plate in plates:
        _draw(cell, "met3", plate)

    # ties keep clear of the straps that cross the ring
    pieces = []
    for x in (outer.left, snap(outer.right - dummy)):
        pieces.append((db.DBox(x, outer.bottom, snap(x + dummy), snap(outer.bottom + dummy)), "down", (x, snap(x + dummy))))
        pieces.append((db.DBox(x, snap(outer.top - dummy), snap(x + dummy), outer.top), "up", (x, snap(x + dummy))))
    for column in range(columns):
        x = snap(x0 + column * pitch_x)
        along = (snap(x + quarter - half_band), snap(x + unit - quarter + half_band))
        pieces.append((db.DBox(x, outer.bottom, snap(x + unit), snap(outer.bottom + dummy)), "down", along))
        pieces.append((db.DBox(x, snap(outer.top - dummy), snap(x + unit), outer.top), "up", along))
    for row in range(rows):
        y = snap(y0 + row * pitch_y)
        pieces.append((db.DBox(outer.left, y, snap(outer.left + dummy), snap(y + unit)), "left", (snap(y + band_b[0]), snap(y + band_b[1]))))
        pieces.append((db.DBox(snap(outer.right - dummy), y, outer.right, snap(y + unit)), "right", (snap(y + band_a[0]), snap(y + band_a[1]))))
    for capm, outward, along in pieces:
        _draw(cell, "capm", capm)
        _dummy_ties(cell, capm, outward, along)

    return Block(cell, ports)
