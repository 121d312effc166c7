"""Outline and capacitance of MIM capacitor arrays on cap_mim_m3_1."""

import math
import numbers

GRID = 0.005

# capm rules, in um
CAPM_WIDTH_MIN = 1.0  # capm.1
CAPM_SPACE = 0.84  # capm.2a
PLATE_SPACE = 1.2  # capm.2b
MET3_ENCLOSURE = 0.14  # capm.3
UNRELATED_MET3_SPACE = 1.34  # capm.11 in Magic's rules

# project rule
CAPM_SIDE_MAX = 40.0

# planned gaps are the least spacing rounded up to this step
GAP_STEP = 0.1

# Area coefficient (fF/um2) and width bias (um) of sky130_fd_pr__cap_mim_m3_1 in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice, which computes
# sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw). The values are those of
# continuous/parameters_cap_nom.spice, parameters_cap_low.spice and parameters_cap_high.spice
# at corner_factor = 1. The bias acts as a perimeter term of ca * dw / 2 per um of edge
# (0.15 fF/um at nominal) plus a constant ca * dw * dw.
MIM_MODEL = {
    "nominal": (2.0, 0.15),
    "low": (1.78, 0.055),
    "high": (2.23, 0.245),
}

# plate trunks on the left and right of an array (5 um trunk, 1 um clearance, and the via3 ties of
# the dummy strip reaching 0.3 um past its met3 enclosure), and the same ties above and below it
SIDE_MARGIN = 6.3
END_MARGIN = 0.3

# a bottom plate reaching past its capm for a via2 column (0.15 clearance, 0.2 cut, 0.085 enclosure)
# keeps capm.11 from the dummy strip, so the strip sits further out at the row ends
ACCESS_DROP = 0.435


def _length(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a number in um, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise ValueError(f"{name} = {value} um is off the {GRID} um grid")
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be a whole number, not {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be at least 1, not {value}")
    return int(value)


def _passives(name):
    if name not in MIM_MODEL:
        raise ValueError(f"passive corner {name!r} is not one of {sorted(MIM_MODEL)}")
    return MIM_MODEL[name]


def capm_gap(same_plate):
    """Least edge spacing in um between two capm shapes.

    On different bottom plates the met3 of each plate encloses its capm by 0.14 um
    (capm.3), and Magic keeps capm 1.34 um from unrelated met3 (capm.11), so the capm
    edges are 1.48 um apart. The KLayout deck's capm.2b gives the same figure, because
    it applies 1.2 um to the plates grown by the enclosure.
    """
    if not isinstance(same_plate, bool):
        raise TypeError(f"same_plate must be True or False, not {same_plate!r}")
    if same_plate:
        return CAPM_SPACE
    return round(max(UNRELATED_MET3_SPACE, PLATE_SPACE + MET3_ENCLOSURE) + MET3_ENCLOSURE, 3)


def check_gap(gap, same_plate):
    gap = _length(gap, "gap")
    least = capm_gap(same_plate)
    if gap < least - 1e-9:
        plates = "one bottom plate" if same_plate else "different bottom plates"
        raise ValueError(f"capm gap {gap} um on {plates} is below {least} um")
    return gap


def check_unit(width, length):
    for name, value in (("width", width), ("length", length)):
        value = _length(value, name)
        if value < CAPM_WIDTH_MIN - 1e-9:
            raise ValueError(f"capm {name} {value} um is below {CAPM_WIDTH_MIN} um (capm.1)")
        if value > CAPM_SIDE_MAX + 1e-9:
            raise ValueError(f"capm {name} {value} um is over the {CAPM_SIDE_MAX} um limit")
    return float(width), float(length)


def planned_gap(same_plate, step=GAP_STEP):
    step = _length(step, "step")
    if step <= 0:
        raise ValueError(f"step must be positive, not {step}")
    least = capm_gap(same_plate)
    return round(math.ceil(round(least / step, 6)) * step, 3)


def unit_pitch(unit, same_plate, step=GAP_STEP):
    """Centre-to-centre distance of square units at the planned gap, in um."""
    check_unit(unit, unit)
    return round(unit + planned_gap(same_plate, step), 3)


def side_gap(gap):
    """Edge spacing in um between a row end that reaches a via2 column and the dummy strip."""
    return round(max(gap, ACCESS_DROP + UNRELATED_MET3_SPACE), 3)


def _ring(dummy, side_margin, end_margin):
    dummy = _length(dummy, "dummy")
    side_margin = _length(side_margin, "side_margin")
    end_margin = _length(end_margin, "end_margin")
    if dummy < 0 or 0 < dummy < CAPM_WIDTH_MIN - 1e-9:
        raise ValueError(f"dummy strip {dummy} um must be 0 or at least {CAPM_WIDTH_MIN} um (capm.1)")
    if side_margin < 0 or end_margin < 0:
        raise ValueError(f"margins must not be negative, not {side_margin} and {end_margin}")
    return dummy, side_margin, end_margin


def array_size(rows, columns, unit, gap, same_plate=False, dummy=2.0,
               side_margin=SIDE_MARGIN, end_margin=END_MARGIN):
    """Outline (width, height) in um of a rows by columns array of square units at one gap.

    Going outwards from the units the outline holds a dummy capm strip of width dummy
    at the same gap (none when dummy is 0), the met3 enclosure of capm.3, and a margin:
    side_margin left and right, end_margin above and below. Width runs along the rows.
    The strip is split into pieces no longer than 40 um, which leaves the outline
    unchanged.
    """
    rows = _count(rows, "rows")
    columns = _count(columns, "columns")
    check_unit(unit, unit)
    gap = check_gap(gap, same_plate)
    dummy, side_margin, end_margin = _ring(dummy, side_margin, end_margin)
    strip = (gap + dummy if dummy > 0 else 0.0) + MET3_ENCLOSURE
    width = columns * unit + (columns - 1) * gap + 2 * (strip + side_margin)
    height = rows * unit + (rows - 1) * gap + 2 * (strip + end_margin)
    return round(width, 3), round(height, 3)


def array_area(rows, columns, unit, gap, same_plate=False, dummy=2.0,
               side_margin=SIDE_MARGIN, end_margin=END_MARGIN):
    width, height = array_size(rows, columns, unit, gap, same_plate, dummy, side_margin, end_margin)
    return round(width * height, 2)


def flying_size(rows, columns, unit, gap, unit_gap=None, dummy=2.0,
                side_margin=SIDE_MARGIN, end_margin=END_MARGIN):
    """Outline (width, height) in um of the flying array, rows of one net in the order A B B A.

    Units in a row share one bottom plate and sit unit_gap apart (the planned capm.2a
    gap unless given), rows of one net also, and rows of different nets gap apart. Each
    row reaches a via2 column at one end, which moves the dummy strip out to side_gap()
    on both sides.
    """
    rows = _count(rows, "rows")
    columns = _count(columns, "columns")
    if rows % 4:
        raise ValueError(f"{rows} rows are no whole number of A B B A groups")
    check_unit(unit, unit)
    gap = check_gap(gap, same_plate=False)
    unit_gap = check_gap(planned_gap(True) if unit_gap is None else unit_gap, same_plate=True)
    dummy, side_margin, end_margin = _ring(dummy, side_margin, end_margin)
    if dummy == 0:
        raise ValueError("the flying array needs its dummy strip")
    nets = ["A" if row % 4 in (0, 3) else "B" for row in range(rows)]
    between = sum(unit_gap if nets[row] == nets[row - 1] else gap for row in range(1, rows))
    width = columns * unit + (columns - 1) * unit_gap + 2 * (side_gap(gap) + dummy + MET3_ENCLOSURE + side_margin)
    height = rows * unit + between + 2 * (gap + dummy + MET3_ENCLOSURE + end_margin)
    return round(width, 3), round(height, 3)


def flying_area(rows, columns, unit, gap, unit_gap=None, dummy=2.0,
                side_margin=SIDE_MARGIN, end_margin=END_MARGIN):
    width, height = flying_size(rows, columns, unit, gap, unit_gap, dummy, side_margin, end_margin)
    return round(width * height, 2)


def unit_capacitance(width, length, passives="nominal"):
    """Capacitance in pF of one capm rectangle, as the kit's model gives it."""
    width, length = check_unit(width, length)
    per_um2, bias = _passives(passives)
    return per_um2 * (width + bias) * (length + bias) * 1e-3


def units_for(capacitance_pf, unit, passives="nominal"):
    """Fewest square units of side unit that reach capacitance_pf."""
    if isinstance(capacitance_pf, bool) or not isinstance(capacitance_pf, numbers.Real):
        raise TypeError(f"capacitance must be a number in pF, not {capacitance_pf!r}")
    if not math.isfinite(capacitance_pf) or capacitance_pf <= 0:
        raise ValueError(f"capacitance must be positive and finite, not {capacitance_pf}")
    each = unit_capacitance(unit, unit, passives)
    return max(1, math.ceil(capacitance_pf / each - 1e-9))
