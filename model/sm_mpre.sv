// The margin preamp: its threshold DAC moves the margin path's trip point by the measured table,
//   v_latch = v - thresh_mv(t),  t the signed code (thresh[6] = 1: negative).
// Its delay is in tcs_margin_ps (the margin path's clock-to-sampling delay).
module sm_mpre;
  import sagmar_par::*;

  function automatic int signed_code(logic [6:0] thresh);
    return thresh[6] ? -int'(thresh[5:0]) : int'(thresh[5:0]);
  endfunction

  function automatic real shift_mv(logic [6:0] thresh);
    return thresh_mv[signed_code(thresh) + 63];
  endfunction

  function automatic real out(real v, logic [6:0] thresh);
    return v - shift_mv(thresh);
  endfunction
endmodule
