* mpre: margin preamp of the sagmar lane, in front of the margin latch.
* Ports: in_p in_n thresh0 .. thresh6 out_p out_n vbn vcc vddl gnd.
*
* One emitter-degenerated npn13G2 pair, gain ~0.9, linear to +-250 mV at the input, with a
* sign-magnitude threshold DAC at its output: thresh5..thresh0 = magnitude (0..63), thresh6 = sign
* (1 moves the threshold negative). The DAC sinks its current from one output through a small
* npn13G2 steering pair (the unused units' current goes to vcc), so the margin latch behind it
* trips when the input equals
* (-1)^thresh6 x code x ~2.5 mV (+-160 mV at full scale). Input-referred, one step is
* I_lsb x (Re + 2VT/I): set by rppd and the bias line, not by the load, so the table moves only
* with the resistor corner (the latch bench measures it per corner).
* Input and output are top-level CML: the input from the CTLE's output, the output into a latch.
* Output common mode vcc - 0.18 V at code 0, down to vcc - 0.25 V at full code (the latch takes
* down to vcc - 0.28 V).
* Current from vcc (tt): pair ~0.53 mA + references ~0.05 mA + DAC ~0.21 mA at every code:
* ~0.8 mA (budget 1 mA; the latch bench prints it at code 0 and +63).
*
* MOS junction areas: the kit's ng-based defaults (as = ad = 0 in the call, the model computes
* them from w and ng). Wire loads: estimated cparasitic until the cell is drawn.

.subckt mpre in_p in_n thresh0 thresh1 thresh2 thresh3 thresh4 thresh5 thresh6 out_p out_n vbn vcc
+ vddl gnd

* ---------------- Degenerated pair ----------------
* Nx=1 at 0.25 mA a side: the input pair adds ~10 fF to the CTLE's fan-out.
XQ1 out_n in_p e1 gnd npn13G2 Nx=1
XQ2 out_p in_n e2 gnd npn13G2 Nx=1
* Degeneration rppd 1u x 2.25u (~650 ohm a side): Re x I = 0.33 V, so at +-250 mV in the pair
* still keeps ~15% of its tail on the weak side (compression a few %); a threshold step costs
* ~3.3 uA (step = I_lsb x (Re + 2VT/I)).
XRe1 e1 et gnd rppd w=1u l=2.25u
XRe2 e2 et gnd rppd w=1u l=2.25u
* Tail 0.5 mA (m=5) under a drop of rppd 1u x 2.9u (~820 ohm, 0.41 V): the tail node sits at the
* input CM less Vbe and Re x I/2 (up to ~1.5 V at fast_cold); the drop keeps the sink's Vds under
* 1.32 V there and above 0.5 V at slow_cold.
XRt et etd gnd rppd w=1u l=2.9u
XMt etd vbn gnd gnd sg13_lv_nmos w=10u l=0.5u ng=2 m=5
* Loads rppd 1u x 2.36u (~680 ohm): gain 680 / (Re + 2VT/I) ~0.9 (0.87..0.93 over temperature,
* rppd ratio fixed): the margin latch's offset (sigma ~10 mV) and trim range (+-44 mV) count
* 1/0.9 at the input, so its trim covers the path (+-49 mV, ~3.5 sigma); output pole
* ~680 ohm x ~25 fF (latch input + wire) ~ 9 GHz.
XRl1 vcc out_p gnd rppd w=1u l=2.36u
XRl2 vcc out_n gnd rppd w=1u l=2.36u
* Estimated wire of the output to the margin latch (~40 um) and of the input from the CTLE spine tap.
XCwo1 out_p gnd cparasitic c=4f
XCwo2 out_n gnd cparasitic c=4f
XCwi1 in_p gnd cparasitic c=2f
XCwi2 in_n gnd cparasitic c=2f

* ---------------- Threshold DAC ----------------
* A binary lv NMOS current-steering DAC: every unit always conducts, and thresh5..thresh0 send it
* to ut (the signal cascode, then a small steering pair on the outputs, thresh6 picking the side)
* or to ud (the dump cascode, into vcc). No unit leaves saturation, so a threshold change during a
* margin scan neither kicks the shared vbn line (an on/off DAC moved it by ~30 mV for ns) nor
* recharges an off unit's drain.
* Magnitude units: lv NMOS mirrors of vbn, w=1u l=2.1u (~3.3 uA, one step of ~2.5 mV at the input),
* m = 1 2 4 8 16 32, and one more always on the dump side. The long channel sets the small current
* at a usable overdrive and halves the mismatch of a short one (sigma ~3% of a unit).
XMu0 u0 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=1
XMu1 u1 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=2
XMu2 u2 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=4
XMu3 u3 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=8
XMu4 u4 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=16
XMu5 u5 vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=32
XMux ud vbn gnd gnd sg13_lv_nmos w=1u l=2.1u m=1
* Steering switches at the units' drains, 0.5u x 0.13u per unit (a few mV): the bit to ut, its
* inverse to ud. Both sit ~0.4 V up, under their cascodes, never near vcc.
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
* Bit inverters (vddl, minimum sizes: each drives one switch gate).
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
* Cascodes npn13G2: the signal one holds ut at vtc - Vbe ~0.4 V; the dump one holds ud there and
* passes the dump current to a top device (base vtt) into vcc, so the dump current never reaches
* the outputs and every HBT keeps Vce < 1.25 V; the extra unit keeps the dump path biased at full
* code. No lv device sees more than ~0.8 V.
XQtc st vtc ut gnd npn13G2 Nx=1
XQtc2 xd vtc ud gnd npn13G2 Nx=1
XQtc3 vcc vtt xd gnd npn13G2 Nx=1
* Cascode base: diode + rhigh 0.5u x 7u (~23 kohm) under rhigh 0.5u x 24u (~79 kohm) from vcc,
* ~17 uA: vtc = Vbe + ~0.4 V, so ut ~0.4 V at every corner.
XRtc1 vcc vtc gnd rhigh w=0.5u l=24u
XQtd vtc vtc vtd gnd npn13G2 Nx=1
XRtc2 vtd gnd gnd rhigh w=0.5u l=7u
* Steering pair: collectors on the outputs (~3 fF each); current into out_p moves the threshold up.
XQtp out_p vtp st gnd npn13G2 Nx=1
XQtn out_n vtn st gnd npn13G2 Nx=1
* Sign level shifter: ~35 uA (lv NMOS w=4u l=0.5u from vbn) through rhigh 0.5u x 1.5u (~5 kohm)
* puts vtt and the on side's base ~0.2 V under vcc; the sign pulls the off side's base 0.25 V
* further down through rhigh 0.5u x 2u (~6.6 kohm); 35 uA slews the bases in < 100 ps.
XRt0 vcc vtt gnd rhigh w=0.5u l=1.5u
XRtp vtt vtp gnd rhigh w=0.5u l=2u
XRtn vtt vtn gnd rhigh w=0.5u l=2u
* sg13_hv_nmos switches take the vcc-level drains; gates 0..vddl. thresh6 = 1 pulls vtp down: the
* current goes to out_n and the threshold moves negative.
XMhp vtp thresh6 tls gnd sg13_hv_nmos w=4u l=0.45u
XMhn vtn thresh6b tls gnd sg13_hv_nmos w=4u l=0.45u
XMls tls vbn gnd gnd sg13_lv_nmos w=4u l=0.5u
* Sign inverter (vddl, minimum sizes).
XMip thresh6b thresh6 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
XMin thresh6b thresh6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends mpre
