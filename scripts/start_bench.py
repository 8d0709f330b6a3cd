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
(doc/failures.md).  Prints the figures through measure.main.
"""

import os
import sys

from scripts import dc_bench, measure

# states of each bench: sign bit and sensor current
STATES = {
    "rout": [(0, "20u"), (0, "-20u"), (1, "20u"), (1, "-20u")],
    "xfer": [(0, "0"), (1, "0")],
    "settle": [(0, "20u"), (1, "20u"), (0, "-20u")],
    "paths": [(0, "0")],
}
DECKS = {"rout": "benches/rout.sp", "xfer": "benches/xfer.sp", "settle": "benches/settle.sp",
         "paths": "benches/paths.sp"}
CONTROL_START = ".control"
STATE_MARK = "* @STATE@"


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
