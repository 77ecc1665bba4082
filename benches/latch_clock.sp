* latch clock bench: the latch bench's clock source against the interpolator it stands for
.include benches/latch_circuit.inc

* i and q
* 8 GHz, 0.25 V a side open circuit through 50 ohm, at the clock buffer's input common mode; q starts
* a quarter period after i, each held at the common mode till then (held at a phase, the operating
* point was not found)
VKIP kis_p 0 sin({0.9*vdd} 0.25 8g 0 0 0)
VKIN kis_n 0 sin({0.9*vdd} -0.25 8g 0 0 0)
VKQP kqs_p 0 sin({0.9*vdd} 0.25 8g 31.25p 0 0)
VKQN kqs_n 0 sin({0.9*vdd} -0.25 8g 31.25p 0 0)
RKIP kis_p ki_p 50
RKIN kis_n ki_n 50
RKQP kqs_p kq_p 50
RKQN kqs_n kq_n 50
XKB ki_p ki_n kq_p kq_n koi_p koi_n koq_p koq_n vbn vcc 0 ckbuf

* interpolator
* code 3, where its edge was slowest of codes 0..8 at slow_hot
XKPI koi_p koi_n koq_p koq_n kt0 kt1 kt2 kt3 kt4 kt5 kt6 kt7 kt8 kt9 kt10 kt11 kt12 kt13 kt14 kt15
+ kq0 kq1 pck_p pck_n vbn vcc vddl 0 pi
* code lines: static register outputs, ~500 ohm
RKT0 vddl kt0 500
RKT1 vddl kt1 500
RKT2 vddl kt2 500
RKT3 kt3 0 500
RKT4 kt4 0 500
RKT5 kt5 0 500
RKT6 kt6 0 500
RKT7 kt7 0 500
RKT8 kt8 0 500
RKT9 kt9 0 500
RKT10 kt10 0 500
RKT11 kt11 0 500
RKT12 kt12 0 500
RKT13 kt13 0 500
RKT14 kt14 0 500
RKT15 kt15 0 500
RKQ0 kq0 0 500
RKQ1 kq1 0 500

* next stages
* the lane's two data latches on one interpolator (its div2 left out: with it no operating point
* was found), each into a demux12
VKDP kds_p vcc -0.1
VKDN kds_n vcc -0.2
XRKDP kds_p kd_p 0 rppd w=1u l=0.7u
XRKDN kds_n kd_n 0 rppd w=1u l=0.7u
XK0 kd_p kd_n pck_p pck_n 0 0 0 0 0 0 k0_p k0_n vbn vcc vddl 0 latch
XK1 kd_p kd_n pck_n pck_p 0 0 0 0 0 0 k1_p k1_n vbn vcc vddl 0 latch
XCK0P k0_p 0 cparasitic c=5f
XCK0N k0_n 0 cparasitic c=5f
XCK1P k1_p 0 cparasitic c=5f
XCK1N k1_n 0 cparasitic c=5f
XKD0 k0_p k0_n c4_p c4_n kd0a_p kd0a_n kd0b_p kd0b_n vbn vcc 0 demux12 itail=3m
XKD1 k1_p k1_n c4_n c4_p kd1a_p kd1a_n kd1b_p kd1b_n vbn vcc 0 demux12 itail=3m

.control
* 2 ns; both clocks read over 1..2 ns: swing, 20-80 % rise and fall at the latch port
save time v(pck_p) v(pck_n) v(ckd_p) v(ckd_n)
tran 1p 2n 0 3p
let xpi = v(pck_p) - v(pck_n)
let xsrc = v(ckd_p) - v(ckd_n)
foreach w xpi xsrc
  meas tran hi_$w max $w from=1n to=2n
  meas tran lo_$w min $w from=1n to=2n
  let l20 = lo_$w + 0.2*(hi_$w - lo_$w)
  let l80 = lo_$w + 0.8*(hi_$w - lo_$w)
  meas tran zr_$w when $w=0 rise=1 td=1.25n
  meas tran zf_$w when $w=0 fall=1 td=1.25n
  let ta = zr_$w - 40p
  let tb = zf_$w - 40p
  meas tran r20_$w when $w=l20 rise=1 td=$&ta
  meas tran r80_$w when $w=l80 rise=1 td=$&ta
  meas tran f80_$w when $w=l80 fall=1 td=$&tb
  meas tran f20_$w when $w=l20 fall=1 td=$&tb
end
let v = 1000*(hi_xpi - lo_xpi)
echo pi_swing_mvpp = $&v
let v = 1e12*(r80_xpi - r20_xpi)
echo pi_edge_rise_ps = $&v
let v = 1e12*(f20_xpi - f80_xpi)
echo pi_edge_fall_ps = $&v
let v = 1000*(hi_xsrc - lo_xsrc)
echo src_swing_mvpp = $&v
let v = 1e12*(r80_xsrc - r20_xsrc)
echo src_edge_rise_ps = $&v
let v = 1e12*(f20_xsrc - f80_xsrc)
echo src_edge_fall_ps = $&v
quit 0
.endc
.end
