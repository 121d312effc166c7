import os
import pathlib

import pytest

from kulpumpsizer import area, characterise, design
from kulpumpsizer.devices import Devices, DeviceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "devices_small.csv"
TABLE = ROOT / "design" / "devices.csv"
LIMITS = ROOT / "signoff" / "negpump.limits.toml"
DESIGN = ROOT / "design" / "negpump.json"


def _edited(tmp_path, edit):
    lines = SMALL.read_text().splitlines()
    path = tmp_path / "devices.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


# reader

def test_small_table():
    table = Devices.load(SMALL)
    table.require(["tt"])
    assert table.corners == ("tt",)
    assert table.ron("tt", "nfet_01v8", 1.8) == pytest.approx(1000)
    assert table.cgate("tt", "nfet_01v8") == pytest.approx(2.2e-15)
    assert table.cgate("tt", "pfet_01v8", 0.15) == pytest.approx(1e-15)
    assert table.cjunction("tt", "pfet_01v8") == pytest.approx(3e-16)
    assert table.leakage("tt", "nfet_01v8", 0.15) == pytest.approx(8e-14)
    assert table.mim("tt") == pytest.approx((2e-15, 1.5e-16))
    assert table.unit_cap("tt", 30, 20) == pytest.approx(2e-15 * 600 + 100 * 1.5e-16)
    assert table.alpha == pytest.approx(0.0086)
    assert table.cbottom_f == pytest.approx(2.2e-13)
    assert table.ctop_f == pytest.approx(5e-14)
    assert table.ctt_f == pytest.approx(2e-14)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="absent.csv"):
        Devices.load(tmp_path / "absent.csv")


@pytest.mark.parametrize("line", ["tt,cgate_f_per_um,nfet_01v8,0.5,1.8,2e-15,F/um",
                                  "tt,cgate_f_per_um,nfet_01v8,0.5,1.8,2e-15,F/um,tt_cgate,extra"])
def test_garbled_line_fails(tmp_path, line):
    path = _edited(tmp_path, lambda lines: lines[:5] + [line] + lines[5:])
    with pytest.raises(DeviceError, match=r"devices.csv line 6: garbled"):
        Devices.load(path)


def test_non_number_fails(tmp_path):
    path = _edited(tmp_path, lambda lines: [line.replace("2.2e-15", "2.2x-15") for line in lines])
    with pytest.raises(DeviceError, match=r"devices.csv line 10: value '2.2x-15' is not a number"):
        Devices.load(path)


def test_unknown_quantity_fails(tmp_path):
    path = _edited(tmp_path, lambda lines: [line.replace("cjunction_f_per_um", "cdrain_f_per_um") for line in lines])
    with pytest.raises(DeviceError, match=r"devices.csv line 13: unknown quantity 'cdrain_f_per_um'"):
        Devices.load(path)


def test_require_names_missing_corner():
    with pytest.raises(DeviceError, match="corner ss_cold has no rows"):
        Devices.load(SMALL).require(["tt", "ss_cold", "ff_hot"])


def test_require_names_missing_quantity(tmp_path):
    path = _edited(tmp_path, lambda lines: [line for line in lines if "cjunction" not in line])
    with pytest.raises(DeviceError, match="corner tt has no cjunction_f_per_um of nfet_01v8"):
        Devices.load(path).require(["tt"])


# interpolation

@pytest.mark.parametrize("drive", [0.999, 1.801])
def test_drive_past_the_table_fails(drive):
    with pytest.raises(DeviceError, match="outside the tabulated 1 to 1.8 V"):
        Devices.load(SMALL).ron("tt", "nfet_01v8", drive)


def test_drive_between_rows():
    ron = Devices.load(SMALL).ron("tt", "nfet_01v8", 1.2)
    assert 2000 < ron < 4000
    assert ron == pytest.approx(1 / ((1 / 4000 + 1 / 2000) / 2))


def test_order_of_rows_and_plates(tmp_path):
    small = Devices.load(SMALL)

    def reversed_and_swapped(lines):
        swapped = {"TA": "TB", "TB": "TA", "NA": "NB", "NB": "NA"}
        rows = []
        for line in lines[2:]:
            fields = line.split(",")
            fields[2] = swapped.get(fields[2], fields[2])
            rows.append(",".join(fields))
        return lines[:2] + rows[::-1]

    turned = Devices.load(_edited(tmp_path, reversed_and_swapped))
    for drive in (1.1, 1.5):
        assert turned.ron("tt", "pfet_01v8", drive) == pytest.approx(small.ron("tt", "pfet_01v8", drive))
    assert turned.cbottom_f == pytest.approx(small.cbottom_f)
    assert turned.ctop_f == pytest.approx(small.ctop_f)


# committed table

def test_committed_table_covers_locked_corners():
    assert TABLE.read_text().startswith("# written by python3 -m kulpumpsizer characterise")
    Devices.load(TABLE).require([corner.name for corner in characterise.corners(LIMITS)])


@pytest.mark.parametrize("corner, passives", [("tt", "nominal"), ("ss_cold", "low"), ("ff_cold", "high")])
def test_mim_against_kit_formula(corner, passives):
    measured = Devices.load(TABLE).unit_cap(corner, 30, 30)
    assert measured == pytest.approx(area.unit_capacitance(30, 30, passives) * 1e-12, rel=0.01)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_ron_against_drain_sweep(device):
    # the sweep row comes from the slope about Vds = 0 of a 1 um device, which the kit fits in another bin
    table = Devices.load(TABLE)
    rows = table.table
    sweep = rows[(rows["corner"] == "tt") & (rows["quantity"] == "ron_sweep_ohm_um") & (rows["device"] == device)]
    assert len(sweep) == 1
    assert table.ron("tt", device, 1.8) == pytest.approx(float(sweep["value"].iloc[0]), rel=0.25)


# runs

def test_passive_corner_swapped_in():
    kit = design.kit_path("sky130A")
    corners = {corner.name: corner for corner in characterise.corners(LIMITS)}
    lines = "\n".join(characterise.model_lines(corners["ss_cold"], kit))
    assert "parameters_cap_low.spice" in lines and "parameters_res_low.spice" in lines
    assert "rescap/res_low__cap_low.spice" in lines
    assert "_nom" not in lines and "typical" not in lines
    assert "parameters_cap_nom.spice" in "\n".join(characterise.model_lines(corners["tt"], kit))


def test_unknown_process_fails():
    corner = characterise.Corner("odd", "nokit", 1.8, 27)
    with pytest.raises(characterise.CharacteriseError, match="no section nokit"):
        characterise.model_lines(corner, design.kit_path("sky130A"))


def test_log_errors_and_missing_values_fail():
    run = characterise.Run("tt_ron", "", ("i_n_1p8",), None)
    assert characterise.values(run, "i_n_1p8 = -3.7e-04\n") == {"i_n_1p8": -3.7e-4}
    with pytest.raises(characterise.CharacteriseError, match="run tt_ron: ngspice reports 'Error: unknown subckt"):
        characterise.values(run, "Error: unknown subckt: xn_1p8\ni_n_1p8 = -3.7e-04\n")
    with pytest.raises(characterise.CharacteriseError, match="run tt_ron: ngspice printed no i_n_1p8"):
        characterise.values(run, "No. of Data Rows : 1\n")


def test_failed_run_leaves_table(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "devices.csv"
    out.write_text("earlier\n")
    with pytest.raises(characterise.CharacteriseError, match=r"run \w+: ngspice reports .*Timestep too small"):
        characterise.write_table(LIMITS, DESIGN, CASES / "negpump_core_wiring.spice", out, jobs=2)
    assert out.read_text() == "earlier\n"
    assert not (tmp_path / "devices.csv.partial").exists()


# alpha against a hand estimate

MAGIC_COEFFICIENTS = {"met3": (12.37e-18, 40.99e-18), "met2": (17.5e-18, 37.76e-18)}


def test_alpha_against_magic_coefficients():
    import klayout.db as db

    from kulpumpsizer import area, design
    from kulpumpsizer.layout import mim, tech

    # TA's met3 plates and met2 strips of the drawn array, times Magic's area and fringe coefficients
    sized = design.load(ROOT / "design" / "negpump.json")["flying"]
    layout = tech.new_layout()
    block = mim.flying_array(layout, unit=sized["unit_um"], rows=sized["rows"], columns=sized["columns"],
                             gap=sized["gap_um"], dummy=sized["dummy_um"])

    def layer(name):
        return db.Region(block.cell.begin_shapes_rec(tech.layer(layout, name))).merged()

    port = db.Region(block.ports["TA"].box.to_itype(layout.dbu))
    met2 = layer("met2").interacting(port)
    met3 = layer("met3").interacting(layer("via2").interacting(met2))
    estimate = 0.0
    for name, region in (("met2", met2), ("met3", met3)):
        per_area, per_edge = MAGIC_COEFFICIENTS[name]
        estimate += region.area() * layout.dbu ** 2 * per_area + region.perimeter() * layout.dbu * per_edge
    flying = sized["units"] * area.unit_capacitance(sized["unit_um"], sized["unit_um"], "nominal") * 1e-12

    table = Devices.load(ROOT / "design" / "devices.csv")
    assert estimate / flying == pytest.approx(table.alpha, rel=0.25)
