import math
import subprocess
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from odenic import model, model_bench
from odenic.model import Parameters, ParameterError

ROOT = Path(__file__).resolve().parent.parent
KNOWN = Parameters(g1=8e-3, g2=8e-3, r2=500.0, c=0.55e-12, rl=260.0)
K_KNOWN = 78125.0
R_X_KNOWN = K_KNOWN / 260.0
OMEGA = 2 * math.pi * 100e6
CORE = Parameters(g1=2.8e-3, g2=6.2e-3, r2=25.0, c=497e-15, rl=218.0, c_x=293e-15, c_f=0.65e-15, c_p=31.7e-15, rs=10.0,
                  tau_loop=143e-12, r_return=249.0, c_return=224e-15, split=0.47, body=1.21, g_tail=0.53e-3,
                  c_tail=1.73e-12, tau_ref=-38e-12, c_gs_ref=270e-15, g_reff=0.91e-3, c_reff=1.69e-12, gm_tail=14.9e-3,
                  tau_tail=80e-12, c_gd_tail=261e-15, c_n=68e-15, g_vbt=4.69e-3, c_vbt=14.9e-12, tau_vbp=10.6e-9,
                  tau_loop_vbp=32e-12, c_x_vbp=42e-15)
OHMS = {"r2a": 12.0, "r2b": 13.0, "rl": 218.0, "rs": 10.0}


def run_cli(*words):
    return subprocess.run([sys.executable, "-m", "odenic.model", *words], cwd=ROOT, capture_output=True, text=True)


def printed(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_known_network():
    assert model.k_factor(KNOWN) == pytest.approx(K_KNOWN, rel=1e-12)
    results = model.figures(KNOWN)
    assert results["l_100m_nh"] == pytest.approx(-K_KNOWN * 0.55e-12 * 1e9, rel=1e-9)
    assert results["re_100m_ohm"] == pytest.approx(-K_KNOWN / 260.0, rel=1e-9)
    assert results["l_ratio_300_50"] == pytest.approx(1.0, abs=1e-12)


def test_cli_known_network():
    done = run_cli("--g1", "8e-3", "--g2", "8e-3", "--r2", "500", "--c", "0.55e-12", "--rl", "260")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["l_100m_nh"] == pytest.approx(-42.96875, rel=1e-5)
    assert values["re_100m_ohm"] == pytest.approx(-300.481, rel=1e-5)


@pytest.mark.parametrize("changed, factor", [({"c": 1.1e-12}, 2.0), ({"g2": 4e-3}, 2.0), ({"g1": 16e-3, "r2": 0.0}, 0.5)])
def test_factor_of_two(changed, factor):
    base = replace(KNOWN, r2=0.0) if "r2" in changed else KNOWN
    moved = replace(KNOWN, **changed)
    ratio = model.inductance(100e6, moved) / model.inductance(100e6, base)
    assert ratio == pytest.approx(factor, rel=1e-9)


def test_signs():
    z = model.impedance(100e6, KNOWN)
    assert z.real < 0 and z.imag < 0
    assert model.ideal_impedance(OMEGA, KNOWN) == pytest.approx(z, rel=1e-12)


def test_node_x_capacitance():
    c_x = 50e-15
    p = replace(KNOWN, c_x=c_x)
    ideal = model.ideal_impedance(OMEGA, KNOWN)
    expected = 1 / (1 / ideal + 1j * OMEGA * c_x)
    assert model.impedance(100e6, p) == pytest.approx(expected, rel=1e-12)
    first_order = -(K_KNOWN / 260.0) ** 2 * c_x
    assert model.inductance_terms(p)["node_x"] == pytest.approx(first_order, rel=0.1)


def test_series_resistance_and_pad():
    p = replace(KNOWN, rs=20.0)
    assert model.impedance(100e6, p) == pytest.approx(model.ideal_impedance(OMEGA, KNOWN) + 20.0, rel=1e-12)
    c_p = 30e-15
    padded = replace(p, c_p=c_p)
    inner = model.ideal_impedance(OMEGA, KNOWN) + 20.0
    assert model.impedance(100e6, padded) == pytest.approx(1 / (1 / inner + 1j * OMEGA * c_p), rel=1e-12)


def test_loop_phase_first_order():
    tau = 20e-12
    p = replace(KNOWN, tau_loop=tau)
    r_x = K_KNOWN / 260.0
    assert model.inductance_terms(p)["loop_phase"] == pytest.approx(-r_x * tau, rel=0.02)


def test_bridge_first_order():
    c_f = 5e-15
    p = replace(KNOWN, c_f=c_f)
    g1_stage = model.degenerated_transconductance(KNOWN)
    r_x = K_KNOWN / 260.0
    first_order = -(K_KNOWN + r_x ** 2 * (1 + g1_stage * 260.0 + 8e-3 * 260.0)) * c_f
    assert model.inductance_terms(p)["bridge"] == pytest.approx(first_order, rel=0.1)


def test_return_node_ideal_share():
    r_return = 100.0
    p = replace(KNOWN, r_return=r_return)
    expected = -K_KNOWN * (1 / 260.0 + 1j * OMEGA * 0.55e-12 * (1 + r_return / 260.0))
    assert model.impedance(100e6, p) == pytest.approx(expected, rel=1e-9)


def test_terms_sum_to_model():
    terms = model.inductance_terms(CORE)
    assert list(terms) == [name for name, _ in model.TERMS]
    assert sum(terms.values()) == pytest.approx(model.inductance(100e6, CORE), rel=1e-12)
    assert terms["tail"] > 0 and terms["tail_gate"] > 0
    assert all(value < 0 for name, value in terms.items() if name not in ("tail", "tail_gate"))


def test_terms_sum_to_model_at_20_mhz():
    terms = model.inductance_terms(CORE, 20e6)
    assert sum(terms.values()) == pytest.approx(model.inductance(20e6, CORE), rel=1e-12)


def test_tail_lead_first_order():
    c_tail = 0.2e-12
    p = replace(KNOWN, c_tail=c_tail)
    source = reference = 2 * model.degenerated_transconductance(KNOWN)
    lead = c_tail * source / (reference * (source + reference))
    assert model.inductance_terms(p)["tail"] == pytest.approx(R_X_KNOWN * lead, rel=0.05)
    assert model.inductance_terms(p)["tail"] > 0


def test_tail_lead_factor_of_two():
    once = model.inductance_terms(replace(KNOWN, c_tail=0.1e-12))["tail"]
    twice = model.inductance_terms(replace(KNOWN, c_tail=0.2e-12))["tail"]
    assert twice / once == pytest.approx(2.0, rel=0.02)


def test_held_tail_doubles_the_drive_of_equal_halves():
    held = replace(KNOWN, c_tail=1e-6)
    assert model.pair_transconductance(OMEGA, held) == pytest.approx(2 * model.degenerated_transconductance(KNOWN), rel=1e-5)
    assert model.return_share(OMEGA, held) == pytest.approx(0, abs=1e-5)
    assert model.inductance(100e6, held) / model.inductance(100e6, KNOWN) == pytest.approx(0.5, rel=1e-4)


def test_known_tail_admittance():
    p = replace(KNOWN, split=0.4, body=1.25, g_tail=1e-3, c_tail=1e-12)
    gate, source, reference = model.half_transconductances(p)
    assert 1 / gate + p.body / reference == pytest.approx(1 / model.degenerated_transconductance(p), rel=1e-12)
    assert source / (source + reference) == pytest.approx(0.4, rel=1e-12)
    tail = 1e-3 + 1j * OMEGA * 1e-12
    assert model.tail_admittance(OMEGA, p) == pytest.approx(tail, rel=1e-12)
    assert model.pair_transconductance(OMEGA, p) == pytest.approx(gate * (reference + tail) / (source + reference + tail), rel=1e-12)
    assert model.return_share(OMEGA, p) == pytest.approx(reference / (reference + tail), rel=1e-12)


def test_tail_conductance_alone_leaves_the_dc_drive_and_share():
    p = replace(KNOWN, split=0.5, body=1.0, g_tail=3.2e-3)
    g1_stage = model.degenerated_transconductance(KNOWN)
    assert model.pair_transconductance(0.0, p) == pytest.approx(g1_stage * 4 / 3, rel=1e-12)
    assert model.return_share(0.0, p) == pytest.approx(0.5, rel=1e-12)


def test_reference_gate_takes_back_part_of_the_lead():
    p = replace(KNOWN, body=1.2, c_tail=0.2e-12, c_gs_ref=50e-15, g_reff=1e-3, c_reff=0.3e-12)
    follow = 1j * OMEGA * 50e-15 / (1e-3 + 1j * OMEGA * 0.3e-12)
    reference = model.half_transconductances(p)[2]
    assert model.reference_half(OMEGA, p) == pytest.approx(reference * (1 - follow / 1.2), rel=1e-12)
    terms = model.inductance_terms(p)
    assert terms["reference_gate"] < 0 < terms["tail"]


def test_tail_gate_below_its_corner_adds_capacitance_at_t():
    p = replace(KNOWN, c_tail=0.2e-12, gm_tail=10e-3, c_gd_tail=20e-15, g_vbt=5e-3)
    assert model.tail_admittance(OMEGA, p) == pytest.approx(1j * OMEGA * (0.2e-12 + 20e-15 * 10e-3 / 5e-3), rel=1e-12)
    assert model.inductance_terms(p)["tail_gate"] > 0


def test_neutralising_capacitor_opposes_the_tail_gate():
    base = replace(KNOWN, c_tail=0.2e-12, gm_tail=10e-3, c_gd_tail=20e-15, g_vbt=5e-3, c_vbt=10e-12)
    alone = model.inductance_terms(base)["tail_gate"]
    neutralised = model.inductance_terms(replace(base, c_n=10e-15))["tail_gate"]
    assert 0 < neutralised < alone
    assert model.neutralising_admittance(OMEGA, replace(base, c_n=0.0)) == 0


def test_cascode_gate_lag_below_its_corner():
    p = replace(KNOWN, tau_vbp=10e-9, tau_loop_vbp=30e-12)
    assert model.inductance_terms(p, 1e6)["cascode_gate"] == pytest.approx(-R_X_KNOWN * 30e-12, rel=0.02)
    assert abs(model.inductance_terms(p)["cascode_gate"]) < 0.05 * R_X_KNOWN * 30e-12


def test_noise_ideal_network():
    kelvin = 300.15
    four_kt = 4 * model.BOLTZMANN * kelvin
    gamma = 2 / 3
    p = replace(KNOWN, rs=20.0)
    z_x = model.ideal_impedance(OMEGA, KNOWN)
    g1_stage = model.degenerated_transconductance(KNOWN)
    expected = four_kt * (gamma / 8e-3 + 500.0 + 1 / (g1_stage ** 2 * 260.0) + 20.0) + four_kt * gamma * 8e-3 * abs(z_x) ** 2
    assert model.open_pad_noise(p, 27.0, gamma) == pytest.approx(math.sqrt(expected), rel=1e-9)


@pytest.mark.parametrize("changed", [{"rl": -260.0}, {"g2": 0.0}, {"c": float("nan")}, {"g1": float("inf")},
                                     {"split": 0.0}, {"split": 1.0}, {"body": 0.8}, {"tau_loop": 2e-9},
                                     {"tau_ref": -2e-9}, {"c_x": -1e-15}, {"c_tail": -1e-15}, {"g_tail": -1e-3},
                                     {"c_gs_ref": 50e-15}, {"gm_tail": 10e-3}, {"tau_vbp": -1e-9}])
def test_non_physical_parameter(changed):
    with pytest.raises(ParameterError):
        replace(KNOWN, **changed)


def test_cli_tail_moves_l():
    done = run_cli("--g1", "8e-3", "--g2", "8e-3", "--r2", "500", "--c", "0.55e-12", "--rl", "260", "--c-tail", "0.2e-12")
    assert done.returncode == 0, done.stderr
    expected = model.inductance(100e6, replace(KNOWN, c_tail=0.2e-12)) * 1e9
    assert printed(done.stdout)["l_100m_nh"] == pytest.approx(expected, rel=1e-5)


def test_cli_missing_parameter():
    done = run_cli("--g1", "8e-3", "--g2", "8e-3", "--r2", "500", "--c", "0.55e-12")
    assert done.returncode != 0
    assert "--rl" in done.stderr


def test_cli_non_physical_parameter():
    done = run_cli("--g1", "8e-3", "--g2", "8e-3", "--r2", "500", "--c", "0.55e-12", "--rl", "-260")
    assert done.returncode != 0
    assert "rl = -260 must be positive" in done.stderr


def test_cli_garbled_parameter():
    done = run_cli("--g1", "8m", "--g2", "8e-3", "--r2", "500", "--c", "0.55e-12", "--rl", "260")
    assert done.returncode != 0
    assert "--g1" in done.stderr


def measured(p, g_vbp=65e-6):
    """The block simulations' currents that a lumped network with parameters p gives, as the bench reads them."""
    values = {}
    gate, source, reference = model.half_transconductances(p)
    for frequency in (model_bench.LOW, model_bench.HIGH):
        omega = 2 * math.pi * frequency
        bridge = 1j * omega * p.c_f
        drive = model.pair_transconductance(omega, p)
        slow = model.cascode_gate_lag(omega, p)
        values[frequency] = {
            "drive_x": {"x": 1 / p.rs + 1j * omega * (p.c_x + p.c_x_vbp * slow + p.c_f), "l": drive - bridge,
                        "ret": -model.return_share(omega, p) * drive},
            "drive_l": {"x": model.mirror_transconductance(omega, p) - bridge,
                        "l": 1j * omega * (p.c + p.c_f) + 1 / p.rl, "ret": -1 / p.rl},
            "bridge": {"x": -bridge},
            "drive_ret": {"ret": 1 / model.return_impedance(omega, p) + 1 / p.rl},
            "drive_t": {"t": source + reference + p.g_tail + 1j * omega * p.c_tail, "l": -source, "ret": -reference,
                        "reff": -1j * omega * p.c_gs_ref, "vbt": -1j * omega * p.c_gd_tail},
            "drive_reff": {"reff": p.g_reff + 1j * omega * p.c_reff},
            "drive_vbt": {"vbt": p.g_vbt + 1j * omega * p.c_vbt, "t": p.gm_tail / (1 + 1j * omega * p.tau_tail),
                          "l": -1j * omega * p.c_n},
            "drive_vbp": {"vbp": g_vbp * (1 + 1j * omega * p.tau_vbp)},
        }
    low = values[model_bench.LOW]
    return {run: {node: {frequency: values[frequency][run][node] for frequency in values} for node in low[run]}
            for run in low}


def test_parameters_recovered():
    found = model_bench.parameters(OHMS, CORE.c_p, measured(CORE))
    for field in fields(Parameters):
        assert getattr(found, field.name) == pytest.approx(getattr(CORE, field.name), rel=1e-3), field.name


def test_parameters_recovered_from_unequal_halves():
    p = replace(CORE, split=0.4, body=1.3, tau_ref=25e-12, c_x_vbp=-20e-15)
    found = model_bench.parameters(OHMS, p.c_p, measured(p))
    for name in ("g1", "split", "body", "g_tail", "c_tail", "tau_ref", "tau_loop", "c_x", "c_x_vbp"):
        assert getattr(found, name) == pytest.approx(getattr(p, name), rel=1e-3), name


def test_parameters_refuse_a_dead_stage():
    runs = measured(CORE)
    runs["drive_x"]["l"] = {frequency: -value for frequency, value in runs["drive_x"]["l"].items()}
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters(OHMS, 0.0, runs)


def test_parameters_refuse_a_dead_half():
    runs = measured(CORE)
    runs["drive_t"]["ret"] = {frequency: 0j for frequency in runs["drive_t"]["ret"]}
    with pytest.raises(model_bench.BenchError, match="halves"):
        model_bench.parameters(OHMS, 0.0, runs)


def test_parameters_refuse_a_floating_cascode_gate():
    runs = measured(CORE, g_vbp=-65e-6)
    with pytest.raises(model_bench.BenchError, match="VBP"):
        model_bench.parameters(OHMS, 0.0, runs)


def test_mirror_lags_recovered():
    mirror = {frequency: model.mirror_transconductance(2 * math.pi * frequency, CORE)
              for frequency in (model_bench.LOW, model_bench.HIGH)}
    g2, tau, tau_extra = model_bench.mirror_lags(mirror, CORE.tau_vbp)
    assert (g2, tau, tau_extra) == pytest.approx((CORE.g2, CORE.tau_loop, CORE.tau_loop_vbp), rel=1e-6)


NETLIST = """.subckt odenic_core X REFF EN_H VBT VBN VBP VDD VSS
X1 n1 X s1 VSS sg13_hv_nmos w=7.5u l=0.45u
X2 n1r REFF s1r VSS sg13_hv_nmos w=7.5u l=0.45u
X3 VDD l n2 VDD sg13_hv_pmos w=5u l=0.45u
X4 t s1 VSS rppd l=0.5u w=8u b=0
X5 s1r t VSS rppd l=0.5u w=8u b=0
X6 l ret VSS rppd l=10u w=4u b=0
X7 VSS VSS VSS rppd l=10u w=4u b=0
X8 l VSS cap_cmim l=1.15u w=1.15u
X9 t VBT ts VSS sg13_lv_nmos w=10u l=0.9u
X10 l VBN n1 VSS sg13_hv_nmos w=2.5u l=0.45u
X11 ret VBN n1r VSS sg13_hv_nmos w=2.5u l=0.45u
X12 l VBT cap_cmim w=6.7u l=6.7u
X13 t VSS cap_cmim w=28.5u l=28.5u
.ends odenic_core
.subckt odenic_inbias PAD X REF REFF VSS
XRS PAD X VSS rppd w=24u l=0.65u m=1 b=0
XRREF REF REFF VSS rppd w=1u l=4u m=1 b=0
.ends
"""


def test_netlist_roles():
    cells = model_bench.read_cells(NETLIST)
    assert [line.name for line in model_bench.resistors(cells["odenic_core"], "l", "ret")] == ["x6"]
    assert [line.name for line in model_bench.resistors(cells["odenic_core"], "t", "s1r")] == ["x5"]
    assert cells["odenic_core"][0].nodes == ["n1", "x", "s1", "vss"]
    assert cells["odenic_core"][0].parameters == "w=7.5u l=0.45u"
    with pytest.raises(model_bench.BenchError):
        model_bench.resistors(cells["odenic_core"], "l", "s1")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_cells(NETLIST.split(".subckt odenic_inbias")[0])


def test_every_cmim_at_l():
    cells = model_bench.read_cells(NETLIST)
    assert [(line.name, far) for line, far in model_bench.cmims_at_l(cells["odenic_core"])] == [("x8", "vss"), ("x12", "vbt")]
    without = [line for line in cells["odenic_core"] if line.name not in ("x8", "x12")]
    with pytest.raises(model_bench.BenchError, match="no cap_cmim on L"):
        model_bench.cmims_at_l(without)


def test_noise_groups_and_sum():
    cells = model_bench.read_cells(NETLIST)
    parts = {"xdut.xcore.x1": 3e-9, "xdut.xcore.x2": 4e-9, "xdut.xcore.x3": 1e-9, "xdut.xcore.x6": 2e-9,
             "xdut.xinbias.xrs": 2e-9, "xdut.xcore.x9": 3e-9, "xdut.xcore.x10": 2e-9, "xdut.xcore.x11": 2e-9,
             "xdut.xbias.xmbt": 6e-9, "xdut.xinbias.xrref": 1e-9}
    groups = model_bench.noise_groups(parts, cells)
    assert groups["pair"] == pytest.approx(5e-9)
    assert groups["mirror"] == pytest.approx(1e-9)
    assert groups["core_resistors"] == pytest.approx(math.sqrt(8) * 1e-9)
    assert groups["core_other"] == pytest.approx(math.sqrt(17) * 1e-9)
    assert groups["bias"] == pytest.approx(6e-9)
    assert groups["ref_filter"] == pytest.approx(1e-9)
    text = "\n".join(["onoise_spectrum = 5.000e-09", "onoise_n.xdut.xcore.x1.nsg13_hv_nmos = 3.000e-09",
                      "onoise_n.xdut.xcore.x1.nsg13_hv_nmos_idid = 2.900e-09", "onoise_n.xdut.xcore.x6.nr1 = 4.000e-09",
                      "onoise_n.xdut.xcore.x6.nr1_body thermal noise = 3.900e-09"])
    total, found = model_bench.noise_contributions(text)
    assert total == pytest.approx(5e-9)
    assert found == {"xdut.xcore.x1": 3e-9, "xdut.xcore.x6": 4e-9}
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_contributions(text.replace("onoise_n.xdut.xcore.x6.nr1 = 4.000e-09", ""))
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_contributions(text.replace("onoise_spectrum", "onoise_total"))


def test_bench_needs_signoff_environment(tmp_path):
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_HEADER"):
        model_bench.Bench({}, ROOT)
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_VEN": "1.2", "SIGNOFF_TEMP": "27"}
    with pytest.raises(model_bench.BenchError, match="no such file"):
        model_bench.Bench(environment, ROOT)


def bench_root(tmp_path, old="", new=""):
    """A project root with the top cell and a copy of the bench environment, edited, and signoff's variables."""
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "cells" / "odenic.spice").write_text((ROOT / "cells" / "odenic.spice").read_text())
    text = (ROOT / "benches" / "environment.sp").read_text()
    assert text.count(old) == 1 or not old
    (root / "benches" / "environment.sp").write_text(text.replace(old, new) if old else text)
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_VEN": "1.2", "SIGNOFF_TEMP": "27"}
    return root, environment


def test_bench_takes_the_environment_file(tmp_path):
    root, environment = bench_root(tmp_path)
    deck = model_bench.Bench(environment, root).environment_deck()
    for line in ("vport pin 0 dc 1.3 ac 1", "rport pin pad 50 noisy=0", "lload pad load_q 1.2e-07",
                 "rq load_q load_r 3.77 noisy=0", "rload load_r 0 500 noisy=0", "vref ref 0 1.3",
                 "ren en_drive en 1000 noisy=0", ".nodeset v(xdut.xbias.vn)=0.85 v(xdut.xbias.vp)=2.2"):
        assert line in deck.splitlines()


@pytest.mark.parametrize("old, new, line", [
    (".param load_inductance = 120n", ".param load_inductance = 150n", "lload pad load_q 1.5e-07"),
    (".param load_resistance = 500", ".param load_resistance = 1k", "rload load_r 0 1000 noisy=0"),
    (".param rsource = 50", ".param rsource = 75", "rport pin pad 75 noisy=0"),
    (".param refoffset = 0", ".param refoffset = 0.02", "vref ref 0 1.32"),
    (".param start_vn = 0.85", ".param start_vn = 0.9", ".nodeset v(xdut.xbias.vn)=0.9 v(xdut.xbias.vp)=2.2"),
])
def test_bench_follows_the_environment(tmp_path, old, new, line):
    root, environment = bench_root(tmp_path, old, new)
    assert line in model_bench.Bench(environment, root).environment_deck().splitlines()


@pytest.mark.parametrize("old, new, message", [
    (".param load_inductance = 120n", ".param load_inductance = 12On", "load_inductance: '12On' is not a number"),
    (".param en_resistance = 1k", "", "no .param en_resistance"),
    (".param start_vp_below_vdd = 1.1", ".param start_vp_below_vdd = {vdd / 3}", "start_vp_below_vdd: .* is not a number"),
])
def test_bench_refuses_a_bad_environment(tmp_path, old, new, message):
    root, environment = bench_root(tmp_path, old, new)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.Bench(environment, root)


def test_bench_needs_the_environment_file(tmp_path):
    root, environment = bench_root(tmp_path)
    (root / "benches" / "environment.sp").unlink()
    with pytest.raises(model_bench.BenchError, match="environment.sp: the bench environment cannot be read"):
        model_bench.Bench(environment, root)


def test_failed_simulation_is_an_error(tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_VEN": "1.2", "SIGNOFF_TEMP": "27"}
    bench = model_bench.Bench(environment, ROOT)
    with pytest.raises(model_bench.BenchError):
        bench.simulate("broken", "r1 a 0 1k\nv1 a 0 dc 1", "op\nprint v(nowhere)")


def test_delay_sign():
    tau = 30e-12
    lag = 1 / (1 + 1j * OMEGA * tau)
    assert model_bench.delay(lag) == pytest.approx(tau, rel=1e-12)
    assert model_bench.delay(np.conj(lag)) == pytest.approx(-tau, rel=1e-12)
