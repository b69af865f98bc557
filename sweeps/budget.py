import argparse
import re
import sys
from collections import defaultdict

from figures import markdown

# Weights in nH/pF from the weights bench at ss_cold with the pad at 1.17 V, on the schematic
# with its estimated wire loads, run before the core was drawn. A net on its own is its
# capacitance to ground (VSS, VDD and the bias and enable lines, which are ac grounds).
BUDGET = [
    ("L", -208.75, 10.0),
    ("X", -42.61, 15.0),
    ("n2", -35.27, 10.0),
    ("ret", -2.87, None),
    ("s1", 38.64, None),
    ("s1r", 26.14, None),
    ("t", 31.60, None),
    ("X-L", -463.24, 0.5),
    ("L-n2", -433.33, 0.5),
    ("L-ret", -140.95, 1.0),
    ("L-s1", -99.61, 1.0),
    ("X-s1", -84.11, 2.0),
    ("X-ret", -93.28, 1.0),
    ("n2-ret", -79.78, 1.0),
    ("L-VBP", -165.49, 0.5),
    ("X-REFF", -141.42, 1.0),
]
GROUNDS = {"VSS", "VDD", "VBT", "VBP", "EN_H", "REFF"}
UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


def capacitances(path):
    """Capacitance in fF between each pair of nets of an extracted netlist, with names as in the schematic."""
    found = defaultdict(float)
    for line in open(path):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"{path}: unreadable capacitor: {line.strip()}")
        match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)F?", fields[3])
        if not match:
            raise ValueError(f"{path}: unreadable value: {line.strip()}")
        value = float(match[1]) * UNITS.get(match[2], 1e15)
        first, second = ("L" if name == "l" else name for name in fields[1:3])
        found[frozenset((first, second))] += value
    return found


def extracted(found, key):
    if "-" in key:
        return found.get(frozenset(key.split("-")), 0.0)
    # a pair with a term of its own, such as X-REFF, is left out of the net's capacitance to ground
    own_terms = {frozenset(term.split("-")) for term, _, _ in BUDGET if "-" in term}
    return sum(value for pair, value in found.items()
               if key in pair and (pair - {key}) <= GROUNDS and pair not in own_terms)


def main():
    parser = argparse.ArgumentParser(description="Wiring budget of the core against its extraction")
    parser.add_argument("netlist", help="the extracted netlist of odenic_core")
    args = parser.parse_args()
    try:
        found = capacitances(args.netlist)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    nets = set().union(*found) if found else set()
    missing = sorted({name for term, _, _ in BUDGET for name in term.split("-")} - nets)
    if missing:
        print(f"error: {args.netlist}: no capacitance on {', '.join(missing)}", file=sys.stderr)
        return 1
    rows = []
    total_budget = total = 0.0
    for key, weight, budget in BUDGET:
        value = extracted(found, key)
        shift = weight * value * 1e-3
        total += shift
        if budget is None:
            rows.append([key, f"{weight:.1f}", "none", "", f"{value:.2f}", f"{shift:+.2f}", "helps L" if weight > 0 else ""])
            continue
        total_budget += weight * budget * 1e-3
        rows.append([key, f"{weight:.1f}", f"{budget:.1f}", f"{weight * budget * 1e-3:+.2f}", f"{value:.2f}",
                     f"{shift:+.2f}", "within" if value <= budget else "over"])
    rows.append(["sum", "", "", f"{total_budget:+.2f}", "", f"{total:+.2f}", ""])
    print(markdown(["net", "weight (nH/pF)", "budget (fF)", "budget (nH)", "extracted (fF)", "extracted (nH)", ""], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
