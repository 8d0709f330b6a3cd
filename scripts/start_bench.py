# ---------------------------------------------------------------------------
# start_bench.py   Whole-core sweeps started from nodesets
# ---------------------------------------------------------------------------
"""The xfer, rout, settle and paths benches, run by signoff as command benches once per
corner, sample and variant.  Each bench deck holds the circuit and the
control of one state (sign and input); this script runs it once per state:

1. a start run with the deck's control replaced by cold operating points,
   one per state, each written whole with 'print all';
2. one sweep run per state, from a nodeset made of that state's op and
   with the state set at the deck's '* @STATE@' mark.

A .dc whose first point needs gmin stepping falls back to it at every
later point too, while one started from a nodeset runs point to point
(doc/failures.md).  The settle bench then runs one op per settled value,
each from a nodeset taken from its own transient at the end of that
value's hold.  Prints the figures through measure.main.
"""

import os
import re
import sys

import numpy as np

from scripts import dc_bench, measure

# states of each bench: sign bit and sensor current
STATES = {
    "rout": [(0, "20u"), (0, "-20u"), (1, "20u"), (1, "-20u")],
    "xfer": [(0, "0"), (1, "0")],
    "settle": [(0, "20u")],
    "paths": [(0, "0")],
}
DECKS = {"rout": "benches/rout.sp", "xfer": "benches/xfer.sp", "settle": "benches/settle.sp",
         "paths": "benches/paths.sp"}
CONTROL_START = ".control"
STATE_MARK = "* @STATE@"

# end of each settled value's hold in the settle transient
SETTLE_HOLD_ENDS = {
    "code127": 47.9e-6, "code64": 23.9e-6, "code63": 15.9e-6, "code1": 39.9e-6,
    "code0":   55.9e-6, "sign":   71.9e-6, "input":  87.9e-6,
}
SETTLE_RAW = "settle_tran.raw"

# bench drives, which take no nodeset
DRIVEN_NODES = re.compile(r"^(code|vdd|nload|low_drive|sgn|cal|clk|hs|ts|t\d|d\d|[a-z0-9]+_raw|"
                          r"[a-z0-9]+_drive)$")
FALLBACK_NOTES = ("starting dynamic gmin stepping", "starting true gmin stepping",
                  "starting source stepping", "transient op started")
TRANSIENT_OP_NOTE = "transient op started"


def state_lines(sign, current, high):
    """Control lines that put the bench at one state."""
    return [f"set sign = {sign}", f"set input = {current}",
            f"alter vsgn dc = {high * sign:g}", f"alter isens dc = {current}"]


def split_deck(text, template):
    """Circuit and control of a bench deck, each checked for its marks."""
    if text.count(CONTROL_START) != 1 or text.count(STATE_MARK) != 1:
        raise dc_bench.BenchError(f"{template}: no single .control and '{STATE_MARK}' mark")
    head, control = text.split(CONTROL_START)
    return head, CONTROL_START + control


def set_params(text, template, params):
    """Replace the deck's own '.param NAME=...' lines by the run's values."""
    lines = text.split("\n")
    for name, value in params.items():
        marks = [index for index, line in enumerate(lines) if line.startswith(f".param {name}=")]
        if len(marks) != 1:
            raise dc_bench.BenchError(f"{template}: no single '.param {name}=' line to set")
        lines[marks[0]] = f".param {name}={value}"
    return "\n".join(lines)


def start_control(states, high):
    lines = [".control", "set num_threads=1"]
    for index, (sign, current) in enumerate(states):
        lines += state_lines(sign, current, high)[2:]
        lines += ["op", f"print all > nodes_{index}.txt"]
    return "\n".join(lines + [".endc", ".end"])


def read_raw(path):
    """Names and values of the first plot of an ngspice binary raw file."""
    if not os.path.isfile(path):
        raise dc_bench.BenchError(f"{path}: no raw file")
    with open(path, "rb") as handle:
        data = handle.read()
    start = data.find(b"Title:")
    mark = data.find(b"Binary:\n", start)
    if start != 0 or mark < 0:
        raise dc_bench.BenchError(f"{path}: not a binary raw file")
    lines = data[start:mark].decode("ascii", "replace").split("\n")
    counts = {}
    for line in lines:
        for key in ("No. Variables:", "No. Points:"):
            if line.startswith(key):
                counts[key] = int(line[len(key):])
        if line.startswith("Flags:") and "complex" in line:
            raise dc_bench.BenchError(f"{path}: complex data")
    if len(counts) != 2 or "Variables:" not in lines:
        raise dc_bench.BenchError(f"{path}: no variable or point count")
    first = lines.index("Variables:") + 1
    names = [line.split()[1].lower() for line in lines[first:first + counts["No. Variables:"]]]
    size = counts["No. Variables:"] * counts["No. Points:"]
    body = data[mark + len(b"Binary:\n"):]
    if len(names) != counts["No. Variables:"] or len(body) < 8 * size:
        raise dc_bench.BenchError(f"{path}: truncated")
    values = np.frombuffer(body[:8 * size], dtype="<f8").reshape(counts["No. Points:"], len(names))
    return names, values


def state_at(names, values, time):
    """Every node voltage of a transient at one time, by name."""
    if "time" not in names:
        raise dc_bench.BenchError("the raw file has no time")
    times = values[:, names.index("time")]
    if not times[0] <= time <= times[-1]:
        raise dc_bench.BenchError(f"{time:g} s lies outside the transient")
    state = {}
    for column, name in enumerate(names):
        match = re.match(r"^v\((.+)\)$", name)
        if match and "#" not in name and not DRIVEN_NODES.match(match.group(1)):
            state[match.group(1)] = float(np.interp(time, times, values[:, column]))
    return state


def write_nodeset(state, path):
    if len(state) < 100:
        raise dc_bench.BenchError(f"{path}: only {len(state)} nets")
    values = [f"v({name})={value:.9g}" for name, value in state.items()]
    with open(path, "w") as handle:
        for start in range(0, len(values), 6):
            handle.write(".nodeset " + " ".join(values[start:start + 6]) + "\n")


def fallbacks(text, notes=FALLBACK_NOTES):
    """Ops in a log that fell back from plain Newton iteration."""
    lower = text.lower()
    return sum(lower.count(note) for note in notes)


def reference_lines(name, high):
    code, current = measure.SETTLE_REFERENCES[name]
    sign = 1 if code < 0 else 0
    return (["set state = 1", f"set reference = {name}", f"alter vcode dc = {abs(code)}"]
            + state_lines(sign, f"{current * 1e6:g}u", high))


def settle_references(folder, head, control, high):
    """One op per settled value, each from the transient's state at the end
    of that value's hold, written with its fallbacks to settle_refs.txt."""
    names, values = read_raw(os.path.join(folder, SETTLE_RAW))

    # The transient's own op may end in gmin stepping, which converges. A
    # transient op instead would hand over a 10 us ramp that has not settled.
    with open(os.path.join(folder, "settle_0.log")) as handle:
        count = fallbacks(handle.read(), (TRANSIENT_OP_NOTE,))
    rows = [("start", values[0, names.index("i(vload)")], count)]

    for name, time in SETTLE_HOLD_ENDS.items():
        write_nodeset(state_at(names, values, time), os.path.join(folder, f"nodeset_{name}.spice"))
        body = (head + f".include nodeset_{name}.spice\n"
                + control.replace(STATE_MARK, "\n".join(reference_lines(name, high))))
        with open(os.path.join(folder, f"settle_{name}.sp"), "w") as handle:
            handle.write(body)
        text = dc_bench.ngspice(folder, os.path.join(folder, f"settle_{name}.sp"), f"settle_{name}.log")
        table = measure.read_named(os.path.join(folder, f"settle_ref_{name}.txt"), ["reference", "iout"])
        if list(table) != [name]:
            raise dc_bench.BenchError(f"settle_ref_{name}.txt: not the op of {name}")
        rows.append((name, table[name], fallbacks(text)))
    with open(os.path.join(folder, "settle_refs.txt"), "w") as handle:
        handle.write("reference iout fallbacks\n")
        for name, current, count in rows:
            handle.write(f"{name} {current:.12e} {count}\n")


def run(folder, bench):
    template = DECKS[bench]
    high = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not high > 0:
        raise dc_bench.BenchError("SIGNOFF_VDD is not a supply voltage")
    params = {name[len("SIGNOFF_"):].lower(): value for name, value in os.environ.items()
              if name == "SIGNOFF_VOUT"}

    path = dc_bench.deck(template, folder, f"{bench}_start.sp")
    with open(path) as handle:
        head, control = split_deck(set_params(handle.read(), template, params), template)
    states = STATES[bench]
    with open(path, "w") as handle:
        handle.write(head + start_control(states, high) + "\n")
    dc_bench.ngspice(folder, path, f"{bench}_start.log")

    for index, (sign, current) in enumerate(states):
        name = f"{bench}_{index}"
        dc_bench.nodeset(os.path.join(folder, f"nodes_{index}.txt"),
                         os.path.join(folder, f"nodeset_{index}.spice"))
        body = (head + f".include nodeset_{index}.spice\n"
                + control.replace(STATE_MARK, "\n".join([f"set state = {index}"]
                                                         + state_lines(sign, current, high))))
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(body)
        dc_bench.ngspice(folder, os.path.join(folder, f"{name}.sp"), f"{name}.log")

    if bench == "settle":
        settle_references(folder, head, control, high)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in DECKS:
        print(f"start_bench: name one bench of {', '.join(sorted(DECKS))}", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("start_bench: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        run(folder, argv[0])
    except dc_bench.BenchError as error:
        print(f"start_bench: {error}", file=sys.stderr)
        return 1
    return measure.main([argv[0]])


if __name__ == "__main__":
    sys.exit(main())
