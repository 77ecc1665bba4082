// Functions shared by the lane's logic: balanced population counts and the interpolator code map.
package sagmar_pkg;

  // Ones in 64 bits, summed as a balanced tree of adders (six levels).
  function automatic logic [6:0] pop64(input logic [63:0] v);
    logic [6:0] s [64];
    for (int i = 0; i < 64; i++) s[i] = {6'd0, v[i]};
    for (int w = 32; w >= 1; w = w / 2)
      for (int i = 0; i < w; i++) s[i] = s[2*i] + s[2*i+1];
    return s[0];
  endfunction

  // Ones in 128 bits, the same tree one level deeper.
  function automatic logic [7:0] pop128(input logic [127:0] v);
    return {1'b0, pop64(v[63:0])} + {1'b0, pop64(v[127:64])};
  endfunction

  // Interpolator code (0..63) to its lines, by the block interfaces (Interpolator code): with
  // q = code / 16 and t = code % 16, n = t for q = 0, 2 and 16 - t for q = 1, 3; therm[k] is high
  // for k < n; quad0 (bit 0) inverts the a side for q = 1, 2, quad1 (bit 1) the b side for q = 2, 3.
  // Returns {quad1, quad0, therm[15:0]}. Each line is a compare of t with a constant (R7: the
  // analog path gets lines, never a binary code).
  function automatic logic [17:0] pi_lines(input logic [5:0] code);
    logic [1:0]  q;
    logic [3:0]  t;
    logic [15:0] th;
    q = code[5:4];
    t = code[3:0];
    for (int k = 0; k < 16; k++)
      th[k] = q[0] ? ({1'b0, t} + 5'(k) < 5'd16) : (t > 4'(k));
    return {q[1], q[1] ^ q[0], th};
  endfunction

endpackage
