// Seeded random numbers for the model: xorshift64* and Box-Muller (one generator a user).
package sagmar_rand;

  function automatic longint unsigned seed_of(int seed, int stream);
    longint unsigned s = 64'h9E3779B97F4A7C15 * longint'(seed + 1) ^ (64'hD1B54A32D192ED03 * longint'(stream + 1));
    return (s == 0) ? 64'h1 : s;
  endfunction

  function automatic longint unsigned next(ref longint unsigned s);
    s ^= s >> 12;
    s ^= s << 25;
    s ^= s >> 27;
    return s * 64'h2545F4914F6CDD1D;
  endfunction

  // Uniform in (0, 1).
  function automatic real uniform(ref longint unsigned s);
    longint unsigned r = next(s) >> 11;
    return (real'(r) + 0.5) / 9007199254740992.0;
  endfunction

  // Standard normal.
  function automatic real gauss(ref longint unsigned s);
    real u1 = uniform(s), u2 = uniform(s);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endpackage
