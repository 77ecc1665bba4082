// Register block: the bus's registers, the training's writes into them, and the read mux
// (doc/logic.rst, Register map).
module regs (
  input  logic        clk,
  input  logic        rst_ni,
  // bus
  input  logic  [7:0] bus_addr,
  input  logic        bus_wr,
  input  logic        bus_rd,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  // training's writes (priority over the bus; bus writes to these are ignored while it runs)
  input  logic        train_busy,
  input  logic  [4:0] hw_trim_we,
  input  logic  [4:0][5:0] hw_trim,
  input  logic        hw_skew_we,
  input  logic  [6:0] hw_skew,
  input  logic        hw_map_we,
  input  logic  [7:0] hw_map,
  // read-only figures
  input  logic [15:0] st_status,
  input  logic  [4:0] st_failmask,
  input  logic  [5:0] st_code_d,
  input  logic  [5:0] st_code_m,
  input  logic [14:0] st_mpos,
  input  logic [15:0] st_freq,
  input  logic [15:0] st_train_words,
  input  logic  [1:0] st_mdiv_presets,
  input  logic  [1:0] st_mstat,
  input  logic [31:0] st_cnt_err,
  input  logic [31:0] st_cnt_bits,
  input  logic        st_prbs_ok,
  input  logic [31:0] st_prbs_err,
  input  logic [31:0] st_prbs_words,
  // controls
  output logic        start_p,       // CTRL[0] written 1: start training
  output logic        skip_cal,
  output logic        mute_force,
  output logic        cdr_freeze,
  output logic        cnt_start_p,   // CTRL[4] written 1: start a margin count window
  output logic  [2:0] boost,
  output logic  [6:0] moffset,
  output logic  [6:0] thresh,
  output logic  [3:0] latency,
  output logic  [5:0] code_start,
  output logic  [2:0] kp,
  output logic  [5:0] psat,
  output logic  [4:0] ki,
  output logic  [7:0] lock_win,
  output logic  [2:0] lock_tol,
  output logic [15:0] to_lock,
  output logic [15:0] to_map,
  output logic  [7:0] map_win,
  output logic  [4:0][5:0] trim,     // d0, d1, e0, e1, m: driven on the trim ports from these flops
  output logic  [6:0] skew,
  output logic  [7:0] map,
  output logic  [3:0] scan_words,
  output logic [15:0] cnt_words,
  output logic        prbs_en,
  output logic        prbs_src,
  output logic        prbs_clear_p,
  output logic        prbs_inject_p
);

  localparam logic [7:0] A_VERSION = 8'h00, A_CTRL = 8'h01, A_STATUS = 8'h02, A_FAILMASK = 8'h03,
    A_BOOST = 8'h04, A_MOFFSET = 8'h05, A_THRESH = 8'h06, A_LATENCY = 8'h07, A_CODE_START = 8'h08,
    A_KP = 8'h09, A_KI = 8'h0A, A_LOCK_WIN = 8'h0B, A_LOCK_TOL = 8'h0C, A_TO_LOCK = 8'h0D,
    A_TO_MAP = 8'h0E, A_MAP_WIN = 8'h0F, A_TRIM0 = 8'h10, A_SKEW = 8'h15, A_MAP = 8'h16,
    A_SCAN_WORDS = 8'h17, A_CODE_D = 8'h18, A_CODE_M = 8'h19, A_MPOS = 8'h1A, A_FREQ = 8'h1B,
    A_TRAIN_WORDS = 8'h1C, A_MDIV_PRESETS = 8'h1D, A_PSAT = 8'h1E, A_CNT_WORDS = 8'h20, A_MSTAT = 8'h21, A_CNT_ERR_LO = 8'h22,
    A_CNT_ERR_HI = 8'h23, A_CNT_BITS_LO = 8'h24, A_CNT_BITS_HI = 8'h25, A_PRBS_CTRL = 8'h28,
    A_PRBS_STAT = 8'h29, A_PRBS_ERR_LO = 8'h2A, A_PRBS_ERR_HI = 8'h2B, A_PRBS_WORDS_LO = 8'h2C,
    A_PRBS_WORDS_HI = 8'h2D;

  // A signed code written from the bus, clamped to -32..+32 (margin offset and skew, R4).
  function automatic logic [6:0] clamp32(input logic [6:0] v);
    if ($signed(v) > 7'sd32) return 7'd32;
    if ($signed(v) < -7'sd32) return 7'h60;  // -32
    return v;
  endfunction

  // A bit map written from the bus, clamped to margin_cnt's range 120..135.
  function automatic logic [7:0] clamp_map(input logic [7:0] v);
    if (v < 8'd120) return 8'd120;
    if (v > 8'd135) return 8'd135;
    return v;
  endfunction

  logic wr, wr_t;
  assign wr   = bus_wr;
  assign wr_t = bus_wr & ~train_busy;   // registers training also writes

  logic [15:0] hi_copy;   // high half of a 32-bit figure, copied when its low half is read

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      start_p       <= 1'b0;
      cnt_start_p   <= 1'b0;
      prbs_clear_p  <= 1'b0;
      prbs_inject_p <= 1'b0;
      skip_cal      <= 1'b0;
      mute_force    <= 1'b0;
      cdr_freeze    <= 1'b0;
      boost         <= 3'd3;
      moffset       <= 7'd0;
      thresh        <= 7'd0;
      latency       <= 4'd2;
      code_start    <= 6'd0;
      kp            <= 3'd0;
      psat          <= 6'd63;
      ki            <= 5'd1;
      lock_win      <= 8'd64;
      lock_tol      <= 3'd2;
      to_lock       <= 16'd2048;
      to_map        <= 16'd2048;
      map_win       <= 8'd64;
      trim          <= '0;
      skew          <= 7'd0;
      map           <= 8'd128;
      scan_words    <= 4'd4;
      cnt_words     <= 16'd256;
      prbs_en       <= 1'b0;
      prbs_src      <= 1'b0;
    end else begin
      // W1 bits are one-word pulses
      start_p       <= wr && bus_addr == A_CTRL && bus_wdata[0];
      cnt_start_p   <= wr && bus_addr == A_CTRL && bus_wdata[4];
      prbs_clear_p  <= wr && bus_addr == A_PRBS_CTRL && bus_wdata[2];
      prbs_inject_p <= wr && bus_addr == A_PRBS_CTRL && bus_wdata[3];
      if (wr) begin
        case (bus_addr)
          A_CTRL:       {cdr_freeze, mute_force, skip_cal} <= bus_wdata[3:1];
          A_BOOST:      boost      <= bus_wdata[2:0];
          A_MOFFSET:    moffset    <= clamp32(bus_wdata[6:0]);
          A_THRESH:     thresh     <= bus_wdata[6:0];
          A_LATENCY:    latency    <= bus_wdata[3:0];
          A_CODE_START: code_start <= bus_wdata[5:0];
          A_KP:         kp         <= bus_wdata[2:0];
          A_PSAT:       psat       <= bus_wdata[5:0];
          A_KI:         ki         <= bus_wdata[4:0];
          A_LOCK_WIN:   lock_win   <= (bus_wdata[7:0] == 8'd0) ? 8'd1 : bus_wdata[7:0];
          A_LOCK_TOL:   lock_tol   <= bus_wdata[2:0];
          A_TO_LOCK:    to_lock    <= bus_wdata;
          A_TO_MAP:     to_map     <= bus_wdata;
          A_MAP_WIN:    map_win    <= (bus_wdata[7:0] == 8'd0) ? 8'd1 : bus_wdata[7:0];
          A_SCAN_WORDS: scan_words <= (bus_wdata[3:0] == 4'd0) ? 4'd1 : bus_wdata[3:0];
          A_CNT_WORDS:  cnt_words  <= (bus_wdata == 16'd0) ? 16'd1 : bus_wdata;
          A_PRBS_CTRL:  {prbs_src, prbs_en} <= bus_wdata[1:0];
          default: ;
        endcase
      end
      for (int l = 0; l < 5; l++) begin
        if (hw_trim_we[l])                           trim[l] <= hw_trim[l];
        else if (wr_t && bus_addr == A_TRIM0 + 8'(l)) trim[l] <= bus_wdata[5:0];
      end
      if (hw_skew_we)                        skew <= clamp32(hw_skew);
      else if (wr_t && bus_addr == A_SKEW)   skew <= clamp32(bus_wdata[6:0]);
      if (hw_map_we)                         map  <= hw_map;
      else if (wr_t && bus_addr == A_MAP)    map  <= clamp_map(bus_wdata[7:0]);
    end
  end

  // read mux: bus_rdata holds the register read from the edge after bus_rd on
  logic [15:0] rd;
  always_comb begin
    rd = 16'd0;
    case (bus_addr)
      A_VERSION:       rd = 16'h0002;
      A_CTRL:          rd = {12'd0, cdr_freeze, mute_force, skip_cal, 1'b0};
      A_STATUS:        rd = st_status;
      A_FAILMASK:      rd = {11'd0, st_failmask};
      A_BOOST:         rd = {13'd0, boost};
      A_MOFFSET:       rd = {9'd0, moffset};
      A_THRESH:        rd = {9'd0, thresh};
      A_LATENCY:       rd = {12'd0, latency};
      A_CODE_START:    rd = {10'd0, code_start};
      A_KP:            rd = {13'd0, kp};
      A_PSAT:          rd = {10'd0, psat};
      A_KI:            rd = {11'd0, ki};
      A_LOCK_WIN:      rd = {8'd0, lock_win};
      A_LOCK_TOL:      rd = {13'd0, lock_tol};
      A_TO_LOCK:       rd = to_lock;
      A_TO_MAP:        rd = to_map;
      A_MAP_WIN:       rd = {8'd0, map_win};
      8'h10:           rd = {10'd0, trim[0]};
      8'h11:           rd = {10'd0, trim[1]};
      8'h12:           rd = {10'd0, trim[2]};
      8'h13:           rd = {10'd0, trim[3]};
      8'h14:           rd = {10'd0, trim[4]};
      A_SKEW:          rd = {9'd0, skew};
      A_MAP:           rd = {8'd0, map};
      A_SCAN_WORDS:    rd = {12'd0, scan_words};
      A_CODE_D:        rd = {10'd0, st_code_d};
      A_CODE_M:        rd = {10'd0, st_code_m};
      A_MPOS:          rd = {1'b0, st_mpos};
      A_FREQ:          rd = st_freq;
      A_TRAIN_WORDS:   rd = st_train_words;
      A_MDIV_PRESETS:  rd = {14'd0, st_mdiv_presets};
      A_CNT_WORDS:     rd = cnt_words;
      A_MSTAT:         rd = {14'd0, st_mstat};
      A_CNT_ERR_LO:    rd = st_cnt_err[15:0];
      A_CNT_ERR_HI:    rd = hi_copy;
      A_CNT_BITS_LO:   rd = st_cnt_bits[15:0];
      A_CNT_BITS_HI:   rd = hi_copy;
      A_PRBS_CTRL:     rd = {14'd0, prbs_src, prbs_en};
      A_PRBS_STAT:     rd = {15'd0, st_prbs_ok};
      A_PRBS_ERR_LO:   rd = st_prbs_err[15:0];
      A_PRBS_ERR_HI:   rd = hi_copy;
      A_PRBS_WORDS_LO: rd = st_prbs_words[15:0];
      A_PRBS_WORDS_HI: rd = hi_copy;
      default:         rd = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      bus_rdata <= 16'd0;
      hi_copy   <= 16'd0;
    end else if (bus_rd) begin
      bus_rdata <= rd;
      case (bus_addr)
        A_CNT_ERR_LO:    hi_copy <= st_cnt_err[31:16];
        A_CNT_BITS_LO:   hi_copy <= st_cnt_bits[31:16];
        A_PRBS_ERR_LO:   hi_copy <= st_prbs_err[31:16];
        A_PRBS_WORDS_LO: hi_copy <= st_prbs_words[31:16];
        default: ;
      endcase
    end
  end

endmodule
