// The lane's control logic: registers, PRBS-7, margin counter, CDR filter and training, on the
// 125 MHz word clock. Every output port is a flip-flop, reset by rst_n.
//
// Reset and start-up (the architecture, Reset and start-up): the chip's reset rst_n holds every
// register here, and on the analog side the dividers' preset, so the word clock is stopped while it
// is held. Its release lets the dividers run; the logic leaves reset through the two-flop
// synchroniser below, on the word clock, its only way out of reset. The lines sit at their reset
// codes meanwhile (data code CODE_START's reset value 0, margin offset and skew 0: ck_m = ck_d).
// Nothing driven from here stops the word clock: the one preset output, mdiv_rst, presets the
// margin divider alone.
module sagmar_ctrl (
  input  logic         clk,          // 125 MHz word clock (div8's wclk)
  input  logic         rst_n,        // active low; asynchronous assert, released through a 2-flop synchroniser inside
  // register bus: synchronous to clk
  input  logic  [7:0]  bus_addr,
  input  logic         bus_wr,       // write bus_wdata to bus_addr at this edge
  input  logic         bus_rd,       // read: bus_rdata holds the register from the next edge on
  input  logic [15:0]  bus_wdata,
  output logic [15:0]  bus_rdata,
  // the lane's words, from the cmosdes8 output registers (the logic's input registers)
  input  logic [127:0] data_in,      // data bits of one word, in time order: bit 0 first
  input  logic [127:0] edge_in,      // edge_in[k]: edge sample between data bits k and k+1 (k = 127: and bit 0 of the next word)
  input  logic [63:0]  margin_in,    // margin latch samples, one every 2 UI, in time order (the map to data bits is aligned by training)
  // interpolator lines, registered (doc/interfaces.rst, Interpolator code)
  output logic [15:0]  d_therm,  output logic [1:0] d_quad,   // data slice
  output logic [15:0]  e_therm,  output logic [1:0] e_quad,   // edge slice: the same code as data (its +16 is in the wiring)
  output logic [15:0]  m_therm,  output logic [1:0] m_quad,   // margin slice
  // analog controls, registered
  output logic  [5:0]  trim_d0, trim_d1, trim_e0, trim_e1, trim_m,  // [5] sign (1 moves the trip point negative), [4:0] magnitude
  output logic  [6:0]  thresh,       // margin threshold DAC: [6] sign (1 negative), [5:0] magnitude
  output logic  [2:0]  boost,
  output logic         mute,         // CTLE mute (calibration)
  output logic         mdiv_rst      // the margin divider's preset alone (high = preset), a few words in training's phase check; 0 from reset
);

  // ---- reset: asynchronous assert, synchronous release
  logic rst_s1, rst_ni;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_ni, rst_s1} <= 2'b00;
    else        {rst_ni, rst_s1} <= {rst_s1, 1'b1};

  // ---- registers
  logic        start_p, skip_cal, mute_force, cdr_freeze, cnt_start_p;
  logic  [2:0] r_boost;
  logic  [6:0] r_moffset, r_thresh, r_skew;
  logic  [3:0] latency, scan_words;
  logic  [5:0] code_start;
  logic  [2:0] kp;
  logic  [5:0] psat;
  logic  [4:0] ki;
  logic  [7:0] lock_win, map_win, r_map;
  logic  [2:0] lock_tol;
  logic [15:0] to_lock, to_map, cnt_words;
  logic  [4:0][5:0] r_trim;
  logic        prbs_en, prbs_src, prbs_clear_p, prbs_inject_p;

  // training
  logic        t_preset, t_mute, t_cdr_en, t_busy, t_done, t_fail, t_mdiv_fail;
  logic  [1:0] t_mdiv_presets;
  logic  [6:0] t_off;
  logic  [4:0] t_trim_we, t_failmask;
  logic  [4:0][5:0] t_trim;
  logic        t_skew_we, t_map_we;
  logic  [6:0] t_skew;
  logic  [7:0] t_map;
  logic  [2:0] t_stage, t_latch;
  logic  [1:0] t_cause;
  logic [15:0] t_words;

  // cdr
  logic  [5:0] code_d, code_m;
  logic  [6:0] off_w, skew_w;
  logic        arrived, mpos_step, at_start, locked;
  logic [15:0] freq;

  // margin counter
  logic [63:0] msamp;
  logic        cal_cnt;
  logic        res_valid, settled, cnt_busy, cnt_done;
  logic  [6:0] res_err;
  logic  [3:0] res_tag;
  logic [31:0] cnt_err, cnt_bits;

  // prbs
  logic        prbs_ok;
  logic [31:0] prbs_err, prbs_words;

  logic [15:0] status;
  assign status = {1'b0, t_mdiv_fail, settled, mdiv_rst, locked, t_latch, t_cause, t_fail, t_done, t_busy, t_stage};

  regs u_regs (
    .clk, .rst_ni,
    .bus_addr, .bus_wr, .bus_rd, .bus_wdata, .bus_rdata,
    .train_busy (t_busy),
    .hw_trim_we (t_trim_we), .hw_trim (t_trim),
    .hw_skew_we (t_skew_we), .hw_skew (t_skew),
    .hw_map_we  (t_map_we),  .hw_map  (t_map),
    .st_status (status), .st_failmask (t_failmask),
    .st_code_d (code_d), .st_code_m (code_m), .st_mpos ({skew_w, 1'b0, off_w}),
    .st_freq (freq), .st_train_words (t_words), .st_mdiv_presets (t_mdiv_presets),
    .st_mstat ({cnt_done, cnt_busy}),
    .st_cnt_err (cnt_err), .st_cnt_bits (cnt_bits),
    .st_prbs_ok (prbs_ok), .st_prbs_err (prbs_err), .st_prbs_words (prbs_words),
    .start_p, .skip_cal, .mute_force, .cdr_freeze, .cnt_start_p,
    .boost (r_boost), .moffset (r_moffset), .thresh (r_thresh), .latency, .code_start,
    .kp, .psat, .ki, .lock_win, .lock_tol, .to_lock, .to_map, .map_win,
    .trim (r_trim), .skew (r_skew), .map (r_map), .scan_words, .cnt_words,
    .prbs_en, .prbs_src, .prbs_clear_p, .prbs_inject_p
  );

  // the trims are the register block's flops: a trim write reaches the latch at that edge (R3)
  assign {trim_m, trim_e1, trim_e0, trim_d1, trim_d0} = r_trim;

  train_seq u_train (
    .clk, .rst_ni, .data_in, .edge_in, .margin_in, .msamp, .cal (cal_cnt),
    .start_p, .skip_cal, .latency, .to_lock, .to_map, .map_win, .scan_words, .map (r_map[3:0]),
    .at_start, .locked, .settled, .res_valid, .res_err, .res_tag,
    .mdiv_rst, .off_val (t_off), .mdiv_fail (t_mdiv_fail), .mdiv_presets (t_mdiv_presets),
    .preset (t_preset), .mute (t_mute), .cdr_en (t_cdr_en), .busy (t_busy),
    .trim_we (t_trim_we), .trim_val (t_trim), .skew_we (t_skew_we), .skew_val (t_skew),
    .map_we (t_map_we), .map_val (t_map),
    .stage (t_stage), .done (t_done), .fail (t_fail), .cause (t_cause), .fail_latch (t_latch),
    .failmask (t_failmask), .train_words (t_words)
  );

  cdr_filter u_cdr (
    .clk, .rst_ni, .data_in, .edge_in,
    .run (t_cdr_en & ~cdr_freeze), .preset (t_preset), .code_start, .kp, .ki, .lock_win, .lock_tol,
    .psat, .acq (t_stage == 3'd3),     // the lock stage acquires at the full saturation
    .off_target (t_busy ? t_off : r_moffset),     // R4, S4: training works at offset 0 (+-8 in its phase check)
    .skew_target (r_skew),
    .d_therm, .d_quad, .e_therm, .e_quad, .m_therm, .m_quad,
    .code_d, .code_m, .off_w, .skew_w, .arrived, .mpos_step, .at_start, .locked, .freq
  );

  // ---- analog controls: threshold (0 while training), boost, mute
  logic [6:0] thresh_n;
  assign thresh_n = t_busy ? 7'd0 : r_thresh;
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      thresh <= 7'd0;
      boost  <= 3'd3;
      mute   <= 1'b0;
    end else begin
      thresh <= thresh_n;
      boost  <= r_boost;
      mute   <= t_mute | mute_force;
    end
  end

  margin_cnt u_mcnt (
    .clk, .rst_ni, .data_in, .margin_in (msamp), .cal (cal_cnt), .latency, .map (r_map), .off_w,
    .change (mpos_step | (thresh_n != thresh)),   // S3: count only after the position or threshold holds
    .arrived, .cnt_start_p, .cnt_words,
    .res_valid, .res_err, .res_tag, .settled, .cnt_busy, .cnt_done, .cnt_err, .cnt_bits
  );

  prbs7 u_prbs (
    .clk, .rst_ni, .data_in, .en (prbs_en), .src (prbs_src), .clear_p (prbs_clear_p),
    .inject_p (prbs_inject_p), .ok (prbs_ok), .err_cnt (prbs_err), .word_cnt (prbs_words)
  );

endmodule
