# ----------------------------------------------------------------------------
# test_logic_bench.py  logic bench and reset test runner
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
RUNNER = ROOT / "bench" / "logic" / "run_logic.py"

sys.path.insert(0, str(RUNNER.parent))
from run_logic import BenchError, figure  # noqa: E402


def run_logic(tmp_path, *options):
    result = subprocess.run([sys.executable, str(RUNNER), "--out", str(tmp_path)] + list(options),
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result.returncode, figures


def test_clean_sequencer_passes(tmp_path):
    status, figures = run_logic(tmp_path)
    assert status == 0
    assert figures == {"failures": 0, "checks": 4004, "reset_unknowns": 0}


def test_precharge_fault_fails_every_read(tmp_path):
    # The plan takes 146 reads, and each one turns precharge on under its
    # read word line once.
    rtl = tmp_path / "urbal_seq.sv"
    rtl.write_text((ROOT / "rtl" / "urbal_seq.sv").read_text())
    subprocess.run(["patch", "-s", str(rtl), str(ROOT / "tests" / "faults" / "precharge_no_wait.patch")],
                   check=True)
    status, figures = run_logic(tmp_path, "--only", "logic", "--rtl", str(rtl))
    assert status == 0
    assert figures == {"failures": 146, "checks": 4004}


def test_unreset_outputs_are_counted(tmp_path):
    status, figures = run_logic(tmp_path, "--only", "reset", "--build",
                                "--netlist", str(CASES / "urbal_seq_unreset.v"))
    assert status == 0
    assert figures == {"reset_unknowns": 5}


def test_missing_netlist_fails(tmp_path):
    status, figures = run_logic(tmp_path, "--only", "reset", "--netlist", str(tmp_path / "none.v"))
    assert status != 0
    assert figures == {}


def test_broken_rtl_fails(tmp_path):
    rtl = tmp_path / "urbal_seq.sv"
    rtl.write_text((ROOT / "rtl" / "urbal_seq.sv").read_text().replace("endmodule", "", 1))
    status, figures = run_logic(tmp_path, "--only", "logic", "--rtl", str(rtl))
    assert status != 0
    assert figures == {}


def test_figure_reads_one_line():
    assert figure("checks = 12\nfailures = 3\n", "failures") == 3
    with pytest.raises(BenchError):
        figure("checks = 12\n", "failures")
    with pytest.raises(BenchError):
        figure("failures = 1\nfailures = 0\n", "failures")
    with pytest.raises(BenchError):
        figure("failures = many\n", "failures")
