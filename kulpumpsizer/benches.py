import os
import pathlib
import re
import subprocess

import numpy as np

from kulpumpsizer import measure
from kulpumpsizer.characterise import ERRORS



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
    found = ERRORS.search(log)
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


FIT_DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "study" / "core_drivers.sp"
FIT_SETTLE = 16
FIT_PERIODS = 8


def fit_deck(template, header, netlist, freq, cout, start):
    """The driver study deck at one clock, with signoff's models and the extracted core."""
    replace = {
        ".lib": None, ".temp": None, ".param vdd ": None,
        ".include": f'.include "{header}"\n.include "{netlist}"',
        ".param period ": f".param period = {1 / freq:.6g}",
        ".param cout ": f".param cout = {cout:.6g}",
        ".param settle ": f".param settle = {FIT_SETTLE}",
        ".param periods ": f".param periods = {FIT_PERIODS}",
        "* starting VNEG": "* starting VNEG at the predicted mean",
        ".param start ": f".param start = {start:.6g}",
    }
    lines = []
    for line in template.splitlines():
        key = next((key for key in replace if line.startswith(key)), None)
        if key is None:
            lines.append(line)
        elif replace[key] is not None:
            lines.append(replace.pop(key))
            if key == ".include":
                replace[".include"] = None
    missing = [key for key, value in replace.items() if value is not None]
    if missing:
        raise BenchError(f"{FIT_DECK} has no line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def fit():
    """Predicted drop and efficiency of the core against the extracted core at f_opt/2, f_opt and 2 f_opt."""
    import concurrent.futures

    from kulpumpsizer import design as design_file, model, sizing

    folder = pathlib.Path(_setting("DIR"))
    corner = _setting("CORNER")
    vdd = float(_setting("VDD"))
    _, evaluator = sizing.load_inputs("signoff/negpump.limits.toml", "design/devices.csv", None)
    design = design_file.load("design/negpump.json")
    candidate = sizing.candidate_of(design)
    load = design["load_ua"] * 1e-6
    best = model.optimum_frequency(evaluator.figures(candidate, corner, vdd, load)["pump"])
    template = FIT_DECK.read_text()

    def one(index, freq):
        predicted = evaluator.figures(candidate, corner, vdd, load, freq=freq, soft_start=False, blocks=False)
        run = folder / f"fit{index}"
        run.mkdir(parents=True, exist_ok=True)
        cout = candidate.output_units * evaluator.devices.unit_cap(corner, sizing.UNIT_UM, sizing.UNIT_UM)
        log = run_deck(run, "fit", fit_deck(template, _setting("HEADER"), _setting("NETLIST"), freq, cout,
                                             predicted["vout_mean_v"]))
        found = {}
        for name in ("vneg_mean_v", "efficiency_pct", "vneg_from_v", "vneg_to_v"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
            if not match:
                raise BenchError(f"the fit deck at {freq / 1e6:.3g} MHz printed no {name}")
            found[name] = float(match[1])
        drop = found["vneg_mean_v"] + vdd
        if abs(found["vneg_to_v"] - found["vneg_from_v"]) > 0.05 * drop:
            raise BenchError(f"VNEG still moves at {freq / 1e6:.3g} MHz: {found['vneg_from_v']:.4f} to "
                             f"{found['vneg_to_v']:.4f} V over the window")
        return {
            "freq": freq,
            "drop": drop,
            "drop_predicted": predicted["vout_mean_v"] + vdd,
            "efficiency": found["efficiency_pct"],
            "efficiency_predicted": predicted["efficiency_pct"],
        }

    freqs = (best / 2, best, 2 * best)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(freqs)) as pool:
        results = list(pool.map(lambda item: one(*item), enumerate(freqs)))
    for result in results:
        tag = f"{result['freq'] / 1e6:.3g} MHz"
        print(f"* {tag}: drop {result['drop'] * 1e3:.2f} mV simulated, {result['drop_predicted'] * 1e3:.2f} mV "
              f"predicted; efficiency {result['efficiency']:.2f} % simulated, {result['efficiency_predicted']:.2f} % predicted")
    print(f"f_opt_mhz = {best / 1e6:.4g}")
    print(f"drop_error_pct = {max(measure.error_pct(r['drop'], r['drop_predicted']) for r in results):.4g}")
    print(f"efficiency_error_pct = "
          f"{max(measure.error_pct(r['efficiency'], r['efficiency_predicted']) for r in results):.4g}")


# phase generator bench: probed nets of wrdata waves.txt in order, and the gap window
PHASES_WAVES = ("CLK", "TA", "TB", "NA", "NB", "GPA", "GPB", "GNA", "GNB", "VNEG")
GAP_PERIODS = 8


def phases_post():
    """Gap, forward bias and clock of a run of benches/phases.sp, from its waveforms."""
    folder = pathlib.Path(_setting("DIR"))
    vdd = float(_setting("VDD"))
    time, values = measure.read_columns(folder / "waves.txt", PHASES_WAVES)
    values["VDD"] = np.full_like(time, vdd)

    edges = measure.rising_edges(time, values["CLK"], vdd / 2)
    if len(edges) < GAP_PERIODS + 3:
        raise BenchError(f"the clock rose {len(edges)} times, fewer than the {GAP_PERIODS + 3} needed")
    window = (edges[-GAP_PERIODS - 1], edges[-1])
    found = measure.gaps(time, values, window)
    where, least = measure.worst(found, greatest=False)
    junction, bias = measure.worst(measure.forward(values))

    print(f"* least gap: {where}; largest forward bias: {junction}")
    print(f"freq_mhz = {GAP_PERIODS / (window[1] - window[0]) / 1e6:.5g}")
    print(f"gap_min_ns = {least * 1e9:.4g}")
    print(f"forward_max_v = {bias:.4g}")


# supply bench: probed vectors of wrdata supply.txt in order, and the periods of its window
SUPPLY_WAVES = ("CLK", "VNEG", *measure.SUPPLIES)
SUPPLY_PERIODS = 5


def supply_post():
    """Supply current of each block and efficiency of a run of benches/supply.sp, against predict."""
    from kulpumpsizer import design as design_file, sizing

    folder = pathlib.Path(_setting("DIR"))
    corner = _setting("CORNER")
    vdd = float(_setting("VDD"))
    load = measure.spice_number(os.environ.get("SIGNOFF_ILOAD", "10u"))
    time, values = measure.read_columns(folder / "supply.txt", SUPPLY_WAVES)
    found = measure.supply(time, values, vdd, load, SUPPLY_PERIODS)

    _, evaluator = sizing.load_inputs("signoff/negpump.limits.toml", "design/devices.csv", None)
    candidate = sizing.candidate_of(design_file.load("design/negpump.json"))
    predicted = evaluator.figures(candidate, corner, vdd, load)

    print(f"* VNEG drifts {found['drift_v'] * 1e3:.2f} mV over the window; predicted clock "
          f"{predicted['freq_mhz']:.4g} MHz")
    print(f"freq_mhz = {found['freq_hz'] / 1e6:.5g}")
    print(f"vout_mean_v = {found['vout_mean_v']:.5g}")
    for name in ("idd", *(f"idd_{supply.lower()}" for supply in measure.SUPPLIES)):
        print(f"{name}_ua = {found[f'{name}_a'] * 1e6:.5g}")
    if "efficiency_pct" in found:
        print(f"efficiency_pct = {found['efficiency_pct']:.4g}")
    print(f"idd_predicted_ua = {predicted['idd_ua']:.5g}")
    print(f"idd_error_pct = {measure.error_pct(found['idd_a'] * 1e6, predicted['idd_ua']):.4g}")

    # the same prediction at the bench's own clock, which leaves the oscillator's error out
    at_clock = evaluator.figures(candidate, corner, vdd, load, freq=found["freq_hz"])
    print(f"idd_predicted_at_clock_ua = {at_clock['idd_ua']:.5g}")
    print(f"idd_error_at_clock_pct = {measure.error_pct(found['idd_a'] * 1e6, at_clock['idd_ua']):.4g}")


BENCHES = {"osc": osc, "fit": fit, "phases_post": phases_post, "supply_post": supply_post}


def main(name):
    if name not in BENCHES:
        raise BenchError(f"no bench named {name!r}; there are {', '.join(sorted(BENCHES))}")
    BENCHES[name]()
