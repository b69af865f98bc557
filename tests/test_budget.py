import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import budget  # noqa: E402

TOP = """\
.subckt odenic PAD REF EN VDD VSS
xinbias PAD X REF REFF VSS odenic_inbias
xcore X REFF VBP VSS odenic_core
.ends odenic
"""
INBIAS = """\
.subckt odenic_inbias PAD X REF REFF VSS
C0 PAD VSS 2f
C1 X VSS 1f
C2 X REFF 0.1f
.ends
"""
CORE = """\
.subckt odenic_core X REFF VBP VSS
C0 X VSS 10f
C1 X n1 3f
C2 REFF VSS 4f
C3 VBP VSS 5f
.ends
"""
WHOLE = """\
.subckt odenic PAD REF EN VDD VSS
C0 PAD VSS 2.5f
C1 x VSS 12f
C2 x xcore_n1 3f
C3 x reff 0.3f
C4 reff VSS 9f
C5 vbp VSS 5f
.ends
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_top_wiring_is_the_whole_less_the_leaves(tmp_path):
    write(tmp_path, "odenic_inbias.spice", INBIAS)
    write(tmp_path, "odenic_core.spice", CORE)
    rows = budget.top_rows(write(tmp_path, "whole.spice", WHOLE), write(tmp_path, "top.spice", TOP), str(tmp_path))
    extracted = {row[0]: float(row[4]) for row in rows if row[4]}
    assert extracted["PAD"] == pytest.approx(0.5, abs=0.05)
    assert extracted["X"] == pytest.approx(1.0, abs=0.05)
    assert extracted["X to REFF"] == pytest.approx(0.2, abs=0.05)
    assert extracted["REFF"] == pytest.approx(5.0, abs=0.05)
    assert extracted["VBP"] == pytest.approx(0.0, abs=0.05)


def test_port_count_mismatch_fails(tmp_path):
    write(tmp_path, "odenic_inbias.spice", INBIAS.replace(" REFF VSS\n", " VSS\n", 1))
    write(tmp_path, "odenic_core.spice", CORE)
    with pytest.raises(ValueError, match="ports"):
        budget.top_rows(write(tmp_path, "whole.spice", WHOLE), write(tmp_path, "top.spice", TOP), str(tmp_path))
