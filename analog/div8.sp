* div8: CMOS divide-by-8 making the 125 MHz word clock from the 1 GHz clock, sg13_lv on vddl.
*
* ck1g: 1 GHz CMOS clock. rst: CMOS 0..vddl, high holds every stage at 0 and so wclk low.
* wclk: 125 MHz, 50 % duty. A 4-stage Johnson counter (twisted ring) on the rising edge of ck1g:
* from reset its states run 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001, and wclk, taken from the
* last stage, rises on the 4th rising edge of ck1g after rst falls, then every 8th. The cmosdes8
* shift registers change on the same edge, 0.12..0.18 ns after it; wclk reaches their parallel
* registers ~0.53 ns after it, through this counter, its driver and the slices' clock buffers, so
* the parallel registers sample ~0.35..0.41 ns after one shift-register change and ~0.6 ns before
* the next (tt, scratch run of one slice with this cell), and both delays are CMOS delays that move
* together over the corners. A Johnson counter has no decoding, so wclk has no glitch, and each
* stage drives one gate.
* Devices: MOS junction areas written out (as=ad=w x 0.29u, ps=pd=2 x (w + 0.29u)); estimated wire
* loads as the kit's cparasitic until drawn.

* div8_dffr: static master-slave flip-flop with transmission gates and gated feedback, rising edge
* of ck (ckb its complement), asynchronous reset: rsb low forces the master's output x2 high
* (NAND), rs high forces the slave's y2 low (NOR), so q = y2 = 0 in either clock phase.
.subckt div8_dffr d ck ckb rs rsb q vddl gnd
* Master input gate, open while ck is low.
XMt1n d ckb x1 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMt1p d ck x1 vddl sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* Master NAND(x1, rsb) -> x2: series NMOS at 1u (twice an inverter's 0.5u), parallel PMOS at 1u.
XMa1n x2 x1 xa gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMa2n xa rsb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMa1p x2 x1 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMa2p x2 rsb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Master keeper, minimum size, and its gate, closed while ck is low.
XMk1n x3 x2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk1p x3 x2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMt2n x3 ck x1 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMt2p x3 ckb x1 vddl sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* Slave input gate, open while ck is high.
XMt3n x2 ck y1 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMt3p x2 ckb y1 vddl sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* Slave NOR(y1, rs) -> y2: parallel NMOS at 0.5u, series PMOS at 2u (twice an inverter's 1u).
XMo1n y2 y1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMo2n y2 rs gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMo1p ya y1 vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo2p y2 rs ya vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* Slave keeper and its gate, closed while ck is low.
XMk2n y3 y2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk2p y3 y2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMt4n y3 ckb y1 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMt4p y3 ck y1 vddl sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* Output inverter pair 0.7u/1.4u from y2: q follows y2 without loading the slave loop.
XMb1n yb y2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMb1p yb y2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMb2n q yb gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMb2p q yb vddl vddl sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
* Estimated wire loads of the cell's internal nets (~5 um each).
XCwx1 x1 gnd cparasitic c=0.5f
XCwx2 x2 gnd cparasitic c=0.5f
XCwy1 y1 gnd cparasitic c=0.5f
XCwy2 y2 gnd cparasitic c=0.5f
.ends div8_dffr

.subckt div8 ck1g rst wclk vddl gnd
* Clock buffer: ckb = ck1g inverted, ck = ck1g again (the flip-flops act on ck1g's rising edge).
* 1u/2u then 1.5u/3u: ck1g sees ~4 fF, each line drives 4 flip-flops (~10 fF) and its wire.
XMc1n ckb ck1g gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMc1p ckb ck1g vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMc2n ck ckb gnd gnd sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMc2p ck ckb vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
* Reset buffer: rsb = not rst (0.5u/1u), rs = rst again (1u/2u); rst sees one small inverter.
XMr1n rsb rst gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMr1p rsb rst vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMr2n rs rsb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMr2p rs rsb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* Twist: the first stage takes the last stage inverted (0.5u/1u).
XMtwn j3b j3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMtwp j3b j3 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XJ0 j3b ck ckb rs rsb j0 vddl gnd div8_dffr
XJ1 j0 ck ckb rs rsb j1 vddl gnd div8_dffr
XJ2 j1 ck ckb rs rsb j2 vddl gnd div8_dffr
XJ3 j2 ck ckb rs rsb j3 vddl gnd div8_dffr
* Word clock driver: 1u/2u then 4u/8u, for the word registers of the slices and the logic's clock
* input on ~100 fF of wire and gates with ~40 ps edges.
XMo1n wb j3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMo1p wb j3 vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo2n wclk wb gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMo2p wclk wb vddl vddl sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* Estimated wire loads: clock and reset lines ~40 um (4 fF), stage-to-stage nets ~10 um (1 fF).
XCwck ck gnd cparasitic c=4f
XCwckb ckb gnd cparasitic c=4f
XCwrs rs gnd cparasitic c=4f
XCwrsb rsb gnd cparasitic c=4f
XCwj0 j0 gnd cparasitic c=1f
XCwj1 j1 gnd cparasitic c=1f
XCwj2 j2 gnd cparasitic c=1f
XCwj3 j3 gnd cparasitic c=1f
.ends div8
