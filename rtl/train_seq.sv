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
  input  logic         start_p,
  input  logic         skip_cal,
  input  logic [3:0]   latency,
  input  logic [15:0]  to_lock,
  input  logic [15:0]  to_map,
  input  logic [7:0]   map_win,
  input  logic [3:0]   scan_words,
  input  logic [7:0]   map,          // the MAP register
  input  logic         at_start,     // codes at the start code, offset and skew at 0
  input  logic         locked,
  input  logic         settled,      // margin position arrived and latency + 1 words since a change
  input  logic         res_valid,
  input  logic [6:0]   res_err,
  input  logic [7:0]   res_tag,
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
  localparam logic [15:0] MDIV_WORDS = 16'd4;

  typedef enum logic [4:0] {
    S_IDLE, S_START_WALK, S_START_WAIT, S_CAL_WAIT, S_CAL_ACC, S_CAL_DEC, S_UNMUTE, S_LOCK,
    S_M_WAIT, S_M_SRCH, S_M_CONF, S_SKW_PT, S_SKW_END, S_CHK, S_MD_ZERO, S_MD_HOLD, S_MD_FILL
  } state_t;
  state_t st;

  // ones of each latch in the word before (registered): d0, d1 from data_in's even and odd
  // places, e0, e1 from edge_in's, m from margin_in
  logic [63:0] d_even, d_odd, e_even, e_odd;
  always_comb
    for (int k = 0; k < 64; k++) begin
      d_even[k] = data_in[2*k];  d_odd[k] = data_in[2*k+1];
      e_even[k] = edge_in[2*k];  e_odd[k] = edge_in[2*k+1];
    end
  logic [4:0][6:0] pc;
  always_ff @(posedge clk or negedge rst_ni)
    if (!rst_ni) pc <= '0;
    else         pc <= {pop64(margin_in), pop64(e_odd), pop64(e_even), pop64(d_odd), pop64(d_even)};

  // signed trim code s = u - 32 in sign-magnitude; u = 0 (s = -32) is out of range and clamps
  function automatic logic [5:0] sm(input logic [5:0] u);
    if (u[5])          return {1'b0, u[4:0]};
    else if (u == 6'd0) return {1'b1, 5'd31};
    else               return {1'b1, 5'(6'd32 - u)};
  endfunction

  logic [4:0][5:0] u;          // SAR codes, offset binary
  logic [4:0][9:0] ones;       // ones in the 8-word majority (512 samples a latch)
  logic [2:0]  bitpos;
  logic [3:0]  nacc;
  logic [15:0] wcnt, tmo;
  logic [1:0]  hold;           // words to ignore results after a write of the skew or map
  logic        final_map;      // the map search after the skew (S4), not the one before it
  logic [8:0]  cand;           // index into the search order of the next candidate to try
  logic [7:0]  want;           // index of the candidate whose result comes next
  logic [7:0]  best_k;
  logic [6:0]  best_e;
  logic [7:0]  conf;
  logic signed [6:0] pt, run_start, best_start;
  logic [6:0]  run_len, best_len;
  logic [10:0] acc;
  logic [3:0]  nscan;
  logic        started;        // the first training has walked the codes to the start code
  logic [1:0]  chk_i;          // the check's point
  logic        chk_bad;        // an error seen at an earlier point

  // decision of the SAR step at bitpos, and the next codes
  logic [4:0][5:0] u_dec;
  logic [4:0]      u_bad;
  always_comb
    for (int l = 0; l < 5; l++) begin
      // majority 0: the trip point lies above 0, clear the bit on trial (lower s)
      u_dec[l] = (ones[l] < 10'd256) ? u[l] & ~(6'd1 << bitpos) : u[l];
      u_bad[l] = (u_dec[l] == 6'd0) || (u_dec[l] == 6'd63);
    end

  logic [2:0] first_bad;
  always_comb begin
    first_bad = 3'd0;
    for (int l = 4; l >= 0; l--) if (u_bad[l]) first_bad = 3'(l + 1);
  end

  // the i-th candidate of the search: 128, 127, 129, 126, 130, ..., 0, 255
  function automatic logic [7:0] b_of(input logic [7:0] i);
    return i[0] ? 8'd127 - {1'b0, i[7:1]} : 8'd128 + {1'b0, i[7:1]};
  endfunction

  logic [7:0] k_n;      // best map so far, with the result now in
  logic [6:0] e_n;
  assign k_n = (res_err < best_e) ? b_of(want) : best_k;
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
      trim_we <= '0; trim_val <= '0; skew_we <= 1'b0; skew_val <= '0; map_we <= 1'b0; map_val <= '0;
      stage <= ST_IDLE; done <= 1'b0; fail <= 1'b0; cause <= '0; fail_latch <= '0; failmask <= '0;
      train_words <= '0;
      u <= '0; ones <= '0; bitpos <= '0; nacc <= '0; wcnt <= '0; tmo <= '0; hold <= '0;
      final_map <= 1'b0; cand <= '0; want <= '0; best_k <= '0; best_e <= '0; conf <= '0;
      pt <= '0; run_start <= '0; best_start <= '0; run_len <= '0; best_len <= '0; acc <= '0;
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
            for (int l = 0; l < 5; l++) begin u[l] <= 6'd32; trim_val[l] <= sm(6'd32); end
            trim_we <= '1; bitpos <= 3'd5; failmask <= '0;
            wcnt <= {12'd0, latency} + 16'd10;   // R3, plus the mute's two registers and the CTLE
          end else begin
            st <= S_UNMUTE; stage <= ST_LOCK; mute <= 1'b0; tmo <= '0;
            wcnt <= {12'd0, latency} + 16'd8;
          end
        end

        S_START_WALK: if (at_start) begin
          preset <= 1'b0;
          st <= S_START_WAIT; wcnt <= {12'd0, latency} + 16'd8;   // words of the start code fill the pipeline
        end

        S_START_WAIT:
          if (wcnt != 16'd0) wcnt <= wcnt - 16'd1;
          else if (!skip_cal) begin
            st <= S_CAL_WAIT; stage <= ST_CAL; cdr_en <= 1'b0; mute <= 1'b1;
            for (int l = 0; l < 5; l++) begin u[l] <= 6'd32; trim_val[l] <= sm(6'd32); end
            trim_we <= '1; bitpos <= 3'd5; failmask <= '0;
            wcnt <= {12'd0, latency} + 16'd10;
          end else begin
            st <= S_UNMUTE; stage <= ST_LOCK; tmo <= '0;
            wcnt <= {12'd0, latency} + 16'd8;
          end

        // R3: after each trim write the words of the old trim are discarded (latency + 1 words
        // from the trim register's edge, and one more), then an 8-word majority of each latch
        S_CAL_WAIT:
          if (wcnt != 16'd0) wcnt <= wcnt - 16'd1;
          else begin st <= S_CAL_ACC; ones <= '0; nacc <= '0; end

        S_CAL_ACC: begin
          for (int l = 0; l < 5; l++) ones[l] <= ones[l] + {3'd0, pc[l]};
          nacc <= nacc + 4'd1;
          if (nacc == 4'd7) st <= S_CAL_DEC;
        end

        // binary search of 6 steps on u = s + 32: keep bit bitpos where the latch still reads
        // mostly 1 (trip point below 0), then try the next bit down
        S_CAL_DEC:
          if (bitpos != 3'd0) begin
            for (int l = 0; l < 5; l++) begin
              u[l] <= u_dec[l] | (6'd1 << (bitpos - 3'd1));
              trim_val[l] <= sm(u_dec[l] | (6'd1 << (bitpos - 3'd1)));
            end
            trim_we <= '1; bitpos <= bitpos - 3'd1;
            st <= S_CAL_WAIT; wcnt <= {12'd0, latency} + 16'd4;
          end else begin
            for (int l = 0; l < 5; l++) begin u[l] <= u_dec[l]; trim_val[l] <= sm(u_dec[l]); end
            trim_we <= '1;
            mute <= 1'b0;
            failmask <= u_bad;
            if (u_bad != 5'd0) begin
              // an offset beyond the trim range: failure naming the (first) latch
              st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_RANGE; fail_latch <= first_bad;
            end else begin
              st <= S_UNMUTE; stage <= ST_LOCK; tmo <= '0;
              wcnt <= {12'd0, latency} + 16'd8;
            end
          end

        S_UNMUTE: begin
          tmo <= tmo + 16'd1;
          if (wcnt != 16'd0) wcnt <= wcnt - 16'd1;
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

        // map search: every candidate b = 0..255 for one word, from 128 outwards; the fewest
        // disagreements win, the one nearest 128 among equals (PRBS-7 repeats every 127 bits)
        S_M_WAIT:
          if (final_map && tmo >= to_map) begin
            st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_TIMEOUT;
          end else begin
            if (final_map) tmo <= tmo + 16'd1;
            if (hold == 2'd0 && settled) begin
              st <= S_M_SRCH; map_we <= 1'b1; map_val <= b_of(8'd0); cand <= 9'd1; want <= 8'd0;
              best_e <= 7'h7F; best_k <= 8'd128;
            end
          end

        S_M_SRCH:
          if (final_map && tmo >= to_map) begin
            st <= S_IDLE; busy <= 1'b0; fail <= 1'b1; cause <= C_TIMEOUT;
          end else begin
            if (final_map) tmo <= tmo + 16'd1;
            if (!cand[8]) begin map_we <= 1'b1; map_val <= b_of(cand[7:0]); cand <= cand + 9'd1; end
            if (res_tag == b_of(want)) begin
              if (!res_valid || !settled) begin
                st <= S_M_WAIT; hold <= 2'd3;            // the position moved: search again
              end else begin
                best_k <= k_n; best_e <= e_n;
                want <= want + 8'd1;
                if (want == 8'd255) begin
                  map_we <= 1'b1; map_val <= k_n; hold <= 2'd3;
                  if (final_map) begin
                    st <= S_M_CONF; conf <= '0;
                  end else begin
                    // L4: the margin latch's own phase scan at threshold 0, skew -32..+32
                    st <= S_SKW_PT; pt <= -7'sd32; skew_we <= 1'b1; skew_val <= 7'h60;
                    acc <= '0; nscan <= '0; run_len <= '0; best_len <= '0;
                    run_start <= '0; best_start <= '0;
                  end
                end
              end
            end
          end

        S_SKW_PT: if (take) begin
          if (nscan + 4'd1 >= scan_words) begin
            if (acc_n == 11'd0) begin
              if (run_len + 7'd1 > best_len) begin
                best_len <= run_len + 7'd1;
                best_start <= (run_len == 7'd0) ? pt : run_start;
              end
              if (run_len == 7'd0) run_start <= pt;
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
            skew_we <= 1'b1; skew_val <= 7'(best_start + $signed({1'b0, (best_len - 7'd1) >> 1}));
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
          st <= S_MD_HOLD; mdiv_rst <= 1'b1; wcnt <= MDIV_WORDS - 16'd1;
        end

        S_MD_HOLD:
          if (wcnt != 16'd0) wcnt <= wcnt - 16'd1;
          else begin
            mdiv_rst <= 1'b0;
            st <= S_MD_FILL; wcnt <= {12'd0, latency} + 16'd8;   // the margin tree fills
          end

        // then the skew and the map again, as after lock
        S_MD_FILL:
          if (wcnt != 16'd0) wcnt <= wcnt - 16'd1;
          else begin
            st <= S_M_WAIT; stage <= ST_SKEW; final_map <= 1'b0; hold <= 2'd3;
          end

        default: st <= S_IDLE;
      endcase
    end
  end

endmodule
