import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from odenic.zin import ip_impedance, read_reflection

CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_model(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; run the model bench first")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: not three finite columns")
    return data.T


def main(run_folder, output, model_folder=None):
    figure, (inductance_axis, resistance_axis) = plt.subplots(2, 1, figsize=(5.5, 5.4), sharex=True)
    for number, corner in enumerate(CORNERS):
        frequency, reflection, reference = read_reflection(Path(run_folder) / corner / "zin.s1p")
        impedance = ip_impedance(frequency, reflection, reference)
        band = (frequency >= 20e6) & (frequency <= 300e6)
        inductance = impedance.imag / (2 * np.pi * frequency)
        colour = f"C{number}"
        inductance_axis.semilogx(frequency[band] / 1e6, inductance[band] * 1e9, colour, label=corner)
        resistance_axis.semilogx(frequency[band] / 1e6, impedance.real[band], colour, label=corner)
        if model_folder:
            frequency, resistance, inductance = read_model(Path(model_folder) / corner / "model_zin.txt")
            band = (frequency >= 20e6) & (frequency <= 300e6)
            label = "model" if number == 0 else None
            inductance_axis.semilogx(frequency[band] / 1e6, inductance[band], colour, linestyle="--", label=label)
            resistance_axis.semilogx(frequency[band] / 1e6, resistance[band], colour, linestyle="--")
    inductance_axis.set_ylabel("Im(Zin)/w (nH)")
    resistance_axis.set_ylabel("Re(Zin) (ohm)")
    resistance_axis.set_xlabel("frequency (MHz)")
    figure.legend(*inductance_axis.get_legend_handles_labels(), loc="lower center", ncol=4, fontsize=9, frameon=False)
    for axis in (inductance_axis, resistance_axis):
        axis.grid(True, which="both", alpha=0.3)
    resistance_axis.set_xticks([20, 50, 100, 200, 300])
    resistance_axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    resistance_axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    title = "zin bench, four leaves extracted"
    inductance_axis.set_title(title + (";\ndashed: model bench, same run" if model_folder else ""), fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
