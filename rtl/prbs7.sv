// PRBS-7 (x^7 + x^6 + 1: b[n] = b[n-6] ^ b[n-7]) checker on 128 bits a word, bit 0 first: it
// predicts each bit from the 7 received before it, so it needs no seed and one wrong bit counts
// three times (itself and the two predictions it enters). The lane has no transmitter, so the
// checker's self-test has no generator: its source is a word of zeros, which the recurrence holds,
// with one bit inverted on request (three errors counted).
module prbs7 (
  input  logic         clk,
  input  logic         rst_ni,
  input  logic [127:0] data_in,
  input  logic         en,         // checker on
  input  logic         src,        // 0: check data_in, 1: check the self-test word
  input  logic         clear_p,    // clear the counts
  input  logic         inject_p,   // invert bit 0 of the next self-test word
  output logic         ok,         // the last word checked had no error
  output logic [31:0]  err_cnt,    // errors, saturating
  output logic [31:0]  word_cnt    // words checked, saturating
);
  import sagmar_pkg::*;

  // the self-test word: zeros, bit 0 inverted the word after an inject
  logic inject_pend;
  always_ff @(posedge clk or negedge rst_ni)
    if (!rst_ni) inject_pend <= 1'b0;
    else         inject_pend <= inject_p;

  // checker
  logic [127:0] rx;
  logic [6:0]   rx_last;           // last 7 bits of the word checked before
  logic         have_last;         // rx_last holds a word taken while the checker was on
  logic [127:0] err_bits;
  assign rx = src ? {127'd0, inject_pend} : data_in;

  always_comb begin
    logic [134:0] s;
    s = {rx, rx_last};
    for (int n = 0; n < 128; n++) err_bits[n] = s[7+n] ^ s[n+1] ^ s[n];
  end

  logic [6:0]  nerr_lo, nerr_hi;    // errors in each half of the word checked one clock before
  logic [7:0]  nerr;
  logic        nerr_ok;             // nerr belongs to a word that counts
  logic [32:0] err_sum;
  assign nerr    = {1'b0, nerr_lo} + {1'b0, nerr_hi};
  assign err_sum = {1'b0, err_cnt} + {25'd0, nerr};

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      rx_last   <= '0;
      have_last <= 1'b0;
      nerr_lo   <= '0;
      nerr_hi   <= '0;
      nerr_ok   <= 1'b0;
      ok        <= 1'b0;
      err_cnt   <= '0;
      word_cnt  <= '0;
    end else begin
      rx_last   <= rx[127:121];
      have_last <= en & ~clear_p;
      nerr_lo   <= pop64(err_bits[63:0]);
      nerr_hi   <= pop64(err_bits[127:64]);
      nerr_ok   <= en & have_last & ~clear_p;
      if (clear_p) begin
        err_cnt  <= '0;
        word_cnt <= '0;
        ok       <= 1'b0;
      end else if (nerr_ok) begin
        err_cnt  <= err_sum[32] ? 32'hFFFF_FFFF : err_sum[31:0];
        if (word_cnt != 32'hFFFF_FFFF) word_cnt <= word_cnt + 32'd1;
        ok       <= (nerr == 8'd0);
      end
    end
  end

endmodule
