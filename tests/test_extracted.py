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
