# ----------------------------------------------------------------------------
# model_measure.py  waveform measures of the model bench
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by lower-case vector name."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    scale = table[names[0]]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return table


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"no vector '{name}' in the waveform file")
    return table[key]


def read_printed(path, names):
    """Values of 'name = value' lines, one of each name, all finite."""
    text = Path(path).read_text() if Path(path).exists() else ""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} lines '{name} = ...', one expected")
        value = float(found[0]) if re.fullmatch(r"[-+0-9.eE]+", found[0]) else math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}: '{name}' is not a finite number ({found[0]})")
        values[name] = value
    return values


def run_statistics(text):
    """CPU seconds, time points and Newton iterations that rusage printed,
    summed over the runs of a log; None for a log with no transient."""
    labels = {"cpu_s": "Transient analysis time", "points": "Transient timepoints",
              "iterations": "Total iterations"}
    found = {}
    for key, label in labels.items():
        matches = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if matches:
            found[key] = sum(float(match) for match in matches)
    if not found:
        return None
    if len(found) != len(labels):
        raise MeasureError("rusage lines missing from the log")
    return found


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Interpolated times at which value passes level, rising, falling or either."""
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in change:
        rising = above[index + 1]
        if (edge == "rise" and not rising) or (edge == "fall" and rising):
            continue
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t0)
    return times


def cross(time, value, level, edge, after=-math.inf, before=math.inf, which="first", name="signal"):
    """One crossing inside (after, before); a signal that never crosses fails."""
    found = [t for t in crossings(time, value, level, edge) if after < t < before]
    if not found:
        raise MeasureError(f"{name} never {edge}s through {level:.4g} between {after:.4g} and {before:.4g} s")
    return found[0] if which == "first" else found[-1]


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the waveform")
    return float(np.interp(at, time, value))


# ----------------------------------------------------------------------------
# Charge and current
# ----------------------------------------------------------------------------

def _window(time, value, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def integral(time, value, start, stop):
    t, v = _window(time, value, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def average(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def drawn_charge(time, current, start, stop, idle):
    """Charge that a supply delivers in a window above its idle current.
    ngspice gives a delivering source a negative current."""
    return -integral(time, current, start, stop) - idle * (stop - start)


# ----------------------------------------------------------------------------
# Read path
# ----------------------------------------------------------------------------

def slowest(delays):
    """Index and value of the largest of a list of (label, delay) pairs."""
    if not delays:
        raise MeasureError("no delays to pick the slowest from")
    label, delay = max(delays, key=lambda pair: pair[1])
    return label, delay


def effective_current(voltage, current, low, high):
    """Constant current that discharges a fixed capacitance from high to low
    in the same time as the current I(V) does: (high - low) / integral dV / I."""
    order = np.argsort(voltage)
    v, i = voltage[order], current[order]
    if v[0] > low or v[-1] < high:
        raise MeasureError(f"the sweep from {v[0]:.4g} to {v[-1]:.4g} V does not span {low:.4g} to {high:.4g} V")
    t, inverse = _window(v, 1 / np.where(i > 0, i, np.nan), low, high)
    if not np.all(np.isfinite(inverse)):
        raise MeasureError("the read current is not positive over the swing")
    return (high - low) / float(np.sum((inverse[1:] + inverse[:-1]) * np.diff(t)) / 2)


def bitline_ns(c_rbl_ff, vdda, v_trip, i_read_na):
    return 1e3 * c_rbl_ff * (vdda - v_trip) / i_read_na


def access_error_pct(model_ns, transistor_ns):
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns)) or transistor_ns <= 0 or model_ns <= 0:
        raise MeasureError(f"access times {model_ns} and {transistor_ns} ns cannot be compared")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns
