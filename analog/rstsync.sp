* rstsync: the chip reset's release retimed by two CML flip-flops, driving the dividers' preset line

.subckt rstsync ck_p ck_n d_p d_n rn1 rn2 q_p q_n pre vbn vcc vddl gnd nd=11
* driver from its fingers
.param idr={nd*55u}
.param wd={max(0.5u, idr*2e-3)}
.param ld={(0.4/idr - 70e-6/wd)*wd/260}
* clock followers
XQfp vcc ck_p ckl_p gnd npn13G2 Nx=1 selft=0
XQfn vcc ck_n ckl_n gnd npn13G2 Nx=1 selft=0
* follower sinks
* two fingers under an hv cascode, as in div2
XRfp ckl_p hfp gnd rppd w=0.5u l=5u
XRfn ckl_n hfn gnd rppd w=0.5u l=5u
XHfp hfp vddl sfp gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XHfn hfn vddl sfn gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMfp sfp vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2
XMfn sfn vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2
* estimated wires
XCwp ckl_p gnd cparasitic c=4f
XCwn ckl_n gnd cparasitic c=4f

* first flop
XM1 d_p d_n ckl_n ckl_p m1_p m1_n x cb vbn vcc gnd rstsync_lat
XS1 m1_p m1_n ckl_p ckl_n q1_p q1_n x cb vbn vcc gnd rstsync_lat
* second flop
XM2 q1_p q1_n ckl_n ckl_p m2_p m2_n x cb vbn vcc gnd rstsync_lat
XS2 m2_p m2_n ckl_p ckl_n q_p q_n x cb vbn vcc gnd rstsync_lat

* hold level
* rn1 and rn2 high: y 0.45 v down and the flops run; either low holds q low
XMib1 rb1 rn1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin1 rb1 rn1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMid1 rd1 rb1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMie1 rd1 rb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMib2 rb2 rn2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin2 rb2 rn2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMid2 rd2 rb2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMie2 rd2 rb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* switch gate caps
* hold the gates against the switches' own charge: rd2 rose to 1.33 v at fast_cold without them
XCr1 rd1 gnd cap_cmim w=4u l=4u
XCr2 rd2 gnd cap_cmim w=4u l=4u
* ~24 uA gives the 0.45 v step, as in div2
XRy vcc y gnd rppd w=0.5u l=36u
* two switches in series
* hv at y
XMs1 y rd1 s1 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMs2 s1 rd2 sy gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMky sy vbn gnd gnd sg13_lv_nmos w=2.5u l=0.5u ng=1
* x follower
* ~45 times below the clock followers' density: x ~0.1 v above their high level
XQx vcc y x gnd npn13G2 Nx=10 selft=0
* x sink
XMcx x vddl sx gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMkx sx vbn gnd gnd sg13_lv_nmos w=2.5u l=0.5u ng=1
* cascode base stopper
XRcb vcc cb gnd rppd w=0.5u l=1.7u
* estimated wires
XCwy y gnd cparasitic c=4f
XCwx x gnd cparasitic c=6f

* line followers
XQop vcc q_p op gnd npn13G2 Nx=1 selft=0
XQon vcc q_n on gnd npn13G2 Nx=1 selft=0
* follower sinks
* 2 fingers; 0.15 v down to the driver's bases, then an hv cascode over the lv sink
XRdp op dp gnd rppd w=0.5u l=2.35u
XRdn on dn gnd rppd w=0.5u l=2.35u
XRsp dp hdp gnd rppd w=0.5u l=5u
XRsn dn hdn gnd rppd w=0.5u l=5u
XHsp hdp vddl sdp gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XHsn hdn vddl sdn gnd sg13_hv_nmos w=8u l=0.45u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMsp sdp vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2
XMsn sdn vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2
* line driver
* q high pulls the preset line 0.4 v down
XQdp cp dp te gnd npn13G2 Nx=1 selft=0
XQdn cn dn te gnd npn13G2 Nx=1 selft=0
* cascodes keep the driver's vce under 1.4 v
* two emitters: their vbe at 1.1 ma no higher than the followers' at 0.11 ma plus 0.05 v
XQcp pre cb2 cp gnd npn13G2 Nx=2 selft=0
XQcn vcc cb2 cn gnd npn13G2 Nx=2 selft=0
XMtd te vbn gnd gnd sg13_lv_nmos w={5u*nd} l=0.5u ng={nd}
* preset line load, 0.4 v at the driver's current
XRpre vcc pre gnd rppd w={wd} l={ld}
* cascode base rail
* 0.22 v under vcc: vcb ~-0.18 v at the line's low level
XRcb2 vcc cb2 gnd rppd w=0.5u l=17.3u
XMc2 cb2 vddl sc2 gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMk2 sc2 vbn gnd gnd sg13_lv_nmos w=2.5u l=0.5u ng=1
XCb2 cb2 vcc cap_cmim w=8u l=8u
* estimated wires
XCwop op gnd cparasitic c=2f
XCwon on gnd cparasitic c=2f
XCwdp dp gnd cparasitic c=2f
XCwdn dn gnd cparasitic c=2f
XCwpre pre gnd cparasitic c=3f
.ends rstsync

* one latch with hold
.subckt rstsync_lat d_p d_n c_p c_n q_p q_n x cb vbn vcc gnd
* loads
* 160 mv single ended at five fingers, ~0.28 ma
XRp vcc q_p gnd rppd w=0.55u l=0.96u
XRn vcc q_n gnd rppd w=0.55u l=0.96u
* data, hold and clock pairs
XQd1 q_n d_p ea gnd npn13G2 Nx=1 selft=0
XQd2 q_p d_n ea gnd npn13G2 Nx=1 selft=0
XQh1 q_n q_p eb gnd npn13G2 Nx=1 selft=0
XQh2 q_p q_n eb gnd npn13G2 Nx=1 selft=0
XQc1 ea c_p et gnd npn13G2 Nx=1 selft=0
XQc2 eb c_n et gnd npn13G2 Nx=1 selft=0
* hold pair
XQcas q_p cb pp gnd npn13G2 Nx=1 selft=0
XQpre pp x et gnd npn13G2 Nx=1 selft=0
* tail
XMt et vbn gnd gnd sg13_lv_nmos w=25u l=0.5u ng=5
* estimated wires
XCwp q_p gnd cparasitic c=3f
XCwn q_n gnd cparasitic c=3f
.ends rstsync_lat
