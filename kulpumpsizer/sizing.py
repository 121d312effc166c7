import dataclasses
import itertools
import json
import math
import pathlib
import tomllib

from kulpumpsizer import area, design as design_file, model, oscillator, phases
from kulpumpsizer.devices import DeviceError, Devices

GENERATOR = "python3 -m kulpumpsizer size"

# rows of the specification the sizer answers, with what it takes from each
ROWS = ("vout", "ripple", "efficiency", "iq", "area", "vout_20ua")

# margins kept on every binding row
MARGIN = {
    "vout_v": 0.03,
    "ripple": 0.10,
    "efficiency_pct": 3.0,
    "iq": 0.15,
    "area": 0.05,
    "dropout": 1.25,
}

# the plan's input spread and oscillator budget, before the oscillator predicted its own: 2 MHz at the
# slow corners and 4.5 MHz at the fast ones for 3.5 MHz, each at its own supply and falling as 1/VDD at the other
PLAN_OSCILLATOR_A = 0.5e-6
PLAN_SPREAD = {"tt": 1.0, "ss_cold": 2.0 / 3.5, "ss_hot": 2.0 / 3.5, "ff_cold": 4.5 / 3.5, "ff_hot": 4.5 / 3.5}

# first-cut drivers (benches/study/core_drivers.sp): plate chain 1/2, 2/4, 10/20 um and
# shifter pair 0.42/0.84, 1/2 um, every stage at L 0.3 um
PLATE_STAGES = ((1.0, 2.0), (2.0, 4.0), (10.0, 20.0))
SHIFTER_STAGES = ((0.42, 0.84), (1.0, 2.0))

# soft-start offset, the least of its 0.20 to 0.28 V window
OFFSET_V = 0.20

# switch-gate dead time in each half period, both edges together
DEAD_S = 20e-9

# the plan's budget of the phase generator, 1 uA at tt and 3.5 MHz switched with the clock, used
# only with the plan's spread; the built blocks are measured (design/overhead.csv)
LOGIC_CAP_F = 1.0e-6 / (1.8 * 3.5e6)

# the plan's clock window, every corner at its own supply
CLOCK_WINDOW_MHZ = (2.0, 4.5)

UNIT_UM = 30.0
GAP_UM = 1.5
DUMMY_UM = 2.0
OUTPUT_GAP_UM = 0.9
OUTPUT_MARGIN_UM = 7.0

# the core's device row and coupling capacitors under the flying array, as drawn for the plan's 14
# units; the sized core draws 37 um, so the area model runs about 1,100 um2 high
DEVICE_STRIP_UM = 43.55
ROUTING_UM2 = 5000.0

# pfet and nfet finger widths of the switches, as drawn in the core
FINGER_UM = {"pfet_01v8": 6.0, "nfet_01v8": 2.0}
CLAMP = {"w_um": 1.0, "l_um": 0.3, "fingers": 2}
SWITCH_L_UM = 0.3

# search grid
FLYING_UNITS = range(8, 34, 2)
OUTPUT_UNITS = range(6, 50, 2)
PFET_UM = (12.0, 24.0, 36.0)
NFET_UM = (4.0, 8.0, 12.0)
CLOCK_MHZ = tuple(round(2.0 + 0.25 * step, 2) for step in range(17))

PFET_RATIO = 0.8
NFET_RATIO = 0.6
MIM_STEP_UM = 0.5


class SizingError(ValueError):
    """Inputs the sizer can't use, or a specification no design meets."""


# inputs

def read_limits(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"can't read limits file {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise SizingError(f"{path}: no [[corner]] entries")
    found = {}
    for entry in corners:
        try:
            name = entry["name"]
            found[name] = {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                           "cap": entry.get("cap", "nominal")}
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: corner {entry.get('name', '?')!r} lacks or garbles {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    for name in ROWS:
        if name not in rows:
            raise SizingError(f"{path}: row {name!r} is missing")
        bound = "min" if name == "efficiency" else "max"
        if not isinstance(rows[name].get(bound), (int, float)):
            raise SizingError(f"{path}: row {name!r} has no number for {bound}")
    if data.get("kit") != "sky130":
        raise SizingError(f"{path}: kit {data.get('kit')!r} is not one the device table covers (sky130)")
    return {"kit": data.get("kit"), "corners": found, "rows": rows}


def _supplies(row):
    value = row.get("at", {}).get("vdd")
    if value is None:
        return None
    return [float(v) for v in (value if isinstance(value, list) else [value])]


def points(limits, vdd_range=None):
    """Each corner at each supply that a locked row uses, with the corner's own clock factor."""
    supplies = sorted({v for name in ("vout", "ripple", "iq") for v in (_supplies(limits["rows"][name]) or [])})
    if vdd_range:
        supplies = sorted(vdd_range)
    if not supplies:
        raise SizingError("no row names a supply")
    return [(corner, vdd) for corner in limits["corners"] for vdd in supplies]


# one candidate

@dataclasses.dataclass(frozen=True)
class Candidate:
    flying_units: int
    output_units: int
    pfet_um: float
    nfet_um: float
    clock_mhz: float
    coupling_p_um: float = 0.0
    coupling_n_um: float = 0.0
    plate_n_um: float = phases.PLATE_LAST[0]
    plate_p_um: float = phases.PLATE_LAST[1]

    def fingers(self, device, width):
        count = math.ceil(width / FINGER_UM[device] - 1e-9)
        return count + count % 2


def flying_shape(units):
    """Rows and columns of the flying array: four rows, A B B A."""
    if units % 2:
        raise SizingError(f"{units} flying units can't fill rows of one net in pairs")
    return 4, units // 2


def output_shape(units):
    """The squarest rows by columns that hold the output units."""
    best = None
    for rows in range(1, units + 1):
        columns = math.ceil(units / rows)
        if rows * columns != units:
            continue
        size = area.array_size(rows, columns, UNIT_UM, OUTPUT_GAP_UM, same_plate=True, dummy=0,
                               side_margin=OUTPUT_MARGIN_UM, end_margin=OUTPUT_MARGIN_UM)
        key = (size[0] * size[1], abs(size[0] - size[1]))
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def macro_area(candidate):
    rows, columns = flying_shape(candidate.flying_units)
    width, height = area.flying_size(rows, columns, UNIT_UM, GAP_UM, dummy=DUMMY_UM)
    core = width * (height + DEVICE_STRIP_UM)
    out_rows, out_columns = output_shape(candidate.output_units)
    output = area.array_area(out_rows, out_columns, UNIT_UM, OUTPUT_GAP_UM, same_plate=True, dummy=0,
                             side_margin=OUTPUT_MARGIN_UM, end_margin=OUTPUT_MARGIN_UM)
    return core + output + ROUTING_UM2


class Evaluator:
    """Predicted figures of a candidate at a corner and supply."""

    def __init__(self, devices, limits, spread=None):
        """With spread (a factor for each corner) the clock follows the plan's input spread, else the oscillator."""
        self.devices = devices
        self.limits = limits
        devices.require(list(limits["corners"]))
        self.spread = None if spread is None else dict(spread)
        if self.spread is not None:
            missing = [name for name in limits["corners"] if name not in self.spread]
            if missing:
                raise SizingError(f"no clock spread for corner {missing[0]!r}")
        self._ratios = {}

    def ratio(self, corner, vdd):
        """The oscillator's clock at a corner and supply against its clock at tt and 1.8 V."""
        key = (corner, round(vdd, 6))
        if key not in self._ratios:
            wiring = self.devices.osc_wiring_f
            length = oscillator.REFERENCE_L_UM
            self._ratios[key] = (oscillator.frequency(self.devices, corner, vdd, length, wiring_f=wiring)
                                 / oscillator.frequency(self.devices, "tt", 1.8, length, wiring_f=wiring))
        return self._ratios[key]

    def oscillator_current(self, candidate, corner, vdd):
        """The running oscillator's supply current at the length its bias takes for the candidate's clock."""
        if self.spread is not None:
            return PLAN_OSCILLATOR_A
        typical = oscillator.frequency(self.devices, "tt", 1.8, oscillator.REFERENCE_L_UM,
                                       wiring_f=self.devices.osc_wiring_f)
        length = oscillator.REFERENCE_L_UM * typical / (candidate.clock_mhz * 1e6)
        return self.devices.osc_supply(corner, vdd, length)

    def clock(self, candidate, corner, vdd):
        """Clock in Hz at a corner and supply."""
        if self.spread is not None:
            own = self.limits["corners"][corner]["vdd"]
            return candidate.clock_mhz * 1e6 * self.spread[corner] * own / vdd
        return candidate.clock_mhz * 1e6 * self.ratio(corner, vdd)

    def slowness(self, corner):
        """Sort key of the corners, slowest first."""
        return self.clock(Candidate(0, 0, 0.0, 0.0, 1.0), corner, self.limits["corners"][corner]["vdd"])

    def gate_loads(self, corner, candidate):
        table = self.devices
        clamp_p = CLAMP["w_um"] * (table.cgate(corner, "pfet_01v8") + table.cjunction(corner, "pfet_01v8"))
        clamp_n = CLAMP["w_um"] * (table.cgate(corner, "nfet_01v8") + table.cjunction(corner, "nfet_01v8"))
        return (candidate.pfet_um * table.cgate(corner, "pfet_01v8") + clamp_p,
                candidate.nfet_um * table.cgate(corner, "nfet_01v8") + clamp_n)

    def coupling_sides(self, candidate):
        """Square coupling capacitors that keep the pfet ratio at 0.8 and the nfet ratio at 0.6 at every corner."""
        sides = []
        for index, ratio in ((0, PFET_RATIO), (1, NFET_RATIO)):
            side = MIM_STEP_UM * 2
            for corner in self.limits["corners"]:
                load = self.gate_loads(corner, candidate)[index]
                need = load * ratio / (1 - ratio)
                while self.devices.unit_cap(corner, side, side) < need:
                    side += MIM_STEP_UM
            if side > design_file.MIM_MAX_SIDE:
                return None
            sides.append(side)
        return dataclasses.replace(candidate, coupling_p_um=sides[0], coupling_n_um=sides[1])

    def overhead(self, candidate, corner, vdd, blocks=True):
        """Charge per period of the drivers and logic, and the constant current with leakage.

        With blocks the phase generator and the oscillator are the measured ones of the table.
        Without them the core is driven by the fit bench's first-cut inverters, whose charge is
        their devices' gate and junction capacitance. The plan's spread keeps the plan's budget.
        """
        table = self.devices
        switches = {
            "nfet_01v8": candidate.nfet_um + 2 * CLAMP["w_um"],
            "pfet_01v8": candidate.pfet_um + 2 * CLAMP["w_um"],
        }
        if blocks and self.spread is None:
            charge, constant = self._measured(candidate, corner, vdd)
            leakage = sum(width * table.leakage(corner, device, SWITCH_L_UM) for device, width in switches.items())
            return charge, constant + leakage

        # first-cut inverters: every stage at the candidate's plate widths in the last place
        plate = (*PLATE_STAGES[:-1], (candidate.plate_n_um, candidate.plate_p_um))
        charge = 0.0
        for stages, count in ((plate, 2), (SHIFTER_STAGES, 4)):
            for wn, wp in stages:
                charge += count * vdd * (
                    wn * (table.cgate(corner, "nfet_01v8") + table.cjunction(corner, "nfet_01v8"))
                    + wp * (table.cgate(corner, "pfet_01v8") + table.cjunction(corner, "pfet_01v8")))
                switches["nfet_01v8"] += count * wn
                switches["pfet_01v8"] += count * wp
        leakage = sum(width * table.leakage(corner, device, SWITCH_L_UM) for device, width in switches.items())
        if not blocks:
            return charge, leakage
        return charge + LOGIC_CAP_F * vdd, PLAN_OSCILLATOR_A + leakage

    def _measured(self, candidate, corner, vdd):
        """Charge per period and constant current of the measured phase generator and oscillator."""
        if abs(candidate.plate_n_um - phases.PLATE_RATIO * candidate.plate_p_um) > 1e-6:
            raise DeviceError(f"plate stage of {candidate.plate_n_um:g} / {candidate.plate_p_um:g} um: its "
                              f"charge is measured with the nfet at {phases.PLATE_RATIO:g} of the pfet width")
        static, logic = self.devices.logic(corner, vdd)
        charge = logic + self.devices.plate_charge(corner, vdd, candidate.plate_p_um)
        return charge, static + self.oscillator_current(candidate, corner, vdd)

    def overhead_current(self, candidate, corner, vdd, freq):
        """Supply current of the oscillator, the phase generator's logic and the last plate stages'
        own charge, from the measured table; the pump's own charge and its parasitics are not in it."""
        charge, constant = self._measured(candidate, corner, vdd)
        return constant + charge * freq

    def figures(self, candidate, corner, vdd, load, freq=None, cout=None, soft_start=True, blocks=True):
        """Predicted figures at one point.

        Without soft_start the plates swing fully from the start, and without blocks the
        oscillator and the phase generator are left out of the input power, as on a bench
        that drives the core from its own phases.
        """
        table = self.devices
        freq = self.clock(candidate, corner, vdd) if freq is None else freq
        unit = table.unit_cap(corner, UNIT_UM, UNIT_UM)
        flying = candidate.flying_units * unit
        cout = candidate.output_units * unit if cout is None else cout
        nominal_flying = candidate.flying_units * table.unit_cap("tt", UNIT_UM, UNIT_UM) if "tt" in self.limits["corners"] else flying

        # gate swing through the shifters
        load_p, load_n = self.gate_loads(corner, candidate)
        cp = table.unit_cap(corner, candidate.coupling_p_um, candidate.coupling_p_um)
        cn = table.unit_cap(corner, candidate.coupling_n_um, candidate.coupling_n_um)
        drive_p = vdd * cp / (cp + load_p)
        drive_n = vdd * cn / (cn + load_n)

        # charge and transfer paths, switch and plate driver in series
        last_n, last_p = candidate.plate_n_um, candidate.plate_p_um
        r_charge = table.ron(corner, "pfet_01v8", drive_p) / candidate.pfet_um + table.ron(corner, "pfet_01v8", vdd) / last_p
        r_transfer = table.ron(corner, "nfet_01v8", drive_n) / candidate.nfet_um + table.ron(corner, "nfet_01v8", vdd) / last_n

        # parasitics
        scale = nominal_flying / (table.cbottom_f / table.alpha)
        bottom = table.alpha * nominal_flying
        coupling = table.ctt_f * scale
        top = (table.ctop_f * scale + candidate.pfet_um * table.cjunction(corner, "pfet_01v8")
               + candidate.nfet_um * table.cjunction(corner, "nfet_01v8"))
        shifters = 2 * (cp * load_p / (cp + load_p) + cn * load_n / (cn + load_n))
        driver_charge, constant = self.overhead(candidate, corner, vdd, blocks)
        pump = model.Pump(vdd=vdd, load=load, caps=(flying,), alpha=bottom / flying, beta=top / flying,
                          coupling=coupling, shifters=shifters, driver_energy=driver_charge * vdd,
                          constant=constant * vdd)
        dropout = model.dropout_load(freq, flying, OFFSET_V)
        figures = {
            "pump": pump,
            "freq_mhz": freq / 1e6,
            "dropout_ua": dropout * 1e6,
            "drive_p_v": drive_p,
            "drive_n_v": drive_n,
            "r_charge_ohm": r_charge,
            "r_transfer_ohm": r_transfer,
            "idd_ua": pump.input_power(freq) / vdd * 1e6,
            "terms_ua": {name: value / vdd * 1e6 for name, value in pump.terms(freq).items()},
        }
        if blocks and self.spread is None:
            figures["overhead_ua"] = self.overhead_current(candidate, corner, vdd, freq) * 1e6
        if soft_start and load > dropout:
            figures.update(start=False, vout_max_v=None, vout_mean_v=None, ripple_mv=None, efficiency_pct=None)
            return figures
        figures["start"] = True
        branch = model.branch(vdd, load, freq, flying, cout, r_charge, r_transfer, dead=DEAD_S, top=top)
        figures.update(
            vout_max_v=branch["peak"],
            vout_mean_v=branch["mean"],
            ripple_mv=branch["ripple"] * 1e3,
            efficiency_pct=100 * -branch["mean"] * load / pump.input_power(freq) if load > 0 else 0.0,
        )
        return figures


def check(evaluator, candidate, load, vdd_range=None, margins=True, first=False, efficiency=True, iq=True,
          overhead_margins=True):
    """Failures of every binding row at every point, as text; empty when the candidate meets them all.

    With first, the search stops at the first failure, so a hopeless candidate costs little.
    Without overhead_margins the efficiency and no-load rows are held to their limits alone.
    """
    limits = evaluator.limits
    rows = limits["rows"]
    margin = MARGIN if margins else dict.fromkeys(MARGIN, 0.0) | {"dropout": 1.0}
    if not overhead_margins:
        margin = margin | {"iq": 0.0, "efficiency_pct": 0.0}
    failures = []

    def fail(text):
        failures.append(text)
        return first

    try:
        area_um2 = macro_area(candidate)
        if area_um2 > rows["area"]["max"] * (1 - margin["area"]) and fail(f"area {area_um2:.0f} um2"):
            return failures
        for corner, entry in limits["corners"].items():
            clock = evaluator.clock(candidate, corner, entry["vdd"]) / 1e6
            if not CLOCK_WINDOW_MHZ[0] - 1e-9 <= clock <= CLOCK_WINDOW_MHZ[1] + 1e-9:
                if fail(f"{corner}: clock {clock:.2f} MHz outside {CLOCK_WINDOW_MHZ[0]:g} to {CLOCK_WINDOW_MHZ[1]:g} MHz"):
                    return failures
        vout_supplies = _supplies(rows["vout"]) or []
        # slow corners first, where the output rows are most likely to fail
        ordered = sorted(points(limits, vdd_range), key=lambda point: evaluator.slowness(point[0]))
        for corner, vdd in ordered:
            loaded = evaluator.figures(candidate, corner, vdd, load)
            where = f"{corner} at {vdd:g} V"
            if loaded["dropout_ua"] < margin["dropout"] * load * 1e6:
                if fail(f"{where}: drop-out load {loaded['dropout_ua']:.1f} uA"):
                    return failures
                continue
            if vdd in vout_supplies and loaded["vout_max_v"] > rows["vout"]["max"] - margin["vout_v"]:
                if fail(f"{where}: vout {loaded['vout_max_v']:.3f} V"):
                    return failures
            if loaded["ripple_mv"] > rows["ripple"]["max"] * (1 - margin["ripple"]):
                if fail(f"{where}: ripple {loaded['ripple_mv']:.1f} mV"):
                    return failures
        for corner, vdd in ordered if iq else []:
            idle = evaluator.figures(candidate, corner, vdd, 0.0)
            if idle["idd_ua"] > rows["iq"]["max"] * (1 - margin["iq"]):
                if fail(f"{corner} at {vdd:g} V: iq {idle['idd_ua']:.1f} uA"):
                    return failures
        for vdd in (_supplies(rows["efficiency"]) or []) if efficiency else []:
            for corner in rows["efficiency"].get("corners", limits["corners"]):
                figures = evaluator.figures(candidate, corner, vdd, load)
                if not figures["start"] or figures["efficiency_pct"] < rows["efficiency"]["min"] + margin["efficiency_pct"]:
                    if fail(f"{corner} at {vdd:g} V: efficiency {figures['efficiency_pct'] or 0:.1f} %"):
                        return failures
    except DeviceError as error:
        failures.append(f"outside the device table: {error}")
    return failures


def candidates():
    for flying, output in sorted(itertools.product(FLYING_UNITS, OUTPUT_UNITS),
                                 key=lambda pair: (macro_area(Candidate(pair[0], pair[1], 0, 0, 0)), pair)):
        for pfet, nfet, clock, plate in itertools.product(PFET_UM, NFET_UM, CLOCK_MHZ, phases.PLATE_WIDTHS):
            yield Candidate(flying, output, pfet, nfet, clock, plate_n_um=phases.PLATE_RATIO * plate, plate_p_um=plate)


# how the search holds the rows that the oscillator and phase generator set, strictest first:
# with their margins, at their limits alone, or not at all
OVERHEAD_TIERS = ("margins", "limits", "off")


def _first_tier(search):
    """The first tier's result that is not empty, or None."""
    for tier in OVERHEAD_TIERS:
        found = search(tier)
        if found:
            return found
    return None


def _search(evaluator, load, vdd_range, tier):
    best = None
    for candidate in candidates():
        if best is not None and macro_area(candidate) > best[0] + 1e-6:
            break
        candidate = evaluator.coupling_sides(candidate)
        if candidate is None or check(evaluator, candidate, load, vdd_range, first=True,
                                      efficiency=tier != "off", iq=tier != "off",
                                      overhead_margins=tier == "margins"):
            continue
        score = tt_efficiency(evaluator, candidate, load)
        if best is None or score > best[2] + 1e-9:
            best = (macro_area(candidate), candidate, score)
    return best


def unmet(evaluator, candidate, load, vdd_range=None):
    """Failures of the overhead rows alone, with their margins."""
    every = check(evaluator, candidate, load, vdd_range)
    rest = check(evaluator, candidate, load, vdd_range, efficiency=False, iq=False)
    return [line for line in every if line not in rest]


def size(evaluator, load, vdd_range=None):
    """The candidate of least area that meets every binding row; ties go to the higher efficiency at tt.

    When no candidate meets the efficiency and no-load rows with their margins, which the
    oscillator and phase generator set, the least area that meets them at their limits is
    chosen, and failing that the least area that meets every other row; `unmet` names what is
    missed.
    """
    best = _first_tier(lambda tier: _search(evaluator, load, vdd_range, tier))
    if best is None:
        largest = evaluator.coupling_sides(Candidate(max(FLYING_UNITS), max(OUTPUT_UNITS), max(PFET_UM), max(NFET_UM),
                                                     CLOCK_MHZ[len(CLOCK_MHZ) // 2]))
        detail = "; ".join(check(evaluator, largest, load, vdd_range)[:4]) if largest else "no coupling capacitor fits"
        raise SizingError(f"no design meets the specification (the largest candidate misses: {detail})")
    return best[1]


def tt_efficiency(evaluator, candidate, load):
    rows = evaluator.limits["rows"]
    vdd = (_supplies(rows["efficiency"]) or [1.8])[0]
    corner = (rows["efficiency"].get("corners") or list(evaluator.limits["corners"]))[0]
    figures = evaluator.figures(candidate, corner, vdd, load)
    return figures["efficiency_pct"] or 0.0


def pareto(evaluator, load, vdd_range=None):
    """Candidates that no other beats on both area and efficiency at tt, meeting every other row.

    The no-load row is held as `size` holds it: with its margin, else at its limit, else not at all.
    """
    return _first_tier(lambda tier: _front(evaluator, load, vdd_range, tier)) or []


def _front(evaluator, load, vdd_range, tier):
    found = {}
    for candidate in candidates():
        candidate = evaluator.coupling_sides(candidate)
        if candidate is None:
            continue
        if check(evaluator, candidate, load, vdd_range, first=True, efficiency=False, iq=tier != "off",
                 overhead_margins=tier == "margins"):
            continue
        key = round(macro_area(candidate))
        score = tt_efficiency(evaluator, candidate, load)
        if key not in found or score > found[key][1] + 1e-9:
            found[key] = (candidate, score)
    front = []
    for key in sorted(found):
        candidate, score = found[key]
        if not front or score > front[-1][2] + 1e-9:
            front.append((key, candidate, score))
    return front


# output

def design_data(candidate, load, kit, devices=None):
    rows, columns = flying_shape(candidate.flying_units)
    out_rows, out_columns = output_shape(candidate.output_units)

    def mos(device, width, length=SWITCH_L_UM, fingers=None):
        return {"device": device, "w_um": width, "l_um": length,
                "fingers": fingers or candidate.fingers(device, width)}

    switch_p = mos("pfet_01v8", candidate.pfet_um)
    switch_n = mos("nfet_01v8", candidate.nfet_um)
    clamp_p = mos("pfet_01v8", CLAMP["w_um"], CLAMP["l_um"], CLAMP["fingers"])
    clamp_n = mos("nfet_01v8", CLAMP["w_um"], CLAMP["l_um"], CLAMP["fingers"])
    side_p = {"w_um": candidate.coupling_p_um, "l_um": candidate.coupling_p_um}
    side_n = {"w_um": candidate.coupling_n_um, "l_um": candidate.coupling_n_um}
    return {
        "about": f"written by `{GENERATOR}` from signoff/negpump.limits.toml and design/devices.csv; do not edit",
        "kit": kit,
        "stages": 1,
        "supply_v": 1.8,
        "load_ua": round(load * 1e6, 6),
        "clock_mhz": candidate.clock_mhz,
        "oscillator": {"stages": oscillator.STAGES,
                       "resistor_l_um": oscillator.resistor_for(devices, candidate.clock_mhz * 1e6,
                                                                wiring_f=devices.osc_wiring_f)},
        "flying": {"unit_um": UNIT_UM, "units": candidate.flying_units, "rows": rows, "columns": columns,
                   "gap_um": GAP_UM, "dummy_um": DUMMY_UM},
        "output": {"unit_um": UNIT_UM, "units": candidate.output_units, "rows": out_rows, "columns": out_columns,
                   "gap_um": OUTPUT_GAP_UM},
        "switches": {"MPA": switch_p, "MPB": dict(switch_p), "MNA": switch_n, "MNB": dict(switch_n)},
        "clamps": {"MCPA": clamp_p, "MCPB": dict(clamp_p), "MCNA": clamp_n, "MCNB": dict(clamp_n)},
        "coupling": {"CPA": side_p, "CPB": dict(side_p), "CNA": side_n, "CNB": dict(side_n)},
        "plate_driver": {"n_um": candidate.plate_n_um, "p_um": candidate.plate_p_um},
    }


def write_design(data, path):
    path = pathlib.Path(path)
    design_file.validate(data)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=2) + "\n")
    partial.replace(path)
    return path


def candidate_of(design):
    """The candidate a design file holds."""
    return Candidate(design["flying"]["units"], design["output"]["units"], design["switches"]["MPA"]["w_um"],
                     design["switches"]["MNA"]["w_um"], design["clock_mhz"],
                     design["coupling"]["CPA"]["w_um"], design["coupling"]["CNA"]["w_um"],
                     design["plate_driver"]["n_um"], design["plate_driver"]["p_um"])


def load_inputs(limits_path, devices_path, kit):
    limits = read_limits(limits_path)
    if kit is not None:
        design_file.kit_path(kit)
    try:
        devices = Devices.load(devices_path)
    except DeviceError as error:
        raise SizingError(str(error)) from None
    try:
        evaluator = Evaluator(devices, limits)
    except DeviceError as error:
        raise SizingError(f"{devices_path}: {error}") from None
    return limits, evaluator


def report(evaluator, candidate, load, vdd_range=None):
    """Lines of the chosen values and the predicted figures at every point."""
    rows = evaluator.limits["rows"]
    unit = evaluator.devices.unit_cap("tt", UNIT_UM, UNIT_UM) if "tt" in evaluator.limits["corners"] else None
    lines = [
        "| value | chosen |",
        "|---|---|",
        f"| flying units (each of CA, CB) | {candidate.flying_units} |",
        f"| output units | {candidate.output_units} |",
        f"| MPA, MPB | {candidate.pfet_um:g} um |",
        f"| MNA, MNB | {candidate.nfet_um:g} um |",
        f"| CPA, CPB | {candidate.coupling_p_um:g} by {candidate.coupling_p_um:g} um |",
        f"| CNA, CNB | {candidate.coupling_n_um:g} by {candidate.coupling_n_um:g} um |",
        f"| clock at tt | {candidate.clock_mhz:g} MHz |",
        f"| macro area | {macro_area(candidate):.0f} um2 |",
    ]
    if unit is not None:
        lines.insert(4, f"| CA at tt | {candidate.flying_units * unit * 1e12:.1f} pF |")
    stretch = rows["vout_20ua"]
    stretch_load = float(str(stretch.get("at", {}).get("iload", "20u")).rstrip("u")) * 1e-6
    lines += ["", "| corner | VDD (V) | clock (MHz) | vout_max (V) | vout_mean (V) | ripple (mV) | iq (uA) | "
              "drop-out load (uA) | vout_max at 20 uA (V) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, vdd in points(evaluator.limits, vdd_range):
        loaded = evaluator.figures(candidate, corner, vdd, load)
        idle = evaluator.figures(candidate, corner, vdd, 0.0)
        heavy = evaluator.figures(candidate, corner, vdd, stretch_load)
        heavy_text = "no start" if not heavy["start"] else f"{heavy['vout_max_v']:.3f}"
        if not loaded["start"]:
            lines.append(f"| {corner} | {vdd:g} | {loaded['freq_mhz']:.2f} | no start | | | {idle['idd_ua']:.1f} | "
                         f"{loaded['dropout_ua']:.1f} | {heavy_text} |")
            continue
        lines.append(f"| {corner} | {vdd:g} | {loaded['freq_mhz']:.2f} | {loaded['vout_max_v']:.3f} | "
                     f"{loaded['vout_mean_v']:.3f} | {loaded['ripple_mv']:.1f} | {idle['idd_ua']:.1f} | "
                     f"{loaded['dropout_ua']:.1f} | {heavy_text} |")
    lines += ["", f"efficiency at tt and {(_supplies(rows['efficiency']) or [1.8])[0]:g} V: "
              f"{tt_efficiency(evaluator, candidate, load):.1f} %"]
    missed = unmet(evaluator, candidate, load, vdd_range)
    if missed:
        at_limits = check(evaluator, candidate, load, vdd_range, overhead_margins=False)
        heading = ("within their limits but not their margins" if not at_limits
                   else "missed at their limits")
        lines += ["", f"efficiency and no-load rows {heading}, with the measured overhead:",
                  *(f"- {line}" for line in (at_limits or missed))]
    return lines
