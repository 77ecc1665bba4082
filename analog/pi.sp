* pi: CML current-steering phase interpolator, 64 codes over one 8 GHz period (2 UI, 1.953 ps a code).
* Ports: a_p a_n b_p b_n therm0 .. therm15 quad0 quad1 ck_p ck_n vbn vcc vddl gnd.
* Four emitter-degenerated npn13G2 pairs (+a, -a, +b, -b) share one pair of collector loads. Sixteen
* unit cells of 100 uA each steer their current to the a side or the b side (therm lines); the a side's
* sum then goes to the +a or -a pair (quad0), the b side's to +b or -b (quad1). All steering is done by
* sg13_lv switches at nodes that npn13G2 cascodes hold near 0.3..0.5 V, so no lv device sees more
* than vddl. A limiting CML stage restores the top-level swing for the latch and divider clock inputs.
* Inputs: the clock buffer's rounded I and Q at top level (~0.35 Vppd); see the core pairs below.
* Current: 16 x 100 uA core + 4 x 100 uA keep-alive + 1.5 mA output stage + ~0.1 mA cascode
* reference = ~3.6 mA nominal from vcc; the pi bench measures 3.5..4.0 mA (3.78 mA at tt).
* MOS junction areas: the kit's ng-based defaults (as = 0: z1 = 0.34 um outer, z2 = 0.38 um shared).

* One unit cell: a 100 uA tail and a pair of switches to the a-side or b-side sum node.
.subckt pi_cell sa sb th vbn vddl gnd
* Unit tail: the bias line's device (w=10u l=0.5u ng=2, m=1), 100 uA, the weight of one code step.
XMt u vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
* Steering switches: gate at vddl, source near 0.3 V (Vgs ~0.85 V); 4u/0.13u drops ~25 mV at 100 uA
* (body effect included), so the tail keeps its Vds.
XMa sa thb u gnd sg13_lv_nmos w=4u l=0.13u ng=1
XMb sb th u gnd sg13_lv_nmos w=4u l=0.13u ng=1
* The cell's own inverter makes the a-side gate from the therm line. PMOS 2u, NMOS 1u: the a-side
* gate (~10 fF with the inverter's drains) rises in ~35 ps at slow_cold (a 1u PMOS took ~70 ps, and
* while therm falls both switches are off until it has risen: u dips towards ground and takes its
* charge back from the output, a phase kick that lasts as long).
XMip thb th vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XMin thb th gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends pi_cell

.subckt pi a_p a_n b_p b_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 quad0 quad1 ck_p ck_n vbn vcc vddl gnd

* ---- Sixteen unit cells: therm high steers the cell's 100 uA to the b side.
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
* Sum-node wire: sixteen cells in a row, ~60 um of Metal1/2 each side.
XCwsa sa gnd cparasitic c=8f
XCwsb sb gnd cparasitic c=8f

* ---- Quadrant switches: quad0 sends the a-side sum to the -a pair, quad1 the b-side sum to -b.
* Up to 16 units (1.6 mA) flow here: 32u/0.13u in 8 fingers drops ~55 mV at Vgs ~0.8 V. The
* channel and overlap charge a switch moves through its cascode's emitter when a quadrant flips
* (~20 fC) grows with the width; its dummy below cancels it.
XMqap cap q0b sa gnd sg13_lv_nmos w=32u l=0.13u ng=8
XMqan can q0t sa gnd sg13_lv_nmos w=32u l=0.13u ng=8
XMqbp cbp q1b sb gnd sg13_lv_nmos w=32u l=0.13u ng=8
XMqbn cbn q1t sb gnd sg13_lv_nmos w=32u l=0.13u ng=8
* Local drivers: each gate line (a switch and the other side's dummy, ~70 fF) has its own 4u/8u
* inverter, the inverted one from the line, the true one behind a small 1u/2u inverter, so the two
* polarities move ~25 ps apart (one stage in a chain took ~80 ps at slow_cold, and the dummies only
* cancel what arrives together). The register sees ~20 fF.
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
* Charge-cancelling dummies, half a quadrant switch (16u, source and drain both on the cascode's
* emitter), gated by the opposite line: when a quadrant flips, the switch that turns on pulls ~20 fC
* of channel and overlap charge through its cascode's emitter, which the keep-alive would take
* ~0.3 ns to return (a -3 ps phase error meanwhile, tt); the dummy on the same node turns off at the
* same moment and hands that charge back, which left < 0.2 ps (scratch, one interpolator, tt).
XMdap cap q0t cap gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMdan can q0b can gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMdbp cbp q1t cbp gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMdbn cbn q1b cbn gnd sg13_lv_nmos w=16u l=0.13u ng=4

* ---- Cascodes: hold the switch nodes at vcas - Vbe (0.4..0.55 V) and take the pairs' emitter level
* (1.2..1.6 V) off the lv devices. Nx=2: at 1.7 mA their Vbe is ~40 mV under one emitter's (half
* the emitter resistance, half the density), headroom the tails need at slow_cold.
XQcap eap vcas cap gnd npn13G2 Nx=2
XQcan ean vcas can gnd npn13G2 Nx=2
XQcbp ebp vcas cbp gnd npn13G2 Nx=2
XQcbn ebn vcas cbn gnd npn13G2 Nx=2
* Keep-alive: 100 uA (the unit device) into each cascode, so a side that carries no weight keeps its
* cascodes on and its nodes at their level; the first unit steered to that side then moves the
* phase at once instead of charging ~0.1 pF first, and what charge a quadrant flip leaves on a
* cascode's emitter (the dummies cancel most of it) drains within ~0.3 ns (with 50 uA a quadrant
* step still read 0.8 ps off 0.4 ns later, bench at tt). The +a and -a keep-alives (and +b, -b) are
* equal and their pairs' outputs are crossed, so they cancel at the output and add no weight.
XMka cap vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMkan can vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMkb cbp vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMkbn cbn vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* Cascode base: vcas = Vbe(95 uA) + 95 uA x 6.5 kohm ~ Vbe + 0.62 V, so a cascode's emitter sits at
* ~0.62 V less its extra Vbe at 1.7 mA (~0.06 V): room for the quadrant switch (~55 mV), the cell
* switch (~25 mV) and the tail's 0.23 V at slow_cold, while the cascodes' Vcb stays above -0.2 V
* at slow_cold (their collectors are the pairs' emitters, ~1.24 V). Both resistors rppd, so the
* ratio holds over corners; the ~0.1 mA comes from vcc through 11.8 kohm.
XRv1 vcc vcas gnd rppd w=0.5u l=23u
XRv2 vcas vd gnd rppd w=0.5u l=12.4u
XQvd vd vd gnd gnd npn13G2 Nx=1
* Decoupling of the cascode bases: cap_cmim 10u x 10u (~150 fF), well above the four bases' Cbc.
XCv vcas gnd cap_cmim w=10u l=10u

* ---- Core pairs. Degeneration rppd 2.3u x 0.5u (~86 ohm) per emitter, plus the Nx=1 device's own
* ~28 ohm: with the clock buffer's ~0.31..0.40 Vppd clock (a limited square through a ~20 ps pole)
* the fully weighted pair (1.6 mA) stays near linear, while a lightly weighted pair clips; the
* clipping of the weak side cancels the pull of the clock's flat tops towards the strong side, which
* keeps the code-to-phase line straight. The buffer's swing and this degeneration are both an rppd
* times a tail of the bias line, so their ratio holds over the corners; the clock's edge speed does
* not (squarer at fast_cold, rounder at slow_hot), and 86 ohm balances the two (scratch, one
* quadrant: 63 ohm gave 0.020 UI at slow_hot and 0.048 UI at fast_cold, 86 ohm 0.031 and 0.035).
* +a pair
XQap1 cn a_p eap1 gnd npn13G2 Nx=1
XQap2 cp a_n eap2 gnd npn13G2 Nx=1
XRap1 eap1 eap gnd rppd w=2.3u l=0.5u
XRap2 eap2 eap gnd rppd w=2.3u l=0.5u
* -a pair (collectors crossed)
XQan1 cp a_p ean1 gnd npn13G2 Nx=1
XQan2 cn a_n ean2 gnd npn13G2 Nx=1
XRan1 ean1 ean gnd rppd w=2.3u l=0.5u
XRan2 ean2 ean gnd rppd w=2.3u l=0.5u
* +b pair
XQbp1 cn b_p ebp1 gnd npn13G2 Nx=1
XQbp2 cp b_n ebp2 gnd npn13G2 Nx=1
XRbp1 ebp1 ebp gnd rppd w=2.3u l=0.5u
XRbp2 ebp2 ebp gnd rppd w=2.3u l=0.5u
* -b pair (collectors crossed)
XQbn1 cp b_p ebn1 gnd npn13G2 Nx=1
XQbn2 cn b_n ebn2 gnd npn13G2 Nx=1
XRbn1 ebn1 ebn gnd rppd w=2.3u l=0.5u
XRbn2 ebn2 ebn gnd rppd w=2.3u l=0.5u
* Core loads rppd 2u x 0.9u (~151 ohm): ~0.28 Vppd differential of rounded clock at the output
* stage's input, at a common mode ~0.13 V under vcc; no larger, so the core pairs' Vcb (base at the
* buffer's peak, collector at its own trough) stays above -0.2 V.
XRcp vcc cp gnd rppd w=2u l=0.9u
XRcn vcc cn gnd rppd w=2u l=0.9u
* Core output wire to the output stage (~30 um).
XCwcp cp gnd cparasitic c=3f
XCwcn cn gnd cparasitic c=3f

* ---- Output stage: limiting pair, 1.5 mA tail (m=15) through rppd 1u x 1.45u (~443 ohm) that drops
* ~0.7 V, so the lv tail's drain stays under 1.32 V at fast_cold and above 0.23 V at slow_cold.
* 1.5 mA puts the output's swing inside 0.3..0.4 Vppd from slow_hot to fast_cold.
* Nx=2 halves the emitter's own resistance (~14 ohm), for a gain near 2.7 before limiting.
XQo1 ck_n cp eo1 gnd npn13G2 Nx=2
XQo2 ck_p cn eo1 gnd npn13G2 Nx=2
XRot eo1 eo2 gnd rppd w=1u l=1.45u
XMot eo2 vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=15
* Output loads rppd 3u x 1.04u (~112 ohm): ~1.65 mA (the tail at ~0.7 V Vds) x 112 ohm ~ 0.37 Vppd
* differential at top level.
XRop vcc ck_p gnd rppd w=3u l=1.04u
XRon vcc ck_n gnd rppd w=3u l=1.04u
* Estimated output wire to the latch and divider clock inputs: ~200 um of Metal3 at ~0.2 fF/um.
XCwop ck_p gnd cparasitic c=40f
XCwon ck_n gnd cparasitic c=40f
.ends pi
