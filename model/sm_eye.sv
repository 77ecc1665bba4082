// The deterministic eye seen by a latch (no RJ; the sensitivity band counts as closed): over every
// bit k of the transmitter's pattern, repeated at the nominal UI, the sample tau after bit k's
// launch is surely right when
//   a_k = +1:  level + sum_j a_j pulse(tau + (k - j) ui) > trip + sens/2
//   a_k = -1:  ...                                       < trip - sens/2
// The eye is the widest run of such tau (0.25 ps steps within a UI of the pulse's peak).
module sm_eye;
  import sagmar_par::*;

  function automatic bit open_at(real tau, real trip, int b);
    int n = sm_lane.u_tx.pattern.size();
    int j_lo = int'($ceil((tau - pulse_t0_ps - pulse_dt_ps * real'(pulse_n - 1)) / ui_ps));
    int j_hi = int'($floor((tau - pulse_t0_ps) / ui_ps));
    for (int k = 0; k < n; k++) begin
      real v = level[b];
      bit  one = sm_lane.u_tx.bit_at(k);
      // bit k - d launched d ui earlier: it contributes pulse(tau + d ui)
      for (int d = -j_hi; d <= -j_lo; d++)
        v += sm_lane.u_tx.symbol(k - d) * pulse_at(b, tau + real'(d) * ui_ps);
      if (one ? !(v > trip + 0.5 * sens_mv) : !(v < trip - 0.5 * sens_mv)) return 0;
    end
    return 1;
  endfunction

  // The eye lies within a UI of the pulse's peak: the scan runs over t_peak +- 1 UI.
  function automatic void at_latch(real trip, int b, output real width, output real centre);
    real step = 0.25, t_peak = pulse_t0_ps, t_end;
    real run_start = 0.0, best_start = 0.0, best_len = 0.0;
    bit  in_run = 0;
    for (int i = 1; i < pulse_n; i++)
      if (pulse[b][i] > pulse_at(b, t_peak)) t_peak = pulse_t0_ps + pulse_dt_ps * real'(i);
    t_end = t_peak + ui_ps;
    for (real tau = t_peak - ui_ps; tau <= t_end; tau += step) begin
      if (open_at(tau, trip, b)) begin
        if (!in_run) begin in_run = 1; run_start = tau; end
        if (tau - run_start + step > best_len) begin best_len = tau - run_start + step; best_start = run_start; end
      end else in_run = 0;
    end
    width = best_len;
    centre = best_start + 0.5 * best_len - 0.5 * step;
  endfunction
endmodule
