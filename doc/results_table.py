import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = ("<!-- The block below is written by doc/results_table.py (make table) from the last sign-off run."
         " Edit the generator, not the block. -->")
END = "<!-- End of the block written by doc/results_table.py. -->"

# label, format of a figure and, for a figure that only shows it is negligible, the level below which it reads "< level"
ROWS = {
    "l_100m_typ": ("inductance at 100 MHz, typical corner", ".1f"),
    "l_100m": ("inductance at 100 MHz", ".1f"),
    "l_ratio": ("L(300 MHz)/L(50 MHz)", ".3f"),
    "re_100m": ("Re(Zin) at 100 MHz", ".1f"),
    "l_100m_mismatch": ("inductance, {samples} mismatch samples", ".1f"),
    "step_settle": ("step settling to 1%", ".2f"),
    "step_osc": ("oscillation after the step", ".2g", "1e-6"),
    "wake_settle": ("pad settling after wake-up", ".1f"),
    "wake_osc": ("oscillation after wake-up", ".2g", "1e-6"),
    "wake": ("supply current within 2% after EN", ".1f"),
    "por_1us": ("power-on, 1 us ramp", ".2f"),
    "por_100us": ("power-on, 100 us ramp", ".2f"),
    "power": ("active power at 3.3 V, 27 C", ".2f"),
    "i_pd": ("power-down current at ff_hot", ".3f"),
    "model": ("model against transistors, L at 100 MHz", ".1f"),
    "noise": ("noise at 100 MHz", ".2f"),
    "l_sigma": ("mismatch sigma of L over its mean", ".1%"),
    "l_100m_core": ("inductance at 100 MHz on the core alone (odenic_core)", ".1f"),
    "wake_bias": ("supply current within 2% after EN on the bias alone (odenic_bias)", ".1f"),
    "re_100m_inbias": ("Re at 100 MHz on the input network alone (odenic_inbias)", ".1f"),
    "i_pd_pd": ("power-down current at ff_hot on the power-down cell alone (odenic_pd)", ".3f"),
    "l_100m_top": ("inductance at 100 MHz on the whole drawn circuit (odenic_top)", ".1f"),
    "array_l_100m_typ": ("inductance at 100 MHz of each patch, typical corner (odenic_array)", ".1f"),
    "array_l_100m": ("inductance at 100 MHz of each patch (odenic_array)", ".1f"),
    "array_re_100m": ("Re(Zin) at 100 MHz of each patch (odenic_array)", ".1f"),
    "array_wake_settle": ("pad settling after the four patches wake (odenic_array)", ".1f"),
    "array_wake_osc": ("oscillation after the four patches wake (odenic_array)", ".2g", "1e-6"),
    "register_bench": ("register against its model, mismatches (odenic_array)", ".0f"),
    "register_reset": ("register outputs unknown after reset (odenic_array)", ".0f"),
    "flow_violations": ("violations of the register's routed block (odenic_array)", ".0f"),
    "flow_setup_slow": ("setup slack of the register, slow corner (odenic_array)", ".3f"),
    "flow_hold_slow": ("hold slack of the register, slow corner (odenic_array)", ".3f"),
    "flow_setup_fast": ("setup slack of the register, fast corner (odenic_array)", ".3f"),
    "flow_hold_fast": ("hold slack of the register, fast corner (odenic_array)", ".3f"),
    "l_100m_vpad": ("L with the pad and REF at 1.17 V and 1.43 V", ".1f"),
    "re_100m_vpad": ("Re with the pad and REF at 1.17 V and 1.43 V", ".1f"),
    "step_settle_vpad": ("step settling with the pad and REF at 1.17 V and 1.43 V", ".2f"),
    "wake_settle_vpad": ("pad settling after wake-up with the pad and REF at 1.17 V and 1.43 V", ".1f"),
    "wake_vpad": ("supply current within 2% after EN with the pad and REF at 1.17 V and 1.43 V", ".1f"),
    "wake_long_off_settle": ("pad settling after wake-up from a long power-down, pad 1.17 to 1.43 V", ".1f"),
    "wake_long_off_osc": ("oscillation after wake-up from a long power-down", ".2g", "1e-6"),
    "wake_long_off": ("supply current within 2% after EN from a long power-down", ".1f"),
    "wake_long_off_settle_cold_high_supply": ("pad settling after wake-up from a long power-down, slow and cold at 3.6 V",
                                              ".1f"),
    "l_100m_cold_high_supply": ("L, slow and cold at 3.6 V, pad 1.17 to 1.43 V", ".1f"),
    "l_100m_hot_low_supply": ("L, fast and hot at 3.0 V, pad 1.17 to 1.43 V", ".1f"),
    "power_vpad": ("power at 3.3 V, 27 C, pad at 1.17 V and 1.43 V", ".2f"),
    "supply_flat": ("supply current, largest deviation over 3.07 to 3.6 V", ".2f"),
    "l_100m_ref_offset": ("L with REF 20 mV off the pad", ".1f"),
    "re_100m_ref_offset": ("Re with REF 20 mV off the pad", ".1f"),
    "l_ratio_20_100": ("L(20 MHz)/L(100 MHz)", ".3f"),
    "startup_kick": ("kick current over the reference current, bias running", ".2g"),
    "startup_kick_cold_high_supply": ("kick current over the reference current at 3.6 V and -40 C", ".2g"),
    "l_100m_range_worst": ("L near the range's largest, wcs passives at 85 C, 3.0 V, pad 1.43 V", ".1f"),
    "re_100m_range_worst": ("Re near the range's smallest, ff MOS at -40 C, 3.6 V, pad 1.43 V", ".1f"),
}
PLACES = {"vpad": ("pad", 1, "V"), "vdd": ("VDD", 1, "V"), "temp": ("temperature", 1, "C"), "refoffset": ("REF", 1e3, "mV")}
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


class TableError(ValueError):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not TOML ({error})") from None


def read_values(path):
    """values.csv of a run: for each row, its (where, value, unit) in file order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise TableError(f"{path}: line {number} has {len(line)} fields, expected 5")
        row, where, value, unit, _ = line
        try:
            value = float(value)
        except ValueError:
            raise TableError(f"{path}: line {number}: '{value}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number}: {value} is not finite")
        values.setdefault(row, []).append((where, value, unit))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_report(path):
    """The status of each gating row in report.json, and the files that the run read."""
    try:
        report = json.loads(Path(path).read_text())
        statuses = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
        inputs = set(report["inputs"])
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a signoff report with spec items and inputs ({error!r})") from None
    return statuses, inputs


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot be read ({error.strerror})") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def limit_text(spec, percent=False):
    unit = "%" if percent else spec.get("unit", "")
    scale = 100 if percent else 1
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low * scale:g} to {high * scale:g}"
    elif high is not None:
        text = f"at most {high * scale:g}"
    elif low is not None:
        text = f"at least {low * scale:g}"
    else:
        raise TableError(f"row {spec['name']} has no limit")
    return f"{text} {unit}".strip() if unit != "%" else f"{text}%"


def figure_text(name, value):
    _, style, *floor = ROWS.get(name, (None, ".4g"))
    if floor and abs(value) < float(floor[0]):
        return f"< {floor[0]}"
    return format(value, style).rstrip("%")


def margin(spec, value):
    """How far a value lies inside its limits, in the row's unit; negative outside."""
    sides = []
    if spec.get("min") is not None:
        sides.append(value - spec["min"])
    if spec.get("max") is not None:
        sides.append(spec["max"] - value)
    return min(sides)


def worst(spec, values):
    """The value with the least margin, and its place; equal margins go to the place that sorts first."""
    if not values:
        raise TableError(f"row {spec['name']} has no value")
    return min(values, key=lambda entry: (margin(spec, entry[1]), entry[0]))


def place_text(where):
    words = where.split()
    parts = [words[0]]
    for word in words[1:]:
        name, _, value = word.partition("=")
        if name in PLACES and value:
            label, scale, unit = PLACES[name]
            if name == "refoffset":
                parts.append(f"{label} {float(value) * scale:+g} {unit}")
            else:
                parts.append(f"{label} {value} {unit}")
        else:
            parts.append(word)
    return ", ".join(parts)


def status_text(spec, found, statuses, pending, configuration, netlist):
    """met or missed, where it is missed, whether it is pending or a stretch row, and the netlist."""
    name = spec["name"]
    outside = [where for where, value, _ in found if margin(spec, value) < 0]
    if spec.get("stretch"):
        met = not outside
    elif name not in statuses:
        raise TableError(f"row {name} has no status in the report of {configuration}")
    else:
        met = statuses[name] == "pass"
        if met and outside:
            raise TableError(f"row {name} passed in the report of {configuration}, but its values lie outside its limits")
    missed_at = [corner for corner in CORNERS if corner in {corner_of(where) for where in outside}]
    if met:
        words = ["met"]
    elif missed_at and set(missed_at) != set(corners_of(spec)):
        words = ["missed at " + " and ".join(missed_at)]
    else:
        words = ["missed"]
    if spec.get("stretch"):
        words.append("stretch")
    elif not met and f"{configuration}:spec:{name}" in pending:
        words.append("pending")
    return ", ".join([*words, netlist])


def corners_of(spec):
    """A row with samples and no corners of its own runs at the typical corner alone."""
    return spec.get("corners") or (["tt"] if spec.get("samples") else list(CORNERS))


def corner_of(where):
    return where.replace(",", " ").split()[0]


def describe(spec, values):
    """The row's label, whether it reads in percent, and its values, each in the row's unit."""
    name = spec["name"]
    label, style = ROWS.get(name, (spec.get("about", name), ".4g"))[:2]
    label = label.replace("{samples}", str(spec.get("samples")))
    found = values.get(name, [])
    for where, _, unit in found:
        if unit != spec.get("unit", ""):
            raise TableError(f"row {name} at {where} is in '{unit}', and its limit in '{spec.get('unit', '')}'")
    return label, style.endswith("%"), found


def check_corners(spec, found):
    """Every corner that the row runs at has a value, and no other corner has one."""
    corners = corners_of(spec)
    for where, _, _ in found:
        if corner_of(where) not in corners:
            raise TableError(f"row {spec['name']} has a value at {where}, where it does not run")
    for corner in corners:
        if not any(corner_of(where) == corner for where, _, _ in found):
            raise TableError(f"row {spec['name']} has no value at {corner}")
    return corners


def locked_row(configuration, spec, values, statuses, pending, netlist):
    name = spec["name"]
    label, percent, found = describe(spec, values)
    corners = check_corners(spec, found)
    cells = []
    for corner in CORNERS:
        at_corner = [entry for entry in found if corner_of(entry[0]) == corner]
        if corner not in corners:
            cells.append("")
            continue
        figures = sorted(entry[1] for entry in at_corner)
        if len(figures) > 1 and not SAMPLE.match(at_corner[0][0]):
            raise TableError(f"row {name} has {len(figures)} values at {corner}")
        text = figure_text(name, figures[0])
        if len(figures) > 1:
            text = f"{text} to {figure_text(name, figures[-1])}"
        cells.append(text)
    bench = spec["figure"].split(".")[0]
    status = status_text(spec, found, statuses, pending, configuration, netlist)
    return f"| {label} | {bench} | {limit_text(spec, percent)} | {' | '.join(cells)} | {status} |"


def own_row(configuration, spec, values, statuses, pending, netlist):
    name = spec["name"]
    label, percent, found = describe(spec, values)
    # a pending row that the report marks as an error is printed with no value, and any other gap still fails
    if not found and statuses.get(name) == "error" and f"{configuration}:spec:{name}" in pending:
        return f"| {label} | {limit_text(spec, percent)} | no value | | pending, {netlist} |"
    check_corners(spec, found)
    where, value, _ = worst(spec, found)
    status = status_text(spec, found, statuses, pending, configuration, netlist)
    return f"| {label} | {limit_text(spec, percent)} | {figure_text(name, value)} | {place_text(where)} | {status} |"


def netlist_of(settings, inputs, configuration):
    """Which cells the run simulated from their extraction, checked against the files that it read."""
    library = settings.get("library", {})
    own = {cell["name"]: cell for cell in settings.get("cell", [])}
    drawn = []
    for name in dict.fromkeys([*library.get("cells", []), *own]):
        cell = own.get(name, {})
        source = cell.get("extracted") or cell.get("layout") or library.get("extracted") or library.get("layout")
        if not source:
            continue
        source = source.replace("{cell}", name)
        if source not in inputs:
            raise TableError(f"the last run of {configuration} did not read {source}")
        drawn.append(name.removeprefix("odenic_"))
    return " and ".join(drawn) + " extracted" if drawn else "schematic"


def configurations(signoff):
    """The whole circuit's configuration first, then one for every other locked limits file."""
    names = sorted(path.name.removesuffix(".limits.toml") for path in signoff.glob("*.limits.toml"))
    return ["odenic"] + [name for name in names if name != "odenic"]


def unbuilt_row(spec):
    label, percent, _ = describe(spec, {})
    bench = spec["figure"].split(".")[0]
    return f"| {label} | {bench} | {limit_text(spec, percent)} |  |  |  | not built, pending |"


def table(signoff, runs):
    pending = read_pending(signoff / "pending")
    locked, own = [], []
    for configuration in configurations(signoff):
        limits = read_toml(signoff / f"{configuration}.limits.toml")
        # a locked part that signoff/pending lists as not built has no configuration and no run yet
        if configuration in pending and not (signoff / f"{configuration}.toml").exists():
            locked += [unbuilt_row(spec) for spec in limits.get("spec", [])]
            continue
        settings = read_toml(signoff / f"{configuration}.toml")
        values = read_values(runs / configuration / "spec" / "values.csv")
        statuses, inputs = read_report(runs / configuration / "report.json")
        netlist = netlist_of(settings, inputs, configuration)
        locked += [locked_row(configuration, spec, values, statuses, pending, netlist) for spec in limits.get("spec", [])]
        own += [own_row(configuration, spec, values, statuses, pending, netlist) for spec in settings.get("spec", [])]
    lines = ["| row | bench | limit | tt | ss_cold | ff_hot | status |", "|---|---|---|---|---|---|---|", *locked]
    if own:
        lines += ["", "The project adds rows of its own in the same run. Each shows its worst figure over the corners",
                  "and the settings it runs at, the one with the least margin to its limit.", "",
                  "| row | limit | worst figure | where | status |", "|---|---|---|---|---|", *own]
    return lines


def rewrite(readme, lines):
    text = Path(readme).read_text()
    parts = text.split("\n")
    starts = [index for index, line in enumerate(parts) if line == BEGIN]
    ends = [index for index, line in enumerate(parts) if line == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise TableError(f"{readme}: needs one line '{BEGIN}' and one line '{END}' after it")
    parts[starts[0] + 1:ends[0]] = lines
    Path(readme).write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite the README's results block from the last sign-off run.")
    parser.add_argument("readme", help="the file that holds the block")
    parser.add_argument("--signoff", default="signoff", help="folder of the configurations, limits and pending list")
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off runs")
    arguments = parser.parse_args(argv)
    try:
        rewrite(arguments.readme, table(Path(arguments.signoff), Path(arguments.runs)))
    except (TableError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
