* div2: CML divide-by-2 of npn13G2 latches with a CMOS preset

.subckt div2 ck_p ck_n rst m_p m_n s_p s_n vbn vcc vddl gnd itail=3m
* finger counts from itail
.param nu={floor(itail/55u + 0.5)}
.param nf={max(2, floor(nu/10 + 0.5))}
.param nl={max(2, floor((nu - 1 - 2*nf)/2))}
* clock followers
XQfp vcc ck_p ckl_p gnd npn13G2 Nx=1 selft=0
XQfn vcc ck_n ckl_n gnd npn13G2 Nx=1 selft=0
* follower sinks
* the rppd drops ~0.7 V: sink under 1.32 V at fast_cold
.param rfl={(0.7/(nf*55u) - 140)*0.5u/260}
XRfp ckl_p sfp gnd rppd w=0.5u l={rfl}
XRfn ckl_n sfn gnd rppd w=0.5u l={rfl}
XMfp sfp vbn gnd gnd sg13_lv_nmos w={5u*nf} l=0.5u ng={nf}
XMfn sfn vbn gnd gnd sg13_lv_nmos w={5u*nf} l=0.5u ng={nf}
* estimated wires
XCwp ckl_p gnd cparasitic c=3f
XCwn ckl_n gnd cparasitic c=3f

* master
XM s_n s_p ckl_n ckl_p m_p m_n x cb vbn vcc gnd div2_lat nl={nl}
* slave
XS m_p m_n ckl_p ckl_n s_p s_n x cb vbn vcc gnd div2_lat nl={nl}

* preset level, rst inverters
* 3u/6u narrows the release's spread over the corners
XMip rst_b rst vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMin rst_b rst gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdp rst_d rst_b vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2 as=0.87p ad=1.74p ps=7.16u pd=12.58u
XMdn rst_d rst_b gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* run step on y
* ~24 uA gives the 0.45 V step
XRy vcc y gnd rppd w=0.5u l=36u
* kick capacitors
* step y and x at the rst edge itself
XCk rst_d y cap_cmim w=3.2u l=3.2u
XCkx rst_d x cap_cmim w=3.65u l=3.65u
* y switch
* hv at y; w=4u keeps the sink's drain up
XMsy y gsy sy gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* gate resistor
* spreads the switch's charge over ~50 ps
XRgy rst_b gsy gnd rppd w=0.5u l=10u
* step current
* half a finger, ~24 uA
XMky sy vbn gnd gnd sg13_lv_nmos w=2.5u l=0.5u ng=1
* x follower
* ~50 times below the clock followers' density
XQx vcc y x gnd npn13G2 Nx={min(10, max(1, floor(25/nf + 0.5)))} selft=0
* x sink
* hv cascode takes x's level
XMcx x vddl sx gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMkx sx vbn gnd gnd sg13_lv_nmos w=2.5u l=0.5u ng=1
* cascode base stopper
XRcb vcc cb gnd rppd w=0.5u l=1.7u
* estimated wires
XCwy y gnd cparasitic c=4f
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
XQpre pp x et gnd npn13G2 Nx=1 selft=0
* tail
XMt et vbn gnd gnd sg13_lv_nmos w={5u*nl} l=0.5u ng={nl}
* estimated wires
XCwp q_p gnd cparasitic c=4f
XCwn q_n gnd cparasitic c=4f
.ends div2_lat
