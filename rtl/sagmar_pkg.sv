// Functions shared by the lane's logic: population counts and the interpolator code map.
package sagmar_pkg;

  // Ones in the low n bits of v (n <= 128), by full and half adders on columns of equal weight:
  // each column is a queue, an adder takes its three (or last two) oldest bits, puts the sum at the
  // column's end and the carry at the next column's end, until one bit is left (a carry-save tree,
  // about n adders, against twice that for a balanced tree of adders). The loops run on constants.
  function automatic logic [7:0] popc(input logic [127:0] v, input int n);
    logic q [8][256];
    int   hd [8], tl [8];
    logic [7:0] r;
    for (int w = 0; w < 8; w++) begin hd[w] = 0; tl[w] = 0; end
    for (int i = 0; i < n; i++) begin q[0][tl[0]] = v[i]; tl[0]++; end
    for (int w = 0; w < 8; w++) begin
      while (tl[w] - hd[w] >= 3) begin
        logic a, b, c;
        a = q[w][hd[w]]; b = q[w][hd[w]+1]; c = q[w][hd[w]+2]; hd[w] += 3;
        q[w][tl[w]] = a ^ b ^ c; tl[w]++;
        if (w < 7) begin q[w+1][tl[w+1]] = (a & b) | (c & (a ^ b)); tl[w+1]++; end
      end
      if (tl[w] - hd[w] == 2) begin
        logic a, b;
        a = q[w][hd[w]]; b = q[w][hd[w]+1]; hd[w] += 2;
        q[w][tl[w]] = a ^ b; tl[w]++;
        if (w < 7) begin q[w+1][tl[w+1]] = a & b; tl[w+1]++; end
      end
      r[w] = (tl[w] - hd[w] == 1) ? q[w][hd[w]] : 1'b0;
    end
    return r;
  endfunction

  function automatic logic [4:0] pop16(input logic [15:0] v);
    return 5'(popc({112'd0, v}, 16));
  endfunction

  function automatic logic [5:0] pop32(input logic [31:0] v);
    return 6'(popc({96'd0, v}, 32));
  endfunction

  function automatic logic [6:0] pop64(input logic [63:0] v);
    return 7'(popc({64'd0, v}, 64));
  endfunction

  function automatic logic [7:0] pop128(input logic [127:0] v);
    return popc(v, 128);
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
