# ----------------------------------------------------------------------------
# test_solver_decks.py  bench copies with other solver settings
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from solver_decks import DeckError, divide, with_options  # noqa: E402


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
    with pytest.raises(DeckError):
        divide("title\n.control\ntran 0.5u 10u\n.endc\n", 10, "x")


def test_deck_without_tran_fails():
    with pytest.raises(DeckError):
        divide("title\n.op\n.end\n", 10, "x")


def test_missing_deck_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "solver_decks.py"), "--divide", "10",
                             "--out", str(tmp_path), str(tmp_path / "absent.sp")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_options_follow_the_title():
    out = with_options("URBAL bench\nVDDA vdda 0 0.6\n", "reltol=3e-4", "x")
    assert out.splitlines()[:3] == ["URBAL bench", ".options reltol=3e-4", "VDDA vdda 0 0.6"]


def test_empty_options_fail():
    with pytest.raises(DeckError):
        with_options("URBAL bench\n", " ", "x")


def test_no_change_asked_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.control\ntran 1n 1u 0 1n\n.endc\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "solver_decks.py"),
                             "--out", str(tmp_path / "out"), str(deck)], capture_output=True, text=True)
    assert result.returncode != 0
