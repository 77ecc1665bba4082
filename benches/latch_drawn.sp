* latch bench on the drawn latch: the data latch's trim and trimmed trip point only (offset_trimmed_mv),
* on benches/latch_circuit.inc and benches/latch_search.inc (the margin path's trim runs beside it in
* the same transient, as the search needs mlast 0 at least; its trimmed trip is not printed)
* On the extracted latch, with the trim at code 0 the steering pair and its cascode carry no current
* and their nodes st and ut float: two of 32 operating points failed (slow_cold sample 4, fast_cold
* sample 2: timestep too small at xld.xqtp), and with 1 pS from every net to ground (1 pA a volt)
* alone two others (slow_cold 1 and 2); a start for st and ut (.nodeset) ran all 8 at slow_cold and at fast_cold
.option rshunt=1e12
.nodeset v(xld.st)=1.6 v(xld.ut)=0.6
.include benches/latch_circuit.inc

.control
let dlast = 1
let mlast = 0
let untrim = 0
.include benches/latch_search.inc
quit 0
.endc
.end
