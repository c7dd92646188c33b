# ----------------------------------------------------------------------------
# synth_seq.tcl  sequencer synthesis onto sg13g2_stdcell
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $::env(SEQ_OUT)

read_liberty -lib $liberty
read_slang --keep-hierarchy --top urbal_seq rtl/urbal_seq.sv \
  --blackboxed-module urbal_reset_latch --blackboxed-module urbal_reset_latch_low
hierarchy -top urbal_seq

# Reset latches as the kit's cells, whose pins they share
chtype -map urbal_reset_latch sg13g2_dlhrq_1
chtype -map urbal_reset_latch_low sg13g2_dllrq_1

# Parts on their own rails
# The always-on and gated parts stay modules of their own, and the clock
# gates fold into the gated part. read_slang names each kept module after
# its instance, so the parts get their source names back.
foreach {part instance} {urbal_seq_aon u_aon urbal_seq_gated u_gated} {
  set kept "$part\$urbal_seq.$instance"
  yosys rename $kept $part
  chtype -map $kept $part urbal_seq
}
setattr -mod -set keep_hierarchy 1 urbal_seq_aon urbal_seq_gated
synth -top urbal_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty

# dfflibmap gives each register of the gated part its own reset inverter
opt_merge -share_all
opt_clean -purge

# Constants come from tie cells, never from a rail
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $out/urbal_seq.v
write_json $out/urbal_seq.json
