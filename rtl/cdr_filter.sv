// CDR filter: early/late votes of one word into a proportional-plus-integral filter on a phase
// accumulator (code + 6 fractional bits), the walks of the margin offset and skew, the lock
// detect, and the registered lines of the three interpolators.
//
// The filter, in 1/64 code: prop = clamp(net, +-L) << kp with L = min(63, 128 >> kp) while
// training acquires lock and min(psat, 63, 128 >> kp) after it, so |prop| <= 128; f = clamp(integ >>> 6, +-128); phase += prop + f each word. Both terms stay
// within 2 codes a word, so the data code never steps more than 4 codes (L11).
//
// Two word clocks from data_in to the lines (the architecture, CDR): the first counts the word's
// transitions and late votes and registers the two sums; the second takes the net vote, its
// proportional term and the step it asks for (the code part of frac + f + prop), picks one of nine
// candidate steps within the interval that keeps R7, adds it to the data and margin codes and
// decodes them into lines once. Everything the pick needs besides the votes is registered: the
// phase (after the last word's delta), the code owed from a cut, the codes, the walk's directions.
module cdr_filter (
  input  logic         clk,
  input  logic         rst_ni,
  input  logic [127:0] data_in,
  input  logic [127:0] edge_in,
  input  logic         run,          // loop closed
  input  logic         preset,       // the first training's start: walk the codes to the start code, offset and skew to 0
  input  logic [5:0]   code_start,
  input  logic [2:0]   kp,           // a vote moves the phase by 2^kp / 64 code
  input  logic [5:0]   psat,         // the vote's saturation at lock, below min(63, 128 >> kp)
  input  logic         acq,          // training's lock stage: the saturation min(63, 128 >> kp)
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
  function automatic logic step_ok(input logic [3:0] a, input logic signed [4:0] t);
    if (t >= 5'sd0) return 5'(a) + 5'(t) <= 5'd16;
    else            return (a == 4'd0) || (5'(a) >= 5'(-t));
  endfunction

  // ---- votes (R1): at each transition of the data (k and k+1 differ) the edge sample votes early
  // (it took bit k: code up) or late (it took bit k+1: code down); early = transitions less late
  logic         d_last, e_last;       // bit 127 of the word before, and its edge sample
  logic [127:0] trans, late;
  always_comb begin
    for (int k = 0; k < 127; k++) begin
      trans[k] = data_in[k] ^ data_in[k+1];
      late[k]  = trans[k] & (edge_in[k] ^ data_in[k]);
    end
    trans[127] = d_last ^ data_in[0];                  // edge_in[127] of the word before
    late[127]  = trans[127] & (e_last ^ d_last);
  end

  // first word clock: the word's transitions and late votes counted and registered
  logic [7:0] n_trans, n_late;       // 0..128
  always_ff @(posedge clk or negedge rst_ni)
    if (!rst_ni) begin
      n_trans <= '0; n_late <= '0;
    end else begin
      n_trans <= pop128(trans);
      n_late  <= pop128(late);
    end

  // second word clock: the word's net vote, early less late = transitions less twice late
  logic signed [8:0] net;            // -128..+128
  logic [8:0]        n_tr;           // 0..128
  assign net  = 9'({2'b00, n_trans} - {1'b0, n_late, 1'b0});   // within -128..+128
  assign n_tr = {1'b0, n_trans};

  // the saturation L = min(63, 128 >> kp), lowered to psat after lock (the design review, A2: a
  // smaller step at lock hunts over fewer codes), and the proportional term. L is registered from
  // registers (kp, psat, acq a word before), so the vote's path starts at the vote counts.
  logic [6:0]        lsat, lsat_k, lsat_n;
  logic signed [8:0] net_sat;
  logic signed [8:0] prop;           // -128..128

  // the escape from the small step: RUN_FULL words in a row voting the same way (a drift or a
  // jitter swing the small step does not follow; the hunting at lock turns within ~5 words) take
  // the full saturation until the vote turns
  localparam logic [2:0] RUN_FULL = 3'd7;
  logic [2:0] run_n, run_nx;
  logic       run_sgn;
  assign run_nx  = (!run || acq || net == 9'sd0 || net[8] != run_sgn) ? 3'd0 :
                   (run_n == RUN_FULL) ? RUN_FULL : run_n + 3'd1;
  assign lsat_k  = (kp <= 3'd1) ? 7'd63 : 7'(8'd128 >> kp);
  assign lsat_n  = (!acq && run_nx != RUN_FULL && {1'b0, psat} < lsat_k) ? {1'b0, psat} : lsat_k;
  always_ff @(posedge clk or negedge rst_ni)
    if (!rst_ni) begin
      run_n <= '0; run_sgn <= 1'b0; lsat <= 7'd63;
    end else begin
      run_n   <= run_nx;
      run_sgn <= net[8];
      lsat    <= lsat_n;
    end
  assign net_sat = (net > $signed({2'b00, lsat})) ? $signed({2'b00, lsat}) :
                   (net < -$signed({2'b00, lsat})) ? -$signed({2'b00, lsat}) : net;
  assign prop    = net_sat <<< kp;

  // ---- walks (S3): offset first, then skew, one code a word; targets 0 during the start walk.
  // The step's directions are registered (off_up..skew_dn, from the next walked values and this
  // word's targets, below), so a new target starts its walk a word later; arrived compares the
  // walked values with the targets themselves.
  logic signed [6:0] off_t, skew_t;
  logic              off_up, off_dn, skew_up, skew_dn, w_up, w_dn;
  assign off_t   = preset ? 7'sd0 : $signed(off_target);
  assign skew_t  = preset ? 7'sd0 : $signed(skew_target);
  assign w_up    = off_up | skew_up;
  assign w_dn    = off_dn | skew_dn;
  assign arrived = (off_t == $signed(off_w)) && (skew_t == $signed(skew_w));

  // ---- registered filter state
  logic [11:0]       ph;             // the phase, 1/64 code: the data code it asks for and its fraction
  logic signed [8:0] f_now;
  logic signed [8:0] net_q;          // the last word's saturated vote, for the integral
  logic signed [15:0] integ;         // 1/4096 code a word, +-8192

  logic [5:0]        frac;
  assign frac = ph[5:0];

  // the code owed by a step cut at a quadrant boundary (below): the phase's code less the data
  // code, zero but for the word after a cut; it is added to this word's step. Registered with the
  // phase and the code it is taken from (owed_n, below), so that it comes from a register.
  logic signed [3:0] owed;           // -4..+4

  // the steps the votes ask for: step >= s when frac + f + prop >= 64 s, so the step is the sum's
  // code part, -4..+4 (each term within 2 codes); g = frac + f comes from registers
  logic signed [10:0] g, psum;
  logic signed [4:0]  vstep;
  logic [7:0]         cond;          // cond[i]: step >= i - 3 (s = -3..+4)
  assign g     = 11'(frac) + 11'(f_now);
  assign psum  = g + 11'(prop);
  assign vstep = 5'(psum >>> 6);
  always_comb
    for (int i = 0; i < 8; i++) cond[i] = vstep >= 5'(i - 3);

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
  // pass 4: L11); their codes come from registers while the votes are added. R7 at the quadrant
  // boundaries: a step that changes an interpolator's quadrant must end on the upper quadrant's
  // base code (going up) or start on it (going down), so that the side whose sign flips carries
  // zero weight. ok[j]: candidate j keeps this on both the data and the margin code (R4: the margin
  // code stays data code + skew + offset on every edge). A single step always does, so the allowed
  // candidates are an interval [jlo, jhi] around the step of 0, and a step beyond it is cut at its
  // end; what was cut is owed to the next word, so the loop loses nothing.
  logic [8:0][4:0]  sd_c, sm_c;      // the data and margin steps of candidate j
  logic [8:0]       ok, wk;          // wk[j]: the walk is taken with candidate j
  always_comb
    for (int j = 0; j < 9; j++) begin
      logic signed [4:0] sd, sm;
      sd = 5'(j - 4) + 5'(owed);
      if (sd > 5'sd4)  sd = 5'sd4;
      if (sd < -5'sd4) sd = -5'sd4;
      sm = sd;
      wk[j] = 1'b0;
      if (w_up && sd < 5'sd4)  begin sm = sd + 5'sd1; wk[j] = 1'b1; end
      if (w_dn && sd > -5'sd4) begin sm = sd - 5'sd1; wk[j] = 1'b1; end
      ok[j]   = step_ok(code_d[3:0], sd) && step_ok(code_m[3:0], sm);
      sd_c[j] = sd;
      sm_c[j] = sm;
    end

  // The allowed candidates form an interval around j0 = 4 - owed, the step of 0: a step's
  // candidate index is monotone in j, step_ok an interval in the step, and a single step is always
  // allowed. cond_sel[i]: the chosen candidate is above i, clamped into that interval: true where
  // i lies below the interval's low end (i < j0 and candidate i not allowed), false where candidate
  // i + 1 lies above its high end (i + 1 > j0 and not allowed); else the votes (two gates on them)
  logic [3:0] j0;
  assign j0 = 4'(4 - int'(owed));
  always_comb
    for (int i = 0; i < 8; i++)
      cond_sel[i] = (cond_raw[i] | ((4'(i) < j0) & ~ok[i])) & ((4'(i + 1) <= j0) | ok[i + 1]);

  // one-hot of the candidate
  logic [8:0] sel;
  always_comb begin
    sel[0] = ~cond_sel[0];
    for (int j = 1; j < 8; j++) sel[j] = cond_sel[j-1] & ~cond_sel[j];
    sel[8] = cond_sel[7];
  end

  // the chosen steps added to the codes, and the codes decoded into lines once (R7: lines, never
  // a binary code, to the analog side)
  logic [4:0]  sd_n, sm_n;
  logic [5:0]  code_d_n, code_m_n;
  logic [17:0] lines_d, lines_m;
  logic        walk;
  always_comb begin
    sd_n = '0; sm_n = '0; walk = 1'b0;
    for (int j = 0; j < 9; j++)
      if (sel[j]) begin
        sd_n = sd_n | sd_c[j]; sm_n = sm_n | sm_c[j]; walk = walk | wk[j];
      end
    code_d_n = code_d + {sd_n[4], sd_n};
    code_m_n = code_m + {sm_n[4], sm_n};
    lines_d  = pi_lines(code_d_n);
    lines_m  = pi_lines(code_m_n);
  end

  // the next phase, and the code it asks for less the next data code, within +-4 (0 after the
  // start walk's preset, which puts the phase on the code); the votes' part of it needs no pick
  logic [11:0] ph_v, ph_n;
  logic [5:0]  owed_a, owed_u;
  logic signed [3:0] owed_n;
  assign ph_v   = run ? ph + 12'(prop) + 12'(f_now) : ph;
  assign ph_n   = preset ? {code_d_n, 6'd0} : ph_v;
  assign owed_a = ph_v[11:6] - code_d;
  assign owed_u = owed_a - {sd_n[4], sd_n};
  assign owed_n = preset ? 4'sd0 :
                  ($signed(owed_u) > 6'sd4) ? 4'sd4 : ($signed(owed_u) < -6'sd4) ? -4'sd4 : 4'(owed_u);

  // the walked values' next codes come from registers; the pick only enables them
  logic [6:0] off_nx, skew_nx, off_n, skew_n;
  logic       take_off, take_skew;
  assign off_nx    = off_up  ? off_w + 7'd1  : off_w - 7'd1;
  assign skew_nx   = skew_up ? skew_w + 7'd1 : skew_w - 7'd1;
  assign take_off  = walk & (off_up | off_dn);
  assign take_skew = walk & (skew_up | skew_dn);
  assign mpos_step = walk;
  assign off_n     = take_off  ? off_nx  : off_w;
  assign skew_n    = take_skew ? skew_nx : skew_w;

  logic signed [16:0] integ_n;
  logic signed [9:0]  f_calc;
  assign integ_n = $signed({integ[15], integ}) + $signed({{8{net_q[8]}}, net_q}) * $signed({12'd0, ki});
  assign f_calc  = 10'(integ >>> 6);

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      d_last <= 1'b0; e_last <= 1'b0;
      ph <= '0; owed <= '0; f_now <= '0; net_q <= '0; integ <= '0;
      off_w <= '0; skew_w <= '0; off_up <= 1'b0; off_dn <= 1'b0; skew_up <= 1'b0; skew_dn <= 1'b0; code_d <= '0; code_m <= '0;
      d_therm <= '0; d_quad <= '0; m_therm <= '0; m_quad <= '0;
    end else begin
      d_last <= data_in[127];
      e_last <= edge_in[127];
      // phase: this word's delta, prop + f, while the loop runs; the start code on the start walk
      ph     <= ph_n;
      owed   <= owed_n;
      net_q  <= (run & ~preset) ? net_sat : 9'sd0;
      f_now  <= (f_calc > 10'sd128) ? 9'sd128 : (f_calc < -10'sd128) ? -9'sd128 : f_calc[8:0];
      if (run & ~preset)
        integ <= (integ_n > 17'sd8192) ? 16'sd8192 : (integ_n < -17'sd8192) ? -16'sd8192 : integ_n[15:0];
      off_w  <= off_n;                     // the step's pick only enables the register
      skew_w <= skew_n;
      // the next word's walk: the offset first, then the skew
      off_up  <= off_t > $signed(off_n);
      off_dn  <= off_t < $signed(off_n);
      skew_up <= (off_t == $signed(off_n)) && (skew_t > $signed(skew_n));
      skew_dn <= (off_t == $signed(off_n)) && (skew_t < $signed(skew_n));
      code_d <= code_d_n;
      code_m <= code_m_n;   // R4: margin code = data code + skew + offset, on the same edge
      // R7: the interpolators get registered thermometer and quadrant lines, never a binary code;
      // the edge slice carries the data code (its +16 is in the wiring)
      {d_quad, d_therm} <= lines_d;
      {m_quad, m_therm} <= lines_m;
    end
  end

  assign freq     = integ;
  assign e_therm  = d_therm;         // the edge slice carries the data code: the same flip-flops
  assign e_quad   = d_quad;
  assign at_start = (code_d == code_start) && (off_w == 7'd0) && (skew_w == 7'd0);

  // ---- lock detect: a window of lock_win words is balanced when
  // abs(early - late) <= (early + late) >> lock_tol; two balanced windows in a row are lock
  logic signed [15:0] n_acc, n_acc_n;   // +-32640 over 255 words
  logic [15:0]        t_acc, t_acc_n;
  logic [7:0]         wcnt;
  logic [1:0]         nbal;
  logic [15:0]        diff;
  logic [15:0]        tot;
  assign n_acc_n = n_acc + 16'(net);
  assign t_acc_n = t_acc + {7'd0, n_tr};
  assign diff = n_acc_n[15] ? 16'(-n_acc_n) : n_acc_n;
  assign tot  = t_acc_n >> lock_tol;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      n_acc <= '0; t_acc <= '0; wcnt <= '0; nbal <= '0; locked <= 1'b0;
    end else if (!run) begin
      n_acc <= '0; t_acc <= '0; wcnt <= '0; nbal <= '0; locked <= 1'b0;
    end else begin
      if (wcnt + 8'd1 >= lock_win) begin
        n_acc <= '0;
        t_acc <= '0;
        wcnt  <= '0;
        if (diff <= tot) nbal <= (nbal == 2'd2) ? 2'd2 : nbal + 2'd1;
        else             nbal <= 2'd0;
        locked <= (diff <= tot) && (nbal != 2'd0);
      end else begin
        n_acc <= n_acc_n;
        t_acc <= t_acc_n;
        wcnt  <= wcnt + 8'd1;
      end
    end
  end

endmodule
