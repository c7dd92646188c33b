#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# solver_decks.py  bench copies with other solver settings
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

# tran TSTEP TSTOP TSTART TMAX, with TMAX in a unit of seconds that SPICE reads
TRAN = re.compile(r"^(\s*\.?tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+(?:e-?\d+)?)([munp]?)(\s*)$", re.IGNORECASE)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class DeckError(Exception):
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
                raise DeckError(f"{name}: tran line without a maximum step: {line.strip()}")
            step = float(match.group(2)) * SCALE[match.group(3).lower()] / divisor
            line = f"{match.group(1)}{step:.6g}{match.group(4)}"
            count += 1
        lines.append(line)
    if count == 0:
        raise DeckError(f"{name}: no tran line")
    return "\n".join(lines) + "\n"


def with_options(text, options, name):
    """The deck with an .options line after its title. ngspice takes the
    last value of an option, so this line overrides the configuration's."""
    lines = text.splitlines()
    if not lines or not options.strip():
        raise DeckError(f"{name}: empty deck or options")
    return "\n".join([lines[0], f".options {options.strip()}"] + lines[1:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Copy benches with other solver settings.")
    parser.add_argument("decks", nargs="+", type=Path)
    parser.add_argument("--divide", type=float, help="divide the maximum time step by this")
    parser.add_argument("--options", help="extra .options for each copy")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    if args.divide is None and args.options is None:
        print("error: give --divide, --options or both", file=sys.stderr)
        return 1
    if args.divide is not None and args.divide <= 1:
        print("error: --divide must be above 1", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for deck in args.decks:
            text = deck.read_text()
            if args.divide is not None:
                text = divide(text, args.divide, deck.name)
            if args.options is not None:
                text = with_options(text, args.options, deck.name)
            (args.out / deck.name).write_text(text)
    except (OSError, DeckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
