from kulpumpsizer.layout import tech
from kulpumpsizer.layout.mos import Sketch, nm, row, rule, tag

TAPS = {"ptap": "psdm", "ntap": "nsdm"}


def grid_size(name, value, minimum, step=5):
    size = nm(value)
    if not value > 0 or abs(size - value * 1000) > 1e-6 or size % step:
        raise ValueError(f"{name}={value} must be positive and on the {step / 1000} um grid")
    if size < minimum:
        raise ValueError(f"{name}={value} is below {minimum / 1000} um")
    return size


def tap_ring(layout, kind="ptap", width=2.0, height=2.0, rail=0.34):
    """A closed tap ring whose diffusion opening is (0, 0, width, height).

    The ring carries licon, li, mcon and a met1 ring as wide as the rail.
    An ntap ring needs an n-well from the caller. Port RING is the bottom
    side of the met1 ring.
    """
    if kind not in TAPS:
        raise ValueError(f"kind must be one of {tuple(TAPS)}, not {kind!r}")
    opening = max(rule("diff_space"), rule("implant_space") + 2 * rule("implant_enclosure"))
    inner_x = grid_size("width", width, opening)
    inner_y = grid_size("height", height, opening)
    licon = rule("licon")
    enclosure = rule("met1_mcon_enclosure")
    band = grid_size("rail", rail, licon + 2 * max(rule("diff_licon_enclosure_end"), enclosure), step=10)
    sketch = Sketch()
    outer = (-band, -band, inner_x + band, inner_y + band)
    sketch.ring("tap", *outer, band)
    implant = rule("implant_enclosure")
    sketch.ring(TAPS[kind], -band - implant, -band - implant, inner_x + band + implant,
                inner_y + band + implant, band + 2 * implant)
    sketch.ring("li", *outer, band)
    sketch.ring("met1", *outer, band)

    # cuts along the centre line of each side, clear of the corners
    centre = -(band + licon) // 2
    for cut, space in (("licon", rule("licon_space")), ("mcon", rule("mcon_space"))):
        size = rule(cut)
        margin = max(0, space + (size - band) // 2)
        for x in row(margin, inner_x - margin, size, space):
            sketch.box(cut, x, centre, x + size, centre + size)
            sketch.box(cut, x, inner_y + band + centre, x + size, inner_y + band + centre + size)
        for y in row(margin, inner_y - margin, size, space):
            sketch.box(cut, centre, y, centre + size, y + size)
            sketch.box(cut, inner_x + band + centre, y, inner_x + band + centre + size, y + size)

    sketch.port("RING", "met1", -band, -band, inner_x + band, 0)
    name = f"{kind}_ring_{tag(width)}x{tag(height)}_r{tag(rail)}"
    return sketch.build(layout, name)


def place_ring(sketch, layout, kind, inner_x, inner_y, offset, band):
    """Place a tap ring whose opening starts offset nm outside (0, 0)."""
    ring = tap_ring(layout, kind, (inner_x + 2 * offset) / 1000, (inner_y + 2 * offset) / 1000, band / 1000)
    sketch.place(ring, -offset, -offset)
    return ring.port("RING").moved(-offset / 1000, -offset / 1000)


def deep_nwell_island(layout, inner_width, inner_height, rail=0.34, clearance=0.3):
    """An isolated p-well for nfets, usable inside (0, 0, inner_width, inner_height).

    Rings from the inside out: p+ tap on the isolated p-well (VNEG), the
    n-well ring over the deep n-well edge with its n+ tap (VDD), and a p+
    substrate tap (VSS). Devices placed in the usable box keep every layer
    inside it. Ports VNEG, VDD and VSS are the bottom sides of the met1 rings.
    """
    inner_x = grid_size("inner_width", inner_width, rule("diff_space"))
    inner_y = grid_size("inner_height", inner_height, rule("diff_space"))
    band = grid_size("rail", rail, 0, step=10)
    clear = grid_size("clearance", clearance, max(rule("diff_space"), rule("li_space")))
    well_gap = clear
    if well_gap < rule("nwell_ptap_space"):
        raise ValueError(f"clearance={clearance} is below the p-tap to n-well space")
    ring_width = rule("dnwell_nwell_inside") + rule("dnwell_nwell_outside")
    if ring_width < band + 2 * rule("nwell_ntap_enclosure"):
        raise ValueError(f"rail={rail} does not fit in the n-well ring")
    sketch = Sketch()
    ports = {}
    ports["VNEG"] = place_ring(sketch, layout, "ptap", inner_x, inner_y, clear, band)

    # deep n-well and its n-well ring
    hole = clear + band + well_gap
    deep = hole + rule("dnwell_nwell_inside")
    sketch.box("dnwell", -deep, -deep, inner_x + deep, inner_y + deep)
    well = hole + ring_width
    sketch.ring("nwell", -well, -well, inner_x + well, inner_y + well, ring_width)
    ports["VDD"] = place_ring(sketch, layout, "ntap", inner_x, inner_y, hole + (ring_width - band) // 2, band)

    ports["VSS"] = place_ring(sketch, layout, "ptap", inner_x, inner_y, well + well_gap, band)
    sketch.ports = {name: tech.Port(name, port.layer, port.box) for name, port in ports.items()}
    name = f"dnw_island_{tag(inner_width)}x{tag(inner_height)}_r{tag(rail)}_c{tag(clearance)}"
    return sketch.build(layout, name)


def pfet_well(layout, inner_width, inner_height, rail=0.34, clearance=0.3, tie=True):
    """An n-well for pfets, usable inside (0, 0, inner_width, inner_height).

    The n-well carries a closed n+ tap ring (port WELL) and is surrounded by
    a p+ substrate ring (port VSS). With tie set, one met1 band joins the two
    rings, for a well held at VSS. Devices placed in the usable box must not
    draw their own n-well.
    """
    inner_x = grid_size("inner_width", inner_width, rule("diff_space"))
    inner_y = grid_size("inner_height", inner_height, rule("diff_space"))
    band = grid_size("rail", rail, 0, step=10)
    clear = grid_size("clearance", clearance, max(rule("diff_space"), rule("li_space")))
    if clear < rule("nwell_ptap_space"):
        raise ValueError(f"clearance={clearance} is below the p-tap to n-well space")
    sketch = Sketch()
    ports = {}
    ports["WELL"] = place_ring(sketch, layout, "ntap", inner_x, inner_y, clear, band)

    well = clear + band + rule("nwell_ntap_enclosure")
    well += max(0, rule("nwell_width") - (min(inner_x, inner_y) + 2 * well)) // 2
    sketch.box("nwell", -well, -well, inner_x + well, inner_y + well)

    outer = well + clear
    ports["VSS"] = place_ring(sketch, layout, "ptap", inner_x, inner_y, outer, band)
    if tie:
        reach = outer + band // 2
        sketch.ring("met1", -reach, -reach, inner_x + reach, inner_y + reach, reach - clear - band // 2)
    sketch.ports = {name: tech.Port(name, port.layer, port.box) for name, port in ports.items()}
    name = f"pfet_well_{tag(inner_width)}x{tag(inner_height)}_r{tag(rail)}_c{tag(clearance)}" + ("_tie" if tie else "")
    return sketch.build(layout, name)
