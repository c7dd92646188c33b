* ----------------------------------------------------------------------------
* urbal_macro.sp  URBAL 16 x 16 retention SRAM macro
* ----------------------------------------------------------------------------
* Children come from their own files. A bench includes the sequencer as
* transistors (build/seq/urbal_seq.sp, built by make seq), so the deck holds
* no XSPICE device and ngspice keeps its own truncation tolerance.

.subckt urbal_macro CLK RST_N MEN WEN REN ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDDA VDDP VSS

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

Xseq CLK RST_N MEN WEN REN ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ rep_done rwl_busy ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 ls12 ls13 ls14 ls15
+ raq0 raq1 raq2 raq3 waq0 waq1 waq2 waq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rep_start wr_en rd_en pch_b sleep clamp VDDP VSS urbal_seq

* Drivers of the wide control nets
* sleep drives both header gate drives, clamp the 33 word-line, 16 shifter,
* replica and detector clamps, pch_b the 16 precharge gates along a 128 um wire.
Xbuf_sleep sleep_buf sleep VDDP VSS sg13g2_buf_1
Xbuf_clamp clamp_buf clamp VDDP VSS sg13g2_buf_8
Xbuf_pch   pch_buf   pch_b VDDP VSS sg13g2_buf_2  $ 30 fF of gates and wire, neither edge is timing critical
Xbuf_wr    wr_buf    wr_en VDDP VSS sg13g2_buf_2
Xbuf_rd    rd_buf    rd_en VDDP VSS sg13g2_buf_2

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* 0.2 fF/um, rounded up from the kit's Metal2 figure of 0.169 fF/um (layer RC
* table of the kit's LibreLane flow configuration), at the planned cell pitch
* of 8.0 x 5.0 um, so the array is 128 um across and 80 um down. The
* decoders and word-line drivers sit at the left end of the rows, the
* shifters under their columns, and the sequencer as a strip below the
* shifters with its corner by the decoders. The blocks' own wires stay in
* their files.

* control nets
Cw_pch     pch_buf   VSS 26f   $ 16 precharge gates, 128 um
Cw_clamp   clamp_buf VSS 58f   $ both word-line driver columns and the shifter row, 288 um
Cw_sleep   sleep_buf VSS 26f   $ both headers along the lower edge, 128 um
Cw_start   rep_start VSS 4f    $ strip corner to the replica, 20 um
Cw_done    rep_done  VSS 4f    $ as rep_start
Cw_wr      wr_en     VSS 4f    $ strip corner to its buffer, 20 um
Cw_rd      rd_en     VSS 4f    $ as wr_en

* address lines, strip corner to each decoder's predecode, 40 um
Cw_raq0    raq0      VSS 8f
Cw_raq1    raq1      VSS 8f
Cw_raq2    raq2      VSS 8f
Cw_raq3    raq3      VSS 8f
Cw_waq0    waq0      VSS 8f
Cw_waq1    waq1      VSS 8f
Cw_waq2    waq2      VSS 8f
Cw_waq3    waq3      VSS 8f

* data lines and read path, one cell pitch (8 um) in each column
Cw_dq0   dq0    VSS 1.6f
Cw_dq1   dq1    VSS 1.6f
Cw_dq2   dq2    VSS 1.6f
Cw_dq3   dq3    VSS 1.6f
Cw_dq4   dq4    VSS 1.6f
Cw_dq5   dq5    VSS 1.6f
Cw_dq6   dq6    VSS 1.6f
Cw_dq7   dq7    VSS 1.6f
Cw_dq8   dq8    VSS 1.6f
Cw_dq9   dq9    VSS 1.6f
Cw_dq10  dq10   VSS 1.6f
Cw_dq11  dq11   VSS 1.6f
Cw_dq12  dq12   VSS 1.6f
Cw_dq13  dq13   VSS 1.6f
Cw_dq14  dq14   VSS 1.6f
Cw_dq15  dq15   VSS 1.6f
Cw_so0   SO0    VSS 1.6f
Cw_so1   SO1    VSS 1.6f
Cw_so2   SO2    VSS 1.6f
Cw_so3   SO3    VSS 1.6f
Cw_so4   SO4    VSS 1.6f
Cw_so5   SO5    VSS 1.6f
Cw_so6   SO6    VSS 1.6f
Cw_so7   SO7    VSS 1.6f
Cw_so8   SO8    VSS 1.6f
Cw_so9   SO9    VSS 1.6f
Cw_so10  SO10   VSS 1.6f
Cw_so11  SO11   VSS 1.6f
Cw_so12  SO12   VSS 1.6f
Cw_so13  SO13   VSS 1.6f
Cw_so14  SO14   VSS 1.6f
Cw_so15  SO15   VSS 1.6f
Cw_ls0   ls0    VSS 1.6f
Cw_ls1   ls1    VSS 1.6f
Cw_ls2   ls2    VSS 1.6f
Cw_ls3   ls3    VSS 1.6f
Cw_ls4   ls4    VSS 1.6f
Cw_ls5   ls5    VSS 1.6f
Cw_ls6   ls6    VSS 1.6f
Cw_ls7   ls7    VSS 1.6f
Cw_ls8   ls8    VSS 1.6f
Cw_ls9   ls9    VSS 1.6f
Cw_ls10  ls10   VSS 1.6f
Cw_ls11  ls11   VSS 1.6f
Cw_ls12  ls12   VSS 1.6f
Cw_ls13  ls13   VSS 1.6f
Cw_ls14  ls14   VSS 1.6f
Cw_ls15  ls15   VSS 1.6f

* ----------------------------------------------------------------------------
* Headers
* ----------------------------------------------------------------------------

Xhead_p sleep_buf VDDP VDDPG VDDP VSS urbal_header ng=16 l=0.50u $ Vgs 0 V in sleep, long L for leakage
Xhead_a sleep_buf VDDA VDDAG VDDP VSS urbal_header ng=16 l=0.13u $ gate above source in sleep, short L for drive

* ----------------------------------------------------------------------------
* Decoders and replicas
* ----------------------------------------------------------------------------

Xdec_w waq0 waq1 waq2 waq3 wr_buf wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 VDDPG VSS urbal_decoder
Xdec_r raq0 raq1 raq2 raq3 rd_buf rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 VDDPG VSS urbal_decoder
Xrep rep_start rep_done VDDPG VSS urbal_replica

* Replica done clamp
* rep_done leaves VDDPG for the always-on sequencer, so it is held low in
* sleep like rwl_rep and the shifter outputs. rep_start is low whenever
* clamp is high, so the clamp never fights the replica.
XMCdone rep_done clamp_buf VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, only fights leakage

* Replica read word line
* A copy of the read row path with a row's gate load. Precharge returns
* only after it falls, so RBL never fights a selected cell.
Xrep_rd rd_buf rep_rsel VDDPG VSS urbal_replica
Xrep_rwl rep_rsel clamp_buf rwl_rep VDDPG VSS urbal_wl_driver

XMload0 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload1 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload2 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload3 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload4 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload5 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload6 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload7 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload8 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload9 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload10 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload11 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload12 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload13 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload14 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload15 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ read access gate of a row
XMload16 VSS rwl_rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ VGND driver gate
Cload_rwl rwl_rep VSS 26f $ wire estimate, 128 um

* Replica word-line detector, busy until rwl_rep is near ground
Xrwl_det rwl_rep clamp_buf rwl_busy VDDPG VSS urbal_rwl_detect

* ----------------------------------------------------------------------------
* Word-line drivers
* ----------------------------------------------------------------------------

Xwwl0 wsel0 clamp_buf WWL0 VDDPG VSS urbal_wl_driver
Xwwl1 wsel1 clamp_buf WWL1 VDDPG VSS urbal_wl_driver
Xwwl2 wsel2 clamp_buf WWL2 VDDPG VSS urbal_wl_driver
Xwwl3 wsel3 clamp_buf WWL3 VDDPG VSS urbal_wl_driver
Xwwl4 wsel4 clamp_buf WWL4 VDDPG VSS urbal_wl_driver
Xwwl5 wsel5 clamp_buf WWL5 VDDPG VSS urbal_wl_driver
Xwwl6 wsel6 clamp_buf WWL6 VDDPG VSS urbal_wl_driver
Xwwl7 wsel7 clamp_buf WWL7 VDDPG VSS urbal_wl_driver
Xwwl8 wsel8 clamp_buf WWL8 VDDPG VSS urbal_wl_driver
Xwwl9 wsel9 clamp_buf WWL9 VDDPG VSS urbal_wl_driver
Xwwl10 wsel10 clamp_buf WWL10 VDDPG VSS urbal_wl_driver
Xwwl11 wsel11 clamp_buf WWL11 VDDPG VSS urbal_wl_driver
Xwwl12 wsel12 clamp_buf WWL12 VDDPG VSS urbal_wl_driver
Xwwl13 wsel13 clamp_buf WWL13 VDDPG VSS urbal_wl_driver
Xwwl14 wsel14 clamp_buf WWL14 VDDPG VSS urbal_wl_driver
Xwwl15 wsel15 clamp_buf WWL15 VDDPG VSS urbal_wl_driver
Xrwl0 rsel0 clamp_buf RWL0 VDDPG VSS urbal_wl_driver
Xrwl1 rsel1 clamp_buf RWL1 VDDPG VSS urbal_wl_driver
Xrwl2 rsel2 clamp_buf RWL2 VDDPG VSS urbal_wl_driver
Xrwl3 rsel3 clamp_buf RWL3 VDDPG VSS urbal_wl_driver
Xrwl4 rsel4 clamp_buf RWL4 VDDPG VSS urbal_wl_driver
Xrwl5 rsel5 clamp_buf RWL5 VDDPG VSS urbal_wl_driver
Xrwl6 rsel6 clamp_buf RWL6 VDDPG VSS urbal_wl_driver
Xrwl7 rsel7 clamp_buf RWL7 VDDPG VSS urbal_wl_driver
Xrwl8 rsel8 clamp_buf RWL8 VDDPG VSS urbal_wl_driver
Xrwl9 rsel9 clamp_buf RWL9 VDDPG VSS urbal_wl_driver
Xrwl10 rsel10 clamp_buf RWL10 VDDPG VSS urbal_wl_driver
Xrwl11 rsel11 clamp_buf RWL11 VDDPG VSS urbal_wl_driver
Xrwl12 rsel12 clamp_buf RWL12 VDDPG VSS urbal_wl_driver
Xrwl13 rsel13 clamp_buf RWL13 VDDPG VSS urbal_wl_driver
Xrwl14 rsel14 clamp_buf RWL14 VDDPG VSS urbal_wl_driver
Xrwl15 rsel15 clamp_buf RWL15 VDDPG VSS urbal_wl_driver

* ----------------------------------------------------------------------------
* Write drivers
* ----------------------------------------------------------------------------

Xwd0 dq0 BL0 BLB0 VDDAG VSS urbal_write_driver
Xwd1 dq1 BL1 BLB1 VDDAG VSS urbal_write_driver
Xwd2 dq2 BL2 BLB2 VDDAG VSS urbal_write_driver
Xwd3 dq3 BL3 BLB3 VDDAG VSS urbal_write_driver
Xwd4 dq4 BL4 BLB4 VDDAG VSS urbal_write_driver
Xwd5 dq5 BL5 BLB5 VDDAG VSS urbal_write_driver
Xwd6 dq6 BL6 BLB6 VDDAG VSS urbal_write_driver
Xwd7 dq7 BL7 BLB7 VDDAG VSS urbal_write_driver
Xwd8 dq8 BL8 BLB8 VDDAG VSS urbal_write_driver
Xwd9 dq9 BL9 BLB9 VDDAG VSS urbal_write_driver
Xwd10 dq10 BL10 BLB10 VDDAG VSS urbal_write_driver
Xwd11 dq11 BL11 BLB11 VDDAG VSS urbal_write_driver
Xwd12 dq12 BL12 BLB12 VDDAG VSS urbal_write_driver
Xwd13 dq13 BL13 BLB13 VDDAG VSS urbal_write_driver
Xwd14 dq14 BL14 BLB14 VDDAG VSS urbal_write_driver
Xwd15 dq15 BL15 BLB15 VDDAG VSS urbal_write_driver

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

Xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ pch_buf SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 VDDA VSS urbal_core

* ----------------------------------------------------------------------------
* Level-up shifters
* ----------------------------------------------------------------------------

Xls0 SO0 clamp_buf ls0 VDDA VDDP VSS urbal_level_shifter
Xls1 SO1 clamp_buf ls1 VDDA VDDP VSS urbal_level_shifter
Xls2 SO2 clamp_buf ls2 VDDA VDDP VSS urbal_level_shifter
Xls3 SO3 clamp_buf ls3 VDDA VDDP VSS urbal_level_shifter
Xls4 SO4 clamp_buf ls4 VDDA VDDP VSS urbal_level_shifter
Xls5 SO5 clamp_buf ls5 VDDA VDDP VSS urbal_level_shifter
Xls6 SO6 clamp_buf ls6 VDDA VDDP VSS urbal_level_shifter
Xls7 SO7 clamp_buf ls7 VDDA VDDP VSS urbal_level_shifter
Xls8 SO8 clamp_buf ls8 VDDA VDDP VSS urbal_level_shifter
Xls9 SO9 clamp_buf ls9 VDDA VDDP VSS urbal_level_shifter
Xls10 SO10 clamp_buf ls10 VDDA VDDP VSS urbal_level_shifter
Xls11 SO11 clamp_buf ls11 VDDA VDDP VSS urbal_level_shifter
Xls12 SO12 clamp_buf ls12 VDDA VDDP VSS urbal_level_shifter
Xls13 SO13 clamp_buf ls13 VDDA VDDP VSS urbal_level_shifter
Xls14 SO14 clamp_buf ls14 VDDA VDDP VSS urbal_level_shifter
Xls15 SO15 clamp_buf ls15 VDDA VDDP VSS urbal_level_shifter

.ends urbal_macro
