* mpre: margin preamp with a threshold DAC, in front of the margin latch

.subckt mpre in_p in_n thresh0 thresh1 thresh2 thresh3 thresh4 thresh5 thresh6 out_p out_n vbn vcc
+ vddl gnd

* degenerated pair
* nx=1 at 0.25 mA a side: small load on the ctle
XQ1 out_n in_p e1 gnd npn13G2 Nx=1
XQ2 out_p in_n e2 gnd npn13G2 Nx=1
* degeneration
* ~650 ohm: linear to +-250 mV
XRe1 e1 et gnd rppd w=1u l=2.25u
XRe2 e2 et gnd rppd w=1u l=2.25u
* tail
* 0.5 mA, m=5; the drop keeps the sink under 1.32 V
XRt et etd gnd rppd w=1u l=2.9u
XMt etd vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=5
* loads
* ~680 ohm: gain ~0.9
XRl1 vcc out_p gnd rppd w=1u l=2.36u
XRl2 vcc out_n gnd rppd w=1u l=2.36u
* estimated wires
XCwo1 out_p gnd cparasitic c=4f
XCwo2 out_n gnd cparasitic c=4f
XCwi1 in_p gnd cparasitic c=2f
XCwi2 in_n gnd cparasitic c=2f

* threshold dac, units
* ~3.3 uA a unit; long channel for matching
XMu0 u0 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=1
XMu1 u1 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=2
XMu2 u2 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=4
XMu3 u3 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=8
XMu4 u4 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=16
XMu5 u5 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=32
XMux ud vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=1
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
* sign level shifter
XRt0 vcc vtt gnd rhigh w=0.5u l=1.5u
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
