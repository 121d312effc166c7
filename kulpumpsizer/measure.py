import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't be measured; never read as a zero or a pass."""


def read_waveform(path, columns=2):
    """Time and value columns of an ngspice wrdata file, checked line by line."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"can't read waveform {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields where {columns} are expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds {len(rows)} samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: time does not rise")
    return data[:, 0], data[:, 1]


def rising_edges(time, value, threshold):
    """Times at which the value crosses the threshold upwards, interpolated."""
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, threshold, skip=2, periods=5):
    """Mean frequency over whole periods between rising crossings, after the first skip edges.

    Fewer than periods whole periods after the skipped edges is an error, so a ring that
    stopped or never started can't read as a low frequency.
    """
    edges = rising_edges(np.asarray(time, dtype=float), np.asarray(value, dtype=float), threshold)
    counted = edges[skip:]
    if len(counted) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges through {threshold:g}, fewer than the "
                           f"{skip + periods + 1} needed for {periods} periods after {skip} skipped")
    spans = np.diff(counted)
    if spans.max() > 1.5 * spans.min():
        raise MeasureError(f"periods range from {spans.min():.4g} to {spans.max():.4g} s, so the clock is not steady")
    return (len(counted) - 1) / (counted[-1] - counted[0])


def error_pct(measured, predicted):
    """Error of a prediction in percent of the measured figure."""
    if not (measured > 0 and math.isfinite(measured)):
        raise MeasureError(f"measured figure {measured!r} is not positive")
    if not math.isfinite(predicted):
        raise MeasureError(f"predicted figure {predicted!r} is not finite")
    return 100 * abs(predicted - measured) / measured
