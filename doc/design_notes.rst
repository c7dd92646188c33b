==========================
URBAL design notes
==========================

Each note below records a failure met while designing URBAL, with its cause
and the fix that was taken. Figures are from the schematic unless a note says
otherwise, and each names the bench that gave it.

1. Cell and array
=================

1.1 Read current at slow with one read device
---------------------------------------------
With a single read NMOS (0.30/0.13 um) the smallest read current of 30
mismatch samples at slow was 26.8 nA, below the 40 nA cell budget (bitcell
bench). The read buffer now has a second read NMOS in parallel, which is the
fourth buffer device of the cell. The smallest of 30 samples is 103 nA.

1.2 Array leakage at fast
-------------------------
With 0.30 um core devices the array alone drew 233 nA at fast. Narrow NMOS
devices leak more than their width predicts on this kit, and 0.22 um gives the
least off current per device (lsweep bench at fast: 309 pA at 0.22 um against
392 pA at 0.15 um and 363 pA at 0.30 um). The core now uses 0.22 um devices,
which gives 198 nA. The 150 nA stretch row for the whole macro is still missed
at fast, because each cell has about three thin-oxide devices off and longer
NMOS devices leak more, not less.

1.3 Butterfly script accepted crossing lines
--------------------------------------------
The first largest-square script reported a 250 mV margin for two straight
lines of gain -0.5, which cross once and form no butterfly. It now checks that
each lobe closes before the end of the sweep and fails otherwise.

1.4 Write time taken from the wrong edge
----------------------------------------
The first write-time measure came out negative at fast and fs, because Q
flipped before WWL reached VDDP/2. The bench now triggers at 10 % of VDDP and
takes the later of the Q and QB crossings.

2. Sense path
=============

2.1 Sense trip window at fs
---------------------------
The sense inverter's trip follows the ratio of NMOS and PMOS strength, so it
moves with the skewed corners. Over a wide sweep of widths and lengths the best
plain inverter (L 0.5 um, P/N width ratio 16) trips between 0.469 and 0.523 of
VDDA at tt, slow, fast and sf, but at 0.404 of VDDA at fs (sense bench).
Three other forms were tried. A Schmitt trigger put the trip near 0.35 of VDDA
at slow. A series PMOS in the pull-down held the trip but had a stage gain
below 1. A current-starved inverter held the trip within 0.005 of VDDA at all
five corners, but took 600 ns at tt and did not switch within 3 us at slow.
The plain inverter is kept, and the fs trip stays open in the pending list.
The read-1 margin is not affected, since that row's figure already uses the
trip of each column's own sample.

2.2 Level shifter on a falling input
------------------------------------
In the first current-mirror shifter the cut-off switch sat at the diode's
source, so on a falling input the pull-down had to overpower the mirror output
with its gate still at 0 V. That took 1.6 us at tt. The switch now sits
between the diode and the input device, and a weak stacked keeper holds the
internal node high.

2.3 Level shifter at slow
-------------------------
The mirror was starved by its own output switch before the output buffer
switched, which gave 1.5 to 1.8 us at slow. The first buffer is now skewed to
trip early, and the rise takes 433 ns at slow.

2.4 Level shifter static current
--------------------------------
The mirror copied the leakage of the long input device, which gave 1.4 nA at
tt and 116 nA at fast on VDDP. The input is now a stack of two devices and the
mirror gain is 2, which gives 0.32 nA at tt. The budget of 1 nA is still
missed at fast (34.6 nA) and fs (15.2 nA) on VDDP.

2.5 Shifter charge per read
---------------------------
The 16 shifters drew 0.99 pJ from VDDP on a read of 0 after 0 (energy bench
at tt, per-block charge). Their charge is set by capacitance, not current.
Narrowing the pull-down pair from 1.0 to 0.15 um moved one shifter only from
68.8 to 62.9 fJ. A mirror diode of 0.15 um (gain 4) with an output NMOS of
0.30/0.25 um gives 54.4 fJ and cut the macro's shifter charge to 0.78 pJ, and
the rising delay at slow fell from 388 to 216 ns. The price is the settled
VDDP current of the low state, which is also the sleep state: 40.0 nA at
fast and 30.5 nA at fs, against 34.4 and 15.2 nA before (level_shifter bench).

3. Periphery
============

3.1 Replica margin
------------------
The first replica (a copy of the slowest decoder path plus one inverter and
the DONE gate) settled only 0.10 ns after the slowest decoder output at slow,
and 0.06 ns at tt. Seven small inverters were added, and the margin is 0.11 to
0.31 ns over the five corners (decoder bench).

3.2 Replica energy
------------------
The full-size replica drew 0.074 pJ per access at tt. It now has half the
width and load of the decoder path, and the decoder and replica together draw
0.145 pJ at tt for an access that flips every address bit. This is above the
0.1 pJ share of the energy budget.

3.3 Cells back-driving the gated array rail
-------------------------------------------
In the header bench a cell written with its write word line still high
charged VDDAG through the write driver's PMOS drains while the header was off.
In the macro the word-line clamps hold every WWL low in sleep, which prevents
this, so the clamps must release only after the headers are on.

3.4 Header gate leakage in sleep
--------------------------------
The header's slow gate drive (a 0.15/8.0 um NMOS pulls the switch gate down,
so the wake inrush stays near 0.7 mA) raised the VDDP retention current at
tt from 17.3 to 30.1 nA (hold bench at tt, schematic). In sleep that NMOS
sits with its gate at 0 V and VDDP across it, and on this kit long devices
leak more, not less. It has not been resized yet.

4. Sequencer and macro
======================

4.1 Address and data latches
----------------------------
Single latches on ADDR and DIN must be open while CLK is low to sample at the
rising edge. A write at edge k then lets the next address into the decoder at
the falling edge k+1/2, while the word-line enable is still falling. ADDR and
DIN are now held in rising-edge flip-flops behind clock gates, so decoder
inputs and bitlines move only at a rising edge.

4.2 Reset missed in the RTL test
--------------------------------
The first RTL test started with RST_N already low, so the asynchronous reset
never saw a falling edge and the flip-flops stayed unknown. The test now
raises RST_N and drops it after 1 ns, as a power-on reset does.

4.3 Kit cell models in Icarus
-----------------------------
Icarus stops on the specify blocks of the kit's Verilog cell models. The
gate-level test and the d_cosim form use functional cell models written by
Yosys from the kit's Liberty file instead.

4.4 Vectors wider than 32 bits in d_cosim
-----------------------------------------
A d_cosim instance with a 43-bit input vector never finished, and vectors up
to 32 bits map their bits in an order of their own. The d_cosim form drives a
wrapper whose ports are single bits.

4.5 Time step fixed by the output step
--------------------------------------
The first whole-macro run took 3,268 time points for 30 us, because ngspice
limits the internal step to the print step when none is given. Benches now
give a maximum step of 0.5 us (0.1 us where a delay is timed).

4.6 Metastable array at the operating point
-------------------------------------------
The operating point left all 256 cells balanced at 0.30 V, because nothing
breaks their symmetry. Each bench now starts the array from fixed-seed
power-up contents set with .ic.

4.7 Transistor sequencer in the whole macro
-------------------------------------------
With the sequencer as transistors, every whole-macro transient stopped with a
time step too small at the first input edge while the periphery was gated
(tt, 40.02 us into the two-cycle run). The same netlist alone runs through the
same stimulus, and the macro runs when VDDPG is tied to VDDP. Tighter and
looser tolerances, gear of order 2, KLU, a larger gmin, a shunt resistance,
slower input edges, more Newton iterations and an NMOS discharge on VDDPG all
stopped at the same time point. The whole-macro benches therefore run the
XSPICE form of note 4.8, whose outputs reach the analog blocks through kit
buffers as transistors, and the energy bench runs the transistor netlist beside the macro
on its own supply to count the sequencer's energy. The transistor form in the
whole macro stays open in the pending list.

4.8 Register outputs lost in d_cosim
------------------------------------
In the d_cosim form the address and data registers never changed at the
analog side, although the Icarus netlist beneath them did (seen with a
monitor in the wrapper). With the netlist alone, passing every output through
a 1 ns delay in the wrapper brought the register outputs through. Inside the
whole macro they were still lost, and every write stored zeros (hold bench at
tt, 8 wrong bits of 16). The cause in ngspice's Icarus bridge was not found.
The function benches therefore run a third form of the same synthesised
netlist, in which each kit cell is an XSPICE digital primitive (gates,
d_dff, d_dlatch) with a 1 ns delay, fed and read through bridges, and whose
outputs reach the analog blocks through kit buffers as transistors. The
d_cosim form is still built, and its use in the benches stays open in the
pending list. Runs made before the change wrote no data and were discarded.

4.9 Shifter outputs during the first supply ramp
------------------------------------------------
With VDDP rising first, the shifter outputs reached 285 mV during the 10 us
ramp (powerup bench, tt), because the sleep clamp's gate follows the ramping
rail through the sequencer. Once VDDP has settled the clamps hold every
output low. The power-up row judges the settled windows, and the bench prints
the ramp peak as ls_ramp_mv.

4.10 Operating point at slow
----------------------------
At slow the operating point of the whole macro failed, with a singular
matrix at a device-internal node of a level shifter, where cold leakage
leaves almost no conductance. Starting from initial conditions instead
stopped at the first time point. The whole-macro benches now set a 1 Tohm
shunt on every node (rshunt), which adds about 1 pA per node. The hold bench,
whose figure is a leakage current, runs without it, and its operating point
converges at tt (hold bench).

4.11 Falling edge after a read at slow
--------------------------------------
At slow, the pattern and access runs stopped with a time step too small at
the falling clock edge that ends the first read in which bitlines were
discharged (pattern at 170 us, access at 150 us, trouble reported at the VDDP
source). Reads that leave every bitline high pass that edge. A maximum step
of 50 ns instead of 100 ns in the access run stopped at the same point.

The stop is numerical. ngspice chooses KLU's pivot order at the first time
point and afterwards only refactors. At that point every level shifter is
low, and its branch switch XMP5 ties the mirror node MIR to CUT. After a read
of 0 the shifter is high, XMP5 is off, and at slow MIR was held only by the
diode's leakage, 89 mV below VDDP (shifter_rest bench at slow, before the
fix). The pivot chosen on the CUT row then collapsed.

The node is now defined. A reset PMOS (XMPR, gate YB) ties MIR to VDDP
whenever the shifter rests high. With it, KLU kept, and XMPR at 0.15/0.50 um,
the access run at slow ran through (0.523 us, 0 wrong bits of 48) and so did
the pattern run (0 wrong bits of 128, 2,010 CPU seconds). That size raised
the read energy at tt from 3.15 to 3.30 pJ, because XMPR turned on against
XMN1 while XMP5 was still on. At 0.15/2.00 um it holds MIR within 0.24 mV of
VDDP at every corner (0 mV at slow, shifter_rest bench), and because it
stops the mirror as soon as the output buffer trips, the read energy fell to
3.01 pJ (energy bench at tt). The rising delay at slow is 388 ns against
433 ns before, and the settled currents moved by less than 1 % (level_shifter
bench at each corner).

ngspice's Sparse solver was tried first. It ran the old shifter through at
slow (access 0.565 us), but cost far more CPU, most of all at sf. There the
pattern run took 5,740 CPU seconds, and a cut of its first 200 us had not
finished after 20 minutes, where KLU took 940 CPU seconds. KLU stays.
The shifter_rest bench stays as a row at every corner, with the sense
inverter at the shifter input, the latch input as its load and an unrelated
kit buffer switching on VDDP while the shifter rests high. Note that it
reproduces the resting state, not the stop itself: that small circuit ran
through with KLU and the old shifter, so the row guards the mirror node's
level.

4.12 Time points per clock edge
-------------------------------
A cut of the pattern run at tt (wake and four writes, 190 us) took 7,633
time points and 737 CPU seconds, about 700 accepted points for a write cycle
and 1,065 for a read. About 325 of a write cycle's points fall in the 8 ns
after the rising edge and 250 in the 6 ns after the falling edge, so the
step there is near 20 ps while the replica, decoder, word-line driver and
cells switch one after another. Giving the XSPICE gates 0.1 ns instead of
1 ns of delay changed the count by 4 %. The XSPICE devices make ngspice
lower trtol from 7 to 1. With `set xtrtol=7` the access and pattern decks
at tt stopped with a time step too small at the wake edge (60.0005 us), and
so did the cut run with the header gate slowed to a 24 ns time constant
(60.0102 us). The benches keep trtol at 1, and the pattern bench was cut
from 27 clock edges to 22 instead (the URBAL run table gives its cost).

4.13 Pattern words that a decoder swap maps onto themselves
-----------------------------------------------------------
The first pattern words (0, 5, 10 and 15) each use the predecode lines
P(k) and Q(k) with the same k, so a read decoder with A1:A0 swapped for
A3:A2 read every tested word from its own row. The words are now 0, 6, 9
and 15. A pattern run at tt on a copy of the macro whose read decoder takes
its address pins as aq2 aq3 aq0 aq1 printed 64 wrong bits of 128 (32 of the
64 after sleep), a race gap of -1 (the read word line of the addressed row
never fell) and a negative precharge margin, so the row fails (signoff sim
at tt, outside CI). The same run on the macro as built gives 0 wrong bits.

4.14 Worst-cell read bench
--------------------------
The first worst-cell bench held the whole core and read all 256 cells of one
mismatch draw, one row every 2 us, for 32.5 us. With the step bounded at
5 ns it took 9,840 time points and 820 CPU seconds at slow without mismatch
(0.498 us for the slowest cell). About 6,500 of those points come from the
bound, so it was raised. At 100 ns the run stopped with a time step too
small at 6.95 us (node pch_b), and at 20 ns at 22.96 us (node wwl0), both in
the middle of a read while no source moved. At 50 ns it ran through but gave
0.455 us, 9 % below the 5 ns figure. With mismatch one sample cost 891 CPU
seconds, another failed its operating point until every cell got an initial
state, and on the extracted core two samples of 128 cells each ran past the
20-minute limit. The cause of the stops was not isolated.

The bench now holds one column of 16 cells with its own precharge, sense
and shifter, and stands in for the other 15 cells of each row by their
word-line load (35 fF) and a 3.3 uA current into the row's VGND. Its 16
samples read 256 cells. At a 20 ns bound sample 3 stopped at 24.92 us (node
pch_b) and the others read about 5 % faster than at 5 ns, so the 5 ns bound
stays, at about 46 CPU seconds a sample. A 0.3 us precharge between rows
restored RBL to only 0.40 V in sample 2, so its shifter stayed high and the
next read was not seen (1000 us printed). The precharge now lasts 1.0 us.

4.15 Input edges at slow with the transistor sequencer
------------------------------------------------------
With PWL corners every 0.1 ns along the clock edges only, the pattern bench
at slow stopped with a time step too small at 100.02 us, the DIN and ADDR
edge 20 ns after a write's rising edge (node xdrv_clk.net1 of the bench's
input buffer). Every input edge now gets the same corners. A cut of the
pattern run to 106 us at slow then ran through (2,528 time points, 9,445
iterations, 313 CPU seconds). The 5 ns of corners after each clock edge that
the wake edge once needed were dropped, because the slower header now ramps
VDDPG over about 24 ns; a 70 us cut at tt took 2,288 time points with that
tail and 1,403 without it.

4.16 Glitch measure on a clean read
-----------------------------------
The energy bench ended with no figure once DOUT stopped glitching on one of
its reads, because the glitch search found no crossing and the sign-off
treats a failed measure that later lines use as a missing figure. The bench
lists that measure (tglitch) as one that may find nothing, and a pin with no
edge at all still adds 16 to the count.

4.17 Initial states on the extracted core
-----------------------------------------
With the core extracted, every whole-macro bench failed at its first line of
initial states (.ic syntax error), because the sign-off maps a schematic
name such as xcore.xarray.xc0_0.q onto the flat extracted net only below a
top-level instance, and the benches held the core inside xmacro. The
whole-macro benches now hold the macro's body at their own level (make
macro-top), as the energy bench already did for its per-block charge, and
the stimulus writes the cells' initial states from xcore.

5. Layout
=========

5.1 Core read bench on the extracted core
-----------------------------------------
The first core read bench saved only the word line, the bitline and the
sense outputs, so its thresholds, taken from the supplies, were undefined at
every corner. With the supplies saved, the slow corner ran past its
10-minute limit with ngspice's default solver (about 0.3 s an iteration at
slow against 0.05 s at tt). With KLU, as in the macro configuration, the
slow corner takes about 60 CPU seconds.

4.18 Pattern at slow on the extracted core
------------------------------------------
In the sign-off run of 4b77f9d the pattern bench at slow stopped with a time
step too small at 160.28 us, 0.28 us after the rising edge that reads word
9, about when the shifters of that read trip. ngspice named the sequencer's
first clock inverter (xseq.n91) as the trouble node, while CLK was still.
The run had taken 4,700 time points and 40,352 iterations (8.6 a point,
against 3.8 at tt) in 1,801 CPU seconds. The bench already carries a 1 Tohm
shunt on every node. The same bench at tt, fast, sf and fs gave 0 wrong bits
of 128, and the access bench at slow, which reads 0x0000 after 0xFFFF on the
same extracted core, ran through (0.253 us). The cause is not isolated.

4.19 Power-up with the transistor sequencer
-------------------------------------------
With the sequencer as transistors the power-up bench stops with a time step
too small at 16.34 us (node xmacro_a.xseq.n91), in the macro whose VDDA is
rising (0.38 V at that time) while its VDDP is at 0 V, so every node of its
sequencer is held only by leakage to an unpowered rail (sign-off run of
4b77f9d, 110 CPU seconds to the stop in a later run alone). Two runs varied
one thing each. A 1 Tohm shunt on every node stopped at the same time, and
so did ngspice's Sparse solver in place of KLU, which rules out the pivot
reuse of note 4.11. The cause is not isolated, and the bench is unchanged.
