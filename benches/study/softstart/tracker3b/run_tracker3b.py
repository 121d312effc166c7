#!/usr/bin/env python3
"""Run the tracker3b testbenches at the five corners and print a table.

Usage: run_tracker3b.py [--corners tt,ss_cold,...] [--only-report]
"""
import argparse
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[3]
BUILD = REPO / "build" / "softstart"
NETLIST = HERE / "tracker3b.spice"
PARALLEL = 2

# section, temperature, supply, plate clock
CORNERS = {
    "tt": ("tt", 27, 1.8, 3.5e6),
    "ss_cold": ("ss", -40, 1.62, 2.35e6),
    "ss_hot": ("ss", 125, 1.62, 3.5e6),
    "ff_cold": ("ff", -40, 1.95, 5.4e6),
    "ff_hot": ("ff", 125, 1.95, 4.3e6),
}
VNEG_HELD = ["0", "-0.4", "-0.8", "-1.2", "-1.6"]

TRACKER_PORTS = ["vdd", "vss", "vneg", "vsr", "hold"]
DRIVER_PORTS = ["vdd", "vss", "vsr", "hold", "in", "plate"]
INSTANCES = {
    "tracker": ("xtracker", ["vdd_tracker", "0", "vneg", "vsr", "hold"]),
    "plate_driver": ("xdriver", ["vdd", "0", "vsr", "hold", "in", "plate"]),
}


def jobs_for(corner):
    clock = CORNERS[corner][3]
    jobs = [("tracker3b_static", corner, "", {}), ("tracker3b_step", corner, "", {})]
    for vneg in VNEG_HELD:
        label = "_" + vneg.replace("-", "m").replace(".", "")
        jobs.append(("tracker3b_ripple", corner, label, {"vneg": vneg, "clock": f"{clock:g}"}))
    return jobs


def run_folder(deck, corner, suffix):
    return BUILD / f"{deck.replace('tracker3b_', 't3b_')}_{corner}{suffix}"


def prepare(deck, corner, suffix, settings):
    section, temp, vdd, _ = CORNERS[corner]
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


def read_raw(path):
    data = path.read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:marker].decode()
    count = int(re.search(r"No\. Variables: (\d+)", header).group(1))
    points = int(re.search(r"No\. Points: (\d+)", header).group(1))
    lines = header.split("Variables:\n")[1].splitlines()
    names = [line.split()[1].lower() for line in lines[:count]]
    values = np.frombuffer(data[marker:marker + 8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def read_devices():
    """MOS instances as (subckt, name, model, d, g, s, b) with subcircuit-local nodes."""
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
            devices.append((subckt, words[0].lower(), words[5], *[node.lower() for node in words[1:5]]))
    return devices


def node_voltage(vectors, subckt, node, shape):
    instance, top = INSTANCES[subckt]
    ports = TRACKER_PORTS if subckt == "tracker" else DRIVER_PORTS
    if node in ports:
        node = top[ports.index(node)]
        name = None if node == "0" else f"v({node})"
    else:
        name = f"v({instance}.{node})"
    if name is None:
        return np.zeros(shape)
    if name not in vectors and name == "v(vdd_tracker)":
        return vectors["v(vdd)"]
    if name not in vectors and name == "v(vneg)":
        return vectors["v(v-sweep)"] if "v(v-sweep)" in vectors else vectors["v(vvneg)"]
    return vectors[name]


def stress_and_forward(vectors, subckts):
    """Largest voltage between two terminals of a MOS, and largest forward junction bias."""
    shape = vectors["v(vsr)"].shape
    vdd = vectors["v(vdd)"] if "v(vdd)" in vectors else vectors["v(vdd_tracker)"]
    stress = (0.0, "")
    forward = (-9.0, "")
    for subckt, name, model, *terminals in read_devices():
        if subckt not in subckts:
            continue
        volts = [np.broadcast_to(node_voltage(vectors, subckt, node, shape), shape) for node in terminals]
        label = f"{INSTANCES[subckt][0]}.{name}"
        for first in range(4):
            for second in range(first + 1, 4):
                value = float(np.max(np.abs(volts[first] - volts[second])))
                if value > stress[0]:
                    stress = (value, label)
        drain, _, source, body = volts
        if "nfet" in model:
            junctions = [body - drain, body - source]
            if terminals[3] == "vneg":
                junctions.append(body - vdd)
        else:
            junctions = [drain - body, source - body]
            if terminals[3] != "vdd":
                junctions.append(-body)
        for junction in junctions:
            value = float(np.max(junction))
            if value > forward[0]:
                forward = (value, label)
    return stress, forward


def report_static(corner):
    vectors = read_raw(run_folder("tracker3b_static", corner, "") / "static.raw")
    vneg = vectors["v(v-sweep)"]
    vsr = vectors["v(vsr)"]
    vdd = CORNERS[corner][2]
    at_zero = int(np.argmin(np.abs(vneg)))
    offset = vdd - vsr[at_zero]
    inside = vneg <= 0
    law = np.clip(vneg + vdd - offset, 0, vdd)
    error = (vsr - law)[inside]
    hold = vectors["v(hold)"]
    tripped = vneg[np.argmax(hold > vdd / 2)] if (hold > vdd / 2).any() else float("nan")
    supply = -vectors["i(vsupply)"] * 1e6
    return {
        "offset": offset,
        "law_above": float(error.max()),
        "law_below": float(-error.min()),
        "hold_vneg": float(tripped),
        "law_zero_vneg": float(offset - vdd),
        "supply_track": float(supply[at_zero]),
        "supply_held": float(supply[-1]),
        "vsrs_min": float(vectors["v(xtracker.vsrs)"].min()),
        "stress": stress_and_forward(vectors, ["tracker"]),
    }


def report_ripple(corner, vneg, offset):
    label = "_" + vneg.replace("-", "m").replace(".", "")
    vectors = read_raw(run_folder("tracker3b_ripple", corner, label) / "ripple.raw")
    time = vectors["time"]
    vdd, clock = CORNERS[corner][2], CORNERS[corner][3]
    period = 1 / clock
    count = int(round(time[-1] / period))
    law = max(0.0, float(vneg) + vdd - offset)
    plate = vectors["v(plate)"]
    vsr = vectors["v(vsr)"]
    ends = [plate[np.searchsorted(time, (index + 1) * period - 1.5e-9)] for index in range(count - 5, count)]
    after_first = time > period
    last = time > (count - 5) * period
    high_half = last & (np.mod(time, period) < period / 2)
    supply = -vectors["i(vsupply)"][last] * 1e6
    return {
        "law": law,
        "end_error_min": min(ends) - law,
        "end_error_max": max(ends) - law,
        "plate_min_error": float(plate[after_first].min()) - law,
        "vsr_high_half_min_error": float(vsr[high_half].min()) - law,
        "hold": float(np.mean(vectors["v(hold)"][last])),
        "supply": float(np.mean(supply)),
        "stress": stress_and_forward(vectors, ["tracker", "plate_driver"]),
    }


def report_step(corner):
    vectors = read_raw(run_folder("tracker3b_step", corner, "") / "step.raw")
    time = vectors["time"]
    vsr = vectors["v(vsr)"]
    event = 1e-6
    final = float(np.mean(vsr[time > time[-1] - 100e-9]))
    after = time >= event
    outside = np.nonzero(np.abs(vsr[after] - final) > 0.05)[0]
    settle = 0.0 if len(outside) == 0 else float(time[after][min(outside[-1] + 1, after.sum() - 1)] - event)
    hold = vectors["v(hold)"]
    vdd = CORNERS[corner][2]
    low = np.nonzero(hold[after] < vdd / 2)[0]
    released = float(time[after][low[0]] - event) if len(low) else float("nan")
    supply = -vectors["i(vsupply)"] * 1e6
    before = (time > 0.5e-6) & (time < event)
    return {
        "settle_ns": settle * 1e9,
        "release_ns": released * 1e9,
        "final": final,
        "supply_held": float(np.mean(supply[before])),
        "stress": stress_and_forward(vectors, ["tracker", "plate_driver"]),
    }


def figure(value, digits=3):
    return "n/a" if value is None or (isinstance(value, float) and np.isnan(value)) else f"{value:.{digits}f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--only-report", action="store_true")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    jobs = [job for corner in corners for job in jobs_for(corner)]
    if not arguments.only_report:
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            list(pool.map(simulate, jobs))

    rows = {}
    worst = {}
    for corner in corners:
        column = {}
        stresses = []
        try:
            static = report_static(corner)
        except (FileNotFoundError, ValueError, KeyError) as problem:
            print(f"{corner}: static has no result ({problem})")
            continue
        stresses.append(static["stress"])
        column["offset (V)"] = figure(static["offset"])
        column["static VSR above law, most (V)"] = figure(static["law_above"])
        column["static VSR below law, most (V)"] = figure(static["law_below"])
        column["law reaches VSS at VNEG (V)"] = figure(static["law_zero_vneg"], 2)
        column["HOLD rises at VNEG (V)"] = figure(static["hold_vneg"], 2)
        column["vsrs lowest (V)"] = figure(static["vsrs_min"])
        column["supply, tracking at VNEG = 0 (uA)"] = figure(static["supply_track"], 2)
        column["supply, held at VNEG = -VDD (uA)"] = figure(static["supply_held"], 2)
        for vneg in VNEG_HELD:
            try:
                ripple = report_ripple(corner, vneg, static["offset"])
            except (FileNotFoundError, ValueError, KeyError) as problem:
                print(f"{corner} {vneg}: ripple has no result ({problem})")
                continue
            stresses.append(ripple["stress"])
            column[f"VNEG {vneg}: law (V)"] = figure(ripple["law"])
            column[f"VNEG {vneg}: plate end - law, range (V)"] = (
                f"{figure(ripple['end_error_min'])} / {figure(ripple['end_error_max'])}")
            column[f"VNEG {vneg}: plate lowest - law (V)"] = figure(ripple["plate_min_error"])
            column[f"VNEG {vneg}: VSR lowest in high half - law (V)"] = figure(ripple["vsr_high_half_min_error"])
            column[f"VNEG {vneg}: HOLD mean (V)"] = figure(ripple["hold"], 2)
            column[f"VNEG {vneg}: supply (uA)"] = figure(ripple["supply"], 1)
        try:
            step = report_step(corner)
            stresses.append(step["stress"])
            column["step: settled to 0.05 V (ns)"] = figure(step["settle_ns"], 1)
            column["step: HOLD released (ns)"] = figure(step["release_ns"], 1)
            column["step: final VSR (V)"] = figure(step["final"])
            column["step: supply before, held (uA)"] = figure(step["supply_held"], 2)
        except (FileNotFoundError, ValueError, KeyError) as problem:
            print(f"{corner}: step has no result ({problem})")
        stress = max((item[0] for item in stresses), key=lambda pair: pair[0])
        forward = max((item[1] for item in stresses), key=lambda pair: pair[0])
        column["largest terminal pair (V)"] = f"{stress[0]:.3f} {stress[1]}"
        column["largest forward bias (V)"] = f"{forward[0]:.3f} {forward[1]}"
        rows[corner] = column
        worst[corner] = (stress, forward)

    names = []
    for column in rows.values():
        names += [name for name in column if name not in names]
    print("| | " + " | ".join(rows) + " |")
    print("| --- |" + " --- |" * len(rows))
    for name in names:
        print(f"| {name} | " + " | ".join(rows[corner].get(name, "") for corner in rows) + " |")


if __name__ == "__main__":
    main()
