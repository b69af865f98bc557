import argparse
import math
import sys
from dataclasses import dataclass, fields, replace

import numpy as np

BOLTZMANN = 1.380649e-23
FREQUENCY = 100e6
LOW_FREQUENCY = 50e6
HIGH_FREQUENCY = 300e6
BAND = np.logspace(7, 9, 81)


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """The inverter's small-signal parameters, in siemens, ohms, farads and seconds.

    g1 is the input device's transconductance with its degeneration R2 taken out, so that the
    degenerated stage gives g1/(1 + g1 R2). For the source-coupled pair, g1 is the two halves'
    1/gm in series and R2 the resistance between their sources. The parasitic terms default to
    zero, which leaves the ideal inverter.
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
    share: float = 1.0
    tau_share: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{field.name} = {value!r} is not a finite number")
        for name in ("g1", "g2", "rl"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} = {getattr(self, name):g} must be positive")
        for name in ("r2", "c", "c_x", "c_f", "c_p", "rs", "r_return", "c_return"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} = {getattr(self, name):g} must not be negative")
        if not 0 < self.share <= 1.5:
            raise ParameterError(f"share = {self.share:g} must lie above 0 and at most 1.5")
        for name in ("tau_loop", "tau_share"):
            if abs(getattr(self, name)) >= 1e-9:
                raise ParameterError(f"{name} = {getattr(self, name):g} s is no excess phase at these frequencies")
        if self.g1 * self.r2 > 1e3:
            raise ParameterError(f"g1 R2 = {self.g1 * self.r2:g} leaves no transconductance")


def k_factor(p):
    """K = (1 + g1 R2) / (g1 g2), the inverter's impedance scale."""
    return (1 + p.g1 * p.r2) / (p.g1 * p.g2)


def ideal_impedance(omega, p):
    """Zin = -K (jwC + 1/RL), the inverter with R1 = 0 and no parasitic term."""
    return -k_factor(p) * (1j * omega * p.c + 1 / p.rl)


def degenerated_transconductance(p):
    """g1' = g1 / (1 + g1 R2), the input stage's current per volt at X."""
    return p.g1 / (1 + p.g1 * p.r2)


def mirror_transconductance(omega, p):
    """G2 = g2 / (1 + jw tau), with the loop's excess phase lumped into one pole at wp = 1/tau."""
    return p.g2 / (1 + 1j * omega * p.tau_loop)


def return_impedance(omega, p):
    """Z_R = r_R / (1 + jw r_R C_R), the diode that RL returns to."""
    return p.r_return / (1 + 1j * omega * p.r_return * p.c_return)


def return_share(omega, p):
    """a = a0 / (1 + jw tau_a), the part of the pair's signal current that the reference half sends into the return node."""
    return p.share / (1 + 1j * omega * p.tau_share)


def pair_drive(omega, p):
    """g1' (1 - a b), with b = Z_R/(RL + Z_R): the pair's current at L less what the return node hands back to L."""
    z_return = return_impedance(omega, p)
    return degenerated_transconductance(p) * (1 - return_share(omega, p) * z_return / (p.rl + z_return))


def load_admittance(omega, p):
    """Y_L = jwC + y_f + 1/(RL + Z_R), the node L with X held."""
    return 1j * omega * (p.c + p.c_f) + 1 / (p.rl + return_impedance(omega, p))


def stage_gain(omega, p):
    """vL/vX = (y_f - g1' (1 - a b)) / Y_L, with y_f = jw C_f."""
    return (1j * omega * p.c_f - pair_drive(omega, p)) / load_admittance(omega, p)


def node_x_admittance(omega, p):
    """Y_X = jw (C_X + C_f) + (G2 - y_f) vL/vX, the core seen at its input node X."""
    bridge = 1j * omega * p.c_f
    return 1j * omega * (p.c_x + p.c_f) + (mirror_transconductance(omega, p) - bridge) * stage_gain(omega, p)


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
        "re_100m_ohm": impedance(FREQUENCY, p).real,
        "l_ratio_300_50": inductance(HIGH_FREQUENCY, p) / inductance(LOW_FREQUENCY, p),
    }


TERMS = [
    ("inverter", ()),
    ("return", ("r_return", "c_return", "share", "tau_share")),
    ("bridge", ("c_f",)),
    ("node_x", ("c_x",)),
    ("loop_phase", ("tau_loop",)),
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
    draws (G2 - y_f) g1' (1 - a b) e / Y_L from X, M2's channel noise 4kT gamma g2 enters X as a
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
    optional = [("c_x", "capacitance from X to ground (F)"),
                ("c_f", "capacitance bridging X and L (F)"),
                ("c_p", "the pad's capacitance (F)"),
                ("rs", "series resistance from the pad to X (ohm)"),
                ("tau_loop", "the loop's excess phase as a delay, 1/wp (s)"),
                ("r_return", "resistance of the node that RL returns to (ohm)"),
                ("c_return", "capacitance of that node (F)"),
                ("share", "part of the pair's current sent into that node"),
                ("tau_share", "lag of that part (s)")]
    for name, text in required:
        parser.add_argument(f"--{name.replace('_', '-')}", dest=name, type=float, required=True, help=text)
    for name, text in optional:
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
