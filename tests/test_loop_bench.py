# ---------------------------------------------------------------------------
# test_loop_bench.py   Tests of the conveyor loop bench reading
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from scripts import measure

FREQ = np.logspace(-3, 10, 261)

# a-side 1 kohm into a 9 kohm load, so the reading must take the 0.9 divider
Z_A = 1e3
Z_B = 9e3


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def forward_gain(freq, dc_gain, pole_1, pole_2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))


def probe_tables(folder, gain):
    """Tables a Tian probe would give on a loop of a-side gain A, Za and load Zb."""
    v_b = 1.0 / (1.0 + gain + Z_A / Z_B)
    v_a = v_b - 1.0
    v = 1.0 / (1.0 / Z_B + (1.0 + gain) / Z_A)
    i_probe = (1.0 + gain) * v / Z_A
    write_table(folder / "loop_v.txt", ["frequency", "va_re", "va_im", "vb_re", "vb_im"],
                zip(FREQ, v_a.real, v_a.imag, v_b.real, v_b.imag))
    write_table(folder / "loop_i.txt", ["frequency", "ip_re", "ip_im"],
                zip(FREQ, i_probe.real, i_probe.imag))


def margin_of(gain):
    return measure.phase_margin_deg(FREQ, gain * Z_B / (Z_A + Z_B))[0]


def sense_break_gain(freq):
    """Loop read at SENSE with the VCM path closed: positive, 1.37 at DC."""
    forward = forward_gain(freq, 1.4e4, 56.0, 3e6)
    return forward / (1.0 - forward * 9.8e-5)


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ---------------------------------------------------------------------------
# Known loops
# ---------------------------------------------------------------------------

def test_known_loop_margin(tmp_path, capsys):
    gain = forward_gain(FREQ, 1e4 / 0.9, 50.0, 1e6)
    probe_tables(tmp_path, gain)
    measure.bench_loop(str(tmp_path))
    found = figures(capsys)
    assert list(found) == ["pm_deg"]
    assert float(found["pm_deg"]) == pytest.approx(margin_of(gain), abs=0.1)
    # unity near 455 krad/s, where the second pole takes 24.5 deg
    assert float(found["pm_deg"]) == pytest.approx(65.5, abs=0.3)

    # twice the gain moves the margin by far more than the tolerance
    assert margin_of(gain) - margin_of(2 * gain) > 10


def test_negative_feedback_reads_above_zero_phase(tmp_path, capsys):
    probe_tables(tmp_path, forward_gain(FREQ, 1e4 / 0.9, 50.0, 1e6))
    measure.bench_loop(str(tmp_path))
    assert 0 < float(figures(capsys)["pm_deg"]) < 90


# ---------------------------------------------------------------------------
# Readings refused
# ---------------------------------------------------------------------------

def test_right_half_plane_pole_is_refused(tmp_path):
    gain = sense_break_gain(FREQ)

    # the crossing alone would give 77 deg and meet the 55 deg row
    assert margin_of(gain) == pytest.approx(77.1, abs=0.3)
    probe_tables(tmp_path, gain)
    with pytest.raises(measure.MeasureError, match="loop phase reads -?180.0 deg"):
        measure.bench_loop(str(tmp_path))


def test_swapped_sign_is_refused(tmp_path):
    probe_tables(tmp_path, -forward_gain(FREQ, 1e4, 50.0, 1e6))
    with pytest.raises(measure.MeasureError, match="feedback is not negative"):
        measure.bench_loop(str(tmp_path))


def test_missing_current_run_fails(tmp_path):
    probe_tables(tmp_path, forward_gain(FREQ, 1e4, 50.0, 1e6))
    (tmp_path / "loop_i.txt").unlink()
    with pytest.raises(measure.MeasureError, match="loop_i.txt: no such bench output"):
        measure.bench_loop(str(tmp_path))


def test_garbled_voltage_run_fails(tmp_path):
    probe_tables(tmp_path, forward_gain(FREQ, 1e4, 50.0, 1e6))
    (tmp_path / "loop_v.txt").write_text("frequency va_re va_im vb_re vb_im\n1 2 x 4 5\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.bench_loop(str(tmp_path))


def test_main_reports_refused_loop(tmp_path, monkeypatch, capsys):
    probe_tables(tmp_path, sense_break_gain(FREQ))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "measure loop: loop phase reads" in captured.err
