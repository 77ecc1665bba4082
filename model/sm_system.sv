// The lane's logic (sagmar_ctrl) with the lane model around it, the word clock, the reset and the
// register bus, which the firmware drives through fw_step once a word clock (at the falling edge,
// for the next rising edge).
module sm_system;
  timeunit 1ps;
  timeprecision 1ps;

  import "DPI-C" function int fw_begin(input string job, input string args);
  import "DPI-C" function int fw_step(input int rdata, output int addr, output int wdata);
  import "DPI-C" function real fw_result(input string key);

  logic         clk = 1'b0, rst_n = 1'b0;
  logic  [7:0]  bus_addr = '0;
  logic         bus_wr = 1'b0, bus_rd = 1'b0;
  logic [15:0]  bus_wdata = '0, bus_rdata;
  logic [127:0] data_in, edge_in;
  logic  [63:0] margin_in;
  logic [15:0]  d_therm, e_therm, m_therm;
  logic  [1:0]  d_quad, e_quad, m_quad;
  logic  [5:0]  trim_d0, trim_d1, trim_e0, trim_e1, trim_m;
  logic  [6:0]  thresh;
  logic  [2:0]  boost;
  logic         mute, div_rst;

  sagmar_ctrl u_ctrl (
    .clk, .rst_n, .bus_addr, .bus_wr, .bus_rd, .bus_wdata, .bus_rdata,
    .data_in, .edge_in, .margin_in,
    .d_therm, .d_quad, .e_therm, .e_quad, .m_therm, .m_quad,
    .trim_d0, .trim_d1, .trim_e0, .trim_e1, .trim_m, .thresh, .boost, .mute, .div_rst);

  sm_lane sm_lane (
    .clk, .d_therm, .e_therm, .m_therm, .d_quad, .e_quad, .m_quad,
    .trim_d0, .trim_d1, .trim_e0, .trim_e1, .trim_m, .thresh, .boost, .mute, .div_rst,
    .data_in, .edge_in, .margin_in);

  always #4000 clk = ~clk;      // 125 MHz

  // A fresh start: the lane model with its trees stopped and its dividers to be preset again
  // (so the reset's jump of the lines to their reset code is no step of a running clock), then the
  // logic from reset.
  task automatic reset();
    sm_lane.restart();
    rst_n = 1'b0;
    bus_wr = 1'b0; bus_rd = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  task automatic words(int n);
    repeat (n) @(posedge clk);
  endtask

  // One firmware job to its end; ok = 1 when it ended well.
  task automatic job(string name, string args, output bit ok);
    int r, a, d;
    ok = 1'b0;
    if (fw_begin(name, args) != 0) return;
    forever begin
      @(negedge clk);
      r = fw_step(int'(bus_rdata), a, d);
      bus_wr = (r == 1);
      bus_rd = (r == 2);
      bus_addr = 8'(a);
      bus_wdata = 16'(d);
      if (r >= 3) break;
    end
    bus_wr = 1'b0; bus_rd = 1'b0;
    ok = (r == 3);
  endtask
endmodule
