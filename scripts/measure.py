# ---------------------------------------------------------------------------
# measure.py   Figures from Ampladd bench outputs
# ---------------------------------------------------------------------------
"""Reads the tables that the benches write with wrdata and prints figures as
"name = value" lines for signoff.  Run as ``python3 -m scripts.measure BENCH``
with SIGNOFF_DIR pointing at the run folder."""

import math
import os
import re
import sys

import numpy as np

FULL_SCALE_A = 20e-6          # full-scale input current
CODES = 127                   # largest magnitude code
DC_PHASE_DEG = 5.0            # loop phase allowed at the lowest swept frequency


class MeasureError(Exception):
    """A bench output that is missing, garbled or cannot give its figure."""


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def read_table(path, names):
    """Read a wrdata table written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such bench output")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: columns {missing} not in header {header}")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} header columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value is not finite")
    return {name: rows[:, header.index(name)] for name in names}


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return path


def tables(folder, prefix, count):
    """Paths of the tables a bench wrote under one prefix, checked by count."""
    names = sorted(name for name in os.listdir(folder) if name.startswith(prefix) and name.endswith(".txt"))
    if len(names) != count:
        raise MeasureError(f"{folder}: {len(names)} tables {prefix}*.txt, expected {count}")
    return [os.path.join(folder, name) for name in names]


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def endpoint_linearity(current):
    """INL and DNL in LSB of an output over codes 0..N, endpoint fit."""
    current = np.asarray(current, dtype=float)
    if current.size < 3:
        raise MeasureError("linearity needs at least three codes")
    codes = np.arange(current.size)
    lsb = (current[-1] - current[0]) / (current.size - 1)
    if lsb == 0.0:
        raise MeasureError("output does not move with the code")
    line = current[0] + lsb * codes
    inl = np.max(np.abs(current - line)) / abs(lsb)
    dnl = np.max(np.abs(np.diff(current) / lsb - 1.0))
    return inl, dnl, lsb


def min_step_lsb(signed_current, lsb):
    """Smallest step of an output listed from the most negative code up."""
    steps = np.diff(np.asarray(signed_current, dtype=float))
    if steps.size == 0:
        raise MeasureError("no steps to compare")
    return float(np.min(steps) / abs(lsb))


# ---------------------------------------------------------------------------
# Transfer
# ---------------------------------------------------------------------------

def transfer_error_pct(iin, code, iout, iout_zero=None):
    """Largest error against IIN x code / 128, in percent of full scale."""
    iin = np.asarray(iin, dtype=float)
    code = np.asarray(code, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if iout_zero is not None:
        iout = iout - np.asarray(iout_zero, dtype=float)
    ideal = iin * code / 128.0
    return float(np.max(np.abs(iout - ideal)) / FULL_SCALE_A * 100.0)


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------

def bandwidth_hz(freq, gain):
    """-3 dB frequency of a magnitude response against its first point."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if magnitude[0] == 0.0:
        raise MeasureError("response is zero at the lowest frequency")
    level = magnitude / magnitude[0]
    below = np.nonzero(level < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB inside the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("response is 3 dB down at the first point")
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = 20 * math.log10(level[k - 1]), 20 * math.log10(level[k])
    target = -20 * math.log10(math.sqrt(2.0))
    return 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def tian_loop_gain(v_a, v_b, i_probe, i_inject=1.0):
    """Loop gain from the two runs of a Tian probe.

    The probe source sits from the upstream node a to the downstream node b
    (V(b) = V(a) + Vinj) and the test current is injected into b.  v_a and v_b
    come from the voltage run, i_probe (ngspice's current through the probe
    source) from the current run."""
    t_voltage = -np.asarray(v_a) / np.asarray(v_b)
    i_probe = np.asarray(i_probe)
    t_current = i_probe / (i_inject - i_probe)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin_deg(freq, loop_gain, max_step_deg=None):
    """Smallest phase margin over the unity-gain crossings of a negative-feedback
    loop, and the frequency of that crossing.

    With max_step_deg, a crossing whose two neighbouring points differ in phase
    by more than that is refused, because the margin interpolated there can be
    far from the true one."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if magnitude[-1] >= 1.0:
        raise MeasureError("loop gain is still one or more at the highest frequency")
    phase = np.unwrap(np.angle(loop_gain))

    # A loop may cross one several times; every crossing needs its margin.
    worst = None
    above = magnitude >= 1.0
    for k in np.nonzero(above[:-1] != above[1:])[0] + 1:
        x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
        y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
        share = (0.0 - y0) / (y1 - y0)
        unity = 10 ** (x0 + share * (x1 - x0))
        margin = 180.0 + math.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1]))
        step = abs(math.degrees(phase[k] - phase[k - 1]))
        if max_step_deg is not None and step > max_step_deg:
            raise MeasureError(f"phase moves {step:.1f} deg between the points around the "
                               f"crossing at {unity:.4g} Hz; the sweep is too coarse to read it")
        if not -180.0 <= margin <= 180.0:
            raise MeasureError(f"phase margin reads {margin:.1f} deg at {unity:.4g} Hz, outside "
                               "+-180 deg; the loop phase was not followed to the crossover")
        if worst is None or margin < worst[0]:
            worst = (margin, unity)
    return worst


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def bench_dc(folder):
    ladders = {}
    for sign in ("pos", "neg"):
        for level in ("zero", "in"):
            table = read_table(os.path.join(folder, f"dc_{sign}_{level}.txt"), ["code", "iout"])
            if table["code"].size != CODES + 1:
                raise MeasureError(f"dc_{sign}_{level}: {table['code'].size} codes, not {CODES + 1}")
            ladders[sign, level] = table["iout"][np.argsort(table["code"])]

    worst_inl = worst_dnl = 0.0
    lsbs = []
    for sign in ("pos", "neg"):
        inl, dnl, lsb = endpoint_linearity(ladders[sign, "in"])
        worst_inl = max(worst_inl, inl)
        worst_dnl = max(worst_dnl, dnl)
        lsbs.append(abs(lsb))

    # signed codes -127..-1, 0, +1..+127 at +10 uA
    signed = np.concatenate([ladders["neg", "in"][:0:-1], ladders["pos", "in"]])
    step = min_step_lsb(signed, float(np.mean(lsbs)))

    zero = np.concatenate([ladders["neg", "zero"][:0:-1], ladders["pos", "zero"]])
    offset_127 = max(abs(ladders["pos", "zero"][-1]), abs(ladders["neg", "zero"][-1]))
    emit("inl_lsb", worst_inl)
    emit("dnl_lsb", worst_dnl)
    emit("min_step_lsb", step)
    emit("offset_127_ua", offset_127 * 1e6)
    emit("offset_max_ua", float(np.max(np.abs(zero))) * 1e6)


def bench_xfer(folder):
    columns = ["code", "iin", "iout", "izero"]
    parts = [read_table(name, columns) for name in tables(folder, "xfer_sign", 2)]
    table = {column: np.concatenate([part[column] for part in parts]) for column in columns}
    emit("error_pct_fs", transfer_error_pct(table["iin"], table["code"], table["iout"], table["izero"]))


def worst_in_band(values, low, high):
    """The value nearest to, or farthest past, either edge of low..high."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to compare with the band")
    margin = np.minimum(values - low, high - values)
    return float(values[np.argmin(margin)])


# ---------------------------------------------------------------------------
# Chained calibrations
# ---------------------------------------------------------------------------

LSB_10UA_A = 10e-6 / 128      # one code step at 10 uA input
WEIGHT_TOLERANCE_LSB = 4      # a wrong code, not linearity
LONG_READ_S = 1.0e-6          # read span of a window of 2.5 us or more
SHORT_READ_S = 0.4e-6         # read span of a shorter window
READ_GUARD_S = 50e-9          # read span end before the window end
QUIESCENT_READ_S = 1.5e-6     # supply and conveyor currents at the end of window 0
TEST_POINTS = 10              # base windows before the weight windows
WEIGHT_WINDOWS = 32
RAISED_FRACTION = 0.98        # supply counted as raised above this share of its end value

# calibrations in the order they run, with the suffix of their figures
SEGMENTS = (("tied reset", "_tied"), ("+20 uA held", "_held_pos"), ("reset mid-search", "_restart"),
            ("-20 uA held", "_held_neg"), ("base", ""))

WAVE_COLUMNS = ["time", "vdd_v", "clk_v", "rst_v", "ok_v", "done_v", "iout", "idd", "count", "window",
                "code", "iin", "pins", "iq_n", "iq_p0", "iq_p1", "iq_p2"]


def crossings(time, value, level, rising=True):
    """Times where a waveform crosses a level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        k = np.nonzero((value[:-1] < 0.0) & (value[1:] >= 0.0))[0]
    else:
        k = np.nonzero((value[:-1] >= 0.0) & (value[1:] < 0.0))[0]
    share = -value[k] / (value[k + 1] - value[k])
    return time[k] + share * (time[k + 1] - time[k])


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"no sample at {when:.6g} s")
    return float(np.interp(when, time, value))


def average(time, value, start, end):
    """Time average of a waveform from start to end, both inside the run."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"average from {start:.6g} to {end:.6g} s lies outside the run")
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, value)], np.asarray(value)[inside],
                        [np.interp(end, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0 / (end - start))


class Window:
    """One interval of constant stimulus after a calibration."""

    def __init__(self, count, index, start, end, code, iin):
        self.count, self.index = count, index
        self.start, self.end = start, end
        self.code, self.iin = code, iin

    def read_span(self):
        length = self.end - self.start
        span = LONG_READ_S if length >= 2.5e-6 else SHORT_READ_S
        if span + READ_GUARD_S >= length:
            raise MeasureError(f"window {self.index} after calibration {self.count} lasts "
                               f"{length * 1e6:.3g} us, too short to read")
        return self.end - READ_GUARD_S - span, self.end - READ_GUARD_S


def find_windows(wave):
    """Windows from the count and window index that the bench records.

    A window still open at the end of the run did not finish, which is an
    error, as is a window whose code or input moves."""
    time = wave["time"]
    count = np.rint(wave["count"]).astype(int)
    index = np.rint(wave["window"]).astype(int)
    key = count * 1000 + index
    edges = np.nonzero(np.diff(key) != 0)[0] + 1
    starts = np.concatenate([[0], edges])
    ends = np.concatenate([edges, [key.size]])
    found = []
    for first, last in zip(starts, ends):
        if index[first] < 0:
            continue
        if last == key.size:
            raise MeasureError(f"window {index[first]} after calibration {count[first]} "
                               "is still open at the end of the run")
        codes = wave["code"][first:last]
        inputs = wave["iin"][first:last]
        if np.ptp(codes) > 1e-3 or np.ptp(inputs) > 1e-9:
            raise MeasureError(f"window {index[first]} after calibration {count[first]} "
                               "has a moving code or input")
        found.append(Window(int(count[first]), int(index[first]), float(time[first]),
                            float(time[last]), float(np.rint(codes[0])), float(inputs[0])))
    return found


def cycles_from_release(wave, half, t_done):
    """Rising clock edges from the last release of reset up to CAL_DONE.

    Reset is released when the later of RST_N and BIAS_OK rises; the count
    starts there even when the clock starts later."""
    time = wave["time"]
    releases = []
    for name in ("rst_v", "ok_v"):
        rises = crossings(time, wave[name], half)
        rises = rises[rises < t_done]
        if rises.size == 0:
            raise MeasureError(f"{name} never rises before CAL_DONE at {t_done:.6g} s")
        if value_at(time, wave[name], t_done) < half:
            raise MeasureError(f"{name} is low when CAL_DONE rises at {t_done:.6g} s")
        releases.append(rises[-1])
    release = max(releases)
    edges = crossings(time, wave["clk_v"], half)
    return int(np.count_nonzero((edges > release) & (edges <= t_done)))


def window_current(wave, window):
    return average(wave["time"], wave["iout"], *window.read_span())


def offset_127(wave, windows):
    """Larger zero-input output at codes +127 and -127, in A."""
    reads = {}
    for window in windows:
        if window.iin == 0.0 and abs(window.code) == CODES:
            reads.setdefault(window.code, []).append(abs(window_current(wave, window)))
    if set(reads) != {CODES, -CODES}:
        raise MeasureError(f"calibration {windows[0].count} has no zero-input window at "
                           "code +127 and at code -127")
    return max(max(values) for values in reads.values())


def quiescent(wave, window):
    """Conveyor side nearest the start-up band and supply current, in uA."""
    start, end = window.end - READ_GUARD_S - QUIESCENT_READ_S, window.end - READ_GUARD_S
    time = wave["time"]
    iq_n = abs(average(time, wave["iq_n"], start, end))
    iq_p = sum(abs(average(time, wave[name], start, end)) for name in ("iq_p0", "iq_p1", "iq_p2"))
    idd = abs(average(time, wave["idd"], start, end))
    return worst_in_band(np.array([iq_n, iq_p]) * 1e6, 1.0, 4.0), idd * 1e6


def weight_miss(wave, window, half_code=0.5):
    """Whether a weight window's code at the ladders or its output is wrong.

    The pins must carry the code over the whole read span, and the output
    must lie within WEIGHT_TOLERANCE_LSB of IIN x code / 128."""
    start, end = window.read_span()
    time = wave["time"]
    inside = (time >= start) & (time <= end)
    pins = wave["pins"][inside]
    if pins.size == 0:
        raise MeasureError(f"no sample of the pins in weight window {window.index}")
    wrong_pins = bool(np.any(np.abs(pins - window.code) > half_code))
    error = abs(average(time, wave["iout"], start, end) - window.iin * window.code / 128.0)
    return wrong_pins or error > WEIGHT_TOLERANCE_LSB * LSB_10UA_A


def calibration_figures(wave, windows, t_done, half, points):
    """Cycles, settle, offset and transfer error of one calibration."""
    first = [window for window in windows if window.index == 0]
    if len(first) != 1 or abs(first[0].start - t_done) > 0.1e-6:
        raise MeasureError(f"calibration {windows[0].count} has no window starting at CAL_DONE")
    settled = window_current(wave, first[0])
    at_done = value_at(wave["time"], wave["iout"], t_done)
    reads = [window_current(wave, window) for window in points]
    return {
        "cal_cycles": cycles_from_release(wave, half, t_done),
        "settle_lsb": abs(at_done - settled) / (LSB_10UA_A),
        "offset_127_ua": offset_127(wave, points) * 1e6,
        "error_pct_fs": transfer_error_pct([w.iin for w in points], [w.code for w in points], reads),
    }


def write_windows(folder, wave, windows):
    """Every window's reading, for the designer beside the figures."""
    with open(os.path.join(folder, "cal_windows.txt"), "w") as handle:
        handle.write("count index start_us end_us code iin_ua iout_ua ideal_ua\n")
        for window in windows:
            current = window_current(wave, window)
            handle.write(f"{window.count} {window.index} {window.start * 1e6:.4f} {window.end * 1e6:.4f} "
                         f"{window.code:.0f} {window.iin * 1e6:.3f} {current * 1e6:.5f} "
                         f"{window.iin * window.code / 128.0 * 1e6:.5f}\n")


def bench_cal(folder):
    wave = read_table(os.path.join(folder, "cal_wave.txt"), WAVE_COLUMNS)
    single = read_table(os.path.join(folder, "cal_mode.txt"), ["single"])["single"][0]
    half = wave["vdd_v"][-1] / 2.0
    dones = crossings(wave["time"], wave["done_v"], half)
    windows = find_windows(wave)
    write_windows(folder, wave, windows)

    if single > 0.5:
        if dones.size == 0:
            raise MeasureError("CAL_DONE never rises")
        raised = np.nonzero(wave["vdd_v"] >= RAISED_FRACTION * wave["vdd_v"][-1])[0]
        first_raised = wave["time"][raised[0]]
        emit("done_in_hold", 1.0 if dones[0] < first_raised else 0.0)
        emit("offset_127_ua_hold", offset_127(wave, [w for w in windows if w.count == 1]) * 1e6)
        return

    if dones.size != len(SEGMENTS):
        raise MeasureError(f"CAL_DONE rises {dones.size} times, expected {len(SEGMENTS)}")
    for count, ((name, suffix), t_done) in enumerate(zip(SEGMENTS, dones), start=1):
        own = [window for window in windows if window.count == count]
        if not own:
            raise MeasureError(f"no window after the {name} calibration")
        points = [window for window in own if window.index < TEST_POINTS]
        for figure, value in calibration_figures(wave, own, t_done, half, points).items():
            emit(figure + suffix, value)
        if suffix == "_tied":
            emit("iq_ua_tied", quiescent(wave, own[0])[0])

    base = [window for window in windows if window.count == len(SEGMENTS)]
    iq_ua, idd_ua = quiescent(wave, base[0])
    emit("iq_ua", iq_ua)
    emit("idd_ua", idd_ua)
    weights = [window for window in base if window.index >= TEST_POINTS]
    if len(weights) != WEIGHT_WINDOWS:
        raise MeasureError(f"{len(weights)} weight windows, expected {WEIGHT_WINDOWS}")
    emit("weight_misses", float(sum(weight_miss(wave, window) for window in weights)))


def bench_rout(folder):
    worst = math.inf
    for name in tables(folder, "rout_", 4):
        table = read_table(name, ["vout", "iout"])
        slope = np.gradient(table["iout"], table["vout"])
        conductance = np.max(np.abs(slope))
        if conductance == 0.0:
            raise MeasureError(f"{name}: output current does not move with the voltage")
        worst = min(worst, 1.0 / conductance)
    emit("rout_mohm", worst / 1e6)


def bench_bw(folder):
    worst = math.inf
    for name in tables(folder, "bw_", 2):
        table = read_table(name, ["frequency", "gain"])
        worst = min(worst, bandwidth_hz(table["frequency"], table["gain"]))
    emit("bw_mhz", worst / 1e6)


LSB_A = 78.125e-9             # 1 LSB at +10 uA input
SUPPLY_MIN_V = 1.62           # lowest specified supply
HOLD_START_S = 70e-6          # the supply bench's down ramp starts here


def supply_thresholds(time, vdd, ok, iout):
    """Supply at which BIAS_OK rises on the way up and falls on the way
    down, and the supply on the way down below which the output leaves its
    value at the lowest specified supply by more than 1 LSB."""
    time, vdd, ok, iout = (np.asarray(x, dtype=float) for x in (time, vdd, ok, iout))
    high = ok > 0.5 * vdd
    up = (time < HOLD_START_S) & (vdd > 0.5)
    rising = np.flatnonzero(up[1:] & high[1:] & ~high[:-1]) + 1
    if rising.size == 0:
        raise MeasureError("BIAS_OK never rises on the supply ramp")
    down = time >= HOLD_START_S
    if not np.all(high[down & (vdd >= SUPPLY_MIN_V)]):
        raise MeasureError("BIAS_OK is low inside the specified supply range")
    falling = np.flatnonzero(down[1:] & high[:-1] & ~high[1:]) + 1
    if falling.size == 0:
        raise MeasureError("BIAS_OK never falls on the way down")
    start = np.flatnonzero(down & (vdd <= SUPPLY_MIN_V))
    if start.size == 0:
        raise MeasureError("the down ramp never reaches the lowest specified supply")
    reference = iout[start[0]]
    off = np.flatnonzero(down & (vdd <= SUPPLY_MIN_V) & (np.abs(iout - reference) > LSB_A))
    hold = vdd[off[0]] if off.size else float(np.min(vdd[down]))
    return float(vdd[rising[0]]), float(vdd[falling[0]]), float(hold)


def bench_supply(folder):
    table = read_table(os.path.join(folder, "supply.txt"), ["time", "vdd_pin", "ok", "iout"])
    release, drop, hold = supply_thresholds(table["time"], table["vdd_pin"], table["ok"], table["iout"])
    emit("release_v", release)
    emit("drop_margin_v", drop - hold)


def newton_figures(log_text):
    """Iterations of a cold op and the number of fallbacks to gmin or
    source stepping or to a transient op, from an ngspice log."""
    counts = [int(value) for value in re.findall(r"^Total iterations = (\d+)$", log_text, re.M)]
    if len(counts) != 1:
        raise MeasureError(f"log holds {len(counts)} iteration counts, not one")
    notes = ("starting dynamic gmin stepping", "starting true gmin stepping",
             "starting spice3 gmin stepping", "starting source stepping", "transient op started")
    lower = log_text.lower()
    return counts[0], sum(lower.count(note) for note in notes)


def bench_newton(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no ngspice log")
    with open(path) as handle:
        iterations, fallbacks = newton_figures(handle.read())
    emit("iterations", iterations)
    emit("fallbacks", fallbacks)


def require_dc_start(loop_gain):
    """Refuse a loop whose gain at the lowest frequency is not real and positive."""
    phase = math.degrees(np.angle(np.asarray(loop_gain)[0]))
    if abs(phase) > DC_PHASE_DEG:
        raise MeasureError(f"loop phase reads {phase:.1f} deg at the lowest frequency; "
                           "the sweep does not start from DC or the feedback is not negative")


def read_loop_gain(voltage_path, current_path):
    voltage = read_table(voltage_path, ["frequency", "va_re", "va_im", "vb_re", "vb_im"])
    current = read_table(current_path, ["frequency", "ip_re", "ip_im"])
    if voltage["frequency"].size != current["frequency"].size or not np.allclose(
            voltage["frequency"], current["frequency"]):
        raise MeasureError(f"{voltage_path} and {current_path} differ in frequency")
    loop_gain = tian_loop_gain(voltage["va_re"] + 1j * voltage["va_im"],
                               voltage["vb_re"] + 1j * voltage["vb_im"],
                               current["ip_re"] + 1j * current["ip_im"])
    return voltage["frequency"], loop_gain


def loop_margin(voltage_path, current_path):
    return phase_margin_deg(*read_loop_gain(voltage_path, current_path))


def bench_loop(folder):
    freq, loop_gain = read_loop_gain(os.path.join(folder, "loop_v.txt"), os.path.join(folder, "loop_i.txt"))
    require_dc_start(loop_gain)
    margin, _ = phase_margin_deg(freq, loop_gain)
    emit("pm_deg", margin)


def gain_margin_db(freq, loop_gain):
    """Smallest gain margin over the crossings of the loop phase through an odd
    multiple of 180 deg, and the frequency of that crossing."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain)
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain is zero inside the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    magnitude_db = 20 * np.log10(np.abs(loop_gain))

    # A crossing where the loop gain is still above one gives a negative
    # margin, so a conditionally stable loop fails.
    turn = np.floor((phase + 180.0) / 360.0)
    worst = None
    for k in np.nonzero(turn[:-1] != turn[1:])[0] + 1:
        level = 360.0 * max(turn[k - 1], turn[k]) - 180.0
        share = (level - phase[k - 1]) / (phase[k] - phase[k - 1])
        x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
        crossing = 10 ** (x0 + share * (x1 - x0))
        margin = -(magnitude_db[k - 1] + share * (magnitude_db[k] - magnitude_db[k - 1]))
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    if worst is None:
        raise MeasureError("loop phase never reaches -180 deg inside the sweep; "
                           "the gain margin cannot be read")
    return worst


def bench_loop_gain(folder):
    freq, loop_gain = read_loop_gain(os.path.join(folder, "loop_v.txt"), os.path.join(folder, "loop_i.txt"))
    require_dc_start(loop_gain)
    margin, _ = gain_margin_db(freq, loop_gain)
    emit("gm_db", margin)


REGLOOP_NODES  = ("sa", "sb", "da", "db")
REGLOOP_CODES  = (1, 127)
REGLOOP_INPUTS = (0, 20)          # uA
REGLOOP_STEP_DEG = 30.0           # phase step allowed around a unity crossing


def bench_regloop(folder):
    rows = []
    for node in REGLOOP_NODES:
        for code in REGLOOP_CODES:
            for current in REGLOOP_INPUTS:
                case = f"{node}_{code}_{current}"
                try:
                    freq, loop_gain = read_loop_gain(os.path.join(folder, f"regloop_v_{case}.txt"),
                                                     os.path.join(folder, f"regloop_i_{case}.txt"))
                    require_dc_start(loop_gain)
                    margin, unity = phase_margin_deg(freq, loop_gain, REGLOOP_STEP_DEG)
                except MeasureError as error:
                    raise MeasureError(f"loop {node.upper()}, code {code}, {current} uA: {error}") from None
                rows.append((margin, unity, node, code, current))

    # every loop reading for the designer, beside the figure
    with open(os.path.join(folder, "regloop_margins.txt"), "w") as handle:
        handle.write("loop code iin_ua pm_deg ugf_mhz\n")
        for margin, unity, node, code, current in sorted(rows):
            handle.write(f"{node.upper():4s} {code:4d} {current:6d} {margin:7.2f} {unity / 1e6:8.4f}\n")
    emit("pm_deg", min(rows)[0])


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

# each reading 2 us after a change, the kind of change and the settled
# value it is held to
SETTLE_STEPS = {
    "to_63":      ("magnitude", "code63"),  "carry_up":   ("magnitude", "code64"),
    "carry_down": ("magnitude", "code63"),  "to_one":     ("magnitude", "code1"),
    "one_full":   ("magnitude", "code127"), "to_zero":    ("magnitude", "code0"),
    "zero_full":  ("magnitude", "code127"), "sign_down":  ("sign", "sign"),
    "sign_up":    ("sign", "code127"),      "input_down": ("input", "input"),
    "input_up":   ("input", "code127"),
}

# signed code and input of each settled value, and of the transient's start
SETTLE_REFERENCES = {
    "code127": (127, 20e-6), "code64": (64, 20e-6), "code63": (63, 20e-6), "code1": (1, 20e-6),
    "code0":   (0, 20e-6),   "sign":   (-127, 20e-6), "input": (127, -20e-6),
}
SETTLE_START = (127, 20e-6)

# A settled value further than this (16 codes at 20 uA) from IIN x code /
# 128 is not the op of its code, as with the full-scale reading at code 0
# that a fallback op gave. Mismatch alone moves one by up to 1.2 uA.
REFERENCE_TOLERANCE_A = 2.5e-6


def read_named(path, header):
    """Lines of 'name value' after a header line, as a dict."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such bench output")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != header:
        raise MeasureError(f"{path}: no '{' '.join(header)}' header")
    values = {}
    for line in lines[1:]:
        try:
            name, value = line[0], float(line[-1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: unparsed line '{' '.join(line)}'") from None
        if len(line) != len(header) or not math.isfinite(value):
            raise MeasureError(f"{path}: unparsed line '{' '.join(line)}'")
        values[name] = value
    return values


def read_references(path):
    """Settled values and their fallback counts, checked against the ideal
    transfer and for ops that left plain Newton iteration."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such bench output")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["reference", "iout", "fallbacks"]:
        raise MeasureError(f"{path}: no 'reference iout fallbacks' header")
    expected = dict(SETTLE_REFERENCES, start=SETTLE_START)
    values = {}
    for line in lines[1:]:
        try:
            name, current, count = line[0], float(line[1]), int(line[2])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: unparsed line '{' '.join(line)}'") from None
        if len(line) != 3 or name not in expected or not math.isfinite(current):
            raise MeasureError(f"{path}: unparsed line '{' '.join(line)}'")
        if count:
            raise MeasureError(f"{path}: the op of {name} fell back from Newton iteration {count} times")
        code, iin = expected[name]
        if abs(current - iin * code / 128.0) > REFERENCE_TOLERANCE_A:
            raise MeasureError(f"{path}: {name} reads {current * 1e6:.3f} uA, not the op of code {code} "
                               f"at {iin * 1e6:g} uA")
        values[name] = current
    missing = sorted(set(expected) - set(values))
    if missing:
        raise MeasureError(f"{path}: no op of {missing}")
    return values


def settle_errors(steps, references):
    """Worst error in LSB of each kind of change against its settled value."""
    missing = sorted(set(SETTLE_STEPS) - set(steps))
    if missing:
        raise MeasureError(f"settle: no reading of {missing}")
    worst = {"magnitude": 0.0, "sign": 0.0, "input": 0.0}
    for step, (kind, target) in SETTLE_STEPS.items():
        worst[kind] = max(worst[kind], abs(steps[step] - references[target]) / LSB_10UA_A)
    return worst


def bench_settle(folder):
    steps = read_named(os.path.join(folder, "settle_steps.txt"), ["step", "iout"])
    references = read_references(os.path.join(folder, "settle_refs.txt"))
    worst = settle_errors(steps, references)
    emit("settle_magnitude_lsb", worst["magnitude"])
    emit("settle_code_lsb", worst["sign"])
    emit("settle_input_lsb", worst["input"])


# ---------------------------------------------------------------------------
# Summing paths
# ---------------------------------------------------------------------------

def copy_gain(source, copy):
    """Gain of a current copy over the test step, first point to last."""
    source = np.asarray(source, dtype=float)
    copy = np.asarray(copy, dtype=float)
    if source.size < 2 or source.size != copy.size:
        raise MeasureError("a copy gain needs two or more matching points")
    step = source[-1] - source[0]
    if abs(step) < 1e-6:
        raise MeasureError(f"test step of {step:.3g} A does not move the source")
    return float((copy[-1] - copy[0]) / step)


def gain_error_pct(gain):
    return (gain - 1.0) * 100.0


def bench_paths(folder):
    # ngspice gives both the PMOS and the NMOS drain currents as positive
    # magnitudes here. IOUT is positive out of the pin, so path A raises it
    # and path B lowers it.
    path_a = read_table(os.path.join(folder, "paths_a.txt"), ["source", "copy", "iout"])
    path_b = read_table(os.path.join(folder, "paths_b.txt"), ["source", "copy", "turned", "iout"])
    emit("path_a_copy_pct", gain_error_pct(copy_gain(path_a["source"], path_a["copy"])))
    emit("path_a_pct", gain_error_pct(copy_gain(path_a["source"], path_a["iout"])))
    emit("path_b_copy_pct", gain_error_pct(copy_gain(path_b["source"], path_b["copy"])))
    emit("path_b_turn_pct", gain_error_pct(copy_gain(path_b["copy"], path_b["turned"])))
    emit("path_b_pct", gain_error_pct(copy_gain(path_b["source"], -path_b["iout"])))

BENCHES = {
    "dc": bench_dc,
    "xfer": bench_xfer,
    "cal": bench_cal,
    "rout": bench_rout,
    "bw": bench_bw,
    "loop": bench_loop,
    "loop_gain": bench_loop_gain,
    "regloop": bench_regloop,
    "supply": bench_supply,
    "newton": bench_newton,
    "settle": bench_settle,
    "paths": bench_paths,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m scripts.measure {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_dir())
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
