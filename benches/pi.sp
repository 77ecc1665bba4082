* interpolator bench

.include pi_reg.sp

* timing
.param dwell=250p t0=0.5n seg=0.5n skew=100p tr=30p
* a quadrant's first code is held 1 + qx dwells
.param qx=1
* step run from tsw, walk from tw
.param tsw={t0+(64+4*qx)*dwell}
.param tj1={tsw} ts1={tsw+2*seg} tb1={tsw+3*seg} ts2={tsw+5*seg}
.param tj2={tsw+6*seg} ts3={tsw+8*seg} tb2={tsw+9*seg} ts4={tsw+11*seg}
.param tj3={tsw+12*seg} ts5={tsw+14*seg} tb3={tsw+15*seg} ts6={tsw+17*seg}
.param tw={tsw+18*seg}
.param tstop={tw+17*dwell}
.csparam dwell={dwell}
.csparam qx={qx}
.csparam t0={t0}
.csparam seg={seg}
.csparam skew={skew}
.csparam tsw={tsw}
.csparam ts1={ts1}
.csparam ts2={ts2}
.csparam ts3={ts3}
.csparam ts4={ts4}
.csparam ts5={ts5}
.csparam ts6={ts6}
.csparam tw={tw}
.csparam tstop={tstop}

* supplies, ammeters
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vmck vcc vcc_ck 0
vmpd vcc vcc_pd 0
vmpe vcc vcc_pe 0
vmpm vcc vcc_pm 0
* reference
iref vcc iref dc 100u
xbias iref vbn vcc 0 bias

* i/q generator
* off the die: 50 ohm a side, 2 pf coupling
vgip gip 0 sin(0 0.2 8g 0)
vgin gin 0 sin(0 -0.2 8g 0)
vgqp gqp 0 sin(0 0.2 8g 31.25p)
vgqn gqn 0 sin(0 -0.2 8g 31.25p)
rgip gip hip 50
rgin gin hin 50
rgqp gqp hqp 50
rgqn gqn hqn 50
cgip hip ip 2p
cgin hin in 2p
cgqp hqp qp 2p
cgqn hqn qn 2p

* clock buffer
xck ip in qp qn oip oin oqp oqn vbn vcc_ck 0 ckbuf

* control lines
* sweep
vw0 w0 f0 pulse(0 {vddl} {t0+(1+qx)*dwell-tr/2} {tr} {tr} {(31+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw1 w1 f0 pulse(0 {vddl} {t0+(2+qx)*dwell-tr/2} {tr} {tr} {(29+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw2 w2 f0 pulse(0 {vddl} {t0+(3+qx)*dwell-tr/2} {tr} {tr} {(27+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw3 w3 f0 pulse(0 {vddl} {t0+(4+qx)*dwell-tr/2} {tr} {tr} {(25+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw4 w4 f1 pulse(0 {vddl} {t0+(5+qx)*dwell-tr/2} {tr} {tr} {(23+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw5 w5 f1 pulse(0 {vddl} {t0+(6+qx)*dwell-tr/2} {tr} {tr} {(21+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw6 w6 f1 pulse(0 {vddl} {t0+(7+qx)*dwell-tr/2} {tr} {tr} {(19+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw7 w7 f1 pulse(0 {vddl} {t0+(8+qx)*dwell-tr/2} {tr} {tr} {(17+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw8 w8 f2 pulse(0 {vddl} {t0+(9+qx)*dwell-tr/2} {tr} {tr} {(15+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw9 w9 f2 pulse(0 {vddl} {t0+(10+qx)*dwell-tr/2} {tr} {tr} {(13+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw10 w10 f2 pulse(0 {vddl} {t0+(11+qx)*dwell-tr/2} {tr} {tr} {(11+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw11 w11 f2 pulse(0 {vddl} {t0+(12+qx)*dwell-tr/2} {tr} {tr} {(9+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw12 w12 f3 pulse(0 {vddl} {t0+(13+qx)*dwell-tr/2} {tr} {tr} {(7+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw13 w13 f3 pulse(0 {vddl} {t0+(14+qx)*dwell-tr/2} {tr} {tr} {(5+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw14 w14 f3 pulse(0 {vddl} {t0+(15+qx)*dwell-tr/2} {tr} {tr} {(3+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vw15 w15 f3 pulse(0 {vddl} {t0+(16+qx)*dwell-tr/2} {tr} {tr} {(1+qx)*dwell-tr} {(32+2*qx)*dwell} 2)
vwq0 wq0 fq0 pulse(0 {vddl} {t0+(16+qx)*dwell-tr/2} {tr} {tr} {(32+2*qx)*dwell-tr} {(64+4*qx)*dwell} 1)
vwq1 wq1 fq1 pulse(0 {vddl} {t0+(32+2*qx)*dwell-tr/2} {tr} {tr} {(32+2*qx)*dwell-tr} {(64+4*qx)*dwell} 1)
* step run
vs0 s0 w0 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {ts3-tr/2} {vddl} {ts3+tr/2} 0
+ {tb2-tr/2} 0 {tb2+tr/2} {vddl} {ts4-tr/2} {vddl} {ts4+tr/2} 0
+ {tj3-tr/2} 0 {tj3+tr/2} {vddl} {ts5-tr/2} {vddl} {ts5+tr/2} 0
+ {tb3-tr/2} 0 {tb3+tr/2} {vddl} {ts6-tr/2} {vddl} {ts6+tr/2} 0)
vs1 s1 w1 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs2 s2 w2 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs3 s3 w3 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs4 s4 w4 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs5 s5 w5 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs6 s6 w6 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs7 s7 w7 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs8 s8 w8 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs9 s9 w9 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs10 s10 w10 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs11 s11 w11 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs12 s12 w12 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs13 s13 w13 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs14 s14 w14 pwl(0 0 {tj1-tr/2} 0 {tj1+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vs15 s15 w15 pwl(0 0 {ts1-tr/2} 0 {ts1+tr/2} {vddl} {tb1-tr/2} {vddl} {tb1+tr/2} 0
+ {ts2-tr/2} 0 {ts2+tr/2} {vddl} {tj2-tr/2} {vddl} {tj2+tr/2} 0)
vsq0 sq0 wq0 pwl(0 0 {ts1-skew-tr/2} 0 {ts1-skew+tr/2} {vddl} {tb1-tr/2} {vddl} {tb1+tr/2} 0
+ {ts2+skew-tr/2} 0 {ts2+skew+tr/2} {vddl} {tj3-tr/2} {vddl} {tj3+tr/2} 0)
vsq1 sq1 wq1 pwl(0 0 {ts3-skew-tr/2} 0 {ts3-skew+tr/2} {vddl} {tb2-tr/2} {vddl} {tb2+tr/2} 0
+ {ts4+skew-tr/2} 0 {ts4+skew+tr/2} {vddl} {ts5-skew-tr/2} {vddl} {ts5-skew+tr/2} 0
+ {tb3-tr/2} 0 {tb3+tr/2} {vddl} {ts6+skew-tr/2} {vddl} {ts6+skew+tr/2} 0)

* walk
vf0 f0 0 pwl(0 0 {tw+1*dwell-tr/2} 0 {tw+1*dwell+tr/2} {vddl} {tw+8*dwell-tr/2} {vddl} {tw+8*dwell+tr/2} 0
+ {tw+9*dwell-tr/2} 0 {tw+9*dwell+tr/2} {vddl} {tw+16*dwell-tr/2} {vddl} {tw+16*dwell+tr/2} 0)
vf1 f1 0 pwl(0 0 {tw+2*dwell-tr/2} 0 {tw+2*dwell+tr/2} {vddl} {tw+7*dwell-tr/2} {vddl} {tw+7*dwell+tr/2} 0
+ {tw+10*dwell-tr/2} 0 {tw+10*dwell+tr/2} {vddl} {tw+15*dwell-tr/2} {vddl} {tw+15*dwell+tr/2} 0)
vf2 f2 0 pwl(0 0 {tw+3*dwell-tr/2} 0 {tw+3*dwell+tr/2} {vddl} {tw+6*dwell-tr/2} {vddl} {tw+6*dwell+tr/2} 0
+ {tw+11*dwell-tr/2} 0 {tw+11*dwell+tr/2} {vddl} {tw+14*dwell-tr/2} {vddl} {tw+14*dwell+tr/2} 0)
vf3 f3 0 pwl(0 0 {tw+4*dwell-tr/2} 0 {tw+4*dwell+tr/2} {vddl} {tw+5*dwell-tr/2} {vddl} {tw+5*dwell+tr/2} 0
+ {tw+12*dwell-tr/2} 0 {tw+12*dwell+tr/2} {vddl} {tw+13*dwell-tr/2} {vddl} {tw+13*dwell+tr/2} 0)
vfq0 fq0 0 pwl(0 0 {tw+4*dwell-tr/2} 0 {tw+4*dwell+tr/2} {vddl} {tw+12*dwell-tr/2} {vddl} {tw+12*dwell+tr/2} 0)
vfq1 fq1 0 pwl(0 0 {tw+8*dwell-tr/2} 0 {tw+8*dwell+tr/2} {vddl} {tw+16*dwell-tr/2} {vddl} {tw+16*dwell+tr/2} 0)

* register outputs
xrd s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sq0 sq1
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 dq0 dq1 pi_reg
xre s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sq0 sq1
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 eq0 eq1 pi_reg
xrm s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sq0 sq1
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 mq0 mq1 pi_reg

* interpolators
* edge on (q, -i)
xpd oip oin oqp oqn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 dq0 dq1
+ ckd_p ckd_n vbn vcc_pd vddl 0 pi
xpe oqp oqn oin oip e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 eq0 eq1
+ cke_p cke_n vbn vcc_pe vddl 0 pi
xpm oip oin oqp oqn m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 mq0 mq1
+ ckm_p ckm_n vbn vcc_pm vddl 0 pi

* next stages
* latches on a static 1, trim 0; dividers from their preset
vdp dps 0 {vdd-0.1}
vdn dns 0 {vdd-0.3}
rdp dps dp 100
rdn dns dn 100
* the dividers' preset line as the reset retimer drives it: 0.4 v down behind ~360 ohm
vpre pres 0 pwl(0 {vdd} {0.3n-tr/2} {vdd} {0.3n+tr/2} {vdd-0.4})
rpre pres pre 360
xld0 dp dn ckd_p ckd_n 0 0 0 0 0 0 qd0_p qd0_n vbn vcc vddl 0 latch
xld1 dp dn ckd_n ckd_p 0 0 0 0 0 0 qd1_p qd1_n vbn vcc vddl 0 latch
xdvd ckd_p ckd_n pre dvdm_p dvdm_n dvds_p dvds_n vbn vcc vddl 0 div2 itail=3m
xle0 dp dn cke_p cke_n 0 0 0 0 0 0 qe0_p qe0_n vbn vcc vddl 0 latch
xle1 dp dn cke_n cke_p 0 0 0 0 0 0 qe1_p qe1_n vbn vcc vddl 0 latch
xlm dp dn ckm_p ckm_n 0 0 0 0 0 0 qm_p qm_n vbn vcc vddl 0 latch
xdvm ckm_p ckm_n pre dvmm_p dvmm_n dvms_p dvms_n vbn vcc vddl 0 div2 itail=3m
* operating-point guess
.nodeset v(qd0_p)=2.45 v(qd0_n)=2.3 v(qd1_p)=2.45 v(qd1_n)=2.3 v(qe0_p)=2.45 v(qe0_n)=2.3
.nodeset v(qe1_p)=2.45 v(qe1_n)=2.3 v(qm_p)=2.45 v(qm_n)=2.3

.control
set wr_singlescale
set wr_vecnames
* step bound 5 ps: checked against 4 ps at tt and slow_hot
tran 4p $&tstop 0 5p
echo "dwell $&dwell t0 $&t0 qx $&qx seg $&seg skew $&skew tsw $&tsw tw $&tw tstop $&tstop" > pi_times.txt
echo "ts1 $&ts1 ts2 $&ts2 ts3 $&ts3 ts4 $&ts4 ts5 $&ts5 ts6 $&ts6" >> pi_times.txt
* outputs
let out_d = v(ckd_p)-v(ckd_n)
let out_e = v(cke_p)-v(cke_n)
let out_m = v(ckm_p)-v(ckm_n)
let ck_i = v(oip)-v(oin)
let ck_q = v(oqp)-v(oqn)
* currents
let i_ck = i(vmck)
let i_pd = i(vmpd)
let i_pe = i(vmpe)
let i_pm = i(vmpm)
wrdata pi_wave.txt out_d out_e out_m ck_i ck_q i_ck i_pd i_pe i_pm
* voltage budget
let vcb_q1p = v(xck.xi.n1n)-v(ip)
let vce_q1p = v(xck.xi.n1n)-v(xck.xi.e1)
let vcb_q1n = v(xck.xi.n1p)-v(in)
let vce_q1n = v(xck.xi.n1p)-v(xck.xi.e1)
let vcb_q2p = v(oin)-v(xck.xi.n1p)
let vce_q2p = v(oin)-v(xck.xi.e2p)
let vcb_q2n = v(oip)-v(xck.xi.n1n)
let vce_q2n = v(oip)-v(xck.xi.e2n)
let vcb_qap1 = v(xpd.cn)-v(oip)
let vce_qap1 = v(xpd.cn)-v(xpd.eap1)
let vcb_qap2 = v(xpd.cp)-v(oin)
let vce_qap2 = v(xpd.cp)-v(xpd.eap2)
let vcb_qan1 = v(xpd.cp)-v(oip)
let vce_qan1 = v(xpd.cp)-v(xpd.ean1)
let vcb_qan2 = v(xpd.cn)-v(oin)
let vce_qan2 = v(xpd.cn)-v(xpd.ean2)
let vcb_qbp1 = v(xpd.cn)-v(oqp)
let vce_qbp1 = v(xpd.cn)-v(xpd.ebp1)
let vcb_qbp2 = v(xpd.cp)-v(oqn)
let vce_qbp2 = v(xpd.cp)-v(xpd.ebp2)
let vcb_qbn1 = v(xpd.cp)-v(oqp)
let vce_qbn1 = v(xpd.cp)-v(xpd.ebn1)
let vcb_qbn2 = v(xpd.cn)-v(oqn)
let vce_qbn2 = v(xpd.cn)-v(xpd.ebn2)
let vcb_qcap = v(xpd.eap)-v(xpd.vcas)
let vce_qcap = v(xpd.eap)-v(xpd.cap)
let vcb_qcan = v(xpd.ean)-v(xpd.vcas)
let vce_qcan = v(xpd.ean)-v(xpd.can)
let vcb_qcbp = v(xpd.ebp)-v(xpd.vcas)
let vce_qcbp = v(xpd.ebp)-v(xpd.cbp)
let vcb_qcbn = v(xpd.ebn)-v(xpd.vcas)
let vce_qcbn = v(xpd.ebn)-v(xpd.cbn)
let vcb_qo1 = v(ckd_n)-v(xpd.cp)
let vce_qo1 = v(ckd_n)-v(xpd.eo1)
let vcb_qo2 = v(ckd_p)-v(xpd.cn)
let vce_qo2 = v(ckd_p)-v(xpd.eo1)
let tail_m1t = v(xck.xi.t1)
let tail_m2t = v(xck.xi.t2)
let tail_mot = v(xpd.eo2)
let lv_cap = v(xpd.cap)
let lv_can = v(xpd.can)
let lv_cbp = v(xpd.cbp)
let lv_cbn = v(xpd.cbn)
let tail_u0 = v(xpd.xc0.u)
let tail_u15 = v(xpd.xc15.u)
wrdata pi_budget.txt vcb_q1p vce_q1p vcb_q1n vce_q1n vcb_q2p vce_q2p vcb_q2n vce_q2n
+ vcb_qap1 vce_qap1 vcb_qap2 vce_qap2 vcb_qan1 vce_qan1 vcb_qan2 vce_qan2
+ vcb_qbp1 vce_qbp1 vcb_qbp2 vce_qbp2 vcb_qbn1 vce_qbn1 vcb_qbn2 vce_qbn2
+ vcb_qcap vce_qcap vcb_qcan vce_qcan vcb_qcbp vce_qcbp vcb_qcbn vce_qcbn
+ vcb_qo1 vce_qo1 vcb_qo2 vce_qo2 tail_m1t tail_m2t tail_mot tail_u0 tail_u15
+ lv_cap lv_can lv_cbp lv_cbn
.endc
.end
