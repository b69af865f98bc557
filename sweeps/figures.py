import functools
import math
import re
from pathlib import Path

RUN = re.compile(r"^(\w+) (\w+)((?: \w+=[^ :]+)*): (.*)$")


class Failed(Exception):
    pass


def level(value):
    try:
        return float(value)
    except ValueError:
        return value


def settings(text):
    return tuple(sorted((name, level(value)) for name, value in (item.split("=", 1) for item in text.split())))


@functools.cache
def runs(log):
    """The runs that signoff sim printed in a log, as {(bench, corner, settings): text after the colon}."""
    path = Path(log)
    if not path.is_file():
        raise Failed(f"{log}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = RUN.match(line)
        if not match or match[1] == "row":
            continue
        key = (match[1], match[2], settings(match[3]))
        if key in found:
            raise Failed(f"{log}: run printed twice: {line}")
        found[key] = match[4]
    return found


def figures(text, where):
    """The figures of one run's line, each a finite number, or Failed naming the run."""
    values = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise Failed(f"{where}: run failed or unreadable: {text}") from None
        if not equals or not re.fullmatch(r"\w+", name) or not math.isfinite(number):
            raise Failed(f"{where}: run failed or unreadable: {text}")
        values[name] = number
    return values


def run_figures(log, bench, corner, **at):
    """The figures of one run in a log, found by bench, corner and the settings of --at."""
    key = (bench, corner, settings(" ".join(f"{name}={value}" for name, value in at.items())))
    where = " ".join([bench, corner] + [f"{name}={value}" for name, value in at.items()])
    found = runs(log)
    if key not in found:
        raise Failed(f"{where}: no run in {log}")
    return figures(found[key], where)


def need(values, name, where):
    if name not in values:
        raise Failed(f"{where}: no figure {name}")
    return values[name]


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)
