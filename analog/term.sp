* term: receive pad, ESD and 100 ohm differential termination to an on-die vcm
.subckt term pad_p pad_n out_p out_n vcm vcc gnd

* side p, pad
* 80 x 80 um pad, 48 fF, plus 2 fF of esd strap
XCpadp pad_p gnd cparasitic c=50f
* esd
XDup vcc pad_p gnd diodevdd_2kv
XDdp vcc pad_p gnd diodevss_2kv
* termination
* 50 ohm; 12 um wide for the peak signal current
XRtp pad_p vcm gnd rppd w=6u l=2.04u m=2
* series strap to the ctle
XCm1p pad_p gnd cparasitic c=5f
XRsp pad_p out_p gnd rsil w=10u l=1u
XCm2p out_p gnd cparasitic c=5f

* side n, mirror of side p
XCpadn pad_n gnd cparasitic c=50f
XDun vcc pad_n gnd diodevdd_2kv
XDdn vcc pad_n gnd diodevss_2kv
XRtn pad_n vcm gnd rppd w=6u l=2.04u m=2
XCm1n pad_n gnd cparasitic c=5f
XRsn pad_n out_n gnd rsil w=10u l=1u
XCm2n out_n gnd cparasitic c=5f

* common mode divider
* ten equal units, 3 over 7: ratio 0.70 over the corners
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
* common mode decoupling
* 7.8 pF: 20 ohm at 1 GHz
XCv1 vcm gnd cap_cmim w=36u l=36u
XCv2 vcm gnd cap_cmim w=36u l=36u
XCv3 vcm gnd cap_cmim w=36u l=36u
XCv4 vcm gnd cap_cmim w=36u l=36u
* estimated wires
XCvw vcm gnd cparasitic c=4f

.ends term
