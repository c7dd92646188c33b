# ----------------------------------------------------------------------------
# test_inrush.py  known-answer tests of the wake inrush measure
# ----------------------------------------------------------------------------

from pathlib import Path

from spice_run import printed, run_deck

ROOT = Path(__file__).resolve().parents[1]


def pulse(at, milliamps):
    return f"{at - 0.1e-6:.9g} 0 {at:.9g} {milliamps}m {at + 0.1e-6:.9g} 0"


def ramp(edge, delay, rise):
    start = edge + delay
    return f"{start:.9g} 0 {start + rise:.9g} 1.2 {edge + 10e-6:.9g} 1.2 {edge + 10.1e-6:.9g} 0"


def measure(tmp_path, wakes, pulses, ramps, end=50e-6):
    currents = " ".join(pulse(at, milliamps) for at, milliamps in sorted(pulses))
    rails = " ".join(ramp(*each) for each in sorted(ramps))
    schedule = [f".csparam nwakes={len(wakes)}", ".csparam period=20e-6"]
    schedule += [f".csparam wake_edge{index}={edge:.9g}" for index, edge in enumerate(wakes)]
    deck = "\n".join([
        "wake inrush measure test",
        "VDDP vddp 0 1.2",
        f"Iload vddp 0 PWL(0 0 {currents} {end:.9g} 0)",
        f"Vrail vddpg 0 PWL(0 0 {rails} {end:.9g} 0)",
        *schedule,
        ".control",
        f"tran 2n {end:.9g} 0 2n",
        ".endc",
        (ROOT / "bench" / "measure" / "inrush.sp").read_text(),
        ".end",
        "",
    ])
    output = run_deck(tmp_path, deck)
    figures = {}
    for name in ("wake_peak_ma", "wake_ns"):
        found = printed(output, name)
        assert len(found) == 1, output
        figures[name] = float(found[0])
    return figures


WAKES = [10e-6, 30e-6]
RAMPS = [(10e-6, 50e-9, 100e-9), (30e-6, 50e-9, 100e-9)]


def test_peak_worst_wake_second(tmp_path):
    figures = measure(tmp_path, WAKES, [(12e-6, 2), (32e-6, 3)], RAMPS)
    assert abs(figures["wake_peak_ma"] - 3) < 0.03


def test_peak_worst_wake_first(tmp_path):
    figures = measure(tmp_path, WAKES, [(12e-6, 3), (32e-6, 2)], RAMPS)
    assert abs(figures["wake_peak_ma"] - 3) < 0.03


def test_peak_outside_window_ignored(tmp_path):
    figures = measure(tmp_path, WAKES, [(12e-6, 2), (20e-6, 9), (32e-6, 1)], RAMPS)
    assert abs(figures["wake_peak_ma"] - 2) < 0.02


def test_wake_time_known_answer(tmp_path):
    # 50 ns delay, then 90 % of a 100 ns ramp
    figures = measure(tmp_path, WAKES, [(12e-6, 2), (32e-6, 2)], RAMPS)
    assert abs(figures["wake_ns"] - 140) < 3


def test_wake_time_worst_second(tmp_path):
    ramps = [(10e-6, 50e-9, 100e-9), (30e-6, 200e-9, 200e-9)]
    figures = measure(tmp_path, WAKES, [(12e-6, 2), (32e-6, 2)], ramps)
    assert abs(figures["wake_ns"] - 380) < 5


def test_wake_time_worst_first(tmp_path):
    ramps = [(10e-6, 200e-9, 200e-9), (30e-6, 50e-9, 100e-9)]
    figures = measure(tmp_path, WAKES, [(12e-6, 2), (32e-6, 2)], ramps)
    assert abs(figures["wake_ns"] - 380) < 5


def test_rail_that_never_wakes_fails(tmp_path):
    figures = measure(tmp_path, WAKES, [(12e-6, 2), (32e-6, 2)], RAMPS[:1])
    assert figures["wake_ns"] < 0


def test_no_wake_fails(tmp_path):
    figures = measure(tmp_path, [], [(12e-6, 2)], RAMPS)
    assert figures["wake_peak_ma"] < 0
    assert figures["wake_ns"] < 0


def test_wake_after_end_fails(tmp_path):
    figures = measure(tmp_path, [10e-6, 60e-6], [(12e-6, 2)], RAMPS[:1])
    assert figures["wake_peak_ma"] < 0
    assert figures["wake_ns"] < 0
