import dataclasses
import json
import pathlib
import re
import subprocess
import sys

import pytest

from kulpumpsizer import design, sizing

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "negpump.limits.toml"
DEVICES = ROOT / "design" / "devices.csv"
DESIGN = ROOT / "design" / "negpump.json"
LOAD = 10e-6


@pytest.fixture(scope="module")
def evaluator():
    return sizing.load_inputs(LIMITS, DEVICES, "sky130A")[1]


@pytest.fixture(scope="module")
def chosen(evaluator):
    return sizing.candidate_of(design.load(DESIGN))


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "kulpumpsizer", *args], cwd=ROOT, capture_output=True, text=True)


# the ten points of finding S4

def test_ten_points(evaluator):
    found = sizing.points(evaluator.limits)
    assert len(found) == 10
    assert {vdd for _, vdd in found} == {1.62, 1.95}
    assert {corner for corner, _ in found} == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}


def test_plan_spread_falls_as_the_supply_rises(evaluator, chosen):
    plan = sizing.Evaluator(evaluator.devices, evaluator.limits, spread=sizing.PLAN_SPREAD)
    nominal = dataclasses.replace(chosen, clock_mhz=3.5)
    assert plan.clock(nominal, "ss_cold", 1.62) == pytest.approx(2.0e6)
    assert plan.clock(nominal, "ss_cold", 1.95) == pytest.approx(2.0e6 * 1.62 / 1.95)
    assert plan.clock(nominal, "ff_hot", 1.62) == pytest.approx(4.5e6 * 1.95 / 1.62)


def test_oscillator_clock_rises_with_the_supply(evaluator, chosen):
    for corner in evaluator.limits["corners"]:
        assert evaluator.clock(chosen, corner, 1.95) > evaluator.clock(chosen, corner, 1.62)
    assert evaluator.clock(chosen, "tt", 1.8) == pytest.approx(chosen.clock_mhz * 1e6)


def test_plan_design_fails_only_at_the_other_supply(evaluator):
    # with the plan's input spread, 14 units and 40 pF meet every row at each corner's own
    # supply, but at 1.95 V the slow corners run at 1.66 MHz, where the ripple passes 50 mV
    plan = sizing.Evaluator(evaluator.devices, evaluator.limits, spread=sizing.PLAN_SPREAD)
    candidate = plan.coupling_sides(sizing.Candidate(14, 20, 24.0, 8.0, 3.5))
    failures = sizing.check(plan, candidate, LOAD, margins=False)
    assert failures and all(" at 1.95 V: ripple" in line for line in failures)
    assert {line.split()[0] for line in failures} == {"ss_cold", "ss_hot"}


# the chosen design

def test_committed_design_meets_every_row_and_the_overhead_rows_at_their_limits(evaluator, chosen):
    assert sizing.check(evaluator, chosen, LOAD, overhead_margins=False) == []
    missed = sizing.unmet(evaluator, chosen, LOAD)
    assert missed == sizing.check(evaluator, chosen, LOAD)
    assert all(": efficiency " in line or ": iq " in line for line in missed)


def test_overhead_rows_are_held_at_their_limits_before_they_are_dropped(evaluator, chosen):
    # the committed design misses the no-load margin and meets the limit, so the sizer took it
    # from the tier that holds the row at its limit (test_size_gives_the_committed_design); the
    # least area that ignores the row is smaller and misses the limit
    assert any(": iq " in line for line in sizing.check(evaluator, chosen, LOAD))
    assert sizing.check(evaluator, chosen, LOAD, overhead_margins=False) == []
    dropped = sizing._search(evaluator, LOAD, None, "off")
    assert dropped is not None
    assert any(": iq " in line for line in sizing.check(evaluator, dropped[1], LOAD, overhead_margins=False))
    assert dropped[0] < sizing.macro_area(chosen)


def test_plate_width_outside_the_measured_range_is_refused(evaluator, chosen):
    for width in (9.5, 20.5):
        wider = dataclasses.replace(chosen, plate_p_um=width, plate_n_um=width / 2)
        failures = sizing.check(evaluator, wider, LOAD)
        assert failures and "outside the 10 to 20 um" in failures[-1], failures
    inside = dataclasses.replace(chosen, plate_p_um=15.0, plate_n_um=7.5)
    assert not any("outside" in line for line in sizing.check(evaluator, inside, LOAD))


def test_plate_stage_is_in_series_with_every_transfer(evaluator, chosen):
    # review finding T6: the last plate stage's on-resistance adds to the switch's in both paths
    table = evaluator.devices
    wide = evaluator.figures(dataclasses.replace(chosen, plate_p_um=20.0, plate_n_um=10.0), "ss_hot", 1.62, LOAD)
    narrow = evaluator.figures(dataclasses.replace(chosen, plate_p_um=10.0, plate_n_um=5.0), "ss_hot", 1.62, LOAD)
    step_p = table.ron("ss_hot", "pfet_01v8", 1.62) * (1 / 10.0 - 1 / 20.0)
    step_n = table.ron("ss_hot", "nfet_01v8", 1.62) * (1 / 5.0 - 1 / 10.0)
    assert narrow["r_charge_ohm"] - wide["r_charge_ohm"] == pytest.approx(step_p, rel=1e-9)
    assert narrow["r_transfer_ohm"] - wide["r_transfer_ohm"] == pytest.approx(step_n, rel=1e-9)
    assert step_p > 0 and step_n > 0
    assert narrow["vout_max_v"] > wide["vout_max_v"] + 1e-3


def test_size_gives_the_committed_design(evaluator):
    found = sizing.size(evaluator, LOAD)
    data = sizing.design_data(found, LOAD, "sky130A", evaluator.devices)
    assert data == json.loads(DESIGN.read_text())


def test_pareto_front_falls_back_without_the_no_load_row(evaluator, chosen):
    # no candidate meets iq with its margin, so the front is taken over the candidates that
    # meet it at its limit, as the sizer does, and it starts at the sized design
    front = sizing.pareto(evaluator, LOAD)
    assert front and front[0][0] == round(sizing.macro_area(chosen))
    areas = [area for area, _, _ in front]
    scores = [score for _, _, score in front]
    assert areas == sorted(set(areas)) and scores == sorted(set(scores))


def test_smaller_designs_fail(evaluator, chosen):
    for smaller in (dataclasses.replace(chosen, flying_units=chosen.flying_units - 2),
                    dataclasses.replace(chosen, output_units=chosen.output_units - 2)):
        smaller = evaluator.coupling_sides(smaller)
        assert sizing.check(evaluator, smaller, LOAD), smaller


def test_pfet_coupling_ratio_at_every_corner(evaluator, chosen):
    for corner, entry in evaluator.limits["corners"].items():
        figures = evaluator.figures(chosen, corner, entry["vdd"], LOAD)
        assert figures["drive_p_v"] >= 0.8 * entry["vdd"] - 1e-9
        assert figures["drive_n_v"] >= 0.6 * entry["vdd"] - 1e-9


# cases just past each limit

def worst(evaluator, candidate):
    """The worst predicted figure of each row over its points."""
    figures = {"vout": -9.0, "ripple": 0.0, "iq": 0.0, "dropout": 1e9}
    for corner, vdd in sizing.points(evaluator.limits):
        loaded = evaluator.figures(candidate, corner, vdd, LOAD)
        idle = evaluator.figures(candidate, corner, vdd, 0.0)
        if vdd == 1.62:
            figures["vout"] = max(figures["vout"], loaded["vout_max_v"])
        figures["ripple"] = max(figures["ripple"], loaded["ripple_mv"])
        figures["iq"] = max(figures["iq"], idle["idd_ua"])
        figures["dropout"] = min(figures["dropout"], loaded["dropout_ua"])
    figures["efficiency"] = sizing.tt_efficiency(evaluator, candidate, LOAD)
    figures["area"] = sizing.macro_area(candidate)
    return figures


@pytest.mark.parametrize("row", ["vout", "ripple", "iq", "efficiency", "area"])
def test_row_just_past_its_limit(evaluator, chosen, row):
    figure = worst(evaluator, chosen)[row]
    margin = sizing.MARGIN
    # the limit that the figure meets exactly with its margin
    exact = {
        "vout": figure + margin["vout_v"],
        "ripple": figure / (1 - margin["ripple"]),
        "iq": figure / (1 - margin["iq"]),
        "efficiency": figure - margin["efficiency_pct"],
        "area": figure / (1 - margin["area"]),
    }[row]
    bound = "min" if row == "efficiency" else "max"
    step = 1e-6 * max(1.0, abs(exact))
    saved = evaluator.limits
    try:
        for shift, fails in ((step, False), (-step, True)):
            limits = json.loads(json.dumps(saved))
            limits["rows"][row][bound] = exact + (shift if bound == "max" else -shift)
            evaluator.limits = limits
            # the overhead rows may miss on their own, so only this row's failures count
            failures = [line for line in sizing.check(evaluator, chosen, LOAD)
                        if f": {row} " in line or line.startswith(row)]
            assert bool(failures) == fails, (row, shift, failures)
    finally:
        evaluator.limits = saved


def test_dropout_just_past_its_margin(evaluator, chosen):
    least = worst(evaluator, chosen)["dropout"] * 1e-6 / sizing.MARGIN["dropout"]
    inside = sizing.check(evaluator, chosen, least * (1 - 1e-6))
    past = sizing.check(evaluator, chosen, least * (1 + 1e-6))
    assert not any("drop-out load" in line for line in inside)
    assert any("drop-out load" in line for line in past)


def test_failing_point_is_named_in_both_orders(evaluator, chosen):
    # swap which slow corner runs slower, and the failure must follow it
    for slow, other in (("ss_cold", "ss_hot"), ("ss_hot", "ss_cold")):
        spread = dict(sizing.PLAN_SPREAD, **{slow: 1.0 / 3.5, other: 1.0})
        judge = sizing.Evaluator(evaluator.devices, evaluator.limits, spread=spread)
        failures = [line for line in sizing.check(judge, chosen, LOAD) if "drop-out" in line]
        assert failures and all(line.startswith(slow) for line in failures), failures


def test_output_shape_is_the_squarest():
    assert sizing.output_shape(28) in ((4, 7), (7, 4))
    rows, columns = sizing.output_shape(28)
    assert rows * columns == 28
    assert sizing.output_shape(12) in ((3, 4), (4, 3))


# predict

def test_predict_prints_every_figure():
    result = run_cli("predict", "--corner", "ss_cold")
    assert result.returncode == 0, result.stderr
    for name in ("vout_max_v", "vout_mean_v", "ripple_mv", "idd_ua", "efficiency_pct"):
        assert re.search(rf"^{name} = -?[0-9.]+$", result.stdout, re.M), name


def test_predict_reports_no_start_just_past_the_dropout():
    dropout = float(re.search(r"^dropout_ua = (\S+)$", run_cli("predict", "--corner", "ss_cold").stdout, re.M)[1])
    below = run_cli("predict", "--corner", "ss_cold", "--load-ua", f"{dropout * 0.999:.6f}")
    assert below.returncode == 0 and "vout_max_v" in below.stdout
    past = run_cli("predict", "--corner", "ss_cold", "--load-ua", f"{dropout * 1.001:.6f}")
    assert past.returncode == 1
    assert "no start" in past.stdout and "vout_max_v" not in past.stdout


def test_predict_overrides():
    base = run_cli("predict", "--corner", "tt")
    slower = run_cli("predict", "--corner", "tt", "--freq-mhz", "2", "--cout-pf", "20", "--vdd", "1.62")
    assert "freq_mhz = 2" in slower.stdout and "vdd_v = 1.62" in slower.stdout
    ripple = [float(re.search(r"^ripple_mv = (\S+)$", text, re.M)[1]) for text in (base.stdout, slower.stdout)]
    assert ripple[1] > ripple[0]


def test_predict_unknown_corner_fails():
    result = run_cli("predict", "--corner", "nosuch")
    assert result.returncode == 2 and "nosuch" in result.stderr


# bad input leaves the design alone

LIMITS_TEXT = LIMITS.read_text()


def sized_with(tmp_path, limits_text=None, devices_text=None, kit="sky130A", devices_path=None):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT if limits_text is None else limits_text)
    devices = devices_path or tmp_path / "devices.csv"
    if devices_path is None:
        devices.write_text(DEVICES.read_text() if devices_text is None else devices_text)
    out = tmp_path / "negpump.json"
    out.write_text("old design\n")
    result = run_cli("size", "--limits", str(limits), "--devices", str(devices), "--kit", kit, "--out", str(out))
    assert out.read_text() == "old design\n"
    assert result.returncode == 2, result.stdout + result.stderr
    return result.stderr


def test_garbled_limits(tmp_path):
    assert "limits.toml" in sized_with(tmp_path, limits_text=LIMITS_TEXT.replace("[[spec]]", "[[spec]", 1))


def test_missing_row(tmp_path):
    text = re.sub(r'\[\[spec\]\]\nname = "ripple".*?(?=\n\[\[spec\]\])', "", LIMITS_TEXT, flags=re.S)
    assert "'ripple' is missing" in sized_with(tmp_path, limits_text=text)


def test_unknown_kit(tmp_path):
    assert "nokit" in sized_with(tmp_path, kit="nokit")
    assert "nokit" in sized_with(tmp_path, limits_text=LIMITS_TEXT.replace('kit = "sky130"', 'kit = "nokit"'))


def test_missing_devices(tmp_path):
    assert "absent.csv" in sized_with(tmp_path, devices_path=tmp_path / "absent.csv")


def test_devices_without_a_corner(tmp_path):
    text = "\n".join(line for line in DEVICES.read_text().splitlines() if not line.startswith("ss_hot,")) + "\n"
    assert "ss_hot" in sized_with(tmp_path, devices_text=text)


def test_specification_no_design_meets(tmp_path):
    text = LIMITS_TEXT.replace("max = -1.40", "max = -1.70", 1)
    assert "no design meets" in sized_with(tmp_path, limits_text=text)


@pytest.mark.parametrize("nfet", [9.9, 10.1])
def test_plate_nfet_off_the_measured_ratio_is_refused(evaluator, chosen, nfet):
    # the stage's charge is measured with its nfet at half the pfet width
    other = dataclasses.replace(chosen, plate_n_um=nfet)
    failures = sizing.check(evaluator, other, LOAD)
    assert failures and "measured with the nfet at 0.5" in failures[-1], failures


def test_overhead_current_against_the_table_rows(evaluator, chosen):
    # hand sum at tt and 1.8 V, a measured supply, with the oscillator's current interpolated
    # in 1/L between the two drawn lengths; the drawn length is on a 0.5 um grid and the
    # evaluator's is not, hence 1%
    rows = {}
    for line in DEVICES.read_text().splitlines():
        fields = line.split(",")
        if len(fields) == 8 and fields[0] == "tt" and fields[4] == "1.8":
            rows[(fields[1], fields[3])] = float(fields[5])
    short, long = rows[("osc_supply_a", "4")], rows[("osc_supply_a", "8")]
    length = design.load(DESIGN)["oscillator"]["resistor_l_um"]
    oscillator = long + (short - long) * (1 / length - 1 / 8) / (1 / 4 - 1 / 8)
    freq = 3.0e6
    expected = (rows[("logic_static_a", "")] + oscillator
                + (rows[("logic_charge_c", "")] + rows[("plate_charge_c_per_um", "")] * chosen.plate_p_um) * freq)
    assert evaluator.overhead_current(chosen, "tt", 1.8, freq) == pytest.approx(expected, rel=0.01)
    figures = evaluator.figures(chosen, "tt", 1.8, LOAD, freq=freq)
    assert figures["overhead_ua"] == pytest.approx(expected * 1e6, rel=0.01)
    assert figures["overhead_ua"] < figures["idd_ua"]
