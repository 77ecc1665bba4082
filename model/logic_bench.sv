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
