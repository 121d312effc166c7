import numpy as np
import pytest

from kulpumpsizer import measure


def idle(samples=50, vneg=-1.5):
    """Core nodes resting with every junction reverse-biased."""
    flat = np.zeros(samples)
    return {
        "NA": flat - 0.1, "NB": flat - 0.1, "GPA": flat - 0.2, "GPB": flat - 0.2,
        "GNA": flat + vneg + 0.1, "GNB": flat + vneg + 0.1, "VNEG": flat + vneg, "VDD": flat + 1.8,
    }


def test_quiet_core_has_no_forward_bias():
    name, bias = measure.worst(measure.forward(idle()))
    assert bias < 0


def test_drain_just_past_limit():
    values = idle()
    values["NA"][20] = 0.301
    name, bias = measure.worst(measure.forward(values))
    assert name == "MPA drain (NA above VSS)"
    assert bias == pytest.approx(0.301)
    assert bias > 0.3


def test_below_vneg_is_forward_on_the_isolated_well():
    values = idle()
    values["GNB"][10] = -1.5 - 0.25
    name, bias = measure.worst(measure.forward(values))
    assert name == "MCNB drain (GNB below VNEG)"
    assert bias == pytest.approx(0.25)


@pytest.mark.parametrize("first, second", [(0.2, 0.28), (0.28, 0.2)])
def test_greatest_of_two_in_either_order(first, second):
    values = idle()
    values["NA"][5] = first
    values["GPB"][40] = second
    name, bias = measure.worst(measure.forward(values))
    assert bias == pytest.approx(max(first, second))
    assert name == ("MPA drain (NA above VSS)" if first > second else "MCPB drain (GPB above VSS)")


def test_vneg_above_supply():
    values = idle()
    values["VNEG"][3] = 2.2
    assert measure.forward(values)["p-well (VNEG above VDD)"] == pytest.approx(0.4)


def test_missing_waveform_fails():
    values = idle()
    del values["GPA"]
    with pytest.raises(measure.MeasureError, match="GPA"):
        measure.forward(values)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_least_in_either_order(first, second):
    assert measure.worst({"a": first, "b": second}, greatest=False) == (("a", first) if first < second else ("b", second))


def test_no_figures_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({})
