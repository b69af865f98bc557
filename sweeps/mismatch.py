import argparse
import csv
import math
import re
import statistics
import sys


def main():
    parser = argparse.ArgumentParser(description="Spread of one row's figure over the mismatch samples of signoff sim")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--row", required=True)
    parser.add_argument("--figure", required=True, help="the row's figure, BENCH.NAME, for the printed title")
    parser.add_argument("--where", required=True, help="the case before ' sample N', such as 'ss_cold vpad=1.17'")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args()
    found = {}
    try:
        with open(args.values, newline="") as table:
            for line in csv.DictReader(table):
                match = re.fullmatch(re.escape(args.where) + r" sample (\d+)", line["where"])
                if line["row"] == args.row and match:
                    found[int(match[1])] = (float(line["value"]), line["unit"])
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {args.values}: {error}", file=sys.stderr)
        return 1
    missing = [sample for sample in range(1, args.samples + 1) if sample not in found or not math.isfinite(found[sample][0])]
    if missing or len(found) != args.samples:
        print(f"error: {args.row} at {args.where}: samples missing or unreadable: {missing or sorted(found)}", file=sys.stderr)
        return 1
    values = [found[sample][0] for sample in range(1, args.samples + 1)]
    unit = found[1][1]
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    print(f"{args.figure} ({unit}) over {args.samples} samples at {args.where}, row {args.row}")
    print(f"least {min(values):.2f}, greatest {max(values):.2f}, mean {mean:.2f}, sigma {sigma:.3f}, sigma/mean {abs(sigma / mean):.2%}")
    print(", ".join(f"{value:.2f}" for value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
