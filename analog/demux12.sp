* demux12: CML 1:2 demultiplexer of npn13G2 latches (sagmar lane, demux trees).
*
* q0 takes the bit present at the falling edge of ck (latches A1 A2 A3: master-slave-master),
* q1 the bit present at the rising edge (latches B1 B2: master-slave). A3 and B2 are both
* transparent while ck is high, so q0 and q1 change together after each rising edge of ck and each
* holds for a whole clock period (two input bits). Inputs and outputs are top-level CML
* (collector loads to vcc); the clock alone is shifted down by one emitter follower pair, so the
* two-level latches keep their lv NMOS tail above 0.23 V at slow_cold.
*
* itail: the cell's whole current from vcc (A): 3 mA, 1.5 mA, 0.75 mA at the 4, 2, 1 GHz levels
* (the architecture's power table, Budgets). Every current is a whole number of 5 um fingers of
* the bias line's device (one finger of the vbn diode, 50 uA at the diode's Vds, ~55 uA at the
* 0.8..1.0 V the tails and sinks here sit at, tt). With nu = itail / 55 uA (rounded), each of the
* five latches takes nl = floor(nu/6) fingers and each of the two clock followers
* nf = floor((nu - 5 nl)/2), so the cell draws (~55 uA a finger, tt)
*   itail 3 mA:    5 x 9 + 2 x 5 = 55 fingers, ~3.0 mA (latch 0.50 mA, follower 0.28 mA)
*   itail 1.5 mA:  5 x 4 + 2 x 3 = 26 fingers, ~1.43 mA (latch 0.22 mA, follower 0.17 mA)
*   itail 0.75 mA: 5 x 2 + 2 x 2 = 14 fingers, ~0.77 mA (latch 0.11 mA, follower 0.11 mA)
* (the sidedemux bench prints the current it measures). Loads scale as 1/(latch current) for
* ~160 mV single-ended (320 mVppd) at every level.
* Voltage budget (scratch transients of the sidedemux bench's circuit at slow_cold and fast_cold):
* at the operating point every npn13G2 here has Vce <= 1.06 V and Vcb >= -0.17 V; the lv tails
* and sinks stay under 1.23 V. Switching at 8 GHz as a retimer with q1 unloaded (as the bench and
* the lane use it), q1 undershoots to ~0.23 V under vcc at its edges, and the B2 latch's data and
* hold pairs reach Vcb = -0.21 V (slow_cold) and -0.22 V (fast_cold) for a few ps.
* npn13G2: Nx=1 everywhere (the smallest device; 0.5 mA in one emitter is near 250 GHz fT: the
* 4 GHz level's 8 Gb/s data and its use as an 8 GHz retimer need no more). selft=0 on every
* npn13G2: the kit's self-heating network stops ngspice transients of CML latches ("temperature
* limiting function received NaN"); the warmest device here (0.5 mA at Vce ~1 V, Rth ~11 K/mW for
* Nx=1) would run ~5 K above the corner's temperature.

.subckt demux12 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n vbn vcc gnd itail=3m
.param nu={floor(itail/55u + 0.5)}
.param nl={max(1, floor(nu/6))}
.param nf={max(1, floor((nu - 5*nl)/2))}
* Clock followers: one pair serves all five latches. The falling edge of the shifted clock is the
* follower's sink current into the ten clock-pair bases and the spine (~40 fF a side at the 3 mA
* level): 0.28 mA gives ~25 ps for a 160..175 mV edge, inside the 62.5 ps half period of an 8 GHz
* clock when the cell retimes a divider output. Nx=1, at about the latches' density, so the clock
* pair's Vcb stays near 0 V.
XQfp vcc ck_p ckl_p gnd npn13G2 Nx=1 selft=0
XQfn vcc ck_n ckl_n gnd npn13G2 Nx=1 selft=0
* Follower sinks: nf fingers of the bias line's device behind an rppd that drops ~0.7 V, so the
* lv sink's drain sits at ckl - 0.7 V = 0.65..1.15 V over the corners (ckl itself, one Vbe under
* vcc, reaches 1.75 V at fast_cold: over the 1.32 V rule). w=0.5u; the length takes out the heads.
* MOS junction areas: the kit's ng-based defaults (as=0), the same as the bias diode's.
.param rfl={(0.7/(nf*55u) - 140)*0.5u/260}
XRfp ckl_p sfp gnd rppd w=0.5u l={rfl}
XRfn ckl_n sfn gnd rppd w=0.5u l={rfl}
XMfp sfp vbn gnd gnd sg13_lv_nmos w={5u*nf} l=0.5u ng={nf}
XMfn sfn vbn gnd gnd sg13_lv_nmos w={5u*nf} l=0.5u ng={nf}
* Estimated wire of the shifted clock spine across five latches (~60 um of Metal2).
XCwp ckl_p gnd cparasitic c=6f
XCwn ckl_n gnd cparasitic c=6f

* q0 path: A1 transparent with ck high captures the bit present at the falling edge; A2
* (transparent with ck low) holds it through the next high half; A3 (transparent with ck high)
* passes it to q0 after the rising edge, together with q1.
XA1 d_p d_n ckl_p ckl_n a1_p a1_n vbn vcc gnd demux12_lat nl={nl}
XA2 a1_p a1_n ckl_n ckl_p a2_p a2_n vbn vcc gnd demux12_lat nl={nl}
XA3 a2_p a2_n ckl_p ckl_n q0_p q0_n vbn vcc gnd demux12_lat nl={nl}
* q1 path: B1 transparent with ck low (captures at the rising edge), B2 with ck high.
XB1 d_p d_n ckl_n ckl_p b1_p b1_n vbn vcc gnd demux12_lat nl={nl}
XB2 b1_p b1_n ckl_p ckl_n q1_p q1_n vbn vcc gnd demux12_lat nl={nl}
.ends demux12

* One CML latch: transparent while c_p - c_n is high. Two levels: the data and hold pairs on top
* (bases at top-level CML), the clock pair below (bases one Vbe down), an lv NMOS tail of nl
* fingers (~nl x 55 uA).
.subckt demux12_lat d_p d_n c_p c_n q_p q_n vbn vcc gnd nl=10
* Loads: rppd for 160 mV (320 mVppd) at nl x 55 uA (323 ohm at 0.50 mA, 727 ohm at 0.22 mA,
* 1.45 kohm at 0.11 mA): the hold and data pairs' Vcb (-swing) stays at -0.17 V at slow_cold's
* operating point (170 mV gave -0.18 V there, and -0.22 V in 8 GHz switching), the swing at
* 300 mVppd or more at every corner. Width 1 um at 0.5 mA and 0.5 um (the narrowest used) below; the length takes out the
* two heads (~35 ohm um each).
.param ilat={nl*55u}
.param wr={max(0.5u, min(1u, ilat*2e-3))}
.param lr={(0.16/ilat - 70e-6/wr)*wr/260}
XRp vcc q_p gnd rppd w={wr} l={lr}
XRn vcc q_n gnd rppd w={wr} l={lr}
* Data pair, hold pair (cross-coupled, same size: regeneration as fast as tracking) and clock pair
* (steers the whole tail to the data or the hold pair): Nx=1, see the header.
XQd1 q_n d_p ea gnd npn13G2 Nx=1 selft=0
XQd2 q_p d_n ea gnd npn13G2 Nx=1 selft=0
XQh1 q_n q_p eb gnd npn13G2 Nx=1 selft=0
XQh2 q_p q_n eb gnd npn13G2 Nx=1 selft=0
XQc1 ea c_p et gnd npn13G2 Nx=1 selft=0
XQc2 eb c_n et gnd npn13G2 Nx=1 selft=0
* Tail: nl fingers of the bias line's device at et ~0.75 V (0.5..0.85 V over the corners); the
* kit's ng-based junction areas, as the bias diode.
XMt et vbn gnd gnd sg13_lv_nmos w={5u*nl} l=0.5u ng={nl}
* Estimated wire loads: each output runs ~30 um to the next latch and its own hold pair.
XCwp q_p gnd cparasitic c=4f
XCwn q_n gnd cparasitic c=4f
.ends demux12_lat
