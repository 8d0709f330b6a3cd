# ---------------------------------------------------------------------------
# test_cal_measure.py   Tests of the cal bench figures
# ---------------------------------------------------------------------------

import pytest

from scripts import measure


def write_cal(folder, points, quiescent):
    with open(folder / "cal_points.txt", "w") as handle:
        handle.write("code iin iout\n")
        for code, iin, iout in points:
            handle.write(f"{code} {iin:.6e} {iout:.6e}\n")
    if quiescent is not None:
        with open(folder / "cal_iq.txt", "w") as handle:
            handle.write("iq_n iq_p\n")
            handle.write(" ".join(f"{value:.6e}" for value in quiescent) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# ---------------------------------------------------------------------------
# Quiescent current band
# ---------------------------------------------------------------------------

def test_band_picks_side_nearest_an_edge_in_both_orders():
    assert measure.worst_in_band([2.5, 1.2], 1.0, 4.0) == pytest.approx(1.2)
    assert measure.worst_in_band([1.2, 2.5], 1.0, 4.0) == pytest.approx(1.2)
    assert measure.worst_in_band([3.9, 1.5], 1.0, 4.0) == pytest.approx(3.9)


def test_band_reports_the_side_outside():
    assert measure.worst_in_band([5.0, 2.0], 1.0, 4.0) == pytest.approx(5.0)
    assert measure.worst_in_band([2.0, 0.4], 1.0, 4.0) == pytest.approx(0.4)


def test_band_with_no_values_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_in_band([], 1.0, 4.0)


# ---------------------------------------------------------------------------
# Cal bench
# ---------------------------------------------------------------------------

def test_cal_figures_known_answer(tmp_path, capsys):
    # code 64 at +20 uA gives 10 uA ideally; 10.2 uA is 1 % of 20 uA
    write_cal(tmp_path, [(127, 0.0, 0.0), (64, 20e-6, 10.2e-6)], (2.6e-6, 1.8e-6))
    measure.bench_cal(str(tmp_path))
    result = figures(capsys)
    assert result["error_pct_fs"] == pytest.approx(1.0, rel=1e-6)
    assert result["iq_ua"] == pytest.approx(1.8, rel=1e-6)


def test_cal_without_quiescent_table_fails(tmp_path, capsys):
    write_cal(tmp_path, [(127, 0.0, 0.0), (64, 20e-6, 10e-6)], None)
    with pytest.raises(measure.MeasureError, match="cal_iq"):
        measure.bench_cal(str(tmp_path))


def test_cal_garbled_quiescent_table_fails(tmp_path):
    write_cal(tmp_path, [(127, 0.0, 0.0)], (2e-6, 2e-6))
    (tmp_path / "cal_iq.txt").write_text("iq_n iq_p\n2e-6 iq_p\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.bench_cal(str(tmp_path))
