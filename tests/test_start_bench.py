# ---------------------------------------------------------------------------
# test_start_bench.py   Decks and controls of the nodeset-started benches
# ---------------------------------------------------------------------------
import pytest

from scripts import dc_bench, start_bench

DECK = """* bench
.param vout=0.8
vload IOUT 0 dc {vout}
.control
* @STATE@
dc vload 0.5 1.1 0.05
.endc
.end
"""


def test_state_sets_sign_and_input():
    lines = start_bench.state_lines(1, "-20u", 1.62)
    assert "alter vsgn dc = 1.62" in lines
    assert "alter isens dc = -20u" in lines
    assert "set sign = 1" in lines
    assert "alter vsgn dc = 0" in start_bench.state_lines(0, "20u", 1.62)


def test_start_writes_one_op_per_state():
    control = start_bench.start_control([(0, "20u"), (1, "-20u")], 1.8)
    assert control.count("\nop\n") == 2
    assert control.index("alter isens dc = 20u") < control.index("nodes_0.txt")
    assert control.index("nodes_0.txt") < control.index("alter isens dc = -20u") < control.index("nodes_1.txt")


def test_deck_splits_at_its_control():
    head, control = start_bench.split_deck(DECK, "bench.sp")
    assert "vload IOUT 0" in head and ".control" not in head
    assert control.startswith(".control") and "* @STATE@" in control


def test_deck_without_state_mark_fails():
    with pytest.raises(dc_bench.BenchError, match="@STATE@"):
        start_bench.split_deck(DECK.replace("* @STATE@\n", ""), "bench.sp")


def test_output_voltage_parameter_is_set():
    text = start_bench.set_params(DECK, "bench.sp", {"vout": "1.1"})
    assert ".param vout=1.1" in text and ".param vout=0.8" not in text
    with pytest.raises(dc_bench.BenchError, match="no single"):
        start_bench.set_params(DECK, "bench.sp", {"weight": "1"})


def test_unknown_bench_is_refused(capsys):
    assert start_bench.main(["bw"]) == 1
    assert "name one bench" in capsys.readouterr().err
