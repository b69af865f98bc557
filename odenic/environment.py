import math
import re
from pathlib import Path
from typing import NamedTuple

ENVIRONMENT = Path(__file__).resolve().parent.parent / "benches" / "environment.sp"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s='{}]+)")


class EnvironmentFileError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not finite")
    return value


def read_parameters(path=ENVIRONMENT):
    """Every .param of the file as name: (line number, text of the value)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EnvironmentFileError(f"{path}: the bench environment cannot be read ({error.strerror})") from None
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].lower() != ".param":
            continue
        body = words[1] if len(words) > 1 else ""
        assignments = ASSIGNMENT.findall(body)
        if not assignments or ASSIGNMENT.sub("", body).strip():
            raise EnvironmentFileError(f"{path}: line {number}: '{line.strip()}' is not a .param NAME = VALUE line")
        for name, value in assignments:
            name = name.lower()
            if name in parameters:
                raise EnvironmentFileError(
                    f"{path}: line {number}: {name} is set again, after line {parameters[name][0]}")
            parameters[name] = (number, value)
    return parameters


def read_values(names, path=ENVIRONMENT):
    """The named parameters of the bench environment as numbers; each must be a plain SPICE number."""
    parameters = read_parameters(path)
    values = {}
    for name in names:
        if name not in parameters:
            raise EnvironmentFileError(f"{path}: no .param {name}")
        number, text = parameters[name]
        try:
            values[name] = spice_number(text)
        except ValueError as error:
            raise EnvironmentFileError(f"{path}: line {number}: .param {name}: {error}") from None
    return values


class Load(NamedTuple):
    inductance: float
    q_resistance: float
    resistance: float

    def impedance(self, frequency):
        return self.resistance + self.q_resistance + 2j * math.pi * frequency * self.inductance


def read_load(path=ENVIRONMENT):
    """The reference load: its inductance, the series resistance that gives its Q, and its resistance to ground."""
    values = read_values(("load_inductance", "load_q_resistance", "load_resistance"), path)
    return Load(values["load_inductance"], values["load_q_resistance"], values["load_resistance"])
