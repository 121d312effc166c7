import pathlib

import pytest

from kulpumpsizer import extracted

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_sums_and_units():
    pairs = extracted.coupling(CASES / "extracted_small.spice")
    assert pairs[frozenset(("TA", "VSS"))] == pytest.approx(280.0)
    assert pairs[frozenset(("TB", "VSS"))] == pytest.approx(120.0)
    assert frozenset(("NA",)) not in pairs


def test_net_total_splits_ground_and_coupling():
    pairs = extracted.coupling(CASES / "extracted_small.spice")
    ground, others = extracted.net_total(pairs, "TB")
    assert ground == pytest.approx(120.0)
    assert list(others) == ["TA", "NA"]
    assert others["TA"] == pytest.approx(100.0)


def test_coupling_order_follows_size(tmp_path):
    for first, second in ((1e-13, 2e-13), (2e-13, 1e-13)):
        path = tmp_path / "order.spice"
        path.write_text(f"Ca X A {first}\nCb X B {second}\n")
        ground, others = extracted.net_total(extracted.coupling(path), "X")
        assert ground == 0
        assert list(others) == (["B", "A"] if second > first else ["A", "B"])


@pytest.mark.parametrize("line", ["Cw0 TA VSS 2.5x13", "Cw0 TA VSS", "Cw0 TA VSS -1e-15", "Cw0 TA VSS abc"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(line + "\n")
    with pytest.raises(extracted.ExtractedError):
        extracted.coupling(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="can't read"):
        extracted.coupling(tmp_path / "absent.spice")


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty A\n.ends\n")
    with pytest.raises(extracted.ExtractedError, match="no capacitor"):
        extracted.coupling(path)


def test_unknown_net_fails():
    pairs = extracted.coupling(CASES / "extracted_small.spice")
    with pytest.raises(extracted.ExtractedError, match="NB"):
        extracted.net_total(pairs, "NB")


# flying plate bounds

WIRING = CASES / "negpump_core_wiring.spice"
EXTRACTED = CASES.parents[1] / "build" / "extracted" / "negpump_core.spice"


def test_committed_core_holds_plate_bounds():
    figures = extracted.plate_figures(extracted.coupling(WIRING))
    assert extracted.plates_over(figures) == []
    assert figures["TA-TB"] > 0
    assert set(figures) == {"TA-TB", "TA-NB", "TB-NA", "TA-ground", "TB-ground"}


@pytest.mark.parametrize("pair", extracted.PLATE_PAIRS)
def test_coupling_just_past_bound(pair):
    pairs = extracted.coupling(WIRING)
    key = frozenset(pair)
    pairs[key] = extracted.PLATE_COUPLING_MAX
    assert extracted.plates_over(extracted.plate_figures(pairs)) == []
    pairs[key] = extracted.PLATE_COUPLING_MAX + 0.01
    over = extracted.plates_over(extracted.plate_figures(pairs))
    assert len(over) == 1 and over[0].startswith("-".join(pair))


@pytest.mark.parametrize("net", ["TA", "TB"])
def test_ground_just_past_bound(net):
    pairs = extracted.coupling(WIRING)
    key = frozenset((net, "VSS"))
    rest = extracted.plate_figures(pairs)[f"{net}-ground"] - pairs[key]
    pairs[key] = extracted.PLATE_GROUND_MAX - rest
    assert extracted.plates_over(extracted.plate_figures(pairs)) == []
    pairs[key] += 0.01
    assert extracted.plates_over(extracted.plate_figures(pairs)) == [
        f"{net}-ground {extracted.PLATE_GROUND_MAX + 0.01:.2f} fF is over 280 fF"]


def test_every_plate_figure_over_is_named():
    figures = {"TA-TB": 31.0, "TA-NB": 0.0, "TB-NA": 45.0, "TA-ground": 300.0, "TB-ground": 100.0}
    over = extracted.plates_over(figures)
    assert [line.split()[0] for line in over] == ["TA-TB", "TB-NA", "TA-ground"]


@pytest.mark.parametrize("net", ["TA", "TB", "NA", "NB"])
def test_missing_plate_net_fails(net):
    pairs = {key: value for key, value in extracted.coupling(WIRING).items() if net not in key}
    with pytest.raises(extracted.ExtractedError, match=net):
        extracted.plate_figures(pairs)


def test_absent_pair_couples_nothing(tmp_path):
    path = tmp_path / "apart.spice"
    path.write_text("Cw0 TA VSS 200f\nCw1 TB VSS 210f\nCw2 NA TA 10f\nCw3 NB TB 10f\n")
    figures = extracted.plate_figures(extracted.coupling(path))
    assert figures["TA-TB"] == 0.0 and figures["TA-NB"] == 0.0
    assert figures["TA-ground"] == pytest.approx(200.0)


def test_excerpt_matches_the_drawn_core():
    # the excerpt goes stale when the layout changes: rewrite it with make wiring
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing: run make {EXTRACTED.relative_to(CASES.parents[1])}")
    drawn = extracted.plate_figures(extracted.coupling(EXTRACTED))
    committed = extracted.plate_figures(extracted.coupling(WIRING))
    assert extracted.plates_over(drawn) == []
    for name, value in committed.items():
        assert drawn[name] == pytest.approx(value, abs=0.5), name


def test_mixed_rows_fail_the_bounds():
    figures = extracted.plate_figures(extracted.coupling(CASES / "negpump_core_wiring_mixed_rows.spice"))
    over = [line.split()[0] for line in extracted.plates_over(figures)]
    assert over == ["TA-TB", "TA-NB", "TB-NA", "TB-ground"]
    assert figures["TA-TB"] == pytest.approx(178.0, abs=0.1)


def test_pieces_of_a_net_are_summed(tmp_path):
    path = tmp_path / "pieces.spice"
    path.write_text("Cw0 TA__label0xt1 TB__label1xt5 10f\nCw1 TA__label0xt13 TB 5f\nCw2 TA__label0xt1 TA__label0xt13 7f\n")
    pairs = extracted.coupling(path)
    assert pairs == {frozenset(("TA", "TB")): pytest.approx(15.0)}
