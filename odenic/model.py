import argparse
import math
import sys
from dataclasses import dataclass, fields, replace

import numpy as np

BOLTZMANN = 1.380649e-23
FREQUENCY = 100e6
BAND_LOW_FREQUENCY = 20e6
LOW_FREQUENCY = 50e6
HIGH_FREQUENCY = 300e6
BAND = np.logspace(7, 9, 81)


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """The inverter's small-signal parameters, in siemens, ohms, farads and seconds.

    g1 is the pair's transconductance with its degeneration R2 taken out, so that the degenerated
    pair gives g1' = g1/(1 + g1 R2) while its tail node t is still. For the source-coupled pair
    that is the two halves in series, 1/g1' = 1/G1 + n/G1R, where G1 is the input half's
    transconductance from its gate, n G1 the same half's from its source, and G1R the reference
    half's from its source. split and body say how the halves share 1/g1'.

    A cmim at t holds it at RF, so the pair's drive rises from g1' towards G1 and the reference
    half's share of the signal falls. Three gate lines follow the nodes they sit on below their
    corners, and together they set L at the band's low end. REFF follows t through M1R's Cgs, VBT
    follows t through MT's Cgd and L through CN, and VBP, the gate of M2's cascode M2C, follows n2.
    Each line is held by its own conductance and capacitance, so the model follows the circuit from
    20 to 300 MHz. The parasitic terms default to zero, which leaves the ideal inverter.
    """

    g1: float
    g2: float
    r2: float
    c: float
    rl: float
    c_x: float = 0.0
    c_f: float = 0.0
    c_p: float = 0.0
    rs: float = 0.0
    tau_loop: float = 0.0
    r_return: float = 0.0
    c_return: float = 0.0
    split: float = 0.5
    body: float = 1.0
    g_tail: float = 0.0
    c_tail: float = 0.0
    tau_ref: float = 0.0
    c_gs_ref: float = 0.0
    g_reff: float = 0.0
    c_reff: float = 0.0
    gm_tail: float = 0.0
    tau_tail: float = 0.0
    c_gd_tail: float = 0.0
    c_n: float = 0.0
    g_vbt: float = 0.0
    c_vbt: float = 0.0
    tau_vbp: float = 0.0
    tau_loop_vbp: float = 0.0
    c_x_vbp: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{field.name} = {value!r} is not a finite number")
        for name in ("g1", "g2", "rl"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} = {getattr(self, name):g} must be positive")
        for name in ("r2", "c", "c_x", "c_f", "c_p", "rs", "r_return", "c_return", "g_tail", "c_tail", "c_gs_ref",
                     "g_reff", "c_reff", "gm_tail", "c_gd_tail", "c_n", "g_vbt", "c_vbt", "tau_vbp"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} = {getattr(self, name):g} must not be negative")
        if not 0 < self.split < 1:
            raise ParameterError(f"split = {self.split:g} must lie between 0 and 1")
        if not 1 <= self.body <= 3:
            raise ParameterError(f"body = {self.body:g} must lie from 1 to 3")
        for name in ("tau_loop", "tau_ref", "tau_tail", "tau_loop_vbp"):
            if abs(getattr(self, name)) >= 1e-9:
                raise ParameterError(f"{name} = {getattr(self, name):g} s is no excess phase at these frequencies")
        if self.c_gs_ref and not (self.g_reff or self.c_reff):
            raise ParameterError("c_gs_ref couples t into REFF, so g_reff or c_reff must hold REFF")
        if self.gm_tail and not (self.g_vbt or self.c_vbt):
            raise ParameterError("gm_tail acts through VBT, so g_vbt or c_vbt must hold VBT")
        if self.g1 * self.r2 > 1e3:
            raise ParameterError(f"g1 R2 = {self.g1 * self.r2:g} leaves no transconductance")


def k_factor(p):
    """K = (1 + g1 R2) / (g1 g2), the inverter's impedance scale."""
    return (1 + p.g1 * p.r2) / (p.g1 * p.g2)


def ideal_impedance(omega, p):
    """Zin = -K (jwC + 1/RL), the inverter with R1 = 0 and no parasitic term."""
    return -k_factor(p) * (1j * omega * p.c + 1 / p.rl)


def degenerated_transconductance(p):
    """g1' = g1 / (1 + g1 R2), the pair's current per volt at X while its tail node is still."""
    return p.g1 / (1 + p.g1 * p.r2)


def half_transconductances(p):
    """G1 = g1'/(1 - s), n G1 and G1R = n G1 (1 - s)/s: the input half from its gate and from t, the reference half from t."""
    gate = degenerated_transconductance(p) / (1 - p.split)
    source = p.body * gate
    return gate, source, source * (1 - p.split) / p.split


def gate_follow(omega, c_coupling, g_line, c_line):
    """k = jw C_c / (g + jw C), the part of a node's swing that a gate line held by g and C takes up through C_c."""
    if c_coupling == 0:
        return 0 * omega + 0j
    return 1j * omega * c_coupling / (g_line + 1j * omega * c_line)


def reference_half(omega, p):
    """G_R = G1R (1 - k_F/n), the reference half's conductance at t while its gate REFF follows t through Cgs."""
    reference = half_transconductances(p)[2]
    return reference * (1 - gate_follow(omega, p.c_gs_ref, p.g_reff, p.c_reff) / p.body)


def tail_gate_transconductance(omega, p):
    """m = gm_T / ((1 + jw tau_T)(g_B + jw C_B)), the tail current per ampere of charge current put on VBT."""
    if p.gm_tail == 0:
        return 0 * omega + 0j
    return p.gm_tail / ((1 + 1j * omega * p.tau_tail) * (p.g_vbt + 1j * omega * p.c_vbt))


def tail_admittance(omega, p):
    """Y_t = g_t + jw C_t + m jw C_gdT, the tail node with the halves taken out, its gate VBT following t through Cgd."""
    gate = tail_gate_transconductance(omega, p) * 1j * omega * p.c_gd_tail
    return p.g_tail + 1j * omega * p.c_tail + gate


def pair_transconductance(omega, p):
    """D = G1 (G_R + Y_t) / (n G1 + G_R + Y_t), the input half's current at L with L and the return node held."""
    gate, source, _ = half_transconductances(p)
    others = reference_half(omega, p) + tail_admittance(omega, p)
    return gate * others / (source + others)


def return_share(omega, p):
    """a = G_R / ((G_R + Y_t)(1 + jw tau_R)), the part of that current that the reference half sends into the return node."""
    reference = reference_half(omega, p)
    return reference / ((reference + tail_admittance(omega, p)) * (1 + 1j * omega * p.tau_ref))


def return_impedance(omega, p):
    """Z_R = r_R / (1 + jw r_R C_R), the diode that RL returns to."""
    return p.r_return / (1 + 1j * omega * p.r_return * p.c_return)


def return_fraction(omega, p):
    """b = Z_R / (RL + Z_R), the part of the return node's current that RL hands back to L."""
    z_return = return_impedance(omega, p)
    return z_return / (p.rl + z_return)


def pair_drive(omega, p):
    """D (1 - a b), the pair's current at L less what the return node hands back to L."""
    return pair_transconductance(omega, p) * (1 - return_share(omega, p) * return_fraction(omega, p))


def neutralising_admittance(omega, p):
    """y_N = (n G1 + b G_R/(1 + jw tau_R)) m jw C_N / (n G1 + G_R + Y_t), the halves' current at L from CN's charge on VBT."""
    _, source, _ = half_transconductances(p)
    reference = reference_half(omega, p)
    returned = return_fraction(omega, p) * reference / (1 + 1j * omega * p.tau_ref)
    charge = tail_gate_transconductance(omega, p) * 1j * omega * p.c_n
    return (source + returned) * charge / (source + reference + tail_admittance(omega, p))


def load_admittance(omega, p):
    """Y_L = jw (C + C_f) + 1/(RL + Z_R) + y_N, the node L with X held."""
    return (1j * omega * (p.c + p.c_f) + 1 / (p.rl + return_impedance(omega, p))
            + neutralising_admittance(omega, p))


def stage_gain(omega, p):
    """vL/vX = (y_f - D (1 - a b)) / Y_L, with y_f = jw C_f."""
    return (1j * omega * p.c_f - pair_drive(omega, p)) / load_admittance(omega, p)


def cascode_gate_lag(omega, p):
    """1/(1 + jw tau_P), the part of the slow terms left while VBP, M2C's gate, follows n2 below its corner."""
    return 1 / (1 + 1j * omega * p.tau_vbp)


def mirror_transconductance(omega, p):
    """G2 = g2 (1 - jw tau_V/(1 + jw tau_P)) / (1 + jw tau), the loop's excess phase as one pole and VBP's slow lag."""
    slow = 1 - 1j * omega * p.tau_loop_vbp * cascode_gate_lag(omega, p)
    return p.g2 * slow / (1 + 1j * omega * p.tau_loop)


def node_x_admittance(omega, p):
    """Y_X = jw (C_X + C_V/(1 + jw tau_P) + C_f) + (G2 - y_f) vL/vX, the core seen at its input node X."""
    bridge = 1j * omega * p.c_f
    capacitance = p.c_x + p.c_x_vbp * cascode_gate_lag(omega, p) + p.c_f
    return 1j * omega * capacitance + (mirror_transconductance(omega, p) - bridge) * stage_gain(omega, p)


def pad_impedance(omega, p):
    """Z_pad = 1 / (jw C_P + 1/(Rs + 1/Y_X)), the core behind Rs with the pad's capacitance across it."""
    return 1 / (1j * omega * p.c_p + 1 / (p.rs + 1 / node_x_admittance(omega, p)))


def impedance(frequency, p):
    return pad_impedance(2 * np.pi * np.asarray(frequency, dtype=float), p)


def inductance(frequency, p):
    return impedance(frequency, p).imag / (2 * np.pi * frequency)


def figures(p):
    return {
        "l_100m_nh": inductance(FREQUENCY, p) * 1e9,
        "l_20m_nh": inductance(BAND_LOW_FREQUENCY, p) * 1e9,
        "re_100m_ohm": impedance(FREQUENCY, p).real,
        "l_ratio_300_50": inductance(HIGH_FREQUENCY, p) / inductance(LOW_FREQUENCY, p),
    }


TERMS = [
    ("inverter", ()),
    ("return", ("r_return", "c_return", "split", "body", "g_tail", "tau_ref")),
    ("bridge", ("c_f",)),
    ("node_x", ("c_x",)),
    ("loop_phase", ("tau_loop",)),
    ("tail", ("c_tail",)),
    ("reference_gate", ("c_gs_ref", "g_reff", "c_reff")),
    ("tail_gate", ("gm_tail", "tau_tail", "c_gd_tail", "c_n", "g_vbt", "c_vbt")),
    ("cascode_gate", ("tau_vbp", "tau_loop_vbp", "c_x_vbp")),
    ("pad", ("c_p", "rs")),
]


def inductance_terms(p, frequency=FREQUENCY):
    """Each term's share of L, taken as the change of L when its parameters join those of the terms before it.

    The terms are added in the order of TERMS, so they sum to the model's L exactly. The first is K C.
    """
    parasitic = [name for _, names in TERMS for name in names]
    ideal = replace(p, **{name: Parameters.__dataclass_fields__[name].default for name in parasitic})
    terms, built, before = {}, ideal, inductance(frequency, ideal)
    for term, names in TERMS:
        built = replace(built, **{name: getattr(p, name) for name in names})
        now = inductance(frequency, built)
        terms[term] = now if term == "inverter" else now - before
        before = now
    return terms


def pair_noise(p, gamma, four_kt):
    """e^2 = 4kT (gamma/g1 + R2 + 1/(g1'^2 RL)), the pair's channels, R2 and RL referred to the pair's input."""
    return four_kt * (gamma / p.g1 + p.r2 + 1 / (degenerated_transconductance(p) ** 2 * p.rl))


def open_pad_noise(p, temperature, gamma=2 / 3, frequency=FREQUENCY):
    """The open pad's noise voltage density (V/rtHz) from the thermal noise of M1, M2, R2, RL and Rs.

    With the pad open, X sees Y_X and the branch y_P = 1/(Rs + 1/(jw C_P)). The pair's noise e
    draws (G2 - y_f) D (1 - a b) e / Y_L from X, M2's channel noise 4kT gamma g2 enters X as a
    current, and Rs's noise lies in series with the pad. Every other device of the circuit is
    left out, so this is an estimate of those devices' part alone.
    """
    if temperature <= -273.15:
        raise ParameterError(f"temperature = {temperature:g} C is below absolute zero")
    four_kt = 4 * BOLTZMANN * (temperature + 273.15)
    omega = 2 * np.pi * frequency
    y_x = node_x_admittance(omega, p)
    y_branch, to_pad, series_gain = 0, 1, 1
    if p.c_p:
        z_pad = 1 / (1j * omega * p.c_p)
        y_branch = 1 / (p.rs + z_pad)
        to_pad = z_pad / (p.rs + z_pad)
        series_gain = z_pad / (1 / y_x + p.rs + z_pad)
    y_open = y_x + y_branch
    pair_gain = (mirror_transconductance(omega, p) - 1j * omega * p.c_f) * pair_drive(omega, p) / load_admittance(omega, p)
    pair = pair_noise(p, gamma, four_kt) * abs(pair_gain / y_open * to_pad) ** 2
    mirror = four_kt * gamma * p.g2 * abs(to_pad / y_open) ** 2
    series = four_kt * p.rs * abs(series_gain) ** 2
    return math.sqrt(pair + mirror + series)


OPTIONAL = [
    ("c_x", "capacitance from X to ground (F)"),
    ("c_f", "capacitance bridging X and L (F)"),
    ("c_p", "the pad's capacitance (F)"),
    ("rs", "series resistance from the pad to X (ohm)"),
    ("tau_loop", "the loop's excess phase as a delay, 1/wp (s)"),
    ("r_return", "resistance of the node that RL returns to (ohm)"),
    ("c_return", "capacitance of that node (F)"),
    ("split", "the input half's part of the halves' source transconductance, G1 n/(G1 n + G1R)"),
    ("body", "the input half's source transconductance over its gate transconductance, n"),
    ("g_tail", "conductance of the tail node t with the halves, REFF and VBT taken out (S)"),
    ("c_tail", "capacitance of the tail node t (F)"),
    ("tau_ref", "the reference half's drain lag less the input half's (s)"),
    ("c_gs_ref", "capacitance from t to the reference gate REFF (F)"),
    ("g_reff", "conductance that holds REFF (S)"),
    ("c_reff", "capacitance that holds REFF (F)"),
    ("gm_tail", "the tail device's transconductance (S)"),
    ("tau_tail", "the tail device's transconductance delay (s)"),
    ("c_gd_tail", "capacitance from t to the tail gate VBT (F)"),
    ("c_n", "capacitance from L to VBT, the neutralising capacitor (F)"),
    ("g_vbt", "conductance that holds VBT (S)"),
    ("c_vbt", "capacitance that holds VBT (F)"),
    ("tau_vbp", "time constant of M2C's gate line VBP (s)"),
    ("tau_loop_vbp", "the loop's extra lag while VBP follows n2 (s)"),
    ("c_x_vbp", "the extra capacitance at X while VBP follows n2 (F)"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m odenic.model",
        description="L and Re(Zin) at 100 MHz of the negative-impedance inverter from its parameters "
                    "(SI units; the parasitic terms default to zero)")
    required = [("g1", "input transconductance with the degeneration taken out (S)"),
                ("g2", "mirror transconductance (S)"),
                ("r2", "degeneration (ohm)"),
                ("c", "capacitance at L (F)"),
                ("rl", "load resistor (ohm)")]
    for name, text in required:
        parser.add_argument(f"--{name.replace('_', '-')}", dest=name, type=float, required=True, help=text)
    for name, text in OPTIONAL:
        default = Parameters.__dataclass_fields__[name].default
        parser.add_argument(f"--{name.replace('_', '-')}", dest=name, type=float, default=default,
                            help=f"{text}, default {default:g}")
    arguments = parser.parse_args(argv)
    try:
        p = Parameters(**vars(arguments))
    except ParameterError as error:
        parser.error(str(error))
    results = figures(p)
    print(f"k_ohm2 = {k_factor(p):.6g}")
    print(f"l_100m_nh = {results['l_100m_nh']:.6g}")
    print(f"re_100m_ohm = {results['re_100m_ohm']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
