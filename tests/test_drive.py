import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sweeps" / "drive.py"
CASE = ROOT / "tests" / "cases" / "drive_sweep.log"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def run_drive(log, rsource="50,100,200,500", corners=CORNERS):
    return subprocess.run([sys.executable, str(SCRIPT), str(log), "--rsource", rsource, *corners],
                          capture_output=True, text=True, timeout=60)


def table(output, index):
    lines = output.split("\n\n")[index].splitlines()[2:]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]


def rows(output):
    return {tuple(cells[:2]): cells[2:] for cells in table(output, 0)}


def bounds(output):
    return {cells[0]: tuple(cells[1:]) for cells in table(output, 1)}


def line(corner, rsource, pad=1.3, supply=4.0):
    return f"step {corner} rsource={rsource:.1f}: settle_ns=1.2, osc_pp_mv=1e-08, pad_dc_v={pad}, i_supply_ma={supply}\n"


def test_known_answer():
    result = run_drive(CASE)
    assert result.returncode == 0, result.stderr
    assert bounds(result.stdout) == {
        "tt": ("200", "500", "pad +30.62%, supply +35.17%"),
        "ss_cold": ("100", "200", "supply -2.30%"),
        "ff_hot": ("50", "100", "pad -2.31%"),
        "all": ("50", "100", "ff_hot: pad -2.31%"),
    }


@pytest.mark.parametrize("corner, rsource, pad, supply, stable", [
    ("tt", "200", "+1.73%", "-1.81%", "yes"),
    ("ss_cold", "200", "-0.80%", "-2.30%", "no: supply -2.30%"),
    ("ss_cold", "500", "+0.77%", "+0.25%", "no: settles in 3000 ns, oscillates 0.5 mV"),
    ("ff_hot", "100", "-2.31%", "+0.20%", "no: pad -2.31%"),
])
def test_bound_both_signs(corner, rsource, pad, supply, stable):
    cells = rows(run_drive(CASE).stdout)[(corner, rsource)]
    assert (cells[3], cells[5], cells[6]) == (pad, supply, stable)


@pytest.mark.parametrize("order", [CORNERS[:2], CORNERS[1::-1]])
def test_worst_corner_in_either_order(tmp_path, order):
    text = {"tt": [line("tt", 50), line("tt", 200, pad=1.339), line("tt", 500)],
            "ss_cold": [line("ss_cold", 50), line("ss_cold", 200), line("ss_cold", 500, supply=3.88)]}
    log = tmp_path / "drive.log"
    log.write_text("".join(text[order[0]] + text[order[1]]))
    result = run_drive(log, "50,200,500", order)
    assert result.returncode == 0, result.stderr
    assert bounds(result.stdout)["all"] == ("50", "200", "tt: pad +3.00%")
    assert bounds(result.stdout)["ss_cold"] == ("200", "500", "supply -3.00%")


def replace_line(text, start, new):
    return "".join(new if old.startswith(start) else old for old in text.splitlines(keepends=True))


@pytest.mark.parametrize("start, new, message", [
    ("step tt rsource=50.0:", "", "step tt rsource=50: no run"),
    ("step tt rsource=200.0:", "step tt rsource=200.0: settle_ns=2.1, osc_pp_mv=2e-08, pad_dc_v=1.3x5, i_supply_ma=4.44\n",
     "step tt rsource=200: run failed or unreadable"),
    ("step ss_cold rsource=100.0:", "step ss_cold rsource=100.0: ngspice failed at ss_cold: timestep too small\n",
     "step ss_cold rsource=100: run failed or unreadable"),
    ("step ff_hot rsource=100.0:", "step ff_hot rsource=100.0: settle_ns=1.3, osc_pp_mv=1e-08, pad_dc_v=1.2797\n",
     "step ff_hot rsource=100: no figure i_supply_ma"),
    ("step", "", "no run"),
])
def test_broken_log_fails(tmp_path, start, new, message):
    log = tmp_path / "drive.log"
    log.write_text(replace_line(CASE.read_text(), start, new))
    result = run_drive(log)
    assert result.returncode != 0
    assert message in result.stderr
    assert "| all |" not in result.stdout


def test_missing_log_or_reference_fails(tmp_path):
    result = run_drive(tmp_path / "absent.log")
    assert result.returncode != 0 and "no such log" in result.stderr
    result = run_drive(CASE, "100,200,500")
    assert result.returncode != 0 and "no 50-ohm point" in result.stderr
