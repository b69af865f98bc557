import argparse
import sys

from figures import Failed, markdown, need, run_figures

COLUMNS = [
    ("l_100m_nh", "zin", "l_100m_nh", "{:.1f}"),
    ("re_100m_ohm", "zin", "re_100m_ohm", "{:.1f}"),
    ("l_ratio_300_50", "zin", "l_ratio_300_50", "{:.3f}"),
    ("wake_ns", "wake", "wake_ns", "{:.1f}"),
    ("settle_ns (wake)", "wake", "settle_ns", "{:.1f}"),
    ("p_active_mw", "wake", "p_active_mw", "{:.2f}"),
    ("settle_us (por_1us)", "por_1us", "settle_us", "{:.2f}"),
]


def main():
    parser = argparse.ArgumentParser(description="Table of the crossing corners from the logs of signoff sim")
    parser.add_argument("folder", help="holds BENCH/CORNER.log for each run")
    parser.add_argument("--vpad", required=True, help="pad levels, with commas between them")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    rows = []
    try:
        for corner in args.corners:
            for vpad in args.vpad.split(","):
                row = [corner, vpad]
                for _, bench, figure, style in COLUMNS:
                    log = f"{args.folder}/{bench}/{corner}.log"
                    values = run_figures(log, bench, corner, vpad=vpad)
                    row.append(style.format(need(values, figure, f"{bench} {corner} vpad={vpad}")))
                rows.append(row)
    except Failed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(markdown(["corner", "vpad (V)"] + [title for title, *_ in COLUMNS], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
