# ---------------------------------------------------------------------------
# run_times.py   Runs and run time of each bench in a signoff run
# ---------------------------------------------------------------------------
"""python3 -m scripts.run_times FOLDER

Lists, for every bench under FOLDER/spec (the run folders that signoff
leaves), the number of runs and the sum of their run times.  A run's time is
taken from its folder: from the netlist that signoff writes first to the
newest file in it.  Every run is one single-threaded ngspice, so with no more
runs than cores at a time the sum is the bench's CPU time."""

import os
import sys


class RunTimeError(Exception):
    """A run folder that cannot give its time."""


def run_seconds(folder):
    first = os.path.join(folder, "cells.spice")
    if not os.path.isfile(first):
        raise RunTimeError(f"{folder}: no cells.spice, so no start time")
    names = [os.path.join(folder, name) for name in os.listdir(folder)]
    newest = max(os.path.getmtime(name) for name in names if os.path.isfile(name))
    return newest - os.path.getmtime(first)


def bench_times(spec):
    if not os.path.isdir(spec):
        raise RunTimeError(f"{spec}: no such folder")
    table = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, name) for name in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, name))]
        if runs:
            table[bench] = (len(runs), sum(run_seconds(run) for run in runs))
    if not table:
        raise RunTimeError(f"{spec}: no bench folders")
    return table


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        table = bench_times(os.path.join(argv[0], "spec"))
    except (OSError, RunTimeError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':<10} {'runs':>5} {'minutes':>8}")
    for bench, (count, seconds) in table.items():
        print(f"{bench:<10} {count:>5} {seconds / 60:>8.1f}")
        total += seconds
    print(f"{'total':<10} {sum(count for count, _ in table.values()):>5} {total / 60:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
