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
    """Rows of one net each, bottom row first, in the order A B B A."""
    pattern = [("A" if row % 4 in (0, 3) else "B") * columns for row in range(rows)]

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
    return pattern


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


def flying_array(layout, unit=30.0, rows=4, columns=7, gap=1.5, unit_gap=0.9, dummy=2.0, strap=4.0,
                 top_strap=4.0, trunk=5.0):
    """CA and CB as one common-centroid array of square units, ringed by dummy capm on VSS.

    Each row holds units of one net on one met3 bottom plate, rows in the order A B B A,
    so that no strip, strap or trunk of one net passes over a unit of the other. A rows
    reach the met4 (NA) and met2 (TA) trunks on the left, B rows those on the right
    (NB, TB). The cell's lower left corner is at the origin.
    """
    unit = _check_side(unit, "unit")
    gap = _on_grid(gap, "gap")
    unit_gap = _on_grid(unit_gap, "unit_gap")
    dummy = _check_side(dummy, "dummy")
    strap = _on_grid(strap, "strap")
    top_strap = _on_grid(top_strap, "top_strap")
    trunk = _on_grid(trunk, "trunk")
    if gap < tech.CAPM_PLATE_GAP:
        raise ValueError(f"gap = {gap} um is under {tech.CAPM_PLATE_GAP:.2f} um between capm on different plates")
    if unit_gap < tech.CAPM_SPACE:
        raise ValueError(f"unit_gap = {unit_gap} um is under {tech.CAPM_SPACE} um between capm on one plate")
    if strap < 1.0 or strap > unit / 3:
        raise ValueError(f"strap = {strap} um is outside 1 um to a third of the unit")
    if top_strap < 1.0 or top_strap > unit / 2 - 1.0:
        raise ValueError(f"top_strap = {top_strap} um is outside 1 um to half the unit less 1 um")
    if trunk < 1.0:
        raise ValueError(f"trunk = {trunk} um is under 1 um")
    pattern = flying_pattern(rows, columns)

    # straps and strips cross the dummy strip at the middle of a row, ties keep below them
    middle = snap(unit / 2)
    band = (snap(middle - top_strap / 2), snap(middle + top_strap / 2))
    tie_band = (1.0, snap(min(band[0], middle - strap / 2) - 1.0))
    cell_unit = mim_unit(layout, unit, unit, via_band=band)

    # a plate reaching past its capm for a via2 column keeps capm.11 from the dummy strip
    side_gap = max(gap, snap(ACCESS_DROP + tech.CAPM_MET3_SPACE))
    pitch_x = snap(unit + unit_gap)
    span_x = snap(columns * pitch_x - unit_gap)
    ring = snap(dummy + TIE_OUT)
    x0 = snap(trunk + TRUNK_CLEARANCE + ring + side_gap)
    y0 = snap(ring + gap)
    row_y = [y0]
    for row in range(1, rows):
        step = unit_gap if pattern[row] == pattern[row - 1] else gap
        row_y.append(snap(row_y[-1] + unit + step))
    span_y = snap(row_y[-1] + unit - y0)
    width = snap(2 * x0 + span_x)
    height = snap(2 * y0 + span_y)
    right_edge = snap(x0 + span_x)

    name = (
        f"flying_array_{_tag(unit)}_{rows}x{columns}_gap{_tag(gap)}_{_tag(unit_gap)}_dummy{_tag(dummy)}"
        f"_strap{_tag(strap)}_{_tag(top_strap)}_trunk{_tag(trunk)}"
    )

    def reach(side):
        rows_of = [row_y[row] for row, sides in enumerate(pattern) if sides[0] == side]
        return snap(max(rows_of) + max(band[1], middle + strap / 2))

    left_trunk = db.DBox(0, 0, trunk, reach("A"))
    right_trunk = db.DBox(snap(width - trunk), 0, width, reach("B"))
    bottom_ring = db.DBox(snap(trunk + TRUNK_CLEARANCE), 0, snap(width - trunk - TRUNK_CLEARANCE), snap(y0 - gap + tech.CAPM_MET3_ENCLOSURE))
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
        for column in range(len(sides)):
            trans = db.DTrans(db.DTrans.R0, db.DVector(snap(x0 + column * pitch_x), row_y[row]))
            cell.insert(db.DCellInstArray(cell_unit.cell.cell_index(), trans))

    # one met3 plate for each run of rows of one net
    enclosure = tech.CAPM_MET3_ENCLOSURE
    runs = []
    for row, sides in enumerate(pattern):
        if runs and runs[-1][0] == sides[0]:
            runs[-1][2] = row
        else:
            runs.append([sides[0], row, row])
    for side, first, last in runs:
        left = snap(x0 - (ACCESS_DROP if side == "A" else enclosure))
        right = snap(right_edge + (ACCESS_DROP if side == "B" else enclosure))
        _draw(cell, "met3", db.DBox(left, snap(row_y[first] - enclosure), right, snap(row_y[last] + unit + enclosure)))

    # bottom plates down a via2 column onto met2, top plates on a met4 strap, each to its trunk
    for row, sides in enumerate(pattern):
        y = row_y[row]
        if sides[0] == "A":
            column = db.DBox(snap(x0 - ACCESS_SPACE - tech.VIA2_SIZE), y, snap(x0 - ACCESS_SPACE), snap(y + unit))
        else:
            column = db.DBox(snap(right_edge + ACCESS_SPACE), y, snap(right_edge + ACCESS_SPACE + tech.VIA2_SIZE), snap(y + unit))
        cuts = _cuts(cell, "via2", column, tech.VIA2_SIZE, tech.VIA2_SPACE)
        pad = cuts.enlarged(tech.VIA2_ENCLOSURE, tech.VIA2_ENCLOSURE)
        pad = db.DBox(snap(pad.left), snap(pad.bottom), snap(pad.right), snap(pad.top))
        _draw(cell, "met2", pad)
        strip = (snap(y + middle - strap / 2), snap(y + middle + strap / 2))
        if sides[0] == "A":
            _draw(cell, "met2", db.DBox(0, strip[0], pad.right, strip[1]))
            _draw(cell, "met4", db.DBox(0, snap(y + band[0]), right_edge, snap(y + band[1])))
        else:
            _draw(cell, "met2", db.DBox(pad.left, strip[0], width, strip[1]))
            _draw(cell, "met4", db.DBox(x0, snap(y + band[0]), width, snap(y + band[1])))

    # trunks
    for box in (left_trunk, right_trunk):
        _draw(cell, "met4", box)
        _draw(cell, "met2", box)

    # dummy ring, capm pieces no longer than a unit on one met3 ring
    outer = db.DBox(snap(x0 - side_gap - dummy), snap(y0 - gap - dummy), snap(right_edge + side_gap + dummy), snap(y0 + span_y + gap + dummy))
    plates = [
        db.DBox(snap(outer.left - TIE_OUT), snap(outer.bottom - TIE_OUT), snap(outer.right + TIE_OUT), snap(outer.bottom + dummy + enclosure)),
        db.DBox(snap(outer.left - TIE_OUT), snap(outer.top - dummy - enclosure), snap(outer.right + TIE_OUT), snap(outer.top + TIE_OUT)),
        db.DBox(snap(outer.left - TIE_OUT), snap(outer.bottom - TIE_OUT), snap(outer.left + dummy + enclosure), snap(outer.top + TIE_OUT)),
        db.DBox(snap(outer.right - dummy - enclosure), snap(outer.bottom - TIE_OUT), snap(outer.right + TIE_OUT), snap(outer.top + TIE_OUT)),
    ]
    for plate in plates:
        _draw(cell, "met3", plate)

    pieces = []
    for x in (outer.left, snap(outer.right - dummy)):
        pieces.append((db.DBox(x, outer.bottom, snap(x + dummy), snap(outer.bottom + dummy)), "down", (x, snap(x + dummy))))
        pieces.append((db.DBox(x, snap(outer.top - dummy), snap(x + dummy), outer.top), "up", (x, snap(x + dummy))))
    quarter = snap(unit / 4)
    for column in range(columns):
        x = snap(x0 + column * pitch_x)
        along = (snap(x + quarter), snap(x + unit - quarter))
        pieces.append((db.DBox(x, outer.bottom, snap(x + unit), snap(outer.bottom + dummy)), "down", along))
        pieces.append((db.DBox(x, snap(outer.top - dummy), snap(x + unit), outer.top), "up", along))
    for y in row_y:
        along = (snap(y + tie_band[0]), snap(y + tie_band[1]))
        pieces.append((db.DBox(outer.left, y, snap(outer.left + dummy), snap(y + unit)), "left", along))
        pieces.append((db.DBox(snap(outer.right - dummy), y, outer.right, snap(y + unit)), "right", along))
    for capm, outward, along in pieces:
        _draw(cell, "capm", capm)
        _dummy_ties(cell, capm, outward, along)

    return Block(cell, ports)
