* bias line power-up

* supplies, reference
vcc vcc 0 PWL(0 0 1n {vdd})
vmb vcc vcc_b 0
iref vcc iref PWL(0 0 1n 100u)
xbias iref vbn vcc_b 0 bias

* tail load
* 1,200 tail units, ~100 pF of gates, each drain near 0.6 v
XMl dl vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1200
XRl vcc dl 0 rppd w=0.5u l=36.5u m=1200
* the vbn spine to the blocks, ~2 mm of Metal2 beyond the block's own estimate
XCw vbn 0 cparasitic c=200f

.tran 0.2n 3u 0 1n
.control
run
meas tran vbn_end find v(vbn) at=3u
let err = abs(v(vbn) - vbn_end)
meas tran t2 when err=2m fall=last
meas tran t02 when err=0.2m fall=last
meas tran vbn_29 find v(vbn) at=2.9u
meas tran vbn_1u find v(vbn) at=1u
meas tran ib find i(vmb) at=3u
meas tran il find i(vcc) at=3u
let vbn_mv = vbn_end*1e3
let moved_mv = abs(vbn_end-vbn_29)*1e3
let off1u_mv = abs(vbn_end-vbn_1u)*1e3
let s2_ns = t2*1e9
let s02_ns = t02*1e9
let ibias_ma = ib*1e3
let iload_ma = (-il-ib)*1e3
echo "vbn_mv = $&vbn_mv"
echo "vbn_moved_last_100ns_mv = $&moved_mv"
echo "settle_2mv_ns = $&s2_ns"
echo "settle_0p2mv_ns = $&s02_ns"
echo "vbn_off_at_1us_mv = $&off1u_mv"
echo "bias_ma = $&ibias_ma"
echo "tail_load_ma = $&iload_ma"
.endc
.end
