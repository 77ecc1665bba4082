* latch: CML master-slave sampler with a local clock buffer and offset trim

.subckt latch d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n vbn vcc vddl gnd

* clock buffer, input pair
XQb1 cbn ck_p tb gnd npn13G2 Nx=1
XQb2 cbp ck_n tb gnd npn13G2 Nx=1
* clock buffer loads
* ~200 ohm: switches the clock pairs, keeps vcb above -0.2 V
XRb1 vcc cbn gnd rppd w=1u l=0.5u
XRb2 vcc cbp gnd rppd w=1u l=0.5u
* clock buffer tail
* m=7 under a 0.57 V drop: sink under 1.32 V at fast_cold
XRbt tb tbd gnd rppd w=1u l=2.5u
* tails in the bias reference's 5 um fingers: wider ones carry more current a micron
XMb tbd vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=7
* clock followers
XQf1 vcc cbp fp gnd npn13G2 Nx=1
XQf2 vcc cbn fn gnd npn13G2 Nx=1
* level shift
XRs1 fp kp gnd rppd w=1u l=0.5u
XRs2 fn kn gnd rppd w=1u l=0.5u
* follower sinks
* ~0.4 V drop keeps the sink under 1.32 V at fast_cold
XRd1 kp kpd gnd rppd w=1u l=2.8u
XRd2 kn knd gnd rppd w=1u l=2.8u
XMf1 kpd vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=4
XMf2 knd vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=4

* master, data pair
XQm1 mn d_p em1 gnd npn13G2 Nx=1
XQm2 mp d_n em2 gnd npn13G2 Nx=1
* degeneration
* 2vt at -40 c keeps gain under full trim
XRe1 em1 xm gnd rsil w=1u l=7u
XRe2 em2 xm gnd rsil w=1u l=7u
* master, hold pair
XQm3 mn mp ym gnd npn13G2 Nx=1
XQm4 mp mn ym gnd npn13G2 Nx=1
* master, clock pair
XQm5 xm kn tm gnd npn13G2 Nx=1
XQm6 ym kp tm gnd npn13G2 Nx=1
* master tail
* 0.8 mA, m=8
XMm tm vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=8
* master loads
XRm1 vcc mp gnd rppd w=2u l=1.05u
XRm2 vcc mn gnd rppd w=2u l=1.05u

* slave, data, hold and clock pairs
XQs1 q_n mp xs gnd npn13G2 Nx=1
XQs2 q_p mn xs gnd npn13G2 Nx=1
XQs3 q_n q_p ys gnd npn13G2 Nx=1
XQs4 q_p q_n ys gnd npn13G2 Nx=1
XQs5 xs kp ts gnd npn13G2 Nx=1
XQs6 ys kn ts gnd npn13G2 Nx=1
* kickback dummies
* never conduct; their cbc cancels the slave's kick
XQs7 q_p mp mp gnd npn13G2 Nx=1
XQs8 q_n mn mn gnd npn13G2 Nx=1
* slave tail
* 1.0 mA, m=10: drives the first demux stage
XMs ts vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=10
* slave loads
XRs3 vcc q_p gnd rppd w=2u l=0.95u
XRs4 vcc q_n gnd rppd w=2u l=0.95u

* trim dac, units
* ~3.8 uA a unit; long channel for matching
* m unit devices, drawn as such: the trim's linearity is their ratio
XMu0 u0 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=1
XMu1 u1 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=2
XMu2 u2 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=4
XMu3 u3 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=8
XMu4 u4 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=16
XMux ud vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=1
* steering switches
* 0.5 um a unit, one device each: only the sum matters in a switch
XMw0 ut trim0 u0 gnd sg13_lv_nmos w=0.5u l=0.13u
XMw1 ut trim1 u1 gnd sg13_lv_nmos w=1u l=0.13u
XMw2 ut trim2 u2 gnd sg13_lv_nmos w=2u l=0.13u
XMw3 ut trim3 u3 gnd sg13_lv_nmos w=4u l=0.13u
XMw4 ut trim4 u4 gnd sg13_lv_nmos w=8u l=0.13u ng=2
XMd0 ud tb0 u0 gnd sg13_lv_nmos w=0.5u l=0.13u
XMd1 ud tb1 u1 gnd sg13_lv_nmos w=1u l=0.13u
XMd2 ud tb2 u2 gnd sg13_lv_nmos w=2u l=0.13u
XMd3 ud tb3 u3 gnd sg13_lv_nmos w=4u l=0.13u
XMd4 ud tb4 u4 gnd sg13_lv_nmos w=8u l=0.13u ng=2
* bit inverters
XMi0p tb0 trim0 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi0n tb0 trim0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMi1p tb1 trim1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi1n tb1 trim1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMi2p tb2 trim2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi2n tb2 trim2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMi3p tb3 trim3 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi3n tb3 trim3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XMi4p tb4 trim4 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMi4n tb4 trim4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
* cascodes
XQtc st vtc ut gnd npn13G2 Nx=1
XQtc2 xd vtc ud gnd npn13G2 Nx=1
XQtc3 vcc vtt xd gnd npn13G2 Nx=1
* cascode base
XRtc1 vcc vtc gnd rhigh w=0.5u l=24u
XQtd vtc vtc vtd gnd npn13G2 Nx=1
XRtc2 vtd gnd gnd rhigh w=0.5u l=7u
* steering pair
XQtp mp vtp st gnd npn13G2 Nx=1
XQtn mn vtn st gnd npn13G2 Nx=1
* sign level shifter
XRt0 vcc vtt gnd rhigh w=0.5u l=1.5u
XRtp vtt vtp gnd rhigh w=0.5u l=2u
XRtn vtt vtn gnd rhigh w=0.5u l=2u
* sign switches
* hv: drains at the vcc level
XMhp vtp trim5 tls gnd sg13_hv_nmos w=4u l=0.45u
XMhn vtn trim5b tls gnd sg13_hv_nmos w=4u l=0.45u
XMls tls vbn gnd gnd sg13_lv_nmos w=4u l=0.5u
* sign inverter
XMip trim5b trim5 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMin trim5b trim5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends latch
