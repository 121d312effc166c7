#!/usr/bin/env python3
"""Run the tracker3a testbenches at the five corners and print a table of results.

Usage: run_tracker3a.py [--corners tt,ss_cold,...] [--only-report]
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
NETLIST = HERE / "tracker3a.spice"
PARALLEL = 2

# section, temperature, supply, plate clock
CORNERS = {
    "tt": ("tt", 27, 1.8, 3.5e6),
    "ss_cold": ("ss", -40, 1.62, 2.35e6),
    "ss_hot": ("ss", 125, 1.62, 2.35e6),
    "ff_cold": ("ff", -40, 1.95, 5.4e6),
    "ff_hot": ("ff", 125, 1.95, 4.3e6),
}

RIPPLE_LEVELS = ["0", "-0.4", "-0.8", "-1.2", "-1.6", "held"]

TRACKER_PORTS = ["vdd", "vss", "vneg", "vsr", "hold"]
DRIVER_PORTS = ["vdd", "vss", "vsr", "hold", "in", "plate"]
TRACKER_TOP = ["vdd_tracker", "0", "vneg", "vsr", "hold"]
DRIVER_TOP = ["vdd", "0", "vsr", "hold", "in", "plate"]


def runs(corner):
    vdd = CORNERS[corner][2]
    clock = CORNERS[corner][3]
    jobs = [("static", "static", {})]
    for level in RIPPLE_LEVELS:
        vneg = f"{-vdd}" if level == "held" else level
        jobs.append(("ripple", f"ripple{level.replace('-', 'm').replace('.', '')}",
                     {"vneg": vneg, "clock": f"{clock:g}"}))
    jobs.append(("step", "step", {}))
    return [(deck, name, corner, settings) for deck, name, settings in jobs]


def folder_of(name, corner):
    return BUILD / f"t3a_{name}_{corner}"


def prepare(deck, name, corner, settings):
    section, temp, vdd, _ = CORNERS[corner]
    text = (HERE / f"tracker3a_{deck}.sp").read_text()
    text = re.sub(r"^(\.lib \S+) (tt|ss|ff)$", rf"\1 {section}", text, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    text = re.sub(r"^\.param vdd = .*$", f".param vdd = {vdd}", text, flags=re.M)
    for key, value in settings.items():
        text, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{deck}: no .param {key}")
    folder = folder_of(name, corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / f"tracker3a_{deck}.sp").write_text(text)
    return folder


def simulate(job):
    deck, name, corner, settings = job
    folder = prepare(deck, name, corner, settings)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", f"tracker3a_{deck}.sp"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, check=False)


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
            devices.append((subckt, words[0].lower(), [node.lower() for node in words[1:5]], words[5]))
    return devices


def voltage(vectors, instance, ports, top, node):
    shape = vectors["v(vsr)"].shape
    if node in ports:
        node = top[ports.index(node)]
        if node == "0":
            return np.zeros(shape)
    else:
        node = f"{instance}.{node}"
    return vectors[f"v({node})"]


def stress_and_forward(vectors, with_driver):
    """Largest voltage between two terminals of a MOS, and largest forward bias of a junction."""
    stress = (0.0, "")
    forward = (-9.0, "")
    vdd = vectors["v(vdd)"]
    places = {"tracker": ("xtracker", TRACKER_PORTS, TRACKER_TOP)}
    if with_driver:
        places["plate_driver"] = ("xdriver", DRIVER_PORTS, DRIVER_TOP)
    for subckt, name, nodes, model in read_devices():
        if subckt not in places:
            continue
        instance, ports, top = places[subckt]
        volts = [voltage(vectors, instance, ports, top, node) for node in nodes]
        label = f"{name}"
        for first in range(4):
            for second in range(first + 1, 4):
                value = float(np.max(np.abs(volts[first] - volts[second])))
                if value > stress[0]:
                    stress = (value, label)
        drain, _, source, body = volts
        if "nfet" in model:
            junctions = [body - drain, body - source]
            if nodes[3] == "vneg":
                junctions.append(body - vdd)
        else:
            junctions = [drain - body, source - body]
            if nodes[3] != "vdd":
                junctions.append(-body)
        for item in junctions:
            value = float(np.max(item))
            if value > forward[0]:
                forward = (value, label)
    return stress, forward


def report_static(corner):
    vectors = read_raw(folder_of("static", corner) / "static.raw")
    vneg = vectors["v(v-sweep)"]
    vsr = vectors["v(vsr)"]
    vdd = CORNERS[corner][2]
    at_zero = np.argmin(np.abs(vneg))
    offset = vdd - vsr[at_zero]
    law = np.clip(vdd - offset + vneg, 0, vdd)
    error = vsr - law
    hold = vectors["v(hold)"]
    supply = -vectors["i(vsupply)"] * 1e6
    stress, forward = stress_and_forward(vectors, False)
    return {
        "offset": offset,
        "static_above": float(error.max()),
        "static_below": float(-error.min()),
        "hold_vneg": float(vneg[np.argmax(hold > vdd / 2)]) if (hold > vdd / 2).any() else float("nan"),
        "law_zero_vneg": offset - vdd,
        "supply_track": float(supply[at_zero]),
        "supply_held": float(supply[-1]),
        "stress": stress,
        "forward": forward,
    }


def report_ripple(corner, level, offset):
    _, _, vdd, clock = CORNERS[corner]
    vectors = read_raw(folder_of(f"ripple{level.replace('-', 'm').replace('.', '')}", corner) / "ripple.raw")
    time = vectors["time"]
    plate = vectors["v(plate)"]
    vneg = -vdd if level == "held" else float(level)
    law = max(0.0, vneg + vdd - offset)
    period = 1 / clock
    count = int(round(time[-1] / period))
    # the first half of the run settles from the unloaded operating point
    ends = np.array([np.interp((index + 1) * period - 2e-9, time, plate) for index in range(count // 2, count)])
    low = np.zeros_like(time, dtype=bool)
    for index in range(count):
        low |= (time > (index + 0.5) * period + 5e-9) & (time < (index + 1) * period)
    window = time > time[-1] - 2 * period
    stress, forward = stress_and_forward(vectors, True)
    return {
        "law": law,
        "end_above": float((ends - law).max()),
        "end_below": float((law - ends).max()),
        "plate_below": float(law - plate[low].min()),
        "supply": float(-np.mean(vectors["i(vsupply)"][window]) * 1e6),
        "hold": float(np.mean(vectors["v(hold)"][window])),
        "stress": stress,
        "forward": forward,
    }


def report_step(corner, final):
    vectors = read_raw(folder_of("step", corner) / "step.raw")
    time = vectors["time"]
    vsr = vectors["v(vsr)"]
    event = 2e-6
    after = time >= event
    outside = np.nonzero(np.abs(vsr[after] - final) > 0.05)[0]
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] + 1 >= after.sum():
        settle = float("nan")
    else:
        settle = (time[after][outside[-1] + 1] - event) * 1e9
    hold = vectors["v(hold)"][after]
    vdd = CORNERS[corner][2]
    release = (time[after][np.argmax(hold < vdd / 2)] - event) * 1e9 if (hold < vdd / 2).any() else float("nan")
    stress, forward = stress_and_forward(vectors, True)
    return {
        "settle_ns": settle,
        "vsr_56ns": float(np.interp(event + 56e-9, time, vsr) - final),
        "vsr_end": float(vsr[-1] - final),
        "release_ns": release,
        "stress": stress,
        "forward": forward,
    }


def table(results, corners):
    rows = []

    def row(label, getter, style="{:.3f}"):
        cells = []
        for corner in corners:
            try:
                value = getter(results[corner])
                cells.append(style.format(value) if not isinstance(value, str) else value)
            except (KeyError, TypeError, ValueError):
                cells.append("n/a")
        rows.append(f"| {label} | " + " | ".join(cells) + " |")

    rows.append("| | " + " | ".join(corners) + " |")
    rows.append("| --- |" + " --- |" * len(corners))
    row("offset (V)", lambda r: r["static"]["offset"])
    row("static, above / below the law (V)", lambda r: f"{r['static']['static_above']:.3f} / {r['static']['static_below']:.3f}", "{}")
    row("law at VSS, VNEG (V)", lambda r: r["static"]["law_zero_vneg"])
    row("HOLD rises, VNEG (V)", lambda r: r["static"]["hold_vneg"])
    for level in RIPPLE_LEVELS[:-1]:
        row(f"end of low half - law, VNEG = {level} (V)",
            lambda r, level=level: f"{-r['ripple'][level]['end_below']:+.3f} .. {r['ripple'][level]['end_above']:+.3f}", "{}")
        row(f"plate below the law, most, VNEG = {level} (V)", lambda r, level=level: r["ripple"][level]["plate_below"])
    row("held, plate low level at end, most (V)", lambda r: r["ripple"]["held"]["end_above"])
    row("step, settled to 0.05 V (ns)", lambda r: r["step"]["settle_ns"], "{:.0f}")
    row("step, VSR - final at 56 ns (V)", lambda r: r["step"]["vsr_56ns"])
    row("step, HOLD released (ns)", lambda r: r["step"]["release_ns"], "{:.0f}")
    row("supply, held, static (uA)", lambda r: r["static"]["supply_held"], "{:.2f}")
    row("supply, tracking at VNEG = 0, static (uA)", lambda r: r["static"]["supply_track"], "{:.2f}")
    row("supply, switching at VNEG = 0 (uA)", lambda r: r["ripple"]["0"]["supply"], "{:.1f}")
    row("supply, switching, held (uA)", lambda r: r["ripple"]["held"]["supply"], "{:.2f}")

    def worst(r, key):
        items = [r["static"][key], r["step"][key]] + [r["ripple"][level][key] for level in RIPPLE_LEVELS]
        value, label = max(items)
        return f"{value:.3f} ({label})"
    row("largest terminal pair (V)", lambda r: worst(r, "stress"), "{}")
    row("largest forward bias (V)", lambda r: worst(r, "forward"), "{}")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--only-report", action="store_true")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    jobs = [job for corner in corners for job in runs(corner)]
    if not arguments.only_report:
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            list(pool.map(simulate, jobs))
    results = {}
    for corner in corners:
        result = {"ripple": {}}
        try:
            result["static"] = report_static(corner)
            offset = result["static"]["offset"]
            vdd = CORNERS[corner][2]
            for level in RIPPLE_LEVELS:
                try:
                    result["ripple"][level] = report_ripple(corner, level, offset)
                except (FileNotFoundError, ValueError, KeyError) as problem:
                    print(f"{corner} ripple {level}: no result ({problem})")
            result["step"] = report_step(corner, vdd - offset)
        except (FileNotFoundError, ValueError, KeyError) as problem:
            print(f"{corner}: no result ({problem})")
        results[corner] = result
    print(table(results, corners))


if __name__ == "__main__":
    main()
