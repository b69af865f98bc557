import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "rules.py"
GENERATOR = CASES / "make_layout_cases.py"

RULES = ["LU.b", "M1.e", "M2.e", "M3.e", "M4.e", "M5.e",
         "M1.f", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]


# The cases are written into tests/cases by their generator before the tests, and are not committed.
@pytest.fixture(scope="module", autouse=True)
def cases():
    subprocess.run([sys.executable, str(GENERATOR)], check=True, timeout=600)


def run_rules(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=600)


def lines_by_rule(output):
    lines = {}
    for line in output.splitlines():
        name, text = line.split(maxsplit=1)
        lines.setdefault(name, []).append(text)
    return lines


def violation_count(texts):
    found = re.fullmatch(r"(\d+) violations?", texts[-1])
    assert found, texts[-1]
    return int(found.group(1))


@pytest.mark.parametrize("case, code, rule, figure", [
    ("lu_pass", 0, "LU.b", 20.0),
    ("lu_fail", 1, "LU.b", 20.02),
    ("lu_every_part", 1, "LU.b", math.hypot(19, 11)),
    ("lu_uncontacted", 1, "LU.b", 23.0),
    ("m1_pass", 0, "M1.e", 0.22),
    ("m1_fail", 1, "M1.e", 0.21),
    ("m1_short_run", 0, "M1.e", 0.3),
    ("m1_merged_fail", 1, "M1.e", 0.21),
    ("m1_notch_fail", 1, "M1.e", 0.21),
    ("m1_instance_fail", 1, "M1.e", 0.21),
    ("m2_pass", 0, "M2.e", 0.24),
    ("m2_fail", 1, "M2.e", 0.23),
    ("m4_fail", 1, "M4.e", 0.23),
    ("wide10_pass", 0, "M1.f", 0.6),
    ("wide10_fail", 1, "M5.f", 0.59),
    ("tm2_pass", 0, "TM2.bR", 5.0),
    ("tm2_fail", 1, "TM2.bR", 4.99),
])
def test_worst_figure(case, code, rule, figure):
    result = run_rules(CASES / f"{case}.gds")
    assert result.returncode == code, result.stdout + result.stderr
    lines = lines_by_rule(result.stdout)
    assert sorted(lines) == sorted(RULES)
    found = re.search(r" is (\d+\.\d+) um", lines[rule][0])
    assert found, lines[rule][0]
    assert float(found.group(1)) == pytest.approx(figure, abs=0.005)
    for name in RULES:
        assert violation_count(lines[name]) == (code if name == rule else 0), name


@pytest.mark.parametrize("case, code, rule, statement", [
    ("lu_nwell_only", 0, "LU.b", "no N+ Activ lies outside a well"),
    ("lu_no_tie", 1, "LU.b", "N+ Activ lies outside a well and there is no substrate tie"),
    ("m1_width_limit", 0, "M1.e", "no Metal1 line wider than 0.3 um"),
    ("tm2_inductor", 0, "TM2.bR", "no space under 10 um runs for more than 50 um"),
])
def test_statement(case, code, rule, statement):
    result = run_rules(CASES / f"{case}.gds")
    assert result.returncode == code, result.stdout + result.stderr
    lines = lines_by_rule(result.stdout)
    assert lines[rule][0].startswith(statement)
    assert violation_count(lines[rule]) == code


def test_violation_location():
    result = run_rules(CASES / "m1_fail.gds")
    assert ("M1.e    violation at (0.350, 0.000) to (0.560, 2.000): "
            "space 0.210 um over a run of 2.000 um") in result.stdout.splitlines()


def test_named_cell():
    result = run_rules(CASES / "two_tops.gds", "--cell", "first_top")
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines_by_rule(result.stdout)["M1.e"][0].startswith("no space under 0.44 um")


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (b"this is not a layout\n", "Stream has unknown format"),
    ("truncated", "Unexpected end-of-file"),
])
def test_unreadable_file(tmp_path, content, message):
    path = tmp_path / "layout.gds"
    if content == "truncated":
        content = (CASES / "m1_fail.gds").read_bytes()[:40]
    if content is not None:
        path.write_bytes(content)
    result = run_rules(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert re.search(f"cannot read .*layout.gds: {message}", result.stderr), result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["no_cells.gds"], "the file holds no cell"),
    (["two_tops.gds"], r"2 top cells \(first_top, second_top\), name one with --cell"),
    (["two_tops.gds", "--cell", "missing_cell"], "no cell named missing_cell"),
])
def test_unusable_cell(arguments, message):
    result = run_rules(CASES / arguments[0], *arguments[1:])
    assert result.returncode == 2
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


def test_generator_repeats_itself(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True, timeout=600)
    first = sorted(path.name for path in CASES.glob("*.gds"))
    second = sorted(path.name for path in tmp_path.glob("*.gds"))
    assert second == first
    for name in first:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
