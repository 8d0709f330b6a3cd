# ---------------------------------------------------------------------------
# test_start_bench.py   Decks and controls of the nodeset-started benches
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from scripts import dc_bench, measure, start_bench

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


def write_raw(path, names, rows):
    """A binary raw file as ngspice writes a transient."""
    header = ["Title: * bench", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.array(rows, dtype="<f8").tobytes())


RAW_NAMES = ["time", "v(xcore.vg)", "v(code)", "v(m.xcore.xm1.msky130_fd_pr__nfet_01v8#body)", "i(vload)"]
RAW_ROWS = [[0.0, 1.0, 127.0, 0.0, 2e-5], [1e-6, 1.2, 127.0, 0.0, 1e-5], [2e-6, 1.6, 0.0, 0.0, 0.0]]


def test_raw_file_reads_back(tmp_path):
    write_raw(tmp_path / "tran.raw", RAW_NAMES, RAW_ROWS)
    names, values = start_bench.read_raw(str(tmp_path / "tran.raw"))
    assert names == RAW_NAMES
    assert values.shape == (3, 5)
    assert values[1, names.index("i(vload)")] == pytest.approx(1e-5)


def test_truncated_raw_file_fails(tmp_path):
    write_raw(tmp_path / "tran.raw", RAW_NAMES, RAW_ROWS)
    with open(tmp_path / "tran.raw", "rb") as handle:
        data = handle.read()
    with open(tmp_path / "tran.raw", "wb") as handle:
        handle.write(data[:-8])
    with pytest.raises(dc_bench.BenchError, match="truncated"):
        start_bench.read_raw(str(tmp_path / "tran.raw"))


def test_state_is_taken_between_points_and_leaves_out_drives(tmp_path):
    write_raw(tmp_path / "tran.raw", RAW_NAMES, RAW_ROWS)
    names, values = start_bench.read_raw(str(tmp_path / "tran.raw"))
    state = start_bench.state_at(names, values, 1.5e-6)
    assert state == pytest.approx({"xcore.vg": 1.4})
    with pytest.raises(dc_bench.BenchError, match="outside"):
        start_bench.state_at(names, values, 3e-6)


def test_every_fallback_is_counted():
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nNote: Transient op started\n")
    assert start_bench.fallbacks(text) == 3
    assert start_bench.fallbacks(text, (start_bench.TRANSIENT_OP_NOTE,)) == 1
    assert start_bench.fallbacks("Note: vcode: dc value used for op instead of transient time=0 value.") == 0


def test_reference_sets_code_sign_and_input():
    lines = start_bench.reference_lines("sign", 1.8)
    assert "alter vcode dc = 127" in lines and "alter vsgn dc = 1.8" in lines
    assert "alter isens dc = 20u" in lines and "set reference = sign" in lines
    lines = start_bench.reference_lines("input", 1.8)
    assert "alter vsgn dc = 0" in lines and "alter isens dc = -20u" in lines
    assert "alter vcode dc = 0" in start_bench.reference_lines("code0", 1.8)


def test_every_reference_has_a_hold():
    assert set(start_bench.SETTLE_HOLD_ENDS) == set(measure.SETTLE_REFERENCES)
