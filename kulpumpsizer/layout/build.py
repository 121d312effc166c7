import pathlib

from kulpumpsizer import design as design_file, netlist, oscillator, phases
from kulpumpsizer.layout import core, rows, tech

GENERATOR = "python3 -m kulpumpsizer layout"


def osc_cell(layout, devices):
    return rows.block(layout, "negpump_osc", devices, list(oscillator.PORTS))


# channel lines of the supplies that run the length of the phase generator, so that the far
# plate driver sees tens of ohms and not the 180 ohm of one track
WIDE = {"VDDP": 4, "VSR": 4}


def phases_cell(layout, devices):
    """negpump_phases as its blocks (phases.BLOCKS), each in two rows with its own channel, joined.

    The blocks are drawn twice, the second time all as tall as the tallest, so that their supply
    rails meet and VDD runs along the top of the whole cell.
    """
    found = phases.blocks(devices)
    trial = tech.new_layout()
    height = max(rows.block(trial, name, members, ports, order=phases.placement(members)).cell.dbbox().height()
                 for name, members, ports in found)
    drawn = [rows.block(layout, f"negpump_phases_{name}", members, ports, order=phases.placement(members),
                        height=height)
             for name, members, ports in found]
    return rows.join(layout, "negpump_phases", drawn, list(phases.PORTS), wide=WIDE)


def osc(layout, design):
    settings = design["oscillator"]
    return osc_cell(layout, oscillator.circuit(settings["resistor_l_um"], settings["stages"]))


def phase_generator(layout, design):
    return phases_cell(layout, phases.circuit(netlist.plate_widths(design)))


def _gate(name):
    ports, build = phases.GATES[name]
    return lambda layout, design: rows.block(layout, name, build(), list(ports))


def draw(design):
    """Every cell of the macro drawn so far, each in a layout of its own."""
    drawn = {}
    generators = [("negpump_core", core.negpump_core), ("negpump_osc", osc), ("negpump_phases", phase_generator)]
    generators += [(name, _gate(name)) for name in phases.GATES]
    for name, generator in generators:
        layout = tech.new_layout()
        drawn[name] = (layout, generator(layout, design))
    return drawn


def write_all(design_path, out_dir):
    """Write one GDS for each cell, or nothing when the design or kit can't be used."""
    design = design_file.load(design_path)
    design_file.kit_path(design["kit"])
    drawn = draw(design)

    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, (layout, block) in drawn.items():
        target = out_dir / f"{name}.gds"
        partial = out_dir / f"{name}.gds.partial"
        options = tech.db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(str(partial), options)
        partial.replace(target)
        written.append(target)
    return written
