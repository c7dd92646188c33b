# ----------------------------------------------------------------------------
# test_read_energy.py  known-answer tests of the read energy measure
# ----------------------------------------------------------------------------

from pathlib import Path

from spice_run import measure

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_energy(tmp_path, vdda, vddp, drop=None):
    # each argument lists a supply's pulse in uA for reads 1, 2 and 3
    signals = (CASES / "read_energy_signals.sp").read_text()
    for supply, currents in (("A", vdda), ("P", vddp)):
        for k, current in enumerate(currents, start=1):
            signals = signals.replace(f"CURRENT_{supply}_{k}u", f"{current}u")
    return measure(tmp_path, "read energy test", signals, "5n 16u", "read_energy.sp", drop)


def test_each_pattern_and_supply_voltage(tmp_path):
    # 0.1 pC per uA: 5 uA on VDDA is 0.3 pJ, 10 uA on VDDP 1.2 pJ
    figures = run_energy(tmp_path, vdda=(5, 5, 5), vddp=(10, 12, 8))
    assert figures["read_0_after_1_pj"] == pytest.approx(0.3 + 1.2, rel=0.02)
    assert figures["read_0_after_0_pj"] == pytest.approx(0.3 + 1.44, rel=0.02)
    assert figures["read_1_after_0_pj"] == pytest.approx(0.3 + 0.96, rel=0.02)
    assert figures["read_pj"] == pytest.approx(1.74, rel=0.02)
    assert figures["worst_read"] == 2
    assert figures["e_vdda_pj"] == pytest.approx(0.3, rel=0.02)


def test_worst_in_either_order(tmp_path):
    figures = run_energy(tmp_path, vdda=(8, 5, 5), vddp=(10, 10, 10))
    assert figures["worst_read"] == 1
    assert figures["read_pj"] == pytest.approx(0.48 + 1.2, rel=0.02)
    figures = run_energy(tmp_path, vdda=(5, 5, 5), vddp=(10, 10, 13))
    assert figures["worst_read"] == 3
    assert figures["e_vddp_pj"] == pytest.approx(1.56, rel=0.02)


def test_missing_supply_fails(tmp_path):
    figures = run_energy(tmp_path, vdda=(5, 5, 5), vddp=(10, 10, 10), drop="VDDP")
    assert figures.get("read_pj", 1000) >= 1000
    figures = run_energy(tmp_path, vdda=(5, 5, 5), vddp=(10, 0, 10))
    assert figures["read_pj"] >= 1000
