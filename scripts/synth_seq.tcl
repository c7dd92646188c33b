# ----------------------------------------------------------------------------
# synth_seq.tcl  sequencer synthesis onto sg13g2_stdcell
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $::env(SEQ_OUT)

read_liberty -lib $liberty
read_slang --top urbal_seq rtl/urbal_seq.sv

synth -top urbal_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Constants come from tie cells, never from a rail
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $out/urbal_seq.v
write_json $out/urbal_seq.json
