#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_logic.py  logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# Functional delays for the logic bench, not corner figures. They give the
# model an access time of 20 ns, well inside the 50 ns high phase, and each
# delay of the read path a different value so that a swapped pair shows.
FUNCTIONAL = {
    "vdda_v":                0.6,
    "vddp_v":                1.2,
    "t_seq_ns":              0.5,
    "t_replica_ns":          1.5,
    "t_wordline_ns":         1.0,
    "i_read_na":             500,
    "c_rbl_ff":              20,
    "v_trip_v":              0.3,
    "t_sense_ns":            2.0,
    "t_shift_ns":            2.5,
    "t_latch_ns":            0.5,
    "t_write_ns":            3.0,
    "t_precharge_ns":        10,
    "q_seq_fc":              1000,
    "q_periph_fc":           400,
    "q_shift_fc":            700,
    "q_core_fc":             550,
    "i_leak_vddp_na":        50,
    "i_leak_vdda_na":        3,
    "period_ns":             100,
    "i_hold_array_na":       1.5,
    "i_hold_vdda_periph_na": 0.3,
    "i_hold_vddp_na":        50,
    "stop_ns":               2000,
}


class BenchError(Exception):
    pass


def figure(output, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"^{name} = (-?\d+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (log {log})")
    if "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise BenchError(f"{Path(command[0]).name} stopped on a fatal error (log {log})")
    return result.stdout


def logic_bench(out, rtl):
    vvp_file = out / "tb_urbal_logic.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp_file),
         str(HERE / "tb_urbal_logic.sv"), str(ROOT / "model" / "urbal_model.sv"), str(rtl)],
        out / "logic_compile.log")
    plusargs = [f"+{name}={value}" for name, value in FUNCTIONAL.items()]
    output = run(["vvp", "-n", str(vvp_file)] + plusargs, out / "logic.log")
    return {"failures": figure(output, "failures"), "checks": figure(output, "checks")}


def reset_test(out, netlist, cells):
    for path in (netlist, cells):
        if not path.is_file():
            raise BenchError(f"{path} is missing (make seq build/seq/sg13g2_cells.v, or --build)")
    vvp_file = out / "tb_urbal_reset.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp_file),
         str(HERE / "tb_urbal_reset.sv"), str(netlist), str(cells)], out / "reset_compile.log")
    output = run(["vvp", "-n", str(vvp_file)], out / "reset.log")
    return {"reset_unknowns": figure(output, "reset_unknowns")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", choices=["logic", "reset"])
    parser.add_argument("--build", action="store_true",
                        help="make the sequencer netlist and cell models first")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "urbal_seq.sv")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "seq" / "urbal_seq.v")
    parser.add_argument("--cells", type=Path, default=ROOT / "build" / "seq" / "sg13g2_cells.v")
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        if args.only != "reset":
            figures.update(logic_bench(args.out, args.rtl.resolve()))
        if args.only != "logic":
            if args.build:
                made = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT),
                                       "seq", "build/seq/sg13g2_cells.v"],
                                      capture_output=True, text=True, timeout=600)
                sys.stderr.write(made.stdout + made.stderr)
                if made.returncode != 0:
                    raise BenchError("make seq build/seq/sg13g2_cells.v failed")
            figures.update(reset_test(args.out, args.netlist.resolve(), args.cells.resolve()))
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_logic: {used.ru_utime + used.ru_stime:.2f} CPU seconds in tools", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
