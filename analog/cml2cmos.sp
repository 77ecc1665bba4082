* cml2cmos: CML to 1.2 V CMOS converter for the 1 Gb/s outputs and the 1 GHz clock
.subckt cml2cmos in_p in_n out vbn vcc vddl gnd
* emitter followers
* selft=0: ~70 uW, under 1 K of self-heating
XQfp vcc in_p e_p gnd npn13G2 Nx=1 selft=0
XQfn vcc in_n e_n gnd npn13G2 Nx=1 selft=0
* level divider
* ratio 0.655: tail over 0.23 V at slow_cold, gates under vddl at fast_cold
XR1p e_p s_p gnd rppd w=1u l=29u
XR2p s_p gnd gnd rppd w=1u l=55u
XR1n e_n s_n gnd rppd w=1u l=29u
XR2n s_n gnd gnd rppd w=1u l=55u
* speed-up caps
* ~45 fF balance the 8u gates
XC1p e_p s_p cap_cmim w=5.5u l=5.5u
XC1n e_n s_n cap_cmim w=5.5u l=5.5u
* input pair
* 8u: low vgs at 30 uA, for the tail's headroom
XM1 d1 s_n tl gnd sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM2 a s_p tl gnd sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
* diode loads
* 4u: drains high enough for the pair at slow_hot
XM3 d1 d1 vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM4 a a vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* tail
* ~60 uA, 6u of the bias device
XM5 tl vbn gnd gnd sg13_lv_nmos w=6u l=0.5u as=1.74p ad=1.74p ps=12.58u pd=12.58u
* differential to single ended
XM6 b a vddl vddl sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM6x m d1 vddl vddl sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XM7x m m gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM7 b m gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* first inverter
* high threshold evens the duty
XM8 c b gnd gnd sg13_lv_nmos w=0.55u l=0.13u as=0.16p ad=0.16p ps=1.68u pd=1.68u
XM9 c b vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* output inverter
XM10 out c gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM11 out c vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* estimated wires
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
