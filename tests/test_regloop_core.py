# ---------------------------------------------------------------------------
# test_regloop_core.py   Tests of the whole-core regulation loop copy
# ---------------------------------------------------------------------------

import pytest

from scripts.break_loop import BreakError, break_loop
from scripts.regloop_core import main, regloop_core

CORE = """* core
.subckt ampladd_core VDD VSS IOUT
+ CAL
xbias VDD VSS VS IB bias_gen
xsum  VDD VSS VS IB CAL NODE_A NODE_B IOUT sum_mirror
cw_a  NODE_A VSS 40f
.ends ampladd_core
"""

LEAF = """* leaf
.subckt sum_mirror VDD VSS VS IB CAL S_A S_B IOUT
XAMP_SA VDD VSS IB VS S_A S_A G_SA reg_amp
XMPS_SA S_A G_SA VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4
XAMP_SB VDD VSS IB VS S_B S_B G_SB reg_amp
XMPS_SB S_B G_SB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4
.ends
.subckt reg_amp VDD VSS NB REF FB CC OUT
.ends
"""


def opened(*breaks):
    return break_loop(LEAF, "sum_mirror", list(breaks))


def test_port_nets_come_out_in_pairs():
    text = regloop_core(CORE, opened(("XAMP_SA:FB", "S_A"), ("XAMP_SB:FB", "S_B")), "core_regloop")
    lines = text.splitlines()
    assert lines[0] == ".subckt core_regloop_sum VDD VSS VS IB CAL S_A S_B IOUT S_A_B S_B_B"
    assert ".ends core_regloop_sum" in lines
    assert ".subckt core_regloop VDD VSS IOUT CAL NODE_A NODE_A_B NODE_B NODE_B_B" in lines
    assert "xsum VDD VSS VS IB CAL NODE_A NODE_B IOUT NODE_A_B NODE_B_B core_regloop_sum" in lines
    assert "cw_a  NODE_A VSS 40f" in lines
    assert lines[-1] == ".ends core_regloop"


def test_internal_net_keeps_a_leaf_name():
    text = regloop_core(CORE, opened(("XMPS_SA", "G_SA")), "core_gate")
    assert ".subckt core_gate VDD VSS IOUT CAL SUM_G_SA SUM_G_SA_B" in text
    assert "xsum VDD VSS VS IB CAL NODE_A NODE_B IOUT SUM_G_SA SUM_G_SA_B core_gate_sum" in text


def test_loop_on_a_core_port_fails():
    core = CORE.replace("CAL NODE_A NODE_B IOUT sum_mirror", "CAL NODE_A IOUT IOUT sum_mirror")
    with pytest.raises(BreakError, match="S_B is on the core port IOUT"):
        regloop_core(core, opened(("XAMP_SB:FB", "S_B")), "core_regloop")


@pytest.mark.parametrize("leaf, message", [
    (LEAF.replace(".subckt sum_mirror ", ".subckt sum_mirror_loop "), "no loop is open"),
    (LEAF, "no single .subckt sum_mirror_loop"),
])
def test_leaf_without_open_loop_fails(leaf, message):
    with pytest.raises(BreakError, match=message):
        regloop_core(CORE, leaf, "core_regloop")


def test_core_without_sum_mirror_fails():
    with pytest.raises(BreakError, match="no single xsum"):
        regloop_core(CORE.replace("xsum", "xsum2"), opened(("XAMP_SA:FB", "S_A")), "core_regloop")


def test_command_line(tmp_path):
    (tmp_path / "core.spice").write_text(CORE)
    (tmp_path / "leaf.spice").write_text(opened(("XAMP_SA:FB", "S_A")))
    output = tmp_path / "out.spice"
    assert main([str(tmp_path / "core.spice"), str(tmp_path / "leaf.spice"), "core_regloop", str(output)]) == 0
    assert "NODE_A NODE_A_B" in output.read_text()
    assert main([str(tmp_path / "core.spice"), str(tmp_path / "absent.spice"), "core_regloop", str(output)]) == 1
    assert main([str(tmp_path / "core.spice")]) == 2
