* latch bench on the drawn latch: the data latch's trim and trimmed trip point only (offset_trimmed_mv),
* on benches/latch_circuit.inc and benches/latch_search.inc (the margin path's trim runs beside it in
* the same transient, as the search needs mlast 0 at least; its trimmed trip is not printed)
.include benches/latch_circuit.inc

.control
let dlast = 1
let mlast = 0
let untrim = 0
.include benches/latch_search.inc
quit 0
.endc
.end
