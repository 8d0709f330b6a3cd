# ---------------------------------------------------------------------------
# test_run_times.py   Tests of the run time listing
# ---------------------------------------------------------------------------

import os

import pytest

from scripts import run_times


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    first = folder / "cells.spice"
    last = folder / "run.log"
    first.write_text("* netlist\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (end, end))


def test_runs_are_counted_and_summed_per_bench(tmp_path):
    make_run(tmp_path / "spec" / "cal" / "tt", 1000.0, 1150.0)
    make_run(tmp_path / "spec" / "cal" / "ss_cold", 1000.0, 1300.0)
    make_run(tmp_path / "spec" / "rin" / "tt", 1000.0, 1010.0)
    table = run_times.bench_times(str(tmp_path / "spec"))
    assert table["cal"] == (2, pytest.approx(450.0))
    assert table["rin"] == (1, pytest.approx(10.0))


def test_run_without_netlist_fails(tmp_path):
    run = tmp_path / "spec" / "cal" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("done\n")
    with pytest.raises(run_times.RunTimeError, match="cells.spice"):
        run_times.bench_times(str(tmp_path / "spec"))


def test_missing_folder_fails(tmp_path, capsys):
    assert run_times.main([str(tmp_path / "none")]) == 1
    assert "no such folder" in capsys.readouterr().err
