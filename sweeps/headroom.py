import argparse
import sys

from figures import Failed, markdown, run_figures


def margins(values, where):
    found = {name[len("margin_"):-len("_mv")]: value for name, value in values.items()
             if name.startswith("margin_") and name.endswith("_mv")}
    if not found:
        raise Failed(f"{where}: no margin figure")
    return found


def main():
    parser = argparse.ArgumentParser(description="Saturation margins of the headroom bench from the logs of signoff sim")
    parser.add_argument("folder", help="holds CORNER.log for each corner")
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
                    values = run_figures(f"{args.folder}/{corner}.log", "headroom", corner, vdd=vdd, vpad=vpad)
                    cases.append(((corner, vdd, vpad), margins(values, where)))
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
