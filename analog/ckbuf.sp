* ckbuf: limiting buffer of the 8 GHz I and Q clocks for the three interpolators

.subckt ckbuf_ch in_p in_n out_p out_n vcm vbn vcc gnd
* termination
XRtp in_p vcm gnd rppd w=4u l=0.5u
XRtn in_n vcm gnd rppd w=4u l=0.5u
* estimated pad and wire
XCwin_p in_p gnd cparasitic c=20f
XCwin_n in_n gnd cparasitic c=20f
* limiting stage
* 1.0 mA into ~203 ohm: 0.4 Vppd once limited
XQ1p n1n in_p e1 gnd npn13G2 Nx=1
XQ1n n1p in_n e1 gnd npn13G2 Nx=1
XR1c vcc n1c gnd rppd w=2u l=0.5u
XR1p n1c n1p gnd rppd w=2u l=1.3u
XR1n n1c n1n gnd rppd w=2u l=1.3u
XR1t e1 t1 gnd rppd w=1u l=1.87u
XM1t t1 vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=10
* first pole
* ~19 ps with the loads: rounds the edges for the interpolators
XC1 n1p n1n cap_cmim w=5u l=5u
* spine driver
* limits, so the swing is tail x load over the corners
XQ2p out_n n1p e2p gnd npn13G2 Nx=1
XQ2n out_p n1n e2n gnd npn13G2 Nx=1
XR2ep e2p e2 gnd rppd w=20u l=0.5u
XR2en e2n e2 gnd rppd w=20u l=0.5u
XR2c vcc o2c gnd rppd w=4u l=0.5u
XR2p o2c out_p gnd rppd w=2u l=0.895u
XR2n o2c out_n gnd rppd w=2u l=0.895u
XR2t e2 t2 gnd rppd w=1u l=1.29u
XM2t t2 vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=12
* second pole
XC2 out_p out_n cap_cmim w=3u l=3u
* estimated spine
XCsp out_p gnd cparasitic c=60f
XCsn out_n gnd cparasitic c=60f
.ends ckbuf_ch

.subckt ckbuf i_p i_n q_p q_n oi_p oi_n oq_p oq_n vbn vcc gnd
* i and q channels
Xi i_p i_n oi_p oi_n vcm vbn vcc gnd ckbuf_ch
Xq q_p q_n oq_p oq_n vcm vbn vcc gnd ckbuf_ch
* input common mode
* ~0.25 V under vcc
XRcm1 vcc vcm gnd rppd w=0.5u l=3.62u
XRcm2 vcm gnd gnd rppd w=0.5u l=34.8u
* decoupling
XCcm vcm gnd cap_cmim w=20u l=20u
.ends ckbuf
