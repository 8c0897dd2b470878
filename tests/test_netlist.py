# ---------------------------------------------------------------------------
# test_netlist.py   opening a loop at a device terminal
# ---------------------------------------------------------------------------
import pytest

from wane_slope.netlist import open_terminal

NETLIST = """\
.subckt bias vdd vss vx fd
XF1 fd xg vx vss sky130_fd_pr__nfet_01v8 w=10 l=1
XSK vx fd vss vss sky130_fd_pr__nfet_01v8 w=2 l=3
XSK2 vss fd vx vss sky130_fd_pr__nfet_01v8
+ w=2 l=3
XC fd vx sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends bias
.subckt other vx fd
XSK vx fd vss vss sky130_fd_pr__nfet_01v8 w=2 l=3
.ends other
"""


def test_gate_opened_on_every_finger_and_only_in_its_subckt():
    text, changed = open_terminal(NETLIST, "bias", "fd", ("vx", "vss"), "fd", "loop")
    assert changed == 2
    lines = text.splitlines()
    assert lines[0] == ".subckt bias vdd vss vx fd loop"
    assert lines[2].split()[2] == "loop"
    assert lines[3].split()[2] == "loop"
    # the follower drains on fd and the cap are left alone
    assert lines[1].split()[1] == "fd"
    assert "XC fd vx" in text
    # the same device in another subcircuit is untouched
    assert "XSK vx fd vss vss" in text.split(".subckt other")[1]


def test_channel_end_moved_in_either_order():
    netlist = ".subckt p g2 out az\nXA g2 az out vss sky130_fd_pr__nfet_01v8 w=1 l=1\n" \
              "XB out az g2 vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends p\n"
    text, changed = open_terminal(netlist, "p", "az", ("g2", "out"), "out", "fb")
    assert changed == 2
    assert "XA g2 az fb vss" in text
    assert "XB fb az g2 vss" in text


def test_no_match_fails():
    with pytest.raises(ValueError, match="no device"):
        open_terminal(NETLIST, "bias", "pg", ("vx", "vss"), "pg", "loop")
    with pytest.raises(ValueError, match="no subcircuit"):
        open_terminal(NETLIST, "nokit_cell", "fd", ("vx", "vss"), "fd", "loop")
    with pytest.raises(ValueError, match="neither"):
        open_terminal(NETLIST, "bias", "fd", ("vx", "vss"), "xg", "loop")


def test_port_name_clash_fails():
    with pytest.raises(ValueError, match="already has"):
        open_terminal(NETLIST, "bias", "fd", ("vx", "vss"), "fd", "vx")
