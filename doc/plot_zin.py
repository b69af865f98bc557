import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from odenic.zin import ip_impedance, read_reflection

CORNERS = ["tt", "ss_cold", "ff_hot"]


def main(run_folder, output):
    figure, (inductance_axis, resistance_axis) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for corner in CORNERS:
        frequency, reflection, reference = read_reflection(Path(run_folder) / corner / "zin.s1p")
        impedance = ip_impedance(frequency, reflection, reference)
        band = (frequency >= 20e6) & (frequency <= 300e6)
        inductance = impedance.imag / (2 * np.pi * frequency)
        inductance_axis.semilogx(frequency[band] / 1e6, inductance[band] * 1e9, label=corner)
        resistance_axis.semilogx(frequency[band] / 1e6, impedance.real[band], label=corner)
    inductance_axis.set_ylabel("Im(Zin)/w (nH)")
    resistance_axis.set_ylabel("Re(Zin) (ohm)")
    resistance_axis.set_xlabel("frequency (MHz)")
    inductance_axis.legend()
    for axis in (inductance_axis, resistance_axis):
        axis.grid(True, which="both", alpha=0.3)
    resistance_axis.set_xticks([20, 50, 100, 200, 300])
    resistance_axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    resistance_axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    inductance_axis.set_title("zin bench, core extracted, other cells schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
