import pathlib

import pytest

from kulpumpsizer import benches, design, oscillator
from kulpumpsizer.devices import Devices

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def table():
    return Devices.load(ROOT / "design" / "devices.csv")


@pytest.fixture(scope="module")
def settings():
    return design.load(ROOT / "design" / "negpump.json")["oscillator"]


# circuit

@pytest.mark.parametrize("stages", [2, 4, 1])
def test_ring_needs_an_odd_count(stages):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.circuit(5.0, stages)


@pytest.mark.parametrize("stages", [3, 5])
def test_every_ring_node_has_its_four_pins(stages):
    devices = oscillator.circuit(5.0, stages)
    assert len({device.name for device in devices}) == len(devices)
    for stage in range(1, stages + 1):
        node = f"R{stage}"
        pins = [device.name for device in devices for net in (device.drain, device.gate) if net == node]
        # source drain, sink drain, next switch gate, and a load gate (the buffer's on the last node)
        assert len(pins) == 4, (node, pins)


def test_resistor_length_lands_in_the_netlist():
    resistor = [device for device in oscillator.circuit(7.5) if device.name == "MR1"][0]
    assert resistor.l == 7.5 and resistor.gate == "RUNB"


# equations

def test_typical_clock_by_hand(table, settings):
    # design/devices.csv at tt: 183.7 nA at 1.8 V for a 10 um resistor, so 306 nA at 6 um;
    # a node of 3.52 fF of gates and drains and 8.6 fF of wiring; k = 0.678
    # t = 12.1 fF * 1.8 V / (2 * 306 nA) = 35.6 ns, f = 0.678 / (2 * 3 * 35.6 ns) = 3.17 MHz
    assert settings["resistor_l_um"] == 6.0 and settings["stages"] == 3
    predicted = oscillator.frequency(table, "tt", 1.8, 6.0, 3, table.osc_wiring_f)
    assert predicted == pytest.approx(3.17e6, rel=0.05)


def test_clock_goes_as_the_bias_current(table):
    wiring = table.osc_wiring_f
    long = oscillator.frequency(table, "tt", 1.8, 10.0, wiring_f=wiring)
    short = oscillator.frequency(table, "tt", 1.8, 5.0, wiring_f=wiring)
    assert short == pytest.approx(2 * long)


def test_wiring_slows_the_ring(table):
    bare = oscillator.frequency(table, "tt", 1.8, 5.5)
    wired = oscillator.frequency(table, "tt", 1.8, 5.5, wiring_f=table.osc_wiring_f)
    node = oscillator.node_capacitance(table, "tt")
    assert wired / bare == pytest.approx(node / (node + table.osc_wiring_f))


@pytest.mark.parametrize("vdd", [1.61, 1.96])
def test_supply_outside_the_bias_runs_fails(table, vdd):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.bias_current(table, "tt", vdd, 5.5)


def test_bias_between_supplies(table):
    low, middle, high = (oscillator.bias_current(table, "tt", vdd, 10.0) for vdd in (1.62, 1.71, 1.8))
    assert low < middle < high
    assert middle == pytest.approx((low + high) / 2)


def test_resistor_for_the_nominal_clock(table, settings):
    clock = design.load(ROOT / "design" / "negpump.json")["clock_mhz"] * 1e6
    length = oscillator.resistor_for(table, clock, wiring_f=table.osc_wiring_f)
    assert length == settings["resistor_l_um"]
    assert length / oscillator.RESISTOR_STEP_UM == pytest.approx(round(length / oscillator.RESISTOR_STEP_UM))
    with pytest.raises(oscillator.OscillatorError):
        oscillator.resistor_for(table, 40e6, wiring_f=table.osc_wiring_f)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.resistor_for(table, 0.2e6, wiring_f=table.osc_wiring_f)


def test_spread_does_not_depend_on_the_resistor(table):
    ratios = oscillator.spread(table, ["ss_cold", "ff_hot"], [1.62, 1.95], table.osc_wiring_f)
    for (corner, vdd), ratio in ratios.items():
        for length in (4.0, 8.0):
            direct = (oscillator.frequency(table, corner, vdd, length, wiring_f=table.osc_wiring_f)
                      / oscillator.frequency(table, "tt", 1.8, length, wiring_f=table.osc_wiring_f))
            assert direct == pytest.approx(ratio)


# window and spread

def test_window_just_inside_and_just_past():
    assert oscillator.check_window({"slow": 2.0e6, "fast": 4.0e6}) == []
    assert oscillator.check_window({"slow": 2.25e6, "fast": 4.5e6}) == []
    assert oscillator.check_window({"slow": 1.9999e6, "fast": 3.0e6})[0].startswith("slow")
    assert oscillator.check_window({"slow": 2.5e6, "fast": 4.5001e6})[0].startswith("fast")


@pytest.mark.parametrize("clocks", [{"a": 2.0e6, "b": 4.0001e6}, {"a": 4.0001e6, "b": 2.0e6}])
def test_spread_just_past_two_in_both_orders(clocks):
    assert oscillator.check_window(clocks) == ["spread 2.00 is over 2 to 1"]


def test_predicted_corners_meet_the_window(table, settings):
    clocks = {corner: oscillator.frequency(table, corner, vdd, settings["resistor_l_um"], settings["stages"],
                                           table.osc_wiring_f)
              for corner, vdd in (("tt", 1.8), ("ss_cold", 1.62), ("ss_hot", 1.62), ("ff_cold", 1.95), ("ff_hot", 1.95))}
    assert oscillator.check_window(clocks) == []


# the bench outside signoff

def test_bench_needs_signoff_settings(monkeypatch):
    for name in ("DIR", "CORNER", "VDD", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(benches.BenchError, match="SIGNOFF_"):
        benches.main("osc")


def test_unknown_bench_fails():
    with pytest.raises(benches.BenchError, match="nosuch"):
        benches.main("nosuch")


def test_deck_error_fails(tmp_path):
    with pytest.raises(benches.BenchError):
        benches.run_deck(tmp_path, "broken", "* broken\nr1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n")


# the fit bench's deck

def test_fit_deck_takes_signoff_models_and_the_point():
    deck = benches.fit_deck(benches.FIT_DECK.read_text(), "header.spice", "core.spice", 1.25e6, 32e-12, -1.6)
    assert '.include "header.spice"' in deck and '.include "core.spice"' in deck
    assert ".lib" not in deck and ".temp" not in deck and ".param vdd " not in deck
    assert ".param period = 8e-07" in deck and ".param cout = 3.2e-11" in deck and ".param start = -1.6" in deck


def test_fit_deck_without_a_line_fails():
    template = "\n".join(line for line in benches.FIT_DECK.read_text().splitlines() if not line.startswith(".param cout"))
    with pytest.raises(benches.BenchError, match="param cout"):
        benches.fit_deck(template, "header.spice", "core.spice", 1.25e6, 32e-12, -1.6)
