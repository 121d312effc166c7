import io
import math
import pathlib

import numpy
import pandas

COLUMNS = ("corner", "quantity", "device", "l_um", "bias_v", "value", "unit", "source")

# quantity and its unit
QUANTITIES = {
    "ron_ohm_um": "ohm*um",
    "ron_sweep_ohm_um": "ohm*um",
    "cgate_f_per_um": "F/um",
    "cjunction_f_per_um": "F/um",
    "leakage_a_per_um": "A/um",
    "mim_area_f_per_um2": "F/um2",
    "mim_perimeter_f_per_um": "F/um",
    "cbottom_f": "F",
    "ctt_f": "F",
    "ctop_f": "F",
    "alpha": "1",
    "osc_bias_a": "A",
    "osc_k": "1",
    "osc_supply_ratio": "1",
    "osc_wiring_f": "F",
    "osc_supply_a": "A",
    "logic_static_a": "A",
    "logic_charge_c": "C",
    "plate_charge_c_per_um": "C/um",
    "plate_min_um": "um",
    "plate_max_um": "um",
}
EXTRACTED = "extracted"
EXTRACTED_QUANTITIES = ("cbottom_f", "ctt_f", "ctop_f", "alpha", "osc_wiring_f", "plate_min_um", "plate_max_um")
OSC = "negpump_osc"
PHASES = "negpump_phases"

MOS = ("nfet_01v8", "pfet_01v8")
MIM = "cap_mim_m3_1"
RON_LENGTH = 0.3

# what every simulated corner must hold: quantity, device and length (None for any)
REQUIRED = (
    *(("ron_ohm_um", device, RON_LENGTH) for device in MOS),
    *(("cgate_f_per_um", device, length) for device in MOS for length in (0.15, 0.3)),
    *(("cjunction_f_per_um", device, None) for device in MOS),
    *(("leakage_a_per_um", device, length) for device in MOS for length in (0.15, 0.3)),
    ("mim_area_f_per_um2", MIM, None),
    ("mim_perimeter_f_per_um", MIM, None),
    ("osc_bias_a", OSC, None),
)

# lengths and drives closer than this are the same
TOLERANCE = 1e-6


class DeviceError(ValueError):
    """A device table that can't be read or lacks a figure."""


def _number(text, blank_ok):
    text = text.strip()
    if not text:
        if blank_ok:
            return math.nan
        raise ValueError("empty")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError("not finite")
    return value


def _length_text(l_um):
    return "" if l_um is None else f" at L {l_um:g} um"


class Devices:
    """Figures of the kit's devices by corner, read from the table that `characterise` writes."""

    def __init__(self, path, frame):
        self.path = pathlib.Path(path)
        self.table = frame
        corners = [name for name in frame["corner"] if name != EXTRACTED]
        self.corners = tuple(dict.fromkeys(corners))
        self._found = {}

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise DeviceError(f"can't read device table {path}: {error.strerror}") from None
        lines = text.splitlines()
        skipped = 0
        while skipped < len(lines) and lines[skipped].startswith("#"):
            skipped += 1
        if skipped == len(lines):
            raise DeviceError(f"{path}: no column names and no rows")

        # pandas pads a short line with empty fields, so count them here
        for number, line in enumerate(lines[skipped:], start=skipped + 1):
            fields = line.count(",") + 1
            if fields != len(COLUMNS):
                raise DeviceError(f"{path} line {number}: garbled line, "
                                  f"{fields} fields where {len(COLUMNS)} are expected")
        try:
            frame = pandas.read_csv(io.StringIO("\n".join(lines[skipped:]) + "\n"), dtype=str,
                                    keep_default_na=False, skip_blank_lines=False)
        except (pandas.errors.ParserError, pandas.errors.EmptyDataError) as error:
            raise DeviceError(f"{path}: can't read the table ({error})") from None
        if tuple(frame.columns) != COLUMNS:
            raise DeviceError(f"{path} line {skipped + 1}: columns must be {', '.join(COLUMNS)}")
        if frame.empty:
            raise DeviceError(f"{path}: the table holds no rows")

        records = []
        seen = {}
        for index, row in enumerate(frame.itertuples(index=False)):
            number = skipped + 2 + index
            where = f"{path} line {number}"
            corner, quantity, device, unit, source = (row.corner.strip(), row.quantity.strip(), row.device.strip(),
                                                      row.unit.strip(), row.source.strip())
            if not corner or not device:
                raise DeviceError(f"{where}: garbled line, corner and device must be given")
            if quantity not in QUANTITIES:
                raise DeviceError(f"{where}: unknown quantity {quantity!r}")
            if unit != QUANTITIES[quantity]:
                raise DeviceError(f"{where}: {quantity} is in {QUANTITIES[quantity]}, not {unit!r}")
            if (corner == EXTRACTED) != (quantity in EXTRACTED_QUANTITIES):
                raise DeviceError(f"{where}: {quantity} can't be given at corner {corner}")
            figures = {}
            for column, blank_ok in (("l_um", True), ("bias_v", True), ("value", False)):
                text = getattr(row, column)
                try:
                    figures[column] = _number(text, blank_ok)
                except ValueError:
                    raise DeviceError(f"{where}: {column} {text!r} is not a number") from None
            if figures["value"] <= 0:
                raise DeviceError(f"{where}: {quantity} must be positive, not {figures['value']:g}")
            key = (corner, quantity, device, round(figures["l_um"], 6), round(figures["bias_v"], 6))
            if key in seen:
                raise DeviceError(f"{where}: same figure as line {seen[key]}")
            seen[key] = number
            records.append({"corner": corner, "quantity": quantity, "device": device, **figures,
                            "unit": unit, "source": source, "line": number})
        return cls(path, pandas.DataFrame.from_records(records))

    def _rows(self, corner, quantity, device, l_um=None):
        # the sizer asks for the same figures many thousand times
        key = (corner, quantity, device, l_um)
        if key not in self._found:
            self._found[key] = self._select(corner, quantity, device, l_um)
        return self._found[key]

    def _select(self, corner, quantity, device, l_um):
        table = self.table
        rows = table[(table["corner"] == corner) & (table["quantity"] == quantity) & (table["device"] == device)]
        if l_um is not None:
            rows = rows[(rows["l_um"] - l_um).abs() < TOLERANCE]
        if rows.empty:
            raise DeviceError(f"{self.path}: no {quantity} of {device}{_length_text(l_um)} at corner {corner}")
        return rows

    def _single(self, corner, quantity, device, l_um=None):
        key = ("single", corner, quantity, device, l_um)
        if key not in self._found:
            self._found[key] = self._one(corner, quantity, device, l_um)
        return self._found[key]

    def _one(self, corner, quantity, device, l_um):
        rows = self._rows(corner, quantity, device, l_um)
        if len(rows) > 1:
            lines = ", ".join(str(line) for line in rows["line"])
            raise DeviceError(f"{self.path}: {quantity} of {device}{_length_text(l_um)} at corner {corner} "
                              f"is given more than once (lines {lines})")
        return float(rows["value"].iloc[0])

    def require(self, corners):
        if isinstance(corners, str):
            corners = (corners,)
        for corner in corners:
            if corner not in self.corners:
                raise DeviceError(f"{self.path}: corner {corner} has no rows")
            for quantity, device, l_um in REQUIRED:
                try:
                    self._rows(corner, quantity, device, l_um)
                except DeviceError:
                    raise DeviceError(f"{self.path}: corner {corner} has no {quantity} of {device}"
                                      f"{_length_text(l_um)}") from None

    def _drives(self, corner, device):
        key = ("drives", corner, device)
        if key not in self._found:
            rows = self._rows(corner, "ron_ohm_um", device, RON_LENGTH).sort_values("bias_v")
            drives = rows["bias_v"].to_numpy()
            if len(drives) < 2 or numpy.isnan(drives).any():
                raise DeviceError(f"{self.path}: ron_ohm_um of {device} at corner {corner} needs two or more drives")
            self._found[key] = (drives, 1.0 / rows["value"].to_numpy())
        return self._found[key]

    def ron(self, corner, device, drive_v):
        drives, conductances = self._drives(corner, device)
        if not drives[0] - TOLERANCE <= drive_v <= drives[-1] + TOLERANCE:
            raise DeviceError(f"{self.path}: drive {drive_v:g} V of {device} at corner {corner} is outside "
                              f"the tabulated {drives[0]:g} to {drives[-1]:g} V")
        conductance = numpy.interp(drive_v, drives, conductances)
        return float(1.0 / conductance)

    def cgate(self, corner, device, l_um=0.3):
        return self._single(corner, "cgate_f_per_um", device, l_um)

    def cjunction(self, corner, device):
        return self._single(corner, "cjunction_f_per_um", device)

    def leakage(self, corner, device, l_um):
        return self._single(corner, "leakage_a_per_um", device, l_um)

    def mim(self, corner):
        return (self._single(corner, "mim_area_f_per_um2", MIM), self._single(corner, "mim_perimeter_f_per_um", MIM))

    def unit_cap(self, corner, width_um, length_um):
        if not (width_um > 0 and length_um > 0):
            raise DeviceError(f"{self.path}: a MIM rectangle of {width_um} by {length_um} um has no area")
        per_area, per_edge = self.mim(corner)
        return per_area * width_um * length_um + 2 * (width_um + length_um) * per_edge

    def _mean(self, quantity, nets):
        return sum(self._single(EXTRACTED, quantity, net) for net in nets) / len(nets)

    @property
    def alpha(self):
        return self._single(EXTRACTED, "alpha", "flying")

    @property
    def cbottom_f(self):
        return self._mean("cbottom_f", ("TA", "TB"))

    @property
    def ctt_f(self):
        return self._single(EXTRACTED, "ctt_f", "TA-TB")

    @property
    def ctop_f(self):
        return self._mean("ctop_f", ("NA", "NB"))

    def osc_bias(self, corner):
        """Bias current of the oscillator by supply, at the table's reference resistor."""
        rows = self._rows(corner, "osc_bias_a", OSC)
        if rows["bias_v"].isna().any():
            raise DeviceError(f"{self.path}: osc_bias_a at corner {corner} lacks its supply")
        return dict(zip(rows["bias_v"].round(6), rows["value"]))

    @property
    def osc_k(self):
        return self._single("tt", "osc_k", OSC)

    @property
    def osc_wiring_f(self):
        return self._single(EXTRACTED, "osc_wiring_f", OSC)

    def _supply_curve(self, corner, quantity, device, vdd, l_um=None):
        """A figure measured at several supplies, linear between them and refused outside."""
        rows = self._rows(corner, quantity, device, l_um).sort_values("bias_v")
        supplies, values = rows["bias_v"].to_numpy(), rows["value"].to_numpy()
        if numpy.isnan(supplies).any() or len(set(numpy.round(supplies, 6))) != len(supplies):
            raise DeviceError(f"{self.path}: {quantity} of {device}{_length_text(l_um)} at corner {corner} "
                              f"needs one row for each supply")
        if not supplies[0] - TOLERANCE <= vdd <= supplies[-1] + TOLERANCE:
            raise DeviceError(f"{self.path}: {vdd:g} V is outside the {supplies[0]:g} to {supplies[-1]:g} V "
                              f"at which {quantity} of {device} was measured at corner {corner}")
        return float(numpy.interp(vdd, supplies, values))

    def osc_supply(self, corner, vdd, resistor_l_um):
        """Running current of the extracted oscillator, linear in 1/L between the two drawn lengths."""
        rows = self._rows(corner, "osc_supply_a", OSC)
        lengths = sorted(set(rows["l_um"].round(6)))
        if len(lengths) != 2 or numpy.isnan(lengths).any():
            raise DeviceError(f"{self.path}: osc_supply_a at corner {corner} needs exactly two resistor lengths")
        if not lengths[0] - TOLERANCE <= resistor_l_um <= lengths[1] + TOLERANCE:
            raise DeviceError(f"{self.path}: a {resistor_l_um:.4g} um resistor is outside the {lengths[0]:g} to "
                              f"{lengths[1]:g} um at which the oscillator was measured")
        short, long = (self._supply_curve(corner, "osc_supply_a", OSC, vdd, length) for length in lengths)
        position = (1 / resistor_l_um - 1 / lengths[1]) / (1 / lengths[0] - 1 / lengths[1])
        return long + (short - long) * position

    def logic(self, corner, vdd):
        """Static current and charge per period of the phase generator's fixed logic."""
        return (self._supply_curve(corner, "logic_static_a", PHASES, vdd),
                self._supply_curve(corner, "logic_charge_c", PHASES, vdd))

    def plate_charge(self, corner, vdd, pfet_um):
        """Charge per period of the last plate stages, both plates, at a pfet width inside the measured range."""
        narrow = self._single(EXTRACTED, "plate_min_um", PHASES)
        wide = self._single(EXTRACTED, "plate_max_um", PHASES)
        if not narrow - TOLERANCE <= pfet_um <= wide + TOLERANCE:
            raise DeviceError(f"{self.path}: a plate stage of {pfet_um:g} um is outside the {narrow:g} to "
                              f"{wide:g} um at which it was measured")
        return self._supply_curve(corner, "plate_charge_c_per_um", PHASES, vdd) * pfet_um

    @property
    def osc_supply_ratio(self):
        """The running oscillator's supply current over its bias current, at tt."""
        return self._single("tt", "osc_supply_ratio", OSC)
