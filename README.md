# URBAL

URBAL is a 256-bit near-threshold retention SRAM hard macro in IHP SG13G2,
organised as 16 words of 16 bits. It keeps a sensor microcontroller's samples
while the rest of the chip sleeps. The array runs from its own supply VDDA
(0.5 to 0.7 V) and stays powered in retention, while the decoders, word-line
drivers, level-up shifters and the access sequencer run from VDDP (1.08 to
1.32 V) behind PMOS headers. Every device is sg13_lv.

The cell is the single-ended, read-decoupled 10T cell. A 6T core holds Q and
QB, and a read buffer (two read devices in parallel, a read access device and
a PMOS holding the buffer node at VDDA) reads QB onto the read bitline RBL.
The buffer's source is a per-row virtual ground VGND, driven low only while
that row's read word line is high. Unselected rows hold VGND at VDDA, so their
buffers put no leakage onto RBL whatever they store. RBL is precharged by a
PMOS and sensed by an inverter skewed towards mid-supply, and a current-mirror
shifter returns the result to 1.2 V.

## 1. Block diagram

```
          VDDP domain                               VDDA domain
 CLK RST_N MEN WEN REN ADDR[3:0] DIN[15:0]
        |
 +------v-------+  wr_en  +-----------+ WWL[15:0] +--------------------------+
 | urbal_seq    |-------->| decoder + |---------->|                          |
 | (std cells)  |  rd_en  | WL driver |           |  urbal_array 16 x 16     |
 |              |-------->|  (g) x2   | RWL[15:0] |  10T cells, VGND driver  |
 |              |         +-----------+---------->|  per row                 |
 |              |  din    +-----------+ BL/BLB    |                          |
 |              |-------->| write     |---------->|                          |
 |              |         | driver (g)|           +------------+-------------+
 |              |  pch_b  +-----------+                        | RBL[15:0]
 |              |-------------------------------->  precharge + skewed sense
 |              |  sleep, clamp  headers: VDDP->VDDPG, VDDA->VDDAG  | SO[15:0]
 |              |<----------------- level-up shifter <----------+
 +------+-------+  ls_out[15:0] (1.2 V)
        v DOUT[15:0]
```

Blocks marked (g) run from the gated rails. Each block is one SPICE
subcircuit in spice/, and the sequencer is rtl/urbal_seq.sv, synthesised onto
sg13g2_stdcell. A real-number SystemVerilog model of the macro
(model/urbal_model.sv) predicts access time, read energy and hold current
from block runs, and the datasheet is doc/datasheet.rst.

## 2. Results

The table below gives the figure of each row of the specification. "CI run"
is the clean-clone run of .ci/run on commit fb7fedd, which the URBAL run table
(doc/run_table.rst) names, with an empty HOME, on an 8-core machine that was
running other simulations at the same time. It took 53 minutes of wall time
and 307 CPU minutes of ngspice transient, and the flow bench about one CPU
minute more. Its benches took the same time points and Newton iterations as
the CI run of c999feb, which took 44 minutes and 253 CPU minutes on a
machine without other load, and every figure is the same. The datasheet (doc/datasheet.rst) gives
every figure by corner, with the interface timing, power by mode and curves. The core (array, precharge,
sense and VGND drivers) is drawn (layout/urbal_core.py) and every bench that
holds it runs on its extraction with capacitance, so those figures are marked
"extracted". The periphery and the sequencer are schematics, and the
whole-macro benches hold one sequencer as transistors.

| Row | Limit | Corner | Figure | Source | Run |
|-----|-------|--------|--------|--------|-----|
| pattern, wrong bits of 128 | 0 | all five | 0 at tt, fast, sf and fs; at slow the run stopped with a time step too small at 160.28 us, during the read of word 9 (missed) | extracted | pattern bench, CI run |
| all_words, wrong bits of 256 | 0 | tt | 0 | extracted | all_words bench, CI run |
| access | 5 us max | slow | 0.311 us, the read of 0x0000 (extracted, whole-macro read of the model bench with a 10 ns maximum step, CI run). The access bench, which the sign-off reads, gives 0.253 us, and its 0.1 us maximum step understates the slow figure. 15 ns at tt and 6.7 ns at fast (access bench) | extracted | model bench and access bench, CI run |
| column_match, word line to bitline | 10 % max | tt, slow, fast | 2.1 % at tt, 5.8 % at slow, 0 % at fast | extracted | access bench, CI run |
| hold_snm, min of 30 samples | 60 mV min | all five at 0.5 V | 188.3, 182.8, 176.3, 160.2 and 176.1 mV at tt, slow, fast, sf and fs | schematic | snm bench, CI run |
| read1_margin, min of 20 samples | 50 mV min | fast | 332.4 mV | extracted | read1 bench, CI run |
| hold_current | 30 nA max | tt | 1.79 nA, 1.59 nA of it in the core (VDDP 51.2 nA, 31.1 nA of it in the level shifters and 18.4 nA in the sequencer) | extracted | hold bench, CI run |
| read_energy, worst of three patterns | 3 pJ max | tt | 3.47 pJ for 0x0000 after 0x0000, missed (0.36 pJ VDDA, 3.11 pJ VDDP); 3.12 pJ for 0 after 1, 1.85 pJ for 1 after 0 | extracted | energy bench, CI run |
| hold_current_fast (stretch) | 150 nA max | fast | 178 nA, missed (VDDP 1.86 uA) | extracted | hold bench, CI run |
| retention_dip (stretch) | 0 bits | tt | 0, met (VDDA down to 300 mV) | extracted | retention bench, CI run |
| model_agreement, model access against the transistors | 15 % max | all five | 0.09 % at tt, 1.77 % at slow, 0.81 % at fast, 0.55 % at sf, 0.36 % at fs (305.8 against 311.3 ns at slow) | model against extracted | model bench, CI run |
| logic_bench, failed checks of 4,004 | 0 | one | 0 | sequencer RTL around the model | logic bench, CI run |
| logic_reset, unknown outputs after reset | 0 | one | 0 | synthesised netlist in Icarus | logic bench, CI run |
| flow_drc and flow_antenna, violations | 0 | flow's slow and fast | 0 and 0 | routed sequencer | flow bench, CI run |
| flow_setup_slack and flow_hold_slack | 0 ns min | flow's slow and fast, 5 % derate | 0 ns (latch time borrowed) and 0.071 ns | routed sequencer | flow bench, CI run |

The project's own rows guard the design review. They are listed in the
table below.

| Row | Limit | Corner | Figure | Source | Run |
|-----|-------|--------|--------|--------|-----|
| race_gap, word line down to the next decoder input or bitline move, signed | 2 us min | all five | 10.0 us at tt, fast, sf and fs; not measured at slow (run stopped) | extracted | pattern bench, CI run |
| race_precharge, precharge on after the read word line is down | 0 ns min | all five | 1.6 ns at sf, 1.8 at fast, 2.1 at tt, 2.9 at fs; not measured at slow (run stopped) | extracted | pattern bench, CI run |
| wake_readback, wrong bits after sleep and wake | 0 | all five | 0 at tt, fast, sf and fs; not reached at slow | extracted | pattern bench, CI run |
| wake_inrush, peak VDDP current at wake | 2 mA max | all five | 1.02 mA at fast, 0.89 at sf, 0.67 at tt, 0.44 at fs; not reached at slow | extracted | pattern bench, CI run |
| wake_time, wake edge to VDDPG at 90 % | 500 ns max | all five | 19.4 to 30.4 ns; not reached at slow | extracted | pattern bench, CI run |
| read_worst, slowest of 256 cells, word line to shifter output | 4.5 us max | slow | 0.633 us (16 columns of 16 cells with mismatch) | schematic | read_worst bench, CI run |
| powerup_vddp_current, VDDP current with VDDA absent and with both supplies up | 1 uA max | all five | 0.059 uA at tt, 0.026 at sf, 0.60 at fs; 1.71 uA at fast (missed); at slow the run stops during the supply ramps (design notes 4.19) | extracted | powerup bench, CI run |
| powerup_shifter, settled shifter output | 100 mV max | all five | at most 0.004 mV at tt, fast, sf and fs; not measured at slow, as above | extracted | powerup bench, CI run |
| shifter_rest_high, shifter output after an unrelated VDDP edge | 90 % of VDDP min | all five | at least 99.99 % at every corner | schematic | shifter_rest bench, CI run |
| shifter_rest_mirror, mirror node below VDDP at rest | 10 mV max | all five | 0.24 mV at fast, at most 0.01 mV elsewhere | schematic | shifter_rest bench, CI run |
| core_read, slowest column of the drawn core | 1000 ns max | tt, slow, fast | 8.1 ns at tt, 94.5 ns at slow, 3.9 ns at fast | extracted | core_read bench (signoff/urbal_core.toml), CI run |

The drawn core is signed off by its own configuration, signoff/urbal_core.toml:
zero DRC errors in the kit's deck, an LVS match of 2,640 devices and 83
ports, an area of 10,821 um2 and 2,160 fF of wiring. The kit rules that the
deck does not judge (LU.b and the wide-metal spacings) are measured by
scripts/layout_rules.py, which `make rules` runs in CI: the worst substrate
tie is 4.71 um from its diffusion against 20 um.

Four planted faults are run by `signoff run`, and the CI run caught all
four. A bit cell whose right pull-up has its gate on its own drain fails
hold_snm. A level shifter with the widths of its mirror diode and mirror
output swapped fails shifter_rest_high at slow, and it moves the model's
shifter delay from 5.0 to 22.5 ns at tt (design notes 7.4). A sequencer whose
precharge no longer waits for the replica read word line fails the logic
bench. A core layout without the via from a read bitline to its sense gate
fails LVS.

The rows still open, with their reasons, are listed in signoff/pending, which
CI prints. The CPU time, time points and Newton iterations of every bench are
in the URBAL run table (doc/run_table.rst).

## 3. Interface

Every signal port is at VDDP levels, and inputs are sampled on the rising
edge of CLK. The ports are listed below.

| Port | Dir | Function |
|------|-----|----------|
| CLK | in | clock, 50 % duty, stopped low in retention |
| RST_N | in | asynchronous reset of the sequencer, active low, held low while VDDP rises |
| MEN | in | 1 enables the periphery, 0 selects retention |
| WEN | in | write request |
| REN | in | read request |
| ADDR[3:0] | in | word address |
| DIN[15:0] | in | write data |
| DOUT[15:0] | out | read data, final by the access time. It can start to change within 1 ns of CLK rising at the pin, so no output hold is given, and it is captured before the next rising edge of CLK |
| VDDA | supply | array, 0.5 to 0.7 V |
| VDDP | supply | periphery and sequencer, 1.08 to 1.32 V |
| VSS | supply | common ground |

A write and a read requested in the same cycle perform the write only. A
request while MEN is low, or in the cycle in which MEN rises, is ignored. To
enter retention, MEN is lowered and CLK must give exactly one more rising
edge, then return low before it stops, so that the sequencer samples MEN low.
The word-line and shifter clamps are released half a cycle after the headers
turn on, and the first access is allowed one cycle after MEN rises.

DOUT passes through a latch that is transparent in a read's high phase.
Because the read bitlines start precharged, every DOUT bit first goes high
and a bit that reads 0 falls again, so a read of 0 after 0 pulses each such
bit. DOUT must be sampled after the access time. Because of that first
rise, DOUT can start to change within 1 ns of CLK rising at the pin, so no
output hold is given. DOUT is captured before the next rising edge of CLK.
The timing and energy figures are for 10 fF on each DOUT pin (a
standard-cell input and 40 um of wire).

The clock period is 1 to 10 us at 50 % duty, and the high phase must not
exceed 5 us, so that a read of 1 keeps its precharged bitline (read1
bench). The shortest period of 1 us does not hold at slow. There, with
mismatch, the slowest cell reaches the shifter output 0.633 us after its
word line (read_worst bench, schematic, CI run), later than the 0.5 us high
phase, and reads at a 1 us period fail. At slow the clock period is 10 us.

## 4. Use

The project needs the `signoff` command, the sign-off of this project, which
judges every bench against the locked limits. Only a run whose last line is
SIGNOFF PASS is signed off.

Set-up, on a machine with the IHP SG13G2 kit under PDK_ROOT, Yosys, Icarus
Verilog, KLayout, ngspice and OpenROAD-flow-scripts under FLOW_HOME:

    python3 -m pip install pytest numpy matplotlib && make all

Test (Python measurement tests, the logic runner's tests and the sequencer's
RTL and gate-level test):

    make test

The main job, the pattern bench at tt:

    signoff sim signoff/urbal.toml pattern --corner tt

The whole sign-off is `signoff run signoff/urbal.toml`, which .ci/run calls.
Other targets run one part alone: `make model-bench MODEL_CORNER=slow` (the
model against the transistors at one corner), `make logic` (the logic bench
and the reset test), `make flow` (the sequencer through the stock flow),
`make crossings` (the supply crossings, outside CI), `make step-check` (the
slow whole-macro benches again with a tenth of their maximum step, outside
CI) and `make datasheet RUN=...` (the datasheet's tables and curves from the
last sign-off run).

## 5. Files

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| spice/ | one hand-written subcircuit per block, and the macro |
| rtl/ | the access sequencer |
| model/ | the real-number SystemVerilog model of the macro and its read testbench |
| bench/ | the row benches, one ngspice deck each |
| bench/blocks/ | the block benches, run by hand with `signoff sim` |
| bench/measure/ | measurements that the row benches include (readback, races, inrush, read energy, read glitch, read timing, worst read) |
| bench/stimulus/ | generated includes: input waveforms by scripts/stimulus.py, stored cell states by scripts/initial_states.py, power-up states by scripts/power_up_states.py |
| bench/model/, bench/logic/ | the model bench's block and read decks, and the logic bench with the reset test |
| flow/ | the sequencer's stock OpenROAD flow: script, configuration, constraints and hooks |
| scripts/ | synthesis, netlist writer, stimulus and stored-state generators, bench copies with other solver settings, array generator, SNM post script, model bench and its measures, layout rule measurement and picture, run table, datasheet tables and curves |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests with their cases, and the sequencer test |
| layout/ | the core layout script, KLayout with the kit's PCells (`make layout`) |
| doc/ | the datasheet with its curves, design notes, the design review table, the run table and the core layout picture |
