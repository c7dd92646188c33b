# ----------------------------------------------------------------------------
# test_read_timing.py  known-answer tests of the read timing measures
# ----------------------------------------------------------------------------

from pathlib import Path

from spice_run import measure

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def edge(name, start_us):
    # a 20 ns ramp, so that the pin crosses VDDP/2 10 ns after start_us
    return {name: f"{start_us:.4f}u", name + "_END": f"{start_us + 0.02:.4f}u"}


def run_timing(tmp_path, fall_last=10.79, rise_last=30.49, rise_first=30.195, drop=None):
    marks = {}
    marks.update(edge("FALL_LAST", fall_last))
    marks.update(edge("RISE_LAST", rise_last))
    marks.update(edge("RISE_FIRST", rise_first))
    signals = (CASES / "read_timing_signals.sp").read_text()
    for mark in sorted(marks, key=len, reverse=True):
        signals = signals.replace(mark, marks[mark])
    return measure(tmp_path, "read timing test", signals, "5n 40u", "read_timing.sp", drop)


def test_access_takes_the_last_crossing(tmp_path):
    # DOUT5 first crosses at 10.10 us, but its word is final at 10.80 us
    figures = run_timing(tmp_path)
    assert figures["t_read0_us"] == pytest.approx(0.80, abs=0.01)
    assert figures["t_read1_us"] == pytest.approx(0.50, abs=0.01)
    assert figures["t_read_us"] == pytest.approx(0.80, abs=0.01)


def test_access_worst_read_in_either_order(tmp_path):
    figures = run_timing(tmp_path, fall_last=10.39, rise_last=31.19)
    assert figures["t_read0_us"] == pytest.approx(0.40, abs=0.01)
    assert figures["t_read_us"] == pytest.approx(1.20, abs=0.01)


def test_hold_is_the_first_pin_leaving(tmp_path):
    # DOUT5 leaves 1 at 10.095 us in read 1, DOUT0 leaves 0 earlier in read 2
    figures = run_timing(tmp_path, rise_first=30.040)
    assert figures["t_hold_ns"] == pytest.approx(42.0, abs=1.5)
    figures = run_timing(tmp_path, rise_first=30.195)
    assert figures["t_hold_ns"] == pytest.approx(92.0, abs=1.5)


def test_column_spread_from_the_word_line(tmp_path):
    # delays 100 ns and one of 110 ns from RWL; from the edge it would be 6.6 %
    figures = run_timing(tmp_path)
    assert figures["column_spread_pct"] == pytest.approx(1000 / 100.625, abs=0.1)
    assert figures["t_bitline_ns"] == pytest.approx(100.6, abs=0.5)


def test_missing_pin_fails_access(tmp_path):
    figures = run_timing(tmp_path, drop="Vdout7")
    assert figures["t_read_us"] >= 1e5


def test_missing_word_line_fails_column_match(tmp_path):
    figures = run_timing(tmp_path, drop="Vrwl")
    assert figures["column_spread_pct"] >= 1000


def test_missing_bitline_fails_column_match(tmp_path):
    figures = run_timing(tmp_path, drop="Vrbl4")
    assert figures["column_spread_pct"] >= 1000
