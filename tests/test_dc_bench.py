# ---------------------------------------------------------------------------
# test_dc_bench.py   Sweep tables, nodesets and controls of the dc bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from scripts import dc_bench


def write_sweep(path, values, codes=None):
    codes = range(127, -1, -1) if codes is None else codes
    with open(path, "w") as handle:
        handle.write("code iout\n")
        for code in codes:
            handle.write(f"{code:.6e} {values[code]:.12e}\n")


def test_sweep_table_in_code_order(tmp_path):
    # the sweep runs from 127 down; the table comes back from code 0 up
    lsb = 78e-9
    values = 3e-9 + lsb * np.arange(128)
    write_sweep(tmp_path / "sweep.txt", values)
    current = dc_bench.read_sweep(str(tmp_path / "sweep.txt"))
    assert current.size == 128
    assert current[0] == pytest.approx(3e-9)
    assert current[127] == pytest.approx(3e-9 + 127 * lsb)
    assert np.all(np.diff(current) > 0)


def test_sweep_with_a_missing_code_fails(tmp_path):
    values = np.arange(128) * 1e-8
    write_sweep(tmp_path / "sweep.txt", values, codes=[code for code in range(128) if code != 64])
    with pytest.raises(dc_bench.BenchError, match="127|codes"):
        dc_bench.read_sweep(str(tmp_path / "sweep.txt"))


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("code iout\n127 1e-6\n126 nonsense\n")
    with pytest.raises(dc_bench.BenchError, match="unparsed"):
        dc_bench.read_sweep(str(tmp_path / "sweep.txt"))


def test_sweep_without_header_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("127 1e-6\n")
    with pytest.raises(dc_bench.BenchError, match="header"):
        dc_bench.read_sweep(str(tmp_path / "sweep.txt"))


def test_missing_start_op_fails(tmp_path):
    with pytest.raises(dc_bench.BenchError):
        dc_bench.nodeset(str(tmp_path / "nodes_0_0.txt"), str(tmp_path / "nodeset.spice"))


def test_nodeset_leaves_out_nets_that_follow_the_code(tmp_path):
    nets = [f"xcore.xbias.n{index} = 0.5" for index in range(120)]
    nets += ["xcore.xladder.b6 = 1.2", "xcore.xladder.d3_n = 0.3", "d5_drive = 1.8",
             "xcore.xtrim.k0 = 1e-8", "xcore.xladder.xsw.cas0 = 0.9",
             "m.xcore.xmn.msky130_fd_pr__nfet_01v8#body = 0", "vdd#branch = -1e-4",
             "xcore.x = 0.297"]
    (tmp_path / "nodes.txt").write_text("\n".join(nets) + "\n")
    dc_bench.nodeset(str(tmp_path / "nodes.txt"), str(tmp_path / "nodeset.spice"))
    text = (tmp_path / "nodeset.spice").read_text()
    assert "v(xcore.x)=0.297" in text
    assert "v(xcore.xbias.n119)=0.5" in text
    for left_out in ("b6", "d3_n", "d5_drive", "xtrim", "cas0", "#"):
        assert left_out not in text


def test_held_trim_sets_each_pin(tmp_path):
    control = dc_bench.sweep_control([1, 0, 1, 1, 0], 1.62)
    lines = control.split("\n")
    assert 'set high = "1.62"' in lines
    assert "op" not in lines
    assert "alter vts dc = $high" in lines
    assert "alter vt3 dc = 0" in lines
    assert "alter vt2 dc = $high" in lines
    assert "alter vt1 dc = $high" in lines
    assert "alter vt0 dc = 0" in lines
    assert "search" not in control
    assert "dc vcode 127 0 -1" in lines


def test_search_run_reports_its_trim():
    control = dc_bench.sweep_control()
    assert 'echo "search trim $polarity $t3 $t2 $t1 $t0 kept $kept"' in control
    assert control.index("echo \"search trim") < control.index("dc vcode 127 0 -1")
    assert dc_bench.SEARCH_LINE.match("search trim 1 0 1 0 0 kept 4")
    assert dc_bench.PRETRIM_LINE.match("search pretrim_ua 0.4125")


def test_start_ops_take_each_sign_at_its_trim():
    control = dc_bench.start_control(1, {0: [1, 0, 0, 0, 1], 1: [0, 1, 0, 0, 0]})
    lines = control.split("\n")
    assert "alter isens dc = 10u" in lines
    sign_1 = lines.index("alter vsgn dc = $high")
    assert lines.index("print all > nodes_0_1.txt") < sign_1 < lines.index("print all > nodes_1_1.txt")
    assert lines[lines.index("alter vsgn dc = 0") + 1] == "alter vts dc = $high"
    assert lines[sign_1 + 1:sign_1 + 6] == ["alter vts dc = 0", "alter vt3 dc = $high",
                                            "alter vt2 dc = 0", "alter vt1 dc = 0", "alter vt0 dc = 0"]


def test_held_trim_without_supply_fails():
    with pytest.raises(dc_bench.BenchError, match="supply"):
        dc_bench.sweep_control([1, 0, 0, 0, 0])
