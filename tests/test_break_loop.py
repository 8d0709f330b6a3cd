# ---------------------------------------------------------------------------
# test_break_loop.py   Tests of the loop-break netlist copy
# ---------------------------------------------------------------------------

import pytest

from scripts.break_loop import BreakError, break_loop, main

NETLIST = """* two stages
.subckt core VDD VSS IN OUT
xa VDD VSS IN SENSE
+ MID amp
xb VDD VSS MID SENSE OUT stage
.ends core
"""


def test_only_the_named_instance_moves():
    copy = break_loop(NETLIST, "core", [("xa", "SENSE")])
    lines = copy.splitlines()
    assert lines[0] == ".subckt core_loop VDD VSS IN OUT SENSE SENSE_B"
    assert lines[1] == "xa VDD VSS IN SENSE_B MID amp"
    assert lines[2] == "xb VDD VSS MID SENSE OUT stage"


def test_other_instance_breaks_other_side():
    copy = break_loop(NETLIST, "core", [("xb", "SENSE")])
    assert "xa VDD VSS IN SENSE MID amp" in copy
    assert "xb VDD VSS MID SENSE_B OUT stage" in copy


@pytest.mark.parametrize("subckt, instance, net, message", [
    ("nosuch", "xa", "SENSE", "no .subckt"),
    ("core", "xc", "SENSE", "found 0 times"),
    ("core", "xa", "OTHER", "0 pins"),
])
def test_bad_requests_fail(subckt, instance, net, message):
    with pytest.raises(BreakError, match=message):
        break_loop(NETLIST, subckt, [(instance, net)])


def test_unterminated_subckt_fails():
    with pytest.raises(BreakError, match="no .ends"):
        break_loop(".subckt core A B\nxa A B amp\n", "core", [("xa", "A")])


# ---------------------------------------------------------------------------
# Pins on a shared net
# ---------------------------------------------------------------------------

REGULATED = """* regulated sources
.subckt mirror VDD VSS REF S_A S_B
XAMP_A VDD VSS REF S_A S_A G_A amp
XMP_A S_A G_A VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 m=1
XAMP_B VDD VSS REF S_B S_B G_B amp
XMP_B S_B G_B VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 m=1
.ends
.subckt amp VDD VSS REF FB CC OUT
.ends
"""


def test_two_pins_on_net_need_a_pin():
    with pytest.raises(BreakError, match="2 pins on S_A; name the pin"):
        break_loop(REGULATED, "mirror", [("XAMP_A", "S_A")])


@pytest.mark.parametrize("spec", ["XAMP_A:FB", "XAMP_A:fb", "XAMP_A:4"])
def test_named_pin_moves_alone(spec):
    lines = break_loop(REGULATED, "mirror", [(spec, "S_A")]).splitlines()
    assert lines[0] == ".subckt mirror_loop VDD VSS REF S_A S_B S_A_B"
    assert lines[1] == "XAMP_A VDD VSS REF S_A_B S_A G_A amp"
    assert lines[2].startswith("XMP_A S_A G_A VDD VDD")


def test_other_pin_moves_the_other_side():
    lines = break_loop(REGULATED, "mirror", [("XAMP_A:CC", "S_A")]).splitlines()
    assert lines[1] == "XAMP_A VDD VSS REF S_A S_A_B G_A amp"


def test_several_loops_open_in_order():
    copy = break_loop(REGULATED, "mirror", [("XAMP_B:FB", "S_B"), ("XAMP_A:FB", "S_A"), ("XMP_A", "G_A")])
    lines = copy.splitlines()
    assert lines[0] == ".subckt mirror_loop VDD VSS REF S_A S_B S_B_B S_A_B G_A G_A_B"
    assert lines[1] == "XAMP_A VDD VSS REF S_A_B S_A G_A amp"
    assert lines[2].startswith("XMP_A S_A G_A_B VDD VDD ")
    assert lines[3] == "XAMP_B VDD VSS REF S_B_B S_B G_B amp"


@pytest.mark.parametrize("breaks, message", [
    ([("XAMP_A:OUT", "S_A")], "pin OUT of XAMP_A is on G_A, not S_A"),
    ([("XAMP_A:7", "S_A")], "has no pin 7"),
    ([("XAMP_A:0", "S_A")], "has no pin 0"),
    ([("XAMP_A:GATE", "S_A")], "amp has no pin GATE"),
    ([("XMP_A:G", "G_A")], "no .subckt sky130_fd_pr__pfet_01v8"),
    ([("XAMP_A:FB", "S_A"), ("XAMP_B:FB", "S_A")], "each net breaks once"),
    ([], "each net breaks once"),
])
def test_bad_pins_fail(breaks, message):
    with pytest.raises(BreakError, match=message):
        break_loop(REGULATED, "mirror", breaks)


def test_pin_name_needs_the_cell():
    text = REGULATED.split(".subckt amp")[0]
    with pytest.raises(BreakError, match="no .subckt amp"):
        break_loop(text, "mirror", [("XAMP_A:FB", "S_A")])


def test_device_pin_by_position():
    lines = break_loop(REGULATED, "mirror", [("XMP_A:2", "G_A")]).splitlines()
    assert lines[2].startswith("XMP_A S_A G_A_B VDD VDD ")
    text = ".subckt pair D G\nM1 D G G 0 nmos W=1\n.ends\n"
    assert break_loop(text, "pair", [("M1:3", "G")]).splitlines()[1] == "M1 D G G_B 0 nmos W=1"
    with pytest.raises(BreakError, match="is a device; name its pin by position"):
        break_loop(text, "pair", [("M1:G", "G")])


def test_command_line(tmp_path):
    source = tmp_path / "mirror.spice"
    source.write_text(REGULATED)
    output = tmp_path / "loop.spice"
    assert main([str(source), "mirror", "XAMP_A:FB", "S_A", "XAMP_B:FB", "S_B", str(output)]) == 0
    assert ".subckt mirror_loop VDD VSS REF S_A S_B S_A_B S_B_B" in output.read_text()
    assert main([str(source), "mirror", "XAMP_A:FB", str(output)]) == 2
    assert main([str(source), "mirror", "XAMP_A", "S_A", str(output)]) == 1
