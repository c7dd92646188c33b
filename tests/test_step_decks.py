# ----------------------------------------------------------------------------
# test_step_decks.py  bench copies with a smaller maximum step
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from step_decks import StepError, divide  # noqa: E402


def test_maximum_step_divided():
    deck = "title\n.control\ntran 0.5u $&sim_end 0 0.5u\n.endc\n"
    assert "tran 0.5u $&sim_end 0 5e-08" in divide(deck, 10, "x")


def test_other_units_and_lines_kept():
    deck = "title\nVIN in 0 pwl(0 0 1u 1)\n.control\ntran 0.2u 60u 0 20n\nmeas tran a avg v(in)\n.endc\n"
    out = divide(deck, 4, "x")
    assert "tran 0.2u 60u 0 5e-09" in out
    assert "meas tran a avg v(in)" in out
    assert "VIN in 0 pwl(0 0 1u 1)" in out


def test_tran_without_maximum_step_fails():
    with pytest.raises(StepError):
        divide("title\n.control\ntran 0.5u 10u\n.endc\n", 10, "x")


def test_deck_without_tran_fails():
    with pytest.raises(StepError):
        divide("title\n.op\n.end\n", 10, "x")


def test_missing_deck_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "step_decks.py"), "--divide", "10",
                             "--out", str(tmp_path), str(tmp_path / "absent.sp")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
