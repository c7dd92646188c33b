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
sg13g2_stdcell.

## 2. Results

The table below gives the figure of each row of the specification. "CI run"
is a whole run of .ci/run on a clean clone of commit 4177a08, with an empty
HOME, on an 8-core machine. That run ended in SIGNOFF FAIL on two faults of
the sign-off configuration, both corrected since: the shifter_rest bench did
not declare that its mirror drop is printed in mV, and five pending rows
named extracted items that the configuration no longer reports. No figure
below depends on either. A second clean-clone run, of commit 8ae9867, ended
in SIGNOFF OPEN (every failing row on the pending list) after 55 minutes.
Every figure comes from the schematic,
because the core is not drawn yet. The whole-macro benches run the sequencer
as XSPICE digital primitives built from the synthesised netlist (the design
notes, section 4, say why), with kit buffers as transistors at its outputs.

| Row | Limit | Corner | Figure | Run |
|-----|-------|--------|--------|-----|
| pattern, wrong bits of 128 | 0 | all five | 0 at every corner | pattern bench, CI run |
| all_words, wrong bits of 256 | 0 | tt | 0 | all_words bench, CI run |
| access | 5 us max | slow | 0.524 us, the read of 0x0000 (25 ns at tt, 16 ns at fast) | access bench, CI run |
| column_match | 10 % max | tt, slow, fast | 0 % at tt and fast, 4.2 % at slow | access bench, CI run |
| hold_snm, min of 30 samples | 60 mV min | all five at 0.5 V | 188.3, 182.8, 176.3, 160.2 and 176.1 mV at tt, slow, fast, sf and fs | snm bench, CI run |
| read1_margin, min of 20 samples | 50 mV min | fast | 333.1 mV | read1 bench, CI run |
| hold_current | 30 nA max | tt | 1.75 nA (VDDP 17.3 nA) | hold bench, CI run |
| read_energy | 3 pJ max | tt | 3.01 pJ, missed (0.37 pJ VDDA, 1.65 pJ VDDP periphery, 1.00 pJ sequencer) | energy bench, CI run |
| hold_current_fast (stretch) | 150 nA max | fast | 181 nA, missed (VDDP 927 nA) | hold bench, CI run |
| retention_dip (stretch) | 0 bits | tt | 0, met (VDDA down to 300 mV) | retention bench, CI run |
| model_agreement, logic and flow rows | | | not built | |

The project's own rows guard the design review. They are listed in the
table below.

| Row | Limit | Corner | Figure | Run |
|-----|-------|--------|--------|-----|
| race_gap, word line down to the next decoder input or bitline move | 2 us min | all five | 10.0 us at every corner | pattern bench, CI run |
| race_precharge, precharge on after the read word line is down | 0 ns min | all five | 2.5 ns at sf, 2.6 to 2.8 ns elsewhere | pattern bench, CI run |
| wake_readback, wrong bits after sleep and wake | 0 | all five | 0 at every corner | pattern bench, CI run |
| powerup_vddp_current, VDDP current with VDDA absent | 1 uA max | tt | 0.030 uA | powerup bench, CI run |
| powerup_shifter, settled shifter output | 100 mV max | tt | 0.04 uV (241 mV peak during the first VDDP ramp) | powerup bench, CI run |
| shifter_rest_high, shifter output after an unrelated VDDP edge | 90 % of VDDP min | all five | at least 99.99 % at every corner | shifter_rest bench, CI run |
| shifter_rest_mirror, mirror node below VDDP at rest | 10 mV max | all five | 0.24 mV at fast, at most 0.01 mV elsewhere | shifter_rest bench, CI run |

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
| DOUT[15:0] | out | read data, valid within the high phase of a read and held until the next read |
| VDDA | supply | array, 0.5 to 0.7 V |
| VDDP | supply | periphery and sequencer, 1.08 to 1.32 V |
| VSS | supply | common ground |

A write and a read requested in the same cycle perform the write only. A
request while MEN is low, or in the cycle in which MEN rises, is ignored. To
enter retention, MEN is lowered and CLK must give exactly one more rising
edge, then return low before it stops, so that the sequencer samples MEN low.
The word-line and shifter clamps are released half a cycle after the headers
turn on, and the first access is allowed one cycle after MEN rises.

## 4. Use

The project needs the `signoff` command, the sign-off of this project, which
judges every bench against the locked limits. Only a run whose last line is
SIGNOFF PASS is signed off.

Set-up, on a machine with the IHP SG13G2 kit under PDK_ROOT, Yosys, Icarus
Verilog and ngspice:

    python3 -m pip install pytest numpy && make all

Test (Python measurement tests and the sequencer's RTL and gate-level test):

    make test

The main job, the pattern bench at tt:

    signoff sim signoff/urbal.toml pattern --corner tt

The whole sign-off is `signoff run signoff/urbal.toml`, which .ci/run calls.

## 5. Files

The repository is laid out as follows.

| Path | Contents |
|------|----------|
| spice/ | one hand-written subcircuit per block, and the macro |
| rtl/ | the access sequencer |
| bench/ | ngspice decks, one per row and per block; bench/stimulus/ is generated by scripts/stimulus.py |
| scripts/ | synthesis, netlist writer, stimulus generator, array generator, SNM post script, run table |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests with their cases, and the sequencer test |
| doc/ | design notes, the design review table and the run table |
