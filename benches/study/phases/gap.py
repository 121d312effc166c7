"""Dead-time gaps and enable and disable sequences from the wrdata files of phases_core.sp."""

import sys
from pathlib import Path

import numpy as np

THRESHOLD = 0.3
SWITCHES = ("mpa", "mna", "mpb", "mnb")
PAIRS = (
    ("mpa", "mna"), ("mna", "mpa"), ("mpb", "mnb"), ("mnb", "mpb"),
    ("mna", "mnb"), ("mnb", "mna"), ("mpa", "mpb"), ("mpb", "mpa"),
)
PLATE = {"mpa": "ta", "mna": "ta", "mpb": "tb", "mnb": "tb"}


def load(path):
    with open(path) as file:
        names = [name.removeprefix("v(").removesuffix(")").removeprefix("xdut.") for name in file.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return time[index] + (level - signal[index]) / slope, above[index + 1]


def conduction(waves):
    vss = np.zeros_like(waves["vneg"])
    return {
        "mpa": np.maximum(vss, waves["na"]) - waves["gpa"],
        "mpb": np.maximum(vss, waves["nb"]) - waves["gpb"],
        "mna": waves["gna"] - np.minimum(waves["na"], waves["vneg"]),
        "mnb": waves["gnb"] - np.minimum(waves["nb"], waves["vneg"]),
    }


def plate_edges(time, plate, vdd, low=0.0):
    """(t10, t90, rising) of every edge of a plate swinging between low and vdd"""
    swing = vdd - low
    lower, lower_rising = crossings(time, plate, low + 0.1 * swing)
    upper, upper_rising = crossings(time, plate, low + 0.9 * swing)
    edges = []
    for finish in upper[upper_rising]:
        before = lower[lower_rising & (lower < finish)]
        if before.size:
            edges.append((before[-1], finish, True))
    for finish in lower[~lower_rising]:
        before = upper[~upper_rising & (upper < finish)]
        if before.size:
            edges.append((before[-1], finish, False))
    first = {}
    for start, finish, rising in sorted(edges):
        first.setdefault((start, rising), finish)
    return sorted((start, finish, rising) for (start, rising), finish in first.items())


def events(time, vgs):
    """on and off times of one switch"""
    times, rising = crossings(time, vgs, THRESHOLD)
    return times[rising], times[~rising]


def least(values):
    return min(values) if values else float("nan")


def pair_gap(switch_events, state, time, first, second, begin, end):
    """least time from first off to second on, negative for an overlap"""
    first_on, first_off = switch_events[first]
    second_on, second_off = switch_events[second]
    gaps = []
    for moment in second_on[(second_on > begin) & (second_on < end)]:
        if np.interp(moment, time, state[first]) > THRESHOLD:
            ends = np.concatenate((first_off[first_off > moment], second_off[second_off > moment], [time[-1]]))
            gaps.append(moment - ends.min())
        else:
            before = first_off[first_off < moment]
            if before.size:
                gaps.append(moment - before[-1])
    return least(gaps)


def plate_gaps(switch_events, state, time, edges, switch, begin, end):
    """least time from switch off to the 10% point of its plate's edge, and from the 90% point to switch on"""
    on, off = switch_events[switch]
    to_edge, from_edge = [], []
    previous_end = -np.inf
    for start, finish, _ in edges:
        if finish < begin or start > end:
            previous_end = finish
            continue
        if np.interp(start, time, state[switch]) > THRESHOLD:
            later = off[off > start]
            to_edge.append(start - (later[0] if later.size else time[-1]))
        else:
            before = off[(off < start) & (off > previous_end)]
            if before.size:
                to_edge.append(start - before[-1])
        previous_end = finish
    for moment in on[(on > begin) & (on < end)]:
        started = [edge for edge in edges if edge[0] < moment]
        if started:
            from_edge.append(moment - started[-1][1])
    return least(to_edge), least(from_edge)


def sequence(ports, edges, vdd, begin, end):
    """phase and plate edges between begin and end, as (time from begin, label)"""
    items = []
    for phase, port in (("P3", "snb"), ("P4", "sna"), ("KEEP", "keep")):
        times, rising = crossings(ports["time"], ports[port], vdd / 2)
        items += [(moment, f"{phase} {'rises' if up else 'falls'}") for moment, up in zip(times, rising)]
    for plate, plate_list in edges.items():
        items += [(start, f"{plate.upper()} {'rises' if rising else 'falls'}") for start, _, rising in plate_list]
    items = sorted(item for item in items if begin < item[0] < end)
    return [(moment - begin, label) for moment, label in items]


def report(folder):
    folder = Path(folder)
    waves = load(folder / "waves.txt")
    ports = load(folder / "ports.txt")
    time = waves["time"]
    vdd = waves["ta"][0]
    state = conduction(waves)
    switch_events = {switch: events(time, state[switch]) for switch in SWITCHES}
    edges = {plate: plate_edges(time, waves[plate], vdd) for plate in ("ta", "tb")}
    enable_times, enable_rising = crossings(ports["time"], ports["en"], vdd / 2)
    enable_on = enable_times[enable_rising][0]
    enable_off = enable_times[~enable_rising][0]

    clock_times, clock_rising = crossings(ports["time"], ports["clk"], vdd / 2)
    period = np.median(np.diff(clock_times[clock_rising]))
    windows = ((10 * period, 18 * period), (enable_on, time[-1]))

    print(f"{folder.name}: VDD {vdd:.2f} V, period {period * 1e9:.1f} ns, gaps in ns over 10 to 18 periods and over the whole run")
    rows = []
    for first, second in PAIRS:
        values = [pair_gap(switch_events, state, time, first, second, *window) for window in windows]
        rows.append((f"{first.upper()} off to {second.upper()} on", values))
    for switch in SWITCHES:
        values = [plate_gaps(switch_events, state, time, edges[PLATE[switch]], switch, *window) for window in windows]
        rows.append((f"{switch.upper()} off to {PLATE[switch].upper()} 10%", [value[0] for value in values]))
        rows.append((f"{PLATE[switch].upper()} 90% to {switch.upper()} on", [value[1] for value in values]))
    for label, values in rows:
        print(f"  {label:24s}" + "".join(f"{value * 1e9:9.2f}" for value in values))
    print(f"  {'least':24s}" + "".join(f"{min(values[index] for _, values in rows) * 1e9:9.2f}" for index in range(2)))
    for index, window in enumerate(windows):
        mask = (time > window[0]) & (time < window[1])
        print(f"  window {index + 1}: VNEG {waves['vneg'][mask].min():.3f} to {waves['vneg'][mask].max():.3f} V, "
              f"NA and NB at most {max(waves['na'][mask].max(), waves['nb'][mask].max()):.3f} V")

    boundaries = clock_times[(clock_times > enable_on)]
    print(f"  enable at {enable_on * 1e9:.1f} ns, first clock edge after it at {(boundaries[0] - enable_on) * 1e9:.1f} ns")
    for moment, label in sequence(ports, edges, vdd, enable_on, enable_off)[:8]:
        print(f"    {moment * 1e9:8.1f} ns  {label}")
    print(f"  disable at {enable_off * 1e9:.1f} ns, last events")
    for moment, label in sequence(ports, edges, vdd, enable_off, time[-1])[-7:]:
        print(f"    {moment * 1e9:8.1f} ns  {label}")


if __name__ == "__main__":
    for folder in sys.argv[1:]:
        report(folder)
