import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't be measured; never read as a zero or a pass."""


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file of one vector, checked line by line."""
    time, values = read_columns(path, ("value",))
    return time, values["value"]


def rising_edges(time, value, threshold):
    """Times at which the value crosses the threshold upwards, interpolated."""
    return _crossings(np.asarray(time, dtype=float), np.asarray(value, dtype=float), threshold, True)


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


# non-overlap gap of the switch-gate phases

GAP_NETS = ("TA", "TB", "NA", "NB", "GPA", "GPB", "GNA", "GNB", "VNEG")
THRESHOLD_V = 0.3


def read_columns(path, names):
    """Waveforms of a wrdata file of several vectors, each written with its own time column."""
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
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields where {2 * len(names)} are expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path.name}: time does not rise")
    values = {}
    for index, name in enumerate(names):
        if not np.allclose(data[:, 2 * index], time, rtol=1e-9, atol=0):
            raise MeasureError(f"{path.name}: the time column of {name} differs from the first")
        values[name] = data[:, 2 * index + 1]
    return time, values


def drives(values):
    """Gate drive of each switch in its conducting sense, against the lower or higher channel terminal."""
    vss = np.zeros_like(values["VNEG"])
    return {
        "MPA": np.maximum(vss, values["NA"]) - values["GPA"],
        "MPB": np.maximum(vss, values["NB"]) - values["GPB"],
        "MNA": values["GNA"] - np.minimum(values["NA"], values["VNEG"]),
        "MNB": values["GNB"] - np.minimum(values["NB"], values["VNEG"]),
    }


def _crossings(time, value, level, rising):
    above = value >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _transitions(time, value, low, high):
    """Start and end of every whole rise from below low to above high, and of every whole fall.

    A rise starts where the value last leaves the low band and ends where it first enters the
    high band, so ringing and glitches that return to the band they left make no edge.
    """
    starts = {True: [], False: []}
    ends = {True: [], False: []}
    below = value < low
    above = value > high
    state = None
    left = None
    for index in range(1, len(value)):
        if below[index - 1] and not below[index]:
            left = (True, _between(time, value, index, low))
        if above[index - 1] and not above[index]:
            left = (False, _between(time, value, index, high))
        if above[index] and not above[index - 1] and state is False and left and left[0]:
            starts[True].append(left[1])
            ends[True].append(_between(time, value, index, high))
        if below[index] and not below[index - 1] and state is True and left and not left[0]:
            starts[False].append(left[1])
            ends[False].append(_between(time, value, index, low))
        if below[index]:
            state = False
        elif above[index]:
            state = True
    return tuple(np.array(group) for group in (starts[True], ends[True], starts[False], ends[False]))


def _between(time, value, index, level):
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def _gap(first, second, name, least_edges):
    """Least time from each event of the second list back to the nearest event of the first.

    The nearest event may come after, which gives a negative gap (an overlap). An event with
    no event of the first list on both sides of it in the window is not judged.
    """
    least, judged = math.inf, 0
    for moment in second:
        before, after = first[first <= moment], first[first > moment]
        if len(before) == 0 or len(after) == 0:
            continue
        back, ahead = moment - before[-1], after[0] - moment
        least = min(least, back if back <= ahead else -ahead)
        judged += 1
    if judged < least_edges:
        raise MeasureError(f"{name}: {judged} edges could be judged, fewer than the {least_edges} needed")
    return float(least)


# part of the window above which a switch counts as on through it; each switch conducts for
# less than half of every period in the plan's sequence
STUCK_PART = 0.9


def gaps(time, values, window, threshold=THRESHOLD_V, least_edges=2):
    """Every interval of the plan's gap definition, in s, over the window (start, stop).

    A switch whose gate drive stays above the threshold for at least STUCK_PART of the window
    overlaps for the whole window, and every interval that names it reads minus the window's
    length. A brief dip of such a switch gives too few edges to judge, not a gap.
    """
    missing = [name for name in GAP_NETS if name not in values]
    if missing:
        raise MeasureError(f"no waveform of {', '.join(missing)}")
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 3:
        raise MeasureError(f"the window {window} holds {inside.sum()} samples")
    time = time[inside]
    values = {name: value[inside] for name, value in values.items()}
    drive = drives(values)
    on = {name: _crossings(time, value, threshold, True) for name, value in drive.items()}
    off = {name: _crossings(time, value, threshold, False) for name, value in drive.items()}
    # a switch that conducts through nearly the whole window overlaps everything for the whole window
    stuck = {name for name, value in drive.items() if np.mean(value >= threshold) >= STUCK_PART}
    for name in drive:
        if name not in stuck and (len(on[name]) == 0 or len(off[name]) == 0):
            raise MeasureError(f"{name} never crosses {threshold:g} V of gate drive in the window")
    whole = -(time[-1] - time[0])

    def interval(first, second, name):
        if any(switch in stuck for switch in name.split(" to ")):
            return float(whole)
        return _gap(first, second, name, least_edges)

    found = {}
    for first, second in (("MPA", "MNA"), ("MPB", "MNB"), ("MNA", "MNB"), ("MPA", "MPB")):
        found[f"{first} off to {second} on"] = interval(off[first], on[second], f"{first} to {second}")
        found[f"{second} off to {first} on"] = interval(off[second], on[first], f"{second} to {first}")

    # each switch against its own plate's edges: off before the edge starts, on after it ends
    for plate, pfet, nfet in (("TA", "MPA", "MNA"), ("TB", "MPB", "MNB")):
        value = values[plate]
        high, low = value.max(), value.min()
        if high - low < 0.1:
            raise MeasureError(f"{plate} swings {high - low:.3f} V, too little to place its edges")
        start_rise, end_rise, start_fall, end_fall = _transitions(time, value, low + 0.1 * (high - low),
                                                                 high - 0.1 * (high - low))
        found[f"{pfet} off to {plate} falling"] = interval(off[pfet], start_fall, f"{pfet} to {plate}")
        found[f"{plate} fallen to {nfet} on"] = interval(end_fall, on[nfet], f"{plate} to {nfet}")
        found[f"{nfet} off to {plate} rising"] = interval(off[nfet], start_rise, f"{nfet} to {plate}")
        found[f"{plate} risen to {pfet} on"] = interval(end_rise, on[pfet], f"{plate} to {pfet}")
    return found


# forward bias of the core's junctions

JUNCTIONS = {
    "MNA drain (NA below VNEG)": lambda v: v["VNEG"] - v["NA"],
    "MNB drain (NB below VNEG)": lambda v: v["VNEG"] - v["NB"],
    "MPA drain (NA above VSS)": lambda v: v["NA"],
    "MPB drain (NB above VSS)": lambda v: v["NB"],
    "MCNA drain (GNA below VNEG)": lambda v: v["VNEG"] - v["GNA"],
    "MCNB drain (GNB below VNEG)": lambda v: v["VNEG"] - v["GNB"],
    "MCPA drain (GPA above VSS)": lambda v: v["GPA"],
    "MCPB drain (GPB above VSS)": lambda v: v["GPB"],
    "p-well (VNEG above VDD)": lambda v: v["VNEG"] - v["VDD"],
}


def forward(values):
    """Largest forward bias of each core junction over the waveforms, in V."""
    missing = [name for name in ("NA", "NB", "GNA", "GNB", "GPA", "GPB", "VNEG", "VDD") if name not in values]
    if missing:
        raise MeasureError(f"no waveform of {', '.join(missing)}")
    return {name: float(np.max(bias(values))) for name, bias in JUNCTIONS.items()}


def worst(figures, greatest=True):
    """Name and value of the greatest (or least) figure; an empty set is an error."""
    if not figures:
        raise MeasureError("no figures to pick from")
    pick = max if greatest else min
    name = pick(figures, key=figures.get)
    return name, figures[name]


# supply current in steady state

SUPPLIES = ("OSC", "LOGIC", "PLATE", "CORE")
DRIFT_PART = 0.05
# a drift of 1 mV on 40 pF moves under 0.1 uA over five periods, so a drop near zero is not held to 5%
DRIFT_FLOOR_V = 1e-3
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as SPICE writes it (10u, 0.5n, 2meg, 1e-5)."""
    cleaned = str(text).strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if cleaned.endswith(suffix):
            head, scale = cleaned[:-len(suffix)], SUFFIXES[suffix]
            break
    else:
        head, scale = cleaned, 1.0
    try:
        value = float(head) * scale
    except ValueError:
        raise MeasureError(f"{text!r} is not a SPICE number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not finite")
    return value


def _mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def supply(time, values, vdd, load, periods=5):
    """Supply currents, output and efficiency over the last whole periods of CLK.

    The currents are those of the bench's voltage sources, negative while they deliver. A run
    whose VNEG at the first and last rising clock edge of the window differs by more than 5% of
    the drop, and by more than 1 mV, is still settling and fails.
    """
    missing = [name for name in ("CLK", "VNEG", *SUPPLIES) if name not in values]
    if missing:
        raise MeasureError(f"no waveform of {', '.join(missing)}")
    if not vdd > 0 or not load >= 0:
        raise MeasureError(f"supply {vdd!r} V and load {load!r} A can't be measured")
    edges = rising_edges(time, values["CLK"], vdd / 2)
    if len(edges) < periods + 1:
        raise MeasureError(f"the clock rose {len(edges)} times, fewer than the {periods + 1} of {periods} periods")
    start, stop = edges[-periods - 1], edges[-1]

    first, last = np.interp([start, stop], time, values["VNEG"])
    mean = _mean(time, values["VNEG"], start, stop)
    drop = vdd + mean
    drift = abs(last - first)
    if drift > max(DRIFT_PART * abs(drop), DRIFT_FLOOR_V):
        raise MeasureError(f"VNEG moves from {first:.4f} to {last:.4f} V over the window, more than "
                           f"{DRIFT_PART:.0%} of the {drop * 1e3:.1f} mV drop")

    currents = {name: -_mean(time, values[name], start, stop) for name in SUPPLIES}
    total = sum(currents.values())
    if not total > 0:
        raise MeasureError(f"the supplies deliver {total:.4g} A in all")
    figures = {
        "freq_hz": periods / (stop - start),
        "vout_mean_v": mean,
        "drift_v": last - first,
        "idd_a": total,
        **{f"idd_{name.lower()}_a": value for name, value in currents.items()},
    }
    if load > 0:
        figures["efficiency_pct"] = 100 * -mean * load / (vdd * total)
    return figures
