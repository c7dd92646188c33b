# ----------------------------------------------------------------------------
# test_dc_path.py  known cases of the DC path check
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "dc_path.py"

DRIVEN = ["--port", "in=vss", "--port", "vdd=vddp", "--port", "vss=vss"]


def run_check(tmp_path, netlist, subckt, ports=DRIVEN):
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist),
                             "--subckt", subckt, "--out", str(tmp_path), *ports],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    counts = re.findall(rf"^{subckt.lower()}\s+given\s+(\d+) undefined", result.stdout, re.MULTILINE)
    nodes = re.findall(r"^    (\S+)\s", result.stdout, re.MULTILINE)
    return result, counts, nodes


def test_clean_inverter_passes(tmp_path):
    result, counts, nodes = run_check(tmp_path, CASES / "dc_path_blocks.sp", "clean_inverter")
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts == ["0"]
    assert nodes == []


def test_gate_only_node_found(tmp_path):
    result, counts, nodes = run_check(tmp_path, CASES / "dc_path_blocks.sp", "gate_only")
    assert result.returncode == 1, result.stdout + result.stderr
    assert counts == ["1"]
    assert nodes == ["xdut.gate"]


def test_off_stack_node_found(tmp_path):
    result, counts, nodes = run_check(tmp_path, CASES / "dc_path_blocks.sp", "off_stack")
    assert result.returncode == 1, result.stdout + result.stderr
    assert nodes == ["xdut.mid"]


def test_open_input_found(tmp_path):
    # the same inverter with its input left open
    ports = ["--port", "vdd=vddp", "--port", "vss=vss"]
    result, counts, nodes = run_check(tmp_path, CASES / "dc_path_blocks.sp", "clean_inverter", ports)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "in" in nodes


def test_missing_netlist_fails(tmp_path):
    result, counts, nodes = run_check(tmp_path, CASES / "no_such_file.sp", "clean_inverter")
    assert result.returncode == 2
    assert counts == []


def test_missing_subckt_fails(tmp_path):
    result, counts, nodes = run_check(tmp_path, CASES / "dc_path_blocks.sp", "no_such_block")
    assert result.returncode == 2
    assert counts == []


def test_garbled_netlist_fails(tmp_path):
    result, counts, nodes = run_check(tmp_path, CASES / "dc_path_garbled.sp", "clean_inverter")
    assert result.returncode == 2, result.stdout + result.stderr
    assert counts == []
