import klayout.db as db

from kulpumpsizer.layout import tech

KINDS = ("nfet", "pfet")


def nm(value):
    return int(round(value * 1000))


def rule(name):
    return nm(tech.RULES[name])


def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


class Sketch:
    """Shapes, child placements and ports of one cell, in integer nanometres."""

    def __init__(self):
        self.shapes = []
        self.children = []
        self.ports = {}

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box {left} {bottom} {right} {top}")
        self.shapes.append((layer, db.Box(left, bottom, right, top)))

    def ring(self, layer, left, bottom, right, top, width):
        self.box(layer, left, bottom, right, bottom + width)
        self.box(layer, left, top - width, right, top)
        self.box(layer, left, bottom + width, left + width, top - width)
        self.box(layer, right - width, bottom + width, right, top - width)

    def place(self, block, dx, dy):
        self.children.append((block, dx, dy))

    def port(self, name, layer, left, bottom, right, top):
        self.ports[name] = tech.Port(name, layer, db.DBox(left / 1000, bottom / 1000, right / 1000, top / 1000))

    def bbox(self, layers=None):
        result = db.Box()
        for layer, shape in self.shapes:
            if layers is None or layer in layers:
                result += shape
        return result

    def build(self, layout, name):
        """Draw the cell once for each layout and return its Block."""
        if layout.has_cell(name):
            return tech.Block(layout.cell(name), dict(self.ports))
        if layout.dbu != tech.DBU:
            raise ValueError(f"layout dbu {layout.dbu} is not {tech.DBU}")
        cell = layout.create_cell(name)
        regions = {}
        for layer, shape in self.shapes:
            regions.setdefault(layer, db.Region()).insert(shape)
        for layer in sorted(regions):
            cell.shapes(tech.layer(layout, layer)).insert(regions[layer].merged())
        for block, dx, dy in self.children:
            cell.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(dx, dy)))
        return tech.Block(cell, dict(self.ports))


def row(start, stop, size, space):
    """Centred positions of as many cuts of one size as fit in [start, stop]."""
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) // 2
    first -= first % 5
    return [first + index * (size + space) for index in range(count)]


def check_size(kind, w, l, fingers, even=False):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, not {kind!r}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"fingers must be a positive integer, not {fingers!r}")
    if even and fingers % 2:
        raise ValueError(f"a pair needs an even number of fingers, not {fingers}")
    if not w > 0 or not l > 0:
        raise ValueError(f"w and l must be positive, not w={w} l={l}")
    total = nm(w)
    length = nm(l)
    if abs(total - w * 1000) > 1e-6 or total % 5 or length % 5 or abs(length - l * 1000) > 1e-6:
        raise ValueError(f"w={w} and l={l} must lie on the 0.005 um grid")
    if total % fingers or (total // fingers) % 5:
        raise ValueError(f"w={w} does not split into {fingers} fingers on the 0.005 um grid")
    finger = total // fingers
    if finger < rule("fet_width"):
        raise ValueError(f"finger width {finger / 1000} um is below {tech.RULES['fet_width']} um")
    if length < rule("fet_length"):
        raise ValueError(f"l={l} is below {tech.RULES['fet_length']} um")
    return finger, length


def diffusion(finger, owners):
    """Source and drain area and perimeter of one finger of each owner, in um2 and um.

    Columns lie as draw_fingers draws them. A column shared by two gates is
    split evenly between them and its perimeter includes the gate edges, as
    Magic's extraction books it. Each owner gets the mean of its fingers.
    """
    if not owners or not finger > 0:
        raise ValueError(f"diffusion needs gates and a positive finger width, not {owners!r} and {finger!r}")
    inner = 2 * tech.RULES["licon_gate_space"] + tech.RULES["licon"]
    end = tech.RULES["diff_licon_enclosure_end"] + tech.RULES["licon"] + tech.RULES["licon_gate_space"]
    columns = len(owners) + 1
    widths = [end if index in (0, columns - 1) else inner for index in range(columns)]
    sharing = [1 if index in (0, columns - 1) else 2 for index in range(columns)]
    totals = {}
    for gate, owner in enumerate(owners):
        entry = totals.setdefault(owner, {"fingers": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        entry["fingers"] += 1
        for index in (gate, gate + 1):
            side = "d" if index % 2 else "s"
            entry["a" + side] += finger * widths[index] / sharing[index]
            entry["p" + side] += 2 * (finger + widths[index]) / sharing[index]
    return {
        owner: {key: entry[key] / entry["fingers"] for key in ("ad", "as", "pd", "ps")}
        for owner, entry in totals.items()
    }


def draw_fingers(kind, finger, length, owners, well):
    """Draw a row of gates; owners gives 'A' or 'B' for each gate.

    Even columns are sources and odd columns drains. A gates are joined
    above the diffusion and B gates below it. A drains are collected on
    met1 above, B drains on met2 above, sources on met1 below.
    """
    sketch = Sketch()
    licon = rule("licon")
    mcon = rule("mcon")
    via = rule("via")
    contact_gate = rule("licon_gate_space")
    diff_end = rule("diff_licon_enclosure_end")
    # one more grid step on the li ends, so a single-contact column clears li.6 (0.0561 um2) instead of meeting it
    li_end = rule("li_licon_enclosure_end") + 5
    column = rule("via") + 2 * rule("met1_via_enclosure")
    met1_space = rule("met1_space")
    pitch = length + 2 * contact_gate + licon
    gates = len(owners)
    columns = gates + 1
    centres = [diff_end + licon // 2 + index * pitch for index in range(columns)]
    diff_right = centres[-1] + licon // 2 + diff_end

    # diffusion and implant
    sketch.box("diff", 0, 0, diff_right, finger)
    implant = rule("implant_enclosure")
    sketch.box("nsdm" if kind == "nfet" else "psdm", -implant, -implant, diff_right + implant, finger + implant)

    # source and drain contacts
    licons = row(diff_end, finger - diff_end, licon, rule("licon_space"))
    if not licons:
        raise ValueError(f"finger width {finger / 1000} um holds no contact")
    li_bottom = licons[0] - li_end
    li_top = licons[-1] + licon + li_end
    mcons = row(li_bottom, li_top, mcon, rule("mcon_space"))
    metal_end = rule("met1_mcon_enclosure_end")
    tops = []
    bottoms = []
    for centre in centres:
        left = centre - licon // 2
        for y in licons:
            sketch.box("licon", left, y, left + licon, y + licon)
        sketch.box("li", left, li_bottom, left + licon, li_top)
        for y in mcons:
            sketch.box("mcon", left, y, left + mcon, y + mcon)
        bottoms.append(mcons[0] - metal_end)
        tops.append(max(mcons[-1] + mcon + metal_end, bottoms[-1] + 2 * rule("met1_via_enclosure_end") + via))

    # gates and their bars
    has_b = "B" in owners
    endcap = rule("poly_endcap")
    poly_contact_space = rule("poly_licon_pdiff_space" if kind == "pfet" else "poly_licon_diff_space")
    bar_end = rule("poly_licon_enclosure_end")
    bar_height = licon + 2 * bar_end
    single_gap = max(poly_contact_space - bar_end, li_top - finger + rule("li_space") - bar_end)
    gap = endcap + rule("poly_space") if has_b else single_gap
    gap = -(-gap // 5) * 5
    bars = {"A": (finger + gap, finger + gap + bar_height)}
    if has_b:
        bars["B"] = (-endcap - rule("poly_space") - bar_height, -endcap - rule("poly_space"))
    gate_left = [centres[index] + licon // 2 + contact_gate for index in range(gates)]
    for index, owner in enumerate(owners):
        x = gate_left[index]
        bottom, top = -endcap, finger + endcap
        if owner == "A":
            top = bars["A"][0]
        else:
            bottom = bars["B"][1]
        sketch.box("poly", x, bottom, x + length, top)

    pad_mcons = 2
    pad_width = pad_mcons * mcon + (pad_mcons - 1) * rule("mcon_space") + 2 * metal_end
    for owner, (bar_bottom, bar_top) in bars.items():
        indices = [index for index, name in enumerate(owners) if name == owner]
        cuts = [gate_left[index] + length // 2 - licon // 2 for index in indices]
        cuts = [x - x % 5 for x in cuts]
        enclosure = rule("poly_licon_enclosure")
        left = min(gate_left[indices[0]], cuts[0] - enclosure)
        right = max(gate_left[indices[-1]] + length, cuts[-1] + licon + enclosure)
        sketch.box("poly", left, bar_bottom, right, bar_top)
        cut_bottom = bar_bottom + bar_end
        for x in cuts:
            sketch.box("licon", x, cut_bottom, x + licon, cut_bottom + licon)
        npc = rule("npc_licon_enclosure")
        sketch.box("npc", cuts[0] - npc, cut_bottom - npc, cuts[-1] + licon + npc, cut_bottom + licon + npc)

        # gate pad, A on the left end and B on the right end
        pad_bottom = cut_bottom - (column - licon) // 2
        pad_top = pad_bottom + column
        if owner == "A":
            pad_right = centres[0] - column // 2 - met1_space
            pad_left = pad_right - pad_width
            li_left, li_right = pad_left + metal_end, cuts[-1] + licon + li_end
        else:
            pad_left = centres[-1] + column // 2 + met1_space
            pad_right = pad_left + pad_width
            li_left, li_right = cuts[0] - li_end, pad_right - metal_end
        sketch.box("li", li_left, cut_bottom, li_right, cut_bottom + licon)
        for index in range(pad_mcons):
            x = pad_left + metal_end + index * (mcon + rule("mcon_space"))
            sketch.box("mcon", x, cut_bottom, x + mcon, cut_bottom + licon)
        sketch.box("met1", pad_left, pad_bottom, pad_right, pad_top)
        sketch.port("G" + owner, "met1", pad_left, pad_bottom, pad_right, pad_top)

    # source and drain straps
    strap = nm(0.3)
    drains = {"A": [], "B": []}
    sources = list(range(0, columns, 2))
    for index in range(1, columns, 2):
        drains[owners[index - 1]].append(index)
    others = [tops[index] for index in range(columns) if index not in drains["A"]]
    a_bottom = max(max(others) + met1_space, bars["A"][1])
    a_top = a_bottom + strap
    b_bottom = a_top + met1_space
    b_top = b_bottom + strap
    s_top = min(bottoms[index] for index in range(1, columns, 2)) - met1_space
    s_bottom = s_top - strap

    half = column // 2
    for index in sources:
        sketch.box("met1", centres[index] - half, s_bottom, centres[index] + half, tops[index])
    sketch.box("met1", centres[sources[0]] - half, s_bottom, centres[sources[-1]] + half, s_top)
    sketch.port("S", "met1", centres[sources[0]] - half, s_bottom, centres[sources[-1]] + half, s_top)
    if drains["A"]:
        for index in drains["A"]:
            sketch.box("met1", centres[index] - half, bottoms[index], centres[index] + half, a_top)
        left, right = centres[drains["A"][0]] - half, centres[drains["A"][-1]] + half
        sketch.box("met1", left, a_bottom, right, a_top)
        sketch.port("DA", "met1", left, a_bottom, right, a_top)
    if drains["B"]:
        via_end = rule("met1_via_enclosure_end")
        for index in drains["B"]:
            x = centres[index]
            sketch.box("met1", x - half, bottoms[index], x + half, tops[index])
            via_top = tops[index] - via_end
            sketch.box("via", x - via // 2, via_top - via, x + via // 2, via_top)
            sketch.box("met2", x - half, via_top - via - rule("met2_via_enclosure_end"), x + half, b_top)
        left, right = centres[drains["B"][0]] - half, centres[drains["B"][-1]] + half
        sketch.box("met2", left, b_bottom, right, b_top)
        sketch.port("DB", "met2", left, b_bottom, right, b_top)

    if well and kind == "pfet":
        grow = rule("nwell_pdiff_enclosure")
        body = sketch.bbox(["diff"]).enlarged(grow, grow)
        short = max(0, rule("nwell_width") - body.height())
        body = body.enlarged(0, -(-short // 10) * 5)
        sketch.box("nwell", body.left, body.bottom, body.right, body.top)
    return sketch


def mos(layout, kind="nfet", w=1.0, l=0.15, fingers=1, well=True):
    """One multi-finger transistor with ports G, S and D on met1.

    The n-well of a pfet is drawn unless well is False, for devices that
    share a well drawn by the caller.
    """
    finger, length = check_size(kind, w, l, fingers)
    well = bool(well) and kind == "pfet"
    sketch = draw_fingers(kind, finger, length, ["A"] * fingers, well)
    sketch.ports["G"] = tech.Port("G", "met1", sketch.ports.pop("GA").box)
    sketch.ports["D"] = tech.Port("D", "met1", sketch.ports.pop("DA").box)
    name = f"{kind}_w{tag(w)}_l{tag(l)}_f{fingers}" + ("_nw" if well else "")
    return sketch.build(layout, name)


def abba(groups):
    """Order of two-finger groups, A B B A repeated; common centroid when groups is a multiple of 4."""
    return ["ABBA"[index % 4] for index in range(groups)]


def mos_pair(layout, kind="nfet", w=1.0, l=0.15, fingers=2, well=True):
    """Two devices A and B of w and fingers each, interdigitated with a shared source.

    Fingers come in groups of two around a drain column, so fingers must be
    even. Ports: GA, GB, DA and S on met1, DB on met2.
    """
    finger, length = check_size(kind, w, l, fingers, even=True)
    well = bool(well) and kind == "pfet"
    owners = [owner for owner in abba(fingers) for _ in range(2)]
    sketch = draw_fingers(kind, finger, length, owners, well)
    name = f"{kind}_pair_w{tag(w)}_l{tag(l)}_f{fingers}" + ("_nw" if well else "")
    return sketch.build(layout, name)
