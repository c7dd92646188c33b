# ----------------------------------------------------------------------------
# test_layout_rules.py  tests of the latch-up and wide-metal measurement
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
CASES = ROOT / "tests" / "cases"

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 0.36, y + 0.36), (PSD, x - 0.08, y - 0.08, x + 0.44, y + 0.44),
            (CONT, x + 0.1, y + 0.1, x + 0.26, y + 0.26)]


def n_active(x, y):
    return [(ACTIV, x, y, x + 1.0, y + 0.36)]


def lines(layer, width, space, run, y=0.0):
    """A wide line with a 0.3 um neighbour beside it over the given run."""
    return [(layer, 0, y, run, y + width), (layer, 0, y + width + space, run, y + width + space + 0.3)]


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, check=False)
    rows = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\S+)\s+(PASS|FAIL)\s+(.*)", line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
    return result.returncode, rows, result.stdout


def figure(text):
    return float(re.search(r"(?:N\+|space) ([0-9.]+) um", text).group(1))


def clean():
    return tie(0, 0) + n_active(5.0, 0) + lines(METAL1, 0.5, 0.25, 5.0, 10.0) \
        + lines(METAL2, 0.5, 0.30, 5.0, 20.0)


# ----------------------------------------------------------------------------
# Clean layout
# ----------------------------------------------------------------------------

def test_clean_layout_passes(tmp_path):
    code, rows, output = run(write(tmp_path / "clean.gds", clean()))
    assert code == 0, output
    assert rows["rules"][0] == "PASS"
    assert figure(rows["LU.b"][1]) == pytest.approx(5.64, abs=0.02)
    assert figure(rows["M1.e"][1]) == pytest.approx(0.25, abs=0.001)
    assert figure(rows["M2.e"][1]) == pytest.approx(0.30, abs=0.001)
    assert "none" in rows["TM2.bR"][1]


def test_project_core_passes():
    gds = ROOT / "build" / "layout" / "urbal_core.gds"
    if not gds.is_file():
        subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True)
    code, rows, output = run(gds)
    assert code == 0, output
    assert figure(rows["LU.b"][1]) < 20


# ----------------------------------------------------------------------------
# Broken by a known distance
# ----------------------------------------------------------------------------

def test_latchup_tie_too_far(tmp_path):
    code, rows, _ = run(write(tmp_path / "far.gds", tie(0, 0) + n_active(25.0, 0)))
    assert code == 1
    assert rows["LU.b"][0] == "FAIL"
    assert figure(rows["LU.b"][1]) == pytest.approx(25.64, abs=0.02)


@pytest.mark.parametrize("order", [(8.0, 12.0), (12.0, 8.0)])
def test_latchup_worst_of_two(tmp_path, order):
    shapes = []
    for k, gap in enumerate(order):
        y = 60.0 * k
        shapes += tie(0, y) + n_active(0.36 + gap, y)
    code, rows, _ = run(write(tmp_path / "two.gds", shapes))
    assert code == 0
    assert figure(rows["LU.b"][1]) == pytest.approx(13.0, abs=0.02)


def test_latchup_without_contact_is_no_tie(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != CONT] + n_active(2.0, 0)
    code, rows, _ = run(write(tmp_path / "open.gds", shapes))
    assert code == 1
    assert rows["LU.b"] == ("FAIL", "farthest N+ no tie (max 20)")


@pytest.mark.parametrize("rule, layer, width, space, run_um", [
    ("M1.e", METAL1, 0.50, 0.20, 2.0),
    ("M2.e", METAL2, 0.50, 0.22, 2.0),
    ("M1.f", METAL1, 12.0, 0.50, 12.0),
    ("M2.f", METAL2, 12.0, 0.45, 12.0),
    ("M3.e", METAL3, 0.40, 0.23, 1.5),
    ("M3.f", METAL3, 11.0, 0.40, 11.0),
    ("M4.e", METAL4, 0.45, 0.22, 3.0),
    ("M4.f", METAL4, 10.5, 0.55, 10.5),
    ("M5.e", METAL5, 0.60, 0.215, 1.2),
    ("M5.f", METAL5, 15.0, 0.30, 20.0),
    ("TM2.bR", TOPMETAL2, 6.0, 4.0, 60.0),
])
def test_wide_space_too_close(tmp_path, rule, layer, width, space, run_um):
    code, rows, _ = run(write(tmp_path / "close.gds", tie(-5, -5) + lines(layer, width, space, run_um)))
    assert code == 1
    assert rows[rule][0] == "FAIL"
    assert figure(rows[rule][1]) == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("order", [(0.25, 0.20), (0.20, 0.25)])
def test_wide_space_worst_of_two(tmp_path, order):
    shapes = tie(-5, -5)
    for k, space in enumerate(order):
        shapes += lines(METAL1, 0.5, space, 2.0, 5.0 * k)
    code, rows, _ = run(write(tmp_path / "two.gds", shapes))
    assert code == 1
    assert figure(rows["M1.e"][1]) == pytest.approx(0.20, abs=0.001)


def test_short_run_and_narrow_line_pass(tmp_path):
    shapes = tie(-5, -5) + lines(METAL1, 0.5, 0.20, 0.9) + lines(METAL1, 0.30, 0.20, 5.0, 5.0)
    code, rows, output = run(write(tmp_path / "short.gds", shapes))
    assert code == 0, output
    assert "none" in rows["M1.e"][1]


# ----------------------------------------------------------------------------
# Missing or unreadable layout
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    code, rows, output = run(tmp_path / "absent.gds")
    assert code == 1
    assert rows["layout"][0] == "FAIL"
    assert "PASS" not in output


def test_garbled_layout_fails():
    code, rows, output = run(CASES / "garbled.gds")
    assert code == 1
    assert rows["layout"][0] == "FAIL"
    assert "PASS" not in output
