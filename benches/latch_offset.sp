* latch bench, the offset row: trims and trip points of the data latch and the margin path
.include benches/latch_circuit.inc

.control
* tasks: the trims and trimmed trips of both paths
let dlast = 1
let mlast = 1
let untrim = 0
.include benches/latch_search.inc
quit 0
.endc
.end
