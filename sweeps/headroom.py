import argparse
import math
import re
import sys
from pathlib import Path

from figures import Failed, markdown

MARGIN = re.compile(r"^margin_(\w+)_mv = (\S+)$", re.M)


def margins(log, where):
    """The margins that one run printed in its own log; signoff sim's summary line is cut short for this many figures."""
    if not log.is_file():
        raise Failed(f"{where}: no run log {log}")
    found = {}
    for name, value in MARGIN.findall(log.read_text()):
        try:
            number = float(value)
        except ValueError:
            raise Failed(f"{where}: margin_{name}_mv = {value} is not a number") from None
        if not math.isfinite(number):
            raise Failed(f"{where}: margin_{name}_mv is not finite")
        found[name] = number
    if not found:
        raise Failed(f"{where}: no margin figure in {log}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Saturation margins of the headroom bench from the logs of signoff sim")
    parser.add_argument("folder", help="holds the signoff sim output folder of each corner, CORNER/spec/headroom")
    parser.add_argument("--vdd", required=True, help="supply levels, with commas between them")
    parser.add_argument("--vpad", required=True, help="pad levels, with commas between them")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    cases = []
    try:
        for corner in args.corners:
            for vdd in args.vdd.split(","):
                for vpad in args.vpad.split(","):
                    where = f"headroom {corner} vdd={vdd} vpad={vpad}"
                    log = Path(args.folder) / corner / "spec" / "headroom" / f"{corner}_vdd_{vdd}_vpad_{vpad}" / "run.log"
                    cases.append(((corner, vdd, vpad), margins(log, where)))
        devices = list(cases[0][1])
        for (corner, vdd, vpad), found in cases:
            if set(found) != set(devices):
                missing = sorted(set(devices) ^ set(found))
                raise Failed(f"headroom {corner} vdd={vdd} vpad={vpad}: devices differ from the first case: {', '.join(missing)}")
    except Failed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # smallest margin of each device
    rows = []
    for device in sorted(devices, key=lambda name: min(found[name] for _, found in cases)):
        (corner, vdd, vpad), found = min(cases, key=lambda case: case[1][device])
        rows.append([device, f"{found[device]:.1f}", corner, vdd, vpad])
    print(markdown(["device", "smallest margin (mV)", "corner", "vdd (V)", "vpad (V)"], rows))
    print()

    # every case
    rows = [[corner, vdd, vpad] + [f"{found[device]:.0f}" for device in devices] for (corner, vdd, vpad), found in cases]
    print(markdown(["corner", "vdd (V)", "vpad (V)"] + devices, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
