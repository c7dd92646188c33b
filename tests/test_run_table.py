# ----------------------------------------------------------------------------
# test_run_table.py  known-answer tests of the run table
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "run_table"
SCRIPT = ROOT / "scripts" / "run_table.py"


def place(root, bench, run, case):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "run.log")


def table(root):
    return subprocess.run([sys.executable, str(SCRIPT), str(root)], capture_output=True, text=True)


def rows(output):
    return [line.split() for line in output.splitlines() if line and not line.startswith("=")]


def test_known_runs(tmp_path):
    place(tmp_path, "pattern", "tt", "pattern_tt.log")
    place(tmp_path, "pattern", "slow", "pattern_slow.log")
    result = table(tmp_path)
    assert result.returncode == 0
    body = rows(result.stdout)
    assert body[1] == ["pattern", "tt", "1", "2845", "22223", "77988"]
    assert body[2] == ["pattern", "slow", "1", "1422", "10000", "40000"]
    assert body[3] == ["total", "4267"]


def test_samples_add_up(tmp_path):
    place(tmp_path, "read1", "fast_sample_1", "pattern_slow.log")
    place(tmp_path, "read1", "fast_sample_2", "pattern_tt.log")
    body = rows(table(tmp_path).stdout)
    assert body[1] == ["read1", "fast", "2", "4267", "32223", "117988"]


def test_corner_order_does_not_follow_the_folders(tmp_path):
    # slow sorts after tt whichever name the file system gives first
    place(tmp_path, "access", "slow", "pattern_tt.log")
    place(tmp_path, "access", "tt", "pattern_slow.log")
    body = rows(table(tmp_path).stdout)
    assert [row[1] for row in body[1:3]] == ["tt", "slow"]
    assert body[1][3] == "1422"


def test_dc_bench_is_named(tmp_path):
    place(tmp_path, "pattern", "tt", "pattern_tt.log")
    place(tmp_path, "snm", "tt_sample_1", "no_transient.log")
    result = table(tmp_path)
    assert result.returncode == 0
    assert "Runs without a transient: snm." in result.stdout


def test_missing_field_fails(tmp_path):
    place(tmp_path, "pattern", "tt", "missing_points.log")
    result = table(tmp_path)
    assert result.returncode == 1
    assert "Transient timepoints" in result.stderr


def test_garbled_number_fails(tmp_path):
    place(tmp_path, "pattern", "tt", "garbled.log")
    assert table(tmp_path).returncode == 1


def test_empty_folder_fails(tmp_path):
    assert table(tmp_path).returncode == 1


def test_document_names_its_run(tmp_path):
    place(tmp_path, "pattern", "tt", "pattern_tt.log")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--run", "a test run",
                             "--wall", "600"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "from the logs of a test run." in result.stdout
    assert "47 CPU minutes in all" in result.stdout
    assert "10 minutes of wall time" in result.stdout


def test_two_runs_in_one_log_add_up(tmp_path):
    place(tmp_path, "powerup", "tt", "two_runs.log")
    body = rows(table(tmp_path).stdout)
    assert body[1] == ["powerup", "tt", "1", "300", "1500", "4500"]


def test_unequal_statistics_fail(tmp_path):
    place(tmp_path, "powerup", "tt", "two_runs_cut.log")
    result = table(tmp_path)
    assert result.returncode != 0


def test_command_bench_decks_add_up_to_one_run(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("model_access_ns = 14\n")
    for deck, case in (("core", "pattern_tt.log"), ("read", "pattern_slow.log"), ("sense", "no_transient.log")):
        (run / deck).mkdir()
        shutil.copy(CASES / case, run / deck / f"{deck}.log")
    (run / "read" / "other.log").write_text("not a deck log\n")
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    body = rows(result.stdout)
    assert body[1] == ["model", "tt", "1", "4267", "32223", "117988"]
    assert "Runs without a transient" not in result.stdout


def test_garbled_command_deck_log_fails(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    (run / "core").mkdir(parents=True)
    (run / "command.log").write_text("")
    shutil.copy(CASES / "garbled.log", run / "core" / "core.log")
    assert table(tmp_path).returncode == 1
