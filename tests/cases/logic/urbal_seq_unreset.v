// ----------------------------------------------------------------------------
// urbal_seq_unreset.v  reset test case, two outputs left unknown
// ----------------------------------------------------------------------------
// Hand-written in the form of the synthesised netlist. The read address
// comes from four latches with no reset that are closed while CLK is low,
// and clamp has no driver, so 5 output bits stay unknown in reset.

module urbal_seq(clk, rst_n, men, wen, ren, addr, din, dout, rep_done, rwl_rep, ls_out, read_addr_q, write_addr_q, din_q, rep_start, wr_en, rd_en, pch_b, sleep, clamp);
  input clk;
  input rst_n;
  input men;
  input wen;
  input ren;
  input [3:0] addr;
  input [15:0] din;
  output [15:0] dout;
  input rep_done;
  input rwl_rep;
  input [15:0] ls_out;
  output [3:0] read_addr_q;
  output [3:0] write_addr_q;
  output [15:0] din_q;
  output rep_start;
  output wr_en;
  output rd_en;
  output pch_b;
  output sleep;
  output clamp;
  wire low;

  sg13g2_tielo tie (.L_LO(low));

  sg13g2_dlhq_1 read_addr_0 (.D(addr[0]), .GATE(clk), .Q(read_addr_q[0]));
  sg13g2_dlhq_1 read_addr_1 (.D(addr[1]), .GATE(clk), .Q(read_addr_q[1]));
  sg13g2_dlhq_1 read_addr_2 (.D(addr[2]), .GATE(clk), .Q(read_addr_q[2]));
  sg13g2_dlhq_1 read_addr_3 (.D(addr[3]), .GATE(clk), .Q(read_addr_q[3]));

  assign dout         = {16{low}};
  assign write_addr_q = {4{low}};
  assign din_q        = {16{low}};
  assign rep_start    = low;
  assign wr_en        = low;
  assign rd_en        = low;
  assign pch_b        = rwl_rep;
  sg13g2_inv_1 sleep_inv (.A(low), .Y(sleep));
endmodule
