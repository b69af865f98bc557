import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from odenic import model, model_bench
from odenic.model import Parameters, ParameterError

ROOT = Path(__file__).resolve().parent.parent
KNOWN = Parameters(g1=8e-3, g2=8e-3, r2=500.0, c=0.55e-12, rl=260.0)
K_KNOWN = 78125.0
OMEGA = 2 * math.pi * 100e6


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
    p = Parameters(g1=2.4e-3, g2=4e-3, r2=50.0, c=140e-15, rl=665.0, c_x=120e-15, c_f=14e-15, c_p=32e-15, rs=10.0,
                   tau_loop=46e-12, r_return=244.0, c_return=150e-15, share=0.885, tau_share=56e-12)
    terms = model.inductance_terms(p)
    assert list(terms) == [name for name, _ in model.TERMS]
    assert sum(terms.values()) == pytest.approx(model.inductance(100e6, p), rel=1e-12)
    assert all(value < 0 for value in terms.values())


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
                                     {"share": 0.0}, {"tau_loop": 2e-9}, {"c_x": -1e-15}])
def test_non_physical_parameter(changed):
    with pytest.raises(ParameterError):
        replace(KNOWN, **changed)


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


def measured(p):
    """The block simulations' currents that a lumped network with parameters p gives, as the bench reads them."""
    values = {}
    for frequency in (model_bench.LOW, model_bench.HIGH):
        omega = 2 * math.pi * frequency
        bridge = 1j * omega * p.c_f
        g1_stage = model.degenerated_transconductance(p)
        values[frequency] = {
            "drive_x": {"x": 1j * omega * (p.c_x + p.c_f), "l": g1_stage - bridge,
                        "ret": -model.return_share(omega, p) * g1_stage},
            "drive_l": {"x": model.mirror_transconductance(omega, p) - bridge,
                        "l": 1j * omega * (p.c + p.c_f) + 1 / p.rl, "ret": -1 / p.rl},
            "bridge": {"x": -bridge},
            "drive_ret": {"ret": 1 / model.return_impedance(omega, p) + 1 / p.rl},
        }
    return [{node: {frequency: values[frequency][run][node] for frequency in values}
             for node in values[model_bench.LOW][run]} for run in ("drive_x", "drive_l", "bridge", "drive_ret")]


def test_parameters_recovered():
    p = Parameters(g1=2.4e-3, g2=4e-3, r2=50.0, c=140e-15, rl=665.0, c_x=120e-15, c_f=14e-15, c_p=32e-15, rs=10.0,
                   tau_loop=46e-12, r_return=244.0, c_return=150e-15, share=0.885, tau_share=56e-12)
    ohms = {"r2a": 20.0, "r2b": 30.0, "rl": 665.0, "rs": 10.0}
    found = model_bench.parameters(ohms, 32e-15, *measured(p))
    for name in ("g1", "r2", "c", "rl", "c_x", "c_f", "c_p", "rs", "tau_loop", "r_return", "c_return", "share", "tau_share"):
        assert getattr(found, name) == pytest.approx(getattr(p, name), rel=1e-3), name
    assert found.g2 == pytest.approx(p.g2, rel=1e-3)


def test_parameters_refuse_a_dead_stage():
    p = Parameters(g1=2.4e-3, g2=4e-3, r2=50.0, c=140e-15, rl=665.0, r_return=244.0)
    runs = measured(p)
    runs[0]["l"] = {frequency: -value for frequency, value in runs[0]["l"].items()}
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters({"r2a": 25.0, "r2b": 25.0, "rl": 665.0, "rs": 10.0}, 0.0, *runs)


NETLIST = """.subckt odenic_core X REFF EN_H VBT VBP VDD VSS
X1 s1 X l VSS sg13_hv_nmos w=7.5u l=0.45u
X2 ret REFF s1r VSS sg13_hv_nmos w=7.5u l=0.45u
X3 VDD l n2 VDD sg13_hv_pmos w=5u l=0.45u
X4 t s1 VSS rppd l=0.5u w=8u b=0
X5 s1r t VSS rppd l=0.5u w=8u b=0
X6 l ret VSS rppd l=10u w=4u b=0
X7 VSS VSS VSS rppd l=10u w=4u b=0
X8 l VSS cap_cmim l=1.15u w=1.15u
X9 ts VBT t VSS sg13_lv_nmos w=10u l=0.9u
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
    assert cells["odenic_core"][0].nodes == ["s1", "x", "l", "vss"]
    assert cells["odenic_core"][0].parameters == "w=7.5u l=0.45u"
    with pytest.raises(model_bench.BenchError):
        model_bench.resistors(cells["odenic_core"], "l", "s1")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_cells(NETLIST.split(".subckt odenic_inbias")[0])


def test_noise_groups_and_sum():
    cells = model_bench.read_cells(NETLIST)
    parts = {"xdut.xcore.x1": 3e-9, "xdut.xcore.x2": 4e-9, "xdut.xcore.x3": 1e-9, "xdut.xcore.x6": 2e-9,
             "xdut.xinbias.xrs": 2e-9, "xdut.xcore.x9": 5e-9, "xdut.xbias.xmbt": 6e-9, "xdut.xinbias.xrref": 1e-9}
    groups = model_bench.noise_groups(parts, cells)
    assert groups["pair"] == pytest.approx(5e-9)
    assert groups["mirror"] == pytest.approx(1e-9)
    assert groups["core_resistors"] == pytest.approx(math.sqrt(8) * 1e-9)
    assert groups["core_other"] == pytest.approx(5e-9)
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
