# ----------------------------------------------------------------------------
# urbal_seq.sdc  sequencer constraints at the fastest clock
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The datasheet's shortest period, which holds at every corner but slow. At
# slow the period is 10 us, because the slowest cell with mismatch takes
# 0.633 us to the shifter output.

create_clock -name clk -period 1000 -waveform {0 500} [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# Each output is loaded with 10 fF, taken as one decoder or driver input
# stage and its wire.

set system_inputs [get_ports {rst_n men wen ren addr[*] din[*]}]
set analog_inputs [get_ports {rep_done rwl_rep ls_out[*]}]
set system_outputs [get_ports {dout[*]}]
set analog_outputs [get_ports {read_addr_q[*] write_addr_q[*] din_q[*] rep_start wr_en rd_en sleep clamp}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $system_inputs $analog_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# System ports
# ----------------------------------------------------------------------------
# The system's flip-flops launch every request just after the rising edge
# (0.1 ns is a kit flip-flop's fastest clock to output at fast). Its logic
# gets a quarter of the period on either side, so a request is steady before
# the clock-gate latches open at the falling edge, and DOUT, final by the
# access time, is caught at a later rising edge.

set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 250 $system_inputs
set_input_delay  {*}$outside -min 0.1 $system_inputs
set_output_delay {*}$outside -max 250 $system_outputs
set_output_delay {*}$outside -min 0   $system_outputs

# ----------------------------------------------------------------------------
# Analog ports
# ----------------------------------------------------------------------------
# Replica return: 1.02 ns after rep_start at slow and 0.40 ns at fast
# (decoder bench), with up to 2 ns allowed for rep_start itself.
set_input_delay {*}$outside -max 3.0 [get_ports rep_done]
set_input_delay {*}$outside -min 0.4 [get_ports rep_done]

# Replica read word line: rises after rd_en, so no earlier than the replica
# return, and falls 0.52 ns after rd_en at slow (wl_driver bench). The fall
# is counted from the falling edge with 2 ns allowed.
set_input_delay {*}$outside -min 0.4 [get_ports rwl_rep]
set_input_delay {*}$outside -max 2.0 -clock_fall -add_delay [get_ports rwl_rep]

# Shifter outputs: taken as settled 253 ns after the edge (access bench at
# slow, 0.1 us step), before the DOUT latch closes at the falling edge. The
# analog read at slow is longer, and there the datasheet's period is 10 us.
# They move again only after the restore, which waits for pch_b and the
# shifter's own 1.3 ns at fast.
set_input_delay {*}$outside -max 253 [get_ports {ls_out[*]}]
set_input_delay {*}$outside -min 1.3 -clock_fall -add_delay [get_ports {ls_out[*]}]

# Outputs that start the access must leave the array the same 253 ns before
# the falling edge. Precharge is released after the falling edge, and the
# restore (262 ns at slow, precharge bench) must end by the next rising edge.
set_output_delay {*}$outside -max 253 -clock_fall $analog_outputs
set_output_delay {*}$outside -min 0   -add_delay $analog_outputs
set_output_delay {*}$outside -max 263 [get_ports pch_b]
set_output_delay {*}$outside -min 0   [get_ports pch_b]
