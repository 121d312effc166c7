import csv
import pathlib

import pytest

from kulpumpsizer import model

CASES = pathlib.Path(__file__).parent / "cases" / "branch_ideal.csv"
COLUMNS = ("vdd", "load", "cap", "cout", "r_charge", "r_transfer", "dead", "freq", "peak", "mean", "ripple")
FREQS = (0.5e6, 3.5e6, 20e6)

# the periodic solution is exact for this circuit, so 1 % of the drop leaves room only for the
# run's time step; the closed-form peak takes the output as stiff and is held to 5 %
DROP_TOLERANCE = 0.01
CLOSED_TOLERANCE = 0.05
RIPPLE_TOLERANCE = 0.02


def read_runs(path):
    lines = path.read_text().splitlines()
    rows = [(number, line) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    if not rows:
        raise ValueError(f"{path.name} has no header")
    header = next(csv.reader([rows[0][1]]))
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path.name} lacks the columns {', '.join(missing)}")

    runs = []
    for number, line in rows[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise ValueError(f"{path.name} line {number} has {len(fields)} fields, not {len(header)}: {line}")
        row = dict(zip(header, fields))
        try:
            runs.append({name: float(row[name]) for name in COLUMNS})
        except ValueError as error:
            raise ValueError(f"{path.name} line {number}: {error}") from error
    if not runs:
        raise ValueError(f"{path.name} has no runs")
    return runs


def run_at(freq, path=CASES):
    runs = [run for run in read_runs(path) if run["freq"] == pytest.approx(freq)]
    if len(runs) != 1:
        raise ValueError(f"{path.name} holds {len(runs)} runs at {freq:g} Hz, not one")
    return runs[0]


def predict(run, r_charge=None):
    return model.branch(
        run["vdd"], run["load"], run["freq"], run["cap"], run["cout"],
        r_charge or run["r_charge"], run["r_transfer"], run["dead"],
    )


def drop_error(run, figure, value):
    """Distance from the run's figure as a fraction of that figure's drop from -VDD."""
    return abs(value - run[figure]) / (run[figure] + run["vdd"])


# model against the ideal-switch run

@pytest.mark.parametrize("freq", FREQS)
@pytest.mark.parametrize("figure", ["peak", "mean"])
def test_model_matches_run(freq, figure):
    run = run_at(freq)
    assert drop_error(run, figure, predict(run)[figure]) < DROP_TOLERANCE


@pytest.mark.parametrize("freq", FREQS)
def test_closed_form_peak_matches_run(freq):
    run = run_at(freq)
    assert drop_error(run, "peak", predict(run)["closed"]) < CLOSED_TOLERANCE


@pytest.mark.parametrize("freq", FREQS)
def test_ripple_matches_run(freq):
    run = run_at(freq)
    assert abs(predict(run)["ripple"] - run["ripple"]) < RIPPLE_TOLERANCE * run["ripple"]


# the comparison must catch a wrong model

def test_doubled_r_charge_is_caught():
    runs = [run_at(freq) for freq in FREQS]
    errors = [drop_error(run, "peak", predict(run, 2 * run["r_charge"])["peak"]) for run in runs]
    assert max(errors) > DROP_TOLERANCE, errors
    closed = [drop_error(run, "peak", predict(run, 2 * run["r_charge"])["closed"]) for run in runs]
    assert max(closed) > CLOSED_TOLERANCE, closed


def test_swapped_peak_and_mean_are_caught():
    runs = [run_at(freq) for freq in FREQS]
    peak_as_mean = [drop_error(run, "mean", predict(run)["peak"]) for run in runs]
    mean_as_peak = [drop_error(run, "peak", predict(run)["mean"]) for run in runs]
    assert max(peak_as_mean) > DROP_TOLERANCE, peak_as_mean
    assert max(mean_as_peak) > DROP_TOLERANCE, mean_as_peak


# conductance and inputs

def test_slow_switching_conductance_is_f_c():
    assert model.branch_conductance(1e6, 25e-12, 1e-3, 1e-3) == pytest.approx(1e6 * 25e-12, rel=1e-12)


@pytest.mark.parametrize("dead", [0.5e-6, 0.8e-6])
def test_dead_time_without_on_time_raises(dead):
    with pytest.raises(model.ModelError):
        model.branch_conductance(1e6, 25e-12, 2e3, 5e3, dead)


def test_negative_load_raises():
    with pytest.raises(model.ModelError):
        model.branch(1.8, -1e-6, 1e6, 25e-12, 40e-12, 2e3, 5e3)


# case file

def write_cases(tmp_path, *lines):
    path = tmp_path / "branch_ideal.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


HEADER = ",".join(COLUMNS)
ROW = "1.8,1E-05,2.5E-11,4E-11,2000,5000,2E-09,500000,-1.380269e+00,-1.445535e+00,1.118455e-01"


def test_committed_cases_hold_every_frequency():
    assert [run_at(freq)["freq"] for freq in FREQS] == list(FREQS)


def test_garbled_row_fails(tmp_path):
    with pytest.raises(ValueError, match="line 3"):
        read_runs(write_cases(tmp_path, "# deck", HEADER, ROW.replace("-1.445535e+00", "-1.44x")))


def test_short_row_fails(tmp_path):
    with pytest.raises(ValueError, match="line 3 has 10 fields"):
        read_runs(write_cases(tmp_path, "# deck", HEADER, ROW.rsplit(",", 1)[0]))


def test_missing_column_fails(tmp_path):
    header = HEADER.replace(",mean", "")
    row = ROW.replace(",-1.445535e+00", "")
    with pytest.raises(ValueError, match="lacks the columns mean"):
        read_runs(write_cases(tmp_path, "# deck", header, row))


def test_missing_frequency_fails(tmp_path):
    with pytest.raises(ValueError, match="0 runs at 2e\\+07 Hz"):
        run_at(20e6, write_cases(tmp_path, "# deck", HEADER, ROW))
