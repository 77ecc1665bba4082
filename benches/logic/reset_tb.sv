// Reset test of sagmar_ctrl (Icarus), with the reset and the word clock as on the chip (the
// architecture, Reset and start-up): the chip reset rst_n presets the dividers, so the word clock
// is stopped while it is held and starts a few ns after its release.
//
// Every input is held at a known value. The reset is asserted with the clock stopped, held 20 ns,
// and released with the clock still stopped; the clock starts 4 ns later. Counted:
//   unknown: every bit of every output port that is x or z, before any clock edge (an output flop
//     that the reset does not set is still unknown there, whatever its input), again at the
//     release, after each edge until the logic leaves reset, and four edges after that; then every
//     bit of bus_rdata after a read of each of the 256 addresses.
//   wrong: every output port whose value differs from its reset value at the same instants (the
//     lines at code 0, the trims and threshold 0, boost 3, mute and mdiv_rst 0, bus_rdata 0), every
//     address whose read differs from its reset value in the register map (the lane's logic,
//     Register map), and a synchroniser that does not take exactly two edges of the word clock
//     to let the logic out of reset.
// Prints reset_unknown_outputs = N and reset_wrong_values = M; a run that does not reach its end
// stops with $fatal.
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
  wire          mute, mdiv_rst;

  sagmar_ctrl dut (.*);

  logic clk_on = 1'b0;
  always #4 if (clk_on) clk = ~clk;        // 125 MHz once the dividers run

  function automatic int unknown(input logic [127:0] v, input int n);
    int c = 0;
    for (int i = 0; i < n; i++) if (v[i] === 1'bx || v[i] === 1'bz) c++;
    return c;
  endfunction

  int n_unknown = 0, n_wrong = 0;

  function automatic int ports_unknown();
    return unknown(bus_rdata, 16)
         + unknown(d_therm, 16) + unknown(d_quad, 2)
         + unknown(e_therm, 16) + unknown(e_quad, 2)
         + unknown(m_therm, 16) + unknown(m_quad, 2)
         + unknown(trim_d0, 6) + unknown(trim_d1, 6) + unknown(trim_e0, 6)
         + unknown(trim_e1, 6) + unknown(trim_m, 6)
         + unknown(thresh, 7) + unknown(boost, 3) + unknown(mute, 1) + unknown(mdiv_rst, 1);
  endfunction

  // Output ports against their reset values: code 0 (CODE_START's reset value) on all three
  // interpolators' lines, offset and skew 0 (thermometer lines low, quadrant 00).
  function automatic int ports_wrong(input string when);
    int c = 0;
    if (bus_rdata !== 16'd0) begin c++; $display("# %s: bus_rdata 0x%04h, reset value 0", when, bus_rdata); end
    if ({d_quad, d_therm} !== 18'd0) begin c++; $display("# %s: data lines %b, reset value code 0", when, {d_quad, d_therm}); end
    if ({e_quad, e_therm} !== 18'd0) begin c++; $display("# %s: edge lines %b, reset value code 0", when, {e_quad, e_therm}); end
    if ({m_quad, m_therm} !== 18'd0) begin c++; $display("# %s: margin lines %b, reset value code 0", when, {m_quad, m_therm}); end
    if ({trim_d0, trim_d1, trim_e0, trim_e1, trim_m} !== 30'd0) begin c++; $display("# %s: trims not 0", when); end
    if (thresh !== 7'd0) begin c++; $display("# %s: thresh %b, reset value 0", when, thresh); end
    if (boost !== 3'd3) begin c++; $display("# %s: boost %b, reset value 3", when, boost); end
    if (mute !== 1'b0) begin c++; $display("# %s: mute %b, reset value 0", when, mute); end
    if (mdiv_rst !== 1'b0) begin c++; $display("# %s: mdiv_rst %b, reset value 0", when, mdiv_rst); end
    return c;
  endfunction

  // The register map's reset column (addresses not listed read 0). STATUS reads [13] set: the
  // margin position is settled at offset and skew 0 from the reset on.
  function automatic logic [15:0] reset_value(input int a);
    case (a)
      8'h00: return 16'h0002;   // VERSION
      8'h02: return 16'h2000;   // STATUS
      8'h04: return 16'd3;      // BOOST
      8'h07: return 16'd2;      // LATENCY
      8'h0A: return 16'd1;      // KI
      8'h0B: return 16'd64;     // LOCK_WIN
      8'h0C: return 16'd2;      // LOCK_TOL
      8'h0D: return 16'd2048;   // TO_LOCK
      8'h0E: return 16'd2048;   // TO_MAP
      8'h0F: return 16'd64;     // MAP_WIN
      8'h16: return 16'd128;    // MAP
      8'h17: return 16'd4;      // SCAN_WORDS
      8'h1E: return 16'd63;     // PSAT
      8'h20: return 16'd256;    // CNT_WORDS
      default: return 16'd0;
    endcase
  endfunction

  int sync_edges = 0;

  initial begin
    #2 rst_n = 1'b0;                       // asynchronous assert, the word clock stopped
    #1 n_unknown += ports_unknown();
    n_wrong += ports_wrong("reset asserted, no clock edge");
    #20 n_unknown += ports_unknown();
    n_wrong += ports_wrong("reset held 20 ns, no clock edge");
    rst_n = 1'b1;                          // released, the clock still stopped
    #1 n_unknown += ports_unknown();
    n_wrong += ports_wrong("reset released, no clock edge");
    #3 clk_on = 1'b1;                      // the dividers run: the first rising edge 4 ns later
    // the release must pass the two-flop synchroniser: the logic stays in reset for two edges
    while (dut.rst_ni !== 1'b1 && sync_edges < 8) begin
      @(posedge clk);
      sync_edges++;
      #1;
      if (dut.rst_ni !== 1'b1) begin
        n_unknown += ports_unknown();
        n_wrong += ports_wrong($sformatf("edge %0d after the release", sync_edges));
      end
    end
    if (sync_edges != 2) begin
      n_wrong++;
      $display("# the logic left reset %0d word clock edges after the release, not 2", sync_edges);
    end
    repeat (4) @(posedge clk);
    #1 n_unknown += ports_unknown();
    n_wrong += ports_wrong("four edges after leaving reset");
    for (int a = 0; a < 256; a++) begin
      @(negedge clk);
      bus_addr = 8'(a);
      bus_rd = 1'b1;
      @(posedge clk);
      #1 n_unknown += unknown(bus_rdata, 16);
      if (bus_rdata !== reset_value(a)) begin
        n_wrong++;
        $display("# address 0x%02h reads 0x%04h, reset value 0x%04h", 8'(a), bus_rdata, reset_value(a));
      end
    end
    $display("reset_unknown_outputs = %0d", n_unknown);
    $display("reset_wrong_values = %0d", n_wrong);
    $finish(0);
  end

  initial begin
    #100000;
    $display("reset test did not reach its end");
    $fatal(1);
  end
endmodule
