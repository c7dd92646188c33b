#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step_decks.py  bench copies with a smaller maximum time step
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

# tran TSTEP TSTOP TSTART TMAX, with TMAX in a unit of seconds that SPICE reads
TRAN = re.compile(r"^(\s*\.?tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+(?:e-?\d+)?)([munp]?)(\s*)$", re.IGNORECASE)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class StepError(Exception):
    pass


def divide(text, divisor, name):
    """Every tran line of the deck with its maximum step divided. A deck with
    no tran line, or a tran line without a maximum step, is refused."""
    lines = []
    count = 0
    for line in text.splitlines():
        if re.match(r"^\s*\.?tran\s", line, re.IGNORECASE):
            match = TRAN.match(line)
            if not match:
                raise StepError(f"{name}: tran line without a maximum step: {line.strip()}")
            step = float(match.group(2)) * SCALE[match.group(3).lower()] / divisor
            line = f"{match.group(1)}{step:.6g}{match.group(4)}"
            count += 1
        lines.append(line)
    if count == 0:
        raise StepError(f"{name}: no tran line")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Copy benches with a smaller maximum time step.")
    parser.add_argument("decks", nargs="+", type=Path)
    parser.add_argument("--divide", type=float, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    if args.divide <= 1:
        print("error: --divide must be above 1", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for deck in args.decks:
            (args.out / deck.name).write_text(divide(deck.read_text(), args.divide, deck.name))
    except (OSError, StepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
