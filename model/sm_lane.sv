// The lane around the logic, one word clock (8 ns, 128 UI) at a time. With p the ck_d period
// (125 ps) and phi the interpolator's crossing:
//   D0 of UI 2p    at 125 p + phi_d + tcs_data            D1 of UI 2p+1 at + 62.5 + dcd
//   E0 of UI 2p    at 125 p + phi_e + tcs_data            E1 of UI 2p+1 at + 62.5 + dcd
//   M of period p  at 125 p + phi_m + tcs_margin
// each plus RJ (rj_ps rms, seeded) when on. Word w holds UIs 128 w + 2 d .. + 127 in time order and
// margin periods 64 w + d .. + 63, d = div_phase, the dividers' start phase (one ck_d period: D0
// stays on the even places, block interfaces, Bit order; the common preset moves the margin
// tree's word with the data trees'); it reaches
// data_in / edge_in / margin_in latency_words word clocks after its last bit. Lines and controls
// registered at word clock n act from the first sample after that edge + 1 ns (16 UI, 8 periods).
//
// Start (the architecture, Reset and start-up): while the chip reset is held the dividers are
// preset and the word clock is stopped (sm_system gives no edge then); the first word clock edge
// after a restart is the dividers' start, with the lines at their reset codes (ck_m = ck_d): the
// trees run from it, and the margin clock is taken as the period within half a period of the data
// clock's. The margin divider a period late (mdiv_late_starts): the margin tree's 4 GHz bits move by
// one margin period and its second stage, clocked from the ck_d chain, samples them on their
// transitions, which move with the margin clock: margin sample j of a word is then the margin
// latch's sample of period p + s, s = -1 (the bit before) while the margin clock lies at or after
// the data clock (ph_m - ph_d >= mdiv_edge_ps) and +1 (the bit after) while it lies before.
// While mdiv_rst (the margin divider's own preset) is high the margin tree is held and its words
// are 0; its release starts it again, a period late while late starts remain.
module sm_lane (
  input  logic         clk,
  input  logic [15:0]  d_therm, e_therm, m_therm,
  input  logic  [1:0]  d_quad, e_quad, m_quad,
  input  logic  [5:0]  trim_d0, trim_d1, trim_e0, trim_e1, trim_m,
  input  logic  [6:0]  thresh,
  input  logic  [2:0]  boost,
  input  logic         mute,
  input  logic         mdiv_rst,
  output logic [127:0] data_in,
  output logic [127:0] edge_in,
  output logic  [63:0] margin_in
);
  import sagmar_par::*;
  import sagmar_rand::*;

  sm_tx       u_tx();
  sm_frontend u_fe();
  sm_pi #(.NAME("data"))   u_pi_d();
  sm_pi #(.NAME("edge"))   u_pi_e();
  sm_pi #(.NAME("margin")) u_pi_m();
  sm_latch #(.IDX(0), .NAME("d0")) u_d0();
  sm_latch #(.IDX(1), .NAME("d1")) u_d1();
  sm_latch #(.IDX(2), .NAME("e0")) u_e0();
  sm_latch #(.IDX(3), .NAME("e1")) u_e1();
  sm_latch #(.IDX(4), .NAME("m"))  u_m();
  sm_mpre     u_mpre();
  sm_eye      u_eye();

  // bench settings
  int  div_phase = 0;           // 0 or 1: the dividers' start phase (a ck_d period)
  int  mdiv_late_starts = 0;    // how many margin divider starts, from the chip's, come a period late
  real mdiv_edge_ps = 0.0;      // ph_m - ph_d where a late margin tree's second stage changes side
  bit  rj_on = 1;
  longint unsigned rng_rj = 1;
  bit  boost_ok = 1;            // cleared when the logic drives a boost without a pulse table

  // state
  longint word = 0;             // word clock edges seen
  longint w_release = -1;       // first word after the dividers' release
  bit     running = 0;
  bit     m_held = 0;            // mdiv_rst seen high: the margin divider is preset
  bit     m_late = 0;            // the margin divider runs a period late
  int     m_starts = 0;          // margin divider starts since the restart
  longint m_first = 0;           // first word of margin samples after its start
  int     m_release_off = 0;     // margin divider releases with the margin code off the data code
  bit     missing_boost_said = 0;
  // controls in force before this edge's change (the change acts 1 ns after the edge)
  real    ph_d_old, ph_e_old, ph_m_old;
  logic [5:0] tr_old[5];
  logic [6:0] th_old;
  logic [2:0] bo_old;
  logic       mu_old;

  // pipeline of finished words
  logic [127:0] fifo_d[9], fifo_e[9];
  logic  [63:0] fifo_m[9];

  // JTOL monitor: the data sampling instant (without RJ) against the eye centre of the bit it
  // samples: err = t_s - (t_k + centre), kept as a peak over the words monitored.
  bit  track_on = 0;
  real track_centre[2] = '{0.0, 0.0};
  real track_peak[2] = '{0.0, 0.0};
  longint track_samples = 0;

  // bookkeeping for benches
  longint samples_d = 0;
  real    t_last = 0.0;             // the latest sampling instant computed

  // A new run: the dividers held again, the trees empty, the monitors cleared.
  function automatic void restart();
    running = 0; m_held = 0; m_late = 0; m_starts = 0; m_first = 0; m_release_off = 0; w_release = -1; boost_ok = 1; missing_boost_said = 0;
    for (int s = 0; s < 9; s++) begin fifo_d[s] = '0; fifo_e[s] = '0; fifo_m[s] = '0; end
    u_pi_d.seen = 0; u_pi_e.seen = 0; u_pi_m.seen = 0;
    track_on = 0; track_peak = '{0.0, 0.0}; track_samples = 0;
  endfunction

  function automatic int faults();
    return u_pi_d.faults + u_pi_e.faults + u_pi_m.faults;
  endfunction

  function automatic void seed(int s);
    rng_rj = seed_of(s, 7);
    u_d0.seed(s); u_d1.seed(s); u_e0.seed(s); u_e1.seed(s); u_m.seed(s);
  endfunction

  function automatic real jitter();
    return (rj_on && rj_ps > 0.0) ? rj_ps * gauss(rng_rj) : 0.0;
  endfunction

  function automatic int boost_table(logic [2:0] b);
    if (have_pulse[b]) return int'(b);
    if (!missing_boost_said) $display("model: the logic drives boost %0d, which the parameter file has no pulse table for", b);
    missing_boost_said = 1;
    boost_ok = 0;
    for (int i = 0; i < 8; i++) if (have_pulse[i]) return i;
    return 0;
  endfunction

  function automatic logic [5:0] trim_of(int idx, bit now);
    if (!now) return tr_old[idx];
    case (idx)
      0: return trim_d0; 1: return trim_d1; 2: return trim_e0; 3: return trim_e1; default: return trim_m;
    endcase
  endfunction

  // The data latch's instant for UI i (no RJ): used for the samples and the JTOL monitor.
  function automatic real t_data(longint i, real ph);
    longint p = (i >= 0) ? i / 2 : -((-i + 1) / 2);
    real t = 125.0 * real'(p) + ph;
    if (i - 2 * p == 1) t += 62.5 + dcd_ps;
    return t;
  endfunction

  function automatic void monitor(longint i, real t);
    int h = int'(i & 1);
    real c = t - track_centre[h];
    longint k = u_tx.k_at(c);
    real e0 = c - u_tx.t_launch(k), e1 = c - u_tx.t_launch(k + 1);
    real e = (e0 < -e1) ? e0 : e1;
    if (e < 0.0) e = -e;
    if (e > track_peak[h]) track_peak[h] = e;
    track_samples++;
  endfunction

  // A late margin divider's second stage: the bit before while the margin clock lies at or after
  // the data clock, the bit after while it lies before.
  function automatic int mdiv_side(real dm);
    return (dm >= mdiv_edge_ps) ? -1 : 1;
  endfunction

  // Samples of the word whose window ends at this edge.
  task automatic window(longint w, output logic [127:0] dw, output logic [127:0] ew, output logic [63:0] mw);
    longint i0 = 128 * w + 2 * div_phase;
    real ph_d_new = u_pi_d.phase(), ph_e_new = u_pi_e.phase(), ph_m_new = u_pi_m.phase();
    for (int j = 0; j < 128; j++) begin
      bit  now = (j >= 16);
      longint i = i0 + j;
      int  b = boost_table(now ? boost : bo_old);
      bit  mu = now ? mute : mu_old;
      real td = u_d0.t_sample(t_data(i, now ? ph_d_new : ph_d_old));
      real te = u_e0.t_sample(t_data(i, now ? ph_e_new : ph_e_old));
      if (track_on) monitor(i, td);
      td += jitter();
      te += jitter();
      if ((i & 1) == 0) begin
        dw[j] = u_d0.decide(u_fe.v_at(td, b, mu), trim_of(0, now));
        ew[j] = u_e0.decide(u_fe.v_at(te, b, mu), trim_of(2, now));
      end else begin
        dw[j] = u_d1.decide(u_fe.v_at(td, b, mu), trim_of(1, now));
        ew[j] = u_e1.decide(u_fe.v_at(te, b, mu), trim_of(3, now));
      end
    end
    samples_d += 128;
    for (int j = 0; j < 64; j++) begin
      bit  now = (j >= 8);
      longint p = 64 * w + div_phase + j + (m_late ? mdiv_side(now ? ph_m_new - ph_d_new : ph_m_old - ph_d_old) : 0);
      int  b = boost_table(now ? boost : bo_old);
      bit  mu = now ? mute : mu_old;
      real tm = u_m.t_sample(125.0 * real'(p) + (now ? ph_m_new : ph_m_old)) + jitter();
      real v = u_mpre.out(u_fe.v_at(tm, b, mu), now ? thresh : th_old);
      if (tm > t_last) t_last = tm;
      mw[j] = u_m.decide(v, trim_of(4, now));
    end
    if (m_held || w < m_first) mw = '0;
  endtask

  // A start of the margin divider: late while late starts remain; its samples from the next word.
  function automatic void margin_start();
    m_late = m_starts < mdiv_late_starts;
    m_starts++;
    m_first = word;
  endfunction

  always @(posedge clk) begin
    logic [127:0] dw, ew;
    logic [63:0] mw;
    // lines now present were registered at the previous edge
    if (!running) begin
      // the chip's start: the dividers run from the reset's release, the trees from this word
      running = 1;
      w_release = word;
      margin_start();
      u_pi_d.restart(d_therm, d_quad);
      u_pi_e.restart(e_therm, e_quad);
      u_pi_m.restart(m_therm, m_quad);
      // the edge clock follows the data clock within a period; the margin clock's period is the
      // one within half a period of the data clock's
      while (u_pi_e.phase() < u_pi_d.phase()) u_pi_e.turns += 1.0;
      while (u_pi_e.phase() >= u_pi_d.phase() + 125.0) u_pi_e.turns -= 1.0;
      while (u_pi_m.phase() + tcs_margin_ps < u_pi_d.phase() + tcs_data_ps - 62.5) u_pi_m.turns += 1.0;
      while (u_pi_m.phase() + tcs_margin_ps >= u_pi_d.phase() + tcs_data_ps + 62.5) u_pi_m.turns -= 1.0;
      ph_d_old = u_pi_d.phase(); ph_e_old = u_pi_e.phase(); ph_m_old = u_pi_m.phase();
    end else begin
      u_pi_d.update(word, d_therm, d_quad);
      u_pi_e.update(word, e_therm, e_quad);
      u_pi_m.update(word, m_therm, m_quad);
      // the margin divider's own preset; its release is retimed to ck_m on the analog side, and
      // the logic is to release it with the margin clock on the data clock, as at the chip's start
      if (mdiv_rst) m_held = 1;
      else if (m_held) begin
        m_held = 0;
        if (u_pi_m.code != u_pi_d.code) m_release_off++;
        margin_start();
      end
    end
    if (running && word > w_release) begin
      window(word - 1, dw, ew, mw);
    end else begin
      dw = '0; ew = '0; mw = '0;
    end
    if (running) begin
      ph_d_old = u_pi_d.phase(); ph_e_old = u_pi_e.phase(); ph_m_old = u_pi_m.phase();
    end
    tr_old = '{trim_d0, trim_d1, trim_e0, trim_e1, trim_m};
    th_old = thresh; bo_old = boost; mu_old = mute;
    // the pipeline: the word finished at this edge appears latency_words edges later
    for (int s = 8; s > 0; s--) begin fifo_d[s] = fifo_d[s-1]; fifo_e[s] = fifo_e[s-1]; fifo_m[s] = fifo_m[s-1]; end
    fifo_d[0] = dw; fifo_e[0] = ew; fifo_m[0] = mw;
    data_in   <= fifo_d[latency_words];
    edge_in   <= fifo_e[latency_words];
    margin_in <= fifo_m[latency_words];
    word++;
  end

  initial begin
    data_in = '0; edge_in = '0; margin_in = '0;
    for (int s = 0; s < 9; s++) begin fifo_d[s] = '0; fifo_e[s] = '0; fifo_m[s] = '0; end
    for (int s = 0; s < 5; s++) tr_old[s] = '0;
    th_old = '0; bo_old = '0; mu_old = 1'b0;
  end

  // The lines must stay known once the trees run.
  always @(posedge clk) if (running) begin
    assert (!$isunknown({d_therm, e_therm, m_therm, d_quad, e_quad, m_quad, trim_d0, trim_d1,
                         trim_e0, trim_e1, trim_m, thresh, boost, mute}))
      else $error("model: unknown control line at word %0d", word);
  end
endmodule
