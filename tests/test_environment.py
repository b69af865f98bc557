import re
from pathlib import Path

import pytest

from odenic.environment import ENVIRONMENT, EnvironmentFileError, read_parameters, read_values, spice_number

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
INCLUDE = re.compile(r'^\.include\s+"\$ROOT/(benches/[\w.]+)"', re.M | re.I)
ENVIRONMENT_LINES = re.compile(r"^(rport|lload|rq|rload|vref|vvdd|ven|ren|xdut)\b|^\.nodeset", re.M | re.I)


@pytest.mark.parametrize("text, value", [
    ("120n", 120e-9), ("3.77", 3.77), ("1k", 1e3), ("100meg", 1e8), ("100MEG", 1e8), ("1e-9", 1e-9), ("-0.02", -0.02),
    (".5u", 0.5e-6), ("0", 0.0),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["12On", "1..2", "", "n", "1e", "{vdd}", "120nH", "1e999"])
def test_spice_number_refused(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_parameter_set_twice_fails(tmp_path):
    path = tmp_path / "environment.sp"
    path.write_text(".param rsource = 50\n.param vpad = 1.3 rsource = 75\n")
    with pytest.raises(EnvironmentFileError, match="line 2: rsource is set again, after line 1"):
        read_parameters(path)


def test_expression_read_only_when_asked(tmp_path):
    path = tmp_path / "environment.sp"
    path.write_text(".param vpad = 1.3\n.param tpad = {2 * vpad}\n")
    assert read_values(["vpad"], path) == {"vpad": 1.3}
    with pytest.raises(EnvironmentFileError, match=r"line 2: \.param tpad: '\{2 \* vpad\}' is not a number"):
        read_values(["tpad"], path)


def deck_text(path, seen=()):
    text = path.read_text()
    for included in INCLUDE.findall(text):
        assert included not in seen, f"{path.name} includes {included} twice"
        text += deck_text(ROOT / included, (*seen, included))
    return text


@pytest.mark.parametrize("deck", sorted(path.name for path in BENCHES.glob("*.sp")
                                        if path.name != "environment.sp"))
def test_deck_takes_the_environment_from_one_file(deck):
    path = BENCHES / deck
    own = path.read_text()
    assert not ENVIRONMENT_LINES.search(own), f"{deck} defines part of the reference environment itself"
    assert deck_text(path).count(".param load_inductance = ") == 1
    assert "120n" not in own and "503.77" not in own


def test_environment_values_read():
    parameters = read_parameters(ENVIRONMENT)
    assert {"vpad", "refoffset", "rsource", "load_inductance", "load_q_resistance", "load_resistance"} <= set(parameters)
