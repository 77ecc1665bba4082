* latch bench on the drawn latch: the data latch's trim and trimmed trip point only (offset_trimmed_mv),
* on benches/latch_circuit.inc and benches/latch_search.inc (the margin path's trim runs beside it in
* the same transient, as the search needs mlast 0 at least; its trimmed trip is not printed)
* 1 pS from every net to ground (1 pA a volt): on the extracted latch, with the trim at code 0 the
* steering pair's emitters carry no current, and two of 32 operating points failed without it
* (slow_cold sample 4, fast_cold sample 2: timestep too small at xld.xqtp)
.option rshunt=1e12
.include benches/latch_circuit.inc

.control
let dlast = 1
let mlast = 0
let untrim = 0
.include benches/latch_search.inc
quit 0
.endc
.end
