The lane's logic (not built yet)
================================

The logic is synthesisable SystemVerilog in rtl/, one module a file, on one clock (the 125 MHz word
clock) with a synchronous register bus: regs, prbs7 (generator and checker on 128 bits),
margin_cnt, cdr_filter, train_seq and the top sagmar_ctrl. None of it is written yet; these are the
rules it is to keep, from the plan and from its reviews (doc/design_review.rst).

Interpolator lines (R7)
   cdr_filter drives registered thermometer and quadrant lines of all three interpolators, by the
   code map of the block interfaces (Interpolator code); no binary code reaches the analog path.

CDR (R1)
   Each word's 128 data and 128 edge bits give a signed, saturated sum of early/late votes into a
   proportional-plus-integral filter; the data code moves by at most 4 codes a word clock; the
   proportional path's latency is at most one word clock from a complete word in the cmosdes8
   registers to new interpolator lines. The edge code is the data code + 16.

Margin position (R4, S3)
   Margin code = data code + a signed 7-bit offset (-32..+32), applied on the same word-clock edge.
   A new offset is never applied in one jump: the logic walks the offset one code a word clock
   through every code between, and margin_cnt counts only after the offset has arrived and the
   pipeline's latency + 1 words have passed. margin_cnt picks the data bit to compare from the offset
   and the pipeline delay.

Dividers (S1, S2)
   The logic releases the dividers' preset (div2 rst) once, at offset 0, with every interpolator at
   its start code, so that the edge and margin trees start in a known phase against the data tree.

Training (R3, S4)
   Offset calibration of all five latches with the CTLE muted: binary search of 6 steps, and after
   each trim write the pipeline's latency + 1 words are discarded before an 8-word majority. An
   offset beyond the DAC's range reports failure, naming the latch. Then CDR lock from any phase.
   Then the margin bit map is aligned, after lock and at offset 0; training is reported complete only
   when the chosen map agrees (a window of words with no disagreement), else it times out with
   failure.
