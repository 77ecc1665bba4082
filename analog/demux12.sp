* demux12: CML 1:2 demultiplexer of five npn13G2 latches

.subckt demux12 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n vbn vcc gnd itail=3m
* finger counts from itail
.param nu={floor(itail/55u + 0.5)}
.param nl={max(1, floor(nu/6))}
.param nf={max(1, floor((nu - 5*nl)/2))}
* clock followers
* one pair for all five latches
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
XCwp ckl_p gnd cparasitic c=6f
XCwn ckl_n gnd cparasitic c=6f

* q0 path, master-slave-master
XA1 d_p d_n ckl_p ckl_n a1_p a1_n vbn vcc gnd demux12_lat nl={nl}
XA2 a1_p a1_n ckl_n ckl_p a2_p a2_n vbn vcc gnd demux12_lat nl={nl}
XA3 a2_p a2_n ckl_p ckl_n q0_p q0_n vbn vcc gnd demux12_lat nl={nl}
* q1 path, master-slave
XB1 d_p d_n ckl_n ckl_p b1_p b1_n vbn vcc gnd demux12_lat nl={nl}
XB2 b1_p b1_n ckl_p ckl_n q1_p q1_n vbn vcc gnd demux12_lat nl={nl}
.ends demux12

* one latch
.subckt demux12_lat d_p d_n c_p c_n q_p q_n vbn vcc gnd nl=10
* loads
* 160 mV single ended at nl x 55 uA
.param ilat={nl*55u}
.param wr={max(0.5u, min(1u, ilat*2e-3))}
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
* tail
XMt et vbn gnd gnd sg13_lv_nmos w={5u*nl} l=0.5u ng={nl}
* estimated wires
XCwp q_p gnd cparasitic c=4f
XCwn q_n gnd cparasitic c=4f
.ends demux12_lat
