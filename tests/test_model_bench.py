# ----------------------------------------------------------------------------
# test_model_bench.py  known-answer tests of the model bench measures
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as mb  # noqa: E402
import model_measure as mm  # noqa: E402

VDDA = 0.6
VDDP = 1.2


def ramp(time, start, stop, low, high):
    """A level that moves linearly from low at start to high at stop."""
    return np.interp(time, [time[0], start, stop, time[-1]], [low, low, high, high])


def pulse(time, start, stop, level, idle=0.0):
    return np.where((time >= start) & (time < stop), level, idle)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_table_and_crossings_of_known_ramps():
    table = mm.read_table(CASES / "ramps.dat")
    time = mm.column(table, "time")
    assert mm.cross(time, mm.column(table, "a"), 0.6, "rise") == pytest.approx(15e-9, abs=1e-12)
    assert mm.cross(time, mm.column(table, "b"), 0.3, "fall") == pytest.approx(33e-9, abs=1e-12)
    with pytest.raises(mm.MeasureError):
        mm.cross(time, mm.column(table, "a"), 0.6, "fall")
    with pytest.raises(mm.MeasureError):
        mm.column(table, "missing")


def test_charge_above_idle_of_a_known_pulse():
    # 2 uA above a 0.1 uA idle level for 50 ns is 100 fC
    table = mm.read_table(CASES / "ramps.dat")
    time, current = mm.column(table, "time"), mm.column(table, "i(vsup)")
    idle = -mm.average(time, current, 0, 30e-9)
    assert idle == pytest.approx(0.1e-6, rel=1e-6)
    assert mm.drawn_charge(time, current, 30e-9, 100e-9, idle) == pytest.approx(100e-15, rel=1e-3)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "header_only.dat", "absent.dat"])
def test_broken_waveform_file_fails(name):
    with pytest.raises(mm.MeasureError):
        mm.read_table(CASES / name)


def test_printed_values_and_their_failures():
    values = mm.read_printed(CASES / "printed.log", ["model_access_ns", "model_read_errors"])
    assert values == {"model_access_ns": 15.25, "model_read_errors": 0}
    with pytest.raises(mm.MeasureError):
        mm.read_printed(CASES / "printed.log", ["model_hold_vddp_na"])
    with pytest.raises(mm.MeasureError):
        mm.read_printed(CASES / "printed.log", ["model_missing_ns"])


def test_run_statistics_add_up_over_runs():
    text = (CASES / "printed.log").read_text()
    assert mm.run_statistics(text) == {"cpu_s": 2.0, "points": 60, "iterations": 200}
    assert mm.run_statistics("no statistics here") is None
    with pytest.raises(mm.MeasureError):
        mm.run_statistics("Transient timepoints = 40\n")


# ----------------------------------------------------------------------------
# Bitline
# ----------------------------------------------------------------------------

def test_effective_current_of_a_linear_cell():
    # I = g V discharges a fixed capacitance from 0.6 to 0.3 V in C ln(2) / g,
    # so the equivalent constant current is 0.3 g / ln 2
    voltage = np.linspace(0, 0.75, 751)
    current = 2e-6 * voltage
    expected = 0.3 * 2e-6 / np.log(2)
    assert mm.effective_current(voltage, current, 0.3, 0.6) == pytest.approx(expected, rel=1e-4)
    assert mm.effective_current(voltage, 2 * current, 0.3, 0.6) == pytest.approx(2 * expected, rel=1e-4)
    with pytest.raises(mm.MeasureError):
        mm.effective_current(voltage, current, 0.3, 0.8)
    with pytest.raises(mm.MeasureError):
        mm.effective_current(voltage, current - 1e-6, 0.3, 0.6)


def test_bitline_equation_and_error():
    assert mm.bitline_ns(25.0, 0.6, 0.3, 1500.0) == pytest.approx(5.0)
    assert mm.access_error_pct(11.5, 10.0) == pytest.approx(15.0)
    assert mm.access_error_pct(8.5, 10.0) == pytest.approx(15.0)
    with pytest.raises(mm.MeasureError):
        mm.access_error_pct(float("nan"), 10.0)
    with pytest.raises(mm.MeasureError):
        mm.access_error_pct(10.0, 0.0)


def test_read_current_from_the_bitline_interval():
    # 25 fF losing 0.3 V in 5 ns is 1.5 uA, and the equation gives 5 ns back
    assert mb.read_current_na(25.0, 0.6, 0.3, 5.0) == pytest.approx(1500.0)
    assert mm.bitline_ns(25.0, 0.6, 0.3, mb.read_current_na(25.0, 0.6, 0.3, 5.0)) == pytest.approx(5.0)
    with pytest.raises(mb.BenchError):
        mb.read_current_na(25.0, 0.6, 0.3, -1.0)


def test_slowest_in_either_order():
    assert mm.slowest([(0, 1.0), (1, 3.0), (2, 2.0)]) == (1, 3.0)
    assert mm.slowest([(2, 2.0), (1, 3.0), (0, 1.0)]) == (1, 3.0)
    with pytest.raises(mm.MeasureError):
        mm.slowest([])


# ----------------------------------------------------------------------------
# Core read
# ----------------------------------------------------------------------------

def core_table(slow_column=None, drop=None):
    """A read at 100 ns: rd_buf at VDDP/2 at 102.5 ns, RWL at 103.5 ns, RBL
    through a 0.3 V trip at 108.5 ns, SO at VDDA/2 at 110.5 ns and the
    shifter at VDDP/2 at 113.5 ns. slow_column is 3 ns later in every stage
    after the word line. Precharge returns at 620.5 ns and RBL is back at
    90 % of VDDA 10 ns later."""
    time = np.linspace(0, 1220e-9, 24401)
    table = {"time": time,
             "rd_buf": ramp(time, 102e-9, 103e-9, 0, VDDP),
             "rwl0": ramp(time, 103e-9, 104e-9, 0, VDDP),
             "pch_buf": ramp(time, 100e-9, 101e-9, 0, VDDP) - ramp(time, 620e-9, 621e-9, 0, VDDP)}
    for k in range(16):
        late = 3e-9 if k == slow_column else 0.0
        # RBL falls at 0.06 V/ns from 103.5 ns, so 0.3 V below VDDA takes 5 ns
        fall = ramp(time, 103.5e-9 + late, 113.5e-9 + late, VDDA, 0)
        rise = np.clip((time - 620.5e-9) / 10e-9 * 0.9 * VDDA, 0, VDDA)
        table[f"xcore.rbl{k}"] = np.where(time > 620.5e-9, rise, fall)
        table[f"so{k}"] = ramp(time, 110e-9 + 2 * late, 111e-9 + 2 * late, 0, VDDA) * (time < 640e-9)
        table[f"ls{k}"] = ramp(time, 113e-9 + 3 * late, 114e-9 + 3 * late, 0, VDDP) * (time < 650e-9)
    for supply in ("vdda", "vlsa", "vlsp", "vdec", "vwl", "vrep", "vbuf", "vseq"):
        table[f"i({supply})"] = pulse(time, 0, time[-1] + 1, -1e-9)
    # 1 uA above idle on VDDA for 100 ns is 100 fC, 2 uA on the shifters 200 fC
    table["i(vdda)"] = table["i(vdda)"] + pulse(time, 200e-9, 300e-9, -1e-6)
    table["i(vlsp)"] = table["i(vlsp)"] + pulse(time, 200e-9, 300e-9, -2e-6)
    if drop:
        del table[drop]
    return table


def test_core_figures_of_a_known_read():
    figures = mb.core_figures(core_table(), VDDA, VDDP, 0.3, 100e-9, 1200e-9)
    assert figures["t_wordline_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["t_bitline_ns"] == pytest.approx(5.0, abs=0.01)
    assert figures["t_sense_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["t_shift_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["slope_v_per_s"] == pytest.approx(0.06e9, rel=1e-3)
    assert figures["t_precharge_ns"] == pytest.approx(10.0, abs=0.05)
    assert figures["q_core_fc"] == pytest.approx(100.0, rel=1e-3)
    assert figures["q_shift_fc"] == pytest.approx(200.0, rel=1e-3)
    assert figures["i_core_idle_na"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("column", [0, 15])
def test_core_figures_take_the_slowest_column(column):
    figures = mb.core_figures(core_table(slow_column=column), VDDA, VDDP, 0.3, 100e-9, 1200e-9)
    assert figures["slow_column"] == column
    assert figures["t_bitline_ns"] == pytest.approx(8.0, abs=0.01)
    assert figures["t_sense_ns"] == pytest.approx(5.0, abs=0.01)
    assert figures["t_shift_ns"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("drop", ["rwl0", "so7", "i(vlsp)"])
def test_core_figures_fail_on_a_missing_signal(drop):
    with pytest.raises(mm.MeasureError):
        mb.core_figures(core_table(drop=drop), VDDA, VDDP, 0.3, 100e-9, 1200e-9)


def test_core_figures_fail_when_a_bitline_stays_high():
    table = core_table()
    table["xcore.rbl4"] = np.full_like(table["time"], VDDA)
    with pytest.raises(mm.MeasureError):
        mb.core_figures(table, VDDA, VDDP, 0.3, 100e-9, 1200e-9)


# ----------------------------------------------------------------------------
# Sequencer and whole-macro read
# ----------------------------------------------------------------------------

PLAN = mb.schedule(2e-6)


def sequencer_table(slow_bit=None, latch_ns=0.5):
    """CLK at VDDP/2 at 4000.5 ns, rep_start 0.2 ns later, rep_done 1.5 ns
    after that and rd_buf 0.4 ns after rep_done. Each DOUT pulses high, then
    falls through VDDP/2 latch_ns after its shifter (slow_bit 1 ns later)."""
    time = np.linspace(0, 6000e-9, 120001)
    table = {"time": time,
             "clk": ramp(time, 4000e-9, 4001e-9, 0, VDDP) * (time < 5000e-9),
             "rep_start": ramp(time, 4000.2e-9, 4001.2e-9, 0, VDDP),
             "rep_done": ramp(time, 4001.7e-9, 4002.7e-9, 0, VDDP),
             "rd_buf": ramp(time, 4002.1e-9, 4003.1e-9, 0, VDDP)}
    for k in range(16):
        late = 1e-9 if k == slow_bit else 0.0
        table[f"ls{k}"] = ramp(time, 4020e-9, 4021e-9, 0, VDDP)
        rise = ramp(time, 4000.5e-9, 4001.5e-9, 0, VDDP)
        fall = ramp(time, 4020e-9 + latch_ns * 1e-9 + late, 4021e-9 + latch_ns * 1e-9 + late, 0, VDDP)
        table[f"dout{k}"] = rise - fall
    for supply in ("vseq", "vrep", "vbufd", "vbufr"):
        table[f"i({supply})"] = pulse(time, 0, 1e-3, -3e-9) + pulse(time, 3000e-9, 1e-3, 1e-9)
    # 1.5 uA above idle for 200 ns of the read is 300 fC
    table["i(vseq)"] = table["i(vseq)"] + pulse(time, 4000e-9, 4200e-9, -1.5e-6)
    return table


def test_sequencer_figures_of_a_known_read():
    figures = mb.sequencer_figures(sequencer_table(), VDDP, PLAN)
    assert figures["t_seq_ns"] == pytest.approx(0.2 + 0.4, abs=0.01)
    assert figures["t_replica_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["t_latch_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["q_vseq_fc"] == pytest.approx(300.0, rel=1e-3)
    assert figures["i_vseq_retention_na"] == pytest.approx(3.0, rel=1e-6)
    assert figures["i_vseq_awake_na"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("bit", [0, 15])
def test_sequencer_takes_the_slowest_latch(bit):
    figures = mb.sequencer_figures(sequencer_table(slow_bit=bit), VDDP, PLAN)
    assert figures["t_latch_ns"] == pytest.approx(1.5, abs=0.01)


def test_transistor_access_from_the_last_pin():
    table = sequencer_table(slow_bit=9)
    table["i(vdda)"] = pulse(table["time"], 4000e-9, 4100e-9, -1e-6)
    table["i(vddp)"] = pulse(table["time"], 4000e-9, 4100e-9, -10e-6)
    figures = mb.transistor_figures(table, VDDA, VDDP, PLAN)
    # clock at 4000.5 ns, last pin at 4020.5 + 0.5 + 1 ns
    assert figures["transistor_access_ns"] == pytest.approx(21.5, abs=0.01)
    assert figures["transistor_access_from_edge_ns"] == pytest.approx(22.0, abs=0.01)
    # 100 fC at 0.6 V and 1 pC at 1.2 V
    assert figures["transistor_read_energy_pj"] == pytest.approx(0.06 + 1.2, rel=1e-3)


def test_transistor_terms_on_the_last_pin_column():
    # RWL at 4003.6 ns, RBL through 0.3 V at 4009 ns (column 9 at 4010 ns),
    # SO at 4011 ns, the shifter at 4020.5 ns and DOUT 9 last at 4022 ns
    table = sequencer_table(slow_bit=9)
    time = table["time"]
    table["rwl0"] = ramp(time, 4003.1e-9, 4004.1e-9, 0, VDDP)
    for k in range(16):
        late = 1e-9 if k == 9 else 0.0
        table[f"xcore.rbl{k}"] = ramp(time, 4004e-9 + late, 4014e-9 + late, VDDA, 0)
        table[f"so{k}"] = ramp(time, 4010.5e-9, 4011.5e-9, 0, VDDA)
    terms = mb.transistor_terms(table, VDDA, VDDP, 0.3, PLAN)
    assert terms["transistor_t_seq_ns"] == pytest.approx(0.6, abs=0.01)
    assert terms["transistor_t_replica_ns"] == pytest.approx(1.5, abs=0.01)
    assert terms["transistor_t_wordline_ns"] == pytest.approx(1.0, abs=0.01)
    assert terms["transistor_t_bitline_ns"] == pytest.approx(6.4, abs=0.01)
    assert terms["transistor_t_sense_ns"] == pytest.approx(1.0, abs=0.01)
    assert terms["transistor_t_shift_ns"] == pytest.approx(9.5, abs=0.01)
    assert terms["transistor_t_latch_ns"] == pytest.approx(1.5, abs=0.01)
    del table["so9"]
    with pytest.raises(mm.MeasureError):
        mb.transistor_terms(table, VDDA, VDDP, 0.3, PLAN)


def test_transistor_access_fails_when_a_pin_stays_high():
    table = sequencer_table()
    table["dout3"] = ramp(table["time"], 4000.5e-9, 4001.5e-9, 0, VDDP)
    table["i(vdda)"] = table["i(vddp)"] = pulse(table["time"], 4000e-9, 4100e-9, -1e-6)
    with pytest.raises(mm.MeasureError):
        mb.transistor_figures(table, VDDA, VDDP, PLAN)


def test_transistor_energy_fails_without_a_supply_current():
    table = sequencer_table()
    table["i(vdda)"] = np.zeros_like(table["time"])
    table["i(vddp)"] = pulse(table["time"], 4000e-9, 4100e-9, -1e-6)
    with pytest.raises(mb.BenchError):
        mb.transistor_figures(table, VDDA, VDDP, PLAN)


# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

def write_table(q_first, slow_cell=None):
    """WWL at 10 % of VDDP at 50.1 ns. Q falls through VDDA/2 at 51 ns and QB
    rises at 51.5 ns, or the other way round; slow_cell is 1 ns later."""
    time = np.linspace(0, 150e-9, 15001)
    table = {"time": time, "wwl": ramp(time, 50e-9, 51e-9, 0, VDDP)}
    for k in range(16):
        late = 1e-9 if k == slow_cell else 0.0
        q_at, qb_at = (51e-9, 51.5e-9) if q_first else (51.5e-9, 51e-9)
        table[f"xc{k}.q"] = ramp(time, q_at - 0.1e-9 + late, q_at + 0.1e-9 + late, VDDA, 0)
        table[f"xc{k}.qb"] = ramp(time, qb_at - 0.1e-9 + late, qb_at + 0.1e-9 + late, 0, VDDA)
    return table


@pytest.mark.parametrize("q_first", [True, False])
def test_write_takes_the_later_node(q_first):
    assert mb.write_figure(write_table(q_first), VDDA, VDDP, 50e-9) == pytest.approx(1.4e-9, abs=1e-12)


@pytest.mark.parametrize("cell", [0, 15])
def test_write_takes_the_slowest_cell(cell):
    assert mb.write_figure(write_table(True, cell), VDDA, VDDP, 50e-9) == pytest.approx(2.4e-9, abs=1e-12)


def test_write_fails_when_a_cell_keeps_its_state():
    table = write_table(True)
    table["xc6.q"] = np.full_like(table["time"], VDDA)
    with pytest.raises(mm.MeasureError):
        mb.write_figure(table, VDDA, VDDP, 50e-9)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_figures_must_be_finite():
    assert mb.figure_lines({"a_ns": 1.5}) == ["a_ns = 1.5"]
    with pytest.raises(mb.BenchError):
        mb.figure_lines({"a_ns": float("inf")})


def test_command_fails_outside_the_sign_off():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
