* cmosdes8: CMOS 1:8 deserialiser slice, sg13_lv on vddl.
*
* d: 1 Gb/s CMOS data from a cml2cmos. ck1g: 1 GHz CMOS clock (from the clock's cml2cmos). wclk:
* the 125 MHz word clock from div8. q0..q7: one 8-bit word; q0 is the earliest bit of the word.
* An 8-stage shift register on the rising edge of ck1g (s0 holds the latest bit, s7 the earliest),
* then a parallel register on the rising edge of wclk (q_k = s_(7-k)); the parallel register is the
* logic's input register. div8 moves wclk on the same rising edge of ck1g; wclk arrives here
* ~0.35..0.41 ns after the shift register has changed and ~0.6 ns before its next change (tt), so
* the parallel register samples between two changes (see div8).
* Both registers are built of clocked inverters (C2MOS): a latch of clocked inverters passes nothing
* while ck and ckb overlap either way, so the long clock lines' skew and slow edges open no race
* path. The shift register is dynamic (each node is refreshed every 1 ns clock period; it carries
* data only while ck1g runs); the parallel register is static, with weak keepers, because the
* logic reads it for a whole word.
* Devices: MOS junction areas written out (as=ad=w x 0.29u, ps=pd=2 x (w + 0.29u)); estimated wire
* loads as the kit's cparasitic until drawn.

* cmosdes8_sr: one shift-register stage, rising edge of ck (ckb its complement), q = d after the
* edge. Master clocked inverter (open while ck is low) into x, slave clocked inverter (open while ck
* is high) into q; x holds for half a period, q for the other half, on their gate capacitance.
.subckt cmosdes8_sr d ck ckb q vddl gnd
* Master: 1u NMOS and 2u PMOS in series pairs, the drive of a 0.5u/1u inverter; d sees ~4 fF.
XMp1 m1 d vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp2 x ck m1 vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn2 x ckb m2 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn1 m2 d gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Slave: the same sizes; drives the next stage, one parallel-register input and ~2 fF of wire.
XMp3 m3 x vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp4 q ckb m3 vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn4 q ck m4 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn3 m4 x gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Estimated wire load of the master node (~5 um).
XCwx x gnd cparasitic c=0.5f
.ends cmosdes8_sr

* cmosdes8_wr: one parallel-register flip-flop, rising edge of ck (ckb its complement), static.
* Master clocked inverter into x, held by a weak keeper (forward inverter to xb, weak inverter
* back); slave clocked inverter into y, held the same way; q is y buffered (q = d after the edge).
.subckt cmosdes8_wr d ck ckb q vddl gnd
* Master clocked inverter: 0.6u/1.2u series pairs, ~2 fF on the shift-register node it reads.
XMp1 m1 d vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMp2 x ck m1 vddl sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMn2 x ckb m2 gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn1 m2 d gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* Master keeper: forward inverter 0.3u/0.6u, weak inverter 0.3u/0.5u back (W/L 0.6 against the
* clocked inverter's 2.3 for two series devices: the clocked inverter wins ~4:1).
XMk1n xb x gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk1p xb x vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMw1n x xb gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMw1p x xb vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* Slave clocked inverter, the same sizes as the master's.
XMp3 m3 x vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMp4 y ckb m3 vddl sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMn4 y ck m4 gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMn3 m4 x gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* Slave keeper, as in the master.
XMk2n yb y gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk2p yb y vddl vddl sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMw2n y yb gnd gnd sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMw2p y yb vddl vddl sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* Output inverter 0.7u/1.4u: drives the logic's input and ~5 fF of wire.
XMon q yb gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMop q yb vddl vddl sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
* Estimated wire loads of the cell's internal nets (~5 um each).
XCwx x gnd cparasitic c=0.5f
XCwy y gnd cparasitic c=0.5f
.ends cmosdes8_wr

.subckt cmosdes8 d ck1g wclk q0 q1 q2 q3 q4 q5 q6 q7 vddl gnd
* Shift-register clock buffer: two inverters 2u/4u. Each line carries 8 x 3u of clocked-inverter
* gates (~25 fF) and its wire; ck1g sees ~8 fF.
XMc1n cb1 ck1g gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMc1p cb1 ck1g vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMc2n c1 cb1 gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMc2p c1 cb1 vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Word-register clock buffer: 1u/2u then 1.5u/3u; each line carries 8 x 1.8u of gates (~15 fF).
XMw1n wb1 wclk gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMw1p wb1 wclk vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMw2n w1 wb1 gnd gnd sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMw2p w1 wb1 vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
* Shift register: s0 takes d, each ck1g edge moves every bit one stage on.
XS0 d c1 cb1 s0 vddl gnd cmosdes8_sr
XS1 s0 c1 cb1 s1 vddl gnd cmosdes8_sr
XS2 s1 c1 cb1 s2 vddl gnd cmosdes8_sr
XS3 s2 c1 cb1 s3 vddl gnd cmosdes8_sr
XS4 s3 c1 cb1 s4 vddl gnd cmosdes8_sr
XS5 s4 c1 cb1 s5 vddl gnd cmosdes8_sr
XS6 s5 c1 cb1 s6 vddl gnd cmosdes8_sr
XS7 s6 c1 cb1 s7 vddl gnd cmosdes8_sr
* Parallel register: q0 = s7, the earliest of the eight bits.
XW0 s7 w1 wb1 q0 vddl gnd cmosdes8_wr
XW1 s6 w1 wb1 q1 vddl gnd cmosdes8_wr
XW2 s5 w1 wb1 q2 vddl gnd cmosdes8_wr
XW3 s4 w1 wb1 q3 vddl gnd cmosdes8_wr
XW4 s3 w1 wb1 q4 vddl gnd cmosdes8_wr
XW5 s2 w1 wb1 q5 vddl gnd cmosdes8_wr
XW6 s1 w1 wb1 q6 vddl gnd cmosdes8_wr
XW7 s0 w1 wb1 q7 vddl gnd cmosdes8_wr
* Estimated wire loads: clock lines ~80 um along the 16 flip-flops (~8 fF), stage-to-stage and
* stage-to-word nets ~20 um (2 fF).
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
