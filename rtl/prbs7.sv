// PRBS-7 (x^7 + x^6 + 1: b[n] = b[n-6] ^ b[n-7]) on 128 bits a word, bit 0 first: a generator
// and a self-synchronising checker that predicts each bit from the 7 received before it, so one
// wrong bit counts three times (itself and the two predictions it enters).
module prbs7 (
  input  logic         clk,
  input  logic         rst_ni,
  input  logic [127:0] data_in,
  input  logic         en,         // checker on
  input  logic         src,        // 0: check data_in, 1: check the generator's own words
  input  logic         clear_p,    // clear the counts
  input  logic         inject_p,   // invert bit 0 of the next generated word
  output logic         ok,         // the last word checked had no error
  output logic [31:0]  err_cnt,    // errors, saturating
  output logic [31:0]  word_cnt    // words checked, saturating
);
  import sagmar_pkg::*;

  // generator: the next 128 bits from the last 7 of the word before
  logic [6:0]   gstate;            // last 7 bits of the previous generated word, [6] = latest
  logic [127:0] gword, gnext;
  logic         inject_pend;

  always_comb begin
    logic [134:0] s;               // s[0..6] the previous word's bits 121..127, s[7+n] bit n
    s = '0;
    s[6:0] = gstate;
    for (int n = 0; n < 128; n++) s[7+n] = s[n+1] ^ s[n];   // b[n] = b[n-6] ^ b[n-7]
    gnext = s[134:7];
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      gstate      <= 7'h7F;
      gword       <= '0;
      inject_pend <= 1'b0;
    end else begin
      gstate <= gnext[127:121];
      gword  <= gnext ^ {127'd0, inject_pend};
      inject_pend <= inject_p;
    end
  end

  // checker
  logic [127:0] rx;
  logic [6:0]   rx_last;           // last 7 bits of the word checked before
  logic         have_last;         // rx_last holds a word taken while the checker was on
  logic [127:0] err_bits;
  assign rx = src ? gword : data_in;

  always_comb begin
    logic [134:0] s;
    s = {rx, rx_last};
    for (int n = 0; n < 128; n++) err_bits[n] = s[7+n] ^ s[n+1] ^ s[n];
  end

  logic [7:0]  nerr;                // errors of the word checked one clock before
  logic        nerr_ok;             // nerr belongs to a word that counts
  logic [32:0] err_sum;
  assign err_sum = {1'b0, err_cnt} + {25'd0, nerr};

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      rx_last   <= '0;
      have_last <= 1'b0;
      nerr      <= '0;
      nerr_ok   <= 1'b0;
      ok        <= 1'b0;
      err_cnt   <= '0;
      word_cnt  <= '0;
    end else begin
      rx_last   <= rx[127:121];
      have_last <= en & ~clear_p;
      nerr      <= pop128(err_bits);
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
