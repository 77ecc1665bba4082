* latch: npn13G2 CML master-slave sampler with a local clock buffer and a sign-magnitude offset trim
* (sagmar lane: data latches D0 D1, edge latches E0 E1, margin latch M).
* Ports: d_p d_n ck_p ck_n trim0 .. trim5 q_p q_n vbn vcc vddl gnd.
*
* d is sampled on the rising edge of ck_p - ck_n: the master is transparent while the clock is low
* and holds while it is high; the slave passes the held bit while the clock is high, so q changes
* just after each rising edge and holds for a whole clock period (2 UI = 125 ps at 8 GHz).
* d, ck and q are top-level CML (collector loads to vcc). The clock is buffered inside by one CML
* pair and shifted down by one emitter follower and a small resistor drop to the clock pairs, which
* sit one level below the data and hold pairs (two-level latches, lv NMOS tails from vbn).
*
* Offset trim: trim4..trim0 = magnitude (0..31), trim5 = sign (1 moves the trip point negative).
* A binary lv NMOS current-steering DAC (one step ~3.8 uA) sinks through an npn13G2 cascode from a
* small npn13G2 steering pair whose collectors load the master's outputs: current into mp moves the
* trip point up, into mn down, ~1.5 mV a step at tt (~+-47 mV at full scale; ~1.3 mV and +-40 mV at
* fast_cold, schematic); the unused units' current goes to vcc. The current flows
* in both clock phases: it offsets the track phase by I x R and biases the regeneration the same
* way, about twice I x R / G in all.
* The master's data pair is emitter degenerated (Re x I ~ 45 mV ~ 2VT at -40 C), so its gain at
* the trip point changes little when full trim holds it off balance (an undegenerated pair held
* 40 mV off balance: 2.4x at -40 C).
* Kickback: two npn13G2 dummies cancel the charge the slave's data pair couples back into the
* master through Cbc when the slave opens, which otherwise gives a ~3 mV hysteresis.
*
* Levels (slow_cold 2.375 V, Vbe ~0.9 V): data CM vcc-0.25 -> data pair emitters ~1.20 V;
* clock-pair bases high at vcc - 0.1 - Vbe (Vcb > -0.2 V down to a data CM of vcc-0.28),
* clock-pair emitters >= 0.4 V (tail Vds >= 0.23 V). fast_cold 2.625 V: every npn13G2 Vce < 1.25 V,
* every lv device < 1.32 V across any two terminals.
* Current from vcc (tt): master 0.8 + slave 1.0 + clock buffer 0.8 + followers 2 x 0.45 mA (the
* sinks run above their m x 100 uA at their larger Vds) + trim references ~0.05 mA + trim DAC
* 0.12 mA at every code: ~4.0 mA (budget 4.5 mA; 3.9..4.1 mA measured at tt over 8 seeds).
*
* MOS junction areas: the kit's ng-based defaults (as = ad = 0 in the call, the model computes
* them from w and ng). Wire loads: estimated cparasitic on every net longer than a device pitch,
* until the cell is drawn.

.subckt latch d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n vbn vcc vddl gnd

* ---------------- Local clock buffer ----------------
* Input pair: bases on the top-level clock (the interpolator's ~0.4 Vppd at vcc-0.1 CM). Nx=1 at
* 0.8 mA (under a quarter of ICMAX, near the fT peak for one emitter).
XQb1 cbn ck_p tb gnd npn13G2 Nx=1
XQb2 cbp ck_n tb gnd npn13G2 Nx=1
* Loads rppd 1u x 0.5u (~200 ohm): 0.8 mA -> 0.16 V single ended; small enough that the input pair's
* Vcb stays above -0.2 V at the clock's peaks, large enough to switch the clock pairs fully (> 6 VT).
XRb1 vcc cbn gnd rppd w=1u l=0.5u
XRb2 vcc cbp gnd rppd w=1u l=0.5u
* Tail ~0.8 mA: bias-line device m=7 (its sink sits at ~0.9 V Vds, ~15% over the m=N rule), under
* rppd 1u x 2.5u (~715 ohm, 0.57 V): the pair's emitters sit at the top-level clock less one Vbe
* (up to ~1.8 V at fast_cold), which the drop brings under 1.32 V at the sink; at slow_cold with
* the clock CM at vcc-0.25 the sink keeps ~0.6 V.
XRbt tb tbd gnd rppd w=1u l=2.5u
XMb tbd vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=7
* Emitter followers, ~0.45 mA each (m=4 at the sink's ~0.8 V Vds): drive four clock-pair bases
* (~40 fF with wire) within a few ps.
XQf1 vcc cbp fp gnd npn13G2 Nx=1
XQf2 vcc cbn fn gnd npn13G2 Nx=1
* Level shift rppd 1u x 0.5u (~200 ohm): 0.09 V at 0.45 mA puts the clock-pair bases Vbe + 0.09 V
* under vcc, so the clock pair's Vcb stays above -0.2 V down to a data CM of vcc-0.28; small so the
* RC with the bases (~8 ps) costs little edge.
XRs1 fp kp gnd rppd w=1u l=0.5u
XRs2 fn kn gnd rppd w=1u l=0.5u
* Drop rppd 1u x 2.8u (~790 ohm, 0.4 V) between the clock line and the follower sink keeps the sink's
* Vds under 1.32 V at fast_cold (line at ~1.65 V) and above 0.5 V at slow_cold.
XRd1 kp kpd gnd rppd w=1u l=2.8u
XRd2 kn knd gnd rppd w=1u l=2.8u
XMf1 kpd vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=4
XMf2 knd vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=4
* Estimated wire of the shifted clock lines to the master and slave clock pairs (~40 um Metal2).
XCwk1 kp gnd cparasitic c=5f
XCwk2 kn gnd cparasitic c=5f
* Estimated wire of the input clock from the port to the buffer (~20 um).
XCwc1 ck_p gnd cparasitic c=2f
XCwc2 ck_n gnd cparasitic c=2f

* ---------------- Master latch (transparent while ck low) ----------------
* Data pair, Nx=1 at 0.8 mA. Collector of the d_p device on mn, so mp follows d_p.
XQm1 mn d_p em1 gnd npn13G2 Nx=1
XQm2 mp d_n em2 gnd npn13G2 Nx=1
* Emitter degeneration rsil 1u x 7u (~57 ohm each): Re*I = 45 mV ~ 2VT at -40 C. Gain at the trip
* point with the pair held off balance by full trim falls < 10% instead of up to 2.4x; costs
* ~22 mV of headroom, kept inside the clock pair's Vcb budget.
XRe1 em1 xm gnd rsil w=1u l=7u
XRe2 em2 xm gnd rsil w=1u l=7u
* Hold pair: cross-coupled, undegenerated for the fastest regeneration.
XQm3 mn mp ym gnd npn13G2 Nx=1
XQm4 mp mn ym gnd npn13G2 Nx=1
* Clock pair: kn (ck low) steers the tail to the data pair, kp (ck high) to the hold pair.
XQm5 xm kn tm gnd npn13G2 Nx=1
XQm6 ym kp tm gnd npn13G2 Nx=1
* Tail 0.8 mA (m=8): the master only drives the slave's data pair.
XMm tm vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=8
* Loads rppd 2u x 1.05u (~170 ohm): 0.8 mA -> 0.14 V single ended (0.28 Vppd), which switches the
* slave fully (> 10 VT differential) and keeps the hold pair's Vcb = -swing at -0.14 V (-0.16 V with
* the full trim current on one side).
XRm1 vcc mp gnd rppd w=2u l=1.05u
XRm2 vcc mn gnd rppd w=2u l=1.05u
* Estimated wire master -> slave and the hold pair cross (~30 um).
XCwm1 mp gnd cparasitic c=3f
XCwm2 mn gnd cparasitic c=3f
* Estimated wire of d from the port to the data pair (~20 um).
XCwd1 d_p gnd cparasitic c=2f
XCwd2 d_n gnd cparasitic c=2f

* ---------------- Slave latch (transparent while ck high) ----------------
* Data, hold and clock pairs Nx=1 at 1 mA, as the master: the slave needs no degeneration (its
* input is the master's full swing) and drives the demux with the top-level swing.
XQs1 q_n mp xs gnd npn13G2 Nx=1
XQs2 q_p mn xs gnd npn13G2 Nx=1
XQs3 q_n q_p ys gnd npn13G2 Nx=1
XQs4 q_p q_n ys gnd npn13G2 Nx=1
XQs5 xs kp ts gnd npn13G2 Nx=1
XQs6 ys kn ts gnd npn13G2 Nx=1
* Neutralization: npn13G2 dummies, emitter tied to base (never conduct), collector on the opposite
* output. When the slave opens, its outputs slew through the data pair's Cbc into mp/mn and would
* push the regenerating master towards the previous decision (a ~3 mV hysteresis); each dummy's
* equal Cbc to the other output cancels that charge.
XQs7 q_p mp mp gnd npn13G2 Nx=1
XQs8 q_n mn mn gnd npn13G2 Nx=1
* Tail 1.0 mA (m=10): drives the first demux stage's two data pairs and its wire.
XMs ts vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=10
* Loads rppd 2u x 0.95u (~158 ohm): ~1.05 mA (the sink at ~0.6 V Vds) -> 0.165 V single ended
* (0.33 Vppd, inside the top-level 0.3..0.4 Vppd); hold-pair Vcb = -swing stays above -0.2 V at the
* slow corners, where rppd runs high.
XRs3 vcc q_p gnd rppd w=2u l=0.95u
XRs4 vcc q_n gnd rppd w=2u l=0.95u
* Estimated wire of the slave's own hold cross (~15 um); the output wire is the next stage's load.
XCws1 q_p gnd cparasitic c=2f
XCws2 q_n gnd cparasitic c=2f

* ---------------- Offset trim DAC ----------------
* A binary lv NMOS current-steering DAC: every unit always conducts, and trim4..trim0 send it to
* ut (the signal cascode, then the small npn13G2 steering pair on the master's outputs, trim5
* picking the side) or to ud (the dump cascode, into vcc). No unit leaves saturation, so a code
* change neither kicks the shared vbn line nor recharges an off unit's drain. The current flows in
* both clock phases: it offsets the track phase by I x R and biases the regeneration the same way,
* about twice I x R / G in all.
* Magnitude units: lv NMOS mirrors of vbn, w=1.2u l=1.7u (~3.8 uA), m = 1 2 4 8 16, and one more
* always on the dump side (0.12 mA in all): ~1.5 mV a step at tt, ~1.3 mV at fast_cold, where
* the regeneration is strongest. The long channel sets the small current at a usable overdrive and
* keeps a unit's mismatch near 3% (0.1 LSB at the MSB).
XMu0 u0 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=1
XMu1 u1 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=2
XMu2 u2 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=4
XMu3 u3 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=8
XMu4 u4 vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=16
XMux ud vbn gnd gnd sg13_lv_nmos w=1.2u l=1.7u m=1
* Steering switches at the units' drains, 0.5u x 0.13u per unit (a few mV): the bit to ut, its
* inverse to ud. Both sit ~0.4 V up, under their cascodes, never near vcc.
XMw0 ut trim0 u0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1
XMw1 ut trim1 u1 gnd sg13_lv_nmos w=0.5u l=0.13u m=2
XMw2 ut trim2 u2 gnd sg13_lv_nmos w=0.5u l=0.13u m=4
XMw3 ut trim3 u3 gnd sg13_lv_nmos w=0.5u l=0.13u m=8
XMw4 ut trim4 u4 gnd sg13_lv_nmos w=0.5u l=0.13u m=16
XMd0 ud tb0 u0 gnd sg13_lv_nmos w=0.5u l=0.13u m=1
XMd1 ud tb1 u1 gnd sg13_lv_nmos w=0.5u l=0.13u m=2
XMd2 ud tb2 u2 gnd sg13_lv_nmos w=0.5u l=0.13u m=4
XMd3 ud tb3 u3 gnd sg13_lv_nmos w=0.5u l=0.13u m=8
XMd4 ud tb4 u4 gnd sg13_lv_nmos w=0.5u l=0.13u m=16
* Bit inverters (vddl, minimum sizes: each drives one switch gate).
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
* Cascodes npn13G2: the signal one holds ut at vtc - Vbe ~0.4 V; the dump one holds ud there and
* passes the dump current to a top device (base vtt) into vcc, so the dump current never reaches
* the outputs and every HBT keeps Vce < 1.25 V; the extra unit keeps the dump path biased at full
* code. No lv device sees more than ~0.8 V.
XQtc st vtc ut gnd npn13G2 Nx=1
XQtc2 xd vtc ud gnd npn13G2 Nx=1
XQtc3 vcc vtt xd gnd npn13G2 Nx=1
* Cascode base: vtc = Vbe + I x rhigh 0.5u x 7u (~23 kohm), I ~17 uA from vcc through rhigh
* 0.5u x 24u (~79 kohm); the diode's Vbe cancels the cascode's, so ut ~0.4 V at every corner,
* and the cascode's Vcb stays > -0.2 V.
XRtc1 vcc vtc gnd rhigh w=0.5u l=24u
XQtd vtc vtc vtd gnd npn13G2 Nx=1
XRtc2 vtd gnd gnd rhigh w=0.5u l=7u
* Steering pair: Nx=1, collectors on the master's outputs (~3 fF each), common emitter st.
* Current into mp lowers mp: the trip point moves up.
XQtp mp vtp st gnd npn13G2 Nx=1
XQtn mn vtn st gnd npn13G2 Nx=1
* Sign level shifter: ~35 uA (lv NMOS w=4u l=0.5u from vbn) through rhigh 0.5u x 1.5u (~5 kohm)
* puts vtt and the on side's base ~0.2 V under vcc (steering pair Vcb > +0.05 V, Vce ~0.2 V +
* Vbe < 1.2 V); the sign pulls the base of the side to turn off a further 0.25 V
* down through rhigh 0.5u x 2u (~6.6 kohm). The 35 uA slews the ~10 fF bases in < 100 ps; a new
* sign has settled in ~0.3 ns.
XRt0 vcc vtt gnd rhigh w=0.5u l=1.5u
XRtp vtt vtp gnd rhigh w=0.5u l=2u
XRtn vtt vtn gnd rhigh w=0.5u l=2u
* sg13_hv_nmos switches take the vcc-level drains; gates at 0..vddl (trim5 and its inverse).
* trim5 = 1 pulls vtp down: the current goes to mn, the trip point moves negative.
XMhp vtp trim5 tls gnd sg13_hv_nmos w=4u l=0.45u
XMhn vtn trim5b tls gnd sg13_hv_nmos w=4u l=0.45u
XMls tls vbn gnd gnd sg13_lv_nmos w=4u l=0.5u
* Sign inverter (vddl, minimum sizes: it drives one hv gate).
XMip trim5b trim5 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMin trim5b trim5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
* Estimated wire of the trim node (~20 um).
XCwt1 st gnd cparasitic c=2f
.ends latch
