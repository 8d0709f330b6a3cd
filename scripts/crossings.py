# ---------------------------------------------------------------------------
# crossings.py   Crossing runs judged against their rows
# ---------------------------------------------------------------------------
"""python3 -m scripts.crossings CONFIG DOC RUN [RUN ...] [--readings FILE]

Reads the figures that signoff sim left in RUN/spec/values.csv for each run
folder, judges every one against the row of CONFIG that holds it, and writes
DOC with the misses first.  RUN.cpu holds the user and system seconds of the
call that made RUN.  Exits non-zero when a run gave no figure for a row."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib

from scripts.run_times import RunTimeError, bench_times

HEADER = ["row", "where", "value", "unit", "netlist"]
GENERATOR = "scripts/crossings.py"


class CrossingsError(Exception):
    """A configuration, report or time file that is missing or garbled."""


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_config(path, seen=None):
    """Corners and rows of a configuration and of every file it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return {}, {}
    seen.add(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None

    corners, rows = {}, {}
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(other, seen)
        corners.update(more_corners)
        rows.update(more_rows)
    for corner in config.get("corner", []):
        corners.setdefault(corner["name"], corner)
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return corners, rows


def held_at(row, corner):
    """A row with its own corner list holds only there; sampled rows are left out."""
    if row.get("samples"):
        return False
    return corner in row.get("corners", [corner])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def judge(row, value):
    """met, missed or printed; a lone max met only by a negative figure misses."""
    if row.get("stretch"):
        return "printed"
    low, high = row.get("min"), row.get("max")
    if not math.isfinite(value):
        return "missed"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    if high is not None and low is None and value < 0:
        return "missed"
    return "met"


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def corner_of(name, corners):
    """The corner that a run folder or a where field starts with."""
    known = sorted(corners, key=len, reverse=True)
    for corner in known:
        if name == corner or name.startswith(corner + "_") or name.startswith(corner + " "):
            return corner
    return None


def read_values(run, corners):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise CrossingsError(f"{path}: no report")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise CrossingsError(f"{path}: header is not {','.join(HEADER)}")
    if len(lines) < 2:
        raise CrossingsError(f"{path}: no figures")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise CrossingsError(f"{path}, line {number}: {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise CrossingsError(f"{path}, line {number}: value {text!r} is not a number") from None
        corner = corner_of(where, corners)
        if corner is None:
            raise CrossingsError(f"{path}, line {number}: {where!r} names no known corner")
        condition = where[len(corner):].strip()
        values.append({"row": name, "corner": corner, "condition": condition,
                       "value": value, "unit": unit, "netlist": netlist})
    return values


def runs_made(run, corners):
    """The benches of a run folder and the corners each was run at."""
    spec = os.path.join(run, "spec")
    made = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for folder in sorted(os.listdir(path)):
            corner = corner_of(folder, corners)
            if corner is None:
                raise CrossingsError(f"{path}/{folder}: names no known corner")
            made.setdefault(bench, set()).add(corner)
    return made


def read_cpu(run):
    path = run.rstrip("/") + ".cpu"
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError:
        raise CrossingsError(f"{path}: no CPU time") from None
    # time writes an exit status line first when the call failed.
    try:
        if len(fields) < 2:
            raise ValueError
        user, system = (float(field) for field in fields[-2:])
    except ValueError:
        raise CrossingsError(f"{path}: no user and system seconds in {fields}") from None
    return user + system


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def collect(config, runs):
    """Every figure at every crossing against its row, and the runs' times."""
    corners, rows = load_config(config)
    order = list(corners)
    entries, times, calls, left_out, plan = [], {}, [], set(), {}

    for run in runs:
        values = read_values(run, corners)
        made = runs_made(run, corners)
        for bench, ran_at in made.items():
            plan.setdefault(bench, set()).update(ran_at)
        try:
            table = bench_times(os.path.join(run, "spec"))
        except RunTimeError as error:
            raise CrossingsError(str(error)) from None
        times.update(table)
        calls.append((os.path.basename(run.rstrip("/")), sum(count for count, _ in table.values()),
                      read_cpu(run)))

        found = set()
        for item in values:
            row = rows.get(item["row"])
            if row is None:
                raise CrossingsError(f"{run}: row {item['row']} is not in {config}")
            if not held_at(row, item["corner"]):
                left_out.add(item["row"])
                continue
            found.add((item["row"], item["corner"]))
            entries.append(item | {"figure": row["figure"], "limit": limit_text(row),
                                   "status": judge(row, item["value"])})

        # A row that a run should have fed but did not is a check that failed.
        for bench, ran_at in made.items():
            for name, row in rows.items():
                if not row["figure"].startswith(bench + "."):
                    continue
                for corner in ran_at:
                    if held_at(row, corner) and (name, corner) not in found:
                        entries.append({"row": name, "corner": corner, "condition": "",
                                        "value": math.nan, "unit": row.get("unit", ""),
                                        "netlist": "", "figure": row["figure"],
                                        "limit": limit_text(row), "status": "no figure"})

    rank = {"no figure": 0, "missed": 1, "printed": 2, "met": 3}
    row_order = {name: index for index, name in enumerate(rows)}
    entries.sort(key=lambda item: (rank[item["status"]], order.index(item["corner"]),
                                   row_order[item["row"]], item["condition"]))
    plan = {bench: sorted(ran_at, key=order.index) for bench, ran_at in plan.items()}
    return corners, entries, plan, times, calls, sorted(left_out)


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def figure_text(value):
    return "none" if math.isnan(value) else f"{value:.4g}"


def load_readings(path):
    if path is None:
        return {}
    try:
        with open(path, "rb") as handle:
            readings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    return readings


def write_doc(path, corners, entries, plan, times, calls, left_out, commit, command,
              readings=None):
    readings = readings or {}
    reasons, causes = readings.get("crossing", {}), readings.get("miss", {})
    bench_notes = readings.get("bench", {})
    crossing_names = sorted({item["corner"] for item in entries}, key=list(corners).index)
    misses = [item for item in entries if item["status"] in ("missed", "no figure")]
    lines = [
        "# Ampladd at the crossings of its ranges",
        "",
        f"Generated by {GENERATOR} from the runs of `{command}` at commit {commit};",
        "edit the configuration, the readings or the generator, not this file.",
        "",
        "The specification's ranges are a supply of 1.62 to 1.98 V, -40 to 125 C,",
        "process ss, tt and ff, and poly resistors and MIM capacitors that move",
        "with process. The signed-off corners pair slow devices with 1.62 V and",
        "high passives, and fast devices with 1.98 V and low passives. Each block's",
        "shortest bench is run here at the crossings that those corners leave out.",
        "Every figure is from the schematic, without mismatch (samples 0, seed 1),",
        "one ngspice thread a run.",
        "",
        "## 1. Crossings",
        "",
        "The crossings are defined in crossings/ampladd_crossings.toml, which",
        "includes signoff/ampladd.toml for its benches and rows.",
        "",
        "| Crossing | Process | VDD (V) | Temp (C) | Passives | Reason |",
        "|---|---|---|---|---|---|",
    ]
    for name in crossing_names:
        corner = corners[name]
        passives = corner.get("res", "nominal")
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} "
                     f"| {passives} | {reasons.get(name, '')} |")

    lines += ["", "Each bench was run at the crossings below.", "",
              "| Bench | Crossings | Choice |", "|---|---|---|"]
    for bench, ran_at in sorted(plan.items()):
        choice = bench_notes.get(bench, "every crossing" if len(ran_at) == len(crossing_names) else "")
        lines.append(f"| {bench} | {', '.join(ran_at)} | {choice} |")

    lines += ["", "## 2. Misses", ""]
    if readings.get("summary"):
        lines += [readings["summary"].strip(), ""]
    if misses:
        lines += ["The misses are listed below, and the reading of each cause follows.", "",
                  "| Crossing | Condition | Row | Figure | Value | Limit |",
                  "|---|---|---|---|---|---|"]
        for item in misses:
            lines.append(f"| {item['corner']} | {item['condition']} | {item['row']} | {item['figure']} "
                         f"| {figure_text(item['value'])} {item['unit']} | {item['limit']} |")
        lines += ["", "### 2.1 Causes", ""]
        read = []
        for item in misses:
            for key in (item["row"], f"{item['row']}.{item['corner']}"):
                if key not in read and (key in causes or key == item["row"]):
                    read.append(key)
        for key in read:
            row, _, corner = key.partition(".")
            title = f"{row} at {corner}" if corner else row
            lines += [f"- {title}: {causes.get(key, 'not read yet')}", ""]
        lines.pop()
    else:
        lines.append("Every figure meets its row at every crossing.")

    lines += ["", "## 3. Figures", "",
              "The table below gives every figure at every crossing against the row that",
              "holds it, the misses first.", "",
              "| Status | Crossing | Condition | Figure | Value | Unit | Row | Limit |",
              "|---|---|---|---|---|---|---|---|"]
    for item in entries:
        lines.append(f"| {item['status']} | {item['corner']} | {item['condition']} | {item['figure']} "
                     f"| {figure_text(item['value'])} | {item['unit']} | {item['row']} | {item['limit']} |")
    if left_out:
        lines += ["", "Rows that name their own corners (the typical limits) are not held at",
                  f"the crossings and are left out: {', '.join(left_out)}."]

    lines += ["", "## 4. Runs", "",
              "The runs of each bench and the sum of their run times from the run",
              "folders are listed below. Every run is one single-threaded ngspice and",
              "at most two ran at a time, so a bench's minutes are close to its CPU time.", "",
              "| Bench | Runs | Minutes |", "|---|---|---|"]
    for bench, (count, seconds) in sorted(times.items()):
        lines.append(f"| {bench} | {count} | {seconds / 60:.1f} |")
    lines.append(f"| total | {sum(count for count, _ in times.values())} "
                 f"| {sum(seconds for _, seconds in times.values()) / 60:.1f} |")
    lines += ["", "Each call of signoff sim used the CPU time below (user and system, with",
              "its ngspice processes).", "",
              "| Call | Runs | CPU minutes |", "|---|---|---|"]
    for name, count, seconds in calls:
        lines.append(f"| {name} | {count} | {seconds / 60:.1f} |")
    lines.append(f"| total | {sum(count for _, count, _ in calls)} "
                 f"| {sum(seconds for _, _, seconds in calls) / 60:.1f} |")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return misses


def git_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingsError(f"git rev-parse: {result.stderr.strip()}")
    return result.stdout.strip()


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m scripts.crossings")
    parser.add_argument("config")
    parser.add_argument("doc")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--readings")
    parser.add_argument("--command", default="make crossings")
    args = parser.parse_args(argv)
    try:
        corners, entries, plan, times, calls, left_out = collect(args.config, args.runs)
        misses = write_doc(args.doc, corners, entries, plan, times, calls, left_out, git_commit(),
                           args.command, load_readings(args.readings))
    except (OSError, CrossingsError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    unrun = [item for item in misses if item["status"] == "no figure"]
    print(f"crossings: {len(entries)} figures, {len(misses)} missed, written to {args.doc}")
    for item in unrun:
        print(f"crossings: no figure for {item['row']} at {item['corner']}", file=sys.stderr)
    return 1 if unrun else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
