* div8: CMOS divide-by-8, the 125 MHz word clock from the 1 GHz clock

.subckt div8_dffr d ck ckb rs rsb q vddl gnd
* master input gate
XMt1n d ckb x1 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMt1p d ck x1 vddl sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* master nand
XMa1n x2 x1 xa gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMa2n xa rsb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMa1p x2 x1 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMa2p x2 rsb vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* master keeper
XMk1n x3 x2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk1p x3 x2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMt2n x3 ck x1 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMt2p x3 ckb x1 vddl sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* slave input gate
XMt3n x2 ck y1 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMt3p x2 ckb y1 vddl sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* slave nor
XMo1n y2 y1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMo2n y2 rs gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMo1p ya y1 vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo2p y2 rs ya vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* slave keeper
XMk2n y3 y2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk2p y3 y2 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMt4n y3 ckb y1 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMt4p y3 ck y1 vddl sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* output inverters
XMb1n yb y2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMb1p yb y2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMb2n q yb gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMb2p q yb vddl vddl sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u
* estimated wires
XCwx1 x1 gnd cparasitic c=0.5f
XCwx2 x2 gnd cparasitic c=0.5f
XCwy1 y1 gnd cparasitic c=0.5f
XCwy2 y2 gnd cparasitic c=0.5f
.ends div8_dffr

.subckt div8 ck1g rst_n wclk vddl gnd
* clock buffer
XMc1n ckb ck1g gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMc1p ckb ck1g vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMc2n ck ckb gnd gnd sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMc2p ck ckb vddl vddl sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
* reset buffer
* the chip reset, low holds the counter; its clock is stopped then
XMr1n rs rst_n gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMr1p rs rst_n vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMr2n rsb rs gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMr2p rsb rs vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* twist
XMtwn j3b j3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMtwp j3b j3 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* johnson counter
XJ0 j3b ck ckb rs rsb j0 vddl gnd div8_dffr
XJ1 j0 ck ckb rs rsb j1 vddl gnd div8_dffr
XJ2 j1 ck ckb rs rsb j2 vddl gnd div8_dffr
XJ3 j2 ck ckb rs rsb j3 vddl gnd div8_dffr
* word clock driver
* 4u/8u: ~100 fF with ~40 ps edges
XMo1n wb j3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMo1p wb j3 vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo2n wclk wb gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMo2p wclk wb vddl vddl sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* estimated wires
XCwck ck gnd cparasitic c=4f
XCwckb ckb gnd cparasitic c=4f
XCwrs rs gnd cparasitic c=4f
XCwrsb rsb gnd cparasitic c=4f
XCwj0 j0 gnd cparasitic c=1f
XCwj1 j1 gnd cparasitic c=1f
XCwj2 j2 gnd cparasitic c=1f
XCwj3 j3 gnd cparasitic c=1f
.ends div8
