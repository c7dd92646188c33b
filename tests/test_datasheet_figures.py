# ----------------------------------------------------------------------------
# test_datasheet_figures.py  datasheet figure table
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
SCRIPT = os.path.join(ROOT, "scripts", "datasheet_figures.py")


def run(values, config="rows.toml"):
    return subprocess.run(
        [sys.executable, SCRIPT, os.path.join(CASES, values),
         "--config", os.path.join(CASES, config), "--run", "test run"],
        capture_output=True, text=True, timeout=60)


def row_line(output, name):
    return next(line for line in output.splitlines() if line.startswith(name + " "))


def test_known_table():
    result = run("values.csv")
    assert result.returncode == 0, result.stderr
    access = row_line(result.stdout, "access")
    assert "at most 5 us" in access
    assert "tt 0.015" in access
    assert "slow not measured" in access
    margin = row_line(result.stdout, "margin")
    assert "fast 60 (worst of 3)" in margin
    assert "extracted" in margin
    assert "tt 5 (worst of 2)" in row_line(result.stdout, "leak")
    assert "test run" in result.stdout


def test_worst_in_both_orders():
    # The lowest sample bounds a minimum, the highest value a maximum
    result = run("values_reversed.csv")
    assert result.returncode == 0, result.stderr
    assert "fast 60 (worst of 3)" in row_line(result.stdout, "margin")
    assert "tt 5 (worst of 2)" in row_line(result.stdout, "leak")


def test_missing_values_fail():
    result = run("no_such_values.csv")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_garbled_value_fails():
    result = run("values_garbled.csv")
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_short_line_fails():
    result = run("values_short.csv")
    assert result.returncode == 1
    assert "expected 5 fields" in result.stderr


def test_missing_config_fails():
    result = run("values.csv", config="no_such_rows.toml")
    assert result.returncode == 1
