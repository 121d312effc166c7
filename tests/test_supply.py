import pathlib

import numpy as np
import pytest

from kulpumpsizer import benches, measure

VDD = 1.8
PERIOD = 250e-9


def _waves(periods=8, vneg=-1.7, drift=0.0, currents=(-2e-6, -10e-6, -12e-6, -1e-9)):
    time = np.linspace(0, periods * PERIOD, periods * 200 + 1)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    values = {"CLK": clock, "VNEG": vneg + drift * time / time[-1]}
    for name, current in zip(measure.SUPPLIES, currents):
        values[name] = np.full_like(time, current)
    return time, values


def test_currents_and_efficiency_against_a_hand_calculation():
    time, values = _waves()
    found = measure.supply(time, values, VDD, 10e-6, periods=5)
    assert found["idd_a"] == pytest.approx(24.001e-6)
    assert found["idd_plate_a"] == pytest.approx(12e-6)
    assert found["idd_osc_a"] == pytest.approx(2e-6)
    assert found["vout_mean_v"] == pytest.approx(-1.7)
    assert found["efficiency_pct"] == pytest.approx(100 * 1.7 * 10e-6 / (1.8 * 24.001e-6))
    assert found["freq_hz"] == pytest.approx(1 / PERIOD, rel=1e-3)


def test_no_load_has_no_efficiency():
    time, values = _waves(vneg=-1.799)
    assert "efficiency_pct" not in measure.supply(time, values, VDD, 0.0)


@pytest.mark.parametrize("part, fails", [(0.99, False), (1.01, True)])
def test_drift_just_inside_and_past_five_percent_of_the_drop(part, fails):
    # a 100 mV drop allows 5 mV over the five-period window, which is 5/8 of the run
    allowed = 0.05 * 0.1
    time, values = _waves(vneg=-1.7, drift=part * allowed * 8 / 5)
    # the mean moves with the drift, so the drop is re-centred on 100 mV in the window
    values["VNEG"] -= np.interp(np.mean([3 * PERIOD, 8 * PERIOD]), time, values["VNEG"]) + 1.7
    if fails:
        with pytest.raises(measure.MeasureError, match="moves"):
            measure.supply(time, values, VDD, 10e-6)
    else:
        measure.supply(time, values, VDD, 10e-6)


@pytest.mark.parametrize("drift, fails", [(0.99e-3, False), (1.01e-3, True)])
def test_drift_floor_of_one_millivolt_near_no_drop(drift, fails):
    time, values = _waves(vneg=-1.7995, drift=drift * 8 / 5)
    if fails:
        with pytest.raises(measure.MeasureError, match="moves"):
            measure.supply(time, values, VDD, 0.0)
    else:
        measure.supply(time, values, VDD, 0.0)


def test_missing_waveform_fails():
    time, values = _waves()
    del values["PLATE"]
    with pytest.raises(measure.MeasureError, match="PLATE"):
        measure.supply(time, values, VDD, 10e-6)


def test_too_few_periods_fail():
    time, values = _waves(periods=4)
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.supply(time, values, VDD, 10e-6)


def test_supplies_that_sink_fail():
    time, values = _waves(currents=(1e-6, 1e-6, 1e-6, 1e-6))
    with pytest.raises(measure.MeasureError, match="deliver"):
        measure.supply(time, values, VDD, 10e-6)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("0 1 0 2 0 3 0 4 0 5 0 6\n1e-9 1 1e-9 2 1e-9 x 1e-9 4 1e-9 5 1e-9 6\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_columns(path, benches.SUPPLY_WAVES)


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("0", 0.0), ("0.0", 0.0), ("1e-05", 1e-5),
                                         ("2meg", 2e6), ("40p", 40e-12), (" 5M ", 5e-3)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["ten", "", "u", "1e999"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.spice_number(text)


# total supply current of the supply bench, runs of the second drive-power cut listed in the
# phase generator's manual page; signoff's predict rows hold the same points on every run
RECORDED_UA = {("tt", 1.8, 10e-6): 22.379, ("ff_hot", 1.95, 0.0): 19.104}


@pytest.mark.parametrize("point", sorted(RECORDED_UA))
def test_predict_within_ten_percent_of_the_recorded_bench(point):
    from kulpumpsizer import design, sizing

    corner, vdd, load = point
    root = pathlib.Path(__file__).resolve().parents[1]
    _, evaluator = sizing.load_inputs(root / "signoff/negpump.limits.toml", root / "design/devices.csv", "sky130A")
    candidate = sizing.candidate_of(design.load(root / "design/negpump.json"))
    predicted = evaluator.figures(candidate, corner, vdd, load)["idd_ua"]
    assert measure.error_pct(RECORDED_UA[point], predicted) < 10


def test_prediction_at_the_bench_clock(tmp_path, monkeypatch, capsys):
    # a run at 4 MHz where predict's own clock at tt and 1.8 V is 3.5 MHz
    from kulpumpsizer import design, sizing

    time, values = _waves()
    columns = []
    for name in benches.SUPPLY_WAVES:
        columns += [time, values[name]]
    np.savetxt(tmp_path / "supply.txt", np.column_stack(columns))
    root = pathlib.Path(__file__).resolve().parents[1]
    monkeypatch.chdir(root)
    for name, value in (("DIR", str(tmp_path)), ("CORNER", "tt"), ("VDD", "1.8"), ("ILOAD", "10u")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    benches.supply_post()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    _, evaluator = sizing.load_inputs("signoff/negpump.limits.toml", "design/devices.csv", "sky130A")
    candidate = sizing.candidate_of(design.load("design/negpump.json"))
    at_clock = evaluator.figures(candidate, "tt", 1.8, 10e-6, freq=1 / PERIOD)["idd_ua"]
    own = evaluator.figures(candidate, "tt", 1.8, 10e-6)["idd_ua"]
    assert float(printed["freq_mhz"]) == pytest.approx(4.0, rel=1e-3)
    assert float(printed["idd_predicted_at_clock_ua"]) == pytest.approx(at_clock, rel=1e-4)
    assert float(printed["idd_predicted_ua"]) == pytest.approx(own, rel=1e-4)
    assert at_clock > own + 1.0
    assert float(printed["idd_error_at_clock_pct"]) == pytest.approx(
        measure.error_pct(float(printed["idd_ua"]), at_clock), rel=1e-3)
