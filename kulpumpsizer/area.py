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

# plate trunks on the left and right of an array (5 um trunk and 1 um clearance), and the
# via3 ties of the dummy strip above and below it
SIDE_MARGIN = 6.0
END_MARGIN = 0.3

# a bottom plate reaching past its capm for a via2 row (0.15 clearance, 0.2 cut, 0.085 enclosure)
# keeps capm.11 from the next row, so rows with bottom-plate access sit further apart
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


def row_gap(gap, access=True):
    """Edge spacing in um between rows of units whose bottom plates reach down for a via2 row."""
    if not access:
        return gap
    return round(max(gap, ACCESS_DROP + UNRELATED_MET3_SPACE), 3)


def array_size(rows, columns, unit, gap, same_plate=False, dummy=2.0, access=True,
               side_margin=SIDE_MARGIN, end_margin=END_MARGIN):
    """Outline (width, height) in um of a rows by columns array of square units.

    Going outwards from the units the outline holds a dummy capm strip of width dummy
    at the same gap (none when dummy is 0), the met3 enclosure of capm.3, and a margin:
    side_margin left and right for the plate trunks, end_margin above and below for the
    ties of the dummy strip. With access, rows sit row_gap() apart so that each bottom
    plate can reach its via2 row. Width runs along the columns. The strip is split into
    pieces no longer than 40 um, which leaves the outline unchanged.
    """
    rows = _count(rows, "rows")
    columns = _count(columns, "columns")
    check_unit(unit, unit)
    gap = check_gap(gap, same_plate)
    if not isinstance(access, bool):
        raise TypeError(f"access must be True or False, not {access!r}")
    dummy = _length(dummy, "dummy")
    side_margin = _length(side_margin, "side_margin")
    end_margin = _length(end_margin, "end_margin")
    if dummy < 0 or 0 < dummy < CAPM_WIDTH_MIN - 1e-9:
        raise ValueError(f"dummy strip {dummy} um must be 0 or at least {CAPM_WIDTH_MIN} um (capm.1)")
    if side_margin < 0 or end_margin < 0:
        raise ValueError(f"margins must not be negative, not {side_margin} and {end_margin}")
    vertical = row_gap(gap, access)
    strip_x = (gap + dummy if dummy > 0 else 0.0) + MET3_ENCLOSURE
    strip_y = (vertical + dummy if dummy > 0 else 0.0) + MET3_ENCLOSURE
    width = columns * unit + (columns - 1) * gap + 2 * (strip_x + side_margin)
    height = rows * unit + (rows - 1) * vertical + 2 * (strip_y + end_margin)
    return round(width, 3), round(height, 3)


def array_area(rows, columns, unit, gap, same_plate=False, dummy=2.0, access=True,
               side_margin=SIDE_MARGIN, end_margin=END_MARGIN):
    width, height = array_size(rows, columns, unit, gap, same_plate, dummy, access, side_margin, end_margin)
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
