* cml2cmos: CML (2.5 V domain) to 1.2 V CMOS converter for the 1 Gb/s outputs and the 1 GHz clock.
*
* in_p/in_n: top-level CML (common mode vcc-0.25 .. vcc-0.08 V, 300..400 mVppd). out: CMOS 0..vddl,
* high when in_p > in_n. Signal path:
*   1. npn13G2 emitter followers from vcc, each loaded by a resistive divider to gnd (ratio 0.62)
*      that is also its bias: the level handed to the CMOS stage is 0.62 x (Vin - Vbe), 0.73..1.11 V
*      over the corners and input common modes, always inside 0..vddl; no sg13_lv device touches a
*      2.5 V node.
*   2. NMOS pair with PMOS diode loads (low gain, low impedance: fast, small swing at a/d1).
*   3. PMOS pair from a/d1 into an NMOS mirror: differential to single-ended with high gain; at balance
*      both PMOS have the same Vsg, so the switching point is the differential zero crossing at every
*      corner and common mode (the duty does not rest on an inverter threshold matching a level).
*   4. Two inverters restore the edges and drive the next stage.
* Current: ~0.14 mA from vcc (the two dividers, tt; 0.11..0.18 mA over the corners), ~0.2 mA static
* from vddl. Scratch runs (1 GHz clock in, 300..400 mVppd, common mode vcc - 0.25 .. vcc - 0.08 V,
* four corners): duty 47..53 %, delay 0.29..0.40 ns, follower Vce <= 1.2 V.
* Devices: MOS junction areas written out (as=ad=w x 0.29u, ps=pd=2 x (w + 0.29u)); estimated wire
* loads as the kit's cparasitic until drawn.
.subckt cml2cmos in_p in_n out vbn vcc vddl gnd
* Followers: Nx=1 at ~70 uA is far under ICMAX (3.5 mA); Vce = vcc - Vemitter <= 1.2 V at fast_cold
* (BVCEO 1.4 V), Vcb = vcc - Vin >= +0.08 V. Their base current (<1 uA) barely loads the CML stage.
* selft=0: the model's self-heating is off; at ~70 uW a device warms by < 1 K, and the kit's thermal
* network stops ngspice's transient in CML circuits (see the design notes).
XQfp vcc in_p e_p gnd npn13G2 Nx=1 selft=0
XQfn vcc in_n e_n gnd npn13G2 Nx=1 selft=0
* Divider: rppd 1u wide (matching; ~1.5 % sheet sigma), 32u over 52u = ratio 0.62 and ~22 kohm in
* all, which sets ~70 uA per follower (0.14 mA from vcc, within the 0.15 mA of the power plan).
* Ratio 0.62 keeps the pair's tail at >= 0.18 V (slow_cold, input common mode vcc - 0.25 V) and its
* gates at <= 1.11 V (fast_cold, vcc - 0.08 V, 400 mVppd), below vddl and the 1.32 V rule.
XR1p e_p s_p gnd rppd w=1u l=32u
XR2p s_p gnd gnd rppd w=1u l=52u
XR1n e_n s_n gnd rppd w=1u l=32u
XR2n s_n gnd gnd rppd w=1u l=52u
* Speed-up caps across the upper resistors: cap_cmim 4u x 4u (~25 fF) balances the pair gate,
* resistor body and wire at s_p/s_n, so the divider is near flat and its ~5 kohm Thevenin resistance
* adds no slow edge (scratch run, tt: 48 ps 10-90 % at s_p - s_n for 48 ps at the input; 3u x 3u
* gave 164 ps, 5u x 5u overshoots by 14 %).
XC1p e_p s_p cap_cmim w=4u l=4u
XC1n e_n s_n cap_cmim w=4u l=4u
* Stage 2 input pair: 4u/0.13u, low Vgs at 30 uA each so the tail keeps headroom at slow_cold.
* in_p high pulls a low (M2), which turns M6 on below: out follows in_p.
XM1 d1 s_n tl gnd sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM2 a s_p tl gnd sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Diode loads 2u/0.13u: a/d1 swing ~0.13 Vpp around vddl - Vsg, fast (1/gm ~ 3 kohm).
XM3 d1 d1 vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM4 a a vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* Tail: the bias line's device at 6u/0.5u, ~60 uA (100 uA per 10u of the vbn diode).
XM5 tl vbn gnd gnd sg13_lv_nmos w=6u l=0.5u as=1.74p ad=1.74p ps=12.58u pd=12.58u
* Stage 3: PMOS 4u (2x the diode loads: ~60 uA each at balance), NMOS mirror 2u/0.13u.
XM6 b a vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM6x m d1 vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM7x m m gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM7 b m gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* First inverter: NMOS 0.7u against PMOS 2u puts its threshold high, which offsets the mirror's
* slower pull-down of b (rise via M6 directly, fall via M6x-M7x-M7): duty 47..53 % over the corners.
XM8 c b gnd gnd sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u
XM9 c b vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* Output inverter 2u/4u: drives one CMOS input and ~20 fF of wire with ~30 ps edges.
XM10 out c gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM11 out c vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Estimated wire loads inside the cell (~10 um of Metal1/2 per net at ~0.1 fF/um, resistor leads
* ~20 um).
XCwep e_p gnd cparasitic c=2f
XCwen e_n gnd cparasitic c=2f
XCwsp s_p gnd cparasitic c=2f
XCwsn s_n gnd cparasitic c=2f
XCwa a gnd cparasitic c=1f
XCwd1 d1 gnd cparasitic c=1f
XCwm m gnd cparasitic c=1f
XCwb b gnd cparasitic c=1f
XCwc c gnd cparasitic c=1f
.ends cml2cmos
