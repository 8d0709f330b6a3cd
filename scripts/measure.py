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


def phase_margin_deg(freq, loop_gain):
    """Smallest phase margin over the unity-gain crossings of a negative-feedback
    loop, and the frequency of that crossing."""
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
    table = read_table(os.path.join(folder, "xfer.txt"), ["code", "iin", "iout", "izero"])
    emit("error_pct_fs", transfer_error_pct(table["iin"], table["code"], table["iout"], table["izero"]))


def worst_in_band(values, low, high):
    """The value nearest to, or farthest past, either edge of low..high."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to compare with the band")
    margin = np.minimum(values - low, high - values)
    return float(values[np.argmin(margin)])


def bench_cal(folder):
    table = read_table(os.path.join(folder, "cal_points.txt"), ["code", "iin", "iout"])
    emit("error_pct_fs", transfer_error_pct(table["iin"], table["code"], table["iout"]))

    # the startup row bounds each side from 1 to 4 uA
    quiescent = read_table(os.path.join(folder, "cal_iq.txt"), ["iq_n", "iq_p"])
    sides = np.concatenate([quiescent["iq_n"], quiescent["iq_p"]])
    emit("iq_ua", worst_in_band(sides * 1e6, 1.0, 4.0))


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


REGLOOP_NODES  = ("sa", "sb", "da", "db")
REGLOOP_CODES  = (1, 127)
REGLOOP_INPUTS = (0, 20)          # uA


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
                    margin, unity = phase_margin_deg(freq, loop_gain)
                except MeasureError as error:
                    raise MeasureError(f"loop {node.upper()}, code {code}, {current} uA: {error}") from None
                rows.append((margin, unity, node, code, current))

    # every loop reading for the designer, beside the figure
    with open(os.path.join(folder, "regloop_margins.txt"), "w") as handle:
        handle.write("loop code iin_ua pm_deg ugf_mhz\n")
        for margin, unity, node, code, current in sorted(rows):
            handle.write(f"{node.upper():4s} {code:4d} {current:6d} {margin:7.2f} {unity / 1e6:8.4f}\n")
    emit("pm_deg", min(rows)[0])


BENCHES = {
    "dc": bench_dc,
    "xfer": bench_xfer,
    "cal": bench_cal,
    "rout": bench_rout,
    "bw": bench_bw,
    "loop": bench_loop,
    "regloop": bench_regloop,
    "supply": bench_supply,
    "newton": bench_newton,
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
