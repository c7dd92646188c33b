# ----------------------------------------------------------------------------
# test_datasheet_plots.py  inputs of the datasheet plots
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def test_energy_of_each_read():
    log = os.path.join(CASES, "energy_run.log")
    assert datasheet_plots.energy_by_block(log, "1") == {("vddp", "seq"): 1.25,
                                                         ("vdda", "core"): 0.33}
    second = datasheet_plots.energy_by_block(log, "2")
    assert second[("vddp", "seq")] == 1.50
    assert second[("vddp", "rest")] == 0.02
    assert len(second) == 3


def test_energy_of_a_missing_read_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.energy_by_block(os.path.join(CASES, "energy_run.log"), "3")


def test_missing_energy_log_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.energy_by_block(os.path.join(CASES, "no_such.log"), "1")


def test_square_touches_both_curves():
    # Two ideal inverters switching at 0.25 V on a 0.5 V supply
    q = np.linspace(0.0, 0.5, 501)
    curve = np.column_stack([q, np.interp(q, [0, 0.249, 0.251, 0.5], [0.5, 0.5, 0, 0])])
    corners = datasheet_plots.square_corners(curve, curve.copy())
    for (x1, y1), (x2, y2) in corners:
        assert abs(abs(x2 - x1) - 0.25) < 0.01
        assert abs(abs(y2 - y1) - 0.25) < 0.01


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "read_wave.dat"
    path.write_text("0 1 0 1\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_columns(str(path), datasheet_plots.READ_SIGNALS)
