import pytest

from doc.plot_levels import CORNERS, inductances
from doc.plot_wake import WaveError, read_wave
from sweeps.figures import Failed

HEADER = " time_from_en      pad_voltage       supply_current\n"


def write_wave(path, rows):
    path.write_text(HEADER + "".join(f" {row}\n" for row in rows))
    return path


def test_wave_read(tmp_path):
    path = write_wave(tmp_path / "wake_wave.txt", ["-5e-07 1.18 7.6e-10", "1e-07 1.25 2.5e-03", "1e-06 1.30 4.4e-03"])
    time, pad, supply = read_wave(path)
    assert time == [-5e-07, 1e-07, 1e-06]
    assert pad == [1.18, 1.25, 1.30]
    assert supply == [7.6e-10, 2.5e-03, 4.4e-03]


@pytest.mark.parametrize("rows", [
    ["-5e-07 1.18 7.6e-10", "1e-07 1.25", "1e-06 1.30 4.4e-03"],
    ["-5e-07 1.18 7.6e-10", "1e-07 nan 2.5e-03", "1e-06 1.30 4.4e-03"],
    ["-5e-07 1.18 7.6e-10", "1e-07 1.25 2.5e-0x", "1e-06 1.30 4.4e-03"],
    ["-5e-07 1.18 7.6e-10", "3e-07 1.30 4.4e-03"],
])
def test_wave_garbled(tmp_path, rows):
    with pytest.raises(WaveError):
        read_wave(write_wave(tmp_path / "wake_wave.txt", rows))


def test_wave_missing(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wave(tmp_path / "wake_wave.txt")


def levels_log(path, skip=None, broken=None):
    lines = []
    for number, corner in enumerate(CORNERS):
        for vdd in ("3.0", "3.6"):
            for vpad in ("1.17", "1.43"):
                point = f"zin {corner} vdd={vdd} vpad={vpad}"
                if point == skip:
                    continue
                text = "ngspice failed" if point == broken else f"l_100m_nh=-{30 + number}.5, re_100m_ohm=-160"
                lines.append(f"{point}: {text}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_levels_read(tmp_path):
    found = inductances(levels_log(tmp_path / "levels.log"), ["1.17", "1.43"], ["3.0", "3.6"])
    assert found["ss_cold"]["3.6"] == [-31.5, -31.5]


@pytest.mark.parametrize("fault, message", [("skip", "no run"), ("broken", "unreadable")])
def test_levels_point_missing(tmp_path, fault, message):
    log = levels_log(tmp_path / "levels.log", **{fault: "zin ff_hot vdd=3.6 vpad=1.43"})
    with pytest.raises(Failed, match=f"zin ff_hot vdd=3.6 vpad=1.43.*{message}"):
        inductances(log, ["1.17", "1.43"], ["3.0", "3.6"])
