* ctle: two emitter-degenerated npn13G2 stages with switched emitter capacitors (sagmar lane).
* Ports: in_p in_n out_p out_n boost0 boost1 boost2 mute vbn vcc vddl gnd (Block interfaces).
* First cut: stage 1 (3 mA) and stage 2 (5 mA), each a degenerated pair whose emitter capacitance
* (boost[2:0], binary weighted) sets the peaking; mute steers stage 1's tail to a pair whose bases sit
* at the input's mean. The HBTs carry selft=0: their self-heating network stops ngspice (see the
* design notes); at ~1.5 mW a device the rise is a few K. Sizes from scratch runs through the
* channel at tt; the lane bench chooses the boost code per corner from a CTLE-output eye run.
* MOS junction areas: the kit's ng-based defaults (as = 0).
.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 mute vbn vcc vddl gnd
* Shared rppd ~126 ohm above both loads: drops 3 mA x 126 ohm = 0.38 V, so stage 2 (bases at x1p/x1n)
* keeps Vcb >= -0.2 V at slow_cold and Vce <= 1.4 V at fast_cold.
XRcm1 vcc top1 gnd rppd w=4u l=1.795u
* Stage-1 loads: rsil ~150 ohm a side (1.5 mA each: ~0.22 V of swing headroom); rsil, as the degeneration,
* so the DC gain (load over degeneration) holds over the resistor corners.
XRl1a top1 x1n gnd rsil w=2u l=41.779u
XRl1b top1 x1p gnd rsil w=2u l=41.779u
* Input pair, Nx=1 at 1.5 mA a side (near peak fT); bases at the termination's vcm.
XQ1a x1n in_p e1a gnd npn13G2 Nx=1 selft=0
XQ1b x1p in_n e1b gnd npn13G2 Nx=1 selft=0
* Degeneration rsil ~176 ohm per emitter: flat gain well below the peaking, linear for 800 mVppd in.
XRs1a e1a t1 gnd rsil w=2u l=48.958u
XRs1b e1b t1 gnd rsil w=2u l=48.958u
* Stage-1 tail: 3 mA (m=30 of the bias line's device); its gate is vbn, or gnd while muted.
XMt1 t1 g1 gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=30
* Mute pair: takes stage 1's tail when mute is high; its bases sit at the input's mean, so the output
* common mode stays where it was while the difference is nulled.
XQma x1n vmb em gnd npn13G2 Nx=1 selft=0
XQmb x1p vmb em gnd npn13G2 Nx=1 selft=0
* Mute tail: 3 mA, on only while muted (gate g2).
XMtm em g2 gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=30
* ~10 kohm rppd from each input to the mute pair's bases: the input's common mode, loading the
* 50 ohm termination by 0.5 %.
XRma in_p vmb gnd rppd w=0.5u l=19.19u
XRmb in_n vmb gnd rppd w=0.5u l=19.19u
* cap_cmim 10u x 10u (~150 fF): holds the mute bases at the mean of the data.
XCmb vmb gnd cap_cmim w=10u l=10u
* Mute inverter at vddl (minimum devices; it drives two small switch gates).
XMinvn muteb mute gnd gnd sg13_lv_nmos w=1u l=0.13u
XMinvp muteb mute vddl vddl sg13_lv_pmos w=2u l=0.13u
* Tail gate switches: g1 = vbn (run) or gnd (mute); g2 the opposite. Small lv devices at vddl levels.
XMp1 vbn muteb g1 gnd sg13_lv_nmos w=2u l=0.13u
XMd1 g1 mute gnd gnd sg13_lv_nmos w=1u l=0.13u
XMp2 vbn mute g2 gnd sg13_lv_nmos w=2u l=0.13u
XMd2 g2 muteb gnd gnd sg13_lv_nmos w=1u l=0.13u
* cap_cmim 10u x 10u on each tail gate: keeps the switches' kick off the gates.
XCg1 g1 gnd cap_cmim w=10u l=10u
XCg2 g2 gnd cap_cmim w=10u l=10u
* Boost bank, stage 1: three binary-weighted emitter capacitor pairs (~120, 240, 480 fF a side),
* each pair joined across the emitters by an lv NMOS switch (boost0..2) at a node that rhigh holds
* at gnd, so the switch sees 0..vddl only. Each step adds a zero lower in frequency: more peaking.
XC10a e1a x10 cap_cmim w=8.89u l=8.89u
XC10b e1b y10 cap_cmim w=8.89u l=8.89u
XM10 x10 boost0 y10 gnd sg13_lv_nmos w=3.6u l=0.13u ng=1
* rhigh ~20 kohm: the switch node's DC level (gnd), far above the capacitors' impedance at GHz.
XR10a x10 gnd gnd rhigh w=0.5u l=7.5u
XR10b y10 gnd gnd rhigh w=0.5u l=7.5u
XC11a e1a x11 cap_cmim w=12.60u l=12.60u
XC11b e1b y11 cap_cmim w=12.60u l=12.60u
XM11 x11 boost1 y11 gnd sg13_lv_nmos w=7.2u l=0.13u ng=1
XR11a x11 gnd gnd rhigh w=0.5u l=7.5u
XR11b y11 gnd gnd rhigh w=0.5u l=7.5u
XC12a e1a x12 cap_cmim w=17.84u l=17.84u
XC12b e1b y12 cap_cmim w=17.84u l=17.84u
XM12 x12 boost2 y12 gnd sg13_lv_nmos w=14.4u l=0.13u ng=2
XR12a x12 gnd gnd rhigh w=0.5u l=7.5u
XR12b y12 gnd gnd rhigh w=0.5u l=7.5u
* Boost bank, stage 2: the same scheme with ~200, 400, 800 fF a side for its lower degeneration.
XC20a e2a x20 cap_cmim w=11.49u l=11.49u
XC20b e2b y20 cap_cmim w=11.49u l=11.49u
XM20 x20 boost0 y20 gnd sg13_lv_nmos w=6.0u l=0.13u ng=1
XR20a x20 gnd gnd rhigh w=0.5u l=7.5u
XR20b y20 gnd gnd rhigh w=0.5u l=7.5u
XC21a e2a x21 cap_cmim w=16.28u l=16.28u
XC21b e2b y21 cap_cmim w=16.28u l=16.28u
XM21 x21 boost1 y21 gnd sg13_lv_nmos w=12.0u l=0.13u ng=2
XR21a x21 gnd gnd rhigh w=0.5u l=7.5u
XR21b y21 gnd gnd rhigh w=0.5u l=7.5u
XC22a e2a x22 cap_cmim w=23.04u l=23.04u
XC22b e2b y22 cap_cmim w=23.04u l=23.04u
XM22 x22 boost2 y22 gnd sg13_lv_nmos w=24.0u l=0.13u ng=4
XR22a x22 gnd gnd rhigh w=0.5u l=7.5u
XR22b y22 gnd gnd rhigh w=0.5u l=7.5u
* Stage-2 loads: rsil ~65 ohm a side to vcc: output at the top CML level, ~0.33 V of swing per side
* at full steering of 5 mA.
XRl2a vcc out_n gnd rsil w=3u l=26.660u
XRl2b vcc out_p gnd rsil w=3u l=26.660u
* Collector rppd ~97 ohm: takes up part of vcc - Vce so that Vce <= 1.4 V at fast_cold.
XRx2a out_n c2a gnd rppd w=2u l=0.617u
XRx2b out_p c2b gnd rppd w=2u l=0.617u
* Stage-2 pair, Nx=2 at 2.5 mA a side.
XQ2a c2a x1p e2a gnd npn13G2 Nx=2 selft=0
XQ2b c2b x1n e2b gnd npn13G2 Nx=2 selft=0
* Stage-2 degeneration rsil ~100 ohm per emitter.
XRs2a e2a t2 gnd rsil w=2u l=27.422u
XRs2b e2b t2 gnd rsil w=2u l=27.422u
* Stage-2 tail: 5 mA (m=50). Total from vcc ~8 mA (budget 10 mA).
XMt2 t2 vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=50
* Estimated wires: the output fan-out to five latch inputs (~200 um a side is added in the lane top;
* this is the block's own 40 fF of output routing), stage-1 nodes and the input strap.
XCwo1 out_p gnd cparasitic c=40f
XCwo2 out_n gnd cparasitic c=40f
XCwx1 x1p gnd cparasitic c=4f
XCwx2 x1n gnd cparasitic c=4f
XCwi1 in_p gnd cparasitic c=6f
XCwi2 in_n gnd cparasitic c=6f
.ends ctle
