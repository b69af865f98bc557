import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
HEADER = ["time_from_en", "pad_voltage", "supply_current"]
WINDOW_NS = (-200, 400)


class WaveError(Exception):
    pass


def read_wave(path):
    """Time from EN's rise (s), pad voltage (V) and supply current (A) from a wake run's wake_wave.txt."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != HEADER:
        raise WaveError(f"{path}: header is not {' '.join(HEADER)}")
    columns = ([], [], [])
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(item) for item in line.split()]
        except ValueError:
            raise WaveError(f"{path}, line {number}: unreadable: {line}") from None
        if len(values) != len(HEADER) or not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}, line {number}: unreadable: {line}")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time is missing or not ascending")
    if time[0] > WINDOW_NS[0] * 1e-9 or time[-1] < WINDOW_NS[1] * 1e-9:
        raise WaveError(f"{path}: covers {time[0] * 1e9:.0f} to {time[-1] * 1e9:.0f} ns, not {WINDOW_NS[0]} to {WINDOW_NS[1]} ns")
    return columns


def main(run_folder, output):
    try:
        waves = {corner: read_wave(Path(run_folder) / corner / "wake_wave.txt") for corner in CORNERS}
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure, (pad_axis, supply_axis) = plt.subplots(2, 1, figsize=(5.5, 4), sharex=True)
    for corner, (time, pad, supply) in waves.items():
        shown = [i for i, value in enumerate(time) if WINDOW_NS[0] <= value * 1e9 <= WINDOW_NS[1]]
        pad_axis.plot([time[i] * 1e9 for i in shown], [pad[i] for i in shown], label=corner)
        supply_axis.plot([time[i] * 1e9 for i in shown], [supply[i] * 1e3 for i in shown], label=corner)
    for axis in (pad_axis, supply_axis):
        axis.axvline(0, color="0.3", linestyle=":", linewidth=1)
        axis.grid(True, alpha=0.3)
    pad_axis.set_ylabel("pad (V)")
    supply_axis.set_ylabel("supply current (mA)")
    supply_axis.set_xlabel("time after EN rises (ns)")
    supply_axis.set_xlim(*WINDOW_NS)
    pad_axis.legend(fontsize=8)
    pad_axis.set_title("wake bench, four leaves extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
