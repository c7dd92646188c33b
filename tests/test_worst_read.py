# ----------------------------------------------------------------------------
# test_worst_read.py  known-answer tests of the worst-cell read measure
# ----------------------------------------------------------------------------

from pathlib import Path

from spice_run import printed, run_deck

ROOT = Path(__file__).resolve().parents[1]

VDDP = 1.2
EDGE = 1e-9

# Two rows, each read for 1.6 us, as the bench does
ROW_ON = [0.5e-6, 2.5e-6]
ROW_OFF = [2.1e-6, 4.1e-6]


def step(times):
    """PWL from 0 that toggles at each time with a 1 ns edge."""
    points = [(0.0, 0.0)]
    level = 0.0
    for t in times:
        other = VDDP if level == 0.0 else 0.0
        points += [(t, level), (t + EDGE, other)]
        level = other
    return "PWL(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def deck(delays, drop=()):
    """delays[r][c] is the shifter delay of column c in row r, None for none."""
    sources = {"vddp": str(VDDP)}
    for row in range(2):
        sources[f"rwl{row}"] = step([ROW_ON[row], ROW_OFF[row]])
    for column in range(16):
        times = []
        for row in range(2):
            delay = delays[row][column]
            if delay is not None:
                times += [ROW_ON[row] + delay, ROW_OFF[row] + 50e-9]
        sources[f"ls{column}"] = step(times)
    lines = ["worst read measure test", ".csparam nrows=2 ncols=16"]
    for index, (node, wave) in enumerate(sources.items()):
        if node not in drop:
            lines.append(f"V{index} {node} 0 {wave}")
    lines += [".tran 10n 5u", ".control", "run", ".endc",
              (ROOT / "bench" / "measure" / "worst_read.sp").read_text(), ".end", ""]
    return "\n".join(lines)


def measure(tmp_path, delays, drop=()):
    output = run_deck(tmp_path, deck(delays, drop))
    figures = {}
    for name in ("t_worst_us", "t_best_us", "worst_row", "worst_column"):
        found = printed(output, name)
        figures[name] = float(found[0]) if found else None
    return figures


def grid(base, row=None, column=None, value=None):
    delays = [[base + 10e-9 * c for c in range(16)] for _ in range(2)]
    if row is not None:
        delays[row][column] = value
    return delays


# The word line and the shifter output both cross VDDP/2 half an edge late,
# so the measured delay equals the one drawn.
def test_slowest_cell_and_its_place(tmp_path):
    figures = measure(tmp_path, grid(0.2e-6, row=1, column=5, value=0.9e-6))
    assert abs(figures["t_worst_us"] - 0.9) < 1e-3
    assert abs(figures["t_best_us"] - 0.2) < 1e-3
    assert figures["worst_row"] == 1
    assert figures["worst_column"] == 5


def test_slowest_cell_in_the_first_row(tmp_path):
    figures = measure(tmp_path, grid(0.2e-6, row=0, column=11, value=0.9e-6))
    assert abs(figures["t_worst_us"] - 0.9) < 1e-3
    assert figures["worst_row"] == 0
    assert figures["worst_column"] == 11


def test_column_that_never_trips_fails(tmp_path):
    figures = measure(tmp_path, grid(0.2e-6, row=1, column=3, value=None))
    assert figures["t_worst_us"] == 1000
    assert figures["worst_row"] == 1
    assert figures["worst_column"] == 3


def test_trip_after_the_word_line_falls_fails(tmp_path):
    figures = measure(tmp_path, grid(0.2e-6, row=0, column=7, value=1.7e-6))
    assert figures["t_worst_us"] == 1000


def test_missing_word_line_fails(tmp_path):
    figures = measure(tmp_path, grid(0.2e-6), drop=("rwl1",))
    assert figures["t_worst_us"] == 1000


def test_missing_shifter_output_fails(tmp_path):
    figures = measure(tmp_path, grid(0.2e-6), drop=("ls9",))
    assert figures["t_worst_us"] == 1000
