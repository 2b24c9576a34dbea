import pytest

from siaq.headroom import NetlistError, least_margin, saturated, subcircuits, transistors
from siaq.netlist import flatten

NETLIST = """* two levels
.subckt leaf A B VSS
XM1 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XM2 B A VSS VSS sky130_fd_pr__pfet_01v8 w=1
+ l=2
.ends leaf
.subckt top VDD VSS
Xone N1 N2 VSS leaf
Xtwo N3 N4 VSS leaf
XM9 VDD N1 N3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends top
"""


def test_flattened_paths():
    paths = transistors(NETLIST, "top", "xdut")
    assert paths == [
        ("m.xdut.xone.xm1.msky130_fd_pr__nfet_01v8_lvt", "nfet_01v8_lvt"),
        ("m.xdut.xone.xm2.msky130_fd_pr__pfet_01v8", "pfet_01v8"),
        ("m.xdut.xtwo.xm1.msky130_fd_pr__nfet_01v8_lvt", "nfet_01v8_lvt"),
        ("m.xdut.xtwo.xm2.msky130_fd_pr__pfet_01v8", "pfet_01v8"),
        ("m.xdut.xm9.msky130_fd_pr__nfet_01v8", "nfet_01v8"),
    ]


def test_shorted_dummy_left_out():
    dummy = "XD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1\n"
    text = NETLIST.replace(".ends top", dummy + ".ends top")
    paths = [path for path, _kind in transistors(text, "top", "xdut")]
    assert "m.xdut.xm9.msky130_fd_pr__nfet_01v8" in paths
    assert "m.xdut.xd.msky130_fd_pr__nfet_01v8" not in paths
    assert len(paths) == 5


def test_least_margin_either_order():
    first = {"a": (0.30, 0.10), "b": (0.25, 0.20)}
    second = dict(reversed(list(first.items())))
    assert least_margin(first) == pytest.approx((0.05, "b"))
    assert least_margin(second)[1] == "b"


def test_skip_leaves_devices_out():
    values = {"m.x.xms.m": (0.05, 0.30), "m.x.xm3.m": (0.40, 0.20)}
    assert least_margin(values, skip=(".xms.",)) == pytest.approx((0.20, "m.x.xm3.m"))


@pytest.mark.parametrize("text", [
    ".subckt a X\nXM1 X X X X nomodel\n.ends a\n",
    ".subckt a X\nXM1 X X X X sky130_fd_pr__nfet_01v8 w=1\n",
    "+ w=1\n",
    ".ends\n",
])
def test_refuses_broken_netlist(text):
    with pytest.raises(NetlistError):
        transistors(text, "a", "xdut")


def test_refuses_unknown_top():
    with pytest.raises(NetlistError):
        transistors(NETLIST, "nokit_top", "xdut")


def test_nothing_to_judge():
    with pytest.raises(NetlistError):
        least_margin({"m.x.xms.m": (0.1, 0.0)}, skip=(".xms.",))


def test_subcircuits_join_continuations():
    assert subcircuits(NETLIST)["leaf"][1][-1] == "l=2"


def test_flatten_resolves_nets_through_ports():
    devices = {device.path: device for device in flatten(NETLIST, "top", "xdut", ["vddm", "0"])}
    inner = devices["m.xdut.xtwo.xm2.msky130_fd_pr__pfet_01v8"]
    assert (inner.drain, inner.gate, inner.source) == ("xdut.n4", "xdut.n3", "0")
    assert (inner.width, inner.length) == (1.0, 2.0)
    top = devices["m.xdut.xm9.msky130_fd_pr__nfet_01v8"]
    assert (top.drain, top.gate, top.source) == ("vddm", "xdut.n1", "xdut.n3")


def test_flatten_refuses_wrong_node_count():
    with pytest.raises(NetlistError):
        flatten(NETLIST, "top", "xdut", ["vddm"])


SELF_CASCODE = """* a self-cascode under a diode, and a plain mirror
.subckt top VDD VSS
XMt FV FV FR VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XMb FR FV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4
XMd A A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMc B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends top
"""


def test_saturated_leaves_out_self_cascode_bottoms_and_dummies():
    paths = saturated(SELF_CASCODE, "top", "xdut")
    assert paths == ["m.xdut.xmt.msky130_fd_pr__nfet_01v8_lvt", "m.xdut.xmd.msky130_fd_pr__nfet_01v8",
                     "m.xdut.xmc.msky130_fd_pr__nfet_01v8"]
