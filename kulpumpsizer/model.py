"""Analysis of cross-coupled charge pumps of N stages.

The forms follow A Charge Pump that Generates Negative High Voltage with Variable Voltage
Gain, section IV, equations (1) to (6), with the charge of each stage delivered for half a
period (t = 1/(2f)).
"""

import dataclasses
import math

import numpy as np
from scipy import linalg, optimize


class ModelError(ValueError):
    """Inputs the analysis can't use."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _stages(stages):
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ModelError(f"stages must be a whole number of at least 1, not {stages!r}")
    return stages


def weights(stages):
    """Load current of each stage in units of I0, stage 1 at the supply."""
    stages = _stages(stages)
    return [2 ** (stages - k) for k in range(1, stages + 1)]


def gain(stages):
    return 2 ** _stages(stages) - 1


def drop(load, freq, caps):
    """Output drop of equation (1): (I0 / (2 f)) sum(w_k / C_k), in V."""
    load = float(load)
    if load < 0:
        raise ModelError(f"load must not be negative, not {load}")
    freq = _positive("freq", freq)
    caps = [_positive(f"C{k + 1}", value) for k, value in enumerate(caps)]
    return load / (2 * freq) * sum(w / c for w, c in zip(weights(len(caps)), caps))


def output(vdd, load, freq, caps):
    """Output voltage of equation (1) for an inverting pump of len(caps) stages."""
    return -gain(len(caps)) * _positive("vdd", vdd) + drop(load, freq, caps)


def best_ratio(stages):
    """Capacitor ratio C_k / C_N that minimises the drop for a fixed total, found numerically."""
    w = np.array(weights(stages), dtype=float)
    if stages == 1:
        return [1.0]
    start = np.full(stages, 1.0 / stages)
    result = optimize.minimize(
        lambda c: float(np.sum(w / c)),
        start,
        jac=lambda c: -w / c ** 2,
        method="SLSQP",
        bounds=[(1e-6, 1.0)] * stages,
        constraints=[{"type": "eq", "fun": lambda c: float(np.sum(c) - 1.0), "jac": lambda c: np.ones_like(c)}],
        options={"ftol": 1e-14, "maxiter": 500},
    )
    if not result.success:
        raise ModelError(f"the ratio search for {stages} stages did not converge: {result.message}")
    return [float(value / result.x[-1]) for value in result.x]


def closed_ratio(stages):
    """C_k / C_N = sqrt(w_k), the closed form that best_ratio is compared with."""
    return [math.sqrt(w) for w in weights(stages)]


def split(total, stages):
    """A total capacitance split in the numerical best ratio."""
    ratio = best_ratio(stages)
    total = _positive("total", total)
    return [total * r / sum(ratio) for r in ratio]


# efficiency of equation (6)

@dataclasses.dataclass(frozen=True)
class Pump:
    """What the efficiency model needs of one pump, in SI units.

    caps are the flying capacitors of each stage (one of the two in a stage). alpha is the
    bottom-plate fraction of each and beta the fraction hung on its top plate by the
    switches and wiring. coupling is the capacitance between the two plates of a stage that
    switch in antiphase, and shifters the series capacitance of every gate shifter
    (C_c C_g / (C_c + C_g), summed). driver_energy is what the drivers burn each period,
    and constant the power of the oscillator, phase generator and leakage.
    """

    vdd: float
    load: float
    caps: tuple
    alpha: float = 0.0
    beta: float = 0.0
    coupling: float = 0.0
    shifters: float = 0.0
    driver_energy: float = 0.0
    constant: float = 0.0

    @property
    def stages(self):
        return len(self.caps)

    def cycle_energy(self):
        """E_C-C + E_C-MOS, the energy taken from VDD each period by switched parasitics."""
        v2 = self.vdd ** 2
        plates = sum(2 * self.alpha * c * v2 for c in self.caps)
        couplings = 4 * self.coupling * v2 * self.stages
        tops = sum(2 * self.beta * c * v2 for c in self.caps)
        return plates + couplings + tops + self.shifters * v2 + self.driver_energy

    def terms(self, freq):
        """Supply power of each switched term and the constant, in W."""
        freq = _positive("freq", freq)
        v2 = self.vdd ** 2
        return {
            "bottom plates": freq * sum(2 * self.alpha * c * v2 for c in self.caps),
            "plate coupling": freq * 4 * self.coupling * v2 * self.stages,
            "top plates": freq * sum(2 * self.beta * c * v2 for c in self.caps),
            "shifters": freq * self.shifters * v2,
            "drivers": freq * self.driver_energy,
            "constant": self.constant,
        }

    def output_power(self, freq):
        ideal = gain(self.stages) * self.vdd / (1 + self.beta)
        return self.load * (ideal - drop(self.load, freq, self.caps))

    def input_power(self, freq):
        return gain(self.stages) * self.vdd * self.load + _positive("freq", freq) * self.cycle_energy() + self.constant

    def efficiency(self, freq):
        return self.output_power(freq) / self.input_power(freq)


def optimum_frequency(pump, low=1e4, high=1e9):
    """Frequency of highest efficiency, searched on a log scale; it must lie inside (low, high)."""
    if pump.load <= 0:
        raise ModelError("the optimum frequency needs a load")
    result = optimize.minimize_scalar(
        lambda exponent: -pump.efficiency(10 ** exponent),
        bounds=(math.log10(low), math.log10(high)),
        method="bounded",
        options={"xatol": 1e-6},
    )
    freq = 10 ** result.x
    if not result.success or freq < low * 1.01 or freq > high / 1.01:
        raise ModelError(f"no interior optimum between {low:g} and {high:g} Hz")
    return freq


# branch model, compared with simulation

def branch_conductance(freq, cap, r_charge, r_transfer, dead=0.0):
    """Conductance f C (1-a)(1-b)/(1-ab) of one flying capacitor, on for T/2 less the dead time."""
    freq = _positive("freq", freq)
    cap = _positive("cap", cap)
    r_charge = _positive("r_charge", r_charge)
    r_transfer = _positive("r_transfer", r_transfer)
    on = 1 / (2 * freq) - float(dead)
    if on <= 0:
        raise ModelError(f"dead time {dead:g} s leaves no on-time at {freq:g} Hz")
    a = math.exp(-on / (r_charge * cap))
    b = math.exp(-on / (r_transfer * cap))
    return freq * cap * (1 - a) * (1 - b) / (1 - a * b)


def branch(vdd, load, freq, cap, cout, r_charge, r_transfer, dead=0.0, top=0.0, samples=16):
    """Peak, mean and ripple of VNEG for the -1X pump once settled, in V.

    Each flying capacitor charges through r_charge and delivers through r_transfer into
    cout for half a period less the dead time, which is split evenly about its plate edge.
    The top plate's own load (top, in F) shares the swing. The waveform is the periodic
    solution of these linear pieces, so the finite charge sharing with cout is kept.
    "closed" is the peak from the branch conductance, -VDD + I0 / (2 G), which takes the
    output as stiff; the plan's mean, I0 / (4 f (C + Cout)) below the peak, holds only
    when the charge sharing is fast against the half period.
    """
    vdd = _positive("vdd", vdd)
    load = float(load)
    if load < 0:
        raise ModelError(f"load must not be negative, not {load}")
    cap = _positive("cap", cap)
    cout = _positive("cout", cout)
    top = float(top)
    if top < 0:
        raise ModelError(f"top must not be negative, not {top}")
    conductance = 2 * branch_conductance(freq, cap, r_charge, r_transfer, dead)
    swing = vdd * cap / (cap + top)
    half = 1 / (2 * freq)
    on = half - float(dead)

    # states: charging capacitor, delivering capacitor, VNEG, integral of VNEG, and 1
    off = np.zeros((5, 5))
    off[2, 4] = load / cout
    off[3, 2] = 1.0
    conducting = off.copy()
    conducting[0, 0] = -1 / (r_charge * cap)
    conducting[0, 4] = -swing / (r_charge * cap)
    conducting[1, 1] = -1 / (r_transfer * cap)
    conducting[1, 2] = 1 / (r_transfer * cap)
    conducting[2, 1] = 1 / (r_transfer * cout)
    conducting[2, 2] = -1 / (r_transfer * cout)
    # the charge sharing at the start of conduction can be fast, so that piece is sampled finely
    pieces = [(off, dead / 2), (conducting, on / 64), (conducting, on * 63 / 64), (off, dead / 2)]
    steps = [linalg.expm(matrix * length / samples) for matrix, length in pieces if length > 0]

    whole = np.eye(5)
    for step in steps:
        whole = np.linalg.matrix_power(step, samples) @ whole

    # the capacitors swap roles each half period: the one that delivered starts charging
    swap = np.array([[0, 1, 0], [1, 0, 0], [0, 0, 1]], dtype=float)
    start = np.linalg.solve(np.eye(3) - swap @ whole[:3, :3], swap @ whole[:3, 4])
    state = np.array([*start, 0.0, 1.0])
    levels = [state[2]]
    for step in steps:
        for _ in range(samples):
            state = step @ state
            levels.append(state[2])
    return {
        "peak": float(max(levels)),
        "mean": float(state[3] / half),
        "ripple": float(max(levels) - min(levels)),
        "closed": -swing + load / conductance,
    }


def dropout_load(freq, cap, offset):
    """Largest load that starts while soft start holds the plate swing at the offset: 2 f C offset."""
    return 2 * _positive("freq", freq) * _positive("cap", cap) * _positive("offset", offset)
