* div2: CML divide-by-2 of npn13G2 latches with a CMOS preset (sagmar lane, clock dividers).
*
* Master (transparent while ck is low) and slave (transparent while ck is high) in a loop with
* one inversion: s toggles after each rising edge of ck, m after each falling edge, so m and s are
* in quadrature at half the input frequency. Clock input and outputs are top-level CML; the clock
* is shifted down by one emitter follower pair for the clock pairs.
*
* Preset: rst high (CMOS, 0/vddl) makes m_p - m_n and s_p - s_n low. Under each latch a preset
* transistor Qpre (base x) sits beside the clock pair and, when x is above the clock pair's high
* base, takes the whole tail and sends it through a cascode Qcas (base at vcc through a base
* stopper) into the load of m_p (s_p): q_p - q_n is then low in either clock phase, at the
* latch's own swing. x is the emitter of a small follower Qx whose base y is vcc while rst is high
* and vcc - 0.45 V while rst is low (a switched ~24 uA in an rppd from vcc):
*   preset: x sits ~0.09..0.10 V above the clock pair's high base (Qx runs at a lower current
*           density than the clock followers), so Qpre takes ~97 % of the tail;
*   run:    x sits ~0.2 V below the clock pair's crossing level, so Qpre carries well under 0.1 %
*           of the tail even while both clock bases pass mid-swing (a preset transistor only
*           60 mV below that level kicked m_p at every clock edge and the divider divided
*           irregularly; see the design notes).
* (x figures: scratch transients of the sidedemux bench's circuit at slow_cold and fast_cold.)
* Qcas keeps every HBT inside the 1.4 V Vce rule: without it Qpre would span q_p to the tail
* node (~1.9 V at fast_cold). Only sg13_hv_nmos devices meet the 1.3..2.6 V nodes y and x; the lv
* devices stay at vddl or near the bias line's levels (<= 1.32 V across any two terminals).
* After rst falls, the divider runs from the preset state: m first goes high (at once if ck is
* low, else after the next falling edge), then s follows at the next rising edge. The preset lets
* go 60..120 ps after the rst edge over the corners (rst behind 300 ohm with 50 ps edges; scratch
* runs with the rst edge stepped across a clock period); a release within ~15 ps before a rising
* clock edge leaves the first toggle undecided, so rst must reach the divider clear of that point
* (the sidedemux bench places it 25..38 ps clear at every corner). The release is not retimed on the clock.
* Voltage budget (scratch transients of the sidedemux bench's circuit, 2.5 ns with both rst
* edges): at the operating point every npn13G2 has Vce <= 1.06 V (fast_cold) and Vcb >= -0.17 V
* (slow_cold), every lv device <= 1.26 V. In the ~0.1 ns after rst falls the kick takes x below its
* level: Qx's Vce reaches 1.38 V (fast_cold); in the ~0.2 ns after rst rises it lifts x ~0.2 V
* above its preset level: Qpre's Vcb reaches -0.38 V (slow_cold) and -0.44 V (fast_cold). rst_d's
* own edge overshoot reaches 1.32 V at fast_cold.
*
* itail: the cell's whole current from vcc (A): 3 mA, 1.5 mA, 0.75 mA for 8->4, 4->2, 2->1 GHz
* (the architecture's power table, Budgets). Every current is a whole number of 5 um fingers of
* the bias line's device (one finger of the vbn diode, 50 uA at the diode's Vds, ~55 uA at the
* 0.8..1.0 V the tails and sinks here sit at, tt). With nu = itail / 55 uA (rounded), the preset
* level takes one finger's worth (two half fingers, ~24 uA each, for y and x), each clock
* follower nf = max(2, round(nu/10)) and each latch nl = floor((nu - 1 - 2 nf)/2), so the cell
* draws (rst low; ~55 uA a finger, tt)
*   itail 3 mA:    2 x 21 + 2 x 6 + 1 = 55 fingers, ~3.0 mA (latch 1.16 mA, follower 0.33 mA)
*   itail 1.5 mA:  2 x 10 + 2 x 3 + 1 = 27 fingers, ~1.49 mA (latch 0.55 mA, follower 0.17 mA)
*   itail 0.75 mA: 2 x 4 + 2 x 2 + 1 = 13 fingers, ~0.72 mA (latch 0.22 mA, follower 0.11 mA)
* (the sidedemux bench prints the current it measures). While rst is high the y switch is off and
* the cell draws ~24 uA less.
* npn13G2: Nx=1 in the latches and followers (1.15 mA in one emitter is near 310 GHz fT).
* selft=0 on every npn13G2: the kit's self-heating network stops ngspice transients of CML latches
* ("temperature limiting function received NaN"); the warmest device here (1.15 mA at Vce ~1 V,
* Rth ~11 K/mW for Nx=1) would run ~13 K above the corner's temperature, the rest a few K.

.subckt div2 ck_p ck_n rst m_p m_n s_p s_n vbn vcc vddl gnd itail=3m
.param nu={floor(itail/55u + 0.5)}
.param nf={max(2, floor(nu/10 + 0.5))}
.param nl={max(2, floor((nu - 1 - 2*nf)/2))}
* Clock followers: Nx=1 at nf fingers (0.33 mA at 8 GHz: ~15 ps falling edges into the two clock
* pairs, the preset transistors' bases and the spine, ~25 fF a side).
XQfp vcc ck_p ckl_p gnd npn13G2 Nx=1 selft=0
XQfn vcc ck_n ckl_n gnd npn13G2 Nx=1 selft=0
* Follower sinks: nf fingers behind an rppd that drops ~0.7 V, so the lv sink's drain sits at
* 0.65..1.15 V over the corners (ckl, one Vbe under vcc, reaches 1.75 V at fast_cold).
* MOS junction areas of the tail-type devices: the kit's ng-based defaults (as=0), as the bias
* diode's; the inverters' and hv devices' are written out.
.param rfl={(0.7/(nf*55u) - 140)*0.5u/260}
XRfp ckl_p sfp gnd rppd w=0.5u l={rfl}
XRfn ckl_n sfn gnd rppd w=0.5u l={rfl}
XMfp sfp vbn gnd gnd sg13_lv_nmos w={5u*nf} l=0.5u ng={nf}
XMfn sfn vbn gnd gnd sg13_lv_nmos w={5u*nf} l=0.5u ng={nf}
* Estimated wire of the shifted clock to the two latches (~30 um).
XCwp ckl_p gnd cparasitic c=3f
XCwn ckl_n gnd cparasitic c=3f

* Master: transparent with ck low, data = the slave's output inverted.
XM s_n s_p ckl_n ckl_p m_p m_n x cb vbn vcc gnd div2_lat nl={nl}
* Slave: transparent with ck high, data = the master's output.
XS m_p m_n ckl_p ckl_n s_p s_n x cb vbn vcc gnd div2_lat nl={nl}

* Preset level: two lv inverters at vddl. rst_b drives the second and, through a gate resistor,
* the y switch; rst_d drives the two kick capacitors (~35 fF), sized 3u/6u: with a minimum second
* inverter the release came ~80 ps later at slow_hot than at fast_cold, now ~62 ps (the rst edge
* at which the first toggle moves by a clock period, scratch runs). Junction areas: w x 0.29u.
XMip rst_b rst vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMin rst_b rst gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdp rst_d rst_b vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2 as=0.87p ad=1.74p ps=7.16u pd=12.58u
XMdn rst_d rst_b gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* y: rppd ~18.7 kohm from vcc (0.5u x 36u); ~24 uA pulled through it while rst is low gives the
* 0.45 V step (0.40..0.50 V over the res corners). It carries only Qx's base current otherwise.
XRy vcc y gnd rppd w=0.5u l=36u
* Kick capacitors: y's ~19 kohm and ~25 fF alone would move y with a ~0.45 ns time constant, and
* x, left to its 24 uA sink once Qx turns off, would take ~0.15 ns to fall the 0.1 V that hands
* the tail back to the clock pair: the divider left its preset over several clock periods with
* runt pulses at m, and where that release crossed a clock edge the first toggle came a period
* early or late (scratch runs and the sidedemux bench, see the design notes). cap_cmim from rst_d
* steps y (3.2u x 3.2u, ~15 fF against ~25 fF) and x (3.65u x 3.65u, ~20 fF against ~40 fF and
* the preset pair's stored charge) down by about the 0.45 V that y then settles to, at the rst
* edge itself.
XCk rst_d y cap_cmim w=3.2u l=3.2u
XCkx rst_d x cap_cmim w=3.65u l=3.65u
* The y switch: an sg13_hv_nmos (its drain meets y, up to vcc) with rst_b on its gate; in run it
* also cascodes the lv sink below; w=4u keeps that sink's drain 0.22..0.45 V above gnd over the
* corners at 25 uA (w=1u left it 0.04 V at slow_hot).
XMsy y gsy sy gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Gate resistor, rppd ~5.3 kohm (0.5u x 10u): the switch's gate follows rst_b within ~50 ps, and
* its gate-drain charge reaches y spread over that time rather than as a step just before the
* kick (a step lifted y and, through the kick capacitor, rst_d to 1.32 V at fast_cold).
XRgy rst_b gsy gnd rppd w=0.5u l=10u
* The step's current: half a finger of the bias line's device (2.5u, ~24 uA).
XMky sy vbn gnd gnd sg13_lv_nmos w=2.5u l=0.5u ng=1
* x follower: Nx chosen so that Qx at ~24 uA runs ~50 times below the clock followers' density
* (Nx=4 at 0.33 mA, 8 at 0.17 mA, 10 at 0.11 mA): x is ~0.07..0.1 V above the clock pair's high
* base in preset. Vce = 0.45 V + Vbe: ~1.15..1.18 V in run at slow_cold and fast_cold, one Vbe
* in preset.
XQx vcc y x gnd npn13G2 Nx={min(10, max(1, floor(25/nf + 0.5)))} selft=0
* x's sink: ~24 uA (half a finger) under an sg13_hv_nmos cascode with its gate at vddl, which
* takes x's 1.3..1.8 V and leaves the lv device 0.22..0.45 V (w=4u, as the y switch).
XMcx x vddl sx gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMkx sx vbn gnd gnd sg13_lv_nmos w=2.5u l=0.5u ng=1
* Base stopper of the two cascodes: rppd ~1 kohm from vcc (0.5u x 1.7u). Their base current
* (~2 uA each while rst is high) drops ~4 mV. Tied to vcc directly, the cascodes stopped a
* simulation started from 0 V with the supply on at its first time point (2.6 V across both
* junctions); the resistor also keeps the supply's ringing off their bases.
XRcb vcc cb gnd rppd w=0.5u l=1.7u
* Estimated wires: y and x run to both latches (~40 um each).
XCwy y gnd cparasitic c=4f
XCwx x gnd cparasitic c=4f
.ends div2

* One CML latch with preset: transparent while c_p - c_n is high; Qpre (base x) takes the tail
* and Qcas sends it into q_p's load, which forces q_p - q_n low in either clock phase.
.subckt div2_lat d_p d_n c_p c_n q_p q_n x cb vbn vcc gnd nl=23
* Loads: rppd for 160 mV (320 mVppd) at nl x 55 uA (139 ohm at 1.16 mA, 291 ohm at 0.55 mA,
* 727 ohm at 0.22 mA); width 2 um per mA (0.5 um at least), the length takes out the two heads.
* 160 mV keeps the hold and data pairs' Vcb (-swing) at -0.17 V at slow_cold's operating point
* (170 mV gave -0.18 V, and -0.22 V in 8 GHz switching), and 300 mVppd at the lowest corner.
.param ilat={nl*55u}
.param wr={max(0.5u, ilat*2e-3)}
.param lr={(0.16/ilat - 70e-6/wr)*wr/260}
XRp vcc q_p gnd rppd w={wr} l={lr}
XRn vcc q_n gnd rppd w={wr} l={lr}
* Data, hold and clock pairs: Nx=1 (see the header).
XQd1 q_n d_p ea gnd npn13G2 Nx=1 selft=0
XQd2 q_p d_n ea gnd npn13G2 Nx=1 selft=0
XQh1 q_n q_p eb gnd npn13G2 Nx=1 selft=0
XQh2 q_p q_n eb gnd npn13G2 Nx=1 selft=0
XQc1 ea c_p et gnd npn13G2 Nx=1 selft=0
XQc2 eb c_n et gnd npn13G2 Nx=1 selft=0
* Preset pair: Nx=1 (the whole tail only while rst is high). Qcas's base cb sits at vcc through
* the base stopper: its Vcb is -I x R at worst, and in run it holds Qpre's collector near
* vcc - 0.6 V (Qpre's Vce ~1.2 V).
XQcas q_p cb pp gnd npn13G2 Nx=1 selft=0
XQpre pp x et gnd npn13G2 Nx=1 selft=0
* Tail: nl fingers of the bias line's device.
XMt et vbn gnd gnd sg13_lv_nmos w={5u*nl} l=0.5u ng={nl}
* Estimated wire loads: each output runs ~30 um to the other latch and its own hold pair.
XCwp q_p gnd cparasitic c=4f
XCwn q_n gnd cparasitic c=4f
.ends div2_lat
