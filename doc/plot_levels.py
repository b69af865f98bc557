import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sweeps.figures import Failed, need, run_figures

CORNERS = ["tt", "ss_cold", "ff_hot"]
LIMITS_NH = (-75, -25)


def inductances(log, vpads, vdds):
    """L at 100 MHz in nH from a levels log, as {corner: {vdd: [one value per pad level]}}."""
    found = {}
    for corner in CORNERS:
        found[corner] = {}
        for vdd in vdds:
            found[corner][vdd] = []
            for vpad in vpads:
                values = run_figures(log, "zin", corner, vdd=vdd, vpad=vpad)
                found[corner][vdd].append(need(values, "l_100m_nh", f"zin {corner} vdd={vdd} vpad={vpad}"))
    return found


def draw(found, vpads, vdds, output):
    levels = [float(vpad) for vpad in vpads]
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(5.5, 4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for vdd in vdds:
            axis.plot(levels, found[corner][vdd], marker=".", label=f"VDD {float(vdd):.1f} V")
        for limit in LIMITS_NH:
            axis.axhline(limit, color="0.3", linestyle="--", linewidth=1)
        axis.set_title(corner, fontsize=10)
        axis.set_xticks([1.2, 1.3, 1.4])
        axis.grid(True, alpha=0.3)
    axes[0].set_ylim(LIMITS_NH[0] - 5, LIMITS_NH[1] + 5)
    axes[0].set_ylabel("L at 100 MHz (nH)")
    axes[len(axes) // 2].set_xlabel("pad and REF dc level (V)")
    axes[0].text(levels[0], LIMITS_NH[1] + 1, "limit", fontsize=8, color="0.3")
    axes[-1].legend(fontsize=8, loc="lower right")
    figure.suptitle("zin bench, four leaves extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="L at 100 MHz against the pad level and the supply, from the log of make levels")
    parser.add_argument("log")
    parser.add_argument("output")
    parser.add_argument("--vpad", required=True, help="pad levels, with commas between them")
    parser.add_argument("--vdd", required=True, help="supply levels, with commas between them")
    args = parser.parse_args()
    vpads = args.vpad.split(",")
    vdds = args.vdd.split(",")
    try:
        found = inductances(args.log, vpads, vdds)
    except Failed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    draw(found, vpads, vdds, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
