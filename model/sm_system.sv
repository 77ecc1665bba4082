// The lane's logic (sagmar_ctrl) with the lane model around it, the word clock, the reset and the
// register bus, which the firmware drives through fw_step once a word clock (at the falling edge,
// for the next rising edge). The word clock is derived as on the chip (the architecture, Reset and
// start-up): the chip reset rst_n presets the dividers, so no word clock edge comes while it is
// held; after its release (retimed by two ck_d flip-flops) the dividers run and div8's first
// rising edge comes 4 ns later.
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
  logic         mute, mdiv_rst;

  sagmar_ctrl u_ctrl (
    .clk, .rst_n, .bus_addr, .bus_wr, .bus_rd, .bus_wdata, .bus_rdata,
    .data_in, .edge_in, .margin_in,
    .d_therm, .d_quad, .e_therm, .e_quad, .m_therm, .m_quad,
    .trim_d0, .trim_d1, .trim_e0, .trim_e1, .trim_m, .thresh, .boost, .mute, .mdiv_rst);

  sm_lane sm_lane (
    .clk, .d_therm, .e_therm, .m_therm, .d_quad, .e_quad, .m_quad,
    .trim_d0, .trim_d1, .trim_e0, .trim_e1, .trim_m, .thresh, .boost, .mute, .mdiv_rst,
    .data_in, .edge_in, .margin_in);

  // The word clock: 125 MHz while the dividers run; the chip reset stops it low, and its first
  // rising edge comes 4 ns after the release (the two retiming flip-flops at 8 GHz, the divider
  // chain's first toggles and div8's first count: a few ns).
  bit clk_run = 1'b0;
  initial forever begin
    if (!clk_run) begin
      clk = 1'b0;
      @(posedge clk_run);
    end
    #4000;
    if (clk_run) clk = ~clk;
  end

  // An edge of the word clock while the chip reset is held would be a clock that the preset does
  // not stop.
  int clk_in_reset = 0;
  always @(posedge clk) if (!rst_n) clk_in_reset++;

  // A fresh start, as the chip's: the reset asserted (the dividers preset, the word clock stops),
  // held a while, the lane model's trees emptied, the release; the dividers start and the word
  // clock with them, and the logic leaves reset through its synchroniser.
  task automatic reset();
    rst_n = 1'b0;
    clk_run = 1'b0;
    bus_wr = 1'b0; bus_rd = 1'b0;
    #20000;
    sm_lane.restart();
    rst_n = 1'b1;
    clk_run = 1'b1;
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
