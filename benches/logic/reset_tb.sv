// Reset test of sagmar_ctrl (Icarus): every input held at a known value; reset asserted with the
// clock stopped, and every bit of every output port that is x or z counted before the first edge
// (an output flop that the reset does not set is still unknown there, whatever its input); then
// four word clocks in reset, the release, four more, and the output bits counted again, and every
// bit of bus_rdata after a read of each of the 256 addresses. Prints reset_unknown_outputs = N
// (the sum); a run that does not reach its end stops with $fatal.
`timescale 1ns / 1ps
module reset_tb;
  logic         clk = 1'b0;
  logic         rst_n = 1'b1;
  logic  [7:0]  bus_addr = 8'd0;
  logic         bus_wr = 1'b0;
  logic         bus_rd = 1'b0;
  logic [15:0]  bus_wdata = 16'd0;
  logic [127:0] data_in = {64{2'b10}};     // a 1010 pattern: transitions on every bit
  logic [127:0] edge_in = 128'd0;
  logic [63:0]  margin_in = 64'd0;
  wire  [15:0]  bus_rdata;
  wire  [15:0]  d_therm, e_therm, m_therm;
  wire  [1:0]   d_quad, e_quad, m_quad;
  wire  [5:0]   trim_d0, trim_d1, trim_e0, trim_e1, trim_m;
  wire  [6:0]   thresh;
  wire  [2:0]   boost;
  wire          mute, div_rst;

  sagmar_ctrl dut (.*);

  logic clk_on = 1'b0;
  always #4 if (clk_on) clk = ~clk;        // 125 MHz once started

  function automatic int unknown(input logic [127:0] v, input int n);
    int c = 0;
    for (int i = 0; i < n; i++) if (v[i] === 1'bx || v[i] === 1'bz) c++;
    return c;
  endfunction

  int n_unknown = 0;

  function automatic int ports_unknown();
    return unknown(bus_rdata, 16)
         + unknown(d_therm, 16) + unknown(d_quad, 2)
         + unknown(e_therm, 16) + unknown(e_quad, 2)
         + unknown(m_therm, 16) + unknown(m_quad, 2)
         + unknown(trim_d0, 6) + unknown(trim_d1, 6) + unknown(trim_e0, 6)
         + unknown(trim_e1, 6) + unknown(trim_m, 6)
         + unknown(thresh, 7) + unknown(boost, 3) + unknown(mute, 1) + unknown(div_rst, 1);
  endfunction

  initial begin
    #2 rst_n = 1'b0;                       // asynchronous assert, no clock edge yet
    #1 n_unknown += ports_unknown();
    clk_on = 1'b1;
    repeat (4) @(posedge clk);
    #2 rst_n = 1'b1;
    repeat (4) @(posedge clk);             // the release passes the two-flop synchroniser
    #1 n_unknown += ports_unknown();
    for (int a = 0; a < 256; a++) begin
      @(negedge clk);
      bus_addr = 8'(a);
      bus_rd = 1'b1;
      @(posedge clk);
      #1 n_unknown += unknown(bus_rdata, 16);
    end
    $display("reset_unknown_outputs = %0d", n_unknown);
    $finish(0);
  end

  initial begin
    #100000;
    $display("reset test did not reach its end");
    $fatal(1);
  end
endmodule
