# ----------------------------------------------------------------------------
# test_snm_square.py  known answers for the hold SNM square
# ----------------------------------------------------------------------------
"""Known answers for scripts/snm_square.py.

The characteristics in tests/cases run from 0 to 1 V with flat rails and a
straight transition. With both transitions from 0.4 to 0.6 V each lobe holds
a 400 mV square, whose corners sit at (0, 0.6) and (0.4, 1.0). Moving the
second transition to 0.3 to 0.5 V gives 416.7 mV (5/12 V) on the Q-low side
and 316.7 mV (19/60 V) on the Q-high side.
"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "snm_square.py"
CASES = ROOT / "tests" / "cases"


def run(forward, backward):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / forward), str(CASES / backward)],
        capture_output=True,
        text=True,
        check=False,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_symmetric_square():
    code, figures = run("square_forward.dat", "square_backward.dat")
    assert code == 0
    assert figures["hold_mv"] == pytest.approx(400.0, abs=0.01)
    assert figures["lobe_low_mv"] == pytest.approx(400.0, abs=0.01)
    assert figures["lobe_high_mv"] == pytest.approx(400.0, abs=0.01)


def test_symmetric_square_swapped():
    code, figures = run("square_backward.dat", "square_forward.dat")
    assert code == 0
    assert figures["hold_mv"] == pytest.approx(400.0, abs=0.01)


def test_unequal_lobes():
    code, figures = run("square_forward.dat", "shifted_backward.dat")
    assert code == 0
    assert figures["lobe_low_mv"] == pytest.approx(416.667, abs=0.01)
    assert figures["lobe_high_mv"] == pytest.approx(316.667, abs=0.01)
    assert figures["hold_mv"] == pytest.approx(316.667, abs=0.01)


def test_unequal_lobes_swapped():
    # Swapping the curves mirrors the butterfly, so the lobes trade places
    code, figures = run("shifted_backward.dat", "square_forward.dat")
    assert code == 0
    assert figures["lobe_low_mv"] == pytest.approx(316.667, abs=0.01)
    assert figures["lobe_high_mv"] == pytest.approx(416.667, abs=0.01)
    assert figures["hold_mv"] == pytest.approx(316.667, abs=0.01)


@pytest.mark.parametrize(
    "forward, backward",
    [
        ("missing.dat", "square_backward.dat"),
        ("square_forward.dat", "missing.dat"),
        ("empty.dat", "square_backward.dat"),
        ("square_forward.dat", "empty.dat"),
        ("garbled.dat", "square_backward.dat"),
        ("nan.dat", "square_backward.dat"),
        ("monostable.dat", "monostable.dat"),
    ],
)
def test_bad_input_fails(forward, backward):
    code, figures = run(forward, backward)
    assert code != 0
    assert figures == {}
