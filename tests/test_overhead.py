import pathlib

import pytest

from kulpumpsizer import characterise, overhead
from kulpumpsizer.devices import DeviceError, Devices

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "devices_small.csv"
OVERHEAD = CASES / "overhead_small.csv"


def _table(tmp_path, lines=None):
    rows = [line for line in (lines or OVERHEAD.read_text().splitlines()) if not line.startswith(("#", "corner"))]
    path = tmp_path / "devices.csv"
    path.write_text(SMALL.read_text().rstrip("\n") + "\n" + "\n".join(rows) + "\n")
    return Devices.load(path)


# reader of the measured rows

def test_oscillator_current_is_linear_in_conductance(tmp_path):
    table = _table(tmp_path)
    assert table.osc_supply("tt", 1.62, 8.0) == pytest.approx(1e-6)
    assert table.osc_supply("tt", 1.62, 4.0) == pytest.approx(3e-6)
    # 1/L half way between 1/8 and 1/4 is L = 16/3, and the supply half way too
    assert table.osc_supply("tt", 1.785, 16 / 3) == pytest.approx(2.5e-6)


@pytest.mark.parametrize("length", [4.0 * (1 - 1e-3), 8.0 * (1 + 1e-3)])
def test_oscillator_length_just_outside_is_refused(tmp_path, length):
    with pytest.raises(DeviceError, match="outside the 4 to 8 um"):
        _table(tmp_path).osc_supply("tt", 1.8, length)


def test_rows_in_either_order_give_the_same_figures(tmp_path):
    lines = [line for line in OVERHEAD.read_text().splitlines() if not line.startswith(("#", "corner"))]
    forward = _table(tmp_path, lines)
    (tmp_path / "reversed").mkdir()
    backward = _table(tmp_path / "reversed", lines[::-1])
    for table in (forward, backward):
        assert table.osc_supply("tt", 1.7, 6.0) == pytest.approx(forward.osc_supply("tt", 1.7, 6.0))
        assert table.logic("tt", 1.8) == pytest.approx(forward.logic("tt", 1.8))
        assert table.plate_charge("tt", 1.8, 15.0) == pytest.approx(forward.plate_charge("tt", 1.8, 15.0))


def test_logic_and_plate_charge(tmp_path):
    table = _table(tmp_path)
    static, charge = table.logic("tt", 1.95)
    assert (static, charge) == pytest.approx((7e-7, 3e-12))
    assert table.plate_charge("tt", 1.62, 20.0) == pytest.approx(20 * 3e-14)


@pytest.mark.parametrize("width", [10.0 * (1 - 1e-4), 20.0 * (1 + 1e-4)])
def test_plate_width_just_outside_is_refused(tmp_path, width):
    with pytest.raises(DeviceError, match="outside the 10 to 20 um"):
        _table(tmp_path).plate_charge("tt", 1.8, width)


@pytest.mark.parametrize("vdd", [1.62 - 1e-3, 1.95 + 1e-3])
def test_supply_just_outside_is_refused(tmp_path, vdd):
    with pytest.raises(DeviceError, match="outside the 1.62 to 1.95 V"):
        _table(tmp_path).logic("tt", vdd)


def test_missing_rows_fail(tmp_path):
    lines = [line for line in OVERHEAD.read_text().splitlines() if "plate_max_um" not in line]
    with pytest.raises(DeviceError, match="plate_max_um"):
        _table(tmp_path, lines).plate_charge("tt", 1.8, 15.0)
    with pytest.raises(DeviceError, match="osc_supply_a"):
        Devices.load(SMALL).osc_supply("tt", 1.8, 6.0)


# the committed table's own reader

def test_overhead_rows_are_read(tmp_path):
    rows = characterise.overhead_rows(OVERHEAD)
    assert len(rows) == 12
    assert rows[0]["value"] == pytest.approx(3e-6) and rows[0]["l_um"] == 4.0
    assert rows[-1]["source"] == "overhead_small.csv:phases_two_widths"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(",A,osc_4\n", ",A\n", 1), "fields"),
    (lambda text: text.replace("3e-06", "3x-06"), "garbled"),
    (lambda text: text.replace("tt,logic_static_a", "tt,cgate_f_per_um", 1), "not an overhead figure"),
    (lambda text: text.replace("corner,quantity", "corner,kind"), "columns"),
    (lambda text: text.split("corner,")[0], "columns"),
])
def test_garbled_overhead_table_fails(tmp_path, edit, message):
    path = tmp_path / "overhead.csv"
    path.write_text(edit(OVERHEAD.read_text()))
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.overhead_rows(path)


def test_missing_overhead_table_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="absent.csv"):
        characterise.overhead_rows(tmp_path / "absent.csv")


# reduction of the runs

def _runs(narrow_logic=-14e-6, wide_logic=-15e-6, narrow_plate=-8.0e-6, wide_plate=-8.4e-6):
    def phases(logic, plate):
        return {"static_logic": -0.6e-6, "static_plate": -0.1e-6, "run_logic": logic, "run_plate": plate,
                "ta_low": 0.0, "ta_high": 1.8}
    return {
        ("negpump_phases", 10.0): phases(narrow_logic, narrow_plate),
        ("negpump_phases", 20.0): phases(wide_logic, wide_plate),
        ("negpump_osc", 4.0): {"first": 1e-6, "last": 3e-6, "run": -3e-6},
        ("negpump_osc", 8.0): {"first": 1e-6, "last": 4e-6, "run": -1.5e-6},
    }


def _figure(rows, quantity, l_um=None):
    found = [row["value"] for row in rows if row["quantity"] == quantity and row["l_um"] == l_um]
    assert len(found) == 1
    return found[0]


def test_reduction_against_a_hand_calculation():
    rows = overhead.reduce("tt", 1.8, _runs())
    # wide less narrow: 1.4 uA at 4 MHz over 10 um of pfet
    assert _figure(rows, "plate_charge_c_per_um") == pytest.approx(1.4e-6 / 4e6 / 10)
    known = (2 * 0.5e-12 + 4 * 0.1e-12) * 1.8
    narrow = (22.0e-6 - 0.7e-6) / 4e6 - known
    assert _figure(rows, "logic_charge_c") == pytest.approx(narrow - 10 * 1.4e-6 / 4e6 / 10)
    assert _figure(rows, "logic_static_a") == pytest.approx(0.7e-6)
    assert _figure(rows, "osc_supply_a", 4.0) == pytest.approx(3e-6)
    assert _figure(rows, "osc_supply_a", 8.0) == pytest.approx(1.5e-6)


def test_reduction_takes_the_widths_in_either_order():
    runs = _runs()
    backward = dict(reversed(list(runs.items())))
    assert overhead.reduce("tt", 1.8, backward) == overhead.reduce("tt", 1.8, runs)


def test_a_wider_stage_that_draws_less_fails():
    with pytest.raises(overhead.OverheadError, match="plate charge"):
        overhead.reduce("tt", 1.8, _runs(wide_logic=-13e-6))


def test_phases_that_do_not_run_fail():
    runs = _runs()
    runs[("negpump_phases", 20.0)]["ta_high"] = 0.2
    with pytest.raises(overhead.OverheadError, match="do not run"):
        overhead.reduce("tt", 1.8, runs)


def test_one_width_alone_fails():
    runs = _runs()
    del runs[("negpump_phases", 10.0)]
    with pytest.raises(overhead.OverheadError, match="1 plate widths"):
        overhead.reduce("tt", 1.8, runs)


def test_stopped_oscillator_fails():
    runs = _runs()
    runs[("negpump_osc", 8.0)]["last"] = runs[("negpump_osc", 8.0)]["first"]
    with pytest.raises(overhead.OverheadError, match="no steady clock"):
        overhead.reduce("tt", 1.8, runs)


# the circuits the table was measured on

def test_committed_table_matches_the_present_circuits():
    rows = characterise.overhead_rows(ROOT / "design" / "overhead.csv", overhead.circuits_digest())
    assert {row["quantity"] for row in rows} == set(characterise.OVERHEAD_QUANTITIES)


def test_table_of_other_circuits_fails(tmp_path):
    path = tmp_path / "overhead.csv"
    path.write_text("# circuits 0123456789abcdef\n" + OVERHEAD.read_text())
    characterise.overhead_rows(path, "0123456789abcdef")
    with pytest.raises(characterise.CharacteriseError, match="other circuits"):
        characterise.overhead_rows(path, "0123456789abcdee")


def test_table_without_its_circuits_fails():
    with pytest.raises(characterise.CharacteriseError, match="names no circuits"):
        characterise.overhead_rows(OVERHEAD, overhead.circuits_digest())


def test_digest_follows_a_changed_plate_stage(monkeypatch):
    before = overhead.circuits_digest()
    monkeypatch.setattr(overhead, "PLATES", ((5.0, 10.0), (10.0, 21.0)))
    assert overhead.circuits_digest() != before
