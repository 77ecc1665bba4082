// Margin error counter: each word, the 64 margin-latch samples against the data bits the bit map
// and the offset pick (S4: the map b is aligned by training), and a count window for the bus.
//
// Margin sample j of the word that reached margin_in at edge w is compared with data bit
// b - 128 + 2j + p counted in time order from bit 0 of the data word that reached data_in at the
// same edge (negative: the word before; b = 0..255 reaches from bit 127 of the word two before
// to the word after) (R4: p from the offset, +1 above +16 codes, -1 below -16, else 0).
// A word counts only once the walked margin position has arrived and latency + 1 words have
// passed since the position or the threshold last changed (S3).
module margin_cnt (
  input  logic         clk,
  input  logic         rst_ni,
  input  logic [127:0] data_in,
  input  logic [63:0]  margin_in,
  input  logic [3:0]   latency,
  input  logic [7:0]   map,           // bit map b, 0..255
  input  logic [6:0]   off_w,         // walked margin offset (two's complement)
  input  logic         change,        // the margin position or the threshold changes at this edge
  input  logic         arrived,       // walked offset and skew equal their targets
  input  logic         cnt_start_p,
  input  logic [15:0]  cnt_words,
  output logic         res_valid,     // res_err is a clean word
  output logic [6:0]   res_err,       // disagreements in that word (of 64)
  output logic [7:0]   res_tag,       // the map that res_err was taken with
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

  // data history: h[0] bit 127 of the word at edge w-2, h[1..128] the word at edge w-1,
  // h[129..256] word w, h[257..384] word w+1
  logic [127:0] d1, d2;
  logic         d3;
  logic [63:0]  m1, m2;
  logic [384:0] h, hs;
  logic [8:0]   shamt;
  logic [63:0]  pick;
  logic         p_up, p_dn;
  assign h     = {data_in, d1, d2, d3};
  assign p_up  = $signed(off_w) > 7'sd16;    // R4: the bit compared follows the offset
  assign p_dn  = $signed(off_w) < -7'sd16;
  assign shamt = {1'b0, map} + 9'd1 + (p_up ? 9'd1 : 9'd0) - (p_dn ? 9'd1 : 9'd0);
  assign hs    = h >> shamt;
  always_comb for (int j = 0; j < 64; j++) pick[j] = hs[2*j];

  // flags of the words in flight: clean when taken; cleared by a change so that no word taken
  // before it counts for the position after it
  logic c0, c1, c2;
  logic [63:0] pick_q;
  logic [7:0]  tag_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      d1 <= '0; d2 <= '0; d3 <= 1'b0; m1 <= '0; m2 <= '0;
      pick_q <= '0; tag_q <= '0;
      c0 <= 1'b0; c1 <= 1'b0; c2 <= 1'b0;
      res_valid <= 1'b0; res_err <= '0; res_tag <= '0;
    end else begin
      d1 <= data_in;  d2 <= d1;  d3 <= d2[127];
      m1 <= margin_in; m2 <= m1;           // m2 after edge w+2: margin word w
      pick_q <= pick;                      // after edge w+2: its data bits from words w+1, w, w-1
      tag_q  <= map;
      c0 <= settled & ~change;             // after edge w: word w clean
      c1 <= c0 & ~change;
      c2 <= c1 & ~change;
      res_valid <= c2 & ~change;           // after edge w+3
      res_err   <= pop64(pick_q ^ m2);
      res_tag   <= tag_q;
    end
  end

  // count window of cnt_words clean words
  logic [15:0] left;
  logic [32:0] err_sum;
  assign err_sum = {1'b0, cnt_err} + {26'd0, res_err};
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_busy <= 1'b0; cnt_done <= 1'b0; left <= '0; cnt_err <= '0; cnt_bits <= '0;
    end else if (cnt_start_p) begin
      cnt_busy <= 1'b1; cnt_done <= 1'b0; left <= cnt_words; cnt_err <= '0; cnt_bits <= '0;
    end else if (cnt_busy && res_valid) begin
      cnt_err  <= err_sum[32] ? 32'hFFFF_FFFF : err_sum[31:0];
      cnt_bits <= cnt_bits + 32'd64;
      left     <= left - 16'd1;
      if (left == 16'd1) begin
        cnt_busy <= 1'b0;
        cnt_done <= 1'b1;
      end
    end
  end

endmodule
