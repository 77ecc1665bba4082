* latch bench on the drawn latch: the data latch's trim and trimmed trip point only (offset_trimmed_mv),
* on the data path alone (benches/latch_data.inc: no mpre, margin latch or its demux12) and
* benches/latch_search.inc with no margin task
.include benches/latch_data.inc

.control
let dlast = 1
let mlast = -1
let untrim = 0
.include benches/latch_search.inc
quit 0
.endc
.end
