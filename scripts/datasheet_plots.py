#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py  datasheet curves from sign-off run folders
# ----------------------------------------------------------------------------

import argparse
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import snm_square  # noqa: E402

FIGURE_SIZE = (5.0, 3.6)
DPI = 100


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Hold butterfly
# ----------------------------------------------------------------------------

def square_corners(forward, backward):
    """Opposite corners of the largest square in each lobe, in (Q, QB)."""
    u_f, v_f = snm_square.rotated(forward[:, 0], forward[:, 1], "forward")
    u_b, v_b = snm_square.rotated(backward[::-1, 1], backward[::-1, 0], "backward")
    grid = np.union1d(u_f, u_b)
    grid = grid[(grid >= max(u_f[0], u_b[0])) & (grid <= min(u_f[-1], u_b[-1]))]
    distance = np.interp(grid, u_f, v_f) - np.interp(grid, u_b, v_b)

    corners = []
    for side in (distance > 0, distance < 0):
        if not side.any():
            raise PlotError("butterfly has a lobe missing")
        index = np.flatnonzero(side)[np.argmax(np.abs(distance[side]))]
        u = grid[index]
        ends = (np.interp(u, u_f, v_f), np.interp(u, u_b, v_b))
        corners.append([((u + v) / math.sqrt(2), (v - u) / math.sqrt(2)) for v in ends])
    return corners


def worst_butterfly(folder, corner):
    best = None
    for sample in sorted(glob.glob(os.path.join(folder, "spec", "snm", f"{corner}_*"))):
        forward = snm_square.read_curve(os.path.join(sample, snm_square.FORWARD_FILE))
        backward = snm_square.read_curve(os.path.join(sample, snm_square.BACKWARD_FILE))
        side = min(snm_square.lobes(forward, backward))
        if best is None or side < best[0]:
            best = (side, forward, backward, os.path.basename(sample))
    if best is None:
        raise PlotError(f"no snm runs at {corner} in {folder}")
    return best


def plot_butterfly(folder, corner, out):
    side, forward, backward, sample = worst_butterfly(folder, corner)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(forward[:, 0], forward[:, 1], color="tab:blue", label="QB against Q")
    axes.plot(backward[:, 1], backward[:, 0], color="tab:red", label="Q against QB")
    for (x1, y1), (x2, y2) in square_corners(forward, backward):
        xs = [x1, x2, x2, x1, x1]
        ys = [y1, y1, y2, y2, y1]
        axes.plot(xs, ys, color="black", linewidth=0.8)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"Hold butterfly, {corner}, {sample}: SNM {side * 1e3:.1f} mV", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Read at slow
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """ngspice wrdata file: a time column before each vector."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise PlotError(f"{path}: expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: value not finite")
    time = data[:, 0]
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


READ_SIGNALS = ["rwl", "rbl", "so", "dout"]
READ_BEFORE = 0.1e-6
READ_AFTER = 1.0e-6


def plot_read(folder, out):
    path = os.path.join(folder, "spec", "access", "slow", "read_wave.dat")
    time, signals = read_columns(path, READ_SIGNALS)
    rwl = signals["rwl"]
    high = np.flatnonzero(rwl > rwl.max() / 2)
    if high.size == 0 or rwl.max() < 0.5:
        raise PlotError(f"{path}: the read word line never rises")
    start = time[high[0]]
    window = (time > start - READ_BEFORE) & (time < start + READ_AFTER)

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    labels = {"rwl": "RWL (VDDP)", "rbl": "RBL (VDDA)", "so": "SO (VDDA)", "dout": "DOUT (VDDP)"}
    for name in READ_SIGNALS:
        axes.plot((time[window] - start) * 1e6, signals[name][window], label=labels[name])
    axes.set_xlabel("time from RWL at VDDP/2 (us)")
    axes.set_ylabel("V")
    axes.set_title("Read of 0 at slow, column 0, extracted core", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Read energy by block
# ----------------------------------------------------------------------------

BLOCK_LINE = re.compile(r"^\s*(vdda|vddp)\s+(\w+)\s+(\S+)\s*$")


def energy_by_block(log_path, read):
    if not os.path.isfile(log_path):
        raise PlotError(f"{log_path}: missing")
    parts = {}
    inside = False
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            # The block lines of one read are interleaved with the measure
            # lines, and the next read's heading or a blank line ends them.
            if line.startswith("read ") and "by block" in line:
                if parts:
                    break
                inside = line.split()[1] == read
                continue
            if not inside:
                continue
            if not line.strip():
                break
            match = BLOCK_LINE.match(line)
            if not match:
                continue
            value = float(match.group(3))
            if not math.isfinite(value):
                raise PlotError(f"{log_path}: {match.group(2)} not finite")
            parts[(match.group(1), match.group(2))] = value
    if not parts:
        raise PlotError(f"{log_path}: no block energies for read {read}")
    return parts


def plot_energy(folder, read, out):
    parts = energy_by_block(os.path.join(folder, "spec", "energy", "tt", "run.log"), read)
    names = [f"{block} ({supply})" for supply, block in parts]
    values = list(parts.values())
    figure, axes = plt.subplots(figsize=(FIGURE_SIZE[0], 4.4))
    axes.barh(names, values, color=["tab:orange" if s == "vdda" else "tab:blue" for s, _ in parts])
    axes.invert_yaxis()
    axes.set_xlabel("energy per read (pJ)")
    axes.set_title(f"Read energy by block, tt, read {read}: {sum(values):.2f} pJ", fontsize=9)
    axes.tick_params(axis="y", labelsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("run", help="sign-off output folder, such as build/signoff/urbal")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--energy-read", default="2",
                        help="read of the energy bench: 1, 2 or 3 (2 is 0x0000 after 0x0000)")
    args = parser.parse_args(argv)

    try:
        plot_butterfly(args.run, "slow", os.path.join(args.out, "plot_butterfly.png"))
        plot_read(args.run, os.path.join(args.out, "plot_read_slow.png"))
        plot_energy(args.run, args.energy_read, os.path.join(args.out, "plot_energy.png"))
    except (PlotError, snm_square.CurveError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
