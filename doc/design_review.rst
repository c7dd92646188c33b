=======================
URBAL design review
=======================

The plan was reviewed before design work by reading the specification and
the plan alone, and each finding was worked as a concrete case. A second
reading of the plan added R9 to R12, the review of the first whole macro
added R13 to R25, the review of the drawn core added R26 to R37, and a
reading of the datasheet's timing added R38. The table below gives each
finding with its severity, the fix, the bench or run that covers it and the
figure that run gave. A finding whose figure still misses its limit also
stands in the pending list.

1. Findings
===========

The findings and their covering runs are listed below.

+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| #   | Failing case                             | Sev.   | Fix                                         | Covering run                 | Figure                    |
+=====+==========================================+========+=============================================+==============================+===========================+
| R1  | Back-to-back writes (0xAAAA to word 0,   | high   | Word lines rise after the replica decoder   | pattern bench, all five      | see section 2             |
|     | then 0x5555 to word 5). WWL0 fell on the |        | path settles and fall at the falling edge.  | corners, back-to-back writes |                           |
|     | same rising edge that moved DIN and      |        | Addresses, data and decoder inputs move     | and the printed gap          |                           |
|     | ADDR, so word 0 was overwritten.         |        | only at rising edges.                       | (race_gap)                   |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R2  | Access timed from the falling edge that  | high   | Evaluate in the high phase launched by the  | access bench at slow         | see section 2             |
|     | launched RWL gave 12.5 us from the       |        | sampling edge, precharge in the low phase,  |                              |                           |
|     | sampling edge, and a read of 1 had no    |        | DOUT through a latch open during a read's   |                              |                           |
|     | output edge.                             |        | high phase, reads of 0x0000 and 0xFFFF in   |                              |                           |
|     |                                          |        | turn.                                       |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R3  | Whole-macro benches with the sequencer   | medium | Clock gating on idle registers and 250 kHz  | the URBAL run table          | see the URBAL run table   |
|     | as transistors projected to 23 and 44    |        | for the tt-only all_words bench. The XSPICE |                              |                           |
|     | min per corner.                          |        | stand-in used at first was removed under    |                              |                           |
|     |                                          |        | R21, and the cost is now worked under R19.  |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R4  | Read energy under-counted the sequencer  | medium | Clock gating on every register an idle      | energy bench, energy per     | see section 2             |
|     | and the precharge crowbar while RWL      |        | cycle need not clock. Precharge returns     | supply; pattern bench prints |                           |
|     | falls.                                   |        | only after a replica read word line is low. | the precharge margin         |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R5  | A one-column bench can't meet the        | high   | The read-1 bench holds the whole core with  | read1 bench at fast,         | 333 mV min of 20 samples  |
|     | read-1 row, which names the core.        |        | row 0 at 0xFFFF and the others at 0x0000.   | 20 samples                   | at fast (limit 50 mV)     |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R6  | Hold SNM of 100 mV nominal left 20 mV at | medium | Cell sized for 150 mV nominal at 0.5 V and  | snm bench, 30 samples, all   | 160 mV min of 30 at sf,   |
|     | fs after the minimum of 30 samples.      |        | 75 mV as the minimum of 30 samples.         | five corners at 0.5 V        | 188 mV at tt              |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R7  | VGND drivers sized for 10 mV at typical  | medium | Pull-down sized at slow for at most 20 mV   | vgnd bench at slow, 30       | 8.0 to 12.2 mV at slow;   |
|     | read current leaked 190 to 640 nA at     |        | drop with 16 cells reading.                 | samples; hold bench at tt    | hold: see section 2       |
|     | fast.                                    |        |                                             | and fast                     |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R8  | VDDP up with VDDA absent left 16 shifter | medium | An NMOS clamp on every shifter output,      | powerup bench, both supply   | see section 2             |
|     | outputs floating, about 0.1 mA on VDDP.  |        | gated by the sequencer's sleep, which reset |  orders                      |                           |
|     |                                          |        | and power-up assert.                        |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R9  | Single latches on ADDR and DIN, open     | high   | Rising-edge flip-flops behind clock gates   | pattern bench (inputs change | see section 2             |
|     | while CLK is low, let the next address   |        | hold ADDR and DIN.                          | 20 ns after each rising      |                           |
|     | reach the decoder while the word line    |        |                                             | edge); sequencer RTL test    |                           |
|     | still falls.                             |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R10 | Headers and word-line clamps switched by | high   | The clamps release at the falling edge      | pattern bench, all five      | see section 2             |
|     | one signal, so clamps let go while VDDPG |        | after the headers turn on. A project row    | corners (wake_readback)      |                           |
|     | still ramps, and no row checked data     |        | writes, sleeps with the clock stopped,      |                              |                           |
|     | through sleep and wake.                  |        | wakes and reads back.                       |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R11 | The access figure was taken with         | high   | The read_worst bench reads 16 columns of 16 | read_worst bench at slow, 16 | see section 2             |
|     | identical cells, while the worst of 256  |        | cells at slow, each column a mismatch draw  | samples                      |                           |
|     | cells lies near 2.8 sigma.               |        | with its own sense and shifter, and holds   |                              |                           |
|     |                                          |        | the slowest read against 4.5 us, which      |                              |                           |
|     |                                          |        | leaves 0.5 us of the access limit to the    |                              |                           |
|     |                                          |        | clock-to-word-line path and DOUT.           |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R12 | A system that stops CLK as MEN falls     | medium | The interface requires one rising edge with | hold bench enters retention  | see section 2             |
|     | never has MEN sampled low, so the        |        | MEN low, then CLK low, before the clock     | by exactly that sequence     |                           |
|     | periphery stays awake.                   |        | stops. A request sampled then is ignored.   | after an access              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R13 | The race guard searched for the next     | high   | The search starts at the access's falling   | known-answer tests of the    | see section 2             |
|     | decoder-input or bitline move from the   |        | clock edge, and the gap is printed signed   | measure; pattern bench, all  |                           |
|     | word line's own fall, so a move before   |        | (move minus word-line fall).                | five corners                 |                           |
|     | the fall was skipped and the next        |        |                                             |                              |                           |
|     | access's move gave a pass.               |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R14 | Precharge waited on the replica read     | medium | A small detector (urbal_rwl_detect) holds   | pattern bench with the       | see section 2             |
|     | word line through a bridge at 0.4 of     |        | rwl_busy until the replica read word line   | transistor sequencer,        |                           |
|     | VDDP in the XSPICE form. With kit gates  |        | is below 10 % of VDDP, and the sequencer    | race_precharge at all five   |                           |
|     | the margin fell to 0.1 ns.               |        | returns precharge only after it.            | corners                      |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R15 | The pattern words 0, 5, 10 and 15 each   | high   | The pattern words are 0, 6, 9 and 15, each  | pattern bench, all five      | see section 2             |
|     | use predecode lines P(k) and Q(k) with   |        | on a distinct pair of predecode lines, so a | corners, and one run with the|                           |
|     | the same k, so a read decoder with A1:A0 |        | swap reads another word's data.             | read decoder's address pins  |                           |
|     | swapped for A3:A2 maps every tested word |        |                                             | swapped, at tt (design notes |                           |
|     | onto itself.                             |        |                                             | 4.13)                        |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R16 | The DOUT latch opens onto precharged     | high   | The transparent latch stays. No output hold | access bench at tt, slow and | see section 2             |
|     | bitlines, so DOUT glitches high on a     |        | is given, the glitch is counted, access is  | fast; energy bench at tt     |                           |
|     | read of 0 after 0, and the glitch was    |        | taken at the last DOUT crossing, the        |                              |                           |
|     | neither timed nor counted.               |        | read-back also samples DOUT in the low      |                              |                           |
|     |                                          |        | phase, and the energy is the worst of three |                              |                           |
|     |                                          |        | data patterns.                              |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R17 | The long macro nets (pch_b, clamp,       | medium | Each long macro net has a wire estimate at  | energy and access benches    | see section 2             |
|     | sleep, address, data, SO and shifter     |        | 0.2 fF/um with its length, until the        |                              |                           |
|     | outputs) carried no wire load.           |        | periphery is drawn. The core's own wires    |                              |                           |
|     |                                          |        | come from its extraction.                   |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R18 | column_match was timed from the clock    | medium | Each column is timed from the selected read | access bench on the          | see section 2             |
|     | edge, so the common decode delay diluted |        | word line at VDDP/2 to its bitline at       | extracted core at tt, slow   |                           |
|     | the spread.                              |        | VDDA/2, on the extracted core.              | and fast                     |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R19 | The whole sign-off ran past CI's limit,  | high   | No XSPICE device in any deck, benches cut   | CI run; the URBAL run table  | see section 2             |
|     | and pattern cost 74 to 79 CPU minutes a  |        | to the cycles their rows need, PWL corners  |                              |                           |
|     | corner.                                  |        | on every input edge, each bench's limit     |                              |                           |
|     |                                          |        | from a timed run.                           |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R20 | At slow, pattern and access stopped with | high   | A reset PMOS ties the shifter's mirror node | shifter_rest bench at all    | see section 2 (open)      |
|     | a time step too small after a read of 0, |        | to VDDP while it rests high (design notes   | five corners; make dc-path   |                           |
|     | and no run showed that every node of     |        | 4.11). make dc-path solves each block's     | at slow; pattern at slow     |                           |
|     | every block has a DC path at slow in     |        | operating point at slow in sleep, idle,     |                              |                           |
|     | every state.                             |        | write and read, with 1 Tohm shunts on a     |                              |                           |
|     |                                          |        | block lifted 0.5 V and with 1000 Tohm       |                              |                           |
|     |                                          |        | shunts, and lists every node that moves by  |                              |                           |
|     |                                          |        | more than 5 mV. The remaining stop is the   |                              |                           |
|     |                                          |        | shifter's stall at slow (design notes       |                              |                           |
|     |                                          |        | 4.20).                                      |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R21 | With the sequencer as transistors the    | high   | Every whole-macro bench holds one           | every whole-macro bench      | see section 2             |
|     | macro stopped at the first input edge,   |        | sequencer, as transistors, inside the       |                              |                           |
|     | so the benches used the XSPICE form, and |        | macro, with PWL corners every 0.1 ns along  |                              |                           |
|     | the energy bench counted a second        |        | each input edge.                            |                              |                           |
|     | transistor copy.                         |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R22 | Read energy was over the 3 pJ limit,     | high   | Separate read and write address registers,  | energy bench at tt, worst of | see section 2 (missed)    |
|     | with the write decoder switching on      |        | a smaller precharge buffer and a gain-4     | three patterns               |                           |
|     | every read.                              |        | shifter mirror. Charge per block and per    |                              |                           |
|     |                                          |        | supply is printed.                          |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R23 | The VDDP header and the precharge PMOS   | medium | Each size now gives its true reason. The    | hold bench at tt and fast    | see section 2             |
|     | gave minimum length for least leakage,   |        | hold bench probes the supply pins of every  |                              |                           |
|     | which the length sweep contradicts, and  |        | block and prints i_vdda_<block>_na and      |                              |                           |
|     | retention current was printed for the    |        | i_vddp_<block>_na, which add up to the      |                              |                           |
|     | whole macro only.                        |        | sources.                                    |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R24 | rep_done came from the gated rail into   | medium | rep_done and rwl_busy are clamped low by    | hold bench at fast; powerup  | see section 2             |
|     | the always-on sequencer with no sleep    |        | the sleep clamp, like the shifter outputs.  | bench                        |                           |
|     | clamp.                                   |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R25 | The header turned VDDPG on in about 0.15 | medium | The header gate falls through a weak        | pattern bench, wake_inrush   | see section 2             |
|     | ns, an inrush hazard and the step the    |        | 0.15/8.0 um NMOS, so VDDPG ramps over about | and wake_time at all five    |                           |
|     | simulator could not cross.               |        | 24 ns.                                      | corners                      |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R26 | pattern at slow stops with a time step   | high   | A regenerative Wilson-mirror shifter was    | level_shifter bench at every | see section 2 (open)      |
|     | too small 0.28 us after the read edge of |        | designed and met every shifter budget on    | corner and crossing; pattern |                           |
|     | word 9, because the level shifter's      |        | its own, but in the whole macro it read     | and access benches at slow   |                           |
|     | branch switch, gated by Y, starves the   |        | wrong bits at sf and slow (design notes     | and sf                       |                           |
|     | mirror as Y nears the buffer's trip (216 |        | 2.7), so it is not in the macro. Not built. |                              |                           |
|     | ns rise at slow).                        |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R27 | DOUT is transparent for the whole high   | high   | Self-timed read with a replica column, DOUT | none yet                     | open                      |
|     | phase, and a read of 0 after 0 pulses    |        | captured once at its strobe. Not built.     |                              |                           |
|     | every DOUT bit.                          |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R28 | Retention power is VDDP's: 51.2 nA at    | high   | Shifters and idle registers on the gated    | hold bench, VDDP per block   | see section 2 (open)      |
|     | 1.2 V against 1.79 nA from VDDA.         |        | rail, an always-on part that keeps the MEN  |                              |                           |
|     |                                          |        | state. Tried and taken out, because every   |                              |                           |
|     |                                          |        | read then stopped (design notes 4.24). Not  |                              |                           |
|     |                                          |        | built.                                      |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R29 | read_energy 3.47 pJ against 3 pJ.        | high   | Plan 8.4's cuts, with a 2.4 pJ budget by    | energy bench at tt           | 3.47 pJ (open)            |
|     |                                          |        | part. Not built.                            |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R30 | powerup_vddp_current 1.71 uA at fast     | medium | Nothing on the gated rail powered while     | powerup bench at every       | 1.71 uA (open)            |
|     | against 1 uA, from the shifters' low-    |        | RST_N is low. Not built, since the rail     | corner                       |                           |
|     | state leakage and the sequencer's.       |        | split of R28 is not.                        |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R31 | The race and wake rows named the         | medium | Each about text names the source its bench  | reading signoff/urbal.toml   | done                      |
|     | schematic while the pattern bench runs   |        | runs on.                                    |                              |                           |
|     | on the extracted core.                   |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R32 | The whole sign-off took 301 CPU minutes, | high   | The looser settings of design notes 4.21    | the URBAL run table          | see the URBAL run table   |
|     | and pattern and all_words set the wall   |        | were tried again on the pattern cut at slow |                              |                           |
|     | time.                                    |        | (design notes 4.23). reltol 3e-4 stopped at |                              |                           |
|     |                                          |        | the read edge, so no setting was changed.   |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R33 | A replica of 30 % margin from one draw   | high   | A designed slowdown sized for 4.75 standard | none yet                     | open                      |
|     | covers about 3.5 standard deviations at  |        | deviations. Not built.                      |                              |                           |
|     | slow.                                    |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R34 | The energy split of plan 8.4 as first    | high   | The split rebuilt with a 2.4 pJ budget by   | none yet                     | open                      |
|     | written did not close.                   |        | part. Not built.                            |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R35 | Gating the shifters alone leaves the     | high   | The sequencer split into an always-on and a | hold bench at tt and fast;   | see section 2 (open)      |
|     | sequencer's 18.4 nA on VDDP in           |        | gated part. Tried with R28 and taken out    | powerup bench                |                           |
|     | retention.                               |        | (design notes 4.24). Not built.             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R36 | An abort at the falling edge with DOUT   | medium | No abort, requests ignored while busy, a    | none yet                     | open                      |
|     | clocked by the strobe can capture a      |        | minimum cycle time. Not built.              |                              |                           |
|     | partly discharged word.                  |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R37 | The retention bench at slow reads 2      | high   | The cause was shown on a cut of the pattern | pattern cut at slow with one | see section 2 (open)      |
|     | wrong bits, two DOUT latches changing    |        | bench at slow: the default truncation       | setting changed at a time    |                           |
|     | state at one time point with every input |        | tolerance accepts the step in which the     |                              |                           |
|     | steady.                                  |        | latches flip, and trtol 1 rejects it at 1.8 |                              |                           |
|     |                                          |        | times the CPU time (design notes 4.23). No  |                              |                           |
|     |                                          |        | setting is changed yet, and the step check  |                              |                           |
|     |                                          |        | (make step-check) has not been run.         |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+
| R38 | The datasheet's 1 us period and 1.0 ns   | high   | A 10 us period at slow, and no output hold. | read_worst and model benches | 0.633 us and 311.3 ns     |
|     | output hold do not hold at slow and at   |        |                                             | at slow                      |                           |
|     | the CLK pin.                             |        |                                             |                              |                           |
+-----+------------------------------------------+--------+---------------------------------------------+------------------------------+---------------------------+

2. Figures of the covering runs
===============================

The table below gives the figures that the covering runs have printed, from
the CI run that the URBAL run table names unless the entry names another
run. Figures of benches that hold the core come from its extraction, and the
others from the schematic.

+---------+----------------------------------------------+-----------------------------------------------------------------+
| Finding | Run                                          | Figure                                                          |
+=========+==============================================+=================================================================+
| R1, R9  | pattern bench, race_gap and race_precharge   | 10.0 us gap at tt, fast, sf and fs; precharge margin 1.6 ns at  |
|         |                                              | sf to 3.1 ns at slow; the slow run stopped at 160.28 us, so its |
|         |                                              | gap was not measured                                            |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R2      | access bench at slow                         | 0.253 us for the read of 0x0000 with a 0.1 us maximum step, 0   |
|         |                                              | wrong bits of 48; 15 ns at tt and 6.7 ns at fast                |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R3      | the URBAL run table                          | every bench's CPU time, time points and Newton iterations in    |
|         |                                              | the CI run                                                      |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R4      | energy bench at tt                           | 3.47 pJ worst (0x0000 after 0x0000): 0.36 pJ VDDA and 3.11 pJ   |
|         |                                              | VDDP, sequencer included                                        |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R5      | read1 bench at fast, 20 samples              | 332.4 mV minimum                                                |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R6      | snm bench at 0.5 V, 30 samples               | 188.3, 182.8, 176.3, 160.2 and 176.1 mV at tt, slow, fast, sf,  |
|         |                                              | fs                                                              |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R7      | vgnd bench at slow, 30 samples; hold bench   | 8.0 to 12.2 mV drop (earlier vgnd run); 1.79 nA hold current at |
|         |                                              | tt, 178 nA at fast                                              |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R8      | powerup bench at all five corners (signoff   | VDDP current with VDDA absent 0.059 uA at tt, 0.026 at sf, 0.60 |
|         | sim, commit 68a98c6, extracted core)         | at fs and 1.71 uA at fast (missed); shifter outputs at most     |
|         |                                              | 0.004 mV; at slow the run stops during the supply ramps (design |
|         |                                              | notes 4.19)                                                     |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R10     | pattern bench, wake_readback                 | 0 wrong bits of 64 at tt, fast, sf and fs; not reached at slow  |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R11     | read_worst bench at slow, 16 samples         | 0.633 us for the slowest of 256 cells (schematic), against 4.5  |
|         |                                              | us                                                              |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R12     | hold bench at tt, retention entered by one   | 1.79 nA from VDDA, 51.2 nA from VDDP                            |
|         | edge with MEN low after a read               |                                                                 |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R13     | known-answer tests (tests/test_races.py);    | a move 5 ns before the word line falls gives a negative gap, a  |
|         | pattern bench                                | move 2 us after gives 2.0 us, a missing waveform gives -1000    |
|         |                                              | us; 10.0 us in the pattern bench                                |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R14     | pattern bench, race_precharge                | 1.6 ns at sf, 1.8 ns at fast, 2.1 ns at tt, 2.9 ns at fs, with  |
|         |                                              | the sequencer as transistors; not measured at slow, where the   |
|         |                                              | run stops (design notes 4.20)                                   |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R15     | pattern bench; pattern run with the read     | 0 wrong bits of 128 at tt, fast, sf and fs; 64 wrong bits of    |
|         | decoder's address pins swapped, tt           | 128 with the pins swapped (earlier run, design notes 4.13)      |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R16     | access bench; energy bench at tt             | DOUT leaves the old word 1.0 ns at fast, 1.2 ns at tt and 1.7   |
|         |                                              | ns at slow after the start of the clock source's ramp, ahead of |
|         |                                              | the CLK buffer; 16 DOUT bits glitch on a read of 0 after 0;     |
|         |                                              | energy of the three patterns 3.12, 3.47 and 1.85 pJ             |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R17     | energy and access benches                    | wire estimates on pch_b (26 fF), clamp (58 fF), sleep (26 fF),  |
|         |                                              | address lines (8 fF each) and data, SO and shifter lines (1.6   |
|         |                                              | fF each)                                                        |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R18     | access bench on the extracted core           | column spread from the read word line: 2.1 % at tt, 5.8 % at    |
|         |                                              | slow, 0 % at fast                                               |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R19     | CI run; the URBAL run table                  | 301 CPU minutes of transient and 55 minutes of wall time on 8   |
|         |                                              | cores, inside the 330 ceiling; the 200 CPU-minute target is     |
|         |                                              | missed, mostly by pattern at five corners (about 31 each) and   |
|         |                                              | all_words (52), design notes 4.21                               |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R20     | shifter_rest bench at all five corners; make | mirror node at most 0.24 mV below VDDP, output at least 99.99 % |
|         | dc-path at slow (schematic); pattern at slow | of VDDP. dc-path lists 224 shifter nodes (MIR, CUT, STK, KEEP   |
|         |                                              | with the input low), RB of every unselected cell storing 0, the |
|         |                                              | bitlines, gated rails and gated blocks in sleep, and stack      |
|         |                                              | nodes of the decoders, replicas and kit cells. Pattern at slow  |
|         |                                              | still stops at 160.28 us in the shifter stall (design notes     |
|         |                                              | 4.20)                                                           |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R21     | every whole-macro bench                      | one sequencer as transistors in pattern, all_words, access,     |
|         |                                              | energy, hold, retention and powerup; no XSPICE device in any    |
|         |                                              | deck                                                            |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R22     | energy bench at tt                           | 3.47 pJ worst, missed against 3 pJ and the 2.0 pJ target; per   |
|         |                                              | block the sequencer, shifters and DOUT glitch dominate (design  |
|         |                                              | notes 2.5)                                                      |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R23     | hold bench at tt, per-block print (signoff   | VDDP 51.2 nA, of which 31.1 nA in the 16 level shifters, 18.4   |
|         | sim at tt, commit 8b38902, extracted core)   | nA in the sequencer and 0.33 nA in the headers; VDDA 1.79 nA,   |
|         |                                              | of which 1.59 nA in the core and 0.20 nA in the shifters        |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R24     | hold bench at fast; powerup bench            | 178 nA VDDA and 1.86 uA VDDP in sleep at fast; power-up figures |
|         |                                              | as R8                                                           |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R25     | pattern bench, wake_inrush and wake_time     | peak VDDP wake current 0.44 to 1.02 mA, wake 19.4 to 30.4 ns,   |
|         |                                              | at tt, fast, sf and fs                                          |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R26     | level_shifter bench at five corners and ten  | rise 1.18 ns and fall 1.59 ns at tt, 6.69 and 8.88 ns at slow,  |
|         | crossings with the regenerative shifter      | one crossing per edge everywhere, 25.3 fJ a cycle at tt, 5.86   |
|         | (signoff sim, schematic); signoff run of     | nA at fast; whole macro 6 wrong bits of 128 in pattern at sf,   |
|         | 0bed0d9 outside CI                           | 15 of 48 in access at slow, pattern at slow stopped at 120.062  |
|         |                                              | us                                                              |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R28,    | hold bench at tt with the split sequencer    | 2.19 nA from VDDP with the split against 51.2 nA; 20.9 nA with  |
| R35     | (signoff sim, schematic); signoff run of     | the new shifter alone, 0.83 nA of it in the shifters; reads     |
|         | 0bed0d9 with the regenerative shifter alone  | with the split stopped at tt and slow                           |
+---------+----------------------------------------------+-----------------------------------------------------------------+
| R37     | pattern cut at slow (wake, two writes, one   | 7 wrong bits of 16 with the configuration's options, 1 with     |
|         | read), regenerative shifter, extracted core  | trtol 3, 0 with trtol 1 (724 against 411 CPU seconds); a        |
|         |                                              | maximum step of 50 ns and reltol 3e-4 stopped                   |
+---------+----------------------------------------------+-----------------------------------------------------------------+
