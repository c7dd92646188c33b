#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stimulus.py  macro bench stimulus and read schedule
# ----------------------------------------------------------------------------
"""Write the input waveforms and the read schedule of one macro bench.

The output is a SPICE include with one PWL source and one kit buffer per
macro input, and .csparam lines that give the bench's .control section the
sampling times and expected words (read_time<k>, read_word<k>, read_addr<k>,
read_edge<k>, nreads, sim_end), every accepted access (access_edge<k>,
access_kind<k>, access_addr<k>, naccess), every wake edge (wake_edge<k>,
nwakes), and the window in which the clock is stopped (stop_start,
stop_end), as .param for sources too. Inputs change 20 ns after a rising
edge, as a system's flip-flops would drive them.
"""

import argparse
import sys
from dataclasses import dataclass

from power_up_states import states

HOLD = 20e-9
EDGE = 1e-9
CORNER = 0.1e-9
SIGNALS = ["clk", "rst_n", "men", "wen", "ren"] + [f"addr{i}" for i in range(4)] + [f"din{i}" for i in range(16)]


@dataclass
class Cycle:
    men: int = 1
    wen: int = 0
    ren: int = 0
    addr: int = 0
    din: int = 0
    clock: bool = True


def write(addr, data):
    return Cycle(wen=1, addr=addr, din=data)


def read(addr):
    return Cycle(ren=1, addr=addr)


def idle(men=1, clock=True):
    return Cycle(men=men, clock=clock)


def wake():
    # the ignored cycle whose edge first samples MEN high
    return [idle()]


def sleep_and_stop(stopped):
    # exactly one rising edge samples MEN low, then the clock stays low
    return [idle(men=0)] + [idle(men=0, clock=False)] * stopped


CHECKER = 0xAAAA

# First, last and two interior words, each on its own pair of predecode
# lines, so that a swap of address bits maps a tested word onto another.
WORDS = [0, 6, 9, 15]


def checkerboard(phase):
    return [write(addr, CHECKER ^ (0xFFFF * ((index + phase) % 2))) for index, addr in enumerate(WORDS)]


def address_unique(addr):
    return ((addr * 0x1111) ^ 0xA5C3) & 0xFFFF


def scenario(name):
    cycles = wake()
    if name == "pattern":
        # The inverse is read back only after a sleep with the clock stopped,
        # so the same eight reads carry the wake check.
        cycles += checkerboard(0)
        cycles += [read(addr) for addr in WORDS]
        cycles += checkerboard(1)
        cycles += sleep_and_stop(2)
        cycles += wake()
        cycles += [read(addr) for addr in WORDS]
    elif name == "all_words":
        cycles += [write(addr, address_unique(addr)) for addr in range(16)]
        cycles += [read(addr) for addr in range(16)]
    elif name == "access":
        cycles += [write(1, 0xFFFF), write(2, 0x0000), read(1), read(2), read(1)]
    elif name == "energy":
        # After a first read, 0 after 1, 0 after 0 and 1 after 0, each
        # moving three or four address bits.
        cycles += [write(1, 0xFFFF), write(14, 0x0000), write(0, 0x0000), write(15, 0xFFFF)]
        cycles += [read(1), read(14), read(0), read(15)]
    elif name == "hold":
        cycles += [write(0, CHECKER), read(0)]
        cycles += sleep_and_stop(12)
    elif name == "retention":
        # first and last word, so that every column keeps a 0 and a 1
        cycles += [write(0, CHECKER), write(15, CHECKER ^ 0xFFFF)]
        cycles += sleep_and_stop(6)
        cycles += wake()
        cycles += [read(0), read(15)]
    else:
        raise SystemExit(f"stimulus: unknown scenario '{name}'")
    return cycles


def levels(cycles, period):
    """Return breakpoints of every input and the read schedule."""
    points = {signal: [] for signal in SIGNALS}
    memory = {}
    reads = []
    accesses = []
    wakes = []
    stopped = []
    men_before = 0

    def set_level(signal, time, value):
        trace = points[signal]
        if trace and trace[-1][1] == value:
            return
        if trace:
            trace.append((time, trace[-1][1]))
        trace.append((time + EDGE, value))

    for signal in SIGNALS:
        points[signal].append((0.0, 0))
    set_level("rst_n", period / 4, 1)

    for index, cycle in enumerate(cycles):
        edge = period * (index + 1)
        setup = edge - period + HOLD if index else period / 8
        set_level("men", setup, cycle.men)
        set_level("wen", setup, cycle.wen)
        set_level("ren", setup, cycle.ren)
        for bit in range(4):
            set_level(f"addr{bit}", setup, (cycle.addr >> bit) & 1)
        for bit in range(16):
            set_level(f"din{bit}", setup, (cycle.din >> bit) & 1)
        if not cycle.clock:
            stopped.append(edge)
            continue
        set_level("clk", edge, 1)
        set_level("clk", edge + period / 2, 0)

        if cycle.men and not men_before:
            wakes.append(edge)
        accepted = cycle.men and men_before and index > 0
        men_before = cycle.men
        if not accepted:
            continue
        if cycle.wen or cycle.ren:
            accesses.append((edge, 1 if cycle.wen else 2, cycle.addr))
        if cycle.wen:
            memory[cycle.addr] = cycle.din
        elif cycle.ren:
            if cycle.addr not in memory:
                raise SystemExit(f"stimulus: word {cycle.addr} is read before it is written")
            reads.append((edge, edge + 0.45 * period, cycle.addr, memory[cycle.addr]))

    end = period * (len(cycles) + 1)
    window = (stopped[0] - period / 2, stopped[-1] + period / 2) if stopped else (end, end)
    return points, reads, accesses, wakes, end, window


def edge_corners(trace):
    """Add collinear corners every 0.1 ns along each input edge."""
    # Every corner is a breakpoint, so no step spans an edge and the gates
    # behind it. A 0.4 ns step across the wake edge once ran Newton to NaN,
    # and at slow a plain input edge 20 ns after a write edge did the same.
    # Corners for 5 ns after each clock edge cost about 250 time points an
    # edge, because ngspice restarts at a tenth of the corner spacing and
    # first order after each one, and are left out now that the header gate
    # turns the gated rail on over tens of ns.
    dense = [trace[0]]
    for (start, before), (stop, after) in zip(trace, trace[1:]):
        if before != after:
            steps = round((stop - start) / CORNER)
            dense += [(start + k * CORNER, before + (after - before) * k / steps) for k in range(1, steps)]
        dense.append((stop, after))
    return dense


def level(value):
    if value in (0, 1):
        return "0" if value == 0 else "{vddp}"
    return f"{{{value:.3g}*vddp}}"


def pwl(trace, end):
    # Times carry 12 digits, so that corners 0.1 ns apart stay distinct late
    # in a long run.
    trace = edge_corners(trace)
    values = [f"{time:.12g} {level(value)}" for time, value in trace]
    values.append(f"{end:.12g} {level(trace[-1][1])}")
    return " ".join(values)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("name")
    parser.add_argument("--period", type=float, required=True, help="clock period in seconds")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    points, reads, accesses, wakes, end, window = levels(scenario(args.name), args.period)
    lines = [
        "* " + "-" * 76,
        f"* {args.name}.sp  stimulus of the {args.name} bench",
        "* " + "-" * 76,
        f"* Generated by scripts/stimulus.py {args.name} --period {args.period:g}. Do not edit.",
        "",
        "* Read schedule",
        f".csparam nreads={len(reads)}",
        f".csparam sim_end={end:.6g}",
        f".csparam period={args.period:.6g}",
        "",
        "* Clock stopped in retention, from the falling edge after the last edge",
        f".param stop_start={window[0]:.6g} stop_end={window[1]:.6g}",
        f".csparam stop_start={window[0]:.6g} stop_end={window[1]:.6g}",
    ]
    for index, (edge, sample, addr, word) in enumerate(reads):
        lines.append(f".csparam read_edge{index}={edge:.6g} read_time{index}={sample:.6g} "
                     f"read_addr{index}={addr} read_word{index}={word}")
    lines += ["", "* Access schedule, kind 1 for a write and 2 for a read",
              f".csparam naccess={len(accesses)}"]
    for index, (edge, kind, addr) in enumerate(accesses):
        lines.append(f".csparam access_edge{index}={edge:.6g} access_kind{index}={kind} access_addr{index}={addr}")
    lines += ["", "* Wake edges, each the first to sample MEN high",
              f".csparam nwakes={len(wakes)}"]
    for index, edge in enumerate(wakes):
        lines.append(f".csparam wake_edge{index}={edge:.6g}")
    # A failed operating point would leave every cell balanced at mid-rail,
    # and 256 cells resolving together stall the transient. Power-up contents
    # come from a fixed seed instead.
    lines += ["", "* Power-up contents of the array"]
    lines += states("{vdd}")
    lines += ["", "* Inputs through kit buffers on the bench's VDDP (node vio)"]
    for signal in SIGNALS:
        lines.append(f"Vsrc_{signal} src_{signal} 0 PWL({pwl(points[signal], end)})")
        lines.append(f"Xdrv_{signal} {signal} src_{signal} vio 0 sg13g2_buf_2")
    lines.append("")
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
