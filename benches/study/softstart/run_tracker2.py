#!/usr/bin/env python3
"""Run the tracker2 testbenches over the corners and print their figures.

Usage: run_tracker2.py [deck ...] [--corners tt,ss_cold,...] [--only-report]
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
BUILD = REPO / "build" / "softstart"
NETLIST = HERE / "tracker2.spice"

CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold": ("ss", -40, 1.62),
    "ss_hot": ("ss", 125, 1.62),
    "ff_cold": ("ff", -40, 1.95),
    "ff_hot": ("ff", 125, 1.95),
}

# deck, run suffix, parameter settings
RUNS = {
    "static": [("tracker2_static", "", {})],
    "step": [("tracker2_step", "", {}), ("tracker2_step", "_low", {"phase": "{vdd}"})],
    "ripple": [
        ("tracker2_ripple", "_0", {"vneg": "0"}),
        ("tracker2_ripple", "_08", {"vneg": "-0.8"}),
        ("tracker2_ripple", "_18", {"vneg": "-1.8"}),
    ],
}

TRACKER_PORTS = ["vdd", "vss", "vneg", "vsr", "hold"]
DRIVER_PORTS = ["vdd", "vss", "vsr", "hold", "in", "plate"]


def run_folder(deck, corner, suffix):
    return BUILD / f"{deck.replace('tracker2_', 't2_')}_{corner}{suffix}"


def prepare(deck, corner, suffix, settings):
    section, temp, vdd = CORNERS[corner]
    text = (HERE / f"{deck}.sp").read_text()
    text = re.sub(r"^(\.lib \S+) (tt|ss|ff)$", rf"\1 {section}", text, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    text = re.sub(r"^\.param vdd = .*$", f".param vdd = {vdd}", text, flags=re.M)
    for key, value in settings.items():
        text, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{deck}: no .param {key}")
    folder = run_folder(deck, corner, suffix)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / f"{deck}.sp").write_text(text)
    return folder


def simulate(job):
    deck, corner, suffix, settings = job
    folder = prepare(deck, corner, suffix, settings)
    with open(folder / f"{deck}.out", "w") as log:
        subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder


def read_raw(path):
    data = path.read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:marker].decode()
    count = int(re.search(r"No\. Variables: (\d+)", header).group(1))
    points = int(re.search(r"No\. Points: (\d+)", header).group(1))
    names = []
    lines = header.split("Variables:\n")[1].splitlines()
    for line in lines[:count]:
        names.append(line.split()[1].lower())
    values = np.frombuffer(data[marker:marker + 8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def read_devices():
    """MOS instances as (subckt, name, d, g, s, b) with subcircuit-local node names."""
    devices = []
    subckt = None
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
        elif words[0].lower() == ".ends":
            subckt = None
        elif subckt and words[0].lower().startswith("x") and "fet" in line:
            devices.append((subckt, words[0].lower(), *[node.lower() for node in words[1:5]]))
    return devices


def node_voltage(vectors, instance, ports, top_nodes, node):
    if node in ports:
        node = top_nodes[ports.index(node)]
        if node in ("0", "vss"):
            return 0.0
        return vectors[f"v({node})"]
    return vectors[f"v({instance}.{node})"]


def stress_and_forward(vectors, instances):
    """instances: {subckt: [(instance name, top-level nodes), ...]}"""
    worst_stress = (0.0, "")
    worst_forward = (-9.0, "")
    ports = {"tracker": TRACKER_PORTS, "plate_driver": DRIVER_PORTS}
    for subckt, name, *terminals in read_devices():
        for instance, top in instances.get(subckt, []):
            volts = [node_voltage(vectors, instance, ports[subckt], top, node) for node in terminals]
            volts = [np.broadcast_to(np.asarray(v, dtype=float), vectors["v(vsr)"].shape) for v in volts]
            label = f"{instance}.{name}"
            for first in range(4):
                for second in range(first + 1, 4):
                    value = float(np.max(np.abs(volts[first] - volts[second])))
                    if value > worst_stress[0]:
                        worst_stress = (value, label)
            drain, _, source, body = volts
            vdd = vectors["v(vdd)"]
            body_node = terminals[3]
            if "nfet" in model_of(subckt, name):
                forward = [body - drain, body - source]
                if body_node == "vneg":
                    forward.append(body - vdd)
            else:
                forward = [drain - body, source - body]
                if body_node == "vsr":
                    forward.append(-body)
            for item in forward:
                value = float(np.max(item))
                if value > worst_forward[0]:
                    worst_forward = (value, label)
    return worst_stress, worst_forward


_models = {}


def model_of(subckt, name):
    if not _models:
        current = None
        for line in NETLIST.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
            elif current and words[0].lower().startswith("x") and len(words) > 5:
                _models[(current, words[0].lower())] = words[5]
    return _models[(subckt, name)]


def crossing_time(time, signal, level, above=True):
    """Time after which signal stays on the given side of level (None if never)."""
    inside = signal >= level if above else signal <= level
    if inside.all():
        return float(time[0])
    outside = np.nonzero(~inside)[0]
    last = outside[-1]
    if last + 1 >= len(time):
        return None
    return float(time[last + 1])


def report_static(folder, corner):
    vectors = read_raw(folder / "static.raw")
    vneg = vectors["v(v-sweep)"] if "v(v-sweep)" in vectors else vectors["v(vneg)"]
    vsr = vectors["v(vsr)"]
    vdd = CORNERS[corner][2]
    at_zero = np.argmin(np.abs(vneg))
    offset = vdd - vsr[at_zero]
    law = np.clip(vdd - offset + vneg, 0, vdd)
    error = vsr - law
    hold = vectors["v(hold)"]
    tripped = vneg[np.argmax(hold > vdd / 2)] if (hold > vdd / 2).any() else float("nan")
    clamp = vneg[np.argmax(vsr < 0.01)] if (vsr < 0.01).any() else float("nan")
    supply = -vectors["i(vsupply)"] * 1e6
    nominal = np.clip(vdd - 0.25 + vneg, 0, vdd)
    stress, forward = stress_and_forward(vectors, {"tracker": [("xtracker", ["vdd", "0", "vneg", "vsr", "hold"])]})
    return {
        "offset_v": offset,
        "clamp_vneg": clamp,
        "hold_vneg": tripped,
        "law_above_v": float(error.max()),
        "law_below_v": float(-error.min()),
        "vsr_min_v": float(vsr.min()),
        "supply_track_ua": float(supply[at_zero]),
        "supply_hold_ua": float(supply[-1]),
        "nominal_above_v": float((vsr - nominal).max()),
        "stress": stress,
        "forward": forward,
    }


def report_step(folder, corner):
    vectors = read_raw(folder / "step.raw")
    time = vectors["time"]
    vsr = vectors["v(vsr)"]
    event = 1e-6
    final = float(np.mean(vsr[time > time[-1] - 100e-9]))
    after = time >= event
    high = crossing_time(time[after], vsr[after], final + 0.05, above=False)
    low = crossing_time(time[after], vsr[after], final - 0.05, above=True)
    settle = None if high is None or low is None else max(high, low) - event
    static = BUILD / f"t2_static_{corner}" / "static.raw"
    settle_dc = None
    if static.exists():
        sweep = read_raw(static)
        settled = float(sweep["v(vsr)"][np.argmin(np.abs(sweep["v(v-sweep)"]))])
        high = crossing_time(time[after], vsr[after], settled + 0.05, above=False)
        low = crossing_time(time[after], vsr[after], settled - 0.05, above=True)
        settle_dc = None if high is None or low is None else (max(high, low) - event) * 1e9
    supply = -vectors["i(vsupply)"] * 1e6
    before = (time > 0.5e-6) & (time < event)
    hold = vectors["v(hold)"]
    vdd = CORNERS[corner][2]
    released = time[after][np.argmax(hold[after] < vdd / 2)] - event if (hold[after] < vdd / 2).any() else None
    stress, forward = stress_and_forward(vectors, {
        "tracker": [("xtracker", ["vdd", "0", "vneg", "vsr", "hold"])],
        "plate_driver": [("xdriver", ["vdd", "0", "vsr", "hold", "in", "plate"])],
    })
    return {
        "settle_ns": None if settle is None else settle * 1e9,
        "settle_dc_ns": settle_dc,
        "final_v": final,
        "vsr_before_v": float(vsr[np.searchsorted(time, event)]),
        "peak_v": float(vsr[after].max()),
        "release_ns": None if released is None else released * 1e9,
        "supply_hold_ua": float(np.mean(supply[before])),
        "stress": stress,
        "forward": forward,
    }


def report_ripple(folder, corner):
    vectors = read_raw(folder / "ripple.raw")
    time = vectors["time"]
    vsr = vectors["v(vsr)"]
    period = 1 / 3.5e6
    window = time > time[-1] - 2 * period
    start = float(vsr[0])
    plate = vectors["v(plate)"][window]
    stress, forward = stress_and_forward(vectors, {
        "tracker": [("xtracker", ["vdd", "0", "vneg", "vsr", "hold"])],
        "plate_driver": [("xdriver", ["vdd", "0", "vsr", "hold", "in", "plate"])],
    })
    supply = -vectors["i(vsupply)"][window] * 1e6
    return {
        "vsr_unloaded_v": start,
        "vsr_mean_v": float(np.mean(vsr[window])),
        "mean_error_v": float(np.mean(vsr[window]) - start),
        "ripple_v": float(np.ptp(vsr[window])),
        "plate_low_v": float(plate.min()),
        "supply_ua": float(np.mean(supply)),
        "hold_v": float(np.mean(vectors["v(hold)"][window])),
        "stress": stress,
        "forward": forward,
    }


REPORTS = {"tracker2_static": report_static, "tracker2_step": report_step, "tracker2_ripple": report_ripple}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("decks", nargs="*", default=list(RUNS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--only-report", action="store_true")
    arguments = parser.parse_args()
    jobs = []
    for deck_group in arguments.decks:
        for corner in arguments.corners.split(","):
            for deck, suffix, settings in RUNS[deck_group]:
                jobs.append((deck, corner, suffix, settings))
    if not arguments.only_report:
        with ThreadPoolExecutor(max_workers=3) as pool:
            list(pool.map(simulate, jobs))
    for deck, corner, suffix, settings in jobs:
        folder = run_folder(deck, corner, suffix)
        try:
            figures = REPORTS[deck](folder, corner)
        except (FileNotFoundError, ValueError, KeyError) as problem:
            print(f"{folder.name}: no result ({problem})")
            continue
        text = ", ".join(f"{key}={value[0]:.3f} ({value[1]})" if isinstance(value, tuple)
                         else f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                         for key, value in figures.items())
        print(f"{folder.name}: {text}")
        sys.stdout.flush()


if __name__ == "__main__":
    main()
