import shutil
from pathlib import Path

import pytest

from doc import results_table
from doc.results_table import TableError

CASE = Path(__file__).resolve().parent / "cases" / "results"
LIMITS = {"name": "l_100m_vpad", "min": -75, "max": -25}


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case):
    results_table.rewrite(case / "README.md", results_table.table(case / "signoff", case / "runs"))
    return (case / "README.md").read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_table(case):
    assert generate(case) == (CASE / "README.expected.md").read_text()


def test_generated_block_is_replaced_again(case):
    generate(case)
    assert generate(case) == (CASE / "README.expected.md").read_text()


def test_line_order_does_not_matter(case):
    path = case / "runs" / "odenic" / "spec" / "values.csv"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header, *reversed(rows)]) + "\n")
    assert generate(case) == (CASE / "README.expected.md").read_text()


@pytest.mark.parametrize("first, second", [(-30.0, -40.0), (-40.0, -30.0), (-70.0, -40.0), (-40.0, -70.0)])
def test_worst_of_two_sided_row(first, second):
    values = [("tt vpad=1.17", first, "nH"), ("tt vpad=1.43", second, "nH")]
    expected = min((first, second), key=lambda value: min(value + 75, -25 - value))
    assert results_table.worst(LIMITS, values)[1] == expected


@pytest.mark.parametrize("first, second", [(9.1, 9.7), (9.7, 9.1)])
def test_worst_of_upper_limit(first, second):
    values = [("ff_hot vpad=1.17", first, "%"), ("ff_hot vpad=1.43", second, "%")]
    assert results_table.worst({"name": "supply_flat", "max": 1}, values)[1] == 9.7


@pytest.mark.parametrize("first, second", [("-45.76", "-50.8"), ("-50.8", "-45.76")])
def test_sample_range_in_both_orders(case, first, second):
    path = case / "runs" / "odenic" / "spec" / "values.csv"
    edit(path, "ff_hot sample 1,-45.76,", f"ff_hot sample 1,{first},")
    edit(path, "ff_hot sample 2,-50.8,", f"ff_hot sample 2,{second},")
    assert "| -57.8 to -50.1 |  | -50.8 to -45.8 |" in generate(case)


def test_worst_beyond_the_limit_is_taken():
    values = [("tt vpad=1.17", -60.0, "nH"), ("tt vpad=1.43", -80.0, "nH")]
    assert results_table.worst(LIMITS, values)[1] == -80.0


@pytest.mark.parametrize("path", ["runs/odenic/spec/values.csv", "runs/odenic_core/report.json", "signoff/pending",
                                  "signoff/odenic.limits.toml", "signoff/odenic_core.toml"])
def test_missing_file_fails(case, path):
    (case / path).unlink()
    with pytest.raises(TableError, match="cannot be read"):
        generate(case)


@pytest.mark.parametrize("path, old, new, message", [
    ("runs/odenic/spec/values.csv", "tt,-52.7052016,nH", "tt,-52.7O52016,nH", "line 2: '-52.7O52016' is not a number"),
    ("runs/odenic/spec/values.csv", "row,where,value,unit,netlist", "row,where,value", "header"),
    ("runs/odenic/spec/values.csv", "ss_cold,0,us,schematic", "ss_cold,0,us", "line 10 has 4 fields"),
    ("runs/odenic/spec/values.csv", "ff_hot,13.357888889,us", "ff_hot,nan,us", "not finite"),
    ("runs/odenic/spec/values.csv", "ff_hot,13.357888889,us", "ff_hot,13.357888889,ms", "in 'ms', and its limit in 'us'"),
    ("runs/odenic/report.json", '"inputs"', '"files"', "not a signoff report"),
    ("runs/odenic/report.json", '{"verdict"', '{verdict', "not a signoff report"),
    ("runs/odenic_core/report.json", '"build/extracted/odenic_core_kit_gate.spice": "0"', '"x": "0"',
     "did not read build/extracted/odenic_core_kit_gate.spice"),
    ("runs/odenic/report.json", '{"name": "por_100us", "status": "fail", "text": ""},', "", "por_100us has no status"),
    ("runs/odenic/report.json", '"name": "supply_flat", "status": "fail"', '"name": "supply_flat", "status": "pass"',
     "supply_flat passed .* but its values lie outside"),
    ("signoff/odenic.limits.toml", 'unit = "us"', 'unit = "us', "not TOML"),
    ("README.md", "Text after the block.", "<!-- The block below", "needs one line"),
])
def test_garbled_file_fails(case, path, old, new, message):
    edit(case / path, old, new)
    if path == "README.md":
        edit(case / path, "<!-- End of the block written by doc/results_table.py. -->\n", "")
    with pytest.raises(TableError, match=message):
        generate(case)


@pytest.mark.parametrize("line, message", [
    ("l_100m,ss_cold,-63.7464228,nH,schematic\n", "row l_100m has no value at ss_cold"),
    ("l_100m_core,ff_hot,-47.662405,nH,layout\n", "row l_100m_core has no value at ff_hot"),
    ("noise,tt,8.3431991173,nV/rtHz,schematic\n", "row noise has no value at tt"),
    ("supply_flat,ff_hot vpad=1.17,9.1323,%,schematic\nsupply_flat,ff_hot vpad=1.43,9.6652,%,schematic\n",
     "row supply_flat has no value at ff_hot"),
    ("l_100m_vpad,ss_cold vpad=1.17,-63.3,nH,schematic\nl_100m_vpad,ss_cold vpad=1.43,-64.09,nH,schematic\n",
     "row l_100m_vpad has no value at ss_cold"),
])
def test_row_without_a_value_fails(case, line, message):
    path = case / "runs" / ("odenic_core" if "core" in line else "odenic") / "spec" / "values.csv"
    edit(path, line, "")
    with pytest.raises(TableError, match=message):
        generate(case)


def test_value_where_the_row_does_not_run_fails(case):
    edit(case / "runs" / "odenic" / "spec" / "values.csv", "noise,tt,", "noise,ss_cold,")
    with pytest.raises(TableError, match="noise has a value at ss_cold, where it does not run"):
        generate(case)


def test_command_line(case, capsys):
    assert results_table.main([str(case / "README.md"), "--signoff", str(case / "signoff"),
                               "--runs", str(case / "runs")]) == 0
    assert (case / "README.md").read_text() == (CASE / "README.expected.md").read_text()
    (case / "runs" / "odenic" / "spec" / "values.csv").unlink()
    assert results_table.main([str(case / "README.md"), "--signoff", str(case / "signoff"),
                               "--runs", str(case / "runs")]) == 1
    assert "values.csv: cannot be read" in capsys.readouterr().err


def test_own_row_at_another_corner_fails(case):
    edit(case / "runs" / "odenic" / "spec" / "values.csv", "supply_flat,ff_hot vpad=1.17", "supply_flat,tt vpad=1.17")
    with pytest.raises(TableError, match="supply_flat has a value at tt vpad=1.17, where it does not run"):
        generate(case)


UNBUILT = """kind = "models"

[[spec]]
name = "array_l_100m"
figure = "array.l_100m_nh"
min = -75
max = -25
unit = "nH"
"""


def test_locked_part_not_built_is_listed_as_pending(case):
    (case / "signoff" / "odenic_array.limits.toml").write_text(UNBUILT)
    edit(case / "signoff" / "pending", "layout ", "odenic_array   the array is not built\nlayout ")
    row = "| inductance at 100 MHz of each patch (odenic_array) | array | -75 to -25 nH |  |  |  | not built, pending |"
    assert row in generate(case).splitlines()


def test_locked_part_without_configuration_or_pending_row_fails(case):
    (case / "signoff" / "odenic_array.limits.toml").write_text(UNBUILT)
    with pytest.raises(TableError, match="odenic_array.toml: cannot be read"):
        generate(case)
