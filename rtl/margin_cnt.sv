// Margin error counter: each word, the 64 margin-latch samples against the data bits the bit map
// and the offset pick (S4: the map b is aligned by training), and a count window for the bus.
//
// Margin sample j of the word that reached margin_in at edge w is compared with data bit
// b - 128 + 2j + p counted in time order from bit 0 of the data word that reached data_in at the
// same edge (negative: the word before; b = 120..135 reaches from bit 119 of the word before to
// bit 6 of the word after) (R4: p from the offset, +1 above +16 codes, -1 below -16, else 0).
// A word counts only once the walked margin position has arrived and latency + 1 words have
// passed since the position or the threshold last changed (S3).
module margin_cnt (
  input  logic         clk,
  input  logic         rst_ni,
  input  logic [127:0] data_in,
  input  logic [63:0]  margin_in,     // margin_in, or in calibration a latch's samples (cal)
  input  logic         cal,           // calibration: count the ones of margin_in, no compare
  input  logic [3:0]   latency,
  input  logic [7:0]   map,           // bit map b, 120..135
  input  logic [6:0]   off_w,         // walked margin offset (two's complement)
  input  logic         change,        // the margin position or the threshold changes at this edge
  input  logic         arrived,       // walked offset and skew equal their targets
  input  logic         cnt_start_p,
  input  logic [15:0]  cnt_words,
  output logic         res_valid,     // res_err is a clean word
  output logic [6:0]   res_err,       // disagreements in that word (of 64): the sum of two registered counts
  output logic [3:0]   res_tag,       // the map that res_err was taken with, its low 4 bits (unique in 120..135)
  output logic         settled,       // arrived, and latency + 1 words since the last change
  output logic         cnt_busy,
  output logic         cnt_done,
  output logic [31:0]  cnt_err,
  output logic [31:0]  cnt_bits
);
  import sagmar_pkg::*;

  // S3: wait latency + 1 words after every change of the margin position or threshold
  logic [4:0] wait_cnt;
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni)               wait_cnt <= 5'd0;
    else if (change)           wait_cnt <= {1'b0, latency} + 5'd1;
    else if (wait_cnt != 5'd0) wait_cnt <= wait_cnt - 5'd1;
  end
  assign settled = arrived && (wait_cnt == 5'd0);

  // data history, bits -9..134 of word w counted from its bit 0: h[0..8] bits 119..127 of the
  // word at edge w-1, h[9..136] word w, h[137..143] bits 0..6 of word w+1. Bit
  // b - 128 + 2j + p is h[a + 2j] with a = b - 119 + p (0..17): the parity of a picks the even or
  // the odd bits of h, then a >> 1 shifts them (0..8).
  logic [127:0] d1;
  logic [8:0]   d2;
  logic [143:0] h;
  logic [4:0]   a;
  logic [71:0]  hp;
  logic [63:0]  pick;
  logic         p_up, p_dn;
  assign h     = {data_in[6:0], d1, d2};
  assign p_up  = $signed(off_w) > 7'sd16;    // R4: the bit compared follows the offset
  assign p_dn  = $signed(off_w) < -7'sd16;
  assign a     = 5'(map - 8'd119) + (p_up ? 5'd1 : 5'd0) - (p_dn ? 5'd1 : 5'd0);
  always_comb for (int i = 0; i < 72; i++) hp[i] = a[0] ? h[2*i+1] : h[2*i];
  assign pick  = 64'(hp >> a[4:1]);

  // flags of the words in flight: clean when taken; cleared by a change so that no word taken
  // before it counts for the position after it
  logic c0, c1;
  logic [63:0] m1;
  logic        cal_q;                // m1 holds a latch's samples for calibration
  logic [63:0] x;                    // the samples to count: disagreements, or the latch's ones
  logic [5:0]  r_lo, r_hi;           // their counts in each half, registered
  assign x       = cal_q ? m1 : pick ^ m1;
  assign res_err = {1'b0, r_lo} + {1'b0, r_hi};

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      d1 <= '0; d2 <= '0; m1 <= '0;
      c0 <= 1'b0; c1 <= 1'b0; cal_q <= 1'b0;
      res_valid <= 1'b0; r_lo <= '0; r_hi <= '0; res_tag <= '0;
    end else begin
      d1 <= data_in;  d2 <= d1[127:119];
      m1 <= margin_in;                     // m1 after edge w+1: margin word w
      cal_q <= cal;
      c0 <= settled & ~change;             // after edge w: word w clean
      c1 <= c0 & ~change;
      res_valid <= c1 & ~change & ~cal_q;  // after edge w+2, with the count of word w
      r_lo      <= pop32(x[31:0]);       // margin word w against the data bits of words w+1, w, w-1
      r_hi      <= pop32(x[63:32]);
      res_tag   <= map[3:0];
    end
  end

  // count window of cnt_words clean words
  logic [25:0] cnt_wd;               // clean words counted: cnt_bits = 64 cnt_wd
  logic [32:0] err_sum;
  assign cnt_bits = {cnt_wd, 6'd0};
  assign err_sum = {1'b0, cnt_err} + {26'd0, res_err};
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_busy <= 1'b0; cnt_done <= 1'b0; cnt_err <= '0; cnt_wd <= '0;
    end else if (cnt_start_p) begin
      cnt_busy <= 1'b1; cnt_done <= 1'b0; cnt_err <= '0; cnt_wd <= '0;
    end else if (cnt_busy && res_valid) begin
      cnt_err  <= err_sum[32] ? 32'hFFFF_FFFF : err_sum[31:0];
      cnt_wd   <= cnt_wd + 26'd1;
      if (cnt_wd + 26'd1 >= {10'd0, cnt_words}) begin
        cnt_busy <= 1'b0;
        cnt_done <= 1'b1;
      end
    end
  end

endmodule
