# ----------------------------------------------------------------------------
# test_races.py  known-answer tests of the word-line race measure
# ----------------------------------------------------------------------------

from pathlib import Path

from spice_run import printed, run_deck

ROOT = Path(__file__).resolve().parents[1]

VDDP = 1.2
VDDA = 0.6
EDGE = 1e-9

# Three accesses at 50 kHz: a write of row 3, a read of row 5, a write of
# row 9. Only the first two are judged, because the last has no successor.
RISE = [1e-6, 21e-6, 41e-6]
FALL = [11e-6, 31e-6, 51e-6]


def pulse(low, high, times):
    """PWL that starts at low and toggles at each time with a 1 ns edge."""
    points = [(0.0, low)]
    level = low
    for t in times:
        other = high if level == low else low
        points += [(t, level), (t + EDGE, other)]
        level = other
    return "PWL(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def deck(wwl3_fall, rwl5_fall, aq0_move, aq1_move, drop=()):
    clock = [t for pair in zip(RISE, FALL) for t in pair]
    sources = {
        "clk": pulse(0, VDDP, clock),
        "wwl3": pulse(0, VDDP, [RISE[0] + 10e-9, wwl3_fall]),
        "rwl5": pulse(0, VDDP, [RISE[1] + 10e-9, rwl5_fall]),
        "wwl9": pulse(0, VDDP, [RISE[2] + 10e-9, FALL[2] + 2e-9]),
        "waq0": pulse(0, VDDP, [aq0_move]),
        "raq1": pulse(0, VDDP, [aq1_move]),
        "pch_buf": pulse(0, VDDP, [RISE[1] + 2e-9, rwl5_fall + 3e-9]),
    }
    lines = ["race measure test",
             ".csparam naccess=3",
             ".csparam access_edge0=1u access_kind0=1 access_addr0=3",
             ".csparam access_edge1=21u access_kind1=2 access_addr1=5",
             ".csparam access_edge2=41u access_kind2=1 access_addr2=9",
             f"VDDP vddp 0 {VDDP}",
             f"VDDA vdda 0 {VDDA}"]
    still = [f"{name}{i}" for name, count in (("wwl", 16), ("rwl", 16), ("bl", 16), ("raq", 4), ("waq", 4))
             for i in range(count)]
    for index, node in enumerate(still):
        if node not in sources:
            sources[node] = "0"
    for index, (node, wave) in enumerate(sources.items()):
        if node not in drop:
            lines.append(f"V{index} {node} 0 {wave}")
    lines += [".tran 0.1u 60u", ".control", "run", ".endc",
              (ROOT / "bench" / "measure" / "races.sp").read_text(), ".end", ""]
    return "\n".join(lines)


def measure(tmp_path, **waves):
    output = run_deck(tmp_path, deck(**waves))
    figures = {}
    for name in ("gap_us", "pch_margin_ns"):
        found = printed(output, name)
        figures[name] = float(found[0]) if found else None
    return figures


# Word-line falls through 10 % of VDDP 0.9 ns into its edge, and a
# decoder input crosses VDDP/2 0.5 ns into its edge.
def gap(move, fall):
    return (move + 0.5e-9 - (fall + 0.9e-9)) * 1e6


def test_normal_gap_is_half_a_period(tmp_path):
    wwl, rwl = FALL[0] + 2e-9, FALL[1] + 2e-9
    moves = dict(aq0_move=RISE[1] + 1e-9, aq1_move=RISE[2] + 1e-9)
    figures = measure(tmp_path, wwl3_fall=wwl, rwl5_fall=rwl, **moves)
    assert abs(figures["gap_us"] - gap(moves["aq0_move"], wwl)) < 1e-4


def test_move_before_the_word_line_falls_is_negative(tmp_path):
    # word line held 0.5 us past its clock edge, address moving 5 ns before
    wwl = FALL[0] + 0.5e-6
    figures = measure(tmp_path, wwl3_fall=wwl, rwl5_fall=FALL[1] + 2e-9,
                      aq0_move=wwl - 5e-9, aq1_move=RISE[2] + 1e-9)
    assert abs(figures["gap_us"] - gap(wwl - 5e-9, wwl)) < 1e-4
    assert figures["gap_us"] < 0


def test_late_move_gives_its_positive_gap(tmp_path):
    wwl = FALL[0] + 2e-9
    figures = measure(tmp_path, wwl3_fall=wwl, rwl5_fall=FALL[1] + 2e-9,
                      aq0_move=wwl + 2e-6, aq1_move=RISE[2] + 1e-9)
    assert abs(figures["gap_us"] - 2.0) < 1e-3


def test_worst_pair_in_either_order(tmp_path):
    wwl, rwl = FALL[0] + 2e-9, FALL[1] + 2e-9
    first = measure(tmp_path, wwl3_fall=wwl, rwl5_fall=rwl,
                    aq0_move=wwl + 3e-6, aq1_move=rwl + 1.5e-6)
    second = measure(tmp_path, wwl3_fall=wwl, rwl5_fall=rwl,
                     aq0_move=wwl + 1.5e-6, aq1_move=rwl + 3e-6)
    assert abs(first["gap_us"] - 1.5) < 1e-3
    assert abs(second["gap_us"] - 1.5) < 1e-3


def test_precharge_margin_is_signed(tmp_path):
    # precharge returns 3 ns after the read word line starts to fall
    rwl = FALL[1] + 2e-9
    figures = measure(tmp_path, wwl3_fall=FALL[0] + 2e-9, rwl5_fall=rwl,
                      aq0_move=RISE[1] + 1e-9, aq1_move=RISE[2] + 1e-9)
    assert abs(figures["pch_margin_ns"] - (3.0 + 0.5 - 0.9)) < 0.05


def test_word_line_that_never_falls_fails(tmp_path):
    figures = measure(tmp_path, wwl3_fall=70e-6, rwl5_fall=FALL[1] + 2e-9,
                      aq0_move=RISE[1] + 1e-9, aq1_move=RISE[2] + 1e-9)
    assert figures["gap_us"] <= -1e3


def test_missing_clock_fails(tmp_path):
    figures = measure(tmp_path, wwl3_fall=FALL[0] + 2e-9, rwl5_fall=FALL[1] + 2e-9,
                      aq0_move=RISE[1] + 1e-9, aq1_move=RISE[2] + 1e-9, drop=("clk",))
    assert figures["gap_us"] is None or figures["gap_us"] <= -1e3
