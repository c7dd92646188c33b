# ----------------------------------------------------------------------------
# test_logic_model.py  known answers of the real-number model
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
from run_logic import FUNCTIONAL  # noqa: E402


@pytest.fixture(scope="module")
def model_read(tmp_path_factory):
    vvp_file = tmp_path_factory.mktemp("model") / "urbal_model_read.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp_file), str(ROOT / "model" / "urbal_model_read.sv"),
                    str(ROOT / "model" / "urbal_model.sv"), str(ROOT / "rtl" / "urbal_seq.sv")], check=True)

    def run(**changes):
        figures = dict(FUNCTIONAL, **changes)
        result = subprocess.run(["vvp", "-n", str(vvp_file)] +
                                [f"+{name}={value}" for name, value in figures.items() if value is not None],
                                capture_output=True, text=True, timeout=60)
        printed = {name: float(value) for name, value in
                   re.findall(r"^(model_\w+) = (\S+)$", result.stdout, re.MULTILINE)}
        return result.returncode, printed
    return run


def test_functional_figures(model_read):
    # 0.5 + 1.5 + 1.0 + 12 + 2.0 + 2.5 + 0.5 ns, the bitline term being
    # 1e3 * 20 fF * 0.3 V / 500 nA
    status, printed = model_read()
    assert status == 0
    assert printed["model_access_ns"] == pytest.approx(20.0, abs=0.002)
    assert printed["model_access_equation_ns"] == pytest.approx(20.0, rel=1e-6)
    assert printed["model_read_energy_pj"] == pytest.approx(2.85618, rel=1e-5)
    assert printed["model_hold_vdda_na"] == pytest.approx(1.8, rel=1e-6)
    assert printed["model_hold_vddp_na"] == pytest.approx(50.0, rel=1e-6)
    assert printed["model_read_errors"] == 0


def test_bitline_term_follows_capacitance_and_current(model_read):
    status, printed = model_read(c_rbl_ff=40)
    assert status == 0
    assert printed["model_access_ns"] == pytest.approx(32.0, abs=0.002)
    status, printed = model_read(i_read_na=1000)
    assert status == 0
    assert printed["model_access_ns"] == pytest.approx(14.0, abs=0.002)


def test_read_past_the_high_phase_is_wrong(model_read):
    # a 60 ns period leaves a 30 ns high phase for a 32 ns read of 0
    status, printed = model_read(c_rbl_ff=40, period_ns=60)
    assert status != 0
    assert "model_access_ns" not in printed
    assert printed["model_read_errors"] == 16


def test_missing_figure_stops_the_model(model_read):
    status, printed = model_read(t_write_ns=None)
    assert status != 0
    assert printed == {}
