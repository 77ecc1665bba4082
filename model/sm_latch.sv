// A CML latch (data, edge or margin): it samples its input tcs after its clock's crossing and
// decides
//   1 when v > trip + sens/2,  0 when v < trip - sens/2,  at random (seeded) in between,
//   trip = offset + trim_lsb * s (+ resid once the CTLE is unmuted),
//   s = -trim[4:0] when trim[5] else +trim[4:0].
// The trim nulls offset + trim_lsb * s to a fraction of a step while the CTLE is muted; the latch
// keeps resid, the trip that the latch deck's transistors ended at after their trim, in the run.
// With its randomness off (eye scans) a sample inside the band is reported as undecided.
module sm_latch #(parameter int IDX = 0, parameter string NAME = "d0");
  import sagmar_par::*;
  import sagmar_rand::*;

  longint unsigned rng = 1;
  bit random_on = 1;

  function automatic void seed(int s);
    rng = seed_of(s, 100 + IDX);
  endfunction

  function automatic int signed_trim(logic [5:0] trim);
    return trim[5] ? -int'(trim[4:0]) : int'(trim[4:0]);
  endfunction

  function automatic real trip(logic [5:0] trim);
    return offset_mv[IDX] + trim_lsb_mv * real'(signed_trim(trim)) + (sm_lane.mute ? 0.0 : resid_mv[IDX]);
  endfunction

  function automatic real t_sample(real t_clock);
    return t_clock + ((IDX == 4) ? tcs_margin_ps : tcs_data_ps);
  endfunction

  function automatic bit decide(real v, logic [5:0] trim);
    real d = v - trip(trim);
    if (d > 0.5 * sens_mv) return 1;
    if (d < -0.5 * sens_mv) return 0;
    return uniform(rng) < 0.5;
  endfunction

  // 1 when the sample is decided as `want` whatever the band does (eye scans).
  function automatic bit sure(real v, logic [5:0] trim, bit want);
    real d = v - trip(trim);
    return want ? (d > 0.5 * sens_mv) : (d < -0.5 * sens_mv);
  endfunction
endmodule
