===============
URBAL datasheet
===============

URBAL is a 256-bit near-threshold retention SRAM hard macro in IHP SG13G2,
organised as 16 words of 16 bits. The array runs from its own supply VDDA
(0.5 to 0.7 V) and keeps its data in retention, while the decoders, word-line
drivers, level-up shifters and the access sequencer run from VDDP (1.08 to
1.32 V). The periphery is gated behind PMOS headers in retention. Every
device is sg13_lv.

The cell is a single-ended, read-decoupled 10T cell. Its read buffer sources
into a per-row virtual ground VGND, which is driven low only while that row's
read word line is high, so unselected rows put no leakage onto the read
bitline. The read bitline is precharged, sensed by an inverter skewed towards
mid-supply, and returned to 1.2 V by a current-mirror level-up shifter.

Every figure below names its source (model, schematic or extracted) and the
run that made it. "CI run" is the clean-clone run of .ci/run on commit
fb7fedd, which the URBAL run table (doc/run_table.rst) also names. The core (array, VGND drivers,
precharge and sense) is drawn and simulated from its extraction with
capacitance; the rest of the periphery is simulated as schematics with wire
estimates, and the sequencer as transistors of the kit's standard cells.

1. Pins
=======

The pins are listed below. Every signal pin is at VDDP levels.

=========== ====== ==========================================================
Pin         Dir    Function
=========== ====== ==========================================================
CLK         in     clock, 50 % duty, stopped low in retention
RST_N       in     asynchronous reset of the sequencer, active low
MEN         in     1 enables the periphery, 0 selects retention
WEN         in     write request
REN         in     read request
ADDR[3:0]   in     word address
DIN[15:0]   in     write data
DOUT[15:0]  out    read data
VDDA        supply array, 0.5 to 0.7 V
VDDP        supply periphery and sequencer, 1.08 to 1.32 V
VSS         supply common ground
=========== ====== ==========================================================

The timing and energy figures are for 10 fF on each DOUT pin (a
standard-cell input and 40 um of wire).

2. Operating conditions
=======================

The macro is specified over the conditions below. The five sign-off corners
combine them as listed below.

===========  ==================  ===============================================
Quantity     Range               Note
===========  ==================  ===============================================
VDDA         0.5 to 0.7 V        a dip to 0.3 V in retention kept the data at tt
VDDP         1.08 to 1.32 V
Temperature  -20 to 85 C
Process      tt, ss, ff, sf, fs
===========  ==================  ===============================================

The corners are tt (0.6 V, 25 C, VDDP 1.2 V), slow (ss, 0.5 V, -20 C, VDDP
1.08 V), fast (ff, 0.7 V, 85 C, VDDP 1.32 V), sf (0.5 V, -20 C, VDDP 1.32 V)
and fs (0.5 V, 85 C, VDDP 1.08 V).

3. Operation
============

3.1 Access
----------
Inputs are sampled at the rising edge of CLK. Each access takes one cycle.
The high phase evaluates and the low phase restores the read bitlines. The
word-line enable rises once a replica of the decoder path has settled, and
precharge returns only after a replica read word line has fallen below 10 %
of VDDP. The table below gives the result of each request at a rising edge.

=====  ====  ====  ===========================================================
MEN    WEN   REN   Result
=====  ====  ====  ===========================================================
0      x     x     no access; the edge that samples MEN low enters retention
1      1     x     write of DIN to ADDR (a read requested with it is dropped)
1      0     1     read of ADDR onto DOUT
1      0     0     idle
=====  ====  ====  ===========================================================

A request in the cycle in which MEN rises is ignored, so the first access is
taken one cycle after MEN rises.

DOUT passes through a latch that is transparent in a read's high phase. The
read bitlines start precharged, so every DOUT bit first goes high and a bit
that reads 0 falls again. A read of 0 after 0 therefore pulses each such
bit, and DOUT must be sampled after the access time. Because of that first
rise, DOUT can start to change within 1 ns of CLK rising at the pin, so no
output hold is given. DOUT is captured before the next rising edge of CLK.

3.2 Retention
-------------
To enter retention, MEN is lowered and CLK gives exactly one more rising
edge, then returns low and may stop. That edge turns the headers off and
clamps every word line and every shifter output to VSS. Precharge stays on,
so the read bitlines rest at VDDA, and every VGND rests at VDDA.

To leave retention, MEN is raised and the clock restarted. The first rising
edge that samples MEN high turns the headers on, the clamps release at the
following falling edge, and the first access is taken at the next rising
edge. RST_N low forces retention, and the sequencer powers up in it.

4. Timing
=========

The timing below holds at every corner unless a corner is named.

===================================  ==========  ============================================
Parameter                            Value       Source and run
===================================  ==========  ============================================
Clock period                         1 to 10 us  10 us at slow, see the notes below
High phase                           at most     read1_margin, 5 us after precharge release
                                     5 us        (extracted, read1 bench at fast, CI run)
Read access, CLK to DOUT             0.311 us    slow (extracted, whole-macro read of the
                                                 model bench with a 10 ns maximum step, CI
                                                 run); 15 ns at tt, 6.7 ns at fast
                                                 (extracted, access bench, CI run)
Output hold after CLK                none        DOUT can start to change within 1 ns of
                                                 CLK rising at the pin, because every bit
                                                 first goes high, so no output hold is
                                                 given. DOUT is captured before the next
                                                 rising edge of CLK.
Input setup and hold to CLK          see notes   sequencer constraints (flow bench, routed)
Wake, MEN sampled high to VDDPG      30.4 ns     worst of four corners
at 90 % of VDDP                                  (extracted, pattern bench, CI run)
===================================  ==========  ============================================

The clock period range is set by the design's own timing. A read of 1
relies on the read bitline holding its precharge for the high phase, and
read1_margin holds that for 5 us after precharge release at fast with
mismatch, so the high phase must not exceed 5 us (a period of at most 10 us
at 50 % duty). The low phase must hold the bitline restore, which takes
262 ns at slow (precharge bench, schematic, run with signoff sim outside
CI).

The shortest period of 1 us does not hold at slow. There, with mismatch,
the slowest cell reaches the shifter output 0.633 us after its word line
(read_worst bench, schematic, CI run), later than the 0.5 us high phase,
and reads at a 1 us period fail. At slow the clock period is 10 us. At the
other corners the whole-macro read of the model bench takes at most
47.7 ns (sf, extracted, CI run), without mismatch. The sequencer is
constrained and routed at 1 us (flow bench). The whole-macro benches run
at 50 kHz, the read energy bench at 500 kHz and the all-words bench at
250 kHz, so no bench reads at 1 MHz, and none carries mismatch through the
whole read path at that period. The benches at 50 kHz run 10 us high
phases without mismatch and read every bit right.

The system inputs (RST_N, MEN, WEN, REN, ADDR and DIN) are constrained in the
sequencer's flow to change at least 0.1 ns after a rising edge and to settle
within 250 ns of it, and DOUT is constrained for capture 250 ns before a
later rising edge. The routed sequencer meets these at its slow and fast
corners with a 5 % derate.

5. Power
========

The table below gives the supply currents and energies of each mode.

===============================  =======  ========  ===============================================
Mode                             VDDA     VDDP      Source and run
===============================  =======  ========  ===============================================
Retention, clock stopped, tt     1.79 nA  51.2 nA   extracted core, hold bench, CI run
Retention, clock stopped, fast   178 nA   1.86 uA   extracted core, hold bench, CI run
Read of 0x0000 after 0x0000, tt  0.36 pJ  3.11 pJ   extracted core, energy bench at 500 kHz, CI run
Power-up with VDDA absent, tt    0        0.059 uA  extracted core, powerup bench, CI run
Power-up with VDDA absent, fast  0        1.71 uA   extracted core, powerup bench, CI run
===============================  =======  ========  ===============================================

The read energy is counted over one 2 us cycle from the edge that samples
REN and is the worst of three data patterns. Its split by block is plotted
in section 9.

6. Model
========

model/urbal_model.sv is a real-number SystemVerilog model of the macro at
its pins. It holds the sequencer RTL unchanged around a behavioural array,
decoders, read path and headers, stores and returns data, and computes the
read access time, the read energy and the retention current from block
figures. The access equation follows the read path:

.. code-block:: text

   t_bitline = C_rbl (VDDA - V_trip) / I_read
   t_access  = t_seq + t_replica + t_wordline + t_bitline + t_sense + t_shift + t_latch
   E_read    = VDDP (Q_seq + Q_periph + Q_shift) + VDDA Q_core
             + (VDDP I_leak,p + VDDA I_leak,a) T_clk
   I_hold    = I_hold,array + I_hold,periph

The model bench (scripts/model_bench.py) makes every parameter from block
runs at the corner it is run at: the sense trip from a DC sweep of the sense
inverter, the read-bitline capacitance of the extracted core from an AC run,
the word-line, bitline, sense and shifter intervals, charges and idle
currents from one read of the extracted core with its decoder, drivers and
shifters, the sequencer's delays, DOUT latch delay and charge from the
transistor sequencer alone, and the gated periphery's leakage awake and in
retention. I_read is the average current that the measured bitline
capacitance loses from the read word line at VDDP/2 to the sense trip in
that core read. The bench then reads word 0 on the whole macro with the
extracted core at the same corner and compares the two access times.

The table below gives the model against the transistors at each corner.

======  ==============  ==============  ======  ================  ==================  ==================
Corner  Model access    Transistors     Error   Read energy,      Hold VDDA,          Hold VDDP,
        ns              ns              %       model / tr. pJ    model / tr. nA      model / tr. nA
======  ==============  ==============  ======  ================  ==================  ==================
tt      14.33           14.35           0.09    2.87 / 2.88       1.68 / 2.55         50.3 / 52.9
slow    305.8           311.3           1.77    3.14 / 3.22       0.06 / 0.77         6.4 / 6.1
fast    5.97            6.02            0.81    9.72 / 9.63       174.7 / 170.1       1759 / 1761
sf      47.99           47.72           0.55    4.11 / 4.19       0.19 / 0.94         18.2 / 21.4
fs      18.21           18.28           0.36    3.24 / 3.09       46.1 / 45.5         620 / 622
======  ==============  ==============  ======  ================  ==================  ==================

The model figures come from the model with block-run parameters, the
transistor figures from the whole-macro read with the extracted core, both
from the model bench in the CI run. The bench's read is of word 0 just
after wake, at a 2 us period, so its energy is that of this read and not
the energy bench's worst pattern. Its transistor hold currents are averaged
before the wake edge with a 1 Tohm shunt on every node, which adds about
0.9 nA on VDDA and 2.6 nA on VDDP at tt, so at the cold corners the model's
array leakage is well below the transistor figure.

7. Logic
========

The sequencer is checked by a self-checking bench in Icarus that drives the
sequencer RTL around the model (bench/logic). Directed cases cover
back-to-back writes and reads, a read after a write of the same word, WEN
with REN, requests while MEN is low and in the cycle in which MEN rises,
retention entered with one edge and the clock stopped, and reset in the
middle of an access. 400 cycles follow from a fixed seed. A reference memory
checks every DOUT read in the high phase and again in the low phase, and
monitors check that the word-line enables rise only in the high phase, that
no two word lines are high at once, that precharge turns on only after the
replica read word line has fallen and that the clamps are on whenever sleep
is. The CI run reached all 4,004 checks with 0 failures. The reset test
holds the synthesised netlist in reset with the clock low and found 0
unknown output bits.

The sequencer also goes through the kit's stock OpenROAD flow at the 1 MHz
clock (flow/run.sh), routed with 0 DRC and 0 antenna violations. Its worst
slack at the flow's slow and fast corners with a 5 % derate is 0 ns for
setup, on the shifter outputs passing through the open DOUT latch, which
the timer reports as borrowed time, and 0.071 ns for hold (flow bench, CI
run).

8. Figures
==========

Every row of the specification and of the project's own guards is listed
below with its limit, its figure at each corner it is run at, and its
source. Rows whose figure misses the limit stand in signoff/pending with
their reason and their attempts.

.. include:: datasheet_figures.rst

The access row gives the access bench's figure, whose 0.1 us maximum step
understates the slow figure. Section 4 gives the slow access from the
model bench's whole-macro read with a 10 ns maximum step.

The last column is the sign-off's own label for the netlist of each run. It
reads schematic for every run of signoff/urbal.toml, the runs that hold the
extracted core included, while its log notes the extraction of urbal_core.
The rows that hold the extracted core are pattern, access, read1_margin,
read_energy, column_match, the pattern bench's race and wake rows, the
power-up rows, hold_current and the model's transistor read.

The sign-off leaves out of its table every row with a corner whose run gave
no value. Those rows are given below from the same run's logs.

====================  ===============  ====================================================
Row                   Limit            Figure by corner
====================  ===============  ====================================================
pattern               at most 0 bits   0 at tt, fast, sf and fs; slow stopped at 160.28 us
race_gap              at least 2 us    10.0 at tt, fast, sf and fs; slow stopped
race_precharge        at least 0 ns    2.1 at tt, 1.8 at fast, 1.6 at sf, 2.9 at fs; slow
                                       stopped
wake_readback         at most 0 bits   0 at tt, fast, sf and fs; slow stopped
wake_inrush           at most 2 mA     0.67 at tt, 1.02 at fast, 0.89 at sf, 0.44 at fs;
                                       slow stopped
wake_time             at most 500 ns   23.8 at tt, 21.0 at fast, 19.4 at sf, 30.4 at fs;
                                       slow stopped
powerup_vddp_current  at most 1 uA     0.059 at tt, 1.71 at fast (missed), 0.026 at sf,
                                       0.60 at fs; slow stopped at 13.7 us
powerup_shifter       at most 100 mV   at most 0.004 at tt, fast, sf and fs; slow stopped
====================  ===============  ====================================================

Each stop at slow is the level shifter's stall (design notes 4.20), and
these rows stand in signoff/pending with their attempts.

The drawn core is also signed off by its own configuration, with the rows
below.

.. include:: datasheet_core_figures.rst

9. Curves
=========

The curves below are made by `make datasheet` from the logs of the CI run.

.. figure:: plot_butterfly.png

   Hold butterfly of the sample with the smallest square of 30 at slow and
   0.5 V, with the largest square in each lobe (schematic, snm bench).

.. figure:: plot_read_slow.png

   A read of 0 at slow, column 0: read word line, read bitline, sense
   output and DOUT (extracted core, access bench).

.. figure:: plot_energy.png

   Read energy by block at tt for a read of 0x0000 after 0x0000, the worst
   of the energy bench's three patterns (extracted core, energy bench).

.. figure:: urbal_core.png

   Layout of the drawn core: 16 columns of 16 cells, the VGND drivers at
   the left end of the rows and the precharge and sense below the columns.
