import csv
import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = pathlib.Path(__file__).resolve().parent / "cases" / "predict_ss_cold_design.json"
RUN = ROOT / "tests" / "cases" / "predict_ss_cold.csv"
CONDITIONS = ("temp", "vdd", "iload", "cout", "period", "settle", "periods")
FIGURES = ("vneg_mean_v", "vneg_peak_v", "vneg_ripple_v", "vneg_from_v", "vneg_to_v",
           "idd_plates_ua", "idd_shifters_ua", "idd_core_ua", "idd_total_ua", "efficiency_pct")
COLUMNS = ("corner", "lib", *CONDITIONS, *FIGURES)

# predicted drop from -VDD against the simulated one, as a fraction of the simulated drop
LIMIT = 0.15

# drift of VNEG over the window, as a fraction of the drop, that still counts as settled
DRIFT = 0.01


class RunError(ValueError):
    """A recorded run that can't be read."""


def read_run(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"can't read {path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise RunError(f"{path.name}: the first line must be a comment naming the deck, target and netlist")
    rows = [(number, line) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    if len(rows) != 2:
        raise RunError(f"{path.name}: a header and one run are expected, not {len(rows)} lines")

    header = next(csv.reader([rows[0][1]]))
    if tuple(header) != COLUMNS:
        raise RunError(f"{path.name} line {rows[0][0]}: columns must be {', '.join(COLUMNS)}")
    number, line = rows[1]
    fields = next(csv.reader([line]))
    if len(fields) != len(header):
        raise RunError(f"{path.name} line {number}: {len(fields)} fields, not {len(header)}")

    run = dict(zip(header, fields))
    for name in (*CONDITIONS, *FIGURES):
        try:
            run[name] = float(run[name])
        except ValueError:
            raise RunError(f"{path.name} line {number}: {name} {run[name]!r} is not a number") from None
        if not math.isfinite(run[name]):
            raise RunError(f"{path.name} line {number}: {name} is not finite")
    return run


def drop(figure, vdd):
    return figure + vdd


def drop_error(predicted, simulated, vdd):
    """Error of the predicted drop from -VDD as a fraction of the simulated drop."""
    reference = drop(simulated, vdd)
    if reference <= 0:
        raise ValueError(f"a simulated figure of {simulated:g} V has no drop from -{vdd:g} V")
    return (drop(predicted, vdd) - reference) / reference


def within(predicted, simulated, vdd, limit=LIMIT):
    return abs(drop_error(predicted, simulated, vdd)) <= limit


def predict(*args):
    result = subprocess.run([sys.executable, "-m", "kulpumpsizer", "predict", "--corner", "ss_cold", *args],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^([a-z_]+) = (-?[0-9.eE+-]+)$", result.stdout, re.M)}


@pytest.fixture(scope="module")
def run():
    return read_run(RUN)


@pytest.fixture(scope="module")
def predicted(run):
    # the run was made on the design of its time, at the slow corner's clock of the plan's spread
    return predict("--cout-pf", f"{run['cout'] * 1e12:g}", "--design", str(DESIGN), "--freq-mhz",
                   f"{1e-6 / run['period']:g}")


# the recorded run

def test_run_is_at_the_corner_of_the_prediction(run, predicted):
    assert run["corner"] == "ss_cold" and run["lib"] == "ss" and run["temp"] == -40
    assert predicted["vdd_v"] == pytest.approx(run["vdd"])
    assert predicted["freq_mhz"] == pytest.approx(1e-6 / run["period"])
    assert predicted["load_ua"] == pytest.approx(run["iload"] * 1e6)


def test_run_is_settled(run):
    reference = drop(run["vneg_mean_v"], run["vdd"])
    assert abs(run["vneg_to_v"] - run["vneg_from_v"]) < DRIFT * reference


# prediction against the run

@pytest.mark.parametrize("figure, simulated", [("vout_mean_v", "vneg_mean_v"), ("vout_max_v", "vneg_peak_v")])
def test_drop_within_limit(run, predicted, figure, simulated):
    error = drop_error(predicted[figure], run[simulated], run["vdd"])
    assert within(predicted[figure], run[simulated], run["vdd"]), \
        f"{figure} {predicted[figure]:.4f} V against {run[simulated]:.4f} V: {100 * error:+.1f} % of the drop"


# the limit itself, on synthetic figures

@pytest.mark.parametrize("error", [0.149, -0.149, 0.151, -0.151])
def test_limit_edge(error):
    vdd = 1.62
    predicted = -1.5
    simulated = drop(predicted, vdd) / (1 + error) - vdd
    assert drop_error(predicted, simulated, vdd) == pytest.approx(error)
    assert within(predicted, simulated, vdd) == (abs(error) < LIMIT)


def test_simulated_figure_below_minus_vdd_fails():
    with pytest.raises(ValueError, match="no drop"):
        drop_error(-1.5, -1.63, 1.62)


# recorded run that can't be read

def test_missing_run_fails(tmp_path):
    with pytest.raises(RunError, match="absent.csv"):
        read_run(tmp_path / "absent.csv")


def garble(text, kind):
    lines = text.splitlines()
    data = len(lines) - 1
    if kind == "no comment":
        return "\n".join(line for line in lines if not line.startswith("#"))
    if kind == "no run":
        return "\n".join(lines[:data])
    if kind == "two runs":
        return "\n".join([*lines, lines[data]])
    if kind == "short row":
        return "\n".join([*lines[:data], lines[data].rsplit(",", 1)[0]])
    if kind == "word for a number":
        return "\n".join([*lines[:data], lines[data].replace("-1.509563", "minus", 1)])
    if kind == "renamed column":
        return text.replace("vneg_peak_v", "vneg_max_v", 1)
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", ["no comment", "no run", "two runs", "short row", "word for a number",
                                  "renamed column"])
def test_garbled_run_fails(tmp_path, kind):
    text = RUN.read_text()
    garbled = garble(text, kind)
    assert garbled != text
    path = tmp_path / "predict_ss_cold.csv"
    path.write_text(garbled + "\n")
    with pytest.raises(RunError, match="predict_ss_cold.csv"):
        read_run(path)
