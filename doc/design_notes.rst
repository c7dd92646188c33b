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

2.6 Level shifter mirror at rest
--------------------------------
In the low state (input low, as in idle, sleep and a read of 1) the branch
switch XMP5 joins MIR to CUT while the input stack is off. The pair was held
only by the diode XMP3 carrying the stack's leakage, and XMP4, with its drain
at VDDP, copied that current into Y about eight times over (29.5 nA from
3.7 nA at fast, operating point of the shifter alone). MIR rested 110 to
250 mV below VDDP. The dc-path check at slow listed MIR, CUT, STK and KEEP of
every shifter whenever the input was low, 224 nodes over the four states.
Note that the level_shifter bench reads its low-state current within 2 us of
an initial condition that puts MIR at VDDP, and at tt, slow and sf MIR has
not settled by then. The settled figure at tt was 1.97 nA rather than
0.23 nA, and 16 shifters at that figure give the 31.1 nA that the hold bench
found in the shifters.

A tie of CUT to VDDP while OUT is low was tried, through a minimum PMOS
switch (XMPS, gate OUT) and a weak PMOS (XMPW, 0.15/1.0 um) whose gate sits
on VDDA. XMP5 carries the tie on to MIR, so the mirror rests with no gate
drive, and MIR stays within 0.7 mV of VDDP at fast. During a rise XMPW conducts only
until OUT goes high. With its gate on VDDA it draws 5 to 7 % of the stack
current at tt, slow, fast and fs, and 58 % at sf, where VDDP is high and VDDA
low. The upper keeper device XMPL had its gate on VSS instead of YB, so KEEP
was tied to VDDP in both states. Its gate is at 0 V in the high state as
before, so the keeper's strength is unchanged.

Three other forms were tried. A pull-up on MIR itself (0.15 um wide, 1 to
4 um long, gate on VDDA or VSS) never let the shifter rise at slow, because
XMP5 is nearly starved there during a rise and the pull-up took the current
that the diode needed. A single keeper device of 3 or 4 um in place of the
stack put its whole channel on Y and slowed the rise at tt from 4.1 to 4.6
and 5.0 ns. XMPW at 0.15/5.0 um passed every block bench with the same
delays, but the energy run at tt stopped with a time step too small at
14.015 us (trouble reported at the bench's VIO source), the output edge of
the first read of 0. A cut of that run to 14.03 us stopped at the same point
with the keeper unchanged, and ran through with XMPW at 1.0 um (3,887 time
points, 590 CPU seconds). The same cut under ngspice's Sparse solver had not
reached the stop after 38 minutes and was ended.

The figures below are from the schematic, before and after the tie.
Delays come from the level_shifter bench and the output level and mirror
drop from the shifter_rest bench, each run by signoff sim at its corner.
Settled currents are operating points of the level_shifter bench netlist,
with the latch input as load. Each cell gives the figure before the change,
then after it.

======  =========  =========  =============  ==============  =============
corner  rise (ns)  fall (ns)  VDDP low (nA)  VDDP high (nA)  MIR drop (mV)
======  =========  =========  =============  ==============  =============
tt      4.1 / 4.1  2.9 / 2.7  1.97 / 0.22    0.30 / 0.30     167 / 0.0
slow    217 / 208  8.5 / 8.3  0.070 / 0.009  0.019 / 0.019   221 / 0.0
fast    1.3 / 1.3  2.0 / 1.9  40.0 / 13.5    14.9 / 15.6     115 / 0.7
sf      8.4 / 8.5  5.3 / 5.1  0.30 / 0.11    0.17 / 0.18     110 / 0.0
fs      4.2 / 4.1  4.3 / 4.1  30.5 / 3.5     3.98 / 3.99     249 / 0.6
======  =========  =========  =============  ==============  =============

The VDDA current stays below 0.5 nA in either state at every corner, and
shifter_rest still gives 100 % output level and at most 0.24 mV of resting
drop at every corner. The hold bench at tt gave 23.2 nA from VDDP against
51.2 nA before, 3.05 nA of it in the shifters against 31.1 nA, with no wrong
bit. The energy bench at tt gave 3.38 pJ for the worst read (0x0000 after
0x0000) against 3.47 pJ, and the shifters' share of that read falls from
0.85 to 0.76 pJ.

The dc-path check at slow then listed STK alone, 8.8 mV apart between its two
runs. Its level is set by the leakage of the two off devices, a few pA at
slow, and that leakage balance is what gives the stack its effect. Tying STK
to VSS would leave XMN1 alone across VDDP (12.0 nA at fast against 3.7 nA),
and tying it to VDDA would leave XMN0 alone across VDDA (9.1 nA at fast), so
STK stays listed. What remained at fast and fs is the off leakage of single
devices across VDDP (XMP4, XMN6 and XMP7 in the low state, and XMN2 with the
two clamps in the high state), so even with the tie the block missed its
1 nA budget there (13.5 and 3.5 nA). The power-up bench at fast gave
1.29 uA with VDDA absent against 1.71 uA.

The tie is not kept. With it the access bench at slow on the extracted core
stopped with a time step too small at 100.287 us, 0.287 us after the read
edge of word 2, where the shifter as built runs through (0.253 us in the CI
run). That is the stall of note 4.20, which the tie's fight with XMN1 makes
worse at slow. The shifter is unchanged, and the figures of this note are
the third recorded attempt at its settled current.

2.7 Regenerative level shifter, tried and taken out
---------------------------------------------------
The current-mirror shifter of notes 2.2 to 2.6 cuts its own mirror with a
branch switch gated by Y, so at slow Y crosses the output buffer's trip with
no device driving it (216 ns rise against 4.1 ns at tt), and at sf the
output rings. A Wilson-mirror shifter was designed to replace it, taken from "A
Subthreshold to Above-Threshold Level Shifter Comprising a Wilson Current
Mirror" (Luetkemeier and Rueckert, IEEE Transactions on Circuits and
Systems II, 2010) and "A Wide-Range Level Shifter Using a Modified Wilson
Current Mirror Hybrid Buffer" (Luo, Huang and Chu, IEEE Transactions on
Circuits and Systems I, 2014), with its own sizes on this kit. The branch
holds no switch, so Y is driven through both edges by devices that are on,
and the mirror current ends by itself once Y reaches VDDP. MIR and SINK rest
on long PMOS holders with their gates on VDDA, whose gate drive of VDDP
minus VDDA keeps them weaker than the pull-downs. The SINK holder is opened
from OUT, so the fight with the input device ends from the buffered output.

The first form of it stopped read_worst at slow (sample 10, time step too
small at 16.4866 us, node pch_b). At slow INB rises only once IN is below
about 0.05 V, so SINK floated after XMN1 turned off and the falling mirror
pulled it to -0.25 V. A minimum NMOS (XMNK) driven from a second inverter
now holds SINK low until INB is up, and all 16 samples run through.

The figures below are from the level_shifter bench on the schematic, run by
signoff sim at each corner. Every corner and every supply crossing gave
exactly one output crossing per input edge.

======  =========  =========  =============  ==============  ===========
corner  rise (ns)  fall (ns)  VDDP low (nA)  VDDP high (nA)  cycle (fJ)
======  =========  =========  =============  ==============  ===========
tt      1.18       1.59       0.076          0.091           25.3
slow    6.69       8.88       0.006          0.006           18.7
fast    0.61       0.90       5.86           8.64            37.0
sf      3.25       5.83       0.094          0.096           42.2
fs      1.24       2.08       1.40           1.16            20.0
======  =========  =========  =============  ==============  ===========

At the supply crossings the slowest edge was the rise at slow with VDDA
0.7 V, VDDP 1.08 V and -20 C (7.97 ns), and the highest settled current
8.73 nA at fast with VDDA 0.5 V, VDDP 1.32 V and 85 C. The dc-path check of
the shifter alone at slow (scripts/dc_path.py --block urbal_level_shifter)
listed no node of 130 in sleep, idle, write or read. The read_worst bench at
slow gave 0.351 us for the slowest of 256 cells against 0.633 us with the
first shifter, and core_read at tt on the extracted core 7.50 ns.

In the whole macro it failed where the first shifter passes. A signoff run
of the configuration with it (outside CI, on 0bed0d9 with the new shifter,
extracted core) read 6 wrong bits of 128 in the pattern bench at sf and 15
wrong bits of 48 in the access bench at slow, with no access figure, and the
pattern run at slow stopped at 120.062 us. The pattern runs at tt, fast and
fs read every bit, and the hold bench at tt gave 20.9 nA from VDDP in
retention against 51.2 nA, 0.83 nA of it in the shifters. The cut of note
4.23 traced the slow case to DOUT latches that leave their state at one
time point while the sense outputs move. Since a locked row that was met
would no longer be, the first shifter stays in the macro, and the second
form waits for that solver fault to be removed.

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
The first power-up bench held two macros, one for each supply order, and
stopped with a time step too small at 16.34 us in the macro whose VDDA was
rising while its VDDP was at 0 V (sign-off run of 4b77f9d). ngspice named
xmacro_a.xseq.n91, but that is only the first unknown of that macro in the
matrix order, which ngspice names whenever the whole solution fails at once
(note 4.20). A 1 Tohm node shunt and the Sparse solver each stopped at the
same time.

Without mismatch every cell of a ramping array sits balanced, and the saved
nodes showed the cells of one column leaving mid-rail together at the stop.
A start of 50 mV on one node of each cell, from a fixed seed, took the
VDDA-first macro through its ramp (cut to 30 us, 663 time points). In the
VDDP-first order the start had decayed to about 20 mV by the time VDDA
rose, because leakage to the unpowered rail drains it, and every row's VGND
followed VDDA to within 30 mV, so the cells had no gain to resolve. That
order stopped during the VDDA ramp with the start at 100 mV (115.8 us, two
macros, 27.9 CPU minutes), with VDDA 40 us after VDDP (55.1 us, one macro),
and with a mismatch draw in place of the start (two samples, both orders
stopped during their VDDA ramp). On the schematic core, with no start, the
first ramp stopped at 15.1 us.

The bench now holds one macro and runs twice (alterparam). The first run
brings VDDP up and holds VDDA at 0 V, which is the state the VDDA-absent
rows judge, and the second brings VDDA up with the 100 mV start and VDDP 40
us later. VDDA rising after VDDP is not simulated. At tt the two runs took
383 and 483 time points and 119 CPU seconds, and gave 0.059 uA with VDDA
absent, 0.053 uA with both supplies up and a shifter output of at most
4e-5 mV (signoff sim at tt, extracted core, commit 68a98c6). The same
bench gave 1.71 uA at fast, against the project's 1 uA, 0.026 uA at sf and
0.60 uA at fs. At slow the first run stopped at 13.7 us during the VDDP
ramp, and with a 50 ns step it ran through (0.0088 uA) while the second
stopped at 19.7 us during the VDDA ramp. The slow stops are not explained.
ngspice measures a window that lies past the last point of a stopped run as
if the window ended there, and the stopped run at slow printed 0 uA. The
bench now prints 1e6 uA and 10000 mV for a run that ends before its window
does (signoff sim at slow, after the CI run of a1ce57d).

4.20 Shifter rise at slow
-------------------------
The stop of note 4.18 lies in the level shifters, not in the sequencer.
ngspice names the first node, in matrix order, that fails its convergence
test, and xseq.n91 is the first unknown of every whole-macro deck (it heads
the initial transient solution). It is named whenever the whole solution
fails at once, and it was named again when an operating point failed
outright (run 3 below). In the power-up bench xmacro_a.xseq.n91 is the first
unknown of the second macro, so the name in note 4.19 points to that macro
and not to a node in it.

A cut of the pattern stimulus (wake, write 0xAAAA to word 9, read word 9)
stops the same way at slow, 0.293 us after the read edge. With every node
saved from that edge, the eight shifters that rise (the columns that read 0)
showed the cause. XMN1 turns the mirror on about 95 ns after the edge, and
XMP5, whose gate is Y, then starves the branch as Y rises. Y crept from 0.35
to 0.47 V, the output buffer's trip, over 150 ns with no device driving it,
because XMN2, the keeper and the clamp were off and XMP4 was nearly off. MIR
sat 0.35 V below VDDP between devices that were off, and YB pulled the
keeper's inner node KEEP to -0.11 V. The run stopped as the keeper and XMPR
took over. The shifter alone stalls the same way at slow (level_shifter
bench, schematic, 216 ns rise against 4.1 ns at tt). KEEP also has no DC
path of its own in the low state at slow. The bench's 1 Tohm shunt sets it
to 0.03 V, where the shifter alone without the shunt rests at 1.04 V
(operating point at slow, schematic).

The runs are listed below. Each is the pattern bench at slow on the extracted
core of b8886d9 with the cut stimulus, unless its row says otherwise. CPU
seconds are ngspice's transient figure, or the process time where no
transient began.

===  ===============================  ===============================  ======  ==========  =====
Run  Change                           Result                           Points  Iterations  CPU s
===  ===============================  ===============================  ======  ==========  =====
1    none                             stop at 60.2933 us, xseq.n91     1,594   14,810      573
2    Sparse in place of KLU           operating point unfinished       none    none        1,092
3    shunt of 100 Tohm                operating point failed           none    none        488
4    XMN5                             0 wrong bits of 16               2,051   8,816       367
5    XMN5, read of word 0             0 wrong bits of 16               1,997   8,355       339
6    XMN5, whole stimulus             stop at 120.098 us, xseq.n91     3,095   25,456      1,296
7    XMN5, whole stimulus at tt       0 wrong bits of 128              11,005  41,963      1,880
8    XMPL gate at VSS                 stop at 60.2698 us, xseq.x2.b    1,592   14,820      585
===  ===============================  ===============================  ======  ==========  =====

Run 2 was still in gmin stepping when it was stopped. Run 3 failed gmin and
source stepping with a singular matrix at a cell pull-down, so the slow
corner needs the 1 Tohm shunt of note 4.10.

XMN5 (0.15/0.13 um, gate YB) was placed beside XMP5, so the mirror drives Y
until the buffer has switched. It took the cut through at 4.3 iterations a
point instead of 9.3. At tt the whole pattern run gave 0 wrong bits of 128,
a race gap of 10.0 us and a precharge margin of 2.1 ns as in the CI run, a
wake peak of 0.667 mA and a wake time of 23.8 ns, in 11,005 time points
against 11,121. The whole stimulus at slow then stopped at the first read
of 0, 98 ns after its edge. XMN5 also cuts the branch on the fall of YB
before the weak keeper holds Y, which is negative feedback through the
buffer. At sf the output crossed VDDP/2 three times on one rise, and at slow
Y rested near the trip for about 10 ns, so XMN5 is not kept. Giving KEEP a
path to VDDP (run 8) moved the stop by 23 ns. Sizing does not remove the
stall either, as the level_shifter bench at slow and sf shows below
(schematic).

=====================  ===========  ===========  ========================
Shifter                Rise, slow   Fall, slow   At sf
=====================  ===========  ===========  ========================
as built               216 ns       8.5 ns       rise 8.4 ns, fall 5.3 ns
XMN5                   12.3 ns      8.5 ns       rise rings
XMN6 0.60 um wide      202 ns       8.9 ns       not run
keeper 1.00 um long    212 ns       9.9 ns       no fall
keeper 0.50 um long    210 ns       no fall      no fall
=====================  ===========  ===========  ========================

Every branch switch tried here cuts the mirror as the output rises, and the
keeper that must then hold Y is kept weak by the fall at sf. Y therefore
crosses the buffer's trip undriven at slow, which is a fault of the
shifter's topology. The stop stays open and the shifter is unchanged.

A fourth attempt gated XMP5 by OUT instead of Y, so the branch is cut only
once the output buffer has switched. The rise at slow fell from 216 to 15.5
ns (level_shifter bench, schematic), but at sf OUT rose to 0.82 V, fell back
to 0 V and rose again within 1.5 ns, because XMN2 is still on while INB
falls slowly, and once the branch was cut it pulled Y back below the
buffer's trip (level_shifter bench at sf, Y and OUT saved). It is not kept.
The same stall is the likely cause of the access run's stop at slow with
VDDA 0.7 V and VDDP 1.08 V at -20 C (note 4.22), 127 ns after a read edge.

4.21 Time points of the whole-macro benches
-------------------------------------------
The whole-macro benches were timed on a cut of the pattern stimulus (wake,
writes of words 0 and 6, reads of both, 120 us at 50 kHz) with signoff sim on
the extracted core, one setting changed at a time. With the configuration's
options (gear, reltol 1e-4, KLU) the cut took 436 CPU seconds, 3,029 time
points and 11,500 Newton iterations at tt. Of its 2,473 accepted points, 646
lie on the 1 ns clock edges, 772 in the 4 ns after them and 238 on the input
edges 20 ns after each rising edge. The flat stretches at the 0.5 us maximum
step take about 37 points a cycle.

The runs at tt are listed in the following table. CPU time per iteration
varied from 38 to 50 ms with the load of the shared machine, so iterations
are the figure to compare.

===  ===================================  =====  ======  ==========  ==================
Run  Change from the configuration        CPU s  Points  Iterations  Result
===  ===================================  =====  ======  ==========  ==================
1    none                                 436    3029    11500       ran through
2    reltol 1e-3, clock corners every     158    481     4728        stopped, 20.016 us
     0.1 ns for 5 ns after the wake edge
3    reltol 1e-3, clock corners every     281    2017    7474        ran through
     0.5 ns for 40 ns after the wake
4    corners on the wake edge only        445    2673    11493       ran through
5    method trap                          361    2328    9532        ran through
6    reltol 3e-4, corners every 1 ns      372    2360    9327        ran through
     for 40 ns after the wake
7    maximum step 2 us                    501                        stopped by hand
10   trtol 70, corners as in run 3        391    1998    7805        ran through
===  ===================================  =====  ======  ==========  ==================

The figures that the cut printed are given in the next table.

===  ==========  =======  =========  =========  =======
Run  Wrong bits  Gap us   Margin ns  Peak mA    Wake ns
===  ==========  =======  =========  =========  =======
1    0 of 32     9.9995   2.11       0.667      23.84
3    0 of 32     9.99947  1.94       0.650      23.79
4    0 of 32     9.99951  2.12       0.661      23.84
5    0 of 32     9.99951  2.13       0.651      23.82
6    0 of 32     9.9995   2.10       0.655      23.81
10   0 of 32     9.99947  1.94       0.650      23.80
===  ==========  =======  =========  =========  =======

Without corners on any edge but the wake edge, 19 % fewer points were
accepted, but more steps were rejected and each point took more iterations,
so the cost stayed the same. A 2 us maximum step saved nothing either. The
tolerances are what count. At reltol 1e-3 the step grew to 3.3 ns while the
header ramped VDDPG and Newton ran to NaN at 20.0162 us (node xseq.n91), so
that step needs clock corners every 0.5 ns for 40 ns after each wake edge.
With them, reltol 1e-3 and trtol 70 at reltol 1e-4 each took a third fewer
iterations and gave the same figures as each other, so the step size and not
the Newton tolerance moved them. Both moved the precharge margin by 170 ps
and the wake peak by 2.6 %, trap moved the wake peak by 2.5 %, and reltol
3e-4 moved it by 1.9 % for a saving of 19 %. None of these is kept for a
bench that times an edge or a current.

At slow, reltol 1e-3 stopped at 60.0014 us, the rising edge of the second
write (node xseq.n91, 460 CPU seconds). trtol 70 passed the wake and both
writes and stopped 0.159 us after the second read edge, at 100.159 us
(900 CPU seconds). The configuration's own options stopped earlier on the
same cut, 63 ns after the first read edge at 80.063 us (700 CPU seconds),
which is the stop of note 4.18. At fast, trtol 70 ran through with 0 wrong
bits of 32 (309 CPU seconds, 1,975 points, 7,390 iterations).

The all_words bench, which judges wrong bits only, was tried with trtol 70
and the wake corners. At tt it took 1,912 CPU seconds, 10,035 time points
and 46,299 iterations against 3,294, 19,120 and 75,647 in the run table,
with 0 wrong bits of 256. The retention bench, which also judges wrong bits
only, read 7 wrong bits of 32 with the same change (447 CPU seconds, 3,135
points, 11,434 iterations). The 7 were zeros of word 0 that rose during the
low phase of the first read after the dip. With the wake corners and the
configuration's trtol it read 0 wrong bits (680 CPU seconds), and so did the
bench as committed (581 CPU seconds, 4,080 points, 14,897 iterations), so
the looser step alone made the error. A step that can make a wrong bit can
also hide one, so neither bench takes the change, and all_words keeps its
cost.

Every whole-macro bench already holds only the cycles that its rows need. The
pattern row reads 128 bits through two wakes, all_words writes and reads all
16 words, access needs a read of 0x0000 after 0xFFFF and the reverse, and the
read energy row takes the worst of three reads. Only stopped cycles could go,
at about 40 points each.

The read1 bench bounded its step at 5 ns over a 5.6 us run, 1,189 time
points a sample, although its bitlines fall only by leakage after the
precharge release. At a 50 ns bound four samples at fast gave margins
within 0.035 mV of the 5 ns run (336.574 against 336.562 mV for the lowest)
in 184 time points and about 9.5 CPU seconds a sample against 62 (signoff
sim with four samples at fast, extracted core), so the bench now runs at
50 ns. The access bench keeps its 0.1 us bound. At 0.5 us it gave the same
figures at tt (15.1 ns, 2.1 % column spread) but stopped at slow 0.25 us
after the read edge of word 2, the stall of note 4.20, which the 0.1 us
bound passes.

4.22 Supply crossings
---------------------
The crossings pair the array supply at one end of its range with the
periphery supply at the other: VDDA 0.5 V with VDDP 1.32 V at 85 C (low-hot)
and VDDA 0.7 V with VDDP 1.08 V at -20 C (high-cold), at each process skew.
They were run with the make crossings settings (signoff sim with --at) on
the circuits of b8886d9, extracted core, outside CI. The access bench gave
the figures below.

=====  =========  ==========  ===========  ===============  ==========  =====
Skew   Crossing   Access ns   Output hold  Column spread %  Wrong bits  CPU s
=====  =========  ==========  ===========  ===============  ==========  =====
tt     low-hot    16.1        1.1 ns       0                0 of 48     571
tt     high-cold  34.0        1.4 ns       2.2              0 of 48     595
slow   low-hot    33.6        1.2 ns       0.8              0 of 48     662
slow   high-cold  stopped     stopped      stopped          stopped     1061
fast   low-hot    10.1        1.0 ns       0                0 of 48     714
fast   high-cold  12.5        1.2 ns       0                0 of 48     720
sf     low-hot    19.2        1.1 ns       0                0 of 48     697
sf     high-cold  27.8        1.4 ns       1.8              0 of 48     726
fs     low-hot    14.6        1.1 ns       0                0 of 48     629
fs     high-cold  48.6        1.4 ns       2.6              0 of 48     671
=====  =========  ==========  ===========  ===============  ==========  =====

At slow high-cold the access run stopped with a time step too small at
100.127 us, 127 ns after the read edge of 0x0000, as the shifters rose,
which is the stall of note 4.20. The pattern bench gave the figures below.

=====  =========  ==========  ========  ==========  =========  =======  =====
Skew   Crossing   Wrong bits  Gap us    Margin ns   Peak mA    Wake ns  CPU s
=====  =========  ==========  ========  ==========  =========  =======  =====
tt     low-hot    0 of 128    10.0      2.0         0.83       24.2     1699
tt     high-cold  0 of 128    10.0      2.4         0.48       24.9     1798
slow   low-hot    1 of 128    10.0      2.4         0.70       27.9     1735
slow   high-cold  stopped     stopped   stopped     stopped    stopped  1244
fast   low-hot    0 of 128    10.0      1.8         1.02       21.0     1596
fast   high-cold  0 of 128    10.0      1.9         0.61       20.7     1683
sf     low-hot    0 of 128    10.0      2.0         0.86       24.9     1550
sf     high-cold  0 of 128    10.0      2.4         0.48       26.2     1642
fs     low-hot    0 of 128    10.0      2.0         0.83       23.6     1586
fs     high-cold  stopped     stopped   stopped     stopped    stopped  3323
=====  =========  ==========  ========  ==========  =========  =======  =====

At slow high-cold the pattern run stopped at 140.138 us, 138 ns after the
read edge of word 6, in the same stall. At slow low-hot bit 3 of word 6
(0x5555) read 0 in the high phase, as it should, and then DOUT3 rose to
VDDP 37 ns after the falling edge, within one 0.4 ns step, while the latch
was closed, its input was steady and the seven other bits that read 0 held
(the run repeated with DOUT, the shifter outputs and the read bitlines
saved). A closed latch that leaves its state in one step with every input
steady points at the solver settling on the other state of a bistable
circuit, but that has not been shown, and the wrong bit stands.

The sf and fs pattern runs were made later, on the circuits of 346c624 with
the same settings. At fs high-cold the run stopped with a time step too small
at 420.036 us, 36 ns after the read edge of word 15, with the trouble node
again xseq.n91, so the 16 bits of that last read count as wrong. That
crossing pairs the slow PMOS of fs with -20 C and VDDP 1.08 V, which is where
the shifter stall of note 4.20 appears at slow too. The three other sf and
fs crossings read every bit right.

With the shifter of note 2.7 the level_shifter bench was run at every
crossing (signoff sim with the make crossings settings, schematic). Every run
gave exactly one output crossing per input edge, and the delays below. The
highest settled VDDP current was 8.73 nA, at fast low-hot. The access and
pattern benches were not run again at the crossings with that shifter.

=====  ==================  ==================
Skew   Low-hot rise/fall   High-cold rise/fall
=====  ==================  ==================
tt     1.54 / 2.43 ns      2.65 / 1.19 ns
slow   2.33 / 4.65 ns      7.97 / 1.53 ns
fast   1.17 / 1.67 ns      1.35 / 0.95 ns
sf     1.94 / 2.93 ns      2.25 / 1.25 ns
fs     1.30 / 2.25 ns      4.12 / 1.19 ns
=====  ==================  ==================

4.23 Latches and stops at slow with the regenerative shifter
------------------------------------------------------------
With the shifter of note 2.7 the pattern bench at slow stopped with a time
step too small at 120.062 us, 62 ns after the edge of the first read (signoff
sim on the extracted core, 1,029 CPU seconds), where the first shifter had
stopped at 160.28 us. A cut of the stimulus (wake, writes of words 0 and 6,
a read of word 0, 100 us at 50 kHz) was run at slow with every node saved
and one setting changed at a time. The runs are listed below.

===  =======================  ======  ======  ==========  ==================================
Run  Change                   CPU s   Points  Iterations  Result
===  =======================  ======  ======  ==========  ==================================
1    none                     411     2545    10323       7 wrong bits of 16
2    maximum step 50 ns       1201    4011    27900       stopped at 90.1691 us
3    reltol 3e-4              622     1501    13854       stopped at 80.0057 us
4    trtol 3                  538     3253    12095       1 wrong bit of 16
5    trtol 1                  724     4577    15943       0 wrong bits of 16
6    Sparse in place of KLU                               not finished after 42 minutes
===  =======================  ======  ======  ==========  ==================================

In run 1 the read of 0xAAAA was right in the high phase. At 90.2050 us,
205 ns after the falling edge, the DOUT latches of the seven bits that read 0
(DOUT0, 2, 4, 6, 8, 12 and 14) rose together at one accepted time point of
0.48 ns. Each latch's gate nodes, D input and supply were steady across
that point, and no device could pull its internal node up. In the 5 ns step
before it the sense outputs of those columns were falling as precharge
restored the bitlines, and the input inverters of the eight shifters that
had read 0 (INB) moved from -0.012 to 0.29 V together. Run 2 stopped at the
start of the same transition, run 4 lost one latch there (DOUT8 at
90.1903 us), and run 5, whose truncation check allows a seventh of the
default error, rejected the step in which the latches left their state. So
the truncation check at the default trtol of 7 accepts a step in which
Newton has landed bistable cells on their other state, as the retention
bench at slow (2 wrong bits) and the slow low-hot crossing of note 4.22
showed before. trtol 1 costs 1.8 times the transient CPU time of the cut,
and at that rate the pattern bench alone would take about 45 CPU minutes at
slow, so it is not in the configuration. The retention bench at slow with
trtol 1 had not finished after 25 minutes, its limit, and the full pattern
run at slow with trtol 1 was not made.

4.24 Split sequencer on the gated rail
--------------------------------------
The sequencer was split into an always-on part on VDDP (the MEN register,
the falling-edge awake register, sleep and clamp) and a part on VDDPG with
the address, data and DOUT registers, the clock gates and the shifters,
whose registers and latches clamp resets through the kit's reset latches.
NMOS clamps on DOUT and on the precharge buffer's output held those nets low
in sleep. The hold bench gave 2.19 nA from VDDP in retention at tt on the
schematic against 51.2 nA before, and the logic bench and the reset test
passed.

Every read on the whole macro then stopped with a time step too small a few
ns after its edge: pattern at tt at 120.007 us, access at tt at 100.015 us,
energy at tt at 16.0148 us, and the pattern cut of note 4.23 at tt at
80.0083 us and at slow at 80.0802 us. Just before the stop at tt ngspice
reported singular matrices at an internal node of a read-address flip-flop
and of the write decoder. At slow the cut stopped at the same point with
trtol 1, with a maximum step of 10 ns, with gmin 1e-10 and with the shifters
moved back onto VDDP, failed its operating point without the node shunts,
and stopped at the wake edge with trapezoidal integration.

On the access deck at tt the run went through with the shifters back on
VDDP, with the shifters on an ideal supply, with 32 or 48 fingers in the
VDDP header in place of 16, and with 20 pF on VDDPG, and it still stopped
with KLU at pivrel 1e-6 and with the shifters on a 4-finger header of their
own. So the stop follows the 16 shifters switching together on the gated
rail's resistance. With 32 fingers the access and energy benches ran at tt
(15.3 ns, 0 wrong bits of 48; 3.34 pJ worst), the hold bench gave 2.34 nA
from VDDP at tt, and the power-up bench 0.108 uA at fast, but the model
bench's macro read at tt stopped at 4.01451 us with a 10 ns and a 5 ns step
bound. A 20 pF MOS capacitor on VDDPG would leak about 39 nA at tt. The
pattern, all_words and retention benches were not run on the split. Since
no form of it ran every bench, the split was taken out again, and the
sequencer and shifters stay on VDDP.

4.25 Step check at slow
-----------------------
The retention, access and power-up benches were run at slow on copies with
a tenth of their maximum step (scripts/solver_decks.py, as make step-check
does; signoff sim on 0efe7ee, extracted core, outside CI), beside a run of
the retention bench as configured. The configured retention run read 2
wrong bits of 32, both in the reads after the wake (544 CPU seconds). With a tenth of the step (50 ns) it stopped with a time step too
small at 240.291 us, after 1,385 CPU seconds, so none of its bits was read.
The power-up bench with a 20 ns step ran its VDDP-first order through
(300 CPU seconds), where the configured run stops at 13.7 us, and its
VDDA-first order stopped at 19.95 us. The access bench with a 10 ns step
had not finished after 24 minutes and was ended, and the pattern bench was
not run. Every figure that these runs gave moved with the step, so the
slow-corner figures of the retention and power-up benches are solver
results, not circuit results, as note 4.23 found for the pattern cut.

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

6. Model
========

6.1 Model read current from a DC sweep
--------------------------------------
The model's first read current was the cell's DC current into a bitline held
near VDDA, averaged over the swing to the sense trip. Its bitline term came
out 21 % short of the macro read's own interval at tt and 26 % short at
fast, and the access error was 7.4 % and 11.5 % (model bench). The read word
line is still rising and VGND still falling when the interval starts, which
a DC current misses. The read current is now the charge that the measured
bitline capacitance loses between the read word line at VDDP/2 and the sense
trip in the model's own core read, over that time, so the bitline term is
the core block's interval. The DC figures are still printed beside it. The
errors became 0.26 % at tt and 0.81 % at fast.

6.2 Model's macro read at slow
------------------------------
The model bench's whole-macro read stopped at slow with a time step too
small 297 ns after the read edge with the step bounded at 0.1 us, and 278 ns
after it with 20 ns (trouble node xseq.x2.b). At the stop SO had been past
VDDA/2 for about 200 ns and the shifter outputs were still at 5 mV, which is
the shifter stall of note 4.20. The same deck with reltol 5e-5 stopped at
4.304 us (trouble node clk), and with Sparse in place of KLU it had not
finished after 17 minutes. With the step bounded at 10 ns it ran through and
gave 311.3 ns of access (203 CPU seconds), so the read deck is bounded at
10 ns at every corner, which moved the tt figure from 14.37 to 14.35 ns.
The stall itself is the shifter's fault and stays open with it.

The sequencer block run, bounded at 100 ns to save time, then failed at
slow: its DOUT latch measure found no falling DOUT before the falling clock
edge. Bounded at 20 ns, as when it was first run at slow, it measures the
latch, and the whole model bench agrees with the macro read to 1.8 % at
slow (signoff sim model at every corner).

7. Logic, flow and faults
=========================

7.1 Clock-gate latches unknown in the gate-level logic run
----------------------------------------------------------
The logic bench, run once by hand on the synthesised netlist with the cell
models made from Liberty, gave 20 failures in its first 20 steps. The read
and write address and data registers took ADDR and DIN at the first rising
edge while MEN was still low. The three clock-gate latches stayed unknown
after reset, because the Liberty-made sg13g2_dlhq_1 model evaluates only
when its gate or data input changes, and with the clock held low from time
0 neither does. In silicon the latch is transparent while the clock is low
and holds the low enable. With one clock pulse during reset the netlist
passed every check of the bench. The reset test holds the clock low and
counts every output, which stays known because each gated clock is the AND
of the low clock and the latch, so it does not see this. The logic rows run
on the RTL, and the gate-level sequence test pulses the clock in reset.

7.2 Flow report that never ended
--------------------------------
After a new placement the stock flow chose the gate pin of a DOUT latch as
the clock's reference pin, and that latch's gate is qualified by RST_N. The
flow's global-route timing report then did not finish. The flow now sets
SKIP_REPORT_METRICS and takes each corner's worst setup and hold slack from
its own hook (flow/corner_slack.tcl), which flow/flow_figures.py reads.

7.3 Replica and address skew
----------------------------
The replica decoder path starts with rep_start, which comes straight from
the access clock gate, while the address reaches the decoders one register
delay later. The replica's margin over the slowest decoder output is only
0.11 ns at fast (decoder bench). In the routed sequencer the address outputs
still lead rep_start by 0.35 ns at slow and 0.16 ns at fast (flow bench),
because the clock tree put delay buffers ahead of the clock gate that drives
rep_start. No constraint holds that order, so a different tree could
reverse it and let a word line glitch on the wrong row. It stands in the
pending list.

7.4 Shifter mirror fault
------------------------
The circuit fault that must move a figure of the model swaps the widths of
the shifter's mirror diode and mirror output, so the mirror divides the
pull-down current by four. On a copy of the design the shifter rest bench
read 0 % of VDDP at slow (shifter never rises) with the mirror node 316 mV
below VDDP, and at the other four corners it still passed (signoff sim
shifter_rest at all five corners, schematic). The model bench at tt on the
same copy gave a model access of 31.9 ns against 14.3 ns on the design, its
shifter delay having moved from 5.0 to 22.5 ns, and a model read energy of
3.84 pJ against 2.87 pJ (signoff sim model at tt, model from block runs,
extracted core).
