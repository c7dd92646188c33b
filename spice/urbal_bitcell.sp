* ----------------------------------------------------------------------------
* urbal_bitcell.sp  10T read-decoupled retention bitcell
* ----------------------------------------------------------------------------

* Sizes come from the lsweep bench. At W 0.30 um and tt, NMOS leak least at
* the shortest length (3.2 pA at 0.13 um, 16.7 pA at 0.25 um) and PMOS at long
* ones (8.0 pA at 0.13 um, 1.4 pA at 0.50 um). Narrow NMOS leak more than
* their width predicts, and 0.22 um is the least leaky width at fast (309 pA
* against 392 pA at 0.15 um and 363 pA at 0.30 um), so the core and the write
* access use it.
*
* Area. The kit's PCell bounding boxes of the ten devices add up to 8.4 um2
* before any diffusion is shared (nmos 0.22/0.13 0.51 um2, nmos 0.30/0.13
* 0.54 um2, pmos 0.22/0.50 1.71 um2, pmos 0.15/0.13 1.37 um2). Well spacing
* and routing take the rest of the planned 8.0 x 5.0 um (40 um2) cell.

.subckt urbal_bitcell BL BLB WWL RWL RBL VGND VDDA VSS

* storage core
XMPL  Q   QB  VDDA VDDA sg13_lv_pmos w=0.22u l=0.50u ng=1 $ long L for low off current, W equal to the pull-down
XMPR  QB  Q   VDDA VDDA sg13_lv_pmos w=0.22u l=0.50u ng=1 $ as XMPL
XMNL  Q   QB  VSS  VSS  sg13_lv_nmos w=0.22u l=0.13u ng=1 $ shortest L and least leaky width
XMNR  QB  Q   VSS  VSS  sg13_lv_nmos w=0.22u l=0.13u ng=1 $ as XMNL

* write access
XMAL  BL  WWL Q    VSS  sg13_lv_nmos w=0.22u l=0.13u ng=1 $ least leaky width, the VDDP word line writes in 1.5 ns at slow
XMAR  BLB WWL QB   VSS  sg13_lv_nmos w=0.22u l=0.13u ng=1 $ as XMAL

* read buffer
* RB is an inverter of QB between VDDA and VGND. XMRD2 is a second read
* pull-down in parallel with XMRD. With XMRD alone the read current at slow
* fell to 26.8 nA over 30 mismatch samples (111 nA nominal), and the pair
* gives 103 nA (219 nA nominal).
XMRD  RB  QB  VGND VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ shortest L keeps the row current and the VGND driver small
XMRD2 RB  QB  VGND VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ doubles the read current and lifts its slow-corner minimum
XMRA  RBL RWL RB   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 $ VDDP gate, so the read pair sets the current
XMPB  RB  QB  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, only holds RB at VDDA against the read pair off current

.ends urbal_bitcell
