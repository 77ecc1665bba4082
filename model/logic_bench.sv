// The logic's self-checking bench: sagmar_ctrl with the firmware on the lane model, every loop
// closed through the model, on the synthetic lane of tests/cases/model_params_logic.txt.
// Each case prints "case NAME: pass" or "case NAME: fail (why)"; then failures = N and cases = M.
// The exit status is 0 when the bench ran to its end, whatever the cases gave.
module logic_bench;
  timeunit 1ps;
  timeprecision 1ps;
  import sagmar_par::*;

  localparam real ALPHA = 14.07;

  sm_system u_sys();

  string pfile, outdir = ".";
  int    n_cases = 0, n_fail = 0;
  string names[$];
  int    faults_before = 0;
  int    n_trainings = 0;        // trainings from a normal start (the margin divider in phase)
  int    n_extra_starts = 0;     // of those, ones that started the margin divider again

  // ---- helpers

  function automatic void verdict(string name, bit pass, string why);
    n_cases++;
    if (pass) $display("case %s: pass", name);
    else begin
      n_fail++;
      $display("case %s: fail (%s)", name, why);
    end
  endfunction

  // A fresh lane: parameters from the file, PRBS-7, no offset or jitter, the logic from reset;
  // mdiv_late margin divider starts from the chip's on come a period late.
  task automatic fresh(int div_phase, real ppm = 0.0, int mdiv_late = 0);
    if (sagmar_par::load(pfile) != 0) begin
      $display("logic bench: the parameter file %s cannot be read", pfile);
      $fatal(0, "the logic bench cannot run");
    end
    u_sys.sm_lane.u_tx.use_prbs7();
    u_sys.sm_lane.u_tx.start();
    if (ppm != 0.0) u_sys.sm_lane.u_tx.set_ppm(ppm, -1.0e6);
    u_sys.sm_lane.seed(7);
    u_sys.sm_lane.div_phase = div_phase;
    u_sys.sm_lane.mdiv_late_starts = mdiv_late;
    u_sys.sm_lane.rj_on = 1;
    u_sys.reset();
  endtask

  function automatic string lat();
    return $sformatf("lat=%0d", latency_words);
  endfunction

  task automatic train(string more, output bit ok);
    u_sys.job("train", {lat(), " boost=3 ", more}, ok);
    if (u_sys.sm_lane.mdiv_late_starts == 0) begin
      n_trainings++;
      if (u_sys.sm_lane.m_starts != 1) n_extra_starts++;
    end
  endtask

  task automatic reg_wr(int addr, int data);
    bit ok;
    u_sys.job("write", $sformatf("addr=%0d data=%0d", addr, data), ok);
  endtask

  task automatic reg_rd(int addr, output int value);
    bit ok;
    u_sys.job("read", $sformatf("addr=%0d", addr), ok);
    value = int'(u_sys.fw_result("value"));
  endtask

  // Margin errors at one point over `words` clean words.
  task automatic point(int off, int thr, int words, output int err, output bit ok);
    u_sys.job("point", $sformatf("%s off=%0d thresh=%0d words=%0d", lat(), off, thr, words), ok);
    err = ok ? int'(u_sys.fw_result("errors")) : -1;
  endtask

  // PRBS-7 errors on data_in over `words` words (the logic's checker).
  task automatic prbs(int words, output int err, output int checked);
    int lo, hi;
    reg_wr(8'h28, 8'h5);            // checker on data_in, counts cleared
    u_sys.words(words);
    reg_rd(8'h2A, lo); reg_rd(8'h2B, hi); err = lo + (hi << 16);
    reg_rd(8'h2C, lo); reg_rd(8'h2D, hi); checked = lo + (hi << 16);
    reg_wr(8'h28, 0);
  endtask

  function automatic string pick(bit c, string a, string b);
    return c ? a : b;
  endfunction

  function automatic int sext7(int v);
    return (v & 64) ? (v & 127) - 128 : (v & 127);
  endfunction

  function automatic int trim_s(int v);
    return (v & 32) ? -(v & 31) : (v & 31);
  endfunction

  // A trained lane that carries the bits: status done, margin and PRBS error-free.
  task automatic healthy(output bit pass, output string why);
    int e, pe, pw;
    bit ok;
    point(0, 0, 8, e, ok);
    prbs(64, pe, pw);
    pass = ok && e == 0 && pe == 0 && pw >= 60;
    why = $sformatf("margin at offset 0: %0d errors in 512; PRBS %0d errors in %0d words", e, pe, pw);
  endtask

  // ---- cases

  task automatic case_train(int dp);
    bit ok, pass;
    string why;
    fresh(dp);
    train("", ok);
    if (!ok) begin verdict($sformatf("train_div_phase_%0d", dp), 0, "training did not complete"); return; end
    healthy(pass, why);
    verdict($sformatf("train_div_phase_%0d", dp), pass, why);
  endtask

  task automatic case_cal_range();
    bit ok;
    int st, mask;
    fresh(0);
    offset_mv[3] = 60.0;           // e1 beyond the trim range (31 x 1.3 mV = 40.3 mV)
    train("", ok);
    st = int'(u_sys.fw_result("status_reg"));
    mask = int'(u_sys.fw_result("failmask"));
    verdict("cal_beyond_trim_range_e1",
            !ok && ((st >> 5) & 1) == 1 && ((st >> 6) & 3) == 1 && ((st >> 8) & 7) == 4 && mask == 5'b01000,
            $sformatf("training %s, STATUS 0x%04x (cause %0d, latch %0d), FAILMASK 0x%02x; wanted a failure, cause 1, latch 4 (e1), mask 0x08",
                      pick(ok, "completed", "failed"), st, (st >> 6) & 3, (st >> 8) & 7, mask));
  endtask

  task automatic case_ppm(real ppm);
    bit ok, pass;
    string why, name, sgn;
    int fr;
    real slope, want = -ppm * 1.0e-6 * 8000.0 / (125.0 / 64.0);   // codes a word
    sgn = pick(ppm > 0.0, "plus", "minus");
    name = {"lock_", sgn, "200ppm"};
    fresh(0, ppm);
    train("", ok);
    if (!ok) begin verdict(name, 0, "training did not complete"); return; end
    healthy(pass, why);
    reg_rd(8'h1B, fr);
    slope = real'((fr & 16'h8000) ? fr - 65536 : fr) / 4096.0;
    pass &= (slope * want > 0.0) && (slope / want > 0.75) && (slope / want < 1.25);
    verdict(name, pass, $sformatf("%s; integral term %.3f codes a word, the offset asks %.3f", why, slope, want));
  endtask

  // The data latches' eye centres and half openings at an estimated 1e-12 for the tracking monitor.
  task automatic set_monitor(output real half[2]);
    real w[2], c[2];
    int b = int'(u_sys.boost);
    u_sys.sm_lane.u_eye.at_latch(u_sys.sm_lane.u_d0.trip(u_sys.trim_d0), b, w[0], c[0]);
    u_sys.sm_lane.u_eye.at_latch(u_sys.sm_lane.u_d1.trip(u_sys.trim_d1), b, w[1], c[1]);
    for (int h = 0; h < 2; h++) half[h] = 0.5 * (w[h] - ALPHA * rj_ps);
    u_sys.sm_lane.track_centre = c;
  endtask

  task automatic case_sj();
    bit ok, pass;
    real half[2], pk[2];
    int pe, pw;
    fresh(0, 200.0);
    train("", ok);
    if (!ok) begin verdict("sj_1uipp_1mhz_200ppm", 0, "training did not complete"); return; end
    set_monitor(half);
    u_sys.sm_lane.u_tx.set_sj(1.0, 1.0e6, u_sys.sm_lane.t_last + 8000.0);
    u_sys.words(125);
    u_sys.sm_lane.track_peak = '{0.0, 0.0};
    u_sys.sm_lane.track_on = 1;
    reg_wr(8'h28, 8'h5);
    u_sys.words(250);
    u_sys.sm_lane.track_on = 0;
    pk = u_sys.sm_lane.track_peak;
    begin
      int lo, hi;
      reg_rd(8'h2A, lo); reg_rd(8'h2B, hi); pe = lo + (hi << 16);
      reg_rd(8'h2C, lo); reg_rd(8'h2D, hi); pw = lo + (hi << 16);
    end
    pass = pe == 0 && pw >= 240 && pk[0] <= half[0] && pk[1] <= half[1];
    verdict("sj_1uipp_1mhz_200ppm", pass,
            $sformatf("PRBS %0d errors in %0d words; peak tracking error D0 %.3f UI, D1 %.3f UI against half openings %.3f, %.3f UI at an estimated 1e-12",
                      pe, pw, pk[0] / ui_ps, pk[1] / ui_ps, half[0] / ui_ps, half[1] / ui_ps));
  endtask

  // S3: +32 then -32; the margin code must walk one code a word and the count after arrival be right.
  task automatic case_walk();
    bit ok, ok2;
    int e1, e2, big = 0, rel_last, rel;
    fresh(0);
    train("", ok);
    if (!ok) begin verdict("margin_jump_walked", 0, "training did not complete"); return; end
    point(32, 0, 8, e1, ok);
    rel_last = (u_sys.sm_lane.u_pi_m.code - u_sys.sm_lane.u_pi_d.code + 64) % 64;
    fork
      point(-32, 0, 8, e2, ok2);
      repeat (80) begin
        u_sys.words(1);
        rel = (u_sys.sm_lane.u_pi_m.code - u_sys.sm_lane.u_pi_d.code + 64) % 64;
        if (((rel - rel_last + 96) % 64) - 32 > 1 || ((rel - rel_last + 96) % 64) - 32 < -1) big++;
        rel_last = rel;
      end
    join
    verdict("margin_jump_walked", ok && ok2 && e1 == 0 && e2 == 0 && big == 0,
            $sformatf("errors at +32: %0d, at -32 counted from arrival: %0d (of 512 each); margin-to-data code steps over one code a word: %0d",
                      e1, e2, big));
  endtask

  // S4: before lock the data and margin latches sit on opposite sides of a crossing.
  task automatic case_map();
    bit ok, pass;
    string why;
    real t_cross, td, tm;
    int cs;
    fresh(0);
    // the eye's crossing at boost 3 (half a UI from the centre), then the start code that puts the
    // data latch 6 ps after it; the margin latch samples 13 ps earlier, before the crossing
    begin
      real w, c;
      u_sys.sm_lane.u_eye.at_latch(0.0, 3, w, c);
      t_cross = c - 0.5 * ui_ps;
    end
    cs = int'($floor((t_cross + 6.0 - tcs_data_ps - pi_data[0]) / (125.0 / 64.0) + 0.5));
    cs = ((cs % 32) + 32) % 32;
    td = phase_of(pi_data, real'(cs)) + tcs_data_ps;
    tm = phase_of(pi_margin, real'(cs)) + tcs_margin_ps;
    train($sformatf("code_start=%0d", cs), ok);
    if (!ok) begin verdict("margin_map_after_lock", 0, "training did not complete"); return; end
    healthy(pass, why);
    verdict("margin_map_after_lock", pass,
            $sformatf("start code %0d: data latch %.1f ps, margin latch %.1f ps, crossing %.1f ps (mod 1 UI); %s",
                      cs, td - ui_ps * $floor(td / ui_ps), tm - ui_ps * $floor(tm / ui_ps), t_cross - ui_ps * $floor(t_cross / ui_ps), why));
  endtask

  // L4: a margin path 20 ps slower than the data path; training must find the skew.
  task automatic case_skew();
    bit ok, pass;
    string why;
    int sk;
    real want;
    fresh(0);
    tcs_margin_ps = tcs_data_ps - 20.0;
    want = (tcs_data_ps - tcs_margin_ps) / (125.0 / 64.0);
    train("", ok);
    if (!ok) begin verdict("margin_skew_found", 0, "training did not complete"); return; end
    reg_rd(8'h15, sk);
    sk = sext7(sk);
    healthy(pass, why);
    pass &= (real'(sk) - want <= 2.0) && (want - real'(sk) <= 2.0);
    verdict("margin_skew_found", pass, $sformatf("skew %0d codes, the path asks %.2f (+-2); %s", sk, want, why));
  endtask

  // R3: residual after calibration within one trim step, offsets across the range, small ones too.
  task automatic case_residual();
    real sets[2][5] = '{'{0.4, -0.9, 2.1, -38.5, 39.2}, '{-0.3, 1.1, -2.6, 25.0, -17.7}};
    string bad = "";
    int nbad = 0;
    for (int s = 0; s < 2; s++) begin
      bit ok;
      fresh(0);
      for (int l = 0; l < 5; l++) offset_mv[l] = sets[s][l];
      sens_mv = 0.0;                // an ideal comparator: the search alone is judged
      train("", ok);
      if (!ok) begin nbad++; bad = {bad, $sformatf(" set %0d: training did not complete;", s)}; continue; end
      for (int l = 0; l < 5; l++) begin
        int t;
        real r;
        reg_rd(8'h10 + l, t);
        r = sets[s][l] + trim_lsb_mv * real'(trim_s(t));
        if (r > trim_lsb_mv || r < -trim_lsb_mv) begin
          nbad++;
          bad = {bad, $sformatf(" set %0d latch %0d: offset %.1f mV, trim %0d, residual %.2f mV;", s, l, sets[s][l], trim_s(t), r)};
        end
      end
    end
    verdict("calibration_residual_1lsb", nbad == 0, (nbad == 0) ? "" : bad);
  endtask

  // R4: the same bathtub at 200 ppm as at 0 ppm, on one trained link (RJ off).
  task automatic scan_bathtub(input string tag, output int lo, output int hi, output int e_end, output bit ok);
    lo = 0; hi = -1; e_end = -1;
    u_sys.job("bathtub", $sformatf("%s lo=-32 hi=32 step=2 words=8 out=%s/bathtub_%s.csv", lat(), outdir, tag), ok);
    if (!ok) return;
    if (u_sys.fw_result("err+0") != 0.0) return;
    lo = 0; hi = 0;
    while (hi < 32 && u_sys.fw_result($sformatf("err+%0d", hi + 2)) == 0.0) hi += 2;
    while (lo > -32 && u_sys.fw_result($sformatf("err-%0d", -(lo - 2))) == 0.0) lo -= 2;
    e_end = int'(u_sys.fw_result("err+32") + u_sys.fw_result("err-32"));
  endtask

  task automatic case_scan_ppm();
    int lo0, hi0, e0, lo2, hi2, e2;
    bit ok, ok0, ok2;
    fresh(0);
    u_sys.sm_lane.rj_on = 1'b0;
    train("", ok);
    if (!ok) begin verdict("bathtub_200ppm_as_0ppm", 0, "training did not complete"); return; end
    scan_bathtub("0ppm", lo0, hi0, e0, ok0);
    u_sys.sm_lane.u_tx.set_ppm(200.0, u_sys.sm_lane.t_last + 8000.0);
    u_sys.words(400);
    scan_bathtub("200ppm", lo2, hi2, e2, ok2);
    verdict("bathtub_200ppm_as_0ppm",
            ok0 && ok2 && hi0 >= lo0 && lo2 - lo0 <= 2 && lo0 - lo2 <= 2 && hi2 - hi0 <= 2 && hi0 - hi2 <= 2 && e0 == 0 && e2 == 0,
            $sformatf("error-free offsets at 0 ppm %0d..%0d, then at 200 ppm %0d..%0d (step 2, 512 bits a point; within 2 codes asked); errors at -32 and +32: %0d and %0d (0 asked: one UI away is the next bit's centre)",
                      lo0, hi0, lo2, hi2, e0, e2));
  endtask

  // ---- cases that must count (the design review, Review of the trained lane, T5) and the trim
  // range's ends (T6). Each prints what it wanted and what it read, pass or fail.

  function automatic void told(string name, bit pass, string what);
    n_cases++;
    if (!pass) n_fail++;
    $display("case %s: %s (%s)", name, pass ? "pass" : "fail", what);
  endfunction

  // The margin latch's input less its trip point, tau ps after the launch of pattern bit k, at
  // boost b and threshold code thr, as the model's front end and preamp give it (no RJ).
  function automatic real m_input(longint k, real tau, int b, int thr);
    int j_lo = int'($ceil((tau - pulse_t0_ps - pulse_dt_ps * real'(pulse_n - 1)) / ui_ps));
    int j_hi = int'($floor((tau - pulse_t0_ps) / ui_ps));
    real v = level[b];
    for (int d = -j_hi; d <= -j_lo; d++)
      v += u_sys.sm_lane.u_tx.symbol(k - d) * pulse_at(b, tau + real'(d) * ui_ps);
    return v - thresh_mv[thr + 63] - u_sys.sm_lane.u_m.trip(u_sys.trim_m);
  endfunction

  // The compared bit's place for a margin offset (R4): the bit after above +16 codes, before below -16.
  function automatic int p_of(int off);
    return (off > 16) ? 1 : (off < -16) ? -1 : 0;
  endfunction

  // The margin latch's sampling instant (no RJ) at offset off less the centre c of the eye of the
  // bit margin_cnt compares it with (ps): its clock now, taken within half a UI of off codes from
  // the bit sampled at offset 0.
  function automatic real m_from_centre(real c, int off);
    real t = u_sys.sm_lane.u_pi_m.phase() + tcs_margin_ps - u_sys.sm_lane.u_tx.t_launch(0) - c;
    t -= ui_ps * $floor((t - real'(off) * 125.0 / 64.0) / ui_ps + 0.5);
    return t - ui_ps * real'(p_of(off));
  endfunction

  // Margin errors over `words` clean words at (off, thr), and the margin latch's instants over
  // them against the eye centre c of the compared bit (lo..hi, ps).
  task automatic point_seen(int off, int thr, int words, real c, int skew, output int err, output int bits,
                            output real lo, output real hi, output bit ok);
    bit run = 1;
    lo = 1.0e9; hi = -1.0e9;
    fork
      begin
        point(off, thr, words, err, ok);
        run = 0;
      end
      while (run) begin
        real d;
        @(posedge u_sys.clk);
        #1000;
        if (u_sys.sm_lane.u_pi_m.code == (u_sys.sm_lane.u_pi_d.code + skew + off + 128) % 64) begin
          d = m_from_centre(c, off);
          if (d < lo) lo = d;
          if (d > hi) hi = d;
        end
      end
    join
    bits = ok ? int'(u_sys.fw_result("bits")) : -1;
  endtask

  // The lane at half its amplitude (every boost's level and pulse), then trained; the case fails
  // here when the training does not complete.
  task automatic half_lane_trained(string name, output bit ok);
    for (int bb = 0; bb < 8; bb++) begin
      level[bb] *= 0.5;
      for (int i = 0; i < pulse_n; i++) pulse[bb][i] *= 0.5;
    end
    train("", ok);
    if (!ok) told(name, 0, "training on the half-amplitude lane did not complete");
  endtask

  // T5: a threshold beyond the eye. On a lane of half the amplitude (every pulse table and level
  // at 0.5: 6 dB more loss) the threshold DAC's ends, +-63 codes, lie beyond any input the margin
  // latch can see, so it reads 0 at +63 and 1 at -63 whatever the timing: every compared one is
  // an error at +63 and every compared zero at -63. A window of 127 words compares 8128 bits,
  // every second bit of the PRBS-7 stream, so each of its 127 places 64 times (2 and 127 are
  // coprime): exactly 64 x 64 = 4096 ones and 64 x 63 = 4032 zeros, which add up to the bits compared.
  task automatic case_thresh_beyond();
    string name = "threshold_beyond_eye_counts_every_bit";
    bit ok, ok1, ok2, pre;
    int eh, el, bh, bl, b, pe, pw, span;
    real vmax = 0.0, trip, up, dn;
    fresh(0);
    half_lane_trained(name, ok);
    if (!ok) return;
    b = int'(u_sys.boost);
    // the largest input magnitude at any instant: the level and every bit in reach at its worst sign
    span = int'($ceil(pulse_dt_ps * real'(pulse_n - 1) / ui_ps)) + 1;
    for (real tau = 0.0; tau < ui_ps; tau += 0.25) begin
      real s = (level[b] < 0.0) ? -level[b] : level[b];
      for (int d = 0; d <= span; d++) begin
        real p = pulse_at(b, pulse_t0_ps + tau + real'(d) * ui_ps);
        s += (p < 0.0) ? -p : p;
      end
      if (s > vmax) vmax = s;
    end
    trip = u_sys.sm_lane.u_m.trip(u_sys.trim_m);
    up = thresh_mv[126] - vmax - trip - 0.5 * sens_mv;     // > 0: +63 reads 0 at any input
    dn = -vmax - thresh_mv[0] - trip - 0.5 * sens_mv;      // > 0: -63 reads 1 at any input
    pre = up > 0.0 && dn > 0.0;
    point(0, 63, 127, eh, ok1);
    bh = ok1 ? int'(u_sys.fw_result("bits")) : -1;
    point(0, -63, 127, el, ok2);
    bl = ok2 ? int'(u_sys.fw_result("bits")) : -1;
    prbs(64, pe, pw);
    told(name, pre && ok1 && ok2 && bh == 8128 && bl == 8128 && eh == 4096 && el == 4032 && eh + el == bh && pe == 0 && pw >= 60,
         $sformatf("wanted at +63 codes 4096 errors in 8128 bits (the compared ones) and at -63 4032 in 8128 (the zeros), together every bit compared; read %0d in %0d and %0d in %0d, together %0d; DAC ends %.1f and %.1f mV beyond the largest input %.1f mV less the margin trip %.2f mV and half band (%s); PRBS %0d errors in %0d words",
                   eh, bh, el, bl, eh + el, up, dn, vmax, trip, pick(pre, "beyond", "NOT beyond: the case cannot judge"), pe, pw));
  endtask

  // Pattern places (of the 127) whose margin sample at threshold code thr is surely wrong (beyond
  // the latch's band on the wrong side) at every instant lo..hi ps from the eye centre c.
  function automatic int sure_wrong(real c, real lo, real hi, int b, int thr);
    int n = 0;
    for (int k = 0; k < 127; k++) begin
      bit all = 1;
      bit one = u_sys.sm_lane.u_tx.bit_at(k);
      for (real d = lo; d <= hi + 0.001 && all; d += 0.25) begin
        real x = m_input(k, c + d, b, thr);
        if (one ? !(x < -0.5 * sens_mv) : !(x > 0.5 * sens_mv)) all = 0;
      end
      n += all;
    end
    return n;
  endfunction

  // T5: the bathtub's edges at the model's own opening. On the half-amplitude lane (as above), RJ
  // off (as in bathtub_200ppm_as_0ppm), at the threshold code whose eye at the margin latch (the
  // model's deterministic eye at its trip point: every pattern surely right) is nearest 30 ps wide,
  // so that both its edges and the closed part of the bathtub are wider than the CDR's dither.
  // The margin latch's instants at offset 0 are read over a 127-word window (the dither); walking
  // out from 0 on each side, the offset just inside is the last whose instants lie wholly in the
  // eye, and the one just outside the first whose instants lie beyond its edge with a pattern
  // place surely wrong (beyond the latch's band) at each of them, against the bit margin_cnt
  // compares (R4). Each point counts 127 words and reads its instants again. Inside: 0 errors
  // wanted. Outside: every one of the 127 pattern places is compared 64 times, so at least 64
  // errors for each place surely wrong at every instant of the window are wanted.
  task automatic case_bathtub_edges();
    string name = "bathtub_edges_count";
    string what;
    bit ok, pass = 1;
    int b, t = -1, e, bits, ev, bv, skew;
    real w = 0.0, c = 0.0, lo0, hi0, lo, hi, step = 125.0 / 64.0, trip;
    fresh(0);
    u_sys.sm_lane.rj_on = 1'b0;
    half_lane_trained(name, ok);
    if (!ok) return;
    b = int'(u_sys.boost);
    trip = u_sys.sm_lane.u_m.trip(u_sys.trim_m);
    for (int tt = 0; tt < 64; tt++) begin
      real wt, ct;
      u_sys.sm_lane.u_eye.at_latch(trip + thresh_mv[tt + 63], b, wt, ct);
      if (wt > 0.0 && (t < 0 || (wt - 30.0) * (wt - 30.0) < (w - 30.0) * (w - 30.0))) begin t = tt; w = wt; c = ct; end
    end
    reg_rd(8'h15, skew);
    skew = sext7(skew);
    point_seen(0, t, 127, c, skew, e, bits, lo0, hi0, ok);
    if (!ok || lo0 > hi0) begin told(name, 0, "the point at offset 0 did not complete"); return; end
    what = $sformatf("threshold %0d codes, eye %.2f ps wide; the margin latch at offset 0 %.2f..%.2f ps from its centre, %0d errors in %0d bits", t, w, lo0, hi0, e, bits);
    for (int side = 1; side >= -1; side -= 2) begin
      int o_in = 99, o_out = 99, n_sure;
      // the offsets out from 0 on this side: inside while the instants, widened by two codes each
      // way, stay in the eye (the dither's extent moves by a code or more from one window to the
      // next); then outside at the first whose instants lie beyond its edge with a place surely wrong
      for (int o = 0; o * side <= 32; o += side) begin
        int pp = p_of(o);
        real a = lo0 + real'(o) * step - ui_ps * real'(pp), z = hi0 + real'(o) * step - ui_ps * real'(pp);
        if (o_in == 99) begin
          if (a - 2.0 * step > -0.5 * w && z + 2.0 * step < 0.5 * w) continue;
          o_in = o - side;
        end
        if ((a > 0.5 * w || z < -0.5 * w) && sure_wrong(c, a, z, b, t) > 0) begin o_out = o; break; end
      end
      if (o_in == 99 || o_out == 99 || o_in * side < 0) begin
        pass = 0;
        what = {what, $sformatf("; side %0d: no offset just inside (%0d) or just outside (%0d) within 32 codes", side, o_in, o_out)};
        continue;
      end
      point_seen(o_in, t, 127, c, skew, ev, bv, lo, hi, ok);
      begin
        bit in_eye = ok && (lo > -0.5 * w) && (hi < 0.5 * w);
        pass &= ok && in_eye && ev == 0 && bv == 8128;
        what = {what, $sformatf("; inside at %0d codes: wanted 0 errors, read %0d in %0d bits (instants %.2f..%.2f ps, %s)",
                               o_in, ev, bv, lo, hi, pick(in_eye, "in the eye", "NOT in the eye: the case cannot judge"))};
      end
      point_seen(o_out, t, 127, c, skew, ev, bv, lo, hi, ok);
      n_sure = (ok && (lo > 0.5 * w || hi < -0.5 * w)) ? sure_wrong(c, lo, hi, b, t) : 0;
      pass &= ok && n_sure > 0 && ev >= 64 * n_sure && bv == 8128;
      what = {what, $sformatf("; outside at %0d codes: wanted at least %0d errors (%0d places surely wrong at every instant %.2f..%.2f ps of the window), read %0d in %0d bits",
                             o_out, 64 * n_sure, n_sure, lo, hi, ev, bv)};
    end
    told(name, pass, what);
  endtask

  // T5: the PRBS checker's self-test: the checker on its self-test word (PRBS_CTRL[1]), counts
  // cleared; none counted over 16 words, then 5 single-bit inversions (PRBS_CTRL[3]), each a few
  // words apart. One wrong bit counts three times (itself and the two predictions it enters: the
  // register map), so exactly 15 wanted.
  task automatic case_prbs_inject();
    string name = "prbs_injected_errors_counted";
    int lo, hi, e0, w0, e1, w1;
    fresh(0);
    reg_wr(8'h28, 8'h7);           // checker on the self-test word, counts cleared
    u_sys.words(16);
    reg_rd(8'h2A, lo); reg_rd(8'h2B, hi); e0 = lo + (hi << 16);
    reg_rd(8'h2C, lo); reg_rd(8'h2D, hi); w0 = lo + (hi << 16);
    repeat (5) begin
      reg_wr(8'h28, 8'hB);         // still on it; one bit of its next word inverted
      u_sys.words(3);
    end
    u_sys.words(4);
    reg_rd(8'h2A, lo); reg_rd(8'h2B, hi); e1 = lo + (hi << 16);
    reg_rd(8'h2C, lo); reg_rd(8'h2D, hi); w1 = lo + (hi << 16);
    reg_wr(8'h28, 0);
    told(name, e0 == 0 && w0 >= 16 && e1 == 15 && w1 > w0,
         $sformatf("wanted 0 errors before the first inversion and 15 after 5 (3 each); read %0d in %0d words, then %0d in %0d words",
                   e0, w0, e1, w1));
  endtask

  // T6: every latch's offset just inside one end of the trim range. The search leaves the trip
  // point within one trim step (1.3 mV) below 0, so trim +31 serves offsets down to -41.6 mV and
  // trim -31 up to +40.3 mV; the cases sit 0.4 mV inside: -41.2 mV (trip point 0.9 mV below 0 at
  // +31, 2.2 mV below at +30) and +39.9 mV (0.4 mV below 0 at -31, 0.9 mV above at -30). Near the
  // end code the trip point lies inside the latch's +-2 mV band, where the latch reads both levels
  // at random, so the search's last steps differ from run to run: three trainings of the five
  // latches, the lane seeded 7, 8 and 9. Each must pass, every trim at the end code or one code
  // from it, and the lane carry the bits.
  task automatic case_trim_end_inside(int sgn);
    string name = $sformatf("trim_end_%s31_inside_passes", pick(sgn > 0, "plus", "minus"));
    real off = (sgn > 0) ? -41.2 : 39.9;
    bit pass = 1;
    string got = "";
    for (int r = 0; r < 3; r++) begin
      bit ok, h;
      int st, mask, t[5];
      string why, trims = "";
      fresh(0);
      u_sys.sm_lane.seed(7 + r);
      for (int l = 0; l < 5; l++) offset_mv[l] = off;
      train("", ok);
      st = int'(u_sys.fw_result("status_reg"));
      mask = ok ? 0 : int'(u_sys.fw_result("failmask"));
      pass &= ok;
      for (int l = 0; l < 5; l++) begin
        reg_rd(8'h10 + l, t[l]);
        t[l] = trim_s(t[l]);
        pass &= (t[l] * sgn == 31 || t[l] * sgn == 30);
        trims = {trims, $sformatf(" %0d", t[l])};
      end
      if (ok) begin healthy(h, why); pass &= h; end
      else why = "lane not tried";
      got = {got, (r == 0) ? "" : "; ", $sformatf("seed %0d: training %s, STATUS 0x%04x (cause %0d, latch %0d), FAILMASK 0x%02x, trims d0 d1 e0 e1 m%s, %s",
                            7 + r, pick(ok, "done", "failed"), st, (st >> 6) & 3, (st >> 8) & 7, mask, trims, why)};
    end
    told(name, pass, $sformatf("every latch at %.1f mV: wanted at each seed training done, FAILMASK 0x00, trims %0d or %0d, the lane error-free; read at %s",
                               off, 31 * sgn, 30 * sgn, got));
  endtask

  // T6: one latch just outside one end: -44.0 mV (2.4 mV beyond the +31 end) or +44.0 mV (3.7 mV
  // beyond the -31 end): at the end code the trip point lies 3.7 mV from 0, beyond the latch's
  // band, and the latch reads one level there. Training must fail with cause 1 naming that latch,
  // and FAILMASK that latch alone.
  task automatic case_trim_end_outside(int sgn, int latch);
    string lname[5] = '{"d0", "d1", "e0", "e1", "m"};
    string name = $sformatf("trim_end_%s31_outside_fails_%s", pick(sgn > 0, "plus", "minus"), lname[latch]);
    real off = -44.0 * real'(sgn);
    bit ok;
    int st, mask;
    fresh(0);
    offset_mv[latch] = off;
    train("", ok);
    st = int'(u_sys.fw_result("status_reg"));
    mask = ok ? 0 : int'(u_sys.fw_result("failmask"));
    told(name, !ok && ((st >> 5) & 1) == 1 && ((st >> 6) & 3) == 1 && ((st >> 8) & 7) == latch + 1 && mask == (1 << latch),
         $sformatf("%s at %.1f mV: wanted a failure, cause 1, latch %0d (%s), FAILMASK 0x%02x; read training %s, STATUS 0x%04x (cause %0d, latch %0d), FAILMASK 0x%02x",
                   lname[latch], off, latch + 1, lname[latch], 1 << latch, pick(ok, "done", "failed"), st, (st >> 6) & 3, (st >> 8) & 7, mask));
  endtask

  // The architecture, Reset and start-up, and the design review, A1: the margin divider starts a
  // period late at the chip's start. The phase check after the map must catch it, preset the
  // margin divider alone (with the margin clock on the data clock) and map again; the margin counts
  // are then right: no error at offsets -32, -8, 0, +8, +32 (RJ on; one UI away is the next
  // bit's centre) and none from the PRBS checker. edge_ps places the late tree's cut: at 0 the
  // first map (at margin code = data code) takes the bit before, at 1 ps the bit after.
  task automatic case_mdiv_late(real edge_ps, string name);
    bit ok, okp, pass;
    int offs[5] = '{-32, -8, 0, 8, 32};
    int e, pe, pw, np, bad = 0;
    string pts = "";
    fresh(0, 0.0, 1);
    u_sys.sm_lane.mdiv_edge_ps = edge_ps;
    train("", ok);
    u_sys.sm_lane.mdiv_edge_ps = 0.0;
    if (!ok) begin verdict(name, 0, "training did not complete"); return; end
    np = int'(u_sys.fw_result("mdiv_presets"));
    for (int i = 0; i < 5; i++) begin
      point(offs[i], 0, 8, e, okp);
      if (!okp || e != 0) bad++;
      pts = {pts, $sformatf(" %0d: %0d;", offs[i], e)};
    end
    prbs(64, pe, pw);
    pass = np == 1 && u_sys.sm_lane.m_starts == 2 && !u_sys.sm_lane.m_late &&
           u_sys.sm_lane.m_release_off == 0 && bad == 0 && pe == 0 && pw >= 60;
    verdict(name, pass,
            $sformatf("margin divider presets %0d (1 asked), margin divider starts %0d, late now %0d, released off the data code %0d; margin errors of 512 at offsets%s PRBS %0d errors in %0d words",
                      np, u_sys.sm_lane.m_starts, u_sys.sm_lane.m_late, u_sys.sm_lane.m_release_off, pts, pe, pw));
  endtask

  // A margin divider that starts late at every preset: training ends in a failure that names it
  // (stage 7, cause 3, STATUS[14]) after 3 presets.
  task automatic case_mdiv_never();
    bit ok;
    int st, np;
    fresh(0, 0.0, 1000);
    train("", ok);
    st = int'(u_sys.fw_result("status_reg"));
    np = int'(u_sys.fw_result("mdiv_presets"));
    verdict("margin_divider_late_always_fails",
            !ok && (st & 7) == 7 && ((st >> 5) & 1) == 1 && ((st >> 6) & 3) == 3 && ((st >> 14) & 1) == 1 && np == 3,
            $sformatf("training %s, STATUS 0x%04x (stage %0d, cause %0d, margin divider flag %0d), presets %0d; wanted a failure at stage 7, cause 3, flag 1, 3 presets",
                      pick(ok, "completed", "failed"), st, st & 7, (st >> 6) & 3, (st >> 14) & 1, np));
  endtask

  // The firmware refuses a scan point out of range, before any register access.
  task automatic case_refused();
    bit ok1, ok2;
    int mo_before, mo_after;
    reg_rd(8'h05, mo_before);
    u_sys.job("point", "off=40 thresh=0 words=2", ok1);
    u_sys.job("point", "off=0 thresh=-70 words=2", ok2);
    reg_rd(8'h05, mo_after);
    verdict("scan_point_out_of_range_refused", !ok1 && !ok2 && mo_before == mo_after,
            $sformatf("offset 40: %s, threshold -70: %s, MOFFSET %0d -> %0d", pick(ok1, "taken", "refused"), pick(ok2, "taken", "refused"), mo_before, mo_after));
  endtask

  initial begin
    if (!$value$plusargs("params=%s", pfile)) begin
      $display("logic bench: +params=FILE missing");
      $fatal(0, "the logic bench cannot run");
    end
    void'($value$plusargs("out=%s", outdir));
    $display("# logic bench on %s: sagmar_ctrl, the firmware and the lane model", pfile);
    case_train(0);
    case_train(1);
    case_cal_range();
    case_ppm(200.0);
    case_ppm(-200.0);
    case_sj();
    case_walk();
    case_map();
    case_skew();
    case_residual();
    case_scan_ppm();
    case_refused();
    case_thresh_beyond();
    case_bathtub_edges();
    case_prbs_inject();
    case_trim_end_inside(1);
    case_trim_end_inside(-1);
    case_trim_end_outside(1, 1);
    case_trim_end_outside(-1, 4);
    case_mdiv_late(0.0, "margin_divider_late_recovered");
    case_mdiv_late(1.0, "margin_divider_late_other_side_recovered");
    case_mdiv_never();
    verdict("interpolator_lines_r7_l11", u_sys.sm_lane.faults() == 0,
            $sformatf("%0d assertion failures on the interpolator lines over the cases above (thermometer form, code map, at most 4 codes a word clock, quadrant change on the zero-weight side)",
                      u_sys.sm_lane.faults()));
    verdict("start_clock_stopped_in_reset", u_sys.clk_in_reset == 0 && n_trainings > 0 && n_extra_starts == 0,
            $sformatf("word clock edges while the chip reset was held: %0d; trainings from a normal start that preset the margin divider: %0d of %0d",
                      u_sys.clk_in_reset, n_extra_starts, n_trainings));
    $display("failures = %0d", n_fail);
    $display("cases = %0d", n_cases);
    $finish;
  end
endmodule
