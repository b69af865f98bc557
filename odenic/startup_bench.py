import os
import subprocess
import sys
from pathlib import Path

from odenic.model_bench import FAILURE, BenchError, read_cells, scalars

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
KICK_GATE = "sx"


def transistors(instances):
    """Every MOS of a cell as (instance, drain and source as a set, gate)."""
    return [(instance, {instance.nodes[0], instance.nodes[2]}, instance.nodes[1])
            for instance in instances if instance.model in MOS and len(instance.nodes) == 4]


def kick_devices(instances):
    """The start-up devices: every MOS that the start-up node drives, MSU and MSUP in the schematic."""
    found = [instance for instance, _, gate in transistors(instances) if gate == KICK_GATE]
    if not found:
        raise BenchError(f"the bias has no MOS whose gate is {KICK_GATE}")
    return found


def reference_devices(instances):
    """M1 of the beta multiplier: the nMOS from VSS under vn whose other end is the source of M1C, which vcn drives
    into vn. The extraction renumbers devices and splits fingers, so they are found by their nets."""
    mos = transistors(instances)
    cascode_sources = {node for instance, ends, gate in mos
                       if instance.model == "sg13_hv_nmos" and gate == "vcn" and "vn" in ends for node in ends - {"vn"}}
    found = [instance for instance, ends, gate in mos
             if instance.model == "sg13_hv_nmos" and gate == "vn" and "vss" in ends and ends - {"vss"} <= cascode_sources
             and ends - {"vss"}]
    if not found:
        raise BenchError("the bias has no M1: no nMOS under vn runs from VSS to the source of M1C")
    return found


def current(path, instance):
    return f"abs(@n.{path}.{instance.name}.n{instance.model}[ids])"


def deck(header, netlist, root, kick, reference):
    environment = (root / "benches" / "environment.sp").read_text().replace("$ROOT", str(root))
    return "\n".join([
        "odenic startup: current of the bias's kick devices against its reference current",
        f".include {header}", f".include {netlist}", environment,
        "vport pin 0 dc {vpad}",
        ".control", "set num_threads=1", "set numdgt=12", "op",
        "let i_kick = " + " + ".join(current("xdut.xbias", instance) for instance in kick),
        "let i_ref = " + " + ".join(current("xdut.xbias", instance) for instance in reference),
        "let i_ref_ua = i_ref * 1e6", "let kick_pct = i_kick / i_ref * 100",
        "let v_sx_mv = v(xdut.xbias.sx) * 1e3",
        "print i_ref_ua kick_pct v_sx_mv", ".endc", ".end", ""])


def run(environment=os.environ, root=None):
    root = Path.cwd() if root is None else root
    try:
        header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
        folder = Path(environment["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    cells = read_cells(netlist.read_text())
    if "odenic_bias" not in cells:
        raise BenchError("the netlist has no subcircuit odenic_bias")
    bias = cells["odenic_bias"]
    path = folder / "startup.sp"
    path.write_text(deck(header, netlist, root, kick_devices(bias), reference_devices(bias)))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "startup.log").write_text(text)
    if done.returncode or (failure := FAILURE.search(text)):
        line = failure.group(0) if done.returncode == 0 else f"ngspice exited with {done.returncode}"
        raise BenchError(f"{path.name}: {line.strip()}; see {path.with_suffix('.log')}")
    values = scalars(text)
    missing = [name for name in ("i_ref_ua", "kick_pct", "v_sx_mv") if name not in values]
    if missing:
        raise BenchError(f"{path.name} printed no {', '.join(missing)}; see {path.with_suffix('.log')}")
    return [(name, values[name]) for name in ("i_ref_ua", "kick_pct", "v_sx_mv")]


def main():
    try:
        lines = run()
    except (BenchError, OSError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
