// CDR filter: early/late votes of one word into a proportional-plus-integral filter on a phase
// accumulator (code + 6 fractional bits), the walks of the margin offset and skew, the lock
// detect, and the registered lines of the three interpolators.
//
// The filter, in 1/64 code: prop = clamp(net, +-L) << kp with L = min(63, 128 >> kp), so
// |prop| <= 128; f = clamp(integ >>> 6, +-128); phase += prop + f each word. Both terms stay
// within 2 codes a word, so the data code never steps more than 4 codes (L11).
//
// R1, one word from data_in to the lines: the votes' count is the only long path. The lines of
// the data codes code + s (s = -4..+4) and of the margin codes are decoded from registers while
// the count runs; the count then only picks one of the nine by comparing itself with eight
// thresholds (step >= s when frac + f + prop >= 64 s), which come from registers as well. The
// phase register itself is one word behind: it holds the phase before the last word's delta, and
// that delta (prop and f of the last word) is added in the next cycle.
module cdr_filter (
  input  logic         clk,
  input  logic         rst_ni,
  input  logic [127:0] data_in,
  input  logic [127:0] edge_in,
  input  logic         run,          // loop closed
  input  logic         preset,       // the first training's start: walk the codes to the start code, offset and skew to 0
  input  logic [5:0]   code_start,
  input  logic [2:0]   kp,           // a vote moves the phase by 2^kp / 64 code
  input  logic [4:0]   ki,           // a vote adds ki / 4096 code a word to the frequency term
  input  logic [7:0]   lock_win,
  input  logic [2:0]   lock_tol,
  input  logic [6:0]   off_target,   // two's complement, -32..+32
  input  logic [6:0]   skew_target,  // two's complement, -32..+32
  output logic [15:0]  d_therm,
  output logic [1:0]   d_quad,
  output logic [15:0]  e_therm,
  output logic [1:0]   e_quad,
  output logic [15:0]  m_therm,
  output logic [1:0]   m_quad,
  output logic [5:0]   code_d,
  output logic [5:0]   code_m,
  output logic [6:0]   off_w,        // walked offset
  output logic [6:0]   skew_w,       // walked skew
  output logic         arrived,      // walked offset and skew equal their targets
  output logic         mpos_step,    // the margin position (skew + offset) moves at the next edge
  output logic         at_start,     // data code at code_start, offset and skew at 0
  output logic         locked,
  output logic [15:0]  freq          // integral term, 1/4096 code a word
);
  import sagmar_pkg::*;

  // A step of t codes (-4..+4) from a code whose place in its quadrant is a changes the
  // quadrant only onto or off a base code.
  function automatic logic step_ok(input logic [3:0] a, input int t);
    if (t >= 0) return 5'(a) + 5'(t) <= 5'd16;
    else        return (a == 4'd0) || (5'(a) >= 5'(-t));
  endfunction

  // ---- votes (R1): the word's early votes less its late votes
  logic         d_last, e_last;       // bit 127 of the word before, and its edge sample
  logic [127:0] early, late;
  always_comb begin
    for (int k = 0; k < 127; k++) begin
      early[k] = (data_in[k] ^ data_in[k+1]) & ~(edge_in[k] ^ data_in[k]);   // edge took bit k: early, code up
      late[k]  = (data_in[k] ^ data_in[k+1]) &  (edge_in[k] ^ data_in[k]);   // edge took bit k+1: late, code down
    end
    early[127] = (d_last ^ data_in[0]) & ~(e_last ^ d_last);   // edge_in[127] of the word before
    late[127]  = (d_last ^ data_in[0]) &  (e_last ^ d_last);
  end

  logic [7:0]        n_early, n_late;
  logic signed [8:0] net;
  assign n_early = pop128(early);
  assign n_late  = pop128(late);
  assign net     = $signed({1'b0, n_early}) - $signed({1'b0, n_late});

  // the saturation L = min(63, 128 >> kp) and the proportional term
  logic [6:0]        lsat;
  logic signed [8:0] net_sat;
  logic signed [8:0] prop;           // -128..128
  assign lsat    = (kp <= 3'd1) ? 7'd63 : 7'(8'd128 >> kp);
  assign net_sat = (net > $signed({2'b00, lsat})) ? $signed({2'b00, lsat}) :
                   (net < -$signed({2'b00, lsat})) ? -$signed({2'b00, lsat}) : net;
  assign prop    = net_sat <<< kp;

  // ---- walks (S3): offset first, then skew, one code a word; targets 0 during the start walk
  logic signed [6:0] off_t, skew_t;
  logic              off_up, off_dn, skew_up, skew_dn, w_up, w_dn;
  assign off_t   = preset ? 7'sd0 : $signed(off_target);
  assign skew_t  = preset ? 7'sd0 : $signed(skew_target);
  assign off_up  = off_t > $signed(off_w);
  assign off_dn  = off_t < $signed(off_w);
  assign skew_up = ~off_up & ~off_dn & (skew_t > $signed(skew_w));
  assign skew_dn = ~off_up & ~off_dn & (skew_t < $signed(skew_w));
  assign w_up    = off_up | skew_up;
  assign w_dn    = off_dn | skew_dn;
  assign arrived = ~w_up & ~w_dn;

  // ---- registered filter state
  logic [11:0]       phi;            // phase before the last word's delta, 1/64 code
  logic              cdr_q;          // the last word moved the phase by prop_q + f_q
  logic signed [8:0] prop_q, f_q, f_now;
  logic signed [8:0] net_q;          // the last word's saturated vote, for the integral
  logic signed [15:0] integ;         // 1/4096 code a word, +-8192

  // this word's phase and its fraction (registers only)
  logic signed [9:0] d_last_w;
  logic [11:0]       ph_now;
  logic [5:0]        frac;
  assign d_last_w = cdr_q ? 10'(prop_q) + 10'(f_q) : 10'sd0;
  assign ph_now   = phi + 12'(d_last_w);
  assign frac     = ph_now[5:0];

  // the code owed by a step cut at a quadrant boundary (below): the phase's code less the data
  // code, zero but for the word after a cut; it is added to this word's step
  logic [5:0]        owed_u;
  logic signed [3:0] owed;           // -4..+4
  assign owed_u = ph_now[11:6] - code_d;
  assign owed   = ($signed(owed_u) > 6'sd4) ? 4'sd4 : ($signed(owed_u) < -6'sd4) ? -4'sd4 : 4'(owed_u);

  // thresholds: step >= s when clamp(net, +-L) > v_s, v_s = floor((64 s - g - 1) / 2^kp),
  // g = frac + f; true outright below -L, never from L up
  logic signed [10:0] g, ng;
  logic [7:0]         cond;          // cond[i]: step >= i - 3 (s = -3..+4)
  assign g  = 11'(frac) + 11'(f_now);
  assign ng = ~g;                    // -g - 1
  always_comb
    for (int i = 0; i < 8; i++) begin
      logic signed [12:0] y, v;
      y = 13'(ng) + 13'sd64 * 13'(i - 3);
      v = y >>> kp;
      if (v < -$signed({6'd0, lsat}))       cond[i] = 1'b1;
      else if (v >= $signed({6'd0, lsat}))  cond[i] = 1'b0;
      else                                  cond[i] = net > 9'(v);
    end

  // the step of this word: from the votes, towards the start code, or none
  logic signed [6:0] to_start;
  logic [5:0]        dstart;
  logic [7:0]        cond_pre, cond_raw, cond_sel;
  assign dstart   = code_start - code_d;
  assign to_start = $signed({dstart[5], dstart});
  always_comb
    for (int i = 0; i < 8; i++) cond_pre[i] = to_start >= 7'(i - 3);   // clamps to +-4 by itself
  assign cond_raw = preset ? cond_pre : run ? cond : 8'b0000_1111;   // hold: step 0

  // Candidates j = 0..8: the data code steps st[j] = clamp(j - 4 + owed, +-4) (owed from a cut the
  // word before), the margin code st[j] plus the walk, within +-4 (the walk waits where it would
  // pass 4: L11); their codes and lines are decoded from registers while the votes are counted.
  // R7 at the quadrant boundaries: a step that changes an interpolator's quadrant must end on the
  // upper quadrant's base code (going up) or start on it (going down), so that the side whose sign
  // flips carries zero weight. ok[j]: candidate j keeps this on both the data and the margin code
  // (R4: the margin code stays data code + skew + offset on every edge). A single step always does,
  // so the allowed candidates are an interval [jlo, jhi] around the step of 0, and a step beyond it
  // is cut at its end; what was cut is owed to the next word, so the loop loses nothing.
  logic [8:0][5:0]  cd_c, cm_c;
  logic [8:0][17:0] ld_c, lm_c;
  logic [8:0]       ok, wk;          // wk[j]: the walk is taken with candidate j
  always_comb
    for (int j = 0; j < 9; j++) begin
      int sd, sm;
      sd = j - 4 + int'(owed);
      if (sd > 4)  sd = 4;
      if (sd < -4) sd = -4;
      sm = sd;
      wk[j] = 1'b0;
      if (w_up && sd < 4)  begin sm = sd + 1; wk[j] = 1'b1; end
      if (w_dn && sd > -4) begin sm = sd - 1; wk[j] = 1'b1; end
      ok[j]   = step_ok(code_d[3:0], sd) && step_ok(code_m[3:0], sm);
      cd_c[j] = code_d + 6'(sd);
      cm_c[j] = code_m + 6'(sm);
      ld_c[j] = pi_lines(cd_c[j]);
      lm_c[j] = pi_lines(cm_c[j]);
    end

  // the allowed interval around the candidate of step 0, j0 = 4 - owed
  logic [3:0] j0, jlo, jhi;
  assign j0 = 4'(4 - int'(owed));
  always_comb begin
    jhi = j0;
    for (int j = 0; j < 9; j++) if (4'(j) > j0 && ok[j] && jhi == 4'(j - 1)) jhi = 4'(j);
    jlo = j0;
    for (int j = 8; j >= 0; j--) if (4'(j) < j0 && ok[j] && jlo == 4'(j + 1)) jlo = 4'(j);
  end
  // cond_sel[i]: the chosen candidate is above i, clamped into [jlo, jhi] (two gates on the votes)
  always_comb
    for (int i = 0; i < 8; i++) cond_sel[i] = (cond_raw[i] | (jlo > 4'(i))) & (jhi > 4'(i));

  // one-hot of the candidate
  logic [8:0] sel;
  always_comb begin
    sel[0] = ~cond_sel[0];
    for (int j = 1; j < 8; j++) sel[j] = cond_sel[j-1] & ~cond_sel[j];
    sel[8] = cond_sel[7];
  end

  logic [5:0]  code_d_n, code_m_n;
  logic [17:0] lines_d, lines_m;
  logic        walk;
  always_comb begin
    code_d_n = '0; code_m_n = '0; lines_d = '0; lines_m = '0; walk = 1'b0;
    for (int j = 0; j < 9; j++)
      if (sel[j]) begin
        code_d_n = cd_c[j]; code_m_n = cm_c[j]; lines_d = ld_c[j]; lines_m = lm_c[j]; walk = wk[j];
      end
  end

  // the walked values' next codes come from registers; the pick only enables them
  logic [6:0] off_nx, skew_nx;
  logic       take_off, take_skew;
  assign off_nx    = off_up  ? off_w + 7'd1  : off_w - 7'd1;
  assign skew_nx   = skew_up ? skew_w + 7'd1 : skew_w - 7'd1;
  assign take_off  = walk & (off_up | off_dn);
  assign take_skew = walk & (skew_up | skew_dn);
  assign mpos_step = walk;

  logic signed [16:0] integ_n;
  logic signed [9:0]  f_calc;
  assign integ_n = $signed({integ[15], integ}) + $signed({{8{net_q[8]}}, net_q}) * $signed({12'd0, ki});
  assign f_calc  = 10'(integ >>> 6);

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      d_last <= 1'b0; e_last <= 1'b0;
      phi <= '0; cdr_q <= 1'b0; prop_q <= '0; f_q <= '0; f_now <= '0; net_q <= '0; integ <= '0;
      off_w <= '0; skew_w <= '0; code_d <= '0; code_m <= '0;
      d_therm <= '0; d_quad <= '0; e_therm <= '0; e_quad <= '0; m_therm <= '0; m_quad <= '0;
    end else begin
      d_last <= data_in[127];
      e_last <= edge_in[127];
      // phase: the last word's delta goes in now, this word's in the next cycle
      if (preset) phi <= {code_d_n, 6'd0};
      else        phi <= ph_now;
      cdr_q  <= run & ~preset;
      prop_q <= prop;
      f_q    <= f_now;
      net_q  <= (run & ~preset) ? net_sat : 9'sd0;
      f_now  <= (f_calc > 10'sd128) ? 9'sd128 : (f_calc < -10'sd128) ? -9'sd128 : f_calc[8:0];
      if (run & ~preset)
        integ <= (integ_n > 17'sd8192) ? 16'sd8192 : (integ_n < -17'sd8192) ? -16'sd8192 : integ_n[15:0];
      if (take_off)  off_w  <= off_nx;     // the step's pick only enables the register
      if (take_skew) skew_w <= skew_nx;
      code_d <= code_d_n;
      code_m <= code_m_n;   // R4: margin code = data code + skew + offset, on the same edge
      // R7: the interpolators get registered thermometer and quadrant lines, never a binary code;
      // the edge slice carries the data code (its +16 is in the wiring)
      {d_quad, d_therm} <= lines_d;
      {e_quad, e_therm} <= lines_d;
      {m_quad, m_therm} <= lines_m;
    end
  end

  assign freq     = integ;
  assign at_start = (code_d == code_start) && (off_w == 7'd0) && (skew_w == 7'd0);

  // ---- lock detect: a window of lock_win words is balanced when
  // abs(early - late) <= (early + late) >> lock_tol; two balanced windows in a row are lock
  logic [7:0]  ne_q, nl_q;
  logic [15:0] e_acc, l_acc;
  logic [7:0]  wcnt;
  logic [1:0]  nbal;
  logic [15:0] diff;
  logic [16:0] tot;
  logic [15:0] e_acc_n, l_acc_n;
  assign e_acc_n = e_acc + {8'd0, ne_q};
  assign l_acc_n = l_acc + {8'd0, nl_q};
  assign diff = (e_acc_n > l_acc_n) ? e_acc_n - l_acc_n : l_acc_n - e_acc_n;
  assign tot  = ({1'b0, e_acc_n} + {1'b0, l_acc_n}) >> lock_tol;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      ne_q <= '0; nl_q <= '0; e_acc <= '0; l_acc <= '0; wcnt <= '0; nbal <= '0; locked <= 1'b0;
    end else if (!run) begin
      ne_q <= '0; nl_q <= '0; e_acc <= '0; l_acc <= '0; wcnt <= '0; nbal <= '0; locked <= 1'b0;
    end else begin
      ne_q <= n_early;
      nl_q <= n_late;
      if (wcnt + 8'd1 >= lock_win) begin
        e_acc <= '0;
        l_acc <= '0;
        wcnt  <= '0;
        if ({1'b0, diff} <= tot) nbal <= (nbal == 2'd2) ? 2'd2 : nbal + 2'd1;
        else                     nbal <= 2'd0;
        locked <= ({1'b0, diff} <= tot) && (nbal != 2'd0);
      end else begin
        e_acc <= e_acc_n;
        l_acc <= l_acc_n;
        wcnt  <= wcnt + 8'd1;
      end
    end
  end

endmodule
