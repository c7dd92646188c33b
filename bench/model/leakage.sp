URBAL model bench, periphery leakage awake and in retention
* ----------------------------------------------------------------------------
* leakage.sp  gated periphery, headers and shifter at rest
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include inputs.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Each copy has its own header sources, VHP and VHA on the switches and VHG
* on their gate drives. The awake copy has sleep and the clamps low, the
* retention copy has them at VDDP, and the gated rails are left to settle.
VHP_A vhp_a 0 {vddp}
VHA_A vha_a 0 {vdd}
VHG_A vhg_a 0 {vddp}
VHP_R vhp_r 0 {vddp}
VHA_R vha_r 0 {vdd}
VHG_R vhg_r 0 {vddp}
VLSA_R vlsa_r 0 {vdd}
VLSP_R vlsp_r 0 {vddp}
VON  on  0 {vddp}
VLOW low 0 0

* ----------------------------------------------------------------------------
* Awake copy
* ----------------------------------------------------------------------------
Xhead_p_a low vhp_a vpg_a vhg_a 0 urbal_header ng=16 l=0.50u
Xhead_a_a low vha_a vag_a vhg_a 0 urbal_header ng=16 l=0.13u
Xdec_w_a low low low low low wsel0_a wsel1_a wsel2_a wsel3_a wsel4_a wsel5_a wsel6_a wsel7_a wsel8_a wsel9_a wsel10_a wsel11_a wsel12_a wsel13_a wsel14_a wsel15_a vpg_a 0 urbal_decoder
Xdec_r_a low low low low low rsel0_a rsel1_a rsel2_a rsel3_a rsel4_a rsel5_a rsel6_a rsel7_a rsel8_a rsel9_a rsel10_a rsel11_a rsel12_a rsel13_a rsel14_a rsel15_a vpg_a 0 urbal_decoder
Xrep_a low done_a vpg_a 0 urbal_replica
XMCdone_a done_a low 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xrep_rd_a low rep_rsel_a vpg_a 0 urbal_replica
Xrep_rwl_a rep_rsel_a low rwl_rep_a vpg_a 0 urbal_wl_driver
XMload0_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload1_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload2_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload3_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload4_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload5_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload6_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload7_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload8_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload9_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload10_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload11_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload12_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload13_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload14_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload15_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload16_a 0 rwl_rep_a 0 0 sg13_lv_nmos w=0.30u l=0.13u
Xrwl_det_a rwl_rep_a low busy_a vpg_a 0 urbal_rwl_detect
Xwwl0_a wsel0_a low wwl0_a vpg_a 0 urbal_wl_driver
Xwwl1_a wsel1_a low wwl1_a vpg_a 0 urbal_wl_driver
Xwwl2_a wsel2_a low wwl2_a vpg_a 0 urbal_wl_driver
Xwwl3_a wsel3_a low wwl3_a vpg_a 0 urbal_wl_driver
Xwwl4_a wsel4_a low wwl4_a vpg_a 0 urbal_wl_driver
Xwwl5_a wsel5_a low wwl5_a vpg_a 0 urbal_wl_driver
Xwwl6_a wsel6_a low wwl6_a vpg_a 0 urbal_wl_driver
Xwwl7_a wsel7_a low wwl7_a vpg_a 0 urbal_wl_driver
Xwwl8_a wsel8_a low wwl8_a vpg_a 0 urbal_wl_driver
Xwwl9_a wsel9_a low wwl9_a vpg_a 0 urbal_wl_driver
Xwwl10_a wsel10_a low wwl10_a vpg_a 0 urbal_wl_driver
Xwwl11_a wsel11_a low wwl11_a vpg_a 0 urbal_wl_driver
Xwwl12_a wsel12_a low wwl12_a vpg_a 0 urbal_wl_driver
Xwwl13_a wsel13_a low wwl13_a vpg_a 0 urbal_wl_driver
Xwwl14_a wsel14_a low wwl14_a vpg_a 0 urbal_wl_driver
Xwwl15_a wsel15_a low wwl15_a vpg_a 0 urbal_wl_driver
Xrwl0_a rsel0_a low rwl0_a vpg_a 0 urbal_wl_driver
Xrwl1_a rsel1_a low rwl1_a vpg_a 0 urbal_wl_driver
Xrwl2_a rsel2_a low rwl2_a vpg_a 0 urbal_wl_driver
Xrwl3_a rsel3_a low rwl3_a vpg_a 0 urbal_wl_driver
Xrwl4_a rsel4_a low rwl4_a vpg_a 0 urbal_wl_driver
Xrwl5_a rsel5_a low rwl5_a vpg_a 0 urbal_wl_driver
Xrwl6_a rsel6_a low rwl6_a vpg_a 0 urbal_wl_driver
Xrwl7_a rsel7_a low rwl7_a vpg_a 0 urbal_wl_driver
Xrwl8_a rsel8_a low rwl8_a vpg_a 0 urbal_wl_driver
Xrwl9_a rsel9_a low rwl9_a vpg_a 0 urbal_wl_driver
Xrwl10_a rsel10_a low rwl10_a vpg_a 0 urbal_wl_driver
Xrwl11_a rsel11_a low rwl11_a vpg_a 0 urbal_wl_driver
Xrwl12_a rsel12_a low rwl12_a vpg_a 0 urbal_wl_driver
Xrwl13_a rsel13_a low rwl13_a vpg_a 0 urbal_wl_driver
Xrwl14_a rsel14_a low rwl14_a vpg_a 0 urbal_wl_driver
Xrwl15_a rsel15_a low rwl15_a vpg_a 0 urbal_wl_driver
Xwd0_a low bl0_a blb0_a vag_a 0 urbal_write_driver
Xwd1_a low bl1_a blb1_a vag_a 0 urbal_write_driver
Xwd2_a low bl2_a blb2_a vag_a 0 urbal_write_driver
Xwd3_a low bl3_a blb3_a vag_a 0 urbal_write_driver
Xwd4_a low bl4_a blb4_a vag_a 0 urbal_write_driver
Xwd5_a low bl5_a blb5_a vag_a 0 urbal_write_driver
Xwd6_a low bl6_a blb6_a vag_a 0 urbal_write_driver
Xwd7_a low bl7_a blb7_a vag_a 0 urbal_write_driver
Xwd8_a low bl8_a blb8_a vag_a 0 urbal_write_driver
Xwd9_a low bl9_a blb9_a vag_a 0 urbal_write_driver
Xwd10_a low bl10_a blb10_a vag_a 0 urbal_write_driver
Xwd11_a low bl11_a blb11_a vag_a 0 urbal_write_driver
Xwd12_a low bl12_a blb12_a vag_a 0 urbal_write_driver
Xwd13_a low bl13_a blb13_a vag_a 0 urbal_write_driver
Xwd14_a low bl14_a blb14_a vag_a 0 urbal_write_driver
Xwd15_a low bl15_a blb15_a vag_a 0 urbal_write_driver
Cbl0_a bl0_a 0 16f
Cblb0_a blb0_a 0 16f
Cbl1_a bl1_a 0 16f
Cblb1_a blb1_a 0 16f
Cbl2_a bl2_a 0 16f
Cblb2_a blb2_a 0 16f
Cbl3_a bl3_a 0 16f
Cblb3_a blb3_a 0 16f
Cbl4_a bl4_a 0 16f
Cblb4_a blb4_a 0 16f
Cbl5_a bl5_a 0 16f
Cblb5_a blb5_a 0 16f
Cbl6_a bl6_a 0 16f
Cblb6_a blb6_a 0 16f
Cbl7_a bl7_a 0 16f
Cblb7_a blb7_a 0 16f
Cbl8_a bl8_a 0 16f
Cblb8_a blb8_a 0 16f
Cbl9_a bl9_a 0 16f
Cblb9_a blb9_a 0 16f
Cbl10_a bl10_a 0 16f
Cblb10_a blb10_a 0 16f
Cbl11_a bl11_a 0 16f
Cblb11_a blb11_a 0 16f
Cbl12_a bl12_a 0 16f
Cblb12_a blb12_a 0 16f
Cbl13_a bl13_a 0 16f
Cblb13_a blb13_a 0 16f
Cbl14_a bl14_a 0 16f
Cblb14_a blb14_a 0 16f
Cbl15_a bl15_a 0 16f
Cblb15_a blb15_a 0 16f

* ----------------------------------------------------------------------------
* Retention copy
* ----------------------------------------------------------------------------
Xhead_p_r on vhp_r vpg_r vhg_r 0 urbal_header ng=16 l=0.50u
Xhead_a_r on vha_r vag_r vhg_r 0 urbal_header ng=16 l=0.13u
Xdec_w_r low low low low low wsel0_r wsel1_r wsel2_r wsel3_r wsel4_r wsel5_r wsel6_r wsel7_r wsel8_r wsel9_r wsel10_r wsel11_r wsel12_r wsel13_r wsel14_r wsel15_r vpg_r 0 urbal_decoder
Xdec_r_r low low low low low rsel0_r rsel1_r rsel2_r rsel3_r rsel4_r rsel5_r rsel6_r rsel7_r rsel8_r rsel9_r rsel10_r rsel11_r rsel12_r rsel13_r rsel14_r rsel15_r vpg_r 0 urbal_decoder
Xrep_r low done_r vpg_r 0 urbal_replica
XMCdone_r done_r on 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xrep_rd_r low rep_rsel_r vpg_r 0 urbal_replica
Xrep_rwl_r rep_rsel_r on rwl_rep_r vpg_r 0 urbal_wl_driver
XMload0_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload1_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload2_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload3_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload4_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload5_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload6_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload7_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload8_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload9_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload10_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload11_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload12_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload13_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload14_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload15_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload16_r 0 rwl_rep_r 0 0 sg13_lv_nmos w=0.30u l=0.13u
Xrwl_det_r rwl_rep_r on busy_r vpg_r 0 urbal_rwl_detect
Xwwl0_r wsel0_r on wwl0_r vpg_r 0 urbal_wl_driver
Xwwl1_r wsel1_r on wwl1_r vpg_r 0 urbal_wl_driver
Xwwl2_r wsel2_r on wwl2_r vpg_r 0 urbal_wl_driver
Xwwl3_r wsel3_r on wwl3_r vpg_r 0 urbal_wl_driver
Xwwl4_r wsel4_r on wwl4_r vpg_r 0 urbal_wl_driver
Xwwl5_r wsel5_r on wwl5_r vpg_r 0 urbal_wl_driver
Xwwl6_r wsel6_r on wwl6_r vpg_r 0 urbal_wl_driver
Xwwl7_r wsel7_r on wwl7_r vpg_r 0 urbal_wl_driver
Xwwl8_r wsel8_r on wwl8_r vpg_r 0 urbal_wl_driver
Xwwl9_r wsel9_r on wwl9_r vpg_r 0 urbal_wl_driver
Xwwl10_r wsel10_r on wwl10_r vpg_r 0 urbal_wl_driver
Xwwl11_r wsel11_r on wwl11_r vpg_r 0 urbal_wl_driver
Xwwl12_r wsel12_r on wwl12_r vpg_r 0 urbal_wl_driver
Xwwl13_r wsel13_r on wwl13_r vpg_r 0 urbal_wl_driver
Xwwl14_r wsel14_r on wwl14_r vpg_r 0 urbal_wl_driver
Xwwl15_r wsel15_r on wwl15_r vpg_r 0 urbal_wl_driver
Xrwl0_r rsel0_r on rwl0_r vpg_r 0 urbal_wl_driver
Xrwl1_r rsel1_r on rwl1_r vpg_r 0 urbal_wl_driver
Xrwl2_r rsel2_r on rwl2_r vpg_r 0 urbal_wl_driver
Xrwl3_r rsel3_r on rwl3_r vpg_r 0 urbal_wl_driver
Xrwl4_r rsel4_r on rwl4_r vpg_r 0 urbal_wl_driver
Xrwl5_r rsel5_r on rwl5_r vpg_r 0 urbal_wl_driver
Xrwl6_r rsel6_r on rwl6_r vpg_r 0 urbal_wl_driver
Xrwl7_r rsel7_r on rwl7_r vpg_r 0 urbal_wl_driver
Xrwl8_r rsel8_r on rwl8_r vpg_r 0 urbal_wl_driver
Xrwl9_r rsel9_r on rwl9_r vpg_r 0 urbal_wl_driver
Xrwl10_r rsel10_r on rwl10_r vpg_r 0 urbal_wl_driver
Xrwl11_r rsel11_r on rwl11_r vpg_r 0 urbal_wl_driver
Xrwl12_r rsel12_r on rwl12_r vpg_r 0 urbal_wl_driver
Xrwl13_r rsel13_r on rwl13_r vpg_r 0 urbal_wl_driver
Xrwl14_r rsel14_r on rwl14_r vpg_r 0 urbal_wl_driver
Xrwl15_r rsel15_r on rwl15_r vpg_r 0 urbal_wl_driver
Xwd0_r low bl0_r blb0_r vag_r 0 urbal_write_driver
Xwd1_r low bl1_r blb1_r vag_r 0 urbal_write_driver
Xwd2_r low bl2_r blb2_r vag_r 0 urbal_write_driver
Xwd3_r low bl3_r blb3_r vag_r 0 urbal_write_driver
Xwd4_r low bl4_r blb4_r vag_r 0 urbal_write_driver
Xwd5_r low bl5_r blb5_r vag_r 0 urbal_write_driver
Xwd6_r low bl6_r blb6_r vag_r 0 urbal_write_driver
Xwd7_r low bl7_r blb7_r vag_r 0 urbal_write_driver
Xwd8_r low bl8_r blb8_r vag_r 0 urbal_write_driver
Xwd9_r low bl9_r blb9_r vag_r 0 urbal_write_driver
Xwd10_r low bl10_r blb10_r vag_r 0 urbal_write_driver
Xwd11_r low bl11_r blb11_r vag_r 0 urbal_write_driver
Xwd12_r low bl12_r blb12_r vag_r 0 urbal_write_driver
Xwd13_r low bl13_r blb13_r vag_r 0 urbal_write_driver
Xwd14_r low bl14_r blb14_r vag_r 0 urbal_write_driver
Xwd15_r low bl15_r blb15_r vag_r 0 urbal_write_driver
Cbl0_r bl0_r 0 16f
Cblb0_r blb0_r 0 16f
Cbl1_r bl1_r 0 16f
Cblb1_r blb1_r 0 16f
Cbl2_r bl2_r 0 16f
Cblb2_r blb2_r 0 16f
Cbl3_r bl3_r 0 16f
Cblb3_r blb3_r 0 16f
Cbl4_r bl4_r 0 16f
Cblb4_r blb4_r 0 16f
Cbl5_r bl5_r 0 16f
Cblb5_r blb5_r 0 16f
Cbl6_r bl6_r 0 16f
Cblb6_r blb6_r 0 16f
Cbl7_r bl7_r 0 16f
Cblb7_r blb7_r 0 16f
Cbl8_r bl8_r 0 16f
Cblb8_r blb8_r 0 16f
Cbl9_r bl9_r 0 16f
Cblb9_r blb9_r 0 16f
Cbl10_r bl10_r 0 16f
Cblb10_r blb10_r 0 16f
Cbl11_r bl11_r 0 16f
Cblb11_r blb11_r 0 16f
Cbl12_r bl12_r 0 16f
Cblb12_r blb12_r 0 16f
Cbl13_r bl13_r 0 16f
Cblb13_r blb13_r 0 16f
Cbl14_r bl14_r 0 16f
Cblb14_r blb14_r 0 16f
Cbl15_r bl15_r 0 16f
Cblb15_r blb15_r 0 16f

* One shifter clamped with its input low. The 16 are alike.
XLS_R low on ls_r vlsa_r vlsp_r 0 urbal_level_shifter
CLS_R ls_r 0 1.6f

.control
set wr_singlescale
set wr_vecnames
save i(vhp_a) i(vha_a) i(vhg_a) i(vhp_r) i(vha_r) i(vhg_r) i(vlsa_r) i(vlsp_r) vpg_r vag_r
tran 10n $&t_stop 0 $&t_max
rusage totiter traniter tranpoints trantime
wrdata leakage.dat i(vhp_a) i(vha_a) i(vhg_a) i(vhp_r) i(vha_r) i(vhg_r) i(vlsa_r) i(vlsp_r) vpg_r vag_r
.endc
.end
