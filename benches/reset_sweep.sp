* reset sweep bench: the side-demux bench's retimers and dividers, the chip reset pin stepped over one ck_d period

* supplies, reference
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* the side-demux bench's clocks and streams
.include sidedemux_stim.inc
rckd_p sckd_p ckd_p 50
rckd_n sckd_n ckd_n 50
rckm_p sckm_p ckm_p 50
rckm_n sckm_n ckm_n 50

* the chip reset pin
* the side-demux bench's pin phase of each corner, then pin_step x 125/8 ps
.param pin_step=0
.param tpin={0.3n + 210p*(vdd-2.5) + pin_step*125p/8}
vrst srst_n 0 PWL(0 0 {tpin-50p} 0 {tpin+50p} {vddl})
rrst srst_n rst_n 300
xcwrst rst_n 0 cparasitic c=30f
* the logic's margin preset line, held inactive
vmrst smrst_n 0 {vddl}
rmrst smrst_n mrst_n 300
xcwmrst mrst_n 0 cparasitic c=20f

* reset retimers
xrsd ckd_p ckd_n vcc vddl rst_n vddl rsq_p rsq_n pre_d vbn vcc vddl 0 rstsync nd=20
xrsm ckm_p ckm_n rsq_p rsq_n rst_n mrst_n rsm_p rsm_n pre_m vbn vcc vddl 0 rstsync nd=7
* matched preset wires, ~200 um to each divider
xwpd1 pre_d 0 cparasitic c=20f
xwpd2 pre_d 0 cparasitic c=20f
xwpd3 pre_d 0 cparasitic c=20f
xwpm pre_m 0 cparasitic c=20f
* retimer outputs, ~100 um
xwrs1 rsq_p 0 cparasitic c=10f
xwrs2 rsq_n 0 cparasitic c=10f
xwrs3 rsm_p 0 cparasitic c=2f
xwrs4 rsm_n 0 cparasitic c=2f

* dividers
xdd ckd_p ckd_n pre_d cd4m_p cd4m_n cd4s_p cd4s_n vbn vcc vddl 0 div2 itail=3m
xdm ckm_p ckm_n pre_m cm4m_p cm4m_n cm4s_p cm4s_n vbn vcc vddl 0 div2 itail=3m
xd42 cd4m_n cd4m_p pre_d c2m_p c2m_n c2s_p c2s_n vbn vcc vddl 0 div2 itail=1.5m
xd21 c2m_n c2m_p pre_d c1m_p c1m_n c1s_p c1s_n vbn vcc vddl 0 div2 itail=0.75m
* loads standing for the side-demux bench's demux12 inputs and spines
* 4 ghz: ~100 um and the retimers', trees' and chain's inputs
xl1 cd4m_p 0 cparasitic c=30f
xl2 cd4m_n 0 cparasitic c=30f
xl3 cd4s_p 0 cparasitic c=25f
xl4 cd4s_n 0 cparasitic c=25f
xl5 cm4m_p 0 cparasitic c=15f
xl6 cm4m_n 0 cparasitic c=15f
xl7 cm4s_p 0 cparasitic c=5f
xl8 cm4s_n 0 cparasitic c=5f
* 2 and 1 ghz lines
xl9 c2s_p 0 cparasitic c=60f
xl10 c2s_n 0 cparasitic c=60f
xl11 c1s_p 0 cparasitic c=100f
xl12 c1s_n 0 cparasitic c=100f

* preset state as the operating-point guess
.nodeset v(cd4m_p)={vdd-0.16} v(cd4m_n)={vdd} v(cd4s_p)={vdd-0.16} v(cd4s_n)={vdd}
.nodeset v(cm4m_p)={vdd-0.16} v(cm4m_n)={vdd} v(cm4s_p)={vdd-0.16} v(cm4s_n)={vdd}
.nodeset v(c2m_p)={vdd-0.16} v(c2m_n)={vdd} v(c2s_p)={vdd-0.16} v(c2s_n)={vdd}
.nodeset v(c1m_p)={vdd-0.16} v(c1m_n)={vdd} v(c1s_p)={vdd-0.16} v(c1s_n)={vdd}
.nodeset v(xdd.x)={vdd-0.75} v(xdm.x)={vdd-0.75} v(xd42.x)={vdd-0.75} v(xd21.x)={vdd-0.75}
.nodeset v(pre_d)={vdd} v(pre_m)={vdd} v(xrsd.y)={vdd} v(xrsm.y)={vdd} v(xrsd.x)={vdd-0.85} v(xrsm.x)={vdd-0.85}
.nodeset v(xrsd.cb2)={vdd-0.22} v(xrsm.cb2)={vdd-0.22}
.nodeset v(rsq_p)={vdd-0.16} v(rsq_n)={vdd} v(xrsd.q1_p)={vdd-0.16} v(xrsd.q1_n)={vdd}
.nodeset v(xrsd.m1_p)={vdd-0.16} v(xrsd.m1_n)={vdd} v(xrsd.m2_p)={vdd-0.16} v(xrsd.m2_n)={vdd}
.nodeset v(rsm_p)={vdd-0.16} v(rsm_n)={vdd} v(xrsm.q1_p)={vdd-0.16} v(xrsm.q1_n)={vdd}
.nodeset v(xrsm.m1_p)={vdd-0.16} v(xrsm.m1_n)={vdd} v(xrsm.m2_p)={vdd-0.16} v(xrsm.m2_n)={vdd}

* run
* the pin at 0.27..0.43 ns, every divider running by ~1.5 ns; the margin offset leaves 0 at 2.9 ns
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 2p 3n
let dm = v(cd4m_p) - v(cd4m_n)
let ds = v(cd4s_p) - v(cd4s_n)
let mm = v(cm4m_p) - v(cm4m_n)
let ms = v(cm4s_p) - v(cm4s_n)
let c1 = v(c1s_p) - v(c1s_n)
wrdata reset_sweep.txt dm ds mm ms c1 v(rst_n) v(pre_d) v(pre_m) v(vddl)
.endc
.end
