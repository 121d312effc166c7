import klayout.db as db

from kulpumpsizer.layout import mim, mos, router, tech, wells
from kulpumpsizer.layout.tech import Port, snap

PORTS = ("VDD", "VSS", "VNEG", "TA", "TB", "SPA", "SPB", "SNA", "SNB")

DEVICE_GAP = 1.0  # between devices inside one well
PROBED = ("NA", "NB", "GPA", "GPB", "GNA", "GNB")
WELL_GAP = 1.0  # between the pfet well and the deep n-well island
DNWELL_NWELL_SPACE = 4.5
TRACK_WIDTH = 0.4
TRACK_PITCH = 1.0
STRAP_WIDTH = 0.5
LANDING = 0.2  # cut area of a single via stack
PIN_HEIGHT = 1.0


class Placed:
    """A block placed at an offset, with its ports in the parent's frame."""

    def __init__(self, parent, block, x, y):
        self.block = block
        self.x = snap(x)
        self.y = snap(y)
        parent.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(self.x, self.y)))

    def port(self, name):
        return self.block.ports[name].moved(self.x, self.y)

    def box(self):
        return self.block.cell.dbbox().moved(self.x, self.y)


def _landing(x, y):
    half = LANDING / 2
    return db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def _centre(port):
    centre = port.box.center()
    return snap(centre.x), snap(centre.y)


def _drop(cell, port, track_y):
    """Lift a device port to met3, run down to a met2 track and land on it."""
    px, py = _centre(port)
    if port.layer != "met3":
        router.stack(cell, port.layer, "met3", _landing(px, py))
    router.wire(cell, "met3", (px, py), (px, track_y), router.WIDTH["met3"])
    router.stack(cell, "met2", "met3", _landing(px, track_y))
    return px


def _clear_x(box, taken, clearance=1.0):
    """The x nearest the box's centre, at least `clearance` from every taken x."""
    centre = snap(box.center().x)
    step = 0.1
    for index in range(int(box.width() / step)):
        for x in (centre + index * step, centre - index * step):
            x = snap(x)
            if box.left + 0.5 <= x <= box.right - 0.5 and all(abs(x - other) >= clearance for other in taken):
                return x
    raise router.RouteError(f"no clear column over {box}")


def _layer_box(block, name):
    layout = block.cell.layout()
    region = db.Region(block.cell.begin_shapes_rec(tech.layer(layout, name)))
    if region.is_empty():
        raise router.RouteError(f"{block.cell.name} has no {name}")
    return region.bbox().to_dtype(layout.dbu)


def _device_row(layout, cell, design, x0, y0):
    """The pfet well and the deep n-well island side by side, bottom edge at y0."""
    switches = design["switches"]
    clamps = design["clamps"]

    def pair(entry, kind):
        return mos.mos_pair(layout, kind=kind, w=entry["w_um"], l=entry["l_um"],
                            fingers=entry["fingers"], well=False)

    groups = {
        "p": (pair(switches["MPA"], "pfet"), pair(clamps["MCPA"], "pfet")),
        "n": (pair(switches["MNA"], "nfet"), pair(clamps["MCNA"], "nfet")),
    }
    wells_made = {}
    for key, (main, clamp) in groups.items():
        main_box = main.cell.dbbox()
        clamp_box = clamp.cell.dbbox()
        width = snap(main_box.width() + DEVICE_GAP + clamp_box.width())
        height = snap(max(main_box.height(), clamp_box.height()))
        if key == "p":
            wells_made[key] = wells.pfet_well(layout, width, height)
        else:
            wells_made[key] = wells.deep_nwell_island(layout, width, height)

    # both wells share the bottom edge, and the deep n-well keeps 4.5 um from the pfet n-well (nwell.7)
    nwell_margin = wells_made["p"].cell.dbbox().right - _layer_box(wells_made["p"], "nwell").right
    dnwell_margin = _layer_box(wells_made["n"], "dnwell").left - wells_made["n"].cell.dbbox().left
    gap = snap(max(WELL_GAP, DNWELL_NWELL_SPACE - nwell_margin - dnwell_margin + 0.005))
    placed = {}
    x = x0
    for key in ("p", "n"):
        well = wells_made[key]
        frame = well.cell.dbbox()
        placed[key] = Placed(cell, well, x - frame.left, y0 - frame.bottom)
        x = snap(placed[key].box().right + gap)

    devices = {}
    for key, (main, clamp) in groups.items():
        well = placed[key]
        main_box = main.cell.dbbox()
        clamp_box = clamp.cell.dbbox()
        devices[key + "main"] = Placed(cell, main, well.x - main_box.left, well.y - main_box.bottom)
        devices[key + "clamp"] = Placed(
            cell, clamp, well.x + snap(main_box.width() + DEVICE_GAP) - clamp_box.left, well.y - clamp_box.bottom)

    # sources to the ring below them
    for key, ring in (("pmain", "WELL"), ("pclamp", "WELL"), ("nmain", "VNEG"), ("nclamp", "VNEG")):
        source = devices[key].port("S").box
        target = placed[key[0]].port(ring).box
        for left in (source.left, snap(source.right - 0.3)):
            router.rect(cell, "met1", db.DBox(left, target.bottom, snap(left + 0.3), source.top))

    # substrate rings joined
    left_ring = placed["p"].box()
    right_ring = placed["n"].box()
    bar = placed["p"].port("VSS").box
    router.rect(cell, "met1", db.DBox(snap(left_ring.right - 0.34), bar.bottom, snap(right_ring.left + 0.34), bar.top))
    return placed, devices


def negpump_core(layout, design):
    flying = design["flying"]
    name = "negpump_core"
    if layout.has_cell(name):
        raise ValueError("negpump_core is already drawn in this layout")
    cell = layout.create_cell(name)

    array = mim.flying_array(
        layout, unit=flying["unit_um"], rows=flying["rows"], columns=flying["columns"],
        gap=flying["gap_um"], dummy=flying["dummy_um"])
    caps = {key: mim.mim_cap(layout, size["w_um"], size["l_um"]) for key, size in design["coupling"].items()}

    # rows from the bottom: pins, coupling caps, gate tracks, devices, plate channels, flying array
    cap_bottom = PIN_HEIGHT + 2.0
    cap_top = snap(cap_bottom + max(cap.cell.dbbox().height() for cap in caps.values()))
    gate_nets = ("GPA", "GPB", "GNA", "GNB")
    tracks = {net: snap(cap_top + 3.5 + index * TRACK_PITCH) for index, net in enumerate(gate_nets)}
    device_bottom = snap(tracks[gate_nets[-1]] + 2.0)
    left_edge = snap(array.ports["TA"].box.right + 4.0)
    wells_placed, devices = _device_row(layout, cell, design, left_edge, device_bottom)
    device_top = snap(max(placed.box().top for placed in wells_placed.values()))
    channel_nb = snap(device_top + 2.0)
    channel_na = snap(device_top + 4.0)
    array_bottom = snap(device_top + 6.5)
    flying_array = Placed(cell, array, 0, array_bottom)

    # gate nets
    main_p, clamp_p = devices["pmain"], devices["pclamp"]
    main_n, clamp_n = devices["nmain"], devices["nclamp"]
    gate_ports = {
        "GPA": [main_p.port("GA"), clamp_p.port("DA"), clamp_p.port("GB")],
        "GPB": [main_p.port("GB"), clamp_p.port("DB"), clamp_p.port("GA")],
        "GNA": [main_n.port("GA"), clamp_n.port("DA"), clamp_n.port("GB")],
        "GNB": [main_n.port("GB"), clamp_n.port("DB"), clamp_n.port("GA")],
    }
    coupling_of = {"GPA": "CPA", "GPB": "CPB", "GNA": "CNA", "GNB": "CNB"}
    verticals = [snap(port.box.center().x) for ports in gate_ports.values() for port in ports]
    # the island's VNEG and VDD rings drop on met3 past the gate tracks
    for net in ("VNEG", "VDD"):
        ring = wells_placed["n"].port(net).box
        verticals.append(snap(ring.right - ring.height() / 2))
    # coupling caps in one row under the wells, each moved on until a column over it is clear of the gate drops
    placed_caps = {}
    cursor = snap(left_edge + 2.0)
    for key in ("CPA", "CPB", "CNA", "CNB"):
        frame = caps[key].cell.dbbox()
        top = caps[key].ports["TOP"].box
        for _ in range(40):
            try:
                _clear_x(top.moved(snap(cursor - frame.left), 0), verticals)
                break
            except router.RouteError:
                cursor = snap(cursor + 0.5)
        placed_caps[key] = Placed(cell, caps[key], cursor - frame.left, cap_bottom - frame.bottom)
        cursor = snap(placed_caps[key].box().right + 3.0)
    caps_right = cursor
    well_p = wells_placed["p"].box()

    for net, ports in gate_ports.items():
        track_y = tracks[net]
        xs = [_drop(cell, port, track_y) for port in ports]
        top = placed_caps[coupling_of[net]].port("TOP")
        cx = _clear_x(top.box, verticals)
        router.wire(cell, "met4", (cx, top.box.top - 0.5), (cx, track_y), 1.0)
        router.stack(cell, "met2", "met4", _landing(cx, track_y))
        xs.append(cx)
        router.wire(cell, "met2", (min(xs), track_y), (max(xs), track_y), TRACK_WIDTH)

    # flying plates: NA on met4 from the left trunk, NB on met3 from the right trunk
    na_trunk = flying_array.port("NA").box
    nb_trunk = flying_array.port("NB").box
    na_x = snap(na_trunk.center().x)
    nb_x = snap(nb_trunk.center().x)
    router.wire(cell, "met4", (na_x, na_trunk.bottom + 1.0), (na_x, channel_na), na_trunk.width())
    na_points = [main_p.port("DA"), main_n.port("DA")]
    na_xs = []
    for port in na_points:
        x = snap(port.box.left + 0.2)
        y = snap(port.box.center().y)
        router.stack(cell, "met1", "met4", _landing(x, y))
        router.wire(cell, "met4", (x, y), (x, channel_na), 1.0)
        na_xs.append(x)
    router.wire(cell, "met4", (na_x, channel_na), (max(na_xs), channel_na), 1.0)

    router.wire(cell, "met4", (nb_x, nb_trunk.bottom + 1.0), (nb_x, channel_nb), nb_trunk.width())
    router.stack(cell, "met3", "met4", db.DBox(nb_trunk.left + 0.5, channel_nb - 0.4, nb_trunk.right - 0.5, channel_nb + 0.4))
    nb_xs = []
    for port in (main_p.port("DB"), main_n.port("DB")):
        x, y = _centre(port)
        router.stack(cell, "met2", "met3", _landing(x, y))
        router.wire(cell, "met3", (x, y), (x, channel_nb), 1.0)
        nb_xs.append(x)
    router.wire(cell, "met3", (min(nb_xs), channel_nb), (nb_x, channel_nb), 1.0)

    # pins on the bottom edge
    pins = {}

    def pin(net, metal, x, y_from, pin_width):
        half = pin_width / 2
        router.rect(cell, metal, db.DBox(snap(x - half), 0, snap(x + half), snap(y_from + half)))
        pins[net] = Port(net, metal, db.DBox(snap(x - half), 0, snap(x + half), PIN_HEIGHT))
        tech.label(cell, metal, net, x, PIN_HEIGHT / 2)

    ta = flying_array.port("TA").box
    tb = flying_array.port("TB").box
    pin("TA", "met2", snap(ta.center().x), ta.bottom + 1.0, ta.width())
    pin("TB", "met2", snap(tb.center().x), tb.bottom + 1.0, tb.width())
    for key, net in (("CPA", "SPA"), ("CPB", "SPB"), ("CNA", "SNA"), ("CNB", "SNB")):
        bottom = placed_caps[key].port("BOT").box
        pin(net, "met3", snap(bottom.center().x), bottom.bottom + 0.5, 1.0)

    vss_ring = wells_placed["p"].port("VSS").box
    pin("VSS", "met1", snap(vss_ring.left + 0.4), vss_ring.top - 0.1, 0.6)

    # inner rings of the island jog right under the tracks, clear of the caps
    # capm keeps 1.34 um from unrelated met3 (capm.11), and cap_top is the plate's edge
    jogs = {"VNEG": (snap(cap_top + 1.6), caps_right), "VDD": (snap(cap_top + 2.4), snap(caps_right + 2.0))}
    for net in ("VNEG", "VDD"):
        ring = wells_placed["n"].port(net).box
        x = snap(ring.right - ring.height() / 2)
        y = snap(ring.center().y)
        jog_y, pin_x = jogs[net]
        router.stack(cell, "met1", "met3", _landing(x, y))
        router.wire(cell, "met3", (x, y), (x, jog_y), 0.4)
        router.wire(cell, "met3", (x, jog_y), (pin_x, jog_y), 0.4)
        pin(net, "met3", pin_x, jog_y, 0.6)

    # array dummy ring to the substrate ring
    array_vss = flying_array.port("VSS").box
    vss_top_x = snap(well_p.left + 1.0)
    tab_y = snap(array_vss.bottom - 0.7)
    router.rect(cell, "met3", db.DBox(snap(vss_top_x - 0.3), snap(array_vss.bottom - 1.2), snap(vss_top_x + 0.3), snap(array_vss.bottom + 0.2)))
    router.stack(cell, "met2", "met3", _landing(vss_top_x, tab_y))
    top_ring_y = snap(well_p.top - 0.17)
    router.wire(cell, "met2", (vss_top_x, tab_y), (vss_top_x, top_ring_y), 0.5)
    router.stack(cell, "met1", "met2", _landing(vss_top_x, top_ring_y))

    # connectivity of every net before handing the cell on
    nets = {
        "NA": [flying_array.port("NA")] + na_points,
        "NB": [flying_array.port("NB"), main_p.port("DB"), main_n.port("DB")],
        "TA": [flying_array.port("TA"), pins["TA"]],
        "TB": [flying_array.port("TB"), pins["TB"]],
        "VSS": [pins["VSS"], flying_array.port("VSS"), wells_placed["n"].port("VSS"), main_p.port("S")],
        "VNEG": [pins["VNEG"], main_n.port("S"), clamp_n.port("S")],
        "VDD": [pins["VDD"], wells_placed["n"].port("VDD")],
    }
    for net, ports in gate_ports.items():
        nets[net] = ports + [placed_caps[coupling_of[net]].port("TOP")]
    for key, net in (("CPA", "SPA"), ("CPB", "SPB"), ("CNA", "SNA"), ("CNB", "SNB")):
        nets[net] = [pins[net], placed_caps[key].port("BOT")]
    router.check(cell, nets)

    # probed inner nets keep their names in an extraction that can't be matched to the schematic
    for net in PROBED:
        piece = nets[net][0]
        tech.label(cell, piece.layer, net, piece.box.center().x, piece.box.center().y)

    return tech.Block(cell, {net: pins[net] for net in PORTS})
