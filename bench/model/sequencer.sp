URBAL model bench, sequencer read path with replica, latches and loads
* ----------------------------------------------------------------------------
* sequencer.sp  sequencer delay, DOUT latch and sequencer charge
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.include build/seq/urbal_seq.sp
.include inputs.sp
.include edges.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VPG stands in for both gated rails, so no header wakes here. The read
* decoder, replica read word line, precharge and read buffers are counted
* by the core run, and their supplies here are not counted.
VSEQ  vseq  0 {vddp}
VREP  vrep  0 {vddp}
VBUFD vbufd 0 {vddp}
VBUFR vbufr 0 {vddp}
VPG   vpg   0 {vddp}
VHEAD vhead 0 {vddp}
VLSA  vlsa  0 {vdd}
VLSP  vlsp  0 {vddp}
VSEN  vsen  0 {vdd}
VDDA  vdda  0 {vdd}
VIO   vio   0 {vddp}

* ----------------------------------------------------------------------------
* Inputs through kit buffers on VIO
* ----------------------------------------------------------------------------
* edges.sp gives src_clk, src_rst_n, src_men, src_ren and src_rbl. WEN,
* ADDR and DIN stay low.
XDCLK clk   src_clk   vio 0 sg13g2_buf_2
XDRST rst_n src_rst_n vio 0 sg13g2_buf_2
XDMEN men   src_men   vio 0 sg13g2_buf_2
XDREN ren   src_ren   vio 0 sg13g2_buf_2
VQUIET src_quiet 0 0
XDQ   quiet src_quiet vio 0 sg13g2_buf_2
VWEN  src_wen 0 0
XDWEN wen   src_wen   vio 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Sequencer with its DOUT load
* ----------------------------------------------------------------------------
Xseq clk rst_n men wen ren quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ rep_done rwl_busy ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15
+ raq0 raq1 raq2 raq3 waq0 waq1 waq2 waq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rep_start wr_en rd_en pch_b sleep clamp vseq 0 urbal_seq
Cdout0 dout0 0 10f
Cdout1 dout1 0 10f
Cdout2 dout2 0 10f
Cdout3 dout3 0 10f
Cdout4 dout4 0 10f
Cdout5 dout5 0 10f
Cdout6 dout6 0 10f
Cdout7 dout7 0 10f
Cdout8 dout8 0 10f
Cdout9 dout9 0 10f
Cdout10 dout10 0 10f
Cdout11 dout11 0 10f
Cdout12 dout12 0 10f
Cdout13 dout13 0 10f
Cdout14 dout14 0 10f
Cdout15 dout15 0 10f

* ----------------------------------------------------------------------------
* Control buffers and wires as in the macro
* ----------------------------------------------------------------------------
Xbuf_sleep sleep_buf sleep vbufd 0 sg13g2_buf_1
Xbuf_clamp clamp_buf clamp vbufd 0 sg13g2_buf_8
Xbuf_wr    wr_buf    wr_en vbufd 0 sg13g2_buf_2
Xbuf_pch   pch_buf   pch_b vbufr 0 sg13g2_buf_2
Xbuf_rd    rd_buf    rd_en vbufr 0 sg13g2_buf_2
Cw_pch     pch_buf   0 26f
Cw_clamp   clamp_buf 0 58f
Cw_sleep   sleep_buf 0 26f
Cw_start   rep_start 0 4f
Cw_done    rep_done  0 4f
Cw_wr      wr_en     0 4f
Cw_rd      rd_en     0 4f
Cw_raq0    raq0      0 8f
Cw_raq1    raq1      0 8f
Cw_raq2    raq2      0 8f
Cw_raq3    raq3      0 8f
Cw_waq0    waq0      0 8f
Cw_waq1    waq1      0 8f
Cw_waq2    waq2      0 8f
Cw_waq3    waq3      0 8f
Cw_dq0 dq0 0 1.6f
Cw_dq1 dq1 0 1.6f
Cw_dq2 dq2 0 1.6f
Cw_dq3 dq3 0 1.6f
Cw_dq4 dq4 0 1.6f
Cw_dq5 dq5 0 1.6f
Cw_dq6 dq6 0 1.6f
Cw_dq7 dq7 0 1.6f
Cw_dq8 dq8 0 1.6f
Cw_dq9 dq9 0 1.6f
Cw_dq10 dq10 0 1.6f
Cw_dq11 dq11 0 1.6f
Cw_dq12 dq12 0 1.6f
Cw_dq13 dq13 0 1.6f
Cw_dq14 dq14 0 1.6f
Cw_dq15 dq15 0 1.6f

* header gate inputs, with each switch's source and drain tied together
Xhead_p sleep_buf vpg vpg vhead 0 urbal_header ng=16 l=0.50u
Xhead_a sleep_buf vdda vdda vhead 0 urbal_header ng=16 l=0.13u

* clamp gates of the 33 word-line drivers, the precharge gates on pch_buf
XCL0 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM0 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL1 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM1 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL2 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM2 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL3 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM3 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL4 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM4 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL5 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM5 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL6 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM6 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL7 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM7 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL8 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM8 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL9 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM9 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL10 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM10 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL11 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM11 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL12 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM12 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL13 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM13 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL14 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM14 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL15 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCM15 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XCL16 0 clamp_buf 0 0 sg13_lv_nmos w=0.50u l=0.13u
XPL0 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL1 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL2 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL3 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL4 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL5 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL6 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL7 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL8 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL9 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL10 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL11 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL12 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL13 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL14 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u
XPL15 vdda pch_buf vdda vdda sg13_lv_pmos w=0.30u l=0.13u

* ----------------------------------------------------------------------------
* Decoders and replicas
* ----------------------------------------------------------------------------
* write decoder enable input, which stays low in a read
Cwen wr_buf 0 20f
Xdec_r raq0 raq1 raq2 raq3 rd_buf rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 vpg 0 urbal_decoder
Xrep rep_start rep_done vrep 0 urbal_replica
XMCdone rep_done clamp_buf 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xrep_rd rd_buf rep_rsel vpg 0 urbal_replica
Xrep_rwl rep_rsel clamp_buf rwl_rep vpg 0 urbal_wl_driver
XMload0 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload1 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload2 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload3 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload4 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload5 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload6 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload7 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload8 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload9 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload10 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload11 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload12 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload13 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload14 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload15 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
XMload16 0 rwl_rep 0 0 sg13_lv_nmos w=0.30u l=0.13u
Cload_rwl rwl_rep 0 26f
Xrwl_det rwl_rep clamp_buf rwl_busy vpg 0 urbal_rwl_detect
Crsel0 rsel0 0 2f
Crsel1 rsel1 0 2f
Crsel2 rsel2 0 2f
Crsel3 rsel3 0 2f
Crsel4 rsel4 0 2f
Crsel5 rsel5 0 2f
Crsel6 rsel6 0 2f
Crsel7 rsel7 0 2f
Crsel8 rsel8 0 2f
Crsel9 rsel9 0 2f
Crsel10 rsel10 0 2f
Crsel11 rsel11 0 2f
Crsel12 rsel12 0 2f
Crsel13 rsel13 0 2f
Crsel14 rsel14 0 2f
Crsel15 rsel15 0 2f

* ----------------------------------------------------------------------------
* Read columns: bitline edge, sense and shifter
* ----------------------------------------------------------------------------
* The read bitline falls at the slope that the core run gave at the sense
* trip, so a shifter drives latch 0 with the edge of a read. A second sense
* and shifter drive the other 15 latch inputs through kit buffers, which
* keeps the latches' switching at a sixth of the devices.
RRBL src_rbl rbl 1k
XSENSE0 rbl so0 vsen 0 urbal_sense
XSENSE1 rbl so1 vsen 0 urbal_sense
Cw_so0 so0 0 1.6f
Cw_so1 so1 0 1.6f
Xls0 so0 clamp_buf ls0 vlsa vlsp 0 urbal_level_shifter
Xls1 so1 clamp_buf lsb vlsa vlsp 0 urbal_level_shifter
Cw_ls0 ls0 0 1.6f
XBLS1 ls1 lsb vlsp 0 sg13g2_buf_1
Cw_ls1 ls1 0 1.6f
XBLS2 ls2 lsb vlsp 0 sg13g2_buf_1
Cw_ls2 ls2 0 1.6f
XBLS3 ls3 lsb vlsp 0 sg13g2_buf_1
Cw_ls3 ls3 0 1.6f
XBLS4 ls4 lsb vlsp 0 sg13g2_buf_1
Cw_ls4 ls4 0 1.6f
XBLS5 ls5 lsb vlsp 0 sg13g2_buf_1
Cw_ls5 ls5 0 1.6f
XBLS6 ls6 lsb vlsp 0 sg13g2_buf_1
Cw_ls6 ls6 0 1.6f
XBLS7 ls7 lsb vlsp 0 sg13g2_buf_1
Cw_ls7 ls7 0 1.6f
XBLS8 ls8 lsb vlsp 0 sg13g2_buf_1
Cw_ls8 ls8 0 1.6f
XBLS9 ls9 lsb vlsp 0 sg13g2_buf_1
Cw_ls9 ls9 0 1.6f
XBLS10 ls10 lsb vlsp 0 sg13g2_buf_1
Cw_ls10 ls10 0 1.6f
XBLS11 ls11 lsb vlsp 0 sg13g2_buf_1
Cw_ls11 ls11 0 1.6f
XBLS12 ls12 lsb vlsp 0 sg13g2_buf_1
Cw_ls12 ls12 0 1.6f
XBLS13 ls13 lsb vlsp 0 sg13g2_buf_1
Cw_ls13 ls13 0 1.6f
XBLS14 ls14 lsb vlsp 0 sg13g2_buf_1
Cw_ls14 ls14 0 1.6f
XBLS15 ls15 lsb vlsp 0 sg13g2_buf_1
Cw_ls15 ls15 0 1.6f

.control
set wr_singlescale
set wr_vecnames
save clk rep_start rep_done rd_buf ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ i(vseq) i(vrep) i(vbufd) i(vbufr) i(vhead) i(vpg)
tran 0.1n $&t_stop 0 $&t_max
rusage totiter traniter tranpoints trantime
wrdata sequencer.dat clk rep_start rep_done rd_buf ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ i(vseq) i(vrep) i(vbufd) i(vbufr) i(vhead) i(vpg)
.endc
.end
