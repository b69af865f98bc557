import argparse
import re
import sys
from collections import defaultdict

from figures import markdown

# Weights in nH/pF from the weights bench at ss_cold with the pad at 1.17 V, on the schematic
# with its estimated wire loads, run before the core was drawn at its present sizes. A net on its
# own is its capacitance to ground (VSS, VDD, the bias and enable lines and the tail switch's node
# ts, which are ac grounds). The budgets to ground are the schematic's estimates, and X's is
# the pad side's own.
BUDGET = [
    ("L", -124.43, 15.0),
    ("X", -64.15, 15.0),
    ("n2", -41.22, 15.0),
    ("n1", -122.97, 6.0),
    ("ret", -7.56, None),
    ("n1r", 46.12, None),
    ("s1", 51.28, None),
    ("s1r", 40.70, None),
    ("t", 45.29, None),
    ("X-L", -418.18, 0.5),
    ("X-n1", -414.67, 1.0),
    ("L-n2", -328.26, 0.5),
    ("L-VBP", -150.12, 0.5),
    ("X-ret", -174.91, 1.0),
    ("X-s1", -121.22, 2.0),
    ("n2-ret", -116.64, 1.0),
    ("n1-n1r", -95.25, 1.0),
    ("X-REFF", -82.39, 1.0),
    ("L-s1", -56.94, 1.0),
    ("L-ret", -52.00, 1.0),
    ("s1-n1", -54.54, None),
]
GROUNDS = {"VSS", "VDD", "VBT", "VBN", "VBP", "EN_H", "REFF", "ts"}

# Weights in nH/pF from the weights bench at ss_cold with the pad at 1.17 V and the core
# extracted, set before the top was drawn. VBT, VBN, EN_H and ENB_H are ac grounds.
TOP_BUDGET = [
    ("PAD", -46.0, 10.0),
    ("X", -50.8, 5.0),
    ("X-REFF", -51.5, 0.5),
    ("REFF", 2.6, 30.0),
    ("VBP", 2.0, 30.0),
    ("VBT", None, None),
    ("VBN", None, None),
    ("EN_H", None, None),
    ("ENB_H", None, None),
]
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


def net_totals(found, nets, own_terms):
    """Each net's whole capacitance to every other net, less the pairs that have a row of their own."""
    return {net: sum(value for pair, value in found.items() if net in pair and len(pair) == 2 and pair not in own_terms)
            for net in nets}


def instances(path):
    """The top cell's leaf instances as (cell, the top's nets in the order of the leaf's ports)."""
    found = []
    for line in open(path):
        fields = line.split()
        if fields and fields[0][0] in "xX":
            found.append((fields[-1], fields[1:-1]))
    if not found:
        raise ValueError(f"{path}: no leaf instance")
    return found


def ports(path, cell):
    for line in open(path):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ValueError(f"{path}: no subcircuit {cell}")


def lower(found):
    """Capacitances with every net name in lower case, as Magic writes the top's own nets."""
    return {frozenset(name.lower() for name in pair): value for pair, value in found.items()}


def top_rows(whole, top, leaves):
    """The top's own wiring: each net's capacitance in the whole extraction less the same net's in the leaves'."""
    terms = {term: frozenset(term.lower().split("-")) for term, _, _ in TOP_BUDGET}
    own_terms = {pair for pair in terms.values() if len(pair) == 2}
    nets = [term.lower() for term, _, _ in TOP_BUDGET if "-" not in term]
    found = lower(capacitances(whole))
    totals = net_totals(found, nets, own_terms)
    pairs = {pair: found.get(pair, 0.0) for pair in own_terms}
    for cell, connections in instances(top):
        netlist = f"{leaves}/{cell}.spice"
        names = [name.lower() for name in ports(netlist, cell)]
        if len(names) != len(connections):
            raise ValueError(f"{netlist}: {cell} has {len(names)} ports and the top joins {len(connections)}")
        to_top = dict(zip(names, (net.lower() for net in connections)))
        for pair, value in lower(capacitances(netlist)).items():
            joined = frozenset(to_top.get(name, f"{cell}.{name}") for name in pair)
            if joined in own_terms:
                pairs[joined] -= value
                continue
            for net in nets:
                if net in joined and len(joined) == 2:
                    totals[net] -= value
    rows = []
    for term, weight, budget in TOP_BUDGET:
        value = pairs[terms[term]] if "-" in term else totals[term.lower()]
        if weight is None:
            rows.append([term, "none", "", "", f"{value:.1f}", ""])
            continue
        rows.append([term.replace("-", " to "), f"{weight:.1f}", f"{budget:.1f}", f"{weight * budget * 1e-3:+.2f}",
                     f"{value:.1f}", f"{weight * value * 1e-3:+.2f}"])
    return rows


def main_top(args):
    try:
        rows = top_rows(args.whole, args.top, args.leaves)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(markdown(["net", "weight (nH/pF)", "budget (fF)", "budget (nH)", "extracted (fF)", "extracted (nH)"], rows))
    return 0


def main():
    parser = argparse.ArgumentParser(description="Wiring budget of the core, or of the top, against its extraction")
    parser.add_argument("netlist", help="the extracted netlist of odenic_core, or with --top that of the whole circuit")
    parser.add_argument("--top", help="the top cell's netlist, which joins the leaves")
    parser.add_argument("--leaves", help="the folder of the leaves' own extractions, one CELL.spice each")
    args = parser.parse_args()
    if args.top:
        if not args.leaves:
            parser.error("--top needs --leaves")
        args.whole = args.netlist
        return main_top(args)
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
