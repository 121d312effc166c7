import numpy as np
import pytest

from kulpumpsizer import measure

PERIOD = 286e-9
EDGE = 1e-9
STEP = 0.01e-9


def ramp(time, points):
    """A piecewise-linear waveform through (time, value) points, held at its ends."""
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def pulses(time, windows, low, high, edge=0.01e-9):
    """Level high inside each (start, stop) window and low elsewhere, with short linear edges."""
    points = [(0.0, low)]
    for start, stop in windows:
        points += [(start, low), (start + edge, high), (stop - edge, high), (stop, low)]
    points.append((time[-1], low))
    return ramp(time, sorted(points))


def four_phase(gap_a=2e-9, gap_b=2e-9, periods=4, skip=()):
    """Waveforms of the core with the plan's sequence: plates of EDGE, switches gap inside each plate level."""
    time = np.arange(0, periods * PERIOD, STEP)
    half = PERIOD / 2
    plate_a, plate_b, on = [], [], {"MPA": [], "MNA": [], "MPB": [], "MNB": []}
    for index in range(periods):
        start = index * PERIOD
        # a plate edge starts at its half-period boundary and takes EDGE
        plate_a.append((start, start + half + EDGE))
        plate_b.append((start + half, start + PERIOD + EDGE))
        on["MPA"].append((start + EDGE + gap_a, start + half - gap_a))
        on["MNB"].append((start + EDGE + gap_b, start + half - gap_b))
        on["MNA"].append((start + half + EDGE + gap_a, start + PERIOD - gap_a))
        on["MPB"].append((start + half + EDGE + gap_b, start + PERIOD - gap_b))
    values = {"NA": np.zeros_like(time), "NB": np.zeros_like(time), "VNEG": np.full_like(time, -1.8)}
    values["TA"] = pulses(time, plate_a, 0.0, 1.8, EDGE)
    values["TB"] = pulses(time, plate_b, 0.0, 1.8, EDGE)
    for name in skip:
        on[name] = []
    # pfet gates low to turn on, nfet gates from VNEG up
    values["GPA"] = -pulses(time, on["MPA"], 0.0, 1.5)
    values["GPB"] = -pulses(time, on["MPB"], 0.0, 1.5)
    values["GNA"] = pulses(time, on["MNA"], -1.8, -0.3)
    values["GNB"] = pulses(time, on["MNB"], -1.8, -0.3)
    return time, values


WINDOW = (0.5 * PERIOD, 3.5 * PERIOD)


def least(found):
    name = min(found, key=found.get)
    return name, found[name]


# known gaps

def test_known_gap():
    found = measure.gaps(*four_phase(2e-9, 2e-9), WINDOW)
    name, value = least(found)
    # the 10% point of a plate edge lies a tenth of the edge past its start
    assert value == pytest.approx(2e-9 + 0.1 * EDGE, abs=0.03e-9)
    assert found["MPA off to MNA on"] == pytest.approx(2 * 2e-9 + EDGE, abs=0.03e-9)


@pytest.mark.parametrize("gap_a, gap_b, side", [(1.5e-9, 3e-9, "A"), (3e-9, 1.5e-9, "B")])
def test_unequal_gaps_in_both_orders(gap_a, gap_b, side):
    name, value = least(measure.gaps(*four_phase(gap_a, gap_b), WINDOW))
    assert value == pytest.approx(min(gap_a, gap_b) + 0.1 * EDGE, abs=0.03e-9)
    assert f"T{side}" in name


@pytest.mark.parametrize("gap, fails", [(0.92e-9, False), (0.88e-9, True)])
def test_just_past_one_nanosecond(gap, fails):
    _, value = least(measure.gaps(*four_phase(gap, gap), WINDOW))
    assert (value < 1e-9) == fails


def test_overlap_reads_negative():
    time, values = four_phase()
    # MPA held on 3 ns into the fall of TA
    late = [(index * PERIOD + EDGE + 2e-9, index * PERIOD + PERIOD / 2 + 3e-9) for index in range(4)]
    values["GPA"] = -pulses(time, late, 0.0, 1.5)
    found = measure.gaps(time, values, WINDOW)
    assert found["MPA off to TA falling"] < -2e-9


def test_ringing_and_glitches_make_no_plate_edge():
    time, values = four_phase(2e-9, 2e-9)
    clean = least(measure.gaps(time, values, WINDOW))[1]
    # a ring through the 90% level just after each rise of TA, and a 0.25 V bump on TB while it is low
    for index in range(4):
        top = index * PERIOD + EDGE + 0.3e-9
        values["TA"] = values["TA"] - 0.3 * ((time > top) & (time < top + 0.2e-9))
        bump = index * PERIOD + EDGE + 2.5e-9
        values["TB"] = values["TB"] + 0.25 * ((time > bump) & (time < bump + 0.3e-9))
    assert least(measure.gaps(time, values, WINDOW))[1] == pytest.approx(clean, abs=0.03e-9)


def test_switch_on_through_the_window_is_a_whole_overlap():
    time, values = four_phase()
    # MNA's gate held at its on level, as in a copy without the delay buffer at ff_hot
    values["GNA"] = np.full_like(time, -0.3)
    found = measure.gaps(time, values, WINDOW)
    inside = time[(time >= WINDOW[0]) & (time <= WINDOW[1])]
    assert found["MPA off to MNA on"] == pytest.approx(-(inside[-1] - inside[0]))
    assert found["TA fallen to MNA on"] == found["MPA off to MNA on"]
    assert found["MPB off to MNB on"] > 0


@pytest.mark.parametrize("part, stuck", [(0.905, True), (0.895, False)])
def test_switch_on_for_nearly_the_window_is_a_whole_overlap(part, stuck):
    # MNA on but for one dip, as in the copy without the delay buffer at ss_cold from 0 V; a
    # shorter share of the window leaves it a switch with too few edges to judge
    time, values = four_phase()
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    start, stop = time[inside][0], time[inside][-1]
    dip = start + part * (stop - start)
    values["GNA"] = np.where((time > dip) & (time < stop - 0.5e-9), -1.8, -0.3)
    if stuck:
        found = measure.gaps(time, values, WINDOW)
        assert found["MPA off to MNA on"] == pytest.approx(-(stop - start))
        assert found["MPB off to MNB on"] > 0
    else:
        with pytest.raises(measure.MeasureError, match="MNA"):
            measure.gaps(time, values, WINDOW)


# edges that never come, and bad files

def test_switch_that_never_turns_on_fails():
    with pytest.raises(measure.MeasureError, match="MNB"):
        measure.gaps(*four_phase(skip=("MNB",)), WINDOW)


def test_flat_plate_fails():
    time, values = four_phase()
    values["TB"] = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasureError, match="TB"):
        measure.gaps(time, values, WINDOW)


def test_missing_net_fails():
    time, values = four_phase()
    del values["GNA"]
    with pytest.raises(measure.MeasureError, match="GNA"):
        measure.gaps(time, values, WINDOW)


def test_file_round_trip(tmp_path):
    time, values = four_phase()
    columns = [np.column_stack([time, values[name]]) for name in measure.GAP_NETS]
    path = tmp_path / "gap.txt"
    np.savetxt(path, np.hstack(columns))
    read_time, read = measure.read_columns(path, measure.GAP_NETS)
    assert least(measure.gaps(read_time, read, WINDOW))[1] == pytest.approx(2.1e-9, abs=0.03e-9)


@pytest.mark.parametrize("text", ["", " 0 1 0\n", " 0 x 0 1\n 1e-9 1 1e-9 1\n", " 0 1 0 1\n 1e-9 1 2e-9 1\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ("A", "B"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.read_columns(tmp_path / "absent.txt", ("A",))
