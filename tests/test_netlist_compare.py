"""Netlist comparison tests"""

import pytest

from sim.netlist_compare import NetlistError, compare, parse

OLD = """** sch_path: cells/pair.sch
.subckt pair inp inn out vdd vss
*.PININFO inp:I inn:I out:O vdd:B vss:B
XM1 tail inp out vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
+ nf=1 mult=1 m=1
XM2 tail inn mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
XR1 out vdd vss sky130_fd_pr__res_high_po_1p41 L=10 mult=1 m=1
XR2 mid vdd vss sky130_fd_pr__res_high_po_1p41 L=10 mult=1 m=1
C1 tail vss 2f m=1
.ends
"""


def test_equal_under_net_renaming():
    new = OLD.replace("mid", "net1").replace("tail", "net2")
    differences, renamed = compare(OLD, new)
    assert differences == []
    assert renamed == {"mid": "net1", "tail": "net2"}


def test_device_order_and_continuation_do_not_matter():
    lines = OLD.splitlines()
    body = [lines[3] + " " + lines[4][1:].strip()] + lines[5:9]
    new = "\n".join(lines[:3] + list(reversed(body)) + lines[9:]) + "\n"
    assert compare(OLD, new) == ([], {})


def test_swapped_pins_are_found():
    new = OLD.replace("XM1 tail inp out", "XM1 tail out inp")
    differences, _ = compare(OLD, new)
    assert differences


def test_two_nets_merged_are_found():
    new = OLD.replace("XR2 mid vdd", "XR2 tail vdd")
    differences, _ = compare(OLD, new)
    assert any("joins" in difference or "elsewhere" in difference for difference in differences)


def test_one_net_split_is_found():
    new = OLD.replace("C1 tail vss", "C1 tail2 vss")
    differences, _ = compare(OLD, new)
    assert any("elsewhere" in difference for difference in differences)


def test_a_port_cannot_be_renamed():
    new = OLD.replace("XR1 out vdd", "XR1 net5 vdd")
    differences, _ = compare(OLD, new)
    assert differences


def test_size_model_and_device_changes_are_found():
    assert compare(OLD, OLD.replace("W=4 nf=1", "W=8 nf=1"))[0]
    assert compare(OLD, OLD.replace("res_high_po_1p41 L=10 mult=1 m=1\nXR2", "res_high_po_0p69 L=10 mult=1 m=1\nXR2"))[0]
    assert compare(OLD, OLD.replace("C1 tail vss 2f m=1\n", ""))[0]
    assert compare(OLD.replace("C1 tail vss 2f m=1\n", ""), OLD)[0]
    assert compare(OLD, OLD.replace(".subckt pair inp inn", ".subckt pair inn inp"))[0]


@pytest.mark.parametrize("text", [
    "",
    "XM1 a b c d model\n",
    ".subckt pair a b\nXM1 a b model\n",
    ".subckt pair a b\nXM1 a\n.ends\n",
    ".subckt pair a b\n.param x=1\n.ends\n",
    ".subckt pair a b\nC1 a b 1f\nC1 a b 1f\n.ends\n",
    "+ W=1\n.subckt pair a b\n.ends\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        parse(text)
