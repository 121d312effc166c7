import numpy as np

from kulpumpsizer import design as design_file, model, sizing

GENERATOR = "python3 -m kulpumpsizer plot"


def efficiency_curves(evaluator, candidate, corner="tt", vdd=1.8, load=10e-6, low=0.2e6, high=20e6, points=121):
    """Efficiency against clock at full plate swing: the branch model and equation (6)."""
    freqs = np.geomspace(low, high, points)
    branch = []
    equation = []
    for freq in freqs:
        figures = evaluator.figures(candidate, corner, vdd, load, freq=freq, soft_start=False)
        branch.append(figures["efficiency_pct"])
        equation.append(100 * figures["pump"].efficiency(freq))
    pump = evaluator.figures(candidate, corner, vdd, load)["pump"]
    return freqs, np.array(branch), np.array(equation), model.optimum_frequency(pump)


def efficiency_plot(design_path, limits_path, devices_path, out):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    _, evaluator = sizing.load_inputs(limits_path, devices_path, None)
    candidate = sizing.candidate_of(design_file.load(design_path))
    freqs, branch, equation, best = efficiency_curves(evaluator, candidate)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(freqs / 1e6, equation, label="equation (6), slow-switching drop")
    axes.semilogx(freqs / 1e6, branch, label="branch model")
    axes.axvline(best / 1e6, color="grey", linestyle=":", label=f"optimum of (6), {best / 1e6:.2f} MHz")
    axes.axvline(candidate.clock_mhz, color="black", linestyle="--", label=f"chosen clock, {candidate.clock_mhz:g} MHz")
    axes.axhline(35, color="red", linewidth=0.8, label="efficiency row, 35%")
    axes.set_xlabel("clock (MHz)")
    axes.set_ylabel("efficiency (%)")
    axes.set_ylim(0, 100)
    axes.set_title("negpump at tt, 1.8 V and 10 uA, plates at full swing")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": f"{GENERATOR} --out {out}",
                                  "Description": f"written by {GENERATOR} from {design_path} and {devices_path}"})
    pyplot.close(figure)
    return out
