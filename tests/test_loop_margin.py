# ---------------------------------------------------------------------------
# test_loop_margin.py   Tests of the conveyor loop gain margin
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import measure

FREQ = np.logspace(-3, 10, 261)


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def triple_pole(freq, dc_gain, pole):
    """Three equal poles: the phase reaches -180 deg at pole x sqrt(3), where
    the gain has fallen by 8."""
    return dc_gain / (1 + 1j * freq / pole) ** 3


def probe_tables(folder, loop_gain):
    """Tian probe tables of a loop whose a side drives 1 kohm into a 9 kohm load."""
    z_a, z_b = 1e3, 9e3
    gain = loop_gain * (z_a + z_b) / z_b
    v_b = 1.0 / (1.0 + gain + z_a / z_b)
    v_a = v_b - 1.0
    v = 1.0 / (1.0 / z_b + (1.0 + gain) / z_a)
    i_probe = (1.0 + gain) * v / z_a
    write_table(folder / "loop_v.txt", ["frequency", "va_re", "va_im", "vb_re", "vb_im"],
                zip(FREQ, v_a.real, v_a.imag, v_b.real, v_b.imag))
    write_table(folder / "loop_i.txt", ["frequency", "ip_re", "ip_im"],
                zip(FREQ, i_probe.real, i_probe.imag))


def shaped(phase_points, magnitude_points):
    """Loop gain with a phase and a magnitude (dB) laid piecewise over log frequency."""
    knots = np.linspace(-3, 10, len(phase_points))
    phase = np.interp(np.log10(FREQ), knots, phase_points)
    magnitude = np.interp(np.log10(FREQ), knots, magnitude_points)
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ---------------------------------------------------------------------------
# Known loops
# ---------------------------------------------------------------------------

def test_triple_pole_margin():
    margin, crossing = measure.gain_margin_db(FREQ, triple_pole(FREQ, 4.0, 1e6))
    assert margin == pytest.approx(20 * math.log10(2.0), abs=0.05)
    assert crossing == pytest.approx(math.sqrt(3.0) * 1e6, rel=0.02)

    # twice the gain leaves no margin
    margin, _ = measure.gain_margin_db(FREQ, triple_pole(FREQ, 8.0, 1e6))
    assert margin == pytest.approx(0.0, abs=0.05)


def test_worst_crossing_in_either_order():
    # the phase falls through -180 deg, returns above it and falls through again
    phase = [0, -90, -170, -190, -160, -170, -190, -300]
    early_worse = shaped(phase, [40, 20, -5, -5, -5, -12, -12, -40])
    late_worse = shaped(phase, [40, 20, -12, -12, -12, -5, -5, -40])
    early, early_at = measure.gain_margin_db(FREQ, early_worse)
    late, late_at = measure.gain_margin_db(FREQ, late_worse)
    assert early == pytest.approx(5.0, abs=0.01)
    assert late == pytest.approx(5.0, abs=0.01)
    assert early_at < late_at


def test_crossing_above_unity_gives_negative_margin():
    phase = [0, -200, -150, -120, -100, -100]
    margin, _ = measure.gain_margin_db(FREQ, shaped(phase, [60, 30, 10, -10, -30, -60]))
    assert margin < 0


def test_bench_prints_gain_margin(tmp_path, capsys):
    probe_tables(tmp_path, triple_pole(FREQ, 4.0, 1e6))
    measure.bench_loop_gain(str(tmp_path))
    found = figures(capsys)
    assert list(found) == ["gm_db"]
    assert float(found["gm_db"]) == pytest.approx(6.02, abs=0.05)


# ---------------------------------------------------------------------------
# Readings refused
# ---------------------------------------------------------------------------

def test_phase_that_never_reaches_180_fails():
    single_pole = 1e4 / (1 + 1j * FREQ / 10.0)
    with pytest.raises(measure.MeasureError, match="never reaches -180 deg"):
        measure.gain_margin_db(FREQ, single_pole)


def test_swapped_sign_is_refused(tmp_path):
    probe_tables(tmp_path, -triple_pole(FREQ, 4.0, 1e6))
    with pytest.raises(measure.MeasureError, match="feedback is not negative"):
        measure.bench_loop_gain(str(tmp_path))


def test_missing_voltage_run_fails(tmp_path, monkeypatch, capsys):
    probe_tables(tmp_path, triple_pole(FREQ, 4.0, 1e6))
    (tmp_path / "loop_v.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop_gain"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "loop_v.txt: no such bench output" in captured.err


def test_garbled_current_run_fails(tmp_path):
    probe_tables(tmp_path, triple_pole(FREQ, 4.0, 1e6))
    (tmp_path / "loop_i.txt").write_text("frequency ip_re ip_im\n1 x 3\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.bench_loop_gain(str(tmp_path))
