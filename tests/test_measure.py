import numpy as np
import pytest

from kulpumpsizer import measure


def square(freq, cycles, vdd=1.8, points=200, delay=0.0, duty=0.5):
    time = np.linspace(0, cycles / freq, int(cycles * points) + 1)
    phase = ((time - delay) * freq) % 1.0
    value = np.where((phase < duty) & (time >= delay), vdd, 0.0)
    return time, value


def write(path, time, value):
    path.write_text("\n".join(f" {t:.12e} {v:.6e}" for t, v in zip(time, value)) + "\n")
    return path


# synthetic waveforms of known period

@pytest.mark.parametrize("freq", [2.0e6, 3.5e6, 4.5e6])
def test_known_period(freq):
    time, value = square(freq, 20)
    assert measure.frequency(time, value, 0.9) == pytest.approx(freq, rel=1e-3)


def test_sine_between_samples():
    time = np.linspace(0, 10e-6, 4001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1.234e6 * time + 0.3)
    assert measure.frequency(time, value, 0.9) == pytest.approx(1.234e6, rel=1e-5)


def test_file_round_trip(tmp_path):
    time, value = square(3.5e6, 20)
    read = measure.read_waveform(write(tmp_path / "clk.txt", time, value))
    assert measure.frequency(*read, 0.9) == pytest.approx(3.5e6, rel=1e-3)


# too few edges, none, or a stopped ring

@pytest.mark.parametrize("cycles, fails", [(7.0, False), (6.0, True)])
def test_just_enough_edges(cycles, fails):
    # two skipped edges and five periods need eight rising edges; a square wave from t = 0
    # has its first rising edge at zero, which the crossing test does not count
    time, value = square(3.5e6, cycles + 0.25, points=2000, delay=0.1 / 3.5e6)
    if fails:
        with pytest.raises(measure.MeasureError, match="fewer than"):
            measure.frequency(time, value, 0.9)
    else:
        assert measure.frequency(time, value, 0.9) == pytest.approx(3.5e6, rel=1e-3)


def test_flat_waveform_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full_like(time, 1.8), 0.9)


def test_below_threshold_fails():
    time, value = square(3.5e6, 20, vdd=0.8)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.9)


def test_unsteady_clock_fails():
    slow_time, slow = square(1e6, 5)
    fast_time, fast = square(4e6, 20)
    time = np.concatenate([slow_time, slow_time[-1] + fast_time[1:]])
    value = np.concatenate([slow, fast[1:]])
    with pytest.raises(measure.MeasureError, match="not steady"):
        measure.frequency(time, value, 0.9, skip=0)


# garbled or missing files

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [" 0 0\n 1e-9\n", " 0 0\n 1e-9 x\n", " 0 0\n 1e-9 nan\n", "", " 0 0\n",
                                  " 1e-9 0\n 0 1\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(path)


# prediction error

@pytest.mark.parametrize("measured, predicted, expected", [(3.5, 4.2, 20.0), (4.2, 3.5, 16.667), (2.0, 2.0, 0.0)])
def test_error_both_orders(measured, predicted, expected):
    assert measure.error_pct(measured, predicted) == pytest.approx(expected, rel=1e-4)


def test_error_just_past_twenty_percent():
    assert measure.error_pct(3.5, 3.5 * 1.2) <= 20.0 + 1e-9
    assert measure.error_pct(3.5, 3.5 * 1.2001) > 20.0


@pytest.mark.parametrize("measured", [0.0, -1.0, float("nan")])
def test_error_of_nothing_fails(measured):
    with pytest.raises(measure.MeasureError):
        measure.error_pct(measured, 3.5)
