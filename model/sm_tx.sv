// Bench transmitter: PRBS-7 (x^7 + x^6 + 1, seed 0x7f) or bits from a file, repeated.
//   bit k launches at t_k = t_ref + (k - k_ref) * ui_tx + sj(t),  ui_tx = ui / (1 + ppm 1e-6)
//   sj(t) = a/2 * ui * sin(2 pi f (t - t_sj))   (a in UIpp; a new amplitude starts at a zero of the sine)
// A new ppm starts at the bit launched next; earlier bits keep their times.
module sm_tx;
  import sagmar_par::*;

  bit    pattern[$];
  // frequency offset: two segments, the one before the last change and the current one
  real   ppm = 0.0, ppm_old = 0.0;
  longint k_ref = 0;
  real   t_ref = 0.0;
  // sinusoidal jitter: amplitude a_old before t_sw, a_new from t_sw (a zero crossing of the sine)
  real   sj_hz = 1.0e6, sj_old = 0.0, sj_new = 0.0, t_sj = 0.0, t_sw = 0.0;

  function automatic void use_prbs7();
    bit [6:0] s = 7'h7f;
    pattern.delete();
    for (int i = 0; i < 127; i++) begin
      bit b = s[6] ^ s[5];
      s = {s[5:0], b};
      pattern.push_back(b);
    end
  endfunction

  // One line of 0/1 characters; returns 0 when the file is missing or holds anything else.
  function automatic bit use_file(string file);
    int fd;
    string s;
    pattern.delete();
    fd = $fopen(file, "r");
    if (fd == 0) return 0;
    void'($fgets(s, fd));
    $fclose(fd);
    for (int i = 0; i < s.len(); i++) begin
      byte c = s.getc(i);
      if (c == "0" || c == "1") pattern.push_back(c == "1");
      else if (!(c == "\n" || c == "\r")) return 0;
    end
    return pattern.size() >= 8;
  endfunction

  function automatic real ui_tx(real p);
    return ui_ps / (1.0 + p * 1.0e-6);
  endfunction

  function automatic real sj(real t);
    real a = (t >= t_sw) ? sj_new : sj_old;
    return 0.5 * a * ui_ps * $sin(6.283185307179586 * sj_hz * (t - t_sj) * 1.0e-12);
  endfunction

  function automatic real t_nominal(longint k);
    if (k >= k_ref) return t_ref + real'(k - k_ref) * ui_tx(ppm);
    return t_ref - real'(k_ref - k) * ui_tx(ppm_old);
  endfunction

  function automatic real t_launch(longint k);
    real t = t_nominal(k);
    return t + sj(t);
  endfunction

  // The bit launched last at or before t (by nominal times shifted by the jitter at t).
  function automatic longint k_at(real t);
    real tn = t - sj(t);
    if (tn >= t_ref) return k_ref + longint'($floor((tn - t_ref) / ui_tx(ppm)));
    return k_ref - longint'($ceil((t_ref - tn) / ui_tx(ppm_old)));
  endfunction

  function automatic bit bit_at(longint k);
    longint n = longint'(pattern.size());
    longint r = k % n;
    int i;
    if (r < 0) r += n;
    i = int'(r);
    return pattern[i];
  endfunction

  function automatic real symbol(longint k);
    return bit_at(k) ? 1.0 : -1.0;
  endfunction

  // The bench changes the offset at time t_now (ps): bits from the next one on take the new UI.
  function automatic void set_ppm(real p, real t_now);
    longint k = k_at(t_now) + 1;
    t_ref = t_nominal(k);
    k_ref = k;
    ppm_old = ppm;
    ppm = p;
  endfunction

  // The bench asks for a new SJ amplitude (UIpp) at frequency f; it starts at the next zero of the
  // running sine (or at t_now when none runs), so the jitter never jumps.
  function automatic void set_sj(real a_uipp, real f_hz, real t_now);
    real a_now = (t_now >= t_sw) ? sj_new : sj_old;
    if (a_now == 0.0 || f_hz != sj_hz) begin
      sj_old = 0.0; sj_new = a_uipp; sj_hz = f_hz; t_sj = t_now; t_sw = t_now;
    end else begin
      real half = 0.5e12 / sj_hz;
      sj_old = a_now; sj_new = a_uipp;
      t_sw = t_sj + half * $ceil((t_now - t_sj) / half);
    end
  endfunction

  // Bit 0 launches at drv_t0_ps; no offset, no jitter.
  function automatic void start();
    t_ref = drv_t0_ps; k_ref = 0; ppm = 0.0; ppm_old = 0.0;
    sj_old = 0.0; sj_new = 0.0; t_sj = 0.0; t_sw = 0.0;
  endfunction
endmodule
