# ----------------------------------------------------------------------------
# test_readback.py  known-answer tests of the DOUT read-back check
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from spice_run import printed, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def signals_for(word0, word1, low_drop_us=39.8):
    signals = (CASES / "readback_signals.sp").read_text()
    signals = signals.replace("READ_WORD_0", str(word0)).replace("READ_WORD_1", str(word1))
    signals = signals.replace("LOW_DROP_END", f"{low_drop_us + 0.1:g}u").replace("LOW_DROP", f"{low_drop_us:g}u")
    return signals


def run_check(tmp_path, word0, word1, drop=None, low_drop_us=39.8):
    signals = signals_for(word0, word1, low_drop_us)
    if drop is not None:
        signals = "\n".join(line for line in signals.splitlines()
                            if not line.startswith(f"Vdout{drop} "))
    deck = "\n".join([
        "read-back check test",
        signals,
        ".tran 0.1u 40u",
        ".control",
        "run",
        ".endc",
        (ROOT / "bench" / "measure" / "readback.sp").read_text(),
        ".end",
        "",
    ])
    return printed(run_deck(tmp_path, deck), "errors")


def test_all_bits_right(tmp_path):
    assert run_check(tmp_path, 0x00FF, 0x80FE) == ["0"]


def test_two_wrong_bits(tmp_path):
    assert run_check(tmp_path, 0x00FF, 0x00FF) == ["2"]


def test_swapped_reads_count_every_bit(tmp_path):
    # 0x00FF against 0x80FE is 2 bits, and 0x80FE against 0x00FF 2 more
    assert run_check(tmp_path, 0x80FE, 0x00FF) == ["4"]


def test_inverted_word_counts_sixteen(tmp_path):
    assert run_check(tmp_path, 0xFF00, 0x80FE) == ["16"]


def test_bit_lost_in_the_low_phase_counts(tmp_path):
    # DOUT1 right at 30 us, gone by 39.5 us
    assert run_check(tmp_path, 0x00FF, 0x00FF, low_drop_us=35.0) == ["3"]


def test_bit_lost_after_the_low_phase_is_not_counted(tmp_path):
    # DOUT1 drops at 39.7 us, after the last sample
    assert run_check(tmp_path, 0x00FF, 0x00FF, low_drop_us=39.7) == ["2"]


def test_missing_pin_fails(tmp_path):
    found = run_check(tmp_path, 0x00FF, 0x80FE, drop=3)
    assert found == [] or float(found[0]) >= 2


def test_wake_errors_count_reads_after_the_stopped_clock(tmp_path):
    signals = signals_for(0x00FF, 0x00FF)
    signals = signals.replace(".csparam stop_end=1", ".csparam stop_end=20u")
    deck = "\n".join(["read-back wake test", signals, ".tran 0.1u 40u", ".control", "run", ".endc",
                      (ROOT / "bench" / "measure" / "readback.sp").read_text(), ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert re.findall(r"^errors = (\S+)$", result.stdout, re.MULTILINE) == ["2"]
    assert re.findall(r"^wake_errors = (\S+)$", result.stdout, re.MULTILINE) == ["2"]
