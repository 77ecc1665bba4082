* pi: CML current-steering phase interpolator, 64 codes over one 8 GHz period

.subckt pi_cell sa sb th vbn vddl gnd
* unit tail
* 100 uA, one code step
XMt u vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
* steering switches
XMa sa thb u gnd sg13_lv_nmos w=4u l=0.13u ng=1
XMb sb th u gnd sg13_lv_nmos w=4u l=0.13u ng=1
* a-side gate inverter
* 2u pmos: the gate rises in ~35 ps at slow_cold
XMip thb th vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XMin thb th gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends pi_cell

.subckt pi a_p a_n b_p b_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 quad0 quad1 ck_p ck_n vbn vcc vddl gnd

* unit cells
Xc0 sa sb therm0 vbn vddl gnd pi_cell
Xc1 sa sb therm1 vbn vddl gnd pi_cell
Xc2 sa sb therm2 vbn vddl gnd pi_cell
Xc3 sa sb therm3 vbn vddl gnd pi_cell
Xc4 sa sb therm4 vbn vddl gnd pi_cell
Xc5 sa sb therm5 vbn vddl gnd pi_cell
Xc6 sa sb therm6 vbn vddl gnd pi_cell
Xc7 sa sb therm7 vbn vddl gnd pi_cell
Xc8 sa sb therm8 vbn vddl gnd pi_cell
Xc9 sa sb therm9 vbn vddl gnd pi_cell
Xc10 sa sb therm10 vbn vddl gnd pi_cell
Xc11 sa sb therm11 vbn vddl gnd pi_cell
Xc12 sa sb therm12 vbn vddl gnd pi_cell
Xc13 sa sb therm13 vbn vddl gnd pi_cell
Xc14 sa sb therm14 vbn vddl gnd pi_cell
Xc15 sa sb therm15 vbn vddl gnd pi_cell
* estimated wires
XCwsa sa gnd cparasitic c=8f
XCwsb sb gnd cparasitic c=8f

* quadrant switches
* 32u: ~55 mV at 1.6 mA
XMqap cap q0b sa gnd sg13_lv_nmos w=32u l=0.13u ng=8
XMqan can q0t sa gnd sg13_lv_nmos w=32u l=0.13u ng=8
XMqbp cbp q1b sb gnd sg13_lv_nmos w=32u l=0.13u ng=8
XMqbn cbn q1t sb gnd sg13_lv_nmos w=32u l=0.13u ng=8
* quadrant drivers
* a 4u/8u inverter a line: the polarities ~25 ps apart
XMq0bp q0b quad0 vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2
XMq0bn q0b quad0 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
XMq0sp q0s quad0 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XMq0sn q0s quad0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMq0tp q0t q0s vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2
XMq0tn q0t q0s gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
XMq1bp q1b quad1 vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2
XMq1bn q1b quad1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
XMq1sp q1s quad1 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XMq1sn q1s quad1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMq1tp q1t q1s vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2
XMq1tn q1t q1s gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
* charge dummies
* half a switch, gated by the opposite line
XMdap cap q0t cap gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMdan can q0b can gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMdbp cbp q1t cbp gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMdbn cbn q1b cbn gnd sg13_lv_nmos w=16u l=0.13u ng=4

* cascodes
* nx=2 for the tails' headroom at slow_cold
XQcap eap vcas cap gnd npn13G2 Nx=2
XQcan ean vcas can gnd npn13G2 Nx=2
XQcbp ebp vcas cbp gnd npn13G2 Nx=2
XQcbn ebn vcas cbn gnd npn13G2 Nx=2
* keep-alive
XMka cap vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMkan can vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMkb cbp vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMkbn cbn vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* cascode base
* vcas ~ vbe + 0.60 V: cascode vcb over -0.2 V on 4-code steps at slow_cold
XRv1 vcc vcas gnd rppd w=0.5u l=23u
XRv2 vcas vd gnd rppd w=0.5u l=11.8u
XQvd vd vd gnd gnd npn13G2 Nx=1
* decoupling
XCv vcas gnd cap_cmim w=10u l=10u

* core pairs
* ~86 ohm balances the clock's edge speed over the corners
* +a pair
XQap1 cn a_p eap1 gnd npn13G2 Nx=1
XQap2 cp a_n eap2 gnd npn13G2 Nx=1
XRap1 eap1 eap gnd rppd w=2.3u l=0.5u
XRap2 eap2 eap gnd rppd w=2.3u l=0.5u
* -a pair, collectors crossed
XQan1 cp a_p ean1 gnd npn13G2 Nx=1
XQan2 cn a_n ean2 gnd npn13G2 Nx=1
XRan1 ean1 ean gnd rppd w=2.3u l=0.5u
XRan2 ean2 ean gnd rppd w=2.3u l=0.5u
* +b pair
XQbp1 cn b_p ebp1 gnd npn13G2 Nx=1
XQbp2 cp b_n ebp2 gnd npn13G2 Nx=1
XRbp1 ebp1 ebp gnd rppd w=2.3u l=0.5u
XRbp2 ebp2 ebp gnd rppd w=2.3u l=0.5u
* -b pair, collectors crossed
XQbn1 cp b_p ebn1 gnd npn13G2 Nx=1
XQbn2 cn b_n ebn2 gnd npn13G2 Nx=1
XRbn1 ebn1 ebn gnd rppd w=2.3u l=0.5u
XRbn2 ebn2 ebn gnd rppd w=2.3u l=0.5u
* core loads
* ~151 ohm keeps the pairs' vcb above -0.2 V
XRcp vcc cp gnd rppd w=2u l=0.9u
XRcn vcc cn gnd rppd w=2u l=0.9u
* estimated wires
XCwcp cp gnd cparasitic c=3f
XCwcn cn gnd cparasitic c=3f

* output stage
* 1.5 mA: 0.3..0.4 Vppd from slow_hot to fast_cold
XQo1 ck_n cp eo1 gnd npn13G2 Nx=2
XQo2 ck_p cn eo1 gnd npn13G2 Nx=2
XRot eo1 eo2 gnd rppd w=1u l=1.45u
XMot eo2 vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=15
* output loads
XRop vcc ck_p gnd rppd w=3u l=1.04u
XRon vcc ck_n gnd rppd w=3u l=1.04u
* estimated wires
XCwop ck_p gnd cparasitic c=40f
XCwon ck_n gnd cparasitic c=40f
.ends pi
