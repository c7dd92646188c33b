# ----------------------------------------------------------------------------
# test_edge_crossings.py  known-answer tests of the crossing count per edge
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

from spice_run import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CLEAN = "0 0 2.003u 0 2.005u 1.2 6.003u 1.2 6.005u 0 10u 0"

# Up to 0.82 V, back to 0 V and up again within 1.5 ns, as the shifter
# with its branch switch on OUT did at sf
RING_RISE = ("0 0 2.003u 0 2.0035u 0.82 2.004u 0 2.0045u 1.2 "
             "6.003u 1.2 6.005u 0 10u 0")
RING_FALL = ("0 0 2.003u 0 2.005u 1.2 6.003u 1.2 6.0035u 0.3 6.004u 1.2 "
             "6.0045u 0 10u 0")
STUCK_LOW = "0 0 10u 0"


def signals(wave):
    return (CASES / "edge_crossings_signals.sp").read_text().replace("WAVE_OUT", wave)


def count(tmp_path, wave):
    figures = measure(tmp_path, "edge crossings test", signals(wave), "0.1n 10u",
                      "edge_crossings.sp")
    return figures.get("cross_rise"), figures.get("cross_fall")


def run_raw(tmp_path, text):
    deck = "\n".join(["edge crossings test", text, ".tran 0.1n 10u", ".control", "run",
                      ".endc", (ROOT / "bench" / "measure" / "edge_crossings.sp").read_text(),
                      ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)


def test_clean_edges_cross_once(tmp_path):
    assert count(tmp_path, CLEAN) == (1, 1)


def test_ringing_edge_counts_three(tmp_path):
    assert count(tmp_path, RING_RISE) == (3, 1)
    assert count(tmp_path, RING_FALL) == (1, 3)


def test_output_that_never_moves_counts_none(tmp_path):
    assert count(tmp_path, STUCK_LOW) == (0, 0)


def test_missing_output_fails(tmp_path):
    text = "\n".join(line for line in signals(CLEAN).splitlines() if not line.startswith("Vout "))
    result = run_raw(tmp_path, text)
    assert result.returncode != 0
    assert "error: edge_crossings" in result.stdout
    assert "cross_rise =" not in result.stdout


def test_missing_edge_time_fails(tmp_path):
    text = "\n".join(line for line in signals(CLEAN).splitlines()
                     if not line.startswith(".csparam edge_fall"))
    result = run_raw(tmp_path, text)
    assert result.returncode != 0
    assert "error: edge_crossings" in result.stdout
