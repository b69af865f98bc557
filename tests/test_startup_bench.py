import pytest

from odenic import startup_bench
from odenic.model_bench import BenchError, Instance

EXTRACTED = """\
X39 vp sx vcn VSS sg13_hv_nmos w=8u l=0.45u
X46 VSS vn net2 VSS sg13_hv_nmos w=4u l=1u
X50 net4 vn net5 VSS sg13_hv_nmos w=4u l=1u
X103 vcp vn VSS VSS sg13_hv_nmos w=4u l=1u
X132 VSS vn sx VSS sg13_hv_nmos w=4u l=1u
X255 vcp sx VSS VSS sg13_hv_nmos w=1u l=1u
X271 vn vcn net2 VSS sg13_hv_nmos w=4u l=1u
X282 net2 vn VSS VSS sg13_hv_nmos w=4u l=1u
X97 sx ENB_H VDD VDD sg13_hv_pmos w=0.3u l=12u
X9 net5 VSS VSS rppd w=1u l=11.5u
"""


def instances(text):
    return [Instance(line) for line in text.splitlines()]


def test_devices_found_by_their_nets():
    bias = instances(EXTRACTED)
    assert [device.name for device in startup_bench.kick_devices(bias)] == ["x39", "x255"]
    assert [device.name for device in startup_bench.reference_devices(bias)] == ["x46", "x282"]


def test_probe_names_follow_the_instance():
    device = Instance("XMSU vp sx vcn VSS sg13_hv_nmos w=8u l=0.45u")
    assert startup_bench.current("xdut.xbias", device) == "abs(@n.xdut.xbias.xmsu.nsg13_hv_nmos[ids])"


def test_missing_kick_devices_fail():
    bias = instances(EXTRACTED.replace(" sx ", " sy "))
    with pytest.raises(BenchError, match="gate is sx"):
        startup_bench.kick_devices(bias)


def test_missing_reference_fails():
    bias = instances(EXTRACTED.replace(" vcn net2 ", " vcn net9 "))
    with pytest.raises(BenchError, match="no M1"):
        startup_bench.reference_devices(bias)


def test_bench_outside_signoff_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_HEADER is not set"):
        startup_bench.run(environment={}, root=tmp_path)
