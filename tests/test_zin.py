import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from odenic.environment import ENVIRONMENT, EnvironmentFileError, read_load
from odenic.zin import MeasurementError, TouchstoneError, figures, impedance_at, ip_impedance, measure, read_reflection

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def ip_of(path, port=None):
    frequency, reflection, reference = read_reflection(path, port)
    return frequency, ip_impedance(frequency, reflection, reference)


def write_one_port(path, rows):
    path.write_text("# Hz S RI R 50\n" + "".join(f"{row}\n" for row in rows))
    return path


def environment_with(tmp_path, old, new):
    text = ENVIRONMENT.read_text()
    assert text.count(old) == 1
    path = tmp_path / "environment.sp"
    path.write_text(text.replace(old, new))
    return path


def test_reference_load():
    load = read_load()
    assert load.inductance == pytest.approx(120e-9, rel=1e-12)
    assert load.resistance == pytest.approx(500.0, rel=1e-12)
    assert 2 * np.pi * 100e6 * load.inductance / load.q_resistance == pytest.approx(20.0, rel=1e-3)


def test_load_follows_environment(tmp_path):
    same = environment_with(tmp_path, ".param load_inductance = 120n", ".param load_inductance = 120n")
    assert measure(CASES / "rlc_negative.s1p", environment=same) == measure(CASES / "rlc_negative.s1p")
    doubled = environment_with(tmp_path, ".param load_inductance = 120n", ".param load_inductance = 240n")
    moved = measure(CASES / "rlc_negative.s1p", environment=doubled)
    assert abs(moved["l_100m_nh"] + 45.0) > 1.0


@pytest.mark.parametrize("old, new, message", [
    (".param load_inductance = 120n", ".param load_inductance = 12On", "line .*load_inductance: '12On' is not a number"),
    (".param load_resistance = 500", ".param load_resistance = {2 * 250}", "load_resistance: .* is not a number"),
    (".param load_q_resistance = 3.77", "", "no .param load_q_resistance"),
    (".param load_resistance = 500", ".param load_resistance = 500 =", "is not a .param NAME = VALUE line"),
])
def test_bad_environment_fails(tmp_path, old, new, message):
    path = environment_with(tmp_path, old, new)
    with pytest.raises(EnvironmentFileError, match=message):
        measure(CASES / "rlc_negative.s1p", environment=path)


def test_missing_environment_fails(tmp_path):
    with pytest.raises(EnvironmentFileError, match="cannot be read"):
        measure(CASES / "rlc_negative.s1p", environment=tmp_path / "environment.sp")


@pytest.mark.parametrize("name, inductance_nh, resistance", [
    ("rlc_negative.s1p", -45.0, -200.0),
    ("rlc_positive.s1p", 45.0, 200.0),
])
def test_rlc_recovered(name, inductance_nh, resistance):
    results = measure(CASES / name)
    assert results["l_100m_nh"] == pytest.approx(inductance_nh, rel=1e-3)
    assert results["re_100m_ohm"] == pytest.approx(resistance, rel=1e-3)


def test_inductor_ratio():
    results = measure(CASES / "inductor.s1p")
    assert abs(results["l_ratio_300_50"] - 1) < 1e-3
    assert abs(results["l_ratio_20_100"] - 1) < 1e-3
    assert results["l_100m_nh"] == pytest.approx(-45.0, rel=1e-3)


def test_ratios_take_the_right_ends():
    frequency = np.linspace(10e6, 1e9, 991)
    inductance = -45e-9 * (1 + frequency / 1e9)
    results = figures(frequency, -150 + 2j * np.pi * frequency * inductance)
    assert results["l_ratio_20_100"] == pytest.approx(1.02 / 1.1, rel=1e-6)
    assert results["l_ratio_300_50"] == pytest.approx(1.3 / 1.05, rel=1e-6)
    assert results["l_100m_nh"] == pytest.approx(-49.5, rel=1e-6)


def test_zero_inductance_at_100_mhz_fails():
    frequency = np.linspace(10e6, 1e9, 991)
    with pytest.raises(MeasurementError, match="100 MHz is zero"):
        figures(frequency, -150 + 2j * np.pi * frequency * 1e-17 * (frequency - 100e6))


def test_two_port_named():
    frequency, expected = ip_of(CASES / "rlc_negative.s1p")
    frequency_2, found = ip_of(CASES / "rlc_negative_port2.s2p", port=2)
    np.testing.assert_array_equal(frequency_2, frequency)
    np.testing.assert_allclose(found, expected, rtol=1e-12)
    assert measure(CASES / "rlc_negative_port2.s2p", port=2) == measure(CASES / "rlc_negative.s1p")


def test_two_port_other_port_differs():
    _, expected = ip_of(CASES / "rlc_negative.s1p")
    _, found = ip_of(CASES / "rlc_negative_port2.s2p", port=1)
    assert not np.allclose(found, expected, rtol=1e-3)


@pytest.mark.parametrize("port, message", [(None, "2 ports, name the pad port"), (3, "port 3 does not exist")])
def test_two_port_bad_port(port, message):
    with pytest.raises(TouchstoneError, match=message):
        read_reflection(CASES / "rlc_negative_port2.s2p", port)


@pytest.mark.parametrize("name, message", [
    ("truncated_row.s1p", "line 24: row has 2 numbers, expected 3"),
    ("truncated_number.s1p", "no line end"),
    ("garbled.s1p", "line 16: '.*' is not a number"),
])
def test_bad_case_fails(name, message):
    with pytest.raises(TouchstoneError, match=name) as caught:
        measure(CASES / name)
    assert caught.match(message)


@pytest.mark.parametrize("rows, message", [
    ([], "no data rows"),
    (["1e8 nan 0.1", "2e8 0.1 0.1"], "not finite"),
    (["0 0.1 0.1", "2e8 0.1 0.1"], "not positive"),
    (["-1e8 0.1 0.1", "2e8 0.1 0.1"], "not positive"),
    (["2e8 0.1 0.1", "1e8 0.1 0.1"], "does not increase"),
])
def test_bad_rows_fail(tmp_path, rows, message):
    path = write_one_port(tmp_path / "bad.s1p", rows)
    with pytest.raises(TouchstoneError, match=message):
        read_reflection(path)


def test_interpolation_linear():
    frequency = np.array([1e8, 2e8])
    impedance = np.array([10 - 20j, 30 + 40j])
    assert impedance_at(frequency, impedance, 1.25e8) == pytest.approx(15 - 5j)
    assert impedance_at(frequency, impedance, 2e8) == 30 + 40j


@pytest.mark.parametrize("target", [0.5e8, 2.5e8])
def test_outside_range_fails(target):
    with pytest.raises(MeasurementError, match="outside the data"):
        impedance_at(np.array([1e8, 2e8]), np.array([1 + 1j, 2 + 2j]), target)


def test_narrow_file_fails(tmp_path):
    path = write_one_port(tmp_path / "narrow.s1p", ["4e7 0.1 0.1", "2e8 0.1 0.1"])
    with pytest.raises(MeasurementError, match="20 MHz lies outside"):
        measure(path)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "odenic.zin", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_good():
    result = run_cli(CASES / "rlc_negative_port2.s2p", "--port", "2")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["l_100m_nh", "l_ratio_300_50", "l_ratio_20_100", "re_100m_ohm"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] == pytest.approx(-45.0, rel=1e-3)
    assert values[2] == pytest.approx(1.0, abs=2e-3)
    assert values[3] == pytest.approx(-200.0, rel=1e-3)


@pytest.mark.parametrize("arguments", [
    ["truncated_row.s1p"],
    ["rlc_negative_port2.s2p"],
    ["missing.s1p"],
])
def test_cli_bad(arguments):
    result = run_cli(CASES / arguments[0], *arguments[1:])
    assert result.returncode != 0
    assert result.stdout == ""
    assert arguments[0] in result.stderr


def test_cli_missing_environment(tmp_path):
    result = run_cli(CASES / "rlc_negative.s1p", "--environment", tmp_path / "environment.sp")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "environment.sp: the bench environment cannot be read" in result.stderr
