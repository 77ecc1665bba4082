// Training sequencer: the walk to the start code, offset calibration of the five latches, CDR
// lock, the margin path's skew, the margin bit map and the margin divider's phase check, with the
// margin divider's own preset; its timeouts and status (doc/logic.rst, Training). Nothing here
// presets a divider of the ck_d chain: the word clock runs from the chip reset's release on.
module train_seq (
  input  logic         clk,
  input  logic         rst_ni,
  input  logic [127:0] data_in,
  input  logic [127:0] edge_in,
  input  logic [63:0]  margin_in,
  output logic [63:0]  msamp,        // to margin_cnt: margin_in, or in calibration the latch counted
  output logic         cal,          // msamp carries a latch counted in calibration
  input  logic         start_p,
  input  logic         skip_cal,
  input  logic [3:0]   latency,
  input  logic [15:0]  to_lock,
  input  logic [15:0]  to_map,
  input  logic [7:0]   map_win,
  input  logic [3:0]   scan_words,
  input  logic [3:0]   map,          // the MAP register, its low 4 bits (unique in 120..135)
  input  logic         at_start,     // codes at the start code, offset and skew at 0
  input  logic         locked,
  input  logic         settled,      // margin position arrived and latency + 1 words since a change
  input  logic         res_valid,
  input  logic [6:0]   res_err,
  input  logic [3:0]   res_tag,      // the low 4 bits of the map res_err was taken with
  output logic         mdiv_rst,     // the margin divider's preset alone: high for MDIV_WORDS words
  output logic [6:0]   off_val,      // the margin offset training asks for (0 but in the phase check)
  output logic         mdiv_fail,    // the margin divider's phase check failed after MDIV_TRIES presets
  output logic [1:0]   mdiv_presets, // presets of the margin divider in this training
  output logic         preset,       // walk the codes to the start code (first training)
  output logic         mute,
  output logic         cdr_en,
  output logic         busy,
  output logic [4:0]   trim_we,
  output logic [4:0][5:0] trim_val,
  output logic         skew_we,
  output logic [6:0]   skew_val,
  output logic         map_we,
  output logic [7:0]   map_val,
  output logic [2:0]   stage,        // 0 idle, 1 start, 2 calibration, 3 lock, 4 skew, 5 map, 6 done, 7 margin divider
  output logic         done,
  output logic         fail,
  output logic [1:0]   cause,        // 1 offset beyond the trim range, 2 timeout, 3 no margin eye (stage 4 or 7)
  output logic [2:0]   fail_latch,   // 1 d0, 2 d1, 3 e0, 4 e1, 5 m
  output logic [4:0]   failmask,
  output logic [15:0]  train_words
);
  import sagmar_pkg::*;

  localparam logic [2:0] ST_IDLE = 3'd0, ST_START = 3'd1, ST_CAL = 3'd2, ST_LOCK = 3'd3,
                         ST_SKEW = 3'd4, ST_MAP = 3'd5, ST_DONE = 3'd6, ST_MDIV = 3'd7;
  localparam logic [1:0] C_RANGE = 2'd1, C_TIMEOUT = 2'd2, C_NOEYE = 2'd3;
  // The margin divider's phase check (the architecture, Reset and start-up): after the map, the
  // margin latch at offsets -8 and +8 codes must read no error, and at -32 and +32 (one UI away,
  // the neighbouring bits' centres: one of them lies across margin code = data code, where a late
  // margin divider's cut is, whatever the skew); else the margin divider alone is preset
  // (MDIV_WORDS words, with the margin clock back on the data clock) and the skew and map found
  // again, at most MDIV_TRIES times.
  function automatic logic [6:0] chk_off(input logic [1:0] i);
    case (i)
      2'd0:    return 7'h60;     // -32
      2'd1:    return 7'h78;     // -8
      2'd2:    return 7'd8;      // +8
      default: return 7'd32;     // +32
    endcase
  endfunction
  localparam logic [1:0] MDIV_TRIES = 2'd3;
  localparam logic [4:0] MDIV_WORDS = 5'd4;

  typedef enum logic [4:0] {
    S_IDLE, S_START_WALK, S_START_WAIT, S_CAL_WAIT, S_CAL_ACC, S_CAL_DEC, S_UNMUTE, S_LOCK,
    S_M_WAIT, S_M_SRCH, S_M_CONF, S_SKW_PT, S_SKW_END, S_CHK, S_MD_ZERO, S_MD_HOLD, S_MD_FILL
  } state_t;
  state_t st;

  // Calibration counts one latch at a time on margin_cnt's count (R3): the samples of latch cl in
  // this word go out on msamp (d0, d1 from data_in's even and odd places, e0, e1 from edge_in's, m
  // from margin_in, which msamp carries outside calibration), with cal high; margin_cnt registers
  // them and counts their ones, which come back on res_err two word clocks later.
  logic [5:0]  cn;             // calibration: words sent (0..39) and counts taken (from 2 on)
  logic [2:0]  cl, cl_acc;     // the latch sent, and the latch whose count is in
  logic        cal_last;       // the count in is its latch's eighth
  assign cal      = (st == S_CAL_ACC) && (cn < 6'd40);
  assign cl       = cal ? cn[5:3] : 3'd4;
  assign cl_acc   = 3'((cn - 6'd2) >> 3);
  assign cal_last = (3'(cn - 6'd2) == 3'd7);
  always_comb
    for (int k = 0; k < 64; k++)
      case (cl)
        3'd0:    msamp[k] = data_in[2*k];
        3'd1:    msamp[k] = data_in[2*k+1];
        3'd2:    msamp[k] = edge_in[2*k];
        3'd3:    msamp[k] = edge_in[2*k+1];
        default: msamp[k] = margin_in[k];
      endcase

  // signed trim code s = u - 32 in sign-magnitude; u = 0 (s = -32) is out of range and clamps
  function automatic logic [5:0] sm(input logic [5:0] u);
    if (u[5])          return {1'b0, u[4:0]};
    else if (u == 6'd0) return {1'b1, 5'd31};
    else               return {1'b1, 5'(6'd32 - u)};
  endfunction

  logic [4:0][5:0] u;          // SAR codes, offset binary
  logic [4:0]  maj;            // each latch's majority at the code on trial: 1
  logic [4:0]  lvl;            // each latch read mostly one level there (7/8 of its samples or more)
  logic [2:0]  bitpos;
  logic [4:0]  wcnt;           // words to wait, at most LATENCY + 10
  logic [15:0] tmo;
  logic [1:0]  hold;           // words to ignore results after a write of the skew or map
  logic        final_map;      // the map search after the skew (S4), not the one before it
  logic [4:0]  cand;           // index into the search order of the next candidate to try
  logic [3:0]  want;           // index of the candidate whose result comes next
  logic [3:0]  best_k;         // the search index of the best map so far
  logic [6:0]  best_e;
  logic [7:0]  conf;
  logic signed [6:0] pt, best_c;   // the scan's point; the centre of the widest error-free run so far
  logic [6:0]  run_len, best_len;
  logic [10:0] acc;            // disagreements of a scan point or check point; in calibration the ones of latch cl_acc (8 words, 512 samples)
  logic [3:0]  nscan;
  logic        started;        // the first training has walked the codes to the start code
  logic [1:0]  chk_i;          // the check's point
  logic        chk_bad;        // an error seen at an earlier point

  // the majority and the level of latch cl once its eighth word is in
  logic [9:0] ones_n;
  assign ones_n = acc[9:0] + {3'd0, res_err};   // acc holds the ones of latch cl_acc in calibration

  // the trims written: the SAR codes, written the edge after they change (trim_we)
  always_comb for (int l = 0; l < 5; l++) trim_val[l] = sm(u[l]);

  // decision of the SAR step at bitpos, and the next codes. T6: a search that ends at an end code
  // (u = 63, trim +31; or u = 0, written as trim -31, the code tried last) fails the latch only if
  // the latch still read mostly one level at that code; one within a step of its trip reads both.
  logic [4:0][5:0] u_dec;
  logic [4:0]      u_bad;
  always_comb
    for (int l = 0; l < 5; l++) begin
      // majority 0: the trip point lies above 0, clear the bit on trial (lower s)
      u_dec[l] = maj[l] ? u[l] : u[l] & ~(6'd1 << bitpos);
      u_bad[l] = ((u_dec[l] == 6'd0) || (u_dec[l] == 6'd63)) && lvl[l];
    end

  logic [2:0] first_bad;
  always_comb begin
    first_bad = 3'd0;
    for (int l = 4; l >= 0; l--) if (u_bad[l]) first_bad = 3'(l + 1);
  end

  // the i-th candidate of the search: 128, 127, 129, 126, 130, ..., 120, 135 (margin_cnt's range)
  function automatic logic [7:0] b_of(input logic [3:0] i);
    return i[0] ? 8'd127 - {5'd0, i[3:1]} : 8'd128 + {5'd0, i[3:1]};
  endfunction

  logic [3:0] b_want;   // the low 4 bits of the map whose result comes next
  assign b_want = 4'(b_of(want));
  logic [3:0] k_n;      // index of the best map so far, with the result now in
  logic [6:0] e_n;
  assign k_n = (res_err < best_e) ? want : best_k;
  assign e_n = (res_err < best_e) ? res_err : best_e;

  logic [10:0] acc_n;
  assign acc_n = acc + {4'd0, res_err};
  logic take;      // a clean result of the map in use
  assign take = (hold == 2'd0) && settled && res_valid && (res_tag == map);

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      st <= S_IDLE;
      mdiv_rst <= 1'b0; off_val <= '0; mdiv_fail <= 1'b0; mdiv_presets <= '0;
      started <= 1'b0; chk_i <= '0; chk_bad <= 1'b0; preset <= 1'b0; mute <= 1'b0; cdr_en <= 1'b0; busy <= 1'b0;
      trim_we <= '0; skew_we <= 1'b0; skew_val <= '0; map_we <= 1'b0; map_val <= '0;
      stage <= ST_IDLE; done <= 1'b0; fail <= 1'b0; cause <= '0; fail_latch <= '0; failmask <= '0;
      train_words <= '0;
      u <= '0; maj <= '0; lvl <= '0; cn <= '0; bitpos <= '0; wcnt <= '0; tmo <= '0; hold <= '0;
      final_map <= 1'b0; cand <= '0; want <= '0; best_k <= '0; best_e <= '0; conf <= '0;
      pt <= '0; best_c <= '0; run_len <= '0; best_len <= '0; acc <= '0;
      nscan <= '0;
    end else begin
      trim_we <= '0;
      skew_we <= 1'b0;
      map_we  <= 1'b0;
      if (hold != 2'd0) hold <= hold - 2'd1;
      if (busy && train_words != 16'hFFFF) train_words <= train_words + 16'd1;

      case (st)
        S_IDLE: if (start_p) begin
          busy <= 1'b1; done <= 1'b0; fail <= 1'b0; cause <= '0; fail_latch <= '0;
          train_words <= '0; mdiv_fail <= 1'b0; mdiv_presets <= '0; off_val <= '0;
          if (!started) begin
            // the first training walks the codes to the start code, offset and skew at 0
            st <= S_START_WALK; stage <= ST_START; preset <= 1'b1; started <= 1'b1;
          end else if (!skip_cal) begin
            st <= S_CAL_WAIT; stage <= ST_CAL; cdr_en <= 1'b0; mute <= 1'b1;
            for (int l = 0; l < 5; l++) u[l] <= 6'd32;
            trim_we <= '1; bitpos <= 3'd5; failmask <= '0;
            wcnt <= {1'b0, latency} + 5'd10;   // R3, plus the mute's two registers and the CTLE
          end else begin
            st <= S_UNMUTE; stage <= ST_LOCK; mute <= 1'b0; tmo <= '0;
            wcnt <= {1'b0, latency} + 5'd8;
          end
        end

        S_START_WALK: if (at_start) begin
          preset <= 1'b0;
          st <= S_START_WAIT; wcnt <= {1'b0, latency} + 5'd8;   // words of the start code fill the pipeline
        end

        S_START_WAIT:
          if (wcnt != 5'd0) wcnt <= wcnt - 5'd1;
          else if (!skip_cal) begin
            st <= S_CAL_WAIT; stage <= ST_CAL; cdr_en <= 1'b0; mute <= 1'b1;
            for (int l = 0; l < 5; l++) u[l] <= 6'd32;
            trim_we <= '1; bitpos <= 3'd5; failmask <= '0;
            wcnt <= {1'b0, latency} + 5'd10;
          end else begin
            st <= S_UNMUTE; stage <= ST_LOCK; tmo <= '0;
            wcnt <= {1'b0, latency} + 5'd8;
          end

        // R3: after each trim write the words of the old trim are discarded (latency + 1 words
        // from the trim register's edge, and one more), then an 8-word majority of each latch
        S_CAL_WAIT:
          if (wcnt != 5'd0) wcnt <= wcnt - 5'd1;
          else begin st <= S_CAL_ACC; acc <= '0; cn <= '0; end

        // 8 words of each latch in turn, d0 to m; each count comes in two words after its word
        S_CAL_ACC: begin
          cn <= cn + 6'd1;
          if (cn >= 6'd2) begin
            if (cal_last) begin
              acc <= '0;
              maj[cl_acc] <= ones_n >= 10'd256;
              lvl[cl_acc] <= (ones_n >= 10'd448) || (ones_n < 10'd64);
              if (cl_acc == 3'd4) st <= S_CAL_DEC;
            end else acc <= {1'b0, ones_n};
          end
        end

        // binary search of 6 steps on u = s + 32: keep bit bitpos where the latch still reads
        // mostly 1 (trip point below 0), then try the next bit down
        S_CAL_DEC:
          if (bitpos != 3'd0) begin
            for (int l = 0; l < 5; l++) u[l] <= u_dec[l] | (6'd1 << (bitpos - 3'd1));
            trim_we <= '1; bitpos <= bitpos - 3'd1;
            st <= S_CAL_WAIT; wcnt <= {1'b0, latency} + 5'd4;
          end else begin
            for (int l = 0; l < 5; l++) u[l] <= u_dec[l];
            trim_we <= '1;
            mute <= 1'b0;
            failmask <= u_bad;
            if (u_bad != 5'd0) begin
              // an offset beyond the trim range: failure naming the (first) latch
              st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_RANGE; fail_latch <= first_bad;
            end else begin
              st <= S_UNMUTE; stage <= ST_LOCK; tmo <= '0;
              wcnt <= {1'b0, latency} + 5'd8;
            end
          end

        S_UNMUTE: begin
          tmo <= tmo + 16'd1;
          if (wcnt != 5'd0) wcnt <= wcnt - 5'd1;
          else begin st <= S_LOCK; cdr_en <= 1'b1; end
        end

        // CDR lock from any phase, with a timeout
        S_LOCK:
          if (locked) begin
            st <= S_M_WAIT; stage <= ST_SKEW; final_map <= 1'b0;
            skew_we <= 1'b1; skew_val <= 7'd0; hold <= 2'd3;
          end else if (tmo >= to_lock) begin
            st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_TIMEOUT;
          end else tmo <= tmo + 16'd1;

        // map search: every candidate b = 120..135 for one word, from 128 outwards; the fewest
        // disagreements win, the one nearest 128 among equals
        S_M_WAIT:
          if (final_map && tmo >= to_map) begin
            st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_TIMEOUT;
          end else begin
            if (final_map) tmo <= tmo + 16'd1;
            if (hold == 2'd0 && settled) begin
              st <= S_M_SRCH; map_we <= 1'b1; map_val <= b_of(4'd0); cand <= 5'd1; want <= 4'd0;
              best_e <= 7'h7F; best_k <= 4'd0;
            end
          end

        S_M_SRCH:
          if (final_map && tmo >= to_map) begin
            st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_TIMEOUT;
          end else begin
            if (final_map) tmo <= tmo + 16'd1;
            if (!cand[4]) begin map_we <= 1'b1; map_val <= b_of(cand[3:0]); cand <= cand + 5'd1; end
            if (res_tag == b_want) begin
              if (!res_valid || !settled) begin
                st <= S_M_WAIT; hold <= 2'd3;            // the position moved: search again
              end else begin
                best_k <= k_n; best_e <= e_n;
                want <= want + 4'd1;
                if (want == 4'd15) begin
                  map_we <= 1'b1; map_val <= b_of(k_n); hold <= 2'd3;
                  if (final_map) begin
                    st <= S_M_CONF; conf <= '0;
                  end else begin
                    // L4: the margin latch's own phase scan at threshold 0, skew -32..+32
                    st <= S_SKW_PT; pt <= -7'sd32; skew_we <= 1'b1; skew_val <= 7'h60;
                    acc <= '0; nscan <= '0; run_len <= '0; best_len <= '0; best_c <= '0;
                  end
                end
              end
            end
          end

        S_SKW_PT: if (take) begin
          if (nscan + 4'd1 >= scan_words) begin
            if (acc_n == 11'd0) begin
              // the run ending here starts at pt - run_len; its centre (the lower of two middles)
              // is pt - ceil(run_len / 2)
              if (run_len + 7'd1 > best_len) begin
                best_len <= run_len + 7'd1;
                best_c   <= pt - $signed((run_len + 7'd1) >> 1);
              end
              run_len <= run_len + 7'd1;
            end else run_len <= '0;
            acc <= '0; nscan <= '0;
            if (pt == 7'sd32) st <= S_SKW_END;
            else begin
              pt <= pt + 7'sd1; skew_we <= 1'b1; skew_val <= 7'(pt + 7'sd1); hold <= 2'd3;
            end
          end else begin
            acc <= acc_n; nscan <= nscan + 4'd1;
          end
        end

        // the eye centre: the middle of the widest run of points with no disagreement
        S_SKW_END:
          if (best_len == 7'd0) begin
            st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_NOEYE;
          end else begin
            skew_we <= 1'b1; skew_val <= best_c;
            // S4: the map again, after lock, at offset 0 with the skew in place
            st <= S_M_WAIT; stage <= ST_MAP; final_map <= 1'b1; tmo <= '0; hold <= 2'd3;
          end

        // S4: complete only when the chosen map agrees over map_win words
        S_M_CONF:
          if (tmo >= to_map) begin
            st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_TIMEOUT;
          end else begin
            tmo <= tmo + 16'd1;
            if (take) begin
              if (res_err != 7'd0) begin
                st <= S_M_WAIT; hold <= 2'd3;
              end else if (conf + 8'd1 >= map_win) begin
                // the map holds: the margin divider's phase check, from offset -32 up
                st <= S_CHK; stage <= ST_MDIV; tmo <= '0; off_val <= chk_off(2'd0); hold <= 2'd3;
                chk_i <= 2'd0; chk_bad <= 1'b0; acc <= '0; nscan <= '0;
              end else conf <= conf + 8'd1;
            end
          end

        // the margin divider's phase: SCAN_WORDS clean words at offsets -32, -8, +8, +32, no error.
        // A margin divider a period late hands the margin tree's second stage bits on their
        // transitions, which move with the margin clock: on one side of margin code = data code
        // the map reads the bits 2 UI away.
        S_CHK:
          if (tmo >= to_map) begin
            st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_TIMEOUT; off_val <= '0;
          end else begin
            tmo <= tmo + 16'd1;
            if (take) begin
              if (nscan + 4'd1 >= scan_words) begin
                acc <= '0; nscan <= '0;
                if (chk_i != 2'd3) begin
                  chk_i <= chk_i + 2'd1; chk_bad <= chk_bad | (acc_n != 11'd0);
                  off_val <= chk_off(chk_i + 2'd1); hold <= 2'd3;
                end else begin
                  off_val <= '0;
                  if (!chk_bad && acc_n == 11'd0) begin
                    st <= S_IDLE; busy <= 1'b0; done <= 1'b1; stage <= ST_DONE;
                  end else if (mdiv_presets == MDIV_TRIES) begin
                    st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_NOEYE; mdiv_fail <= 1'b1;
                  end else begin
                    // the margin clock back on the data clock (offset and skew 0), as at the
                    // chip's start, then the margin divider's preset alone
                    st <= S_MD_ZERO; mdiv_presets <= mdiv_presets + 2'd1;
                    skew_we <= 1'b1; skew_val <= 7'd0; hold <= 2'd3;
                  end
                end
              end else begin
                acc <= acc_n; nscan <= nscan + 4'd1;
              end
            end
          end

        S_MD_ZERO: if (hold == 2'd0 && settled) begin
          st <= S_MD_HOLD; mdiv_rst <= 1'b1; wcnt <= MDIV_WORDS - 5'd1;
        end

        S_MD_HOLD:
          if (wcnt != 5'd0) wcnt <= wcnt - 5'd1;
          else begin
            mdiv_rst <= 1'b0;
            st <= S_MD_FILL; wcnt <= {1'b0, latency} + 5'd8;   // the margin tree fills
          end

        // then the skew and the map again, as after lock
        S_MD_FILL:
          if (wcnt != 5'd0) wcnt <= wcnt - 5'd1;
          else begin
            st <= S_M_WAIT; stage <= ST_SKEW; final_map <= 1'b0; hold <= 2'd3;
          end

        default: st <= S_IDLE;
      endcase
    end
  end

endmodule
