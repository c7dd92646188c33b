# ----------------------------------------------------------------------------
# test_power_up_states.py  array start states of the power-up bench
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "power_up_states.py"


def run(tmp_path, *args):
    out = tmp_path / "states.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), *args, "--out", str(out)],
                            capture_output=True, text=True)
    return result, (out.read_text() if out.exists() else "")


def test_every_cell_once_with_one_high_node(tmp_path):
    result, text = run(tmp_path, "--start", "0.1")
    assert result.returncode == 0
    lines = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(lines) == 256
    assert len({line.split("(")[1].rsplit(".", 1)[0] for line in lines}) == 256
    high_q = sum(".q)=0.1 " in line for line in lines)
    high_qb = sum(".qb)=0.1" in line for line in lines)
    assert high_q + high_qb == 256
    assert 64 < high_q < 192


def test_same_seed_same_states(tmp_path):
    first = run(tmp_path, "--start", "0.1")[1]
    assert first == run(tmp_path, "--start", "0.1")[1]


def test_start_out_of_range_fails(tmp_path):
    result, _ = run(tmp_path, "--start", "2")
    assert result.returncode != 0
    result, _ = run(tmp_path, "--start", "x")
    assert result.returncode != 0
