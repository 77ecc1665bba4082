* cmosdes8: CMOS 1:8 deserialiser slice, sg13_lv on vddl

.subckt cmosdes8_sr d ck ckb q vddl gnd
* master clocked inverter
XMp1 m1 d vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp2 x ck m1 vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn2 x ckb m2 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn1 m2 d gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* slave clocked inverter
XMp3 m3 x vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp4 q ckb m3 vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn4 q ck m4 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn3 m4 x gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* estimated wires
XCwx x gnd cparasitic c=0.5f
.ends cmosdes8_sr

.subckt cmosdes8_wr d ck ckb q vddl gnd
* master clocked inverter
XMp1 m1 d vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMp2 x ck m1 vddl sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMn2 x ckb m2 gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn1 m2 d gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* master keeper
* weak: the clocked inverter wins ~4:1
XMk1n xb x gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk1p xb x vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMw1n x xb gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMw1p x xb vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* slave clocked inverter
XMp3 m3 x vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMp4 y ckb m3 vddl sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMn4 y ck m4 gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn3 m4 x gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* slave keeper
XMk2n yb y gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk2p yb y vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMw2n y yb gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMw2p y yb vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* output inverter
XMon q yb gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMop q yb vddl vddl sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
* estimated wires
XCwx x gnd cparasitic c=0.5f
XCwy y gnd cparasitic c=0.5f
.ends cmosdes8_wr

.subckt cmosdes8 d ck1g wclk q0 q1 q2 q3 q4 q5 q6 q7 vddl gnd
* shift clock buffer
XMc1n cb1 ck1g gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMc1p cb1 ck1g vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMc2n c1 cb1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMc2p c1 cb1 vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* word clock buffer
XMw1n wb1 wclk gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMw1p wb1 wclk vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMw2n w1 wb1 gnd gnd sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMw2p w1 wb1 vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
* shift register
XS0 d c1 cb1 s0 vddl gnd cmosdes8_sr
XS1 s0 c1 cb1 s1 vddl gnd cmosdes8_sr
XS2 s1 c1 cb1 s2 vddl gnd cmosdes8_sr
XS3 s2 c1 cb1 s3 vddl gnd cmosdes8_sr
XS4 s3 c1 cb1 s4 vddl gnd cmosdes8_sr
XS5 s4 c1 cb1 s5 vddl gnd cmosdes8_sr
XS6 s5 c1 cb1 s6 vddl gnd cmosdes8_sr
XS7 s6 c1 cb1 s7 vddl gnd cmosdes8_sr
* word register
* q0 = s7, the earliest bit
XW0 s7 w1 wb1 q0 vddl gnd cmosdes8_wr
XW1 s6 w1 wb1 q1 vddl gnd cmosdes8_wr
XW2 s5 w1 wb1 q2 vddl gnd cmosdes8_wr
XW3 s4 w1 wb1 q3 vddl gnd cmosdes8_wr
XW4 s3 w1 wb1 q4 vddl gnd cmosdes8_wr
XW5 s2 w1 wb1 q5 vddl gnd cmosdes8_wr
XW6 s1 w1 wb1 q6 vddl gnd cmosdes8_wr
XW7 s0 w1 wb1 q7 vddl gnd cmosdes8_wr
* estimated wires
XCwc1 c1 gnd cparasitic c=8f
XCwcb1 cb1 gnd cparasitic c=8f
XCww1 w1 gnd cparasitic c=8f
XCwwb1 wb1 gnd cparasitic c=8f
XCws0 s0 gnd cparasitic c=2f
XCws1 s1 gnd cparasitic c=2f
XCws2 s2 gnd cparasitic c=2f
XCws3 s3 gnd cparasitic c=2f
XCws4 s4 gnd cparasitic c=2f
XCws5 s5 gnd cparasitic c=2f
XCws6 s6 gnd cparasitic c=2f
XCws7 s7 gnd cparasitic c=2f
.ends cmosdes8
