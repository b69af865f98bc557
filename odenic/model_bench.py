import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from odenic import model
from odenic.environment import EnvironmentFileError, read_load, read_values

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(\w+) = ({NUMBER})\s*$", re.M)
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such vector|unable to find definition|undefined parameter|is not a valid|singular matrix|"
                     r"gmin stepping failed|source stepping failed|no simulations run|not available or has zero length", re.I | re.M)
NOISE = re.compile(rf"^onoise_[a-z]\.(?P<path>[\w.]+)\.(?P<device>nsg13_(?:lv|hv)_(?:nmos|pmos)|nr1|r1|rfloat\d+) = (?P<value>{NUMBER})$", re.M)
LOW, HIGH = 1e6, 100e6
OMEGA = 2 * math.pi * HIGH
GAMMA = 2 / 3
NODES = {"pad": "pad", "x": "xdut.x", "reff": "xdut.reff", "vbt": "xdut.vbt", "vbp": "xdut.vbp", "vbn": "xdut.vbn",
         "l": "xdut.xcore.l", "ret": "xdut.xcore.ret", "n2": "xdut.xcore.n2", "n1": "xdut.xcore.n1",
         "n1r": "xdut.xcore.n1r", "s1": "xdut.xcore.s1", "s1r": "xdut.xcore.s1r", "t": "xdut.xcore.t"}
BLOCKS = {
    "drive_x": ("x", ["l", "ret"]),
    "drive_l": ("l", ["x", "ret", "t", "vbt"]),
    "bridge": ("l", ["x", "ret", "n2"]),
    "drive_ret": ("ret", ["x", "l"]),
    "drive_t": ("t", ["x", "l", "ret", "reff", "vbt"]),
    "drive_reff": ("reff", ["x", "l", "ret", "t"]),
    "drive_vbt": ("vbt", ["x", "l", "ret", "t"]),
    "drive_vbp": ("vbp", ["x", "l"]),
}
WHOLE = (("20m", 20e6, 0), ("50m", 50e6, 30), ("100m", 100e6, 80), ("300m", 300e6, 280))
FIXTURE = ("vpad", "refoffset", "rsource", "en_resistance", "start_vn", "start_vp_below_vdd")


class BenchError(RuntimeError):
    pass


class Bench:
    def __init__(self, environment=os.environ, root=None):
        root = Path.cwd() if root is None else root
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.ven = float(environment["SIGNOFF_VEN"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        try:
            self.fixture = read_values(FIXTURE, root / "benches" / "environment.sp")
            self.load = read_load(root / "benches" / "environment.sp")
        except EnvironmentFileError as error:
            raise BenchError(str(error)) from None
        self.vpad = float(environment.get("SIGNOFF_VPAD", self.fixture["vpad"]))
        self.vref = self.vpad + float(environment.get("SIGNOFF_REFOFFSET", self.fixture["refoffset"]))
        self.rsource = float(environment.get("SIGNOFF_RSOURCE", self.fixture["rsource"]))
        self.top = root / "cells" / "odenic.spice"
        for path in (self.header, self.netlist, self.top):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        self.cells = read_cells(self.netlist.read_text())

    def simulate(self, name, body, control):
        deck = self.folder / f"model_{name}.sp"
        deck.write_text("\n".join([f"odenic model: {name}", f".include {self.header}", f".include {self.netlist}",
                                   f".include {self.top}", body, ".control", "set num_threads=1", "set numdgt=12",
                                   control, ".endc", ".end", ""]))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (self.folder / f"model_{name}.log").write_text(text)
        if done.returncode or (failure := FAILURE.search(text)):
            line = failure.group(0) if done.returncode == 0 else f"ngspice exited with {done.returncode}"
            raise BenchError(f"{deck.name}: {line.strip()}; see {deck.with_suffix('.log')}")
        return text

    def supplies(self):
        """REF, VDD and EN through its resistor, the top cell, and the nodeset that starts the bias."""
        return [f"vref ref 0 {self.vref}", f"vvdd vdd 0 {self.vdd}", f"ven en_drive 0 {self.ven}",
                f"ren en_drive en {self.fixture['en_resistance']:.12g} noisy=0", "xdut pad ref en vdd 0 odenic",
                f".nodeset v(xdut.xbias.vn)={self.fixture['start_vn']:.12g} "
                f"v(xdut.xbias.vp)={self.vdd - self.fixture['start_vp_below_vdd']:.12g}"]

    def environment_deck(self):
        return "\n".join([
            f"vport pin 0 dc {self.vpad} ac 1", f"rport pin pad {self.rsource:.12g} noisy=0",
            f"lload pad load_q {self.load.inductance:.12g}", f"rq load_q load_r {self.load.q_resistance:.12g} noisy=0",
            f"rload load_r 0 {self.load.resistance:.12g} noisy=0", *self.supplies()])

    def whole_circuit(self):
        """The operating point, the impedance at the pad and its noise, all in the reference environment."""
        operating_point = "\n".join(f"let op_{name} = v({node})\nprint op_{name}" for name, node in NODES.items())
        load = (f"let y_load = 1 / ({self.load.resistance + self.load.q_resistance:.12g}"
                f" + j(2 * pi * frequency * {self.load.inductance:.12g}))")
        impedance = "\n".join([load, "let z_ip = 1 / (-i(vport) / v(pad) - y_load)"] + [
            f"let z_{label}_re = real(z_ip[{index}])\nlet z_{label}_im = imag(z_ip[{index}])\nprint z_{label}_re z_{label}_im"
            for label, _, index in WHOLE])
        text = self.simulate("whole", self.environment_deck(), "\n".join([
            "op", operating_point,
            "ac lin 281 20meg 300meg", impedance,
            "noise v(pad) vport lin 1 100meg 100meg 1", "setplot noise1", "print all"]))
        values = scalars(text)
        point = {name: need(values, f"op_{name}", "whole") for name in NODES}
        transistors = {}
        for label, frequency, _ in WHOLE:
            transistors[frequency] = complex(need(values, f"z_{label}_re", "whole"), need(values, f"z_{label}_im", "whole"))
        noise = noise_contributions(text)
        return point, transistors, noise

    def core_in_place(self, point, name, drive, holds):
        """The core with its bias cells running and the pad held at its dc level, one node driven and others held."""
        body = [f"vpad pad 0 dc {point['pad']:.12g}", *self.supplies()]
        control = ["op", "ac dec 1 1meg 100meg"]
        for node in [drive, *holds]:
            body.append(f"vhold_{node} {NODES[node]} 0 dc {point[node]:.12g} ac {1 if node == drive else 0}")
            control += [f"let tmp = -i(vhold_{node})"]
            for label, index in (("low", 0), ("high", 2)):
                control += [f"let {node}_{label}_re = real(tmp[{index}])", f"let {node}_{label}_im = imag(tmp[{index}])",
                            f"print {node}_{label}_re {node}_{label}_im"]
        values = scalars(self.simulate(name, "\n".join(body), "\n".join(control)))
        return {node: {frequency: complex(need(values, f"{node}_{label}_re", name), need(values, f"{node}_{label}_im", name))
                       for label, frequency in (("low", LOW), ("high", HIGH))} for node in [drive, *holds]}

    def passives(self, point):
        """R2, RL and Rs at the corner's sheet resistance, every cmim at L, and the pad's capacitance from the input network."""
        core, inbias = self.cells["odenic_core"], self.cells["odenic_inbias"]
        groups = {"r2a": resistors(core, "s1", "t"), "r2b": resistors(core, "t", "s1r"), "rl": resistors(core, "l", "ret"),
                  "rs": resistors(inbias, "pad", "x")}
        capacitors = cmims_at_l(core)
        levels = {"r2a": ("s1", "t"), "r2b": ("t", "s1r"), "rl": ("l", "ret"), "rs": ("pad", "x")}
        body, control = [], ["op", "ac dec 1 1meg 100meg"]
        for group, lines in groups.items():
            first, second = levels[group]
            for number, line in enumerate(lines):
                tag = f"{group}_{number}"
                body += [f"va_{tag} a_{tag} 0 dc {point[first]:.12g} ac 1", f"vb_{tag} b_{tag} 0 dc {point[second]:.12g}",
                         f"x_{tag} a_{tag} b_{tag} 0 {line.model} {line.parameters}"]
                control += [f"let g_{tag} = real(-i(va_{tag})[0])", f"print g_{tag}"]
        for number, (line, far) in enumerate(capacitors):
            if far != "vss" and far not in point:
                raise BenchError(f"{line.name} runs from L to {far}, whose operating point the bench does not read")
            far_level = 0 if far == "vss" else point[far]
            body += [f"vc_{number} c_{number} 0 dc {point['l']:.12g} ac 1", f"vcf_{number} cf_{number} 0 dc {far_level:.12g}",
                     f"xc_{number} c_{number} cf_{number} {line.model} {line.parameters}"]
            control += [f"let c_{number} = imag(-i(vc_{number})[2]) / (2 * pi * 1e8)", f"print c_{number}"]
        body += [f"vpin pin 0 dc {point['pad']:.12g} ac 1", f"vxin xin 0 dc {point['x']:.12g}", f"vrefin refin 0 {self.vref}",
                 "xin pin xin refin reffin 0 odenic_inbias"]
        control += ["let c_pad = imag(-i(vpin)[2]) / (2 * pi * 1e8)", "print c_pad"]
        values = scalars(self.simulate("passives", "\n".join(body), "\n".join(control)))
        ohms = {group: 1 / sum(need(values, f"g_{group}_{number}", "passives") for number in range(len(lines)))
                for group, lines in groups.items()}
        cmim = sum(need(values, f"c_{number}", "passives") for number in range(len(capacitors)))
        return ohms, cmim, need(values, "c_pad", "passives")

    def run(self):
        point, transistors, noise = self.whole_circuit()
        ohms, cmim, c_pad = self.passives(point)
        runs = {name: self.core_in_place(point, name, drive, holds) for name, (drive, holds) in BLOCKS.items()}
        p = parameters(ohms, c_pad, runs)
        write_band(self.folder / "model_zin.txt", p)
        return report(p, cmim, transistors, noise, self.cells, self.temperature, self.load, self.rsource)


class Instance:
    def __init__(self, line):
        words = line.split()
        self.name = words[0].lower()
        position = next((index for index, word in enumerate(words[1:], 1) if "=" in word), len(words))
        self.model = words[position - 1].lower()
        self.nodes = [word.lower() for word in words[1:position - 1]]
        self.parameters = " ".join(words[position:])


def read_cells(text):
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            current.append(Instance(line))
    for cell in ("odenic_core", "odenic_inbias"):
        if cell not in cells:
            raise BenchError(f"the netlist has no subcircuit {cell}")
    return cells


def cmims_at_l(instances):
    """Every cap_cmim with a plate on L, with the node of its other plate."""
    found = [(line, line.nodes[1 - line.nodes[:2].index("l")]) for line in instances
             if line.model == "cap_cmim" and "l" in line.nodes[:2]]
    if not found:
        raise BenchError("odenic_core has no cap_cmim on L")
    return found


def resistors(instances, first, second):
    found = [line for line in instances if line.model == "rppd" and set(line.nodes[:2]) == {first, second}]
    if not found:
        raise BenchError(f"no rppd between {first} and {second}")
    return found


def scalars(text):
    return {name: float(value) for name, value in VALUE.findall(text)}


def need(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"the {deck} deck printed no {name}")
    return values[name]


def delay(value, omega=OMEGA):
    """tau from G = g/(1 + jw tau) at w: tan(-arg G)/w, negative for a lead."""
    return math.tan(-np.angle(value)) / omega


def mirror_lags(mirror, tau_vbp):
    """g2, tau and tau_V of G2 = g2 (1 - jw tau_V/(1 + jw tau_P))/(1 + jw tau), from the mirror at LOW and HIGH."""
    low = 2 * math.pi * LOW
    slow_low = 1j * low / (1 + 1j * low * tau_vbp)
    slow_high = 1j * OMEGA / (1 + 1j * OMEGA * tau_vbp)
    g2, tau_extra = mirror[LOW].real, 0.0
    # tau and tau_V couple only through VBP's small residue at HIGH, so a few passes settle both.
    for _ in range(6):
        tau = delay(mirror[HIGH] / (1 - tau_extra * slow_high))
        held = mirror[LOW] * (1 + 1j * low * tau)
        scaled = -held.imag / slow_low.imag
        g2 = held.real + scaled * slow_low.real
        tau_extra = scaled / g2
    return g2, tau, tau_extra


def parameters(ohms, c_pad, runs):
    drive_x, drive_l, bridge, drive_ret = (runs[name] for name in ("drive_x", "drive_l", "bridge", "drive_ret"))
    drive_t, drive_reff, drive_vbt, drive_vbp = (runs[name] for name in ("drive_t", "drive_reff", "drive_vbt", "drive_vbp"))
    c_f = -bridge["x"][HIGH].imag / OMEGA
    r2 = ohms["r2a"] + ohms["r2b"]

    # cascode gate line
    y_vbp = drive_vbp["vbp"]
    if y_vbp[LOW].real <= 0 or y_vbp[HIGH].imag <= 0:
        raise BenchError(f"VBP's admittance {y_vbp[LOW]:g} S at 1 MHz, {y_vbp[HIGH]:g} S at 100 MHz, is no held line")
    tau_vbp = y_vbp[HIGH].imag / OMEGA / y_vbp[LOW].real
    mirror = {frequency: drive_l["x"][frequency] + 2j * math.pi * frequency * c_f for frequency in (LOW, HIGH)}
    g2, tau_mirror, tau_loop_vbp = mirror_lags(mirror, tau_vbp)
    residue = {frequency: (1 / (1 + 2j * math.pi * frequency * tau_vbp)).real for frequency in (LOW, HIGH)}
    c_at_x = {frequency: drive_x["x"][frequency].imag / (2 * math.pi * frequency) - c_f for frequency in (LOW, HIGH)}
    c_x_vbp = (c_at_x[LOW] - c_at_x[HIGH]) / (residue[LOW] - residue[HIGH])

    # halves and tail node
    source, reference = -drive_t["l"][LOW].real, -drive_t["ret"][LOW].real
    if source <= 0 or reference <= 0:
        raise BenchError(f"the halves carry {source:g} S and {reference:g} S from the tail node")
    tail_swing = -drive_x["ret"][LOW].real / reference
    gate = drive_x["l"][LOW].real + source * tail_swing
    g1_stage = gate * reference / (source + reference)
    if g1_stage <= 0 or g1_stage * r2 >= 1:
        raise BenchError(f"g1' = {g1_stage:g} S with R2 = {r2:g} ohm leaves no undegenerated g1")
    y_return = drive_ret["ret"][HIGH] - 1 / ohms["rl"]
    p = model.Parameters(
        g1=g1_stage / (1 - g1_stage * r2), g2=g2, r2=r2, rl=ohms["rl"], rs=ohms["rs"],
        c=drive_l["l"][HIGH].imag / OMEGA - c_f, c_x=c_at_x[HIGH] - c_x_vbp * residue[HIGH], c_f=c_f, c_p=c_pad,
        r_return=1 / y_return.real, c_return=y_return.imag / OMEGA,
        split=source / (source + reference), body=source / gate,
        g_tail=drive_t["t"][LOW].real - source - reference, c_tail=drive_t["t"][HIGH].imag / OMEGA,
        c_gs_ref=-drive_t["reff"][HIGH].imag / OMEGA,
        g_reff=drive_reff["reff"][LOW].real, c_reff=drive_reff["reff"][HIGH].imag / OMEGA,
        gm_tail=drive_vbt["t"][LOW].real, tau_tail=delay(drive_vbt["t"][HIGH]),
        c_gd_tail=-drive_t["vbt"][HIGH].imag / OMEGA, c_n=-drive_vbt["l"][HIGH].imag / OMEGA,
        g_vbt=drive_vbt["vbt"][LOW].real, c_vbt=drive_vbt["vbt"][HIGH].imag / OMEGA,
        tau_vbp=tau_vbp, tau_loop_vbp=tau_loop_vbp, c_x_vbp=c_x_vbp)

    # residual phases
    stage = drive_x["l"][HIGH] + 1j * OMEGA * c_f
    share = -drive_x["ret"][HIGH] / stage
    tau_loop = delay(stage / model.pair_transconductance(OMEGA, p)) + tau_mirror
    tau_ref = delay(share / model.return_share(OMEGA, p))
    return replace(p, tau_loop=tau_loop, tau_ref=tau_ref)


def write_band(path, p):
    impedance = model.impedance(model.BAND, p)
    rows = [f"{frequency:.6e} {z.real:.6e} {z.imag / (2 * math.pi * frequency) * 1e9:.6e}" for frequency, z in zip(model.BAND, impedance)]
    path.write_text("frequency_hz re_ohm l_nh\n" + "\n".join(rows) + "\n")


def noise_contributions(text):
    total = scalars(text).get("onoise_spectrum")
    if total is None:
        raise BenchError("the whole deck printed no onoise_spectrum")
    parts = {match["path"]: float(match["value"]) for match in NOISE.finditer(text)}
    if abs(sum(value ** 2 for value in parts.values()) - total ** 2) > 0.01 * total ** 2:
        raise BenchError("the noise contributions that were read do not add up to onoise_spectrum")
    return total, parts


def noise_groups(parts, cells):
    core = {line.name: line for line in cells["odenic_core"]}
    groups = defaultdict(float)
    for path, value in parts.items():
        block, _, instance = path.removeprefix("xdut.").partition(".")
        line = core.get(instance) if block == "xcore" else None
        if line and line.model == "sg13_hv_nmos" and line.nodes[1] in ("x", "reff"):
            group = "pair"
        elif line and line.model == "sg13_hv_pmos" and line.nodes[1] == "l":
            group = "mirror"
        elif line and line.model == "rppd" and set(line.nodes[:2]) in ({"s1", "t"}, {"t", "s1r"}, {"l", "ret"}):
            group = "core_resistors"
        elif path == "xdut.xinbias.xrs":
            group = "core_resistors"
        elif block == "xcore":
            group = "core_other"
        elif block == "xbias":
            group = "bias"
        elif block == "xinbias":
            group = "ref_filter"
        else:
            group = "other"
        groups[group] += value ** 2
    return {group: math.sqrt(value) for group, value in groups.items()}


PRINTED = {"g1": ("g1_ms", 1e3), "g2": ("g2_ms", 1e3), "r2": ("r2_ohm", 1), "c": ("c_l_ff", 1e15), "rl": ("rl_ohm", 1),
           "rs": ("rs_ohm", 1), "r_return": ("r_return_ohm", 1), "split": ("split", 1), "body": ("body", 1),
           "g_tail": ("g_tail_ms", 1e3), "g_reff": ("g_reff_ms", 1e3), "gm_tail": ("gm_tail_ms", 1e3),
           "g_vbt": ("g_vbt_ms", 1e3), "tau_vbp": ("tau_vbp_ns", 1e9)}


def parameter_lines(p):
    """Every parameter of the model, capacitances in fF and delays in ps unless PRINTED names another unit."""
    lines = []
    for field in fields(p):
        unit = ("_ps", 1e12) if field.name.startswith("tau") else ("_ff", 1e15)
        name, scale = PRINTED.get(field.name, (field.name + unit[0], unit[1]))
        lines.append((name, getattr(p, field.name) * scale))
    return lines


def report(p, cmim, transistors, noise, cells, temperature, load, rsource):
    terms = model.inductance_terms(p)
    terms_low = model.inductance_terms(p, model.BAND_LOW_FREQUENCY)
    l_model = sum(terms.values())
    z_transistors = transistors[100e6]
    l_transistors = z_transistors.imag / OMEGA
    inductances = {frequency: z.imag / (2 * math.pi * frequency) for frequency, z in transistors.items()}
    results = model.figures(p)
    total, parts = noise
    y_ip = 1 / z_transistors
    y_environment = 1 / rsource + 1 / load.impedance(HIGH)
    open_gain = abs(1 + y_environment / y_ip)
    groups = noise_groups(parts, cells)
    modelled = math.sqrt(sum(groups.get(group, 0) ** 2 for group in ("pair", "mirror", "core_resistors")))
    gate, source, reference = model.half_transconductances(p)
    lines = [
        ("k_ohm2", model.k_factor(p)), ("g1_degenerated_ms", model.degenerated_transconductance(p) * 1e3),
        ("g_half_gate_ms", gate * 1e3), ("g_half_source_ms", source * 1e3), ("g_ref_source_ms", reference * 1e3),
        *parameter_lines(p), ("c_cmim_ff", cmim * 1e15),
        *((f"term_{name}_nh", value * 1e9) for name, value in terms.items()),
        ("cmim_share_pct", 100 * terms["inverter"] * cmim / p.c / l_model),
        ("l_model_nh", results["l_100m_nh"]), ("l_transistors_nh", l_transistors * 1e9),
        ("re_model_ohm", results["re_100m_ohm"]), ("re_transistors_ohm", z_transistors.real),
        ("ratio_model", results["l_ratio_300_50"]), ("ratio_transistors", inductances[300e6] / inductances[50e6]),
        *((f"term_{name}_20m_nh", value * 1e9) for name, value in terms_low.items()),
        ("l_20m_model_nh", results["l_20m_nh"]), ("l_20m_transistors_nh", inductances[20e6] * 1e9),
        ("err_20m_pct", 100 * abs(results["l_20m_nh"] * 1e-9 - inductances[20e6]) / abs(inductances[20e6])),
        ("err_pct", 100 * abs(l_model - l_transistors) / abs(l_transistors)),
        ("vn_model_nv", model.open_pad_noise(p, temperature, GAMMA) * 1e9),
        ("vn_same_devices_nv", modelled * open_gain * 1e9),
        *((f"vn_{group}_nv", value * open_gain * 1e9) for group, value in sorted(groups.items())),
        ("vn_transistors_nv", total * open_gain * 1e9),
    ]
    return lines


def main():
    try:
        lines = Bench().run()
    except (BenchError, model.ParameterError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    print("vn_model_nv is an estimate from the model's equations: the thermal noise of M1, M2, R2, RL and Rs "
          "with a channel factor of 2/3. vn_same_devices_nv is the .noise part of those devices, "
          "and vn_transistors_nv the whole circuit's .noise, both at the open pad. The pair's cascodes M1C "
          "and M1RC count in vn_core_other_nv with the tail, MD and M2C, because the model leaves them out.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
