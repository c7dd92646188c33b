# ----------------------------------------------------------------------------
# map_latches.tcl  sequencer reset latches as the kit's cells
# ----------------------------------------------------------------------------

chtype -map urbal_reset_latch sg13g2_dlhrq_1
chtype -map urbal_reset_latch_low sg13g2_dllrq_1
