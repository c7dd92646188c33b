* ----------------------------------------------------------------------------
* read_energy_signals.sp  supply currents with known charge per read
* ----------------------------------------------------------------------------
* Reads from edges at 10, 12 and 14 us with a 2 us period. Each supply draws
* a 100 ns pulse in each read's cycle, of CURRENT_<SUPPLY>_<k> uA, so the
* charge is 0.1 pC per uA. VDDA sits at 0.6 V and VDDP at 1.2 V.

.csparam period=2u
.csparam read_edge1=10u read_edge2=12u read_edge3=14u

VDDA vdda 0 0.6
VDDP vddp 0 1.2
Ia vdda 0 PWL(0 0 10.5u 0 10.51u CURRENT_A_1u 10.6u CURRENT_A_1u 10.61u 0 12.5u 0 12.51u CURRENT_A_2u 12.6u CURRENT_A_2u 12.61u 0 14.5u 0 14.51u CURRENT_A_3u 14.6u CURRENT_A_3u 14.61u 0)
Ip vddp 0 PWL(0 0 10.5u 0 10.51u CURRENT_P_1u 10.6u CURRENT_P_1u 10.61u 0 12.5u 0 12.51u CURRENT_P_2u 12.6u CURRENT_P_2u 12.61u 0 14.5u 0 14.51u CURRENT_P_3u 14.6u CURRENT_P_3u 14.61u 0)
