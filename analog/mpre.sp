* mpre: margin preamp with a threshold DAC, in front of the margin latch

.subckt mpre in_p in_n thresh0 thresh1 thresh2 thresh3 thresh4 thresh5 thresh6 out_p out_n vbn vcc
+ vddl gnd

* input followers
* nx=1 at 80 uA: the pair's bases a vbe down
XQf1 vcc in_p f_p gnd npn13G2 Nx=1
XQf2 vcc in_n f_n gnd npn13G2 Nx=1
* level shift
* ~690 ohm: 55 mV more, for the pair's vcb
XRx1 f_p b_p gnd rppd w=1u l=2.4u
XRx2 f_n b_n gnd rppd w=1u l=2.4u
* follower sinks
* 80 uA; the ~5.2 kohm drop keeps the sink under 1.32 V
XRf1 b_p fd_p gnd rppd w=0.5u l=10u
XRf2 b_n fd_n gnd rppd w=0.5u l=10u
XMf1 fd_p vbn gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2
XMf2 fd_n vbn gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2
* degenerated pair
XQ1 c1 b_p e1 gnd npn13G2 Nx=1
XQ2 c2 b_n e2 gnd npn13G2 Nx=1
* degeneration
* ~1.5 kohm between the emitters: linear to +-250 mV
XRe e1 e2 gnd rppd w=1u l=5.7u
* split tails
* 0.2 mA each, m=2; no drop under the emitters
XMt1 e1 vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=2
XMt2 e2 vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=2
* cascodes
* nx=2 on vtt: share the pair's vcb, keep its vce low
XQc1 out_n vtt c1 gnd npn13G2 Nx=2
XQc2 out_p vtt c2 gnd npn13G2 Nx=2
* loads
* ~530 ohm: gain ~0.6; 2u wide for the threshold's symmetry
XRl1 vcc out_p gnd rppd w=2u l=3.85u
XRl2 vcc out_n gnd rppd w=2u l=3.85u
* estimated wires
XCwo1 out_p gnd cparasitic c=4f
XCwo2 out_n gnd cparasitic c=4f
XCwi1 in_p gnd cparasitic c=2f
XCwi2 in_n gnd cparasitic c=2f
XCwb1 b_p gnd cparasitic c=2f
XCwb2 b_n gnd cparasitic c=2f

* threshold dac, units
* ~3 uA a unit; long channel for matching
XMu0 u0 vbn gnd gnd sg13_lv_nmos w=1u l=2.5u m=1
XMu1 u1 vbn gnd gnd sg13_lv_nmos w=1u l=2.5u m=2
XMu2 u2 vbn gnd gnd sg13_lv_nmos w=1u l=2.5u m=4
XMu3 u3 vbn gnd gnd sg13_lv_nmos w=1u l=2.5u m=8
XMu4 u4 vbn gnd gnd sg13_lv_nmos w=1u l=2.5u m=16
XMu5 u5 vbn gnd gnd sg13_lv_nmos w=1u l=2.5u m=32
XMux ud vbn gnd gnd sg13_lv_nmos w=1u l=2.5u m=1
* steering switches
XMw0 ut thresh0 u0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1
XMw1 ut thresh1 u1 gnd sg13_lv_nmos w=0.5u l=0.13u m=2
XMw2 ut thresh2 u2 gnd sg13_lv_nmos w=0.5u l=0.13u m=4
XMw3 ut thresh3 u3 gnd sg13_lv_nmos w=0.5u l=0.13u m=8
XMw4 ut thresh4 u4 gnd sg13_lv_nmos w=0.5u l=0.13u m=16
XMw5 ut thresh5 u5 gnd sg13_lv_nmos w=0.5u l=0.13u m=32
XMd0 ud tb0 u0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1
XMd1 ud tb1 u1 gnd sg13_lv_nmos w=0.5u l=0.13u m=2
XMd2 ud tb2 u2 gnd sg13_lv_nmos w=0.5u l=0.13u m=4
XMd3 ud tb3 u3 gnd sg13_lv_nmos w=0.5u l=0.13u m=8
XMd4 ud tb4 u4 gnd sg13_lv_nmos w=0.5u l=0.13u m=16
XMd5 ud tb5 u5 gnd sg13_lv_nmos w=0.5u l=0.13u m=32
* bit inverters
XMi0p tb0 thresh0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi0n tb0 thresh0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMi1p tb1 thresh1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi1n tb1 thresh1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMi2p tb2 thresh2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi2n tb2 thresh2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMi3p tb3 thresh3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi3n tb3 thresh3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMi4p tb4 thresh4 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi4n tb4 thresh4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMi5p tb5 thresh5 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi5n tb5 thresh5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
* cascodes
XQtc st vtc ut gnd npn13G2 Nx=1
XQtc2 xd vtc ud gnd npn13G2 Nx=1
XQtc3 vcc vtt xd gnd npn13G2 Nx=1
* cascode base
XRtc1 vcc vtc gnd rhigh w=0.5u l=24u
XQtd vtc vtc vtd gnd npn13G2 Nx=1
XRtc2 vtd gnd gnd rhigh w=0.5u l=7u
* steering pair
XQtp out_p vtp st gnd npn13G2 Nx=1
XQtn out_n vtn st gnd npn13G2 Nx=1
* sign level shifter and cascode base
* rppd ~5.2 kohm: vtt ~0.19 V down, tracks the loads
XRt0 vcc vtt gnd rppd w=0.5u l=10u
XRtp vtt vtp gnd rhigh w=0.5u l=2u
XRtn vtt vtn gnd rhigh w=0.5u l=2u
* sign switches
* hv: drains at the vcc level
XMhp vtp thresh6 tls gnd sg13_hv_nmos w=4u l=0.45u
XMhn vtn thresh6b tls gnd sg13_hv_nmos w=4u l=0.45u
XMls tls vbn gnd gnd sg13_lv_nmos w=4u l=0.5u
* sign inverter
XMip thresh6b thresh6 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMin thresh6b thresh6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends mpre
