import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from odenic.environment import ENVIRONMENT, read_load

# Frequencies scaled from GHz or MHz units miss round hertz by an ulp, so a
# target this close outside the band is taken as the band edge.
EDGE_SLACK = 1e-9

EXTENSION = re.compile(r"\.[ghsyz](\d+)p$", re.IGNORECASE)


class TouchstoneError(ValueError):
    pass


class MeasurementError(ValueError):
    pass


def _declared_ports(path):
    match = EXTENSION.search(path.name)
    if match is None or int(match.group(1)) < 1:
        raise TouchstoneError(f"{path}: the name does not end in .sNp, so the port count is unknown")
    return int(match.group(1))


def _read_text(path):
    data = path.read_bytes()
    try:
        return data.decode("utf-8-sig")
    except UnicodeDecodeError:
        return data.decode("latin-1")


def _parse_numbers(path, number, tokens):
    values = []
    for token in tokens:
        try:
            value = float(token)
        except ValueError:
            raise TouchstoneError(f"{path}: line {number}: '{token}' is not a number") from None
        if not math.isfinite(value):
            raise TouchstoneError(f"{path}: line {number}: value '{token}' is not finite")
        values.append(value)
    return values


def _check_rows(path, text, ports):
    width = 1 + 2 * ports * ports
    rows = 0
    pending = 0
    previous = None
    noise = False
    lines = text.split("\n")
    for number, line in enumerate(lines, 1):
        body = line.partition("!")[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            if rows or pending:
                raise TouchstoneError(f"{path}: line {number}: option line after the data")
            continue
        if body.startswith("["):
            raise TouchstoneError(
                f"{path}: line {number}: keyword {body.split()[0]} belongs to Touchstone 2, "
                "which this reader does not accept")
        values = _parse_numbers(path, number, body.split())
        # noise rows of a 2-port
        if ports == 2 and pending == 0 and previous is not None and values[0] < previous:
            noise = True
        if noise:
            if len(values) != 5:
                raise TouchstoneError(
                    f"{path}: line {number}: noise row has {len(values)} numbers, expected 5")
            continue
        # row start
        if pending == 0:
            if values[0] <= 0:
                raise TouchstoneError(f"{path}: line {number}: frequency {values[0]:g} is not positive")
            if previous is not None and values[0] <= previous:
                raise TouchstoneError(
                    f"{path}: line {number}: frequency {values[0]:g} does not increase "
                    f"from {previous:g}")
            previous = values[0]
        # row width
        if ports <= 2 and len(values) != width:
            raise TouchstoneError(
                f"{path}: line {number}: row has {len(values)} numbers, expected {width}")
        if ports > 2 and len(values) % 2 != (1 if pending == 0 else 0):
            raise TouchstoneError(
                f"{path}: line {number}: {len(values)} numbers break the pairs of a {ports}-port row")
        pending += len(values)
        if pending > width:
            raise TouchstoneError(
                f"{path}: line {number}: row runs to {pending} numbers, expected {width}")
        if pending == width:
            rows += 1
            pending = 0
    if pending:
        raise TouchstoneError(f"{path}: the last row is partial, {pending} of {width} numbers")
    if rows == 0:
        raise TouchstoneError(f"{path}: the file holds no data rows")
    # Refuse a last data line without a line end, because a file cut inside its
    # final number still parses to a full row of wrong values.
    if lines[-1].partition("!")[0].strip():
        raise TouchstoneError(f"{path}: the last data line has no line end, the file may be cut short")
    return rows


def read_reflection(path, port=None):
    path = Path(path)
    ports = _declared_ports(path)
    # port choice
    if port is None:
        if ports != 1:
            raise TouchstoneError(f"{path}: the file has {ports} ports, name the pad port")
        port = 1
    if not 1 <= port <= ports:
        raise TouchstoneError(f"{path}: port {port} does not exist, the file has {ports} ports")
    # text checks
    rows = _check_rows(path, _read_text(path), ports)

    # scikit-rf raises assorted exception types on malformed input, so take any
    # of them and report it as a file problem.
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf could not read the file ({error})") from error

    # agreement with the text
    frequency = np.asarray(network.f, dtype=float)
    if network.nports != ports or len(frequency) != rows:
        raise TouchstoneError(
            f"{path}: scikit-rf read {len(frequency)} rows of {network.nports} ports, "
            f"the text holds {rows} rows of {ports} ports")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"{path}: frequencies are not positive and strictly increasing")
    # selected port
    reflection = np.asarray(network.s[:, port - 1, port - 1], dtype=complex)
    reference = np.asarray(network.z0[:, port - 1], dtype=complex)
    if not np.all(np.isfinite(reflection)):
        raise TouchstoneError(f"{path}: S{port}{port} holds non-finite values")
    if not np.all(np.isfinite(reference)) or np.any(reference == 0):
        raise TouchstoneError(f"{path}: the reference impedance of port {port} is not usable")
    return frequency, reflection, reference


def pad_admittance(reflection, reference=50.0):
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - reflection) / (reference * (1 + reflection))


def ip_impedance(frequency, reflection, reference=50.0, load=None):
    if load is None:
        load = read_load()
    with np.errstate(divide="ignore", invalid="ignore"):
        return 1 / (pad_admittance(reflection, reference) - 1 / load.impedance(np.asarray(frequency)))


def impedance_at(frequency, impedance, target):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    # range check
    low, high = frequency[0], frequency[-1]
    slack = EDGE_SLACK * target
    if target < low - slack or target > high + slack:
        raise MeasurementError(
            f"{target / 1e6:g} MHz lies outside the data, {low / 1e6:g} to {high / 1e6:g} MHz")
    # linear on complex z
    target = min(max(target, low), high)
    value = complex(np.interp(target, frequency, impedance.real),
                    np.interp(target, frequency, impedance.imag))
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"the IP impedance at {target / 1e6:g} MHz is not finite")
    return value


def inductance_at(frequency, impedance, target):
    return impedance_at(frequency, impedance, target).imag / (2 * math.pi * target)


def figures(frequency, impedance):
    l_20m = inductance_at(frequency, impedance, 20e6)
    l_50m = inductance_at(frequency, impedance, 50e6)
    l_100m = inductance_at(frequency, impedance, 100e6)
    l_300m = inductance_at(frequency, impedance, 300e6)
    for name, value in (("50", l_50m), ("100", l_100m)):
        if value == 0:
            raise MeasurementError(f"the inductance at {name} MHz is zero, so a ratio is undefined")
    return {
        "l_100m_nh": l_100m * 1e9,
        "l_ratio_300_50": l_300m / l_50m,
        "l_ratio_20_100": l_20m / l_100m,
        "re_100m_ohm": impedance_at(frequency, impedance, 100e6).real,
    }


def measure(path, port=None, environment=ENVIRONMENT):
    load = read_load(environment)
    frequency, reflection, reference = read_reflection(path, port)
    impedance = ip_impedance(frequency, reflection, reference, load)
    try:
        return figures(frequency, impedance)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m odenic.zin",
        description="Print the impedance figures of the odenic pad from a Touchstone file.")
    parser.add_argument("file", help="Touchstone file of the pad in the reference environment")
    parser.add_argument("--port", type=int, help="port of the pad in a multi-port file")
    parser.add_argument("--environment", default=ENVIRONMENT,
                        help="bench environment that holds the reference load (default: benches/environment.sp)")
    arguments = parser.parse_args(argv)
    try:
        results = measure(arguments.file, arguments.port, arguments.environment)
    except (ValueError, OSError) as error:
        print(f"odenic.zin: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
