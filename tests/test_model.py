import math

import pytest

from kulpumpsizer import model


# stages and equation (1)

def test_weights_of_the_three_stage_pump():
    assert model.weights(3) == [4, 2, 1]
    assert model.weights(1) == [1]
    assert model.gain(3) == 7


@pytest.mark.parametrize("stages", [0, -1, 1.5, "3", None, True])
def test_garbled_stages(stages):
    with pytest.raises(model.ModelError):
        model.weights(stages)


def test_drop_of_equation_one():
    # section IV: V = -7 VDD + I0 t (4/C1 + 2/C3 + 1/C5), here with t = 1/(2f)
    caps = [50e-12, 35e-12, 25e-12]
    expected = -7 * 2.5 + 40e-6 / (2 * 1e6) * (4 / 50e-12 + 2 / 35e-12 + 1 / 25e-12)
    assert model.output(2.5, 40e-6, 1e6, caps) == pytest.approx(expected)


def test_single_stage_drop_by_hand():
    # 10 uA, 3.5 MHz, 25 pF: 10e-6 / (7e6 * 25e-12) = 57.1 mV
    assert model.drop(10e-6, 3.5e6, [25e-12]) == pytest.approx(0.05714, rel=1e-3)


@pytest.mark.parametrize("load, freq, caps", [(-1e-6, 1e6, [1e-12]), (1e-6, 0, [1e-12]), (1e-6, 1e6, [0.0]),
                                              (1e-6, float("nan"), [1e-12]), (1e-6, 1e6, ["1p"])])
def test_garbled_drop_inputs(load, freq, caps):
    with pytest.raises(model.ModelError):
        model.drop(load, freq, caps)


# capacitor ratio

@pytest.mark.parametrize("stages", range(1, 7))
def test_numerical_ratio_meets_closed_form(stages):
    found = model.best_ratio(stages)
    closed = model.closed_ratio(stages)
    assert len(found) == stages
    for value, expected in zip(found, closed):
        assert value == pytest.approx(expected, rel=1e-4)


def test_three_stages_give_two_root_two_one():
    assert model.best_ratio(3) == pytest.approx([2.0, math.sqrt(2), 1.0], rel=1e-4)


def test_best_split_beats_its_neighbours():
    total = 100e-12
    best = model.split(total, 3)
    least = model.drop(1e-5, 1e6, best)
    assert sum(best) == pytest.approx(total)
    for shift in (-0.02, 0.02):
        other = [best[0] * (1 + shift), best[1], total - best[0] * (1 + shift) - best[1]]
        assert model.drop(1e-5, 1e6, other) > least


# efficiency of equation (6)

def plan_pump(**changes):
    settings = dict(vdd=1.8, load=10e-6, caps=(25e-12,), alpha=0.01, beta=0.01, coupling=20e-15,
                    shifters=4 * 0.1e-12, driver_energy=2e-12, constant=2.7e-6)
    settings.update(changes)
    return model.Pump(**settings)


def test_efficiency_without_parasitics_is_equation_five():
    # C1 : C3 : C5 = 2 : sqrt 2 : 1 with C5 = C gives sum(w/C) = (3 + sqrt 2) / C, and t = 1/(2f)
    pump = model.Pump(vdd=2.5, load=40e-6, caps=(50e-12, 50e-12 / math.sqrt(2), 25e-12))
    freq = 5e6
    assert pump.efficiency(freq) == pytest.approx(1 - (3 + math.sqrt(2)) * 40e-6 / (2 * 7 * 2.5 * 25e-12 * freq))


def test_optimum_is_interior():
    pump = plan_pump()
    best = model.optimum_frequency(pump)
    assert 1e5 < best < 1e8
    assert pump.efficiency(best / 2) < pump.efficiency(best)
    assert pump.efficiency(2 * best) < pump.efficiency(best)


def test_plate_coupling_costs_four_c_vdd_f():
    base = plan_pump(coupling=0.0)
    coupled = plan_pump(coupling=0.178e-12)
    extra = (coupled.input_power(3.5e6) - base.input_power(3.5e6)) / 1.8
    assert extra == pytest.approx(4 * 0.178e-12 * 1.8 * 3.5e6)
    assert extra == pytest.approx(4.49e-6, rel=1e-2)


def test_shifter_charge_is_the_series_capacitance():
    # a 0.4 pF coupling capacitor on a 0.1 pF gate takes 0.08 pF, not 0.4 pF
    series = 0.4e-12 * 0.1e-12 / (0.4e-12 + 0.1e-12)
    pump = plan_pump(shifters=series, coupling=0.0, alpha=0.0, beta=0.0, driver_energy=0.0, constant=0.0)
    assert pump.terms(4.5e6)["shifters"] == pytest.approx(series * 1.8 ** 2 * 4.5e6)
    assert pump.terms(4.5e6)["shifters"] < 0.25 * 0.4e-12 * 1.8 ** 2 * 4.5e6


def test_terms_add_up_to_the_input_power():
    pump = plan_pump()
    terms = pump.terms(3.5e6)
    assert sum(terms.values()) + 1.8 * 10e-6 == pytest.approx(pump.input_power(3.5e6))


def test_no_optimum_without_load():
    with pytest.raises(model.ModelError):
        model.optimum_frequency(plan_pump(load=0.0))


def test_optimum_at_a_bound_fails():
    # with no switching cost the efficiency rises without end, so the search ends at its bound
    with pytest.raises(model.ModelError):
        model.optimum_frequency(model.Pump(vdd=1.8, load=10e-6, caps=(25e-12,)))


# soft start limit

def test_dropout_load():
    # 2 f C offset: 2 MHz, 22.5 pF and 0.2 V give 18 uA
    assert model.dropout_load(2e6, 22.5e-12, 0.2) == pytest.approx(18e-6)


# branch model limits

def test_fast_switches_give_the_slow_switching_forms():
    # with switches far faster than the half period the peak is -VDD + I0/(2fC), and the
    # instant charge sharing puts the mean I0/(4f(C+Cout)) below it
    figures = model.branch(1.8, 10e-6, 3.5e6, 25e-12, 40e-12, 1.0, 1.0)
    assert figures["peak"] == pytest.approx(-1.8 + 10e-6 / (2 * 3.5e6 * 25e-12), abs=1e-5)
    assert figures["ripple"] == pytest.approx(10e-6 / (2 * 3.5e6 * 65e-12), rel=5e-3)
    assert figures["peak"] - figures["mean"] == pytest.approx(10e-6 / (4 * 3.5e6 * 65e-12), rel=5e-3)
    assert figures["closed"] == pytest.approx(figures["peak"], abs=1e-5)


def test_no_load_sits_at_the_shared_swing():
    figures = model.branch(1.8, 0.0, 3.5e6, 25e-12, 40e-12, 2e3, 5e3, dead=20e-9, top=0.5e-12)
    assert figures["peak"] == pytest.approx(-1.8 * 25 / 25.5, abs=1e-9)
    assert figures["ripple"] == pytest.approx(0.0, abs=1e-12)
