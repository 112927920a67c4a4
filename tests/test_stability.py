import pytest

from maiwell import sim, stability

EXTRACTED = """.subckt core vdd vss vref en test_open tap vneg
X0 xshunt_gate ctl xshunt_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4
X1 xota_pull ctl ctl vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
X2 ctl xota_first vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
.ends
"""


def test_extracted_shunt_gate_moves_to_the_probe():
    text = stability.probed(EXTRACTED)
    assert "X0 xshunt_gate ctl_return xshunt_source vdd" in text
    assert "X1 xota_pull ctl ctl vdd" in text
    assert "X2 ctl xota_first vss vss" in text
    assert ".subckt core_probed " in text
    assert text.index("vprobe ctl_return ctl") < text.index(".ends")


def test_schematic_shunt_instance_moves_to_the_probe():
    text = stability.probed(".subckt core vdd vss vref en test_open tap vneg\nxshunt vdd vss ctl test_open en vneg shunt\n.ends core\n")
    assert "xshunt vdd vss ctl_return test_open" in text


def test_core_without_a_shunt_input_fails():
    with pytest.raises(sim.BenchError):
        stability.probed(EXTRACTED.replace("X0 xshunt_gate ctl", "X0 xshunt_gate xshunt_hold"))
