"""Limited currents of the delay steps of negpump_phases at VDD / 2, for the hand calculation of the step."""
import os
import pathlib
import re
import subprocess
import sys

from kulpumpsizer import netlist, phases

CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", -40, 1.62), "ff_hot": ("ff", 125, 1.95)}


def deck(section, temp, vdd):
    circuit = phases._Circuit()
    circuit.bias("BIAS")
    circuit.limited_inverter("SL", "IN", "OUT_SLOW", phases.SLOW)
    circuit.limited_inverter("SQ", "IN", "OUT_SQUARE", phases.SQUARE)
    lines = [f"* delay step currents at {section}, {temp} C, {vdd} V",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
             f".temp {temp}", f".param vdd = {vdd}",
             "vsupply VDD 0 {vdd}", "vground VSS 0 0", "vin IN 0 0",
             "vslow OUT_SLOW 0 {vdd / 2}", "vsquare OUT_SQUARE 0 {vdd / 2}"]
    lines += [netlist.device_line(device) for device in circuit.devices]
    lines += [".control", "set num_threads=1", "op",
              "print i(vslow) i(vsquare)", "alter vin dc = $&vdd", "op",
              "print i(vslow) i(vsquare)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(folder):
    folder = pathlib.Path(folder)
    for corner, (section, temp, vdd) in CORNERS.items():
        run = folder / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text("set ngbehavior=hsa\n")
        (run / "step.sp").write_text(deck(section, temp, vdd).replace("$&vdd", str(vdd)))
        log = subprocess.run(["ngspice", "-b", "step.sp"], cwd=run, capture_output=True, text=True).stdout
        values = [float(value) for value in re.findall(r"=\s*(-?[0-9.]+e[-+][0-9]+)", log)]
        if len(values) != 4:
            raise SystemExit(f"{corner}: expected four currents in {run}/step.sp, found {values}")
        up_slow, up_square, down_slow, down_square = (abs(value) for value in values)
        print(f"{corner}: slow down {down_slow * 1e9:.0f} nA up {up_slow * 1e9:.0f} nA, "
              f"square down {down_square * 1e9:.0f} nA up {up_square * 1e9:.0f} nA")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/phases/step")
