# ---------------------------------------------------------------------------
# dc_bench.py   Trim search and every-code sweeps of the whole core
# ---------------------------------------------------------------------------
"""The dc bench, run by signoff as a command bench once per corner and
sample.  It simulates the whole core through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in ngspice runs in $SIGNOFF_DIR:

1. benches/dc_start.sp: cold operating points at code 127 and zero input,
   one for each sign, trim cleared, written out whole.
2. benches/dc_sweep.sp at zero input, once per sign: the offset before trim
   and the trim search at code 127, then every magnitude code from 127 down
   with the kept trim.
3. benches/dc_start.sp again: cold operating points at code 127 and +10 uA
   with each sign's kept trim.
4. benches/dc_sweep.sp at +10 uA, once per sign: every magnitude code from
   127 down with that sign's kept trim.

Every code is simulated.  Each run starts its ops and its sweep from a
nodeset made of the matching solution of the first run, leaving out the
nets that follow the code, the sign and the trim.  Started cold instead,
every point of the whole core falls back to gmin stepping
(doc/failures.md).

Writes dc_{pos,neg}_{zero,in}.txt and prints the figures through
measure.bench_dc.  Exits non-zero when a run fails or its output is
missing.
"""

import os
import re
import subprocess
import sys

import numpy as np

from scripts import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEARCH_LINE = re.compile(r"^search trim (\d) (\d) (\d) (\d) (\d) kept (\d+)$")
PRETRIM_LINE = re.compile(r"^search pretrim_ua (\S+)$")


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


# nets that follow the code, the sign or the trim, and the bench's drives
MOVING_NODES = re.compile(r"^(code|d\d|sgn|ts|t\d|hs|[a-z0-9]+_drive|"
                          r"xcore\.xladder\.(b\d|b\d_n|d\d_n)|"
                          r"xcore\.xladder\.xsw\.(sgn_n|sgn_b|cas0|cas1)|"
                          r"xcore\.xtrim\..*)$")
SWEEP_LINE = re.compile(r"^(\S+) (\S+)$")


def nodeset(nodes_path, out_path):
    """Turn an op written with 'print all' into .nodeset lines for the core's
    nets, leaving out those that follow the code, the sign or the trim."""
    if not os.path.isfile(nodes_path):
        raise BenchError(f"{nodes_path}: the search wrote no op")
    values = []
    with open(nodes_path) as handle:
        for line in handle:
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            name = match.group(1).lower()
            if "#" in name or name.startswith("m.") or MOVING_NODES.match(name):
                continue
            values.append(f"v({name})={float(match.group(2)):.9g}")
    if len(values) < 100:
        raise BenchError(f"{nodes_path}: only {len(values)} nets")
    with open(out_path, "w") as handle:
        for start in range(0, len(values), 6):
            handle.write(".nodeset " + " ".join(values[start:start + 6]) + "\n")


def search_control():
    """Trim search at code 127 and zero input, as the logic runs it."""
    return """let high = v(vdd)
set high = "$&high"
let before = i(vload)
let pretrim = abs(before) * 1e6
echo "search pretrim_ua $&pretrim"
let polarity = before gt 0
set polarity = "$&polarity"
let level = $polarity * $high
set level = "$&level"
alter vts dc = $level
alter vhs dc = $high
set kept = 0
set t3 = 0
set t2 = 0
set t1 = 0
set t0 = 0
foreach bit 3 2 1 0
  alter vt{$bit} dc = $high
  op
  let now = i(vload) gt 0
  set now = "$&now"
  if $now eq $polarity
    let sum = $kept + 2^$bit
    set kept = "$&sum"
    set t{$bit} = 1
  else
    alter vt{$bit} dc = 0
  end
end
alter vhs dc = 0
echo "search trim $polarity $t3 $t2 $t1 $t0 kept $kept"
"""


def supply():
    """The corner's supply voltage, which signoff gives the command."""
    try:
        return float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        raise BenchError("SIGNOFF_VDD is not a supply voltage") from None


def trim_alters(trim):
    polarity, t3, t2, t1, t0 = trim
    return [f"alter {source} dc = {'$high' if bit else 0}"
            for source, bit in (("vts", polarity), ("vt3", t3), ("vt2", t2), ("vt1", t1), ("vt0", t0))]


def start_control(level, trims):
    """Control section of one start run: a cold op of each sign at one input
    and trim, written to nodes_SIGN_LEVEL.txt."""
    lines = [".control", "set num_threads=1", "op", "let high = v(vdd)", 'set high = "$&high"',
             f"alter isens dc = {'10u' if level else 0}"]
    for sign in (0, 1):
        lines.append(f"alter vsgn dc = {'$high' if sign else 0}")
        lines += trim_alters(trims[sign])
        lines += ["op", f"print all > nodes_{sign}_{level}.txt"]
    lines.append(".endc")
    return "\n".join(lines)


def sweep_control(trim=None, high=None):
    """Control section of one sweep run: the search, or the held trim, then
    every code from 127 down, written to sweep.txt.  A held trim is set
    before any op, because an op at the cleared trim does not converge from
    the held trim's nodeset, and a sweep after one that needed gmin
    stepping falls back at every point."""
    lines = [".control", "set num_threads=1", "save i(vload) v(vdd)"]
    if trim is None:
        lines += ["op", search_control()]
    else:
        if not high or not high > 0:
            raise BenchError("a held trim needs the supply voltage")
        lines += [f'set high = "{high:g}"'] + trim_alters(trim)
    lines += ["dc vcode 127 0 -1", "let iout = i(vload)", 'echo "code iout" > sweep.txt',
              "let index = 0", "while index lt length(iout)", "  let code = 127 - index",
              "  let value = iout[index]", '  echo "$&code $&value" >> sweep.txt',
              "  let index = index + 1", "end", ".endc"]
    return "\n".join(lines)


def read_sweep(path):
    """Output at codes 0..127 from one sweep table of dc_sweep.sp."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: the sweep wrote no table")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != "code iout":
        raise BenchError(f"{path}: no 'code iout' header")
    current = {}
    for line in lines[1:]:
        match = SWEEP_LINE.match(line)
        try:
            code, value = float(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise BenchError(f"{path}: unparsed line '{line}'") from None
        if code != round(code):
            raise BenchError(f"{path}: code {code} is not a whole number")
        current[round(code)] = value
    if sorted(current) != list(range(128)):
        raise BenchError(f"{path}: {len(current)} codes, not 0..127")
    return np.array([current[code] for code in range(128)])


def write_table(path, current):
    with open(path, "w") as handle:
        handle.write("code iout\n")
        for code, value in enumerate(current):
            handle.write(f"{code} {value:.12e}\n")


def sweep(folder, sign, level, trim=None):
    """One dc_sweep.sp run from its own nodeset; returns its log and table."""
    name = f"{sign}_{level}"
    nodeset(os.path.join(folder, f"nodes_{name}.txt"), os.path.join(folder, f"nodeset_{name}.spice"))
    path = deck("benches/dc_sweep.sp", folder, f"sweep_{name}.sp",
                {"sign_bit": sign, "input": "10u" if level else 0})
    with open(path) as handle:
        body = handle.read()
    if body.count(".include nodeset.spice") != 1 or body.count("* @CONTROL@") != 1:
        raise BenchError("benches/dc_sweep.sp: no single nodeset include or control mark")
    body = body.replace(".include nodeset.spice", f".include nodeset_{name}.spice")
    with open(path, "w") as handle:
        handle.write(body.replace("* @CONTROL@", sweep_control(trim, supply())))
    text = ngspice(folder, path, f"sweep_{name}.log")
    table = os.path.join(folder, f"sweep_{name}.txt")
    os.replace(os.path.join(folder, "sweep.txt"), table)
    return text, read_sweep(table)


def start(folder, level, trims):
    """One dc_start.sp run: cold ops of both signs at one input."""
    path = deck("benches/dc_start.sp", folder, f"start_{level}.sp")
    with open(path) as handle:
        body = handle.read()
    if body.count("* @CONTROL@") != 1:
        raise BenchError("benches/dc_start.sp: no single control mark")
    with open(path, "w") as handle:
        handle.write(body.replace("* @CONTROL@", start_control(level, trims)))
    ngspice(folder, path, f"start_{level}.log")


def run(folder):
    start(folder, 0, {0: [0] * 5, 1: [0] * 5})

    pretrim, trims, zeros, fallbacks = [], {}, {}, 0
    for sign in (0, 1):
        text, zeros[sign] = sweep(folder, sign, 0)
        searches = [SEARCH_LINE.match(line.strip()) for line in text.splitlines()]
        before = [PRETRIM_LINE.match(line.strip()) for line in text.splitlines()]
        searches = [match for match in searches if match]
        before = [match for match in before if match]
        if len(searches) != 1 or len(before) != 1:
            raise BenchError(f"sweep_{sign}_0.log: the search did not report once")
        pretrim.append(float(before[0].group(1)))
        trims[sign] = [int(searches[0].group(k)) for k in range(1, 6)]
        fallbacks += text.lower().count("starting dynamic gmin stepping")

    start(folder, 1, trims)
    for sign, label in ((0, "pos"), (1, "neg")):
        text, loaded = sweep(folder, sign, 1, trims[sign])
        fallbacks += text.lower().count("starting dynamic gmin stepping")
        write_table(os.path.join(folder, f"dc_{label}_zero.txt"), zeros[sign])
        write_table(os.path.join(folder, f"dc_{label}_in.txt"), loaded)

    if fallbacks:
        print(f"dc_bench: note: {fallbacks} ops or points fell back to gmin stepping", file=sys.stderr)
    measure.emit("offset_pretrim_ua", max(pretrim))
    measure.bench_dc(folder)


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
