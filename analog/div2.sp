* div2: CML divide-by-2 of npn13G2 latches with a CML preset

.subckt div2 ck_p ck_n pre m_p m_n s_p s_n vbn vcc vddl gnd itail=3m
* finger counts from itail
.param nu={floor(itail/55u + 0.5)}
.param nf={max(2, floor(nu/10 + 0.5))}
.param nl={max(2, floor((nu - 1 - 2*nf)/2))}
* clock followers
XQfp vcc ck_p ckl_p gnd npn13G2 Nx=1 selft=0
XQfn vcc ck_n ckl_n gnd npn13G2 Nx=1 selft=0
* follower sinks
* hv cascode at vddl: the lv sink stays under 1.32 v while the bias line is still low at power-up
.param rfl={(0.3/(nf*55u) - 140)*0.5u/260}
.param wh={4u*nf}
XRfp ckl_p hfp gnd rppd w=0.5u l={rfl}
XRfn ckl_n hfn gnd rppd w=0.5u l={rfl}
XHfp hfp vddl sfp gnd sg13_hv_nmos w={wh} l=0.45u ng=1 as={wh*0.29u} ad={wh*0.29u} ps={2*(wh+0.29u)} pd={2*(wh+0.29u)}
XHfn hfn vddl sfn gnd sg13_hv_nmos w={wh} l=0.45u ng=1 as={wh*0.29u} ad={wh*0.29u} ps={2*(wh+0.29u)} pd={2*(wh+0.29u)}
XMfp sfp vbn gnd gnd sg13_lv_nmos w={5u*nf} l=0.5u ng={nf}
XMfn sfn vbn gnd gnd sg13_lv_nmos w={5u*nf} l=0.5u ng={nf}
* estimated wires
XCwp ckl_p gnd cparasitic c=3f
XCwn ckl_n gnd cparasitic c=3f

* master
XM s_n s_p ckl_n ckl_p m_p m_n x cb vbn vcc gnd div2_lat nl={nl}
* slave
XS m_p m_n ckl_p ckl_n s_p s_n x cb vbn vcc gnd div2_lat nl={nl}

* preset follower
* the clock followers' current in 8 emitters: x ~50 mV above the clock pairs' high base
XQx vcc pre x gnd npn13G2 Nx=8 selft=0
* x sink, as the clock followers'
XRx x hx gnd rppd w=0.5u l={rfl}
XHx hx vddl sx gnd sg13_hv_nmos w={wh} l=0.45u ng=1 as={wh*0.29u} ad={wh*0.29u} ps={2*(wh+0.29u)} pd={2*(wh+0.29u)}
XMx sx vbn gnd gnd sg13_lv_nmos w={5u*nf} l=0.5u ng={nf}
* cascode base stopper
XRcb vcc cb gnd rppd w=0.5u l=1.7u
* estimated wires
XCwx x gnd cparasitic c=4f
.ends div2

* one latch with preset
.subckt div2_lat d_p d_n c_p c_n q_p q_n x cb vbn vcc gnd nl=23
* loads
* 160 mV single ended at nl x 55 uA
.param ilat={nl*55u}
.param wr={max(0.5u, ilat*2e-3)}
.param lr={(0.16/ilat - 70e-6/wr)*wr/260}
XRp vcc q_p gnd rppd w={wr} l={lr}
XRn vcc q_n gnd rppd w={wr} l={lr}
* data, hold and clock pairs
XQd1 q_n d_p ea gnd npn13G2 Nx=1 selft=0
XQd2 q_p d_n ea gnd npn13G2 Nx=1 selft=0
XQh1 q_n q_p eb gnd npn13G2 Nx=1 selft=0
XQh2 q_p q_n eb gnd npn13G2 Nx=1 selft=0
XQc1 ea c_p et gnd npn13G2 Nx=1 selft=0
XQc2 eb c_n et gnd npn13G2 Nx=1 selft=0
* preset pair
XQcas q_p cb pp gnd npn13G2 Nx=1 selft=0
* two emitters against the clock transistor's one: 16 to 1 with x's 8
XQpre pp x et gnd npn13G2 Nx=2 selft=0
* tail
XMt et vbn gnd gnd sg13_lv_nmos w={5u*nl} l=0.5u ng={nl}
* estimated wires
XCwp q_p gnd cparasitic c=4f
XCwn q_n gnd cparasitic c=4f
.ends div2_lat
