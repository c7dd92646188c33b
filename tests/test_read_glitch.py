# ----------------------------------------------------------------------------
# test_read_glitch.py  known-answer tests of the DOUT glitch count
# ----------------------------------------------------------------------------

from pathlib import Path

from spice_run import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CLEAN = "0 1.2 10.29u 1.2 10.31u 0 16u 0"
DIP_IN_READ_1 = "0 1.2 10.09u 1.2 10.11u 0 10.19u 0 10.21u 1.2 10.29u 1.2 10.31u 0 16u 0"
HIGH_IN_READ_2 = "0 1.2 10.29u 1.2 10.31u 0 12.01u 0 12.03u 1.2 12.29u 1.2 12.31u 0 16u 0"
HIGH_AFTER_READ_2 = "0 1.2 10.29u 1.2 10.31u 0 14.21u 0 14.23u 1.2 14.49u 1.2 14.51u 0 16u 0"


def run_glitch(tmp_path, wave_3=CLEAN, wave_7=CLEAN, drop=None):
    signals = (CASES / "read_glitch_signals.sp").read_text()
    signals = signals.replace("WAVE_3", wave_3).replace("WAVE_7", wave_7)
    figures = measure(tmp_path, "read glitch test", signals, "5n 16u", "read_glitch.sp", drop)
    return figures.get("glitch_bits")


def test_clean_reads_count_none(tmp_path):
    assert run_glitch(tmp_path) == 0


def test_glitch_in_either_pattern(tmp_path):
    assert run_glitch(tmp_path, wave_3=HIGH_IN_READ_2) == 1
    assert run_glitch(tmp_path, wave_7=DIP_IN_READ_1) == 1
    assert run_glitch(tmp_path, wave_3=DIP_IN_READ_1, wave_7=HIGH_IN_READ_2) == 2


def test_move_after_the_last_cycle_is_not_counted(tmp_path):
    assert run_glitch(tmp_path, wave_7=HIGH_AFTER_READ_2) == 0


def test_missing_pin_fails(tmp_path):
    found = run_glitch(tmp_path, drop="Vdout5")
    assert found == 32
