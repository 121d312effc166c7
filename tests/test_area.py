import math

import pytest

from kulpumpsizer import area


# spacing limits

def test_least_gaps():
    assert area.capm_gap(same_plate=False) == pytest.approx(1.48)
    assert area.capm_gap(same_plate=True) == pytest.approx(0.84)


@pytest.mark.parametrize("gap", [1.475, 1.0, 0.84])
def test_gap_below_limit_on_different_plates(gap):
    with pytest.raises(ValueError):
        area.check_gap(gap, same_plate=False)


@pytest.mark.parametrize("gap", [1.48, 1.485, 1.5])
def test_gap_at_limit_on_different_plates(gap):
    assert area.check_gap(gap, same_plate=False) == pytest.approx(gap)


def test_gap_on_one_plate():
    with pytest.raises(ValueError):
        area.check_gap(0.835, same_plate=True)
    assert area.check_gap(0.84, same_plate=True) == pytest.approx(0.84)


def test_unit_side_limits():
    area.check_unit(40.0, 40.0)
    area.check_unit(1.0, 40.0)
    for width, length in [(40.005, 30.0), (30.0, 40.005), (0.995, 30.0), (30.0, 0.995)]:
        with pytest.raises(ValueError):
            area.check_unit(width, length)


# garbled input

@pytest.mark.parametrize("width", ["30", None, float("nan"), float("inf"), -30.0, 0.0, True, 30.001])
def test_garbled_unit(width):
    with pytest.raises((ValueError, TypeError)):
        area.check_unit(width, 30.0)


@pytest.mark.parametrize("gap", ["1.5", None, float("nan"), -1.5])
def test_garbled_gap(gap):
    with pytest.raises((ValueError, TypeError)):
        area.check_gap(gap, same_plate=False)


def test_plate_flag_must_be_boolean():
    with pytest.raises(TypeError):
        area.capm_gap("no")
    with pytest.raises(TypeError):
        area.check_gap(1.5, None)


@pytest.mark.parametrize("rows, columns", [(0, 7), (4, 0), (-4, 7), (4.0, 7), ("4", 7), (None, 7), (True, 7)])
def test_garbled_counts(rows, columns):
    with pytest.raises((ValueError, TypeError)):
        area.array_size(rows, columns, 30.0, 1.5)


@pytest.mark.parametrize("keywords", [
    {"dummy": 0.5}, {"dummy": -2.0}, {"side_margin": -1.0}, {"side_margin": "7"},
    {"end_margin": -0.005},
])
def test_garbled_ring(keywords):
    with pytest.raises((ValueError, TypeError)):
        area.array_size(4, 7, 30.0, 1.5, **keywords)
    with pytest.raises((ValueError, TypeError)):
        area.flying_size(4, 7, 30.0, 1.5, **keywords)


@pytest.mark.parametrize("rows, columns", [(0, 7), (4, 0), (4.0, 7), ("4", 7), (None, 7), (True, 7), (2, 7), (6, 7)])
def test_garbled_flying_counts(rows, columns):
    with pytest.raises((ValueError, TypeError)):
        area.flying_size(rows, columns, 30.0, 1.5)


def test_flying_gaps_at_their_limits():
    area.flying_size(4, 7, 30.0, 1.48, unit_gap=0.84)
    with pytest.raises(ValueError):
        area.flying_size(4, 7, 30.0, 1.475)
    with pytest.raises(ValueError):
        area.flying_size(4, 7, 30.0, 1.5, unit_gap=0.835)
    with pytest.raises(ValueError):
        area.flying_size(4, 7, 30.0, 1.5, dummy=0)


def test_array_rejects_tight_gap_and_large_unit():
    with pytest.raises(ValueError):
        area.array_size(4, 7, 30.0, 1.475)
    with pytest.raises(ValueError):
        area.array_size(4, 7, 40.005, 1.5)


@pytest.mark.parametrize("capacitance", ["25", None, 0.0, -25.0, float("nan"), float("inf")])
def test_garbled_capacitance(capacitance):
    with pytest.raises((ValueError, TypeError)):
        area.units_for(capacitance, 30.0)


def test_unknown_passive_corner():
    with pytest.raises(ValueError):
        area.units_for(25.0, 30.0, passives="nokit")


# planned figures

def test_unit_pitch():
    assert area.unit_pitch(30.0, same_plate=False) == pytest.approx(31.5)
    assert area.unit_pitch(30.0, same_plate=True) == pytest.approx(30.9)


def test_flying_array_area():
    width, height = area.flying_size(4, 7, 30.0, 1.5)
    assert width == pytest.approx(7 * 30 + 6 * 0.9 + 2 * (1.775 + 2.0 + 0.14 + 6.3))
    assert height == pytest.approx(4 * 30 + 1.5 + 0.9 + 1.5 + 2 * (1.5 + 2.0 + 0.14 + 0.3))
    assert area.flying_area(4, 7, 30.0, 1.5) == pytest.approx(31078, rel=0.001)


def test_rows_of_one_net_share_a_plate():
    _, four = area.flying_size(4, 7, 30.0, 1.5)
    _, eight = area.flying_size(8, 7, 30.0, 1.5)
    assert eight - four == pytest.approx(4 * 30 + 2 * 1.5 + 2 * 0.9)


def test_side_gap_for_bottom_plate_access():
    assert area.side_gap(1.5) == pytest.approx(1.775)
    assert area.side_gap(1.775) == pytest.approx(1.775)
    assert area.side_gap(1.78) == pytest.approx(1.78)
    assert area.side_gap(2.0) == pytest.approx(2.0)


def test_output_array_area():
    size = area.array_area(4, 5, 30.0, 0.9, same_plate=True, dummy=0, side_margin=7.0, end_margin=7.0)
    assert size == pytest.approx(23000, rel=0.03)


def test_area_without_margin_follows_rules():
    width, height = area.array_size(1, 1, 30.0, 1.48, dummy=1.0, side_margin=0, end_margin=0)
    assert width == pytest.approx(30 + 2 * (1.48 + 1.0 + 0.14))
    assert height == width


# capacitance

def test_flying_capacitor_units():
    assert area.units_for(25.0, 30.0) == 14
    total = 14 * area.unit_capacitance(30.0, 30.0)
    assert 24.0 <= total <= 27.0


def test_passive_spread():
    nominal = area.unit_capacitance(30.0, 30.0)
    low = area.unit_capacitance(30.0, 30.0, passives="low")
    high = area.unit_capacitance(30.0, 30.0, passives="high")
    assert 0.85 < low / nominal < 0.92
    assert 1.08 < high / nominal < 1.15
    assert area.units_for(25.0, 30.0, passives="low") > 14


def test_units_reach_target():
    for target in (0.15, 1.0, 25.0, 40.0):
        count = area.units_for(target, 30.0)
        each = area.unit_capacitance(30.0, 30.0)
        assert count * each >= target
        assert (count - 1) * each < target or count == 1
        assert math.isfinite(each)
