import os
import pathlib
import re
import subprocess

from kulpumpsizer import measure

# ngspice lines that make a run worthless
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open",
                    re.I | re.M)


class BenchError(RuntimeError):
    """A bench that could not produce its figures."""


def _setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def run_deck(folder, name, text, minutes=10):
    """Run one deck with one ngspice thread in its folder and return its log."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}")
    found = FAILED.search(log)
    if found:
        raise BenchError(f"{deck}: {found.group(0).strip()}")
    return log


def osc():
    """Free-running clock of the extracted negpump_osc against the equations' prediction."""
    from kulpumpsizer import oscillator

    folder = pathlib.Path(_setting("DIR"))
    corner = _setting("CORNER")
    vdd = float(_setting("VDD"))
    # a study outside the locked corners brings its own device table
    devices = os.environ.get("KULPUMPSIZER_DEVICES", "design/devices.csv")
    predicted = oscillator.predict_corner(corner, vdd, devices_path=devices)
    running = (oscillator.SETTLE_PERIODS + oscillator.MEASURED_PERIODS + 4) / predicted * 2
    stop = running + 3e-6
    log = run_deck(folder, "osc", f"""* negpump_osc running from EN, with KEEP low, then stopped
.include "{_setting('HEADER')}"
.include "{_setting('NETLIST')}"

vsupply vdd 0 {{vdd}}
ven en 0 pwl(0 0 20n {{vdd}} {running:.4g} {{vdd}} {running + 20e-9:.4g} 0)
vkeep keep 0 0
xosc vdd 0 en keep clk negpump_osc

.control
set num_threads=1
tran {1 / predicted / 100:.4g} {stop:.4g}
wrdata clk.txt v(clk)
meas tran idd_run avg i(vsupply) from={running / 2:.4g} to={running:.4g}
meas tran idd_stop avg i(vsupply) from={running + 2e-6:.4g} to={stop:.4g}
quit
.endc
.end
""")
    time, value = measure.read_waveform(folder / "clk.txt")
    running_part = time <= running
    freq = measure.frequency(time[running_part], value[running_part], vdd / 2, skip=oscillator.SETTLE_PERIODS,
                             periods=oscillator.MEASURED_PERIODS)
    currents = {}
    for name in ("idd_run", "idd_stop"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise BenchError(f"the osc deck printed no {name}")
        currents[name] = -float(found[1])
    print(f"freq_mhz = {freq / 1e6:.5g}")
    print(f"freq_predicted_mhz = {predicted / 1e6:.5g}")
    print(f"freq_error_pct = {measure.error_pct(freq, predicted):.4g}")
    print(f"idd_run_ua = {currents['idd_run'] * 1e6:.4g}")
    print(f"idd_stop_na = {currents['idd_stop'] * 1e9:.4g}")


BENCHES = {"osc": osc}


def main(name):
    if name not in BENCHES:
        raise BenchError(f"no bench named {name!r}; there are {', '.join(sorted(BENCHES))}")
    BENCHES[name]()
