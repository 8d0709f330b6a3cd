# ---------------------------------------------------------------------------
# dc_bench.py   Trim search and every-code sweeps of the whole core
# ---------------------------------------------------------------------------
"""The dc bench, run by signoff as a command bench once per corner and
sample.  It simulates the whole core through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in two ngspice runs in $SIGNOFF_DIR:

1. benches/dc_search.sp: offset before trim and the trim search for each
   sign at code 127 and zero input.
2. benches/dc_points.sp: with each sign's trim held, one op at each code of
   CODES, at zero input and at +10 uA.

The other codes are built from the bit weights measured here: in the M-2M
ladder each bit's leg current goes to S or D, and both are held at VS, so
the output at any code is the zero-code output plus the weights of its set
bits, to first order.  With mismatch the difference reaches 1.58 LSB in the
CI run (signoff/pending, dc_superposition), so there the built codes are not
trusted.  The carry codes (31/32, 63/64, 95/96, 126/127) are simulated
directly, and the largest difference between simulated and built output over
the codes that are not single bits is printed as superposition_lsb.  INL,
DNL and the smallest step are taken over the built curve and over the
simulated codes and pairs, whichever is worse.

Why not a DC sweep over every code: the whole core's Newton fails from one
code to the next, and ngspice restarts each point with gmin stepping, about
1.5 s a point, 19 min a run (see doc/failures.md).

Writes dc_{pos,neg}_{zero,in}.txt (built curves) and dc_points.txt
(simulated codes) and prints the figures.  Exits non-zero when a run fails
or its output is missing.
"""

import os
import re
import subprocess
import sys

import numpy as np

from scripts import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEARCH_LINE = re.compile(r"^search sign (\d) trim (\d) (\d) (\d) (\d) (\d) kept (\d+)$")
PRETRIM_LINE = re.compile(r"^search sign (\d) pretrim_ua (\S+)$")


class BenchError(Exception):
    """A run that failed or left no usable output."""


def deck(template, folder, name, params=None):
    """Write a runnable deck: header, leaf netlists and the bench template."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(os.path.join(ROOT, template)) as handle:
        lines = handle.read().replace("$ROOT", ROOT).split("\n")
    if params:
        marks = [index for index, line in enumerate(lines) if line.startswith(".param sign_bit=")]
        if len(marks) != 1:
            raise BenchError(f"{template}: no single '.param sign_bit=' line to set")
        lines[marks[0]] = ".param " + " ".join(f"{key}={value}" for key, value in params.items())
    body = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(body))
    return path


def ngspice(folder, path, log):
    """Run one deck in batch mode; an ngspice error voids the bench."""
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{log}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "simulation(s) aborted" in lower or "no convergence" in lower:
            raise BenchError(f"{log}: {line.strip()}")
    return text


CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 95, 96, 126, 127)
BITS = (1, 2, 4, 8, 16, 32, 64)
PAIRS = ((0, 1), (31, 32), (63, 64), (95, 96), (126, 127))
POINT_LINE = re.compile(r"^point sign (\d) level (\d) code (\d+) iout (\S+)$")


CODE_NODES = re.compile(r"^xcore\.xladder\.(b\d|b\d_n|d\d_n)$")


def nodeset(nodes_path, out_path):
    """Turn an op written with 'print all' into .nodeset lines for the core's
    inner nets, leaving out those that follow the weight code."""
    if not os.path.isfile(nodes_path):
        raise BenchError(f"{nodes_path}: the search wrote no op")
    values = []
    with open(nodes_path) as handle:
        for line in handle:
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            name = match.group(1).lower()
            if "#" in name or not name.startswith("xcore.") or CODE_NODES.match(name):
                continue
            values.append(f"v({name})={float(match.group(2)):.9g}")
    if len(values) < 100:
        raise BenchError(f"{nodes_path}: only {len(values)} nets")
    with open(out_path, "w") as handle:
        for start in range(0, len(values), 6):
            handle.write(".nodeset " + " ".join(values[start:start + 6]) + "\n")


def points_control(trims, sign):
    """Control section of one sign's points deck: sign and trim by
    alterparam and one reset, then code and input by alter, without reset."""
    polarity, t3, t2, t1, t0, _ = trims[sign]
    lines = [".control", "set num_threads=1",
             f"alterparam sign_bit = {sign}", f"alterparam trim_sign = {polarity}",
             f"alterparam trim3 = {t3}", f"alterparam trim2 = {t2}",
             f"alterparam trim1 = {t1}", f"alterparam trim0 = {t0}",
             "alterparam half_step = 0", "alterparam iin = 0", "reset"]
    for level, current in ((0, "0"), (1, "10u")):
        lines.append(f"alter isens dc = {current}")
        for code in CODES:
            lines += [f"alter vcode dc = {code}", "op",
                      "let value = i(vload)",
                      f'echo "point sign {sign} level {level} code {code} iout $&value"']
    lines.append(".endc")
    return "\n".join(lines)


def built_curve(measured):
    """Output at every code from the zero-code output and the bit weights."""
    base = measured[0]
    weights = {bit: measured[bit] - base for bit in BITS}
    return np.array([base + sum(weights[bit] for bit in BITS if code & bit)
                     for code in range(128)])


def linearity(curve, measured):
    """INL, DNL and LSB over the built curve and the simulated codes."""
    inl, dnl, lsb = measure.endpoint_linearity(curve)
    line = lambda code: curve[0] + lsb * code
    for code, value in measured.items():
        inl = max(inl, abs(value - line(code)) / abs(lsb))
    for low, high in PAIRS:
        dnl = max(dnl, abs((measured[high] - measured[low]) / lsb - 1.0))
    return inl, dnl, lsb


def write_table(path, current):
    with open(path, "w") as handle:
        handle.write("code iout\n")
        for code, value in enumerate(current):
            handle.write(f"{code} {value:.12e}\n")


def run(folder):
    text = ngspice(folder, deck("benches/dc_search.sp", folder, "search.sp"), "search.log")
    trims, pretrim = {}, {}
    for line in text.splitlines():
        line = line.strip()
        match = SEARCH_LINE.match(line)
        if match:
            trims[int(match.group(1))] = [int(match.group(k)) for k in range(2, 8)]
        match = PRETRIM_LINE.match(line)
        if match:
            pretrim[int(match.group(1))] = float(match.group(2))
    if sorted(trims) != [0, 1] or sorted(pretrim) != [0, 1]:
        raise BenchError("search.log: the search did not report both signs")

    points = {}
    for sign in (0, 1):
        nodeset(os.path.join(folder, f"nodes_{sign}.txt"), os.path.join(folder, "nodeset.spice"))
        path = deck("benches/dc_points.sp", folder, f"points_{sign}.sp")
        with open(path) as handle:
            body = handle.read()
        if "* @CONTROL@" not in body:
            raise BenchError("benches/dc_points.sp: no control mark")
        with open(path, "w") as handle:
            handle.write(body.replace("* @CONTROL@", points_control(trims, sign)))
        text = ngspice(folder, path, f"points_{sign}.log")
        for line in text.splitlines():
            match = POINT_LINE.match(line.strip())
            if match:
                key = (int(match.group(1)), int(match.group(2)), int(match.group(3)))
                points[key] = float(match.group(4))
    expected = {(sign, level, code) for sign in (0, 1) for level in (0, 1) for code in CODES}
    if set(points) != expected:
        raise BenchError(f"points.log: {len(expected - set(points))} of {len(expected)} points missing")
    with open(os.path.join(folder, "dc_points.txt"), "w") as handle:
        handle.write("sign level code iout\n")
        for key in sorted(points):
            handle.write(f"{key[0]} {key[1]} {key[2]} {points[key]:.12e}\n")

    curves, worst_inl, worst_dnl, lsbs, worst_fit = {}, 0.0, 0.0, [], 0.0
    for sign, label in ((0, "pos"), (1, "neg")):
        for level, name in ((0, "zero"), (1, "in")):
            measured = {code: points[sign, level, code] for code in CODES}
            curve = built_curve(measured)
            curves[label, name] = (curve, measured)
            write_table(os.path.join(folder, f"dc_{label}_{name}.txt"), curve)
        curve, measured = curves[label, "in"]
        inl, dnl, lsb = linearity(curve, measured)
        worst_inl, worst_dnl = max(worst_inl, inl), max(worst_dnl, dnl)
        lsbs.append(abs(lsb))
        for name in ("zero", "in"):
            built, simulated = curves[label, name]
            for code, value in simulated.items():
                worst_fit = max(worst_fit, abs(value - built[code]) / abs(lsb))

    lsb = float(np.mean(lsbs))
    # signed codes -127..-1, 0, +1..+127 at +10 uA, built, then the simulated pairs
    signed = np.concatenate([curves["neg", "in"][0][:0:-1], curves["pos", "in"][0]])
    step = measure.min_step_lsb(signed, lsb)
    for label in ("pos", "neg"):
        measured = curves[label, "in"][1]
        direction = 1.0 if label == "pos" else -1.0
        for low, high in PAIRS:
            step = min(step, direction * (measured[high] - measured[low]) / lsb)
    zero_all = [curves[label, "zero"][0] for label in ("pos", "neg")]
    zero_sim = [value for (sign, level, code), value in points.items() if level == 0]
    offset_127 = max(abs(points[0, 0, 127]), abs(points[1, 0, 127]))
    offset_max = max(float(np.max(np.abs(np.concatenate(zero_all)))),
                     max(abs(value) for value in zero_sim))

    measure.emit("offset_pretrim_ua", max(pretrim.values()))
    measure.emit("inl_lsb", worst_inl)
    measure.emit("dnl_lsb", worst_dnl)
    measure.emit("min_step_lsb", step)
    measure.emit("offset_127_ua", offset_127 * 1e6)
    measure.emit("offset_max_ua", offset_max * 1e6)
    measure.emit("superposition_lsb", worst_fit)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("dc_bench: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        run(folder)
    except (BenchError, measure.MeasureError) as error:
        print(f"dc_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
