import argparse
import sys
import tomllib
from pathlib import Path

from figures import Failed, markdown, need, run_figures

REFERENCE_OHM = 50
DRIFT = 0.02
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "odenic.limits.toml"


def locked_max(row):
    """The locked limit of a row of the specification, so that the sweep judges the step as sign-off does."""
    rows = [entry for entry in tomllib.loads(LIMITS.read_text()).get("spec", []) if entry.get("name") == row]
    if len(rows) != 1 or "max" not in rows[0]:
        raise Failed(f"{LIMITS}: no single row {row} with a max")
    return rows[0]["max"]


SETTLE_NS = locked_max("step_settle")
OSC_PP_MV = locked_max("step_osc")


def change(value, reference):
    return value / reference - 1


def point(log, corner, rsource):
    where = f"step {corner} rsource={rsource:g}"
    values = run_figures(log, "step", corner, rsource=f"{rsource:g}")
    return {name: need(values, name, where) for name in ("settle_ns", "osc_pp_mv", "pad_dc_v", "i_supply_ma")}


def faults(values, reference):
    found = []
    if values["settle_ns"] > SETTLE_NS:
        found.append(f"settles in {values['settle_ns']:.4g} ns")
    if values["osc_pp_mv"] > OSC_PP_MV:
        found.append(f"oscillates {values['osc_pp_mv']:.4g} mV")
    pad = change(values["pad_dc_v"], reference["pad_dc_v"])
    if abs(pad) > DRIFT:
        found.append(f"pad {pad:+.2%}")
    supply = change(values["i_supply_ma"], reference["i_supply_ma"])
    if abs(supply) > DRIFT:
        found.append(f"supply {supply:+.2%}")
    return found


def boundary(resistances, failing):
    """The largest resistance up to which every point is stable, and the first failing one, each None if there is none."""
    stable = None
    for rsource in resistances:
        if rsource in failing:
            return stable, rsource
        stable = rsource
    return stable, None


def main():
    parser = argparse.ArgumentParser(description="Largest stable source resistance of the pad from the step runs of signoff sim")
    parser.add_argument("log", help="the output of signoff sim step --at rsource=...")
    parser.add_argument("--rsource", required=True, help="source resistances in ohm, with commas between them")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    try:
        resistances = sorted({float(word) for word in args.rsource.split(",")})
    except ValueError:
        print(f"error: --rsource {args.rsource}: not a list of numbers", file=sys.stderr)
        return 1
    if REFERENCE_OHM not in resistances:
        print(f"error: --rsource {args.rsource}: no {REFERENCE_OHM}-ohm point", file=sys.stderr)
        return 1

    rows = []
    bounds = []
    try:
        for corner in args.corners:
            reference = point(args.log, corner, REFERENCE_OHM)
            if reference["pad_dc_v"] <= 0 or reference["i_supply_ma"] <= 0:
                raise Failed(f"step {corner} rsource={REFERENCE_OHM}: pad level or supply current not positive: {reference}")
            failing = {}
            for rsource in resistances:
                values = point(args.log, corner, rsource)
                found = faults(values, reference)
                if found:
                    failing[rsource] = ", ".join(found)
                rows.append([corner, f"{rsource:g}", f"{values['settle_ns']:.4g}", f"{values['osc_pp_mv']:.3g}",
                             f"{values['pad_dc_v']:.4f}", f"{change(values['pad_dc_v'], reference['pad_dc_v']):+.2%}",
                             f"{values['i_supply_ma']:.3f}", f"{change(values['i_supply_ma'], reference['i_supply_ma']):+.2%}",
                             f"no: {failing[rsource]}" if found else "yes"])
            stable, first = boundary(resistances, failing)
            bounds.append((corner, stable, first, failing.get(first, "")))
    except Failed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    firsts = {first for _, _, first, _ in bounds if first is not None}
    stable, first = boundary(resistances, firsts)
    reason = "; ".join(f"{corner}: {why}" for corner, _, failing_at, why in bounds if first is not None and failing_at == first)
    bounds.append(("all", stable, first, reason))

    print(markdown(["corner", "source (ohm)", "settle_ns", "osc_pp_mv", "pad_dc_v", "pad change", "i_supply_ma",
                    "supply change", "stable"], rows))
    print()
    print(markdown(["corner", "stable up to (ohm)", "first failing (ohm)", "reason"],
                   [[corner, "none" if stable is None else f"{stable:g}", "none" if first is None else f"{first:g}", reason]
                    for corner, stable, first, reason in bounds]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
