#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_table.py  CPU time, time points and iterations per bench
# ----------------------------------------------------------------------------
"""Collect the simulator's own run statistics from a sign-off build folder.

Every ngspice log below ROOT (ROOT/.../BENCH/RUN/run.log, where RUN is a
corner, optionally with a _sample_N suffix) is read for the lines that
`rusage totiter traniter tranpoints trantime` prints. Runs of one bench at
one corner are summed. A log with only some of those lines, or a value that
is not a number, fails the script. A log with none of them (a DC bench) is
listed by name below the table.
"""

import argparse
import re
import sys
from pathlib import Path

FIELDS = {
    "cpu_s": "Transient analysis time",
    "points": "Transient timepoints",
    "iterations": "Total iterations",
}
CORNER_ORDER = ["tt", "slow", "fast", "sf", "fs"]


class LogError(Exception):
    pass


def read_log(path):
    text = path.read_text(errors="replace")
    found = {}
    for key, label in FIELDS.items():
        matches = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not matches:
            continue
        try:
            found[key] = float(matches[-1])
        except ValueError:
            raise LogError(f"{path}: '{label}' is not a number: {matches[-1]}")
    if found and len(found) != len(FIELDS):
        missing = [FIELDS[key] for key in FIELDS if key not in found]
        raise LogError(f"{path}: missing {', '.join(missing)}")
    return found or None


def collect(root):
    logs = sorted(Path(root).glob("**/run.log"))
    if not logs:
        raise LogError(f"{root}: no run.log found")
    table = {}
    without = set()
    for path in logs:
        bench = path.parent.parent.name
        corner = re.sub(r"_sample_\d+$", "", path.parent.name)
        stats = read_log(path)
        if stats is None:
            without.add(bench)
            continue
        row = table.setdefault((bench, corner), {"runs": 0, **{key: 0.0 for key in FIELDS}})
        row["runs"] += 1
        for key in FIELDS:
            row[key] += stats[key]
    return table, sorted(without)


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def render(table, without):
    header = ("Bench", "Corner", "Runs", "CPU s", "Time points", "Iterations")
    rows = []
    for bench, corner in sorted(table, key=lambda item: (item[0], corner_key(item[1]))):
        row = table[(bench, corner)]
        rows.append((bench, corner, f"{row['runs']}", f"{row['cpu_s']:.0f}",
                     f"{row['points']:.0f}", f"{row['iterations']:.0f}"))
    total = sum(row["cpu_s"] for row in table.values())
    rows.append(("total", "", "", f"{total:.0f}", "", ""))
    widths = [max(len(cells[index]) for cells in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in rows]
    lines.append(rule)
    if without:
        lines += ["", "Runs without a transient: " + ", ".join(without) + "."]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="a sign-off build folder, such as build/signoff/urbal")
    args = parser.parse_args(argv)
    try:
        table, without = collect(args.root)
    except LogError as error:
        print(f"run_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(render(table, without))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
