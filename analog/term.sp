* term: receive pad, ESD and 100 ohm differential termination to an on-die common mode.
*
* Per side: pad metal and ESD diodes on the pad, 50 ohm rppd from the pad to vcm, and a short
* rsil strap and series metal from the pad to the CTLE input (out_p/out_n). vcm is made on die
* by an rppd divider from vcc and decoupled to gnd by cap_cmim; the signal path upstream is AC
* coupled, so the pads sit at vcm.
*
* vcm = 0.70 * vcc: 1.75 V at 2.5 V (1.66 V at 2.375 V, 1.84 V at 2.625 V). The CTLE's first pair
* takes its npn13G2 bases at vcm: with Vbe 0.85..1.0 V the emitters sit at 0.66 V or more at
* slow_cold (tail Vds >= 0.23 V with 0.2 V of signal per side to spare), and a first-stage
* collector drop between about 0.32 V (Vce <= 1.4 V at fast_cold) and 0.71 V (Vcb >= -0.2 V at
* slow_cold) fits both limits. The divider tracks vcc, so the CTLE's collector-to-base headroom
* does too. The CTLE's base current (a few uA) flows through the divider's 2.8 kohm Thevenin
* resistance: ~3 mV per uA drop of vcm.
*
* Capacitance budget per side (pad + ESD + metal <= 200 fF): pad 48 fF + ESD straps 2 fF,
* diodevdd_2kv 24 fF and diodevss_2kv 22 fF at a 1.75 V pad, rppd 2 fF, series strap and metal
* 10 fF: ~108 fF at tt.
* Wire and pad loads are estimates (cparasitic, the kit's, follows the corner) until drawn.
* Resistance corners: rppd 234..286 ohm/sq with fixed contact heads keep 100 ohm within
* about +-9 % (limit +-12 %).
*
* Ports: pad_p pad_n out_p out_n vcm vcc gnd (Block interfaces of the sagmar lane, section Ports).
.subckt term pad_p pad_n out_p out_n vcm vcc gnd

* ---- side p -----------------------------------------------------------------------------------
* Pad: 80 x 80 um TopMetal2 over TopMetal1, no lower metal under it (TopMetal1 to substrate
* 5.65 aF/um2 x 6400 um2 + 37.4 aF/um x 320 um = 48 fF), plus 2 fF of strap to the ESD diodes.
XCpadp pad_p gnd cparasitic c=50f
* ESD: the kit's 2 kV diodes to vcc and to gnd; reverse biased at vcm (1.75 V): no DC current.
XDup vcc pad_p gnd diodevdd_2kv
XDdp vcc pad_p gnd diodevss_2kv
* Termination: two 6 x 2.04 um rppd in parallel (m=2): 2 x (260 x 0.34 sq + 2 x 5.8 ohm heads)
* = 50.0 ohm at typ; 12 um of width keeps the +-2 mA peak signal current far below the rppd
* current density limit; its body adds ~2 fF at the pad end.
XRtp pad_p vcm gnd rppd w=6u l=2.04u m=2
* Series path to the CTLE input: a drawn rsil strap, 10 x 1 um (7 ohm/sq x 0.1 sq + 2 x 0.45 ohm
* heads = 1.6 ohm), then ~100 um of 4 um TopMetal1 (25 sq x 18 mohm/sq = 0.45 ohm, not a separate
* element; 5.65 aF/um2 x 400 um2 + 37.4 aF/um x 208 um = 10 fF, half at each end). The strap keeps
* the termination node and the CTLE input apart as drawn nodes; with ~50 fF of CTLE input behind
* 2 ohm the pole is above 1 THz; 10 um of width for a low, well-defined head resistance.
XCm1p pad_p gnd cparasitic c=5f
XRsp pad_p out_p gnd rsil w=10u l=1u
XCm2p out_p gnd cparasitic c=5f

* ---- side n (mirror of side p) ----------------------------------------------------------------
XCpadn pad_n gnd cparasitic c=50f
XDun vcc pad_n gnd diodevdd_2kv
XDdn vcc pad_n gnd diodevss_2kv
XRtn pad_n vcm gnd rppd w=6u l=2.04u m=2
XCm1n pad_n gnd cparasitic c=5f
XRsn pad_n out_n gnd rsil w=10u l=1u
XCm2n out_n gnd cparasitic c=5f

* ---- common mode --------------------------------------------------------------------------------
* Divider of ten equal rppd units (2 x 10 um: 260 x 5 sq + 2 x 17.5 ohm heads = 1.34 kohm),
* 3 from vcc and 7 to gnd: ratio 0.70 set by unit count, so it holds over the resistor corners;
* 13.4 kohm in all draws 187 uA at 2.5 V; Thevenin resistance 2.1 x 1.34 k = 2.8 kohm.
XRv1 vcc vcm_t1 gnd rppd w=2u l=10u
XRv2 vcm_t1 vcm_t2 gnd rppd w=2u l=10u
XRv3 vcm_t2 vcm gnd rppd w=2u l=10u
XRv4 vcm vcm_b1 gnd rppd w=2u l=10u
XRv5 vcm_b1 vcm_b2 gnd rppd w=2u l=10u
XRv6 vcm_b2 vcm_b3 gnd rppd w=2u l=10u
XRv7 vcm_b3 vcm_b4 gnd rppd w=2u l=10u
XRv8 vcm_b4 vcm_b5 gnd rppd w=2u l=10u
XRv9 vcm_b5 vcm_b6 gnd rppd w=2u l=10u
XRv10 vcm_b6 gnd gnd rppd w=2u l=10u
* Decoupling: four 36 x 36 um cap_cmim (1.94 pF each, 7.8 pF): 20 ohm at 1 GHz, so the common
* mode sees the two 50 ohm halves in parallel (25 ohm) to ground above ~1 GHz; with the 2.8 kohm
* divider it filters vcc above ~7 MHz.
XCv1 vcm gnd cap_cmim w=36u l=36u
XCv2 vcm gnd cap_cmim w=36u l=36u
XCv3 vcm gnd cap_cmim w=36u l=36u
XCv4 vcm gnd cap_cmim w=36u l=36u
* vcm wiring to both terminations and the decoupling: ~150 um of 2 um Metal5 (estimate).
XCvw vcm gnd cparasitic c=4f

.ends term
