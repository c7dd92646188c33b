# ----------------------------------------------------------------------------
# spice_run.py  runs a measure include on known signals
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_deck(tmp_path, deck):
    """ngspice's batch output for a deck written into tmp_path."""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.stdout


def printed(output, name):
    """Every value printed as 'name = value', in order."""
    return re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)


def measure(tmp_path, title, signals, tran, include, drop=None):
    """Figures printed as 'name = value' by bench/measure/<include> after a transient
    of the given signals. A source named by drop is left out."""
    if drop is not None:
        signals = "\n".join(line for line in signals.splitlines() if not line.startswith(drop + " "))
    deck = "\n".join([title, signals, f".tran {tran}", ".control", "run", ".endc",
                      (ROOT / "bench" / "measure" / include).read_text(), ".end", ""])
    output = run_deck(tmp_path, deck)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
