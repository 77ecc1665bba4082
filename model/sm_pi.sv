// A phase interpolator by its code-to-phase table. The code is recovered from the logic's lines
// (block interfaces, Interpolator code): with n thermometer cells on the b side,
//   quad 00: c = n,  01: c = 32 - n,  11: c = 32 + n,  10: c = 64 - n   (mod 64),
// and its clock crosses at phase(c) + 125 ps * (periods the code has wrapped), the table extended by
// whole periods, so a code that steps across 63 -> 0 moves the clock on without a jump.
// Assertions on the lines at every word clock: thermometer form, the code map's own form, at most
// 4 codes of change, and a quadrant line changes only on the side that carries zero weight.
module sm_pi #(parameter string NAME = "data");
  import sagmar_par::*;

  int  code = 0;           // the code in force
  real turns = 0.0;        // whole periods the code has wrapped (signed)
  int  faults = 0;         // assertion failures on the lines
  int  steps_max = 0;      // largest code change seen in one word clock
  logic [15:0] therm_last = '0;
  logic [1:0]  quad_last = '0;
  bit  seen = 0;

  function automatic real crossing(int c);
    case (NAME)
      "data":   return pi_data[c];
      "edge":   return pi_edge[c];
      default:  return pi_margin[c];
    endcase
  endfunction

  function automatic int ones(logic [15:0] t);
    int n = 0;
    for (int i = 0; i < 16; i++) n += t[i];
    return n;
  endfunction

  function automatic int decode(logic [15:0] therm, logic [1:0] quad);
    int n = ones(therm);
    case (quad)
      2'b00: return n % 64;
      2'b01: return 32 - n;
      2'b11: return 32 + n;
      default: return (64 - n) % 64;
    endcase
  endfunction

  // The lines the code map gives for code c (quad[0] = quad0, quad[1] = quad1).
  function automatic void lines_of(int c, output logic [15:0] therm, output logic [1:0] quad);
    int q = c / 16, t = c % 16;
    int n = (q == 0 || q == 2) ? t : 16 - t;
    therm = 16'((32'h1 << n) - 1);
    quad = {1'(q == 2 || q == 3), 1'(q == 1 || q == 2)};
  endfunction

  // Weight of the a and b sides (cells) for a set of lines.
  function automatic int weight_a(logic [15:0] therm);
    return 16 - ones(therm);
  endfunction

  function automatic void fault(longint word, string what);
    faults++;
    if (faults <= 20) $display("model: assertion: pi_%s at word %0d: %s", NAME, word, what);
  endfunction

  // The crossing of the clock at code c with `turns` wraps, ps within the lane's time base
  // modulo whole periods.
  function automatic real phase();
    return crossing(code) + 125.0 * turns;
  endfunction

  // New lines at a word clock: checks them and moves the code the short way round.
  function automatic void update(longint word, logic [15:0] therm, logic [1:0] quad);
    int c, d;
    logic [15:0] t_map;
    logic [1:0] q_map;
    int n = ones(therm);
    if (therm !== 16'((32'h1 << n) - 1) || ^therm === 1'bx || ^quad === 1'bx) begin
      fault(word, $sformatf("thermometer lines %016b not in thermometer form", therm));
      return;
    end
    c = decode(therm, quad);
    lines_of(c, t_map, q_map);
    if (t_map !== therm || q_map !== quad)
      fault(word, $sformatf("lines %016b quad %02b are off the code map (code %0d)", therm, quad, c));
    if (seen) begin
      d = c - code;
      if (d > 32) d -= 64;
      if (d < -32) d += 64;
      if (d > 4 || d < -4)
        fault(word, $sformatf("code moved %0d -> %0d (%0d codes) in one word clock", code, c, d));
      if (d > steps_max) steps_max = d;
      if (-d > steps_max) steps_max = -d;
      if (quad[0] !== quad_last[0] && weight_a(therm) != 0 && weight_a(therm_last) != 0)
        fault(word, $sformatf("quad0 changed with the a side carrying weight (code %0d -> %0d)", code, c));
      if (quad[1] !== quad_last[1] && n != 0 && ones(therm_last) != 0)
        fault(word, $sformatf("quad1 changed with the b side carrying weight (code %0d -> %0d)", code, c));
      if (code + d >= 64) turns += 1.0;
      if (code + d < 0) turns -= 1.0;
      code = c;
    end else begin
      code = c;
      seen = 1;
    end
    therm_last = therm;
    quad_last = quad;
  endfunction

  // Start: the code of the lines, the table as it is, no wraps.
  function automatic void restart(logic [15:0] therm, logic [1:0] quad);
    code = decode(therm, quad);
    turns = 0.0;
    seen = 1;
    therm_last = therm;
    quad_last = quad;
  endfunction
endmodule
