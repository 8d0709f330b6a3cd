# ---------------------------------------------------------------------------
# test_measure.py   Tests of the bench measurement scripts
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from scripts import measure


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def test_linearity_known_bow():
    codes = np.arange(128)
    lsb = 78e-9
    bow = 0.5 * lsb * np.sin(math.pi * codes / 127)
    inl, dnl, found = measure.endpoint_linearity(lsb * codes + bow)
    assert inl == pytest.approx(0.5, abs=0.01)
    assert found == pytest.approx(lsb, rel=1e-6)
    assert dnl < 0.02


def test_linearity_missing_code_gives_dnl():
    current = np.arange(128, dtype=float)
    current[64:] += 0.9
    inl, dnl, lsb = measure.endpoint_linearity(current)
    assert dnl == pytest.approx(1.9 / (1 + 0.9 / 127) - 1, rel=1e-6)
    assert lsb == pytest.approx(1 + 0.9 / 127)


def test_linearity_falling_output_same_figures():
    current = 78e-9 * np.arange(128) + 1e-9 * np.sin(np.arange(128))
    rising = measure.endpoint_linearity(current)
    falling = measure.endpoint_linearity(-current)
    assert rising[0] == pytest.approx(falling[0])
    assert rising[1] == pytest.approx(falling[1])


def test_min_step_finds_smallest_in_both_orders():
    steps = np.array([1.0, 1.0, 0.3, 1.0, 1.2])
    assert measure.min_step_lsb(np.cumsum(steps), 1.0) == pytest.approx(0.3)
    assert measure.min_step_lsb(np.cumsum(steps[::-1]), 1.0) == pytest.approx(0.3)


def test_min_step_catches_reversal():
    assert measure.min_step_lsb([0.0, 1.0, 0.5, 2.0], 1.0) == pytest.approx(-0.5)


# ---------------------------------------------------------------------------
# Transfer
# ---------------------------------------------------------------------------

def test_transfer_error_known_gain_error():
    iin = np.array([10e-6, -20e-6])
    code = np.array([127, -64])
    iout = 1.02 * iin * code / 128
    expected = 0.02 * 20e-6 * 64 / 128 / 20e-6 * 100
    assert measure.transfer_error_pct(iin, code, iout) == pytest.approx(expected)


def test_transfer_error_catches_swapped_sign():
    iin = np.array([10e-6])
    code = np.array([127])
    assert measure.transfer_error_pct(iin, code, -iin * code / 128) > 90


def test_transfer_error_removes_zero_output():
    iin = np.array([10e-6, 10e-6])
    code = np.array([1, 127])
    offset = np.array([0.4e-6, 0.1e-6])
    assert measure.transfer_error_pct(iin, code, iin * code / 128 + offset, offset) == pytest.approx(0.0)


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

def test_bandwidth_single_pole():
    freq = np.logspace(3, 9, 601)
    pole = 1.3e6
    gain = 1.0 / (1.0 + 1j * freq / pole)
    assert measure.bandwidth_hz(freq, gain) == pytest.approx(pole, rel=0.01)


def test_bandwidth_not_reached_fails():
    freq = np.logspace(3, 5, 21)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_hz(freq, np.ones(21))


def two_pole_loop(freq, dc_gain, pole_1, pole_2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))


def test_phase_margin_two_pole():
    freq = np.logspace(1, 10, 2001)
    loop = two_pole_loop(freq, 1000.0, 1e3, 1e6)
    margin, unity = measure.phase_margin_deg(freq, loop)
    # unity near 786 kHz, where the second pole takes 38 degrees
    assert unity == pytest.approx(786e3, rel=0.02)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(unity / 1e6)), abs=0.5)


def test_tian_recovers_loaded_loop():
    # a-side Thevenin gain A and impedance Za, b-side load Zb
    freq = np.logspace(1, 9, 401)
    gain = two_pole_loop(freq, 1000.0, 1e3, 1e6)
    za = 1e3 / (1 + 1j * freq / 1e7)
    zb = 1e4 + 0 * freq
    # voltage run: V(b) = V(a) + 1, V(a) = -A V(b) - Za V(b) / Zb
    v_b = 1.0 / (1.0 + gain + za / zb)
    v_a = v_b - 1.0
    # current run: V(a) = V(b) = V, ib = V / Zb = ia + 1, V = -A V - Za ia
    v = 1.0 / (1.0 / zb + (1.0 + gain) / za)
    i_a = -(1.0 + gain) * v / za
    i_probe = -i_a
    loop = measure.tian_loop_gain(v_a, v_b, i_probe)
    assert np.allclose(loop, gain * zb / (za + zb), rtol=1e-9)


# ---------------------------------------------------------------------------
# Bench outputs
# ---------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such bench output"):
        measure.read_table(str(tmp_path / "absent.txt"), ["code"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("code iout\n1 2\n3 abc\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_table(str(path), ["code", "iout"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("code\n1\n2\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_table(str(path), ["code", "iout"])


def test_nan_value_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("code iout\n1 nan\n2 1\n")
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.read_table(str(path), ["code", "iout"])


def test_dc_bench_figures(tmp_path, capsys):
    lsb = 10e-6 / 128
    codes = np.arange(128)
    for sign, factor in (("pos", 1.0), ("neg", -1.0)):
        write_table(tmp_path / f"dc_{sign}_zero.txt", ["code", "iout"],
                    zip(codes, 0.05e-6 * codes / 127 * factor))
        write_table(tmp_path / f"dc_{sign}_in.txt", ["code", "iout"],
                    zip(codes[::-1], factor * lsb * codes[::-1]))
    measure.bench_dc(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["inl_lsb"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["min_step_lsb"]) == pytest.approx(1.0, rel=1e-6)
    assert float(figures["offset_127_ua"]) == pytest.approx(0.05, rel=1e-6)


def test_dc_bench_short_sweep_fails(tmp_path):
    for sign in ("pos", "neg"):
        for level in ("zero", "in"):
            write_table(tmp_path / f"dc_{sign}_{level}.txt", ["code", "iout"], [(0, 0.0), (1, 1.0)])
    with pytest.raises(measure.MeasureError, match="codes"):
        measure.bench_dc(str(tmp_path))


def test_main_reports_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["xfer"]) == 1
    assert "0 tables xfer_sign*.txt, expected 2" in capsys.readouterr().err


def test_positive_feedback_at_dc_is_refused():
    freq = np.logspace(-3, 8, 221)
    with pytest.raises(measure.MeasureError, match="reads 180.0 deg at the lowest frequency"):
        measure.require_dc_start(-1e4 / (1 + 1j * freq / 10.0))


def test_sweep_that_starts_above_the_pole_is_refused():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(measure.MeasureError, match="does not start from DC"):
        measure.require_dc_start(two_pole_loop(freq, 1e4, 10.0, 1e7))
    measure.require_dc_start(two_pole_loop(np.logspace(-1, 9, 121), 1e4, 10.0, 1e7))


def test_gain_above_one_at_top_of_sweep_is_refused():
    freq = np.logspace(0, 4, 81)
    with pytest.raises(measure.MeasureError, match="highest frequency"):
        measure.phase_margin_deg(freq, two_pole_loop(freq, 1e4, 10.0, 1e7))


def test_leading_phase_at_a_crossing_is_refused():
    # falls through one at 1.7 Hz, two zeros at 100 Hz bring it back above
    # one near 5 kHz with the phase 88 deg ahead of zero
    freq = np.logspace(-2, 9, 441)
    s = 1j * freq
    loop_gain = 2.0 * (1 + s / 100) ** 2 / ((1 + s) * (1 + s / 1e5) ** 3)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.phase_margin_deg(freq, loop_gain)


def shelf_loop(freq, first_phase_deg, second_phase_deg):
    """Crosses one at 1 kHz, comes back above one at 10 kHz, crosses again at 100 kHz."""
    log_freq = np.log10(freq)
    log_gain = np.interp(log_freq, [0, 3, 3.5, 4, 5, 8], [3, 0, -0.3, 0, 0, -3])
    log_gain = np.where((log_freq > 4) & (log_freq < 5), 0.2 * np.sin(np.pi * (log_freq - 4)), log_gain)
    phase = np.interp(log_freq, [-1, 0, 3, 4, 5, 8],
                      [0, -1, first_phase_deg, -90, second_phase_deg, -200])
    return 10 ** log_gain * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-100.0, -150.0), (-150.0, -100.0)])
def test_worst_of_several_crossings_in_both_orders(first, second):
    freq = np.logspace(-1, 8, 901)
    margin, unity = measure.phase_margin_deg(freq, shelf_loop(freq, first, second))
    assert margin == pytest.approx(30.0, abs=0.5)
    assert unity == pytest.approx(1e3 if first == -150.0 else 1e5, rel=0.02)


# ---------------------------------------------------------------------------
# Regulation loop bench
# ---------------------------------------------------------------------------

def probe_tables(folder, case, gain, za, zb, per_decade=20):
    """Tables a Tian probe would give on a loop of a-side gain A, Za and load Zb."""
    freq = np.logspace(-3, 9, 12 * per_decade + 1)
    gain, za, zb = gain(freq), za + 0 * freq, zb + 0 * freq
    v_b = 1.0 / (1.0 + gain + za / zb)
    v_a = v_b - 1.0
    v = 1.0 / (1.0 / zb + (1.0 + gain) / za)
    i_probe = (1.0 + gain) * v / za
    write_table(folder / f"regloop_v_{case}.txt", ["frequency", "va_re", "va_im", "vb_re", "vb_im"],
                zip(freq, v_a.real, v_a.imag, v_b.real, v_b.imag))
    write_table(folder / f"regloop_i_{case}.txt", ["frequency", "ip_re", "ip_im"],
                zip(freq, i_probe.real, i_probe.imag))


def regloop_folder(folder, worst_case):
    # a-side 1 kohm into a 9 kohm load: the reading must take the 0.9 divider
    for node in ("sa", "sb", "da", "db"):
        for code in (1, 127):
            for current in (0, 20):
                case = f"{node}_{code}_{current}"
                pole_2 = 3e5 if case == worst_case else 3e6
                probe_tables(folder, case, lambda f: two_pole_loop(f, 1e5 / 0.9, 10.0, pole_2), 1e3, 9e3)


def expected_margin(pole_2):
    freq = np.logspace(-3, 9, 241)
    return measure.phase_margin_deg(freq, two_pole_loop(freq, 1e5, 10.0, pole_2))[0]


@pytest.mark.parametrize("worst_case", ["sa_1_0", "db_127_20"])
def test_regloop_bench_takes_worst_loop(tmp_path, capsys, worst_case):
    regloop_folder(tmp_path, worst_case)
    measure.bench_regloop(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["pm_deg"]
    assert float(figures["pm_deg"]) == pytest.approx(expected_margin(3e5), abs=0.2)
    assert expected_margin(3e6) - expected_margin(3e5) > 20
    rows = (tmp_path / "regloop_margins.txt").read_text().splitlines()
    assert len(rows) == 17
    node, code, current = worst_case.split("_")
    assert rows[1].split()[:3] == [node.upper(), code, current]


def resonant_loop(freq):
    """Crosses one near 1.6 MHz, levels off at -2 dB and rises back through one
    on a resonance at 20 MHz (Q 8), where the margin is least."""
    s = 1j * freq
    return 1e5 * (1 + s / 2.5e6) / ((1 + s / 10.0) * (1 + s / (8 * 20e6) + (s / 20e6) ** 2))


def test_regloop_bench_reads_late_crossing(tmp_path, capsys):
    regloop_folder(tmp_path, "none")
    probe_tables(tmp_path, "da_1_20", lambda f: resonant_loop(f) / 0.9, 1e3, 9e3, per_decade=40)
    measure.bench_regloop(str(tmp_path))
    fine = np.logspace(-3, 9, 4801)
    truth, unity = measure.phase_margin_deg(fine, resonant_loop(fine))
    assert truth == pytest.approx(15.3, abs=0.5) and unity == pytest.approx(23.4e6, rel=0.02)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(truth, abs=0.5)
    worst = (tmp_path / "regloop_margins.txt").read_text().splitlines()[1].split()
    assert worst[:3] == ["DA", "1", "20"]
    assert float(worst[4]) == pytest.approx(unity / 1e6, rel=0.02)


def test_regloop_bench_refuses_coarse_crossing(tmp_path):
    coarse = np.logspace(-3, 9, 121)
    assert measure.phase_margin_deg(coarse, resonant_loop(coarse))[0] == pytest.approx(28.7, abs=0.5)
    regloop_folder(tmp_path, "none")
    probe_tables(tmp_path, "da_1_20", lambda f: resonant_loop(f) / 0.9, 1e3, 9e3, per_decade=10)
    with pytest.raises(measure.MeasureError, match="loop DA, code 1, 20 uA: phase moves .* too coarse"):
        measure.bench_regloop(str(tmp_path))


def test_regloop_bench_missing_loop_fails(tmp_path):
    regloop_folder(tmp_path, "sa_1_0")
    (tmp_path / "regloop_i_db_1_20.txt").unlink()
    with pytest.raises(measure.MeasureError, match="loop DB, code 1, 20 uA: .*no such bench output"):
        measure.bench_regloop(str(tmp_path))


def test_regloop_bench_positive_feedback_fails(tmp_path):
    regloop_folder(tmp_path, "sa_1_0")
    probe_tables(tmp_path, "da_127_0", lambda f: -two_pole_loop(f, 1e5, 10.0, 3e6), 1e3, 9e3)
    with pytest.raises(measure.MeasureError, match="loop DA, code 127, 0 uA: loop phase reads"):
        measure.bench_regloop(str(tmp_path))


def test_regloop_bench_garbled_loop_fails(tmp_path):
    regloop_folder(tmp_path, "sa_1_0")
    (tmp_path / "regloop_v_sb_127_0.txt").write_text("frequency va_re va_im vb_re vb_im\n1 2 x 4 5\n")
    with pytest.raises(measure.MeasureError, match="loop SB, code 127, 0 uA: .*unparsed"):
        measure.bench_regloop(str(tmp_path))


# ---------------------------------------------------------------------------
# Supply detector
# ---------------------------------------------------------------------------

def supply_ramp(release=1.50, drop=1.36, hold=1.20, step=-150e-9):
    """Supply bench waveform: up to 1.98 V by 60 us, down from 70 us, with
    BIAS_OK and an output that leaves its value below the hold limit."""
    time = np.linspace(0.0, 192.5e-6, 3851)
    vdd = np.interp(time, [0, 60e-6, 70e-6, 192.5e-6], [0, 1.98, 1.98, 1.0])
    up = time < 70e-6
    ok = np.where(up, vdd >= release, vdd >= drop) * vdd
    iout = np.where(up | (vdd >= hold), 9.9e-6, 9.9e-6 + step)
    return time, vdd, ok, iout


def test_supply_thresholds_known_values():
    release, drop, hold = measure.supply_thresholds(*supply_ramp())
    assert release == pytest.approx(1.50, abs=0.002)
    assert drop == pytest.approx(1.36, abs=0.002)
    assert hold == pytest.approx(1.20, abs=0.002)


def test_supply_hold_limit_either_direction():
    for step in (-150e-9, +150e-9):
        _, _, hold = measure.supply_thresholds(*supply_ramp(hold=1.31, step=step))
        assert hold == pytest.approx(1.31, abs=0.002)


def test_supply_small_output_change_is_not_a_loss():
    _, _, hold = measure.supply_thresholds(*supply_ramp(step=-50e-9))
    assert hold == pytest.approx(1.0, abs=0.002)


def test_supply_without_release_fails():
    time, vdd, ok, iout = supply_ramp()
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.supply_thresholds(time, vdd, 0 * ok, iout)


def test_supply_low_inside_range_fails():
    with pytest.raises(measure.MeasureError, match="inside the specified"):
        measure.supply_thresholds(*supply_ramp(drop=1.70))


def test_supply_bench_prints_margin(tmp_path, capsys):
    time, vdd, ok, iout = supply_ramp()
    with open(tmp_path / "supply.txt", "w") as handle:
        handle.write("time vdd_pin ok iout\n")
        for row in zip(time, vdd, ok, iout):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    measure.bench_supply(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(figures["release_v"]) == pytest.approx(1.50, abs=0.003)
    assert float(figures["drop_margin_v"]) == pytest.approx(0.16, abs=0.003)


# ---------------------------------------------------------------------------
# Cold-start convergence
# ---------------------------------------------------------------------------

def test_newton_plain_convergence():
    assert measure.newton_figures("Doing analysis\nTotal iterations = 23\n") == (23, 0)


def test_newton_counts_each_fallback():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
           "Total iterations = 2379\n")
    assert measure.newton_figures(log) == (2379, 2)


def test_newton_without_count_fails():
    with pytest.raises(measure.MeasureError, match="iteration counts"):
        measure.newton_figures("Note: Starting source stepping\n")


# ---------------------------------------------------------------------------
# Summing path gains
# ---------------------------------------------------------------------------

def paths_folder(folder, gains=(1.002, 0.999, 1.003), standing=4.1e-6):
    """Test steps of 0, 10 and 20 uA at S_A and S_B with the given gains of
    the path A copy, the path B copy and the turn-around mirror."""
    copy_a, copy_b, turn = gains
    step = np.array([0.0, 10e-6, 20e-6])
    source = standing + step
    write_table(folder / "paths_a.txt", ["i-sweep", "source", "copy", "iout"],
                zip(step, source, standing + copy_a * step, 20e-9 + copy_a * step))
    write_table(folder / "paths_b.txt", ["i-sweep", "source", "copy", "turned", "iout"],
                zip(step, source, standing + copy_b * step, standing + copy_b * turn * step,
                    20e-9 - copy_b * turn * step))


def test_paths_bench_known_gains(tmp_path, capsys):
    paths_folder(tmp_path)
    measure.bench_paths(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["path_a_copy_pct", "path_a_pct", "path_b_copy_pct",
                             "path_b_turn_pct", "path_b_pct"]
    assert float(figures["path_a_copy_pct"]) == pytest.approx(0.2, rel=1e-4)
    assert float(figures["path_a_pct"]) == pytest.approx(0.2, rel=1e-4)
    assert float(figures["path_b_copy_pct"]) == pytest.approx(-0.1, rel=1e-4)
    assert float(figures["path_b_turn_pct"]) == pytest.approx(0.3, rel=1e-4)
    assert float(figures["path_b_pct"]) == pytest.approx((0.999 * 1.003 - 1) * 100, rel=1e-4)


def test_paths_bench_standing_current_is_not_gain(tmp_path, capsys):
    paths_folder(tmp_path, gains=(1.0, 1.0, 1.0), standing=9e-6)
    measure.bench_paths(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert all(abs(float(value)) < 1e-6 for value in figures.values())


def test_paths_bench_garbled_table_fails(tmp_path):
    paths_folder(tmp_path)
    (tmp_path / "paths_b.txt").write_text(
        "i-sweep source copy turned iout\n0 4e-6 4e-6 4e-6 0\n2e-5 2.4e-5 x 2.4e-5 -2e-5\n")
    with pytest.raises(measure.MeasureError, match="paths_b.txt: unparsed"):
        measure.bench_paths(str(tmp_path))


def test_paths_bench_missing_column_fails(tmp_path):
    paths_folder(tmp_path)
    (tmp_path / "paths_a.txt").write_text("i-sweep source iout\n0 4e-6 0\n2e-5 2.4e-5 2e-5\n")
    with pytest.raises(measure.MeasureError, match="columns \\['copy'\\]"):
        measure.bench_paths(str(tmp_path))


def test_paths_bench_dead_source_fails(tmp_path):
    paths_folder(tmp_path)
    write_table(tmp_path / "paths_a.txt", ["i-sweep", "source", "copy", "iout"],
                [(0.0, 4e-6, 4e-6, 0.0), (20e-6, 4e-6, 4e-6, 0.0)])
    with pytest.raises(measure.MeasureError, match="does not move the source"):
        measure.bench_paths(str(tmp_path))
