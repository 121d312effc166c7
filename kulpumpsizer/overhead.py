"""Supply current of the oscillator and the phase generator, measured per unit on extracted cells.

The phase generator is drawn with its last plate stage at two widths and clocked by an ideal
source with known loads on its outputs. Its current is split into a static part, measured with
the clock stopped, a charge per period of the fixed logic and a charge per period per um of
the last plate stage's pfet width (the nfets are half as wide). The oscillator is drawn at two
resistor lengths and its running current is measured at each.
"""

import concurrent.futures
import csv
import dataclasses
import hashlib
import io
import os
import pathlib
import shutil
import subprocess

from kulpumpsizer import characterise, design as design_file, devices, netlist, oscillator, phases

GENERATOR = "python3 -m kulpumpsizer overhead"
RUNS = pathlib.Path("build/overhead")

SUPPLIES = (1.62, 1.8, 1.95)
# last plate stage (nfet, pfet) in um, and oscillator resistor lengths, each pair spans the measured range
PLATES = tuple((phases.PLATE_RATIO * width, width) for width in phases.PLATE_WIDTHS)
LENGTHS = (4.0, 8.0)

CLOCK_HZ = 4e6
CLOCK_START = 300e-9
STATIC_FROM = 150e-9
# periods before the window: two for the synchroniser, one idle and one precharge half, one more to settle
SETTLE_PERIODS = 5
PERIODS = 4
EDGE = 0.2e-9
# known loads, subtracted as C VDD per period: each plate rises once a period, and so does each shifter input
PLATE_LOAD_F = 0.5e-12
SHIFTER_LOAD_F = 0.1e-12
SHIFTERS = ("SPA", "SPB", "SNA", "SNB")

OSC_SETTLE = 3
OSC_PERIODS = 8
OSC_STOP = 6e-6
MINUTES = 20


class OverheadError(RuntimeError):
    """A variant that could not be drawn, extracted or simulated."""


@dataclasses.dataclass(frozen=True)
class Variant:
    cell: str
    size: float
    folder: pathlib.Path

    @property
    def netlist(self):
        return self.folder / "extracted" / f"{self.cell}.spice"


def _config(variant, ports):
    return "\n".join([
        'kind = "analog"', 'kit = "sky130"', "",
        "[library]", f'cells = ["{variant.cell}"]',
        f'layout = "{variant.folder}/gds/{{cell}}.gds"', f'schematic = "{variant.folder}/cells/{{cell}}.spice"', "",
        "[[cell]]", f'name = "{variant.cell}"', f'ports = "{" ".join(ports)}"', 'parasitics = "rc"', "",
    ])


def draw(variant, devices_list, ports):
    """Netlist, layout and extraction of one variant in its own folder."""
    from kulpumpsizer.layout import build, tech

    for sub in ("cells", "gds", "extracted"):
        (variant.folder / sub).mkdir(parents=True, exist_ok=True)
    source = f"{GENERATOR}, {variant.cell} at {variant.size:g} um"
    (variant.folder / "cells" / f"{variant.cell}.spice").write_text(
        netlist._flat(variant.cell, ports, devices_list, source))
    layout = tech.new_layout()
    # drawn by the same code as the macro's own cell
    (build.phases_cell if variant.cell == "negpump_phases" else build.osc_cell)(layout, devices_list)
    options = tech.db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(variant.folder / "gds" / f"{variant.cell}.gds"), options)

    config = variant.folder / "signoff.toml"
    config.write_text(_config(variant, ports))
    done = subprocess.run(["signoff", "extract", str(config), variant.cell], capture_output=True, text=True)
    (variant.folder / "extract.log").write_text(done.stdout + done.stderr)
    written = pathlib.Path("build/extracted") / f"{variant.cell}.spice"
    if done.returncode != 0 or not written.is_file():
        raise OverheadError(f"signoff extract failed on {variant.cell} at {variant.size:g} um "
                            f"(log in {variant.folder / 'extract.log'})")
    # signoff writes the shared build/extracted folder, so the variant's copy is moved aside at once
    shutil.move(written, variant.netlist)


def _circuits():
    yield from (("negpump_phases", phases.PORTS, phases.circuit(plate)) for plate in PLATES)
    yield from (("negpump_osc", oscillator.PORTS, oscillator.circuit(length)) for length in LENGTHS)


def circuits_digest():
    """Digest of the variants' schematic netlists, so that a table measured on other circuits is refused.

    A change of the layout alone does not change it.
    """
    digest = hashlib.sha256()
    for cell, ports, devices_list in _circuits():
        digest.update(netlist._flat(cell, ports, devices_list, "").encode())
    return digest.hexdigest()[:16]


def variants(root=RUNS):
    found = [Variant("negpump_phases", plate[1], root / f"phases_{plate[1]:g}") for plate in PLATES]
    found += [Variant("negpump_osc", length, root / f"osc_{length:g}") for length in LENGTHS]
    return found


def build_variants(root=RUNS):
    built = []
    for variant in variants(root):
        if variant.cell == "negpump_phases":
            plate = next(plate for plate in PLATES if plate[1] == variant.size)
            draw(variant, phases.circuit(plate), phases.PORTS)
        else:
            draw(variant, oscillator.circuit(variant.size), oscillator.PORTS)
        built.append(variant)
    return built


def phases_deck(corner, models, vdd, variant):
    period = 1 / CLOCK_HZ
    start = CLOCK_START + SETTLE_PERIODS * period
    stop = start + PERIODS * period
    loads = [f"c{net.lower()} {net.lower()} 0 {SHIFTER_LOAD_F:g}" for net in SHIFTERS]
    body = [
        f'.include "{variant.netlist.resolve()}"',
        f"vlogic vdd_logic 0 {vdd:g}",
        f"vplate vdd_plate 0 {vdd:g}",
        f"vclk clk 0 pulse(0 {vdd:g} {CLOCK_START:g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})",
        f"ven en 0 {vdd:g}",
        "vrail vsr 0 0",
        f"vhold hold 0 {vdd:g}",
        "xphases vdd_logic 0 clk en ta tb spa spb sna snb keep vsr hold vdd_plate negpump_phases",
        f"cta ta 0 {PLATE_LOAD_F:g}",
        f"ctb tb 0 {PLATE_LOAD_F:g}",
        *loads,
        f".ic v(xphases.POR_HOLD)={vdd:g}",
        *[f".ic v(xphases.{name}_MASTER)=0 v(xphases.{name}_SLAVE)={vdd:g}" for name in ("SYNC1", "SYNC2", "RUNA", "RUNB")],
        ".options klu",
    ]
    control = [
        f"tran 1n {stop:g} 0 0.5n",
        f"meas tran static_logic avg i(vlogic) from={STATIC_FROM:g} to={CLOCK_START:g}",
        f"meas tran static_plate avg i(vplate) from={STATIC_FROM:g} to={CLOCK_START:g}",
        f"meas tran run_logic avg i(vlogic) from={start:g} to={stop:g}",
        f"meas tran run_plate avg i(vplate) from={start:g} to={stop:g}",
        f"meas tran ta_low min v(ta) from={start:g} to={stop:g}",
        f"meas tran ta_high max v(ta) from={start:g} to={stop:g}",
    ]
    title = f"negpump_phases at {corner.name}, {vdd:g} V, plate stage {variant.size:g} um, clocked at {CLOCK_HZ / 1e6:g} MHz"
    names = ("static_logic", "static_plate", "run_logic", "run_plate", "ta_low", "ta_high")
    return characterise._deck(title, models, corner, body, control), names


def osc_deck(corner, models, vdd, variant):
    body = [
        f'.include "{variant.netlist.resolve()}"',
        f"vsupply vdd 0 {vdd:g}",
        f"ven en 0 pwl(0 0 20n {vdd:g})",
        "vkeep keep 0 0",
        "xosc vdd 0 en keep clk negpump_osc",
    ]
    half = vdd / 2
    control = [
        f"tran 1n {OSC_STOP:g}",
        f"meas tran first when v(clk)={half:g} rise={OSC_SETTLE}",
        f"meas tran last when v(clk)={half:g} rise={OSC_SETTLE + OSC_PERIODS}",
        "meas tran run avg i(vsupply) from=$&first to=$&last",
    ]
    title = f"negpump_osc at {corner.name}, {vdd:g} V, resistor {variant.size:g} um"
    return characterise._deck(title, models, corner, body, control), ("first", "last", "run")


def _run(name, folder, deck, names):
    run = characterise.Run(name, deck, names, lambda values: values)
    try:
        return characterise.simulate(run, folder)
    except characterise.CharacteriseError as error:
        raise OverheadError(str(error)) from None


def _row(corner, quantity, device, value, vdd, l_um=None, source=""):
    return {"corner": corner, "quantity": quantity, "device": device, "l_um": l_um, "bias_v": vdd,
            "value": value, "unit": devices.QUANTITIES[quantity], "source": source}


def reduce(corner, vdd, measured):
    """Table rows of one corner and supply from the runs of both plate widths and both lengths.

    measured maps ("negpump_phases", pfet width) and ("negpump_osc", length) to the printed values.
    """
    rows = []
    totals = {}
    statics = []
    for (cell, size), values in sorted(measured.items()):
        if cell == "negpump_osc":
            period = (values["last"] - values["first"]) / OSC_PERIODS
            if not period > 0:
                raise OverheadError(f"negpump_osc at {corner}, {vdd:g} V, {size:g} um: no steady clock")
            rows.append(_row(corner, "osc_supply_a", devices.OSC, _positive(-values["run"], cell, corner), vdd, size,
                             source=f"osc_{size:g}"))
            continue
        if values["ta_high"] < 0.9 * vdd or values["ta_low"] > 0.1 * vdd:
            raise OverheadError(f"negpump_phases at {corner}, {vdd:g} V, {size:g} um: TA swings only "
                                f"{values['ta_low']:.3f} to {values['ta_high']:.3f} V, so the phases do not run")
        static = -(values["static_logic"] + values["static_plate"])
        running = -(values["run_logic"] + values["run_plate"])
        known = (2 * PLATE_LOAD_F + len(SHIFTERS) * SHIFTER_LOAD_F) * vdd
        totals[size] = (running - static) / CLOCK_HZ - known
        statics.append(static)
    if len(totals) != 2:
        raise OverheadError(f"{corner}, {vdd:g} V: {len(totals)} plate widths measured, two are needed")
    (narrow, narrow_charge), (wide, wide_charge) = sorted(totals.items())
    per_um = (wide_charge - narrow_charge) / (wide - narrow)
    fixed = narrow_charge - per_um * narrow
    device = "negpump_phases"
    rows.append(_row(corner, "logic_static_a", device, _positive(min(statics), "static current", corner), vdd,
                     source="phases_static"))
    rows.append(_row(corner, "logic_charge_c", device, _positive(fixed, "logic charge", corner), vdd,
                     source="phases_two_widths"))
    rows.append(_row(corner, "plate_charge_c_per_um", device, _positive(per_um, "plate charge", corner), vdd,
                     source="phases_two_widths"))
    return rows


def _positive(value, what, corner):
    if not value > 0:
        raise OverheadError(f"{corner}: {what} is {value:g}, where a positive figure is expected")
    return value


def measure_all(limits, kit, root=RUNS, jobs=None):
    built = {(variant.cell, variant.size): variant for variant in variants(root)}
    missing = [str(variant.netlist) for variant in built.values() if not variant.netlist.is_file()]
    if missing:
        raise OverheadError(f"no extracted variant {missing[0]}; draw the variants first")
    jobs = jobs or os.cpu_count()
    tasks = {}
    for corner in characterise.corners(limits):
        models = characterise.model_lines(corner, kit)
        for vdd in SUPPLIES:
            for key, variant in built.items():
                build = phases_deck if variant.cell == "negpump_phases" else osc_deck
                deck, names = build(corner, models, vdd, variant)
                name = f"{corner.name}_{vdd:g}_{variant.folder.name}"
                tasks[(corner.name, vdd, key)] = (name, root / "runs" / name, deck, names)

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_run, *task): key for key, task in tasks.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except OverheadError as error:
                failures.append(str(error))
    if failures:
        failures.sort()
        raise OverheadError(f"{failures[0]}" + (f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""))

    rows = []
    for corner in characterise.corners(limits):
        for vdd in SUPPLIES:
            measured = {key: results[(corner.name, vdd, key)] for key in built}
            rows += reduce(corner.name, vdd, measured)
    narrow, wide = sorted(plate[1] for plate in PLATES)
    rows.append(_row(devices.EXTRACTED, "plate_min_um", "negpump_phases", narrow, None, source="phases_two_widths"))
    rows.append(_row(devices.EXTRACTED, "plate_max_um", "negpump_phases", wide, None, source="phases_two_widths"))
    return rows


def table_text(rows, sources):
    buffer = io.StringIO()
    buffer.write(f"# written by {GENERATOR} from {', '.join(sources)}; do not edit\n")
    buffer.write(f"{characterise.CIRCUITS_LINE}{circuits_digest()}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(devices.COLUMNS)
    for row in rows:
        writer.writerow([row["corner"], row["quantity"], row["device"], characterise._text(row["l_um"]),
                         characterise._text(row["bias_v"]), characterise._text(row["value"], 5), row["unit"],
                         row["source"]])
    return buffer.getvalue()


def write(limits, design_path, out, draw_variants=True, jobs=None):
    chosen = design_file.load(design_path)
    kit = design_file.kit_path(chosen["kit"])
    if not shutil.which("ngspice") or not shutil.which("signoff"):
        raise OverheadError("ngspice and signoff must be on PATH")
    if draw_variants:
        build_variants()
    rows = measure_all(limits, kit, jobs=jobs)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table_text(rows, (str(limits), "kulpumpsizer/phases.py", "kulpumpsizer/oscillator.py")))
    return out

