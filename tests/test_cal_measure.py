# ---------------------------------------------------------------------------
# test_cal_measure.py   Tests of the chained cal bench figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from scripts import measure

VDD = 1.8
STEP = 10e-9


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

class Run:
    """Waveforms of a cal run on a 10 ns grid, built up piece by piece."""

    def __init__(self, stop, clock_start=0.0, raise_at=None):
        self.time = np.arange(0.0, stop + STEP / 2, STEP)
        t = self.time
        self.wave = {name: np.zeros_like(t) for name in measure.WAVE_COLUMNS}
        self.wave["time"] = t
        vdd = np.minimum(t / 10e-6, 1.0) * VDD
        if raise_at is not None:
            vdd = np.where(t < raise_at, np.minimum(t / 10e-6, 1.0) * 1.4, VDD)
        self.wave["vdd_v"] = vdd
        phase = (t - clock_start) % 1e-6
        self.wave["clk_v"] = np.where((t >= clock_start) & (phase > 1e-9) & (phase < 0.5e-6), vdd, 0.0)
        self.wave["rst_v"] = vdd.copy()
        self.wave["ok_v"] = np.where(t > 6.5e-6, vdd, 0.0)
        self.wave["window"] = -np.ones_like(t)
        self.wave["code"] += 127
        self.wave["iq_n"] += 2.6e-6
        self.wave["iq_p0"] += 0.9e-6
        self.wave["iq_p1"] += 0.9e-6
        self.wave["iq_p2"] += 0.9e-6
        self.wave["idd"] -= 100e-6

    def span(self, start, end):
        return (self.time >= start - STEP / 4) & (self.time < end - STEP / 4)

    def reset_pulse(self, start, end):
        self.wave["rst_v"][self.span(start, end)] = 0.0
        self.wave["done_v"][self.span(start, self.time[-1] + STEP)] = 0.0

    def done(self, count, when):
        self.wave["done_v"][self.span(when, self.time[-1] + STEP)] = VDD
        self.wave["count"][self.span(when, self.time[-1] + STEP)] = count

    def window(self, index, start, end, code, iin, iout, pins=None):
        inside = self.span(start, end)
        self.wave["window"][inside] = index
        self.wave["code"][inside] = code
        self.wave["iin"][inside] = iin
        self.wave["iout"][inside] = iout
        self.wave["pins"][inside] = code if pins is None else pins

    def write(self, folder, single=0):
        names = measure.WAVE_COLUMNS
        table = np.column_stack([self.wave[name] for name in names])
        np.savetxt(folder / "cal_wave.txt", table, header=" ".join(names), comments="", fmt="%.9e")
        (folder / "cal_mode.txt").write_text(f"single\n{single}\n")


def ideal(code, iin):
    return iin * code / 128.0


def done_after(release):
    """CAL_DONE 20 ns after the 33rd clock edge that follows a release."""
    return (np.floor(release / 1e-6) + 33) * 1e-6 + 20e-9


def chained_run(offset=0.05e-6, settle_error=0.05e-6, wrong_window=None, wrong_by=0.0, wrong_pins=False):
    """Five calibrations of 33 cycles, each with its windows, the last with
    ten test points and 32 weight windows. The output at the second CAL_DONE
    lies settle_error above its settled value."""
    run = Run(330e-6)
    t_done = done_after(6.5e-6)
    checks = [[(127, 0.0), (-127, 0.0), (-127, 20e-6)],
              [(127, 20e-6), (127, 0.0), (-127, 0.0)],
              [(127, 0.0), (-127, 0.0), (127, -20e-6)],
              [(127, -20e-6), (127, 0.0), (-127, 0.0)]]
    points = [(127, 0.0), (-127, 0.0), (127, 10e-6), (127, -20e-6), (-127, 20e-6),
              (-127, -10e-6), (64, 20e-6), (-32, -10e-6), (1, 20e-6), (-64, 10e-6)]
    for count in range(1, 6):
        run.done(count, t_done)
        windows = checks[count - 1] if count < 5 else points
        start = t_done
        for index, (code, iin) in enumerate(windows):
            end = t_done + 2.8e-6 + 3e-6 * index
            run.window(index, start, end, code, iin, ideal(code, iin) + (offset if iin == 0.0 else 0.0))
            start = end
        code, iin = windows[0]
        error = settle_error if count == 2 else 0.0
        run.wave["iout"][run.span(t_done - 1e-6, t_done + 0.1e-6)] = \
            ideal(code, iin) + (offset if iin == 0.0 else 0.0) + error
        if count == 5:
            break
        pulses = [(9.1e-6, 9.6e-6)] + ([(20.1e-6, 20.6e-6)] if count == 2 else [])
        for first, last in pulses:
            run.reset_pulse(t_done + first, t_done + last)
        t_done = done_after(t_done + pulses[-1][1])

    for k in range(measure.WEIGHT_WINDOWS):
        end = start + 2e-6
        code = [-127, 64, -32, -33][k % 4]
        iin = 10e-6 if k % 2 else -10e-6
        level = ideal(code, iin)
        pins = code
        if k == wrong_window:
            level += wrong_by
            pins = code + 32 if wrong_pins else code
        run.window(10 + k, start, end, code, iin, level, pins)
        start = end
    return run


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------

def test_crossings_of_a_ramp_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert measure.crossings(time, value, 0.5) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([1.75])


def test_average_of_a_ramp_between_samples():
    time = np.linspace(0.0, 1.0, 11)
    assert measure.average(time, 3.0 * time, 0.25, 0.75) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.average(time, time, 0.5, 1.5)


def test_cycles_count_from_bias_ok_before_the_clock_starts():
    run = Run(60e-6, clock_start=11e-6)
    run.done(1, 43.02e-6)
    # 33 edges from 11 us to 43 us, none before the clock starts
    assert measure.cycles_from_release(run.wave, VDD / 2, 43.02e-6) == 33


def test_cycles_count_from_the_later_release_in_either_order():
    run = Run(60e-6)
    run.reset_pulse(20.2e-6, 20.7e-6)
    run.done(1, 45.02e-6)
    # RST_N released after BIAS_OK: edges 21 to 45
    assert measure.cycles_from_release(run.wave, VDD / 2, 45.02e-6) == 25
    late = Run(60e-6)
    late.wave["ok_v"] = np.where(late.time > 30.5e-6, late.wave["vdd_v"], 0.0)
    late.reset_pulse(20.2e-6, 20.7e-6)
    late.done(1, 45.02e-6)
    # BIAS_OK released after RST_N: edges 31 to 45
    assert measure.cycles_from_release(late.wave, VDD / 2, 45.02e-6) == 15


def test_cycles_count_from_the_last_of_two_reset_pulses():
    run = Run(80e-6)
    run.reset_pulse(20.2e-6, 20.7e-6)
    run.reset_pulse(30.2e-6, 30.7e-6)
    run.done(1, 63.02e-6)
    assert measure.cycles_from_release(run.wave, VDD / 2, 63.02e-6) == 33


def test_window_still_open_at_the_end_fails():
    run = Run(20e-6)
    run.window(0, 15e-6, 21e-6, 127, 0.0, 0.0)
    with pytest.raises(measure.MeasureError, match="still open"):
        measure.find_windows(run.wave)


def test_window_with_a_moving_code_fails():
    run = Run(20e-6)
    run.window(0, 10e-6, 15e-6, 127, 0.0, 0.0)
    run.wave["code"][run.span(12e-6, 13e-6)] = 64
    with pytest.raises(measure.MeasureError, match="moving"):
        measure.find_windows(run.wave)


# ---------------------------------------------------------------------------
# Weight windows
# ---------------------------------------------------------------------------

def weight_window(error, pins_off=0):
    run = Run(20e-6)
    run.window(10, 10e-6, 12e-6, 64, 10e-6, ideal(64, 10e-6) + error, 64 + pins_off)
    return run.wave, measure.find_windows(run.wave)[0]


def test_weight_window_within_tolerance_is_no_miss():
    wave, window = weight_window(3.9 * measure.LSB_10UA_A)
    assert not measure.weight_miss(wave, window)


def test_weight_window_past_tolerance_is_a_miss_either_sign():
    wave, window = weight_window(4.1 * measure.LSB_10UA_A)
    assert measure.weight_miss(wave, window)
    wave, window = weight_window(-4.1 * measure.LSB_10UA_A)
    assert measure.weight_miss(wave, window)


def test_weight_window_with_one_low_pin_wrong_is_a_miss():
    wave, window = weight_window(0.0, pins_off=1)
    assert measure.weight_miss(wave, window)


# ---------------------------------------------------------------------------
# Whole bench
# ---------------------------------------------------------------------------

def test_chained_figures_known_answer(tmp_path, capsys):
    chained_run(offset=0.05e-6).write(tmp_path)
    measure.bench_cal(str(tmp_path))
    result = figures(capsys)
    for suffix in ("_tied", "_held_pos", "_restart", "_held_neg", ""):
        assert result["cal_cycles" + suffix] == 33
        assert result["offset_127_ua" + suffix] == pytest.approx(0.05, rel=1e-6)
        # 0.05 uA over 20 uA full scale
        assert result["error_pct_fs" + suffix] == pytest.approx(0.25, rel=1e-6)
    # at CAL_DONE the held current meets the zero-input window's offset
    assert result["settle_lsb_held_pos"] == pytest.approx(0.05e-6 / measure.LSB_10UA_A, rel=1e-6)
    assert result["settle_lsb_tied"] == pytest.approx(0.0, abs=1e-9)
    # NMOS side 2.6 uA, PMOS side 2.7 uA, nearer the 4 uA edge
    assert result["iq_ua"] == pytest.approx(2.7, rel=1e-6)
    assert result["iq_ua_tied"] == pytest.approx(2.7, rel=1e-6)
    assert result["idd_ua"] == pytest.approx(100.0, rel=1e-6)
    assert result["weight_misses"] == 0


def test_chained_counts_a_wrong_output(tmp_path, capsys):
    chained_run(wrong_window=5, wrong_by=-8 * measure.LSB_10UA_A).write(tmp_path)
    measure.bench_cal(str(tmp_path))
    assert figures(capsys)["weight_misses"] == 1


def test_chained_counts_wrong_pins(tmp_path, capsys):
    chained_run(wrong_window=7, wrong_pins=True).write(tmp_path)
    measure.bench_cal(str(tmp_path))
    assert figures(capsys)["weight_misses"] == 1


def test_chained_with_a_calibration_missing_fails(tmp_path):
    run = chained_run()
    run.wave["done_v"][run.time > 210e-6] = 0.0
    run.write(tmp_path)
    with pytest.raises(measure.MeasureError, match="CAL_DONE rises"):
        measure.bench_cal(str(tmp_path))


def test_chained_without_table_fails(tmp_path):
    (tmp_path / "cal_mode.txt").write_text("single\n0\n")
    with pytest.raises(measure.MeasureError, match="cal_wave"):
        measure.bench_cal(str(tmp_path))


def test_chained_garbled_table_fails(tmp_path):
    chained_run().write(tmp_path)
    lines = (tmp_path / "cal_wave.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "cal_wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.bench_cal(str(tmp_path))


# ---------------------------------------------------------------------------
# Low-supply variant
# ---------------------------------------------------------------------------

def low_supply_run(t_done):
    run = Run(80e-6, raise_at=50e-6)
    run.done(1, t_done)
    start = max(t_done, 54.8e-6)
    run.window(0, start, start + 3e-6, 127, 0.0, 0.03e-6)
    run.window(1, start + 3e-6, start + 6e-6, -127, 0.0, -0.07e-6)
    return run


def test_low_supply_done_during_the_hold(tmp_path, capsys):
    low_supply_run(40.02e-6).write(tmp_path, single=1)
    measure.bench_cal(str(tmp_path))
    result = figures(capsys)
    assert result == {"done_in_hold": 1.0, "offset_127_ua_hold": pytest.approx(0.07, rel=1e-6)}


def test_low_supply_done_after_the_rise(tmp_path, capsys):
    low_supply_run(70.02e-6).write(tmp_path, single=1)
    measure.bench_cal(str(tmp_path))
    assert figures(capsys)["done_in_hold"] == 0.0


def test_low_supply_without_done_fails(tmp_path):
    run = low_supply_run(70.02e-6)
    run.wave["done_v"][:] = 0.0
    run.write(tmp_path, single=1)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.bench_cal(str(tmp_path))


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
