import pytest

from khuta.area import Areas
from khuta.netlist import NetlistError

NETLIST = """* blocks
.subckt inv A Y VDD VSS wp=1 wn=0.5
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends
.subckt top A Y VDD VSS
X1 A B VDD VSS inv wp=2
XC B VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XD VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
.ends
"""


def test_block_areas(tmp_path):
    (tmp_path / "n.spice").write_text(NETLIST)
    blocks = Areas(tmp_path / "n.spice").blocks("top")
    assert blocks["inv"]["mos"] == pytest.approx((2 + 0.5) * (0.15 + 0.58))
    assert blocks["top"]["mim"] == 0
    assert blocks["xd"]["mos"] == pytest.approx(10 * 2.58)


def test_unknown_device_is_refused(tmp_path):
    (tmp_path / "n.spice").write_text(NETLIST.replace("cap_mim_m3_1", "res_xhigh_po"))
    with pytest.raises(NetlistError, match="no area rule"):
        Areas(tmp_path / "n.spice").blocks("top")
