"""Split the supply current of negpump_osc and negpump_phases by device group.

A study, not a bench: it answers where the overhead goes, once per design change. It takes a
run folder of ``signoff sim signoff/negpump.toml supply`` (its run.sp has the corner, supply
and load), swaps the schematic netlist of the cells named on the command line in for their
extracted ones, and gives every group of devices its own 0 V source from the cell's supply.
A group is the device name up to its first underscore (XSYNC1_SNOR_PB is SYNC1). Only the
drain and source pins on VDD or VDDP move to the group's source; the bulk stays on the supply,
so the wells' junction current is not counted. It prints the mean current of each group over
the last five clock periods and their sum.

usage: python3 split.py RUN_FOLDER OUT_FOLDER CELL [CELL ...]
"""

import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3]))
from kulpumpsizer import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[3]
SUPPLIES = ("VDD", "VDDP")
PERIODS = 5


def subckt(text, name):
    """The lines of one .subckt block, from its .subckt line to its .ends line."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.M | re.S | re.I)
    if match is None:
        raise SystemExit(f"split: no subckt {name}")
    return match.group(0)


def grouped(block, prefix):
    """The schematic block with each group's supply pins on a source of its own."""
    lines, groups = [], {}
    for line in block.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[5].startswith("sky130_fd_pr__") and "fet" in fields[5]:
            group = fields[0][1:].split("_")[0]
            for pin in (1, 3):
                if fields[pin] in SUPPLIES:
                    node = f"{fields[pin]}_{group}"
                    groups[node] = (fields[pin], f"V{prefix}{fields[pin]}_{group}")
                    fields[pin] = node
            line = " ".join(fields)
        if line.lower().startswith(".ends"):
            lines.extend(f"{source} {supply} {node} 0" for node, (supply, source) in groups.items())
        lines.append(line)
    return "\n".join(lines), [source for supply, source in groups.values()]


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    run, out, cells = pathlib.Path(argv[0]), pathlib.Path(argv[1]), argv[2:]
    out.mkdir(parents=True, exist_ok=True)
    extracted = (run / "cells.spice").read_text()
    instances = {"negpump_osc": "xosc", "negpump_phases": "xphases"}
    probes = []
    for cell in cells:
        schematic = subckt((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
        block, sources = grouped(schematic, "")
        extracted = extracted.replace(subckt(extracted, cell), block)
        probes += [f"i(v.{instances[cell]}.{source.lower()})" for source in sources]
    (out / "cells.spice").write_text(extracted)
    deck = (run / "run.sp").read_text()
    deck = deck.replace("wrdata supply.txt v(clk) v(vneg) i(vosc) i(vlogic) i(vplate) i(vcore)",
                        "wrdata supply.txt v(clk) v(vneg) i(vosc) i(vlogic) i(vplate) i(vcore) "
                        + " ".join(probes))
    (out / "run.sp").write_text(deck)
    (out / ".spiceinit").write_text((run.parents[2] / "spice" / ".spiceinit").read_text())
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, check=True,
                   stdout=open(out / "run.log", "w"), stderr=subprocess.STDOUT)
    data = np.loadtxt(out / "supply.txt")
    time, clock = data[:, 0], data[:, 1]
    edges = measure.rising_edges(time, clock, clock.max() / 2)
    if len(edges) < PERIODS + 2:
        raise SystemExit("split: too few clock periods")
    # from the last sample before each crossing, as the recorded outputs were taken
    first, last = (np.searchsorted(time, edge) - 1 for edge in (edges[-PERIODS - 1], edges[-1]))
    window = slice(first, last + 1)
    span = time[last] - time[first]
    names = ["osc", "logic", "plate", "core"] + probes
    columns = data[:, 5::2]
    print(f"clock {PERIODS / span / 1e6:.3f} MHz over {span * 1e9:.0f} ns")
    for name, column in zip(names, columns.T):
        mean = -np.trapezoid(column[window], time[window]) / span
        print(f"{name:40s} {mean * 1e6:8.3f} uA")


if __name__ == "__main__":
    main(sys.argv[1:])
