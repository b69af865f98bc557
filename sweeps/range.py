import argparse
import sys
import tomllib

from figures import Failed, markdown, need, run_figures

FIGURES = ("l_100m_nh", "l_ratio_300_50", "re_100m_ohm")


def windows(limits_path):
    """The specification's windows of the three figures, from the locked limits file."""
    with open(limits_path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    found = {}
    for figure, row in (("l_100m_nh", "l_100m"), ("l_ratio_300_50", "l_ratio"), ("re_100m_ohm", "re_100m")):
        if row not in rows or "min" not in rows[row] or "max" not in rows[row]:
            raise Failed(f"{limits_path}: no window for row {row}")
        found[figure] = (rows[row]["min"], rows[row]["max"])
    return found


def points(args):
    """Every run of the sweep as (where, figures), the grid first and the crossings after."""
    found = []
    for corner in args.grid:
        for temp in args.temp.split(","):
            for vdd in args.vdd.split(","):
                for vpad in args.vpad.split(","):
                    values = run_figures(f"{args.folder}/{corner}.log", "zin", corner, temp=temp, vdd=vdd, vpad=vpad)
                    where = (corner, temp, vdd, vpad)
                    found.append((where, {name: need(values, name, " ".join(where)) for name in FIGURES}))
    for corner in args.crossings:
        for vpad in args.vpad.split(","):
            values = run_figures(f"{args.folder}/{corner}.log", "zin", corner, vpad=vpad)
            where = (corner, "", "", vpad)
            found.append((where, {name: need(values, name, " ".join(filter(None, where))) for name in FIGURES}))
    return found


def outside(value, window):
    low, high = window
    return value < low or value > high


def margin(value, window):
    """How far inside its window a figure lies, as a fraction of the nearer limit (negative outside)."""
    low, high = window
    return min((value - low) / abs(low), (high - value) / abs(high))


def main():
    parser = argparse.ArgumentParser(description="Table of the zin bench over the specification's ranges")
    parser.add_argument("folder", help="holds CORNER.log from signoff sim for each corner")
    parser.add_argument("--limits", required=True, help="the locked limits file")
    parser.add_argument("--temp", required=True)
    parser.add_argument("--vdd", required=True)
    parser.add_argument("--vpad", required=True)
    parser.add_argument("--grid", nargs="+", required=True, help="corners swept over temperature and supply")
    parser.add_argument("--crossings", nargs="*", default=[], help="corners with their own temperature and supply")
    args = parser.parse_args()
    try:
        limits = windows(args.limits)
        found = points(args)
    except (Failed, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    rows, misses = [], 0
    for (corner, temp, vdd, vpad), values in found:
        missed = [name for name in FIGURES if outside(values[name], limits[name])]
        misses += bool(missed)
        rows.append([corner, temp, vdd, vpad, f"{values['l_100m_nh']:.1f}", f"{values['l_ratio_300_50']:.3f}",
                     f"{values['re_100m_ohm']:.1f}", ", ".join(missed) or "inside"])
    print(markdown(["corner", "temp (C)", "vdd (V)", "vpad (V)", "L (nH)", "L(300)/L(50)", "Re (ohm)", "windows"], rows))
    print()
    worst = []
    for name in FIGURES:
        (where, values) = min(found, key=lambda item: margin(item[1][name], limits[name]))
        worst.append([name, f"{values[name]:.4g}", " ".join(part for part in where if part),
                      f"{100 * margin(values[name], limits[name]):.1f}%"])
    print(markdown(["figure", "worst value", "where", "margin to the nearer limit"], worst))
    print()
    print(f"{len(found)} points, {misses} outside a window")
    return 0


if __name__ == "__main__":
    sys.exit(main())
